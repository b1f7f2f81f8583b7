v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -300 -560 0 0 0.4 0.4 {}
T {rundown_cmp.sch    rundown comparator on the integrating capacitor} -300 -520 0 0 0.4 0.4 {}
T {==================================================================} -300 -480 0 0 0.4 0.4 {}

T {bias} -280 -420 0 0 0.3 0.3 {}
L 4 -280 -390 250 -390 {}
T {input stage} 280 -420 0 0 0.3 0.3 {}
L 4 280 -390 780 -390 {}
T {second stage and output} 820 -420 0 0 0.3 0.3 {}
L 4 820 -390 1300 -390 {}

C {devices/iopin.sym} -300 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CW}
C {devices/ipin.sym} -300 60 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -300 200 0 0 {name=p4 lab=IB}
C {devices/opin.sym} 1300 0 0 0 {name=p3 lab=OUT}
T {CW, VREF 0.38 to 0.70 V} -280 -40 0 0 0.2 0.2 {}
T {IB 10 uA in} -280 160 0 0 0.2 0.2 {}
T {OUT high while CW is above VREF} 1160 -50 0 0 0.2 0.2 {}
N -300 -300 1300 -300 {lab=VDD}
N -300 400 1300 400 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} -10 250 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 10 250 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -300 200 70 200 {lab=IB}
N 10 200 10 220 {lab=IB}
N -30 250 -50 250 {lab=IB}
N -50 250 -50 200 {lab=IB}
N 10 280 10 400 {lab=VSS}
T {unit diode 10 uA} -120 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 130 250 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 70 200 70 250 {lab=IB}
N 70 250 110 250 {lab=IB}
N 150 280 150 400 {lab=VSS}
T {half unit, 5 uA} 170 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 130 -150 0 0 {name=MPD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 150 -300 150 -180 {lab=VDD}
N 150 -120 150 220 {lab=PBIAS}
N 110 -150 90 -150 {lab=PBIAS}
N 90 -150 90 -100 {lab=PBIAS}
N 90 -100 150 -100 {lab=PBIAS}
N 150 -60 440 -60 {lab=PBIAS}
C {devices/lab_wire.sym} 300 -60 0 0 {name=w1 sig_type=std_logic lab=PBIAS}
T {pfet diode 5 uA} 170 -220 0 0 0.2 0.2 {}
T {PBIAS 0.63 V} 160 -40 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MPT L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 520 -300 520 -180 {lab=VDD}
N 440 -60 440 -150 {lab=PBIAS}
N 440 -150 480 -150 {lab=PBIAS}
N 520 -120 520 -80 {lab=TAIL}
N 420 -80 620 -80 {lab=TAIL}
C {devices/lab_wire.sym} 470 -80 0 0 {name=w2 sig_type=std_logic lab=TAIL}
T {tail 20 uA, one device for headroom} 540 -220 0 0 0.2 0.2 {}
T {TAIL 1.47 V} 540 -110 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=CW}
N 420 -80 420 -30 {lab=TAIL}
N 420 -30 420 0 {lab=TAIL}
T {weak inversion,
bulk on source} 280 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 1 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 0 0 1 {name=l22 sig_type=std_logic lab=VREF}
N 620 -80 620 -30 {lab=TAIL}
N 620 -30 620 0 {lab=TAIL}
T {as M1} 680 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 1 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 420 30 420 170 {lab=DIODE}
N 620 30 620 170 {lab=S1}
N 460 200 580 200 {lab=DIODE}
N 420 130 510 130 {lab=DIODE}
N 510 130 510 200 {lab=DIODE}
N 420 230 420 400 {lab=VSS}
N 620 230 620 400 {lab=VSS}
C {devices/lab_wire.sym} 480 130 0 0 {name=w3 sig_type=std_logic lab=DIODE}
T {mirror load 10 uA} 300 260 0 0 0.2 0.2 {}
T {DIODE 0.75 V} 430 100 0 0 0.2 0.2 {layer=8}
T {S1 high while CW is above VREF} 630 50 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l38 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 920 -300 920 -180 {lab=VDD}
N 920 -120 920 170 {lab=S2}
T {load 5 uA, copy of MPD} 940 -220 0 0 0.2 0.2 {}
T {S2 low while CW is above VREF} 930 -100 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 620 100 860 100 {lab=S1}
N 860 100 860 200 {lab=S1}
N 860 200 880 200 {lab=S1}
N 920 230 920 400 {lab=VSS}
C {devices/lab_wire.sym} 780 100 0 0 {name=w4 sig_type=std_logic lab=S1}
T {half of M4, 5 uA at balance} 940 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 920 0 1080 0 {lab=S2}
N 1080 -50 1080 50 {lab=S2}
N 1120 -300 1120 -80 {lab=VDD}
N 1120 -20 1120 20 {lab=OUT}
N 1120 80 1120 400 {lab=VSS}
N 1120 0 1300 0 {lab=OUT}
C {devices/lab_wire.sym} 1000 0 0 0 {name=w5 sig_type=std_logic lab=S2}
T {output inverter} 1060 120 0 0 0.2 0.2 {}

C {devices/capa.sym} 700 140 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 700 170 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 700 100 700 110 {lab=S1}
T {wire load} 720 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1220 60 0 0 {name=C2 m=1 value=2f}
N 1220 0 1220 30 {lab=OUT}
N 1220 90 1220 400 {lab=VSS}
T {wire load} 1240 50 0 0 0.2 0.2 {}
