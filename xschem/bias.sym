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
T {bias.sym    bias currents, reference levels and power-on reset} -80 -175 0 0 0.2 0.2 {}
B 4 -60 -130 60 130 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=IREF dir=in}
L 4 -80 -120 -60 -120 {}
T {IREF} -57 -126 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=POR dir=out}
L 4 80 -120 60 -120 {}
T {POR} 25 -126 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=VCL dir=out}
L 4 80 -100 60 -100 {}
T {VCL} 25 -106 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=VRD dir=out}
L 4 80 -80 60 -80 {}
T {VRD} 25 -86 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VOVL dir=out}
L 4 80 60 60 60 {}
T {VOVL} 25 54 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IB_CSA dir=out}
L 4 80 -60 60 -60 {}
T {IB_CSA} 10 -66 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_SH dir=out}
L 4 80 -40 60 -40 {}
T {IB_SH} 10 -46 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IB_DISC dir=out}
L 4 80 -20 60 -20 {}
T {IB_DISC} 10 -26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=IB_WIL dir=out}
L 4 80 0 60 0 {}
T {IB_WIL} 10 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=IB_RC dir=out}
L 4 80 20 60 20 {}
T {IB_RC} 10 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=IB_CTL dir=out}
L 4 80 40 60 40 {}
T {IB_CTL} 10 34 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=IB_RST dir=out}
L 4 80 80 60 80 {}
T {IB_RST} 10 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
L 4 80 100 60 100 {}
T {VDD} 30 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
L 4 80 120 60 120 {}
T {VSS} 30 114 0 0 0.15 0.15 {}
