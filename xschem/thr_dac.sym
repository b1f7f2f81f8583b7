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
T {thr_dac.sym    threshold DAC for the octal's THR bus} -80 -175 0 0 0.2 0.2 {}
B 4 -60 -130 60 130 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VBL dir=in}
L 4 -80 -120 -60 -120 {}
T {VBL} -57 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IDAC dir=in}
L 4 -80 -100 -60 -100 {}
T {IDAC} -57 -106 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CODE7 dir=in}
L 4 -80 -60 -60 -60 {}
T {CODE7} -57 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CODE6 dir=in}
L 4 -80 -40 -60 -40 {}
T {CODE6} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CODE5 dir=in}
L 4 -80 -20 -60 -20 {}
T {CODE5} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CODE4 dir=in}
L 4 -80 0 -60 0 {}
T {CODE4} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CODE3 dir=in}
L 4 -80 20 -60 20 {}
T {CODE3} -57 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CODE2 dir=in}
L 4 -80 40 -60 40 {}
T {CODE2} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CODE1 dir=in}
L 4 -80 60 -60 60 {}
T {CODE1} -57 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CODE0 dir=in}
L 4 -80 80 -60 80 {}
T {CODE0} -57 74 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=THR dir=out}
L 4 80 -120 60 -120 {}
T {THR} 30 -126 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
L 4 80 100 60 100 {}
T {VDD} 30 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
L 4 80 120 60 120 {}
T {VSS} 30 114 0 0 0.15 0.15 {}
