v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -80 -190 0 0 0.2 0.2 {}
T {wilkinson.sym    V-I converter, integrating capacitor and rundown} -80 -175 0 0 0.2 0.2 {}
B 4 -60 -110 60 110 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=SH dir=in}
L 4 -80 -100 -60 -100 {}
T {SH} -57 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBL dir=in}
L 4 -80 -80 -60 -80 {}
T {VBL} -57 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INTEG dir=in}
L 4 -80 -60 -60 -60 {}
T {INTEG} -57 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RUN dir=in}
L 4 -80 -40 -60 -40 {}
T {RUN} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLAMP dir=in}
L 4 -80 -20 -60 -20 {}
T {CLAMP} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCL dir=in}
L 4 -80 0 -60 0 {}
T {VCL} -57 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=CW dir=out}
L 4 80 0 60 0 {}
T {CW} 35 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=X dir=inout}
L 4 80 20 60 20 {}
T {X} 48 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=XS dir=in}
L 4 80 40 60 40 {}
T {XS} 42 34 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IB dir=in}
L 4 -80 20 -60 20 {}
T {IB} -57 14 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=inout}
L 4 80 80 60 80 {}
T {VDD} 30 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 80 100 60 100 {}
T {VSS} 30 94 0 0 0.15 0.15 {}
