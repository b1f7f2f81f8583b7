v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
T {==============================} -80 -250 0 0 0.2 0.2 {}
T {wilk_ctrl.sym    window one-shot and output latch} -80 -235 0 0 0.2 0.2 {}
B 4 -60 -120 60 120 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=DISC dir=in}
L 4 -80 -110 -60 -110 {}
T {DISC} -57 -116 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=CMP dir=in}
L 4 -80 -90 -60 -90 {}
T {CMP} -57 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=GATE dir=in}
L 4 -80 -70 -60 -70 {}
T {GATE} -57 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=POR dir=in}
L 4 -80 -50 -60 -50 {}
T {POR} -57 -56 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
L 4 80 -30 60 -30 {}
T {OUT} 30 -36 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=INTEG dir=out}
L 4 80 -10 60 -10 {}
T {INTEG} 30 -16 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=RUN dir=out}
L 4 80 10 60 10 {}
T {RUN} 30 4 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=CLAMP dir=out}
L 4 80 30 60 30 {}
T {CLAMP} 30 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IB dir=in}
L 4 -80 50 -60 50 {}
T {IB} -57 44 0 0 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=VDD dir=inout}
L 4 80 70 60 70 {}
T {VDD} 30 64 0 0 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=VSS dir=inout}
L 4 80 90 60 90 {}
T {VSS} 30 84 0 0 0.15 0.15 {}
