v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -80 -150 0 0 0.2 0.2 {}
T {restore.sym    baseline restore after an overload} -80 -135 0 0 0.2 0.2 {}
B 4 -60 -90 60 90 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=POR dir=in}
L 4 -80 -80 -60 -80 {}
T {POR} -57 -86 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OVL dir=in}
L 4 -80 -40 -60 -40 {}
T {OVL} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DISC dir=in}
L 4 -80 0 -60 0 {}
T {DISC} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RUN dir=in}
L 4 -80 40 -60 40 {}
T {RUN} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IB dir=in}
L 4 -80 80 -60 80 {}
T {IB} -57 74 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=RESET dir=out}
L 4 80 -80 60 -80 {}
T {RESET} 20 -86 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 80 40 60 40 {}
T {VDD} 30 34 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 80 80 60 80 {}
T {VSS} 30 74 0 0 0.15 0.15 {}
