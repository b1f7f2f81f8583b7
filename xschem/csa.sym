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
T {csa.sym    charge preamplifier} -80 -135 0 0 0.2 0.2 {}
B 4 -60 -70 60 70 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=in}
L 4 -80 -60 -60 -60 {}
T {IN} -57 -66 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT dir=out}
L 4 80 -60 60 -60 {}
T {OUT} 30 -66 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=FB dir=inout}
L 4 -80 -30 -60 -30 {}
T {FB} -57 -36 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IB dir=in}
L 4 -80 0 -60 0 {}
T {IB} -57 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 30 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 30 34 0 0 0.15 0.15 {}
