v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -80 -170 0 0 0.2 0.2 {}
T {shaper.sym    CR-RC2 shaper, output OUT_SH} -80 -155 0 0 0.2 0.2 {}
B 4 -60 -90 60 110 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=IN dir=in}
L 4 -80 -80 -60 -80 {}
T {IN} -57 -86 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=OUT dir=out}
L 4 80 -80 60 -80 {}
T {OUT} 30 -86 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBL dir=in}
L 4 -80 -40 -60 -40 {}
T {VBL} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RESET dir=in}
L 4 -80 0 -60 0 {}
T {RESET} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VOVL dir=in}
L 4 -80 20 -60 20 {}
T {VOVL} -57 14 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OVL dir=out}
L 4 80 -40 60 -40 {}
T {OVL} 30 -46 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=in}
L 4 -80 40 -60 40 {}
T {IB} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SUM dir=inout}
L 4 -80 60 -60 60 {}
T {SUM} -57 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SUMG dir=in}
L 4 -80 80 -60 80 {}
T {SUMG} -57 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SENSE dir=in}
L 4 -80 100 -60 100 {}
T {SENSE} -57 94 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 80 40 60 40 {}
T {VDD} 30 34 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 80 80 60 80 {}
T {VSS} 30 74 0 0 0.15 0.15 {}
