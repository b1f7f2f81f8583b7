v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {csa} -60 -140 0 0 0.3 0.3 {}
B 4 -60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=IN dir=in}
L 4 -80 -80 -60 -80 {}
T {IN} -55 -86 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=OUT dir=out}
L 4 -80 -60 -60 -60 {}
T {OUT} -55 -66 0 0 0.2 0.2 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=IB dir=in}
L 4 -80 -40 -60 -40 {}
T {IB} -55 -46 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VDD dir=inout}
L 4 -80 -20 -60 -20 {}
T {VDD} -55 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.2 0.2 {}
