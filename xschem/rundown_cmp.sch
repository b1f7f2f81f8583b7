v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -300 -560 0 0 0.4 0.4 {}
T {rundown_cmp.sch    rundown comparator on the integrating capacitor} -300 -520 0 0 0.4 0.4 {}
T {==================================================================} -300 -480 0 0 0.4 0.4 {}

T {pins} -300 -420 0 0 0.3 0.3 {}
L 4 -300 -390 1600 -390 {}
C {devices/iopin.sym} -260 -340 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -260 -300 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -260 -240 0 0 {name=p1 lab=CW}
C {devices/ipin.sym} -260 -200 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -260 -160 0 0 {name=p4 lab=IB}
C {devices/opin.sym} 1500 -240 0 0 {name=p3 lab=OUT}
T {CW, VREF 0.38 to 0.70 V} -180 -250 0 0 0.2 0.2 {}
T {IB 10 uA in} -180 -170 0 0 0.2 0.2 {}
T {OUT high while CW is above VREF} 1360 -210 0 0 0.2 0.2 {}

T {bias} -300 -100 0 0 0.3 0.3 {}
L 4 -300 -70 1600 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit diode 10 uA} -40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half unit, 5 uA} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=MPD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 20 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 620 50 0 1 {name=l11 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 620 20 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pfet diode 5 uA} 560 70 0 0 0.2 0.2 {}
T {PBIAS 0.63 V} 630 -30 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 900 20 0 0 {name=MPT L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 20 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 920 50 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 20 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {tail 20 uA, one device for headroom} 860 70 0 0 0.2 0.2 {}
T {TAIL 1.47 V} 930 40 0 0 0.2 0.2 {layer=8}

T {input stage} -300 140 0 0 0.3 0.3 {}
L 4 -300 170 1600 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {weak inversion, bulk on source} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 320 260 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {weak inversion, bulk on source} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {mirror load 10 uA} 560 310 0 0 0.2 0.2 {}
T {DIODE 0.75 V} 630 220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l29 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 880 260 0 0 {name=l30 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 920 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror output} 860 310 0 0 0.2 0.2 {}
T {S1 high while CW is above VREF} 930 220 0 0 0.2 0.2 {layer=8}

T {second stage and output} -300 400 0 0 0.3 0.3 {}
L 4 -300 430 1600 430 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {half of M4: 5 uA at balance} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 520 0 0 {name=l38 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 320 550 0 1 {name=l39 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 320 520 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {load 5 uA, copy of MPD} 260 570 0 0 0.2 0.2 {}
T {S2 low while CW is above VREF} 330 540 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 520 0 0 {name=l42 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output inverter} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 920 550 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {output inverter} 860 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 520 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l49 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {wire load} 1160 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 520 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wire load} 1360 570 0 0 0.2 0.2 {}
