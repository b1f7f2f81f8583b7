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
T {ref_split.sym    nine copies of the octal reference current} -80 -175 0 0 0.2 0.2 {}
B 4 -60 -130 60 130 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=IREF dir=in}
L 4 -80 -120 -60 -120 {}
T {IREF} -57 -126 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=IREF0 dir=out}
L 4 80 -120 60 -120 {}
T {IREF0} 20 -126 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=IREF1 dir=out}
L 4 80 -100 60 -100 {}
T {IREF1} 20 -106 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=IREF2 dir=out}
L 4 80 -80 60 -80 {}
T {IREF2} 20 -86 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IREF3 dir=out}
L 4 80 -60 60 -60 {}
T {IREF3} 20 -66 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IREF4 dir=out}
L 4 80 -40 60 -40 {}
T {IREF4} 20 -46 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IREF5 dir=out}
L 4 80 -20 60 -20 {}
T {IREF5} 20 -26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=IREF6 dir=out}
L 4 80 0 60 0 {}
T {IREF6} 20 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=IREF7 dir=out}
L 4 80 20 60 20 {}
T {IREF7} 20 14 0 0 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=IDAC dir=out}
L 4 80 50 60 50 {}
T {IDAC} 25 44 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
L 4 80 100 60 100 {}
T {VDD} 30 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
L 4 80 120 60 120 {}
T {VSS} 30 114 0 0 0.15 0.15 {}
