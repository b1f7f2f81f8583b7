v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -80 -230 0 0 0.2 0.2 {}
T {thr_bus.sym    threshold bus with isolated channel taps} -80 -215 0 0 0.2 0.2 {}
B 4 -60 -170 60 170 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=BUS dir=in}
L 4 -80 -160 -60 -160 {}
T {BUS} -57 -166 0 0 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=THR0 dir=out}
L 4 80 -160 60 -160 {}
T {THR0} 25 -166 0 0 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=THR1 dir=out}
L 4 80 -140 60 -140 {}
T {THR1} 25 -146 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=THR2 dir=out}
L 4 80 -120 60 -120 {}
T {THR2} 25 -126 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=THR3 dir=out}
L 4 80 -100 60 -100 {}
T {THR3} 25 -106 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=THR4 dir=out}
L 4 80 -80 60 -80 {}
T {THR4} 25 -86 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=THR5 dir=out}
L 4 80 -60 60 -60 {}
T {THR5} 25 -66 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=THR6 dir=out}
L 4 80 -40 60 -40 {}
T {THR6} 25 -46 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=THR7 dir=out}
L 4 80 -20 60 -20 {}
T {THR7} 25 -26 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -57 154 0 0 0.15 0.15 {}
