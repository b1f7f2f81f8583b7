v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -700 -760 0 0 0.4 0.4 {}
T {thr_dac.sch    binary current DAC for the octal threshold} -700 -720 0 0 0.4 0.4 {}
T {==================================================================} -700 -680 0 0 0.4 0.4 {}

T {pins} -700 -600 0 0 0.3 0.3 {}
L 4 -700 -570 -420 -570 {}
T {reference} -300 -600 0 0 0.3 0.3 {}
L 4 -300 -570 200 -570 {}
T {bit cells, CODE0 to CODE7} 300 -600 0 0 0.3 0.3 {}
L 4 300 -570 3500 -570 {}
T {threshold resistor} 3640 -600 0 0 0.3 0.3 {}
L 4 3640 -570 4200 -570 {}

C {devices/iopin.sym} -700 -500 0 1 {name=p13 lab=VDD}
C {devices/iopin.sym} -700 420 0 1 {name=p14 lab=VSS}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=VBL}
C {devices/ipin.sym} -600 -200 0 0 {name=p2 lab=IDAC}
C {devices/ipin.sym} -600 0 0 0 {name=p3 lab=CODE7}
C {devices/ipin.sym} -600 40 0 0 {name=p4 lab=CODE6}
C {devices/ipin.sym} -600 80 0 0 {name=p5 lab=CODE5}
C {devices/ipin.sym} -600 120 0 0 {name=p6 lab=CODE4}
C {devices/ipin.sym} -600 160 0 0 {name=p7 lab=CODE3}
C {devices/ipin.sym} -600 200 0 0 {name=p8 lab=CODE2}
C {devices/ipin.sym} -600 240 0 0 {name=p9 lab=CODE1}
C {devices/ipin.sym} -600 280 0 0 {name=p10 lab=CODE0}
C {devices/opin.sym} 4100 100 0 0 {name=p11 lab=THR}
T {IDAC 10 uA in from the splitter, VBL 1.00 V, CODE at CMOS levels} -680 340 0 0 0.2 0.2 {}
T {THR = VBL - CODE x 50 nA x R_T} 3900 140 0 0 0.2 0.2 {}
N -700 -500 3300 -500 {lab=VDD}
N -700 420 3300 420 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MDC L=1 W=8 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD L=20 W=4 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -600 -200 -60 -200 {lab=IDAC}
N -60 -200 20 -200 {lab=IDAC}
N 20 -200 20 -130 {lab=IDAC}
N -60 -200 -60 -100 {lab=IDAC}
N -60 -100 -60 100 {lab=IDAC}
N -60 -100 -20 -100 {lab=IDAC}
N -60 100 -20 100 {lab=IDAC}
N 20 -70 20 70 {lab=X}
N 20 130 20 420 {lab=VSS}
C {devices/lab_wire.sym} 20 0 0 0 {name=w1 sig_type=std_logic lab=X}
T {cascode diode, 200 units
of W 8 L 1 as MC0} 40 -180 0 0 0.2 0.2 {}
T {200 units of the sink, 10 uA
makes 50 nA a unit} 40 150 0 0 0.2 0.2 {}
T {IDAC 0.54 V} -200 -230 0 0 0.2 0.2 {layer=8}
T {X 0.09 V} 40 -10 0 0 0.2 0.2 {layer=8}
T {MDC runs at a fortieth of the current
density of MD, so X sits a few kT/q
above VSS and MD stays saturated.} -300 260 0 0 0.2 0.2 {}

T {bit 0, 1 unit} 340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l104 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l105 sig_type=std_logic lab=CODE0_B}
N 420 -500 420 -450 {lab=VDD}
N 380 -420 380 -360 {lab=CODE0}
N 380 -360 380 -300 {lab=CODE0}
N 420 -390 420 -360 {lab=CODE0_B}
N 420 -360 420 -330 {lab=CODE0_B}
T {dump-side inverter,
minimum size} 440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MT0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l106 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l107 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MB0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l109 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l110 sig_type=std_logic lab=CODE0_B}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 420 -70 420 -20 {lab=D0}
N 620 -70 620 -20 {lab=D0}
N 420 -20 620 -20 {lab=D0}
N 420 -20 420 70 {lab=D0}
C {devices/lab_wire.sym} 520 -20 0 0 {name=w101 sig_type=std_logic lab=D0}
T {steering pair, L 0.5
against leakage at 105 C} 440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MC0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l112 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 420 100 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS0 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l114 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 420 300 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 420 130 420 270 {lab=Y0}
N 420 330 420 420 {lab=VSS}
C {devices/lab_wire.sym} 420 200 0 0 {name=w102 sig_type=std_logic lab=Y0}
T {cascode unit W 8 L 1,
keeps the sink current
within 0.1% over THR} 440 40 0 0 0.2 0.2 {}
T {sink unit W 4 L 20, 80 um2
for 0.5 LSB DNL over
30 samples} 440 240 0 0 0.2 0.2 {}

T {bit 1, 2 units} 740 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l204 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l205 sig_type=std_logic lab=CODE1_B}
N 820 -500 820 -450 {lab=VDD}
N 780 -420 780 -360 {lab=CODE1}
N 780 -360 780 -300 {lab=CODE1}
N 820 -390 820 -360 {lab=CODE1_B}
N 820 -360 820 -330 {lab=CODE1_B}
T {as bit 0} 840 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MT1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l206 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l207 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l209 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l210 sig_type=std_logic lab=CODE1_B}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l211 sig_type=std_logic lab=VSS}
N 820 -70 820 -20 {lab=D1}
N 1020 -70 1020 -20 {lab=D1}
N 820 -20 1020 -20 {lab=D1}
N 820 -20 820 70 {lab=D1}
C {devices/lab_wire.sym} 920 -20 0 0 {name=w201 sig_type=std_logic lab=D1}
T {as bit 0} 840 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MC1 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l212 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 820 100 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS1 L=20 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l214 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 820 300 0 1 {name=l215 sig_type=std_logic lab=VSS}
N 820 130 820 270 {lab=Y1}
N 820 330 820 420 {lab=VSS}
C {devices/lab_wire.sym} 820 200 0 0 {name=w202 sig_type=std_logic lab=Y1}
T {2 cascode units} 840 40 0 0 0.2 0.2 {}
T {2 sink units, 0.1 uA} 840 240 0 0 0.2 0.2 {}

T {bit 2, 4 units} 1140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l304 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l305 sig_type=std_logic lab=CODE2_B}
N 1220 -500 1220 -450 {lab=VDD}
N 1180 -420 1180 -360 {lab=CODE2}
N 1180 -360 1180 -300 {lab=CODE2}
N 1220 -390 1220 -360 {lab=CODE2_B}
N 1220 -360 1220 -330 {lab=CODE2_B}
T {as bit 0} 1240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MT2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l306 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l307 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MB2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l309 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l310 sig_type=std_logic lab=CODE2_B}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l311 sig_type=std_logic lab=VSS}
N 1220 -70 1220 -20 {lab=D2}
N 1420 -70 1420 -20 {lab=D2}
N 1220 -20 1420 -20 {lab=D2}
N 1220 -20 1220 70 {lab=D2}
C {devices/lab_wire.sym} 1320 -20 0 0 {name=w301 sig_type=std_logic lab=D2}
T {as bit 0} 1240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MC2 L=1 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l312 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS2 L=20 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l314 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l315 sig_type=std_logic lab=VSS}
N 1220 130 1220 270 {lab=Y2}
N 1220 330 1220 420 {lab=VSS}
C {devices/lab_wire.sym} 1220 200 0 0 {name=w302 sig_type=std_logic lab=Y2}
T {4 cascode units} 1240 40 0 0 0.2 0.2 {}
T {4 sink units, 0.2 uA} 1240 240 0 0 0.2 0.2 {}

T {bit 3, 8 units} 1540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -420 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l404 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l405 sig_type=std_logic lab=CODE3_B}
N 1620 -500 1620 -450 {lab=VDD}
N 1580 -420 1580 -360 {lab=CODE3}
N 1580 -360 1580 -300 {lab=CODE3}
N 1620 -390 1620 -360 {lab=CODE3_B}
N 1620 -360 1620 -330 {lab=CODE3_B}
T {as bit 0} 1640 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MT3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l406 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l407 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MB3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l409 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l410 sig_type=std_logic lab=CODE3_B}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l411 sig_type=std_logic lab=VSS}
N 1620 -70 1620 -20 {lab=D3}
N 1820 -70 1820 -20 {lab=D3}
N 1620 -20 1820 -20 {lab=D3}
N 1620 -20 1620 70 {lab=D3}
C {devices/lab_wire.sym} 1720 -20 0 0 {name=w401 sig_type=std_logic lab=D3}
T {as bit 0} 1640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MC3 L=1 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l412 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MS3 L=20 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l414 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l415 sig_type=std_logic lab=VSS}
N 1620 130 1620 270 {lab=Y3}
N 1620 330 1620 420 {lab=VSS}
C {devices/lab_wire.sym} 1620 200 0 0 {name=w402 sig_type=std_logic lab=Y3}
T {8 cascode units} 1640 40 0 0 0.2 0.2 {}
T {8 sink units, 0.4 uA} 1640 240 0 0 0.2 0.2 {}

T {bit 4, 16 units} 1940 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -420 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l501 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l502 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -360 0 0 {name=l504 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 2020 -360 0 1 {name=l505 sig_type=std_logic lab=CODE4_B}
N 2020 -500 2020 -450 {lab=VDD}
N 1980 -420 1980 -360 {lab=CODE4}
N 1980 -360 1980 -300 {lab=CODE4}
N 2020 -390 2020 -360 {lab=CODE4_B}
N 2020 -360 2020 -330 {lab=CODE4_B}
T {as bit 0} 2040 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MT4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l506 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l507 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l508 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MB4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l509 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l510 sig_type=std_logic lab=CODE4_B}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l511 sig_type=std_logic lab=VSS}
N 2020 -70 2020 -20 {lab=D4}
N 2220 -70 2220 -20 {lab=D4}
N 2020 -20 2220 -20 {lab=D4}
N 2020 -20 2020 70 {lab=D4}
C {devices/lab_wire.sym} 2120 -20 0 0 {name=w501 sig_type=std_logic lab=D4}
T {as bit 0} 2040 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MC4 L=1 W=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l512 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l513 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MS4 L=20 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l514 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l515 sig_type=std_logic lab=VSS}
N 2020 130 2020 270 {lab=Y4}
N 2020 330 2020 420 {lab=VSS}
C {devices/lab_wire.sym} 2020 200 0 0 {name=w502 sig_type=std_logic lab=Y4}
T {16 cascode units} 2040 40 0 0 0.2 0.2 {}
T {16 sink units, 0.8 uA} 2040 240 0 0 0.2 0.2 {}

T {bit 5, 32 units} 2340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -420 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l601 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l602 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l603 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -360 0 0 {name=l604 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2420 -360 0 1 {name=l605 sig_type=std_logic lab=CODE5_B}
N 2420 -500 2420 -450 {lab=VDD}
N 2380 -420 2380 -360 {lab=CODE5}
N 2380 -360 2380 -300 {lab=CODE5}
N 2420 -390 2420 -360 {lab=CODE5_B}
N 2420 -360 2420 -330 {lab=CODE5_B}
T {as bit 0} 2440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MT5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l606 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l607 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l608 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MB5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l609 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l610 sig_type=std_logic lab=CODE5_B}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l611 sig_type=std_logic lab=VSS}
N 2420 -70 2420 -20 {lab=D5}
N 2620 -70 2620 -20 {lab=D5}
N 2420 -20 2620 -20 {lab=D5}
N 2420 -20 2420 70 {lab=D5}
C {devices/lab_wire.sym} 2520 -20 0 0 {name=w601 sig_type=std_logic lab=D5}
T {as bit 0} 2440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MC5 L=1 W=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l612 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l613 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS5 L=20 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l614 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l615 sig_type=std_logic lab=VSS}
N 2420 130 2420 270 {lab=Y5}
N 2420 330 2420 420 {lab=VSS}
C {devices/lab_wire.sym} 2420 200 0 0 {name=w602 sig_type=std_logic lab=Y5}
T {32 cascode units} 2440 40 0 0 0.2 0.2 {}
T {32 sink units, 1.6 uA} 2440 240 0 0 0.2 0.2 {}

T {bit 6, 64 units} 2740 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -420 0 0 {name=MIP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l701 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MIN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l702 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l703 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -360 0 0 {name=l704 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l705 sig_type=std_logic lab=CODE6_B}
N 2820 -500 2820 -450 {lab=VDD}
N 2780 -420 2780 -360 {lab=CODE6}
N 2780 -360 2780 -300 {lab=CODE6}
N 2820 -390 2820 -360 {lab=CODE6_B}
N 2820 -360 2820 -330 {lab=CODE6_B}
T {as bit 0} 2840 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MT6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l706 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l707 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l708 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MB6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l709 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l710 sig_type=std_logic lab=CODE6_B}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l711 sig_type=std_logic lab=VSS}
N 2820 -70 2820 -20 {lab=D6}
N 3020 -70 3020 -20 {lab=D6}
N 2820 -20 3020 -20 {lab=D6}
N 2820 -20 2820 70 {lab=D6}
C {devices/lab_wire.sym} 2920 -20 0 0 {name=w701 sig_type=std_logic lab=D6}
T {W 2 for 3.2 uA} 2840 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MC6 L=1 W=8 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l712 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l713 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MS6 L=20 W=4 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l714 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l715 sig_type=std_logic lab=VSS}
N 2820 130 2820 270 {lab=Y6}
N 2820 330 2820 420 {lab=VSS}
C {devices/lab_wire.sym} 2820 200 0 0 {name=w702 sig_type=std_logic lab=Y6}
T {64 cascode units} 2840 40 0 0 0.2 0.2 {}
T {64 sink units, 3.2 uA} 2840 240 0 0 0.2 0.2 {}

T {bit 7, 128 units} 3140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -420 0 0 {name=MIP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -420 0 1 {name=l801 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MIN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l802 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l803 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -360 0 0 {name=l804 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 3220 -360 0 1 {name=l805 sig_type=std_logic lab=CODE7_B}
N 3220 -500 3220 -450 {lab=VDD}
N 3180 -420 3180 -360 {lab=CODE7}
N 3180 -360 3180 -300 {lab=CODE7}
N 3220 -390 3220 -360 {lab=CODE7_B}
N 3220 -360 3220 -330 {lab=CODE7_B}
T {as bit 0} 3240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MT7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l806 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l807 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l808 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=MB7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l809 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l810 sig_type=std_logic lab=CODE7_B}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l811 sig_type=std_logic lab=VSS}
N 3220 -70 3220 -20 {lab=D7}
N 3420 -70 3420 -20 {lab=D7}
N 3220 -20 3420 -20 {lab=D7}
N 3220 -20 3220 70 {lab=D7}
C {devices/lab_wire.sym} 3320 -20 0 0 {name=w801 sig_type=std_logic lab=D7}
T {W 4 for 6.4 uA} 3240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MC7 L=1 W=8 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l812 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l813 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MS7 L=20 W=4 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l814 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l815 sig_type=std_logic lab=VSS}
N 3220 130 3220 270 {lab=Y7}
N 3220 330 3220 420 {lab=VSS}
C {devices/lab_wire.sym} 3220 200 0 0 {name=w802 sig_type=std_logic lab=Y7}
T {128 cascode units} 3240 40 0 0 0.2 0.2 {}
T {128 sink units, 6.4 uA} 3240 240 0 0 0.2 0.2 {}
T {A cleared bit dumps its current into VBL, so VBL carries 12.75 uA
at every code and each sink drain stays within 0.2 V of its on level.} 340 500 0 0 0.2 0.2 {}
T {Each bit repeats the unit by mult, never by nf. The kit scales its corner
shift of threshold with a device's whole width, so fingered bits weigh
apart at ss and ff (0.14 LSB of DNL at slow_cold with nf).} 340 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3800 0 0 0 {name=RT W=1.41 L=52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l901 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 -100 0 1 {name=l902 sig_type=std_logic lab=VBL}
N 3800 -100 3800 -30 {lab=VBL}
N 3800 30 3800 100 {lab=THR}
N 3800 100 4100 100 {lab=THR}
T {12.3 kOhm, 0.61 mV a code at tt, code 255
55 fC at fast_hot from its measured 2.55 mV/fC} 3840 -60 0 0 0.2 0.2 {}
