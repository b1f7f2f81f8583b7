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
T {restore.sym    baseline restore after an overload} -80 -155 0 0 0.2 0.2 {}
B 4 -60 -110 60 110 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=POR dir=in}
L 4 -80 -100 -60 -100 {}
T {POR} -57 -106 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=OVL dir=in}
L 4 -80 -60 -60 -60 {}
T {OVL} -57 -66 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DISC dir=in}
L 4 -80 -20 -60 -20 {}
T {DISC} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RUN dir=in}
L 4 -80 20 -60 20 {}
T {RUN} -57 14 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CLAMP dir=in}
L 4 -80 60 -60 60 {}
T {CLAMP} -57 54 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IB dir=in}
L 4 -80 100 -60 100 {}
T {IB} -57 94 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=RESET dir=out}
L 4 80 -100 60 -100 {}
T {RESET} 20 -106 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
L 4 80 60 60 60 {}
T {VDD} 30 54 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 80 100 60 100 {}
T {VSS} 30 94 0 0 0.15 0.15 {}
