v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -300 -660 0 0 0.4 0.4 {}
T {wilk_ctrl.sch    window one-shot and hit latch} -300 -620 0 0 0.4 0.4 {}
T {==================================================================} -300 -580 0 0 0.4 0.4 {}

T {bias and ramp} -300 -500 0 0 0.3 0.3 {}
L 4 -300 -470 420 -470 {}
T {window comparator} 440 -500 0 0 0.3 0.3 {}
L 4 440 -470 1100 -470 {}
T {hit latch} 1140 -500 0 0 0.3 0.3 {}
L 4 1140 -470 1900 -470 {}
T {arm latch} 1920 -500 0 0 0.3 0.3 {}
L 4 1920 -470 3120 -470 {}
T {window and rundown end} 3140 -500 0 0 0.3 0.3 {}
L 4 3140 -470 4300 -470 {}
T {outputs} 4380 -500 0 0 0.3 0.3 {}
L 4 4380 -470 4800 -470 {}

C {devices/iopin.sym} -300 -300 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p11 lab=VSS}
C {devices/ipin.sym} -300 -200 0 0 {name=p4 lab=POR}
C {devices/ipin.sym} -300 100 0 0 {name=p9 lab=IB}
C {devices/ipin.sym} -300 180 0 0 {name=p1 lab=DISC}
C {devices/ipin.sym} -300 220 0 0 {name=p2 lab=CMP}
C {devices/ipin.sym} -300 260 0 0 {name=p3 lab=GATE}
C {devices/opin.sym} 4800 0 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 4800 80 0 0 {name=p6 lab=INTEG}
C {devices/opin.sym} 4800 120 0 0 {name=p7 lab=RUN}
C {devices/opin.sym} 4800 160 0 0 {name=p8 lab=CLAMP}
T {GATE 0.1 to 0.4 V, IB 10 uA in} -280 60 0 0 0.2 0.2 {}
T {OUT drives 50 fF} 4700 -40 0 0 0.2 0.2 {}
N -300 -300 4800 -300 {lab=VDD}
N -300 300 4800 300 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -300 100 60 100 {lab=IB}
N 20 100 20 120 {lab=IB}
N -20 150 -40 150 {lab=IB}
N -40 150 -40 100 {lab=IB}
N 20 180 20 300 {lab=VSS}
T {unit diode 10 uA} -120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 60 100 60 150 {lab=IB}
N 60 150 80 150 {lab=IB}
N 120 180 120 300 {lab=VSS}
T {half unit, 5 uA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MPD L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 120 -300 120 -180 {lab=VDD}
N 120 -120 120 120 {lab=PBIAS}
N 80 -150 60 -150 {lab=PBIAS}
N 60 -150 60 -100 {lab=PBIAS}
N 60 -100 120 -100 {lab=PBIAS}
N 120 -60 460 -60 {lab=PBIAS}
C {devices/lab_wire.sym} 170 -60 0 0 {name=w1 sig_type=std_logic lab=PBIAS}
T {pfet diode, wide for headroom} -40 -250 0 0 0.2 0.2 {}
T {PBIAS 0.69 V} 130 -90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 260 -150 0 0 {name=MPR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 280 -300 280 -180 {lab=VDD}
N 240 -150 220 -150 {lab=PBIAS}
N 220 -150 220 -60 {lab=PBIAS}
N 280 -120 280 170 {lab=RAMP}
T {ramp source 5 uA} 200 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 130 0 0 {name=CR model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
N 280 100 360 100 {lab=RAMP}
N 360 160 360 300 {lab=VSS}
C {devices/lab_wire.sym} 320 100 0 0 {name=w2 sig_type=std_logic lab=RAMP}
T {0.9 pF, 40 ns
at GATE 0.2 V} 370 180 0 0 0.2 0.2 {}
T {RAMP 0 V idle, 5 mV/ns} 290 30 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 280 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 280 230 280 300 {lab=VSS}
T {ramp reset while idle} 150 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MPT L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 520 -300 520 -180 {lab=VDD}
N 460 -150 480 -150 {lab=PBIAS}
N 460 -150 460 -60 {lab=PBIAS}
N 520 -120 520 -90 {lab=CTAIL}
N 520 -90 740 -90 {lab=CTAIL}
C {devices/lab_wire.sym} 680 -90 0 0 {name=w3 sig_type=std_logic lab=CTAIL}
T {tail 10 uA for 3 ns} 540 -250 0 0 0.2 0.2 {}
T {CTAIL 1.14 V} 530 -120 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -90 620 -30 {lab=CTAIL}
N 620 -30 620 0 {lab=CTAIL}
N 280 0 580 0 {lab=RAMP}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 1 {name=MCG L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=GATE}
N 740 -90 740 -30 {lab=CTAIL}
N 740 -30 740 0 {lab=CTAIL}
T {pfet pair, bulk on source} 800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 150 0 1 {name=MLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 150 0 0 {name=MLO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 620 30 620 120 {lab=CDIODE}
N 740 30 740 120 {lab=CSTAGE}
N 660 150 700 150 {lab=CDIODE}
N 620 80 680 80 {lab=CDIODE}
N 680 80 680 150 {lab=CDIODE}
N 620 180 620 300 {lab=VSS}
N 740 180 740 300 {lab=VSS}
C {devices/lab_wire.sym} 650 80 0 0 {name=w4 sig_type=std_logic lab=CDIODE}
T {mirror load, small for speed} 560 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 130 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 820 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 740 100 820 100 {lab=CSTAGE}
C {devices/lab_wire.sym} 790 100 0 0 {name=w5 sig_type=std_logic lab=CSTAGE}
T {wire load} 840 140 0 0 0.2 0.2 {}
T {CSTAGE high once RAMP passes GATE} 640 270 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MDONEBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MDONEBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 60 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 920 -300 920 -90 {lab=VDD}
N 920 90 920 300 {lab=VSS}
N 920 -30 920 30 {lab=DONE_B}
N 880 -60 880 60 {lab=CSTAGE}
N 740 50 880 50 {lab=CSTAGE}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -60 0 0 {name=MDONEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 60 0 0 {name=MDONEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1040 -300 1040 -90 {lab=VDD}
N 1040 90 1040 300 {lab=VSS}
N 1040 -30 1040 30 {lab=DONE}
N 1000 -60 1000 60 {lab=DONE_B}
N 920 0 1000 0 {lab=DONE_B}
N 1040 0 1080 0 {lab=DONE}
C {devices/lab_wire.sym} 960 0 0 0 {name=w6 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 sig_type=std_logic lab=DONE}
T {two minimum inverters} 880 120 0 0 0.2 0.2 {}
T {DONE stays high after the window: the ramp is reset only when
HIT falls, so the window cannot restart during the rundown.} 440 340 0 0 0.2 0.2 {}

T {HIT_SET_B = nand(DISC, ARM_DELAYED)} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MSETP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -60 0 0 {name=MSETP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=MSETN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 150 0 0 {name=MSETN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1220 -300 1220 -90 {lab=VDD}
N 1300 -300 1300 -90 {lab=VDD}
N 1220 -30 1220 0 {lab=HIT_SET_B}
N 1220 0 1300 0 {lab=HIT_SET_B}
N 1300 -30 1300 30 {lab=HIT_SET_B}
N 1300 90 1300 120 {lab=HIT_SET_STACK}
N 1300 180 1300 300 {lab=VSS}
N 1180 -60 1180 60 {lab=DISC}
N 1180 60 1260 60 {lab=DISC}
N 1260 -60 1240 -60 {lab=ARM_DELAYED}
N 1240 -60 1240 150 {lab=ARM_DELAYED}
N 1240 150 1260 150 {lab=ARM_DELAYED}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l21 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l22 sig_type=std_logic lab=ARM_DELAYED}
C {devices/lab_wire.sym} 1300 105 0 0 {name=w7 sig_type=std_logic lab=HIT_SET_STACK}
T {nand stack 2x width} 1160 240 0 0 0.2 0.2 {}

T {HIT = nand(HIT_SET_B, HIT_B)} 1380 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -60 0 0 {name=MHITP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -60 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MHITP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MHITN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MHITN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1440 -300 1440 -90 {lab=VDD}
N 1520 -300 1520 -90 {lab=VDD}
N 1440 -30 1440 0 {lab=HIT}
N 1440 0 1520 0 {lab=HIT}
N 1520 -30 1520 30 {lab=HIT}
N 1520 90 1520 120 {lab=HIT_STACK}
N 1520 180 1520 300 {lab=VSS}
N 1400 -60 1400 60 {lab=HIT_SET_B}
N 1400 60 1480 60 {lab=HIT_SET_B}
N 1480 -60 1460 -60 {lab=HIT_B}
N 1460 -60 1460 150 {lab=HIT_B}
N 1460 150 1480 150 {lab=HIT_B}
N 1300 0 1400 0 {lab=HIT_SET_B}
C {devices/lab_wire.sym} 1350 0 0 0 {name=w8 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l27 sig_type=std_logic lab=HIT_B}
C {devices/lab_wire.sym} 1520 105 0 0 {name=w9 sig_type=std_logic lab=HIT_STACK}
N 1520 0 1560 0 {lab=HIT}
N 1560 0 1560 170 {lab=HIT}
N 1560 100 1680 100 {lab=HIT}
C {devices/lab_wire.sym} 1560 50 0 0 {name=w10 sig_type=std_logic lab=HIT}
C {devices/capa.sym} 1560 200 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire load} 1580 240 0 0 0.2 0.2 {}

T {HIT_B = nand(HIT_RESET_B, HIT)} 1600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -60 0 0 {name=MHITBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -60 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -60 0 0 {name=MHITBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -60 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1720 60 0 0 {name=MHITBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 150 0 0 {name=MHITBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1660 -300 1660 -90 {lab=VDD}
N 1740 -300 1740 -90 {lab=VDD}
N 1660 -30 1660 0 {lab=HIT_B}
N 1660 0 1740 0 {lab=HIT_B}
N 1740 -30 1740 30 {lab=HIT_B}
N 1740 90 1740 120 {lab=HIT_B_STACK}
N 1740 180 1740 300 {lab=VSS}
N 1620 -60 1620 60 {lab=HIT_RESET_B}
N 1620 60 1700 60 {lab=HIT_RESET_B}
N 1700 -60 1680 -60 {lab=HIT}
N 1680 -60 1680 150 {lab=HIT}
N 1680 150 1700 150 {lab=HIT}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l33 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_wire.sym} 1740 105 0 0 {name=w11 sig_type=std_logic lab=HIT_B_STACK}
N 1740 0 1780 0 {lab=HIT_B}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=HIT_B}
T {nand stack 2x width} 1600 240 0 0 0.2 0.2 {}

T {IDLE = nor(HIT, POR)} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -150 0 0 {name=MIDLEP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -150 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -60 0 0 {name=MIDLEP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 0 {name=MIDLEN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 60 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 60 0 0 {name=MIDLEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2060 -300 2060 -180 {lab=VDD}
N 2060 -120 2060 -90 {lab=IDLE_STACK}
N 2060 -30 2060 30 {lab=IDLE}
N 1980 30 1980 0 {lab=IDLE}
N 1980 0 2060 0 {lab=IDLE}
N 1980 90 1980 300 {lab=VSS}
N 2060 90 2060 300 {lab=VSS}
N 1940 -150 2020 -150 {lab=HIT}
N 1940 -150 1940 60 {lab=HIT}
N 2020 -60 2020 60 {lab=POR}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l39 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l40 sig_type=std_logic lab=POR}
C {devices/lab_wire.sym} 2060 -105 0 0 {name=w12 sig_type=std_logic lab=IDLE_STACK}
T {nor stack 2x width} 1940 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2160 -60 0 0 {name=MARSTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 60 0 0 {name=MARSTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2180 -300 2180 -90 {lab=VDD}
N 2180 90 2180 300 {lab=VSS}
N 2180 -30 2180 30 {lab=ARM_RESET}
N 2140 -60 2140 60 {lab=IDLE}
N 2060 0 2140 0 {lab=IDLE}
C {devices/lab_wire.sym} 2100 0 0 0 {name=w13 sig_type=std_logic lab=IDLE}
T {ARM_RESET = not IDLE} 2120 -220 0 0 0.2 0.2 {}

T {ARM_SET = nor(DISC, ARM_RESET)} 2280 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -150 0 0 {name=MASETP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -60 0 0 {name=MASETP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 60 0 0 {name=MASETN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 60 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 60 0 0 {name=MASETN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2400 -300 2400 -180 {lab=VDD}
N 2400 -120 2400 -90 {lab=ARM_SET_STACK}
N 2400 -30 2400 30 {lab=ARM_SET}
N 2320 30 2320 0 {lab=ARM_SET}
N 2320 0 2400 0 {lab=ARM_SET}
N 2320 90 2320 300 {lab=VSS}
N 2400 90 2400 300 {lab=VSS}
N 2280 -150 2360 -150 {lab=DISC}
N 2280 -150 2280 60 {lab=DISC}
N 2360 -60 2360 60 {lab=ARM_RESET}
N 2180 0 2200 0 {lab=ARM_RESET}
N 2200 0 2200 -20 {lab=ARM_RESET}
N 2200 -20 2360 -20 {lab=ARM_RESET}
C {devices/lab_wire.sym} 2200 -10 0 0 {name=w14 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 2280 60 0 0 {name=l47 sig_type=std_logic lab=DISC}
C {devices/lab_wire.sym} 2400 -105 0 0 {name=w15 sig_type=std_logic lab=ARM_SET_STACK}
N 2400 0 2440 0 {lab=ARM_SET}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l48 sig_type=std_logic lab=ARM_SET}

T {ARM = nor(ARM_RESET, ARM_B)} 2500 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MARMP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -60 0 0 {name=MARMP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 60 0 0 {name=MARMN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 60 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=MARMN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 2620 -300 2620 -180 {lab=VDD}
N 2620 -120 2620 -90 {lab=ARM_STACK}
N 2620 -30 2620 30 {lab=ARM}
N 2540 30 2540 0 {lab=ARM}
N 2540 0 2620 0 {lab=ARM}
N 2540 90 2540 300 {lab=VSS}
N 2620 90 2620 300 {lab=VSS}
N 2500 -150 2580 -150 {lab=ARM_RESET}
N 2500 -150 2500 60 {lab=ARM_RESET}
N 2580 -60 2580 60 {lab=ARM_B}
C {devices/lab_pin.sym} 2500 60 0 0 {name=l53 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l54 sig_type=std_logic lab=ARM_B}
C {devices/lab_wire.sym} 2620 -105 0 0 {name=w16 sig_type=std_logic lab=ARM_STACK}

T {ARM_B = nor(ARM_SET, ARM)} 2720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -150 0 0 {name=MARMBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -150 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -60 0 0 {name=MARMBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -60 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2740 60 0 0 {name=MARMBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 60 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2820 60 0 0 {name=MARMBN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 60 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 2840 -300 2840 -180 {lab=VDD}
N 2840 -120 2840 -90 {lab=ARM_B_STACK}
N 2840 -30 2840 30 {lab=ARM_B}
N 2760 30 2760 0 {lab=ARM_B}
N 2760 0 2840 0 {lab=ARM_B}
N 2760 90 2760 300 {lab=VSS}
N 2840 90 2840 300 {lab=VSS}
N 2720 -150 2800 -150 {lab=ARM_SET}
N 2720 -150 2720 60 {lab=ARM_SET}
N 2800 -60 2800 60 {lab=ARM}
N 2620 0 2640 0 {lab=ARM}
N 2640 0 2640 -20 {lab=ARM}
N 2640 -20 2800 -20 {lab=ARM}
C {devices/lab_wire.sym} 2640 -10 0 0 {name=w17 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2720 60 0 0 {name=l59 sig_type=std_logic lab=ARM_SET}
C {devices/lab_wire.sym} 2840 -105 0 0 {name=w18 sig_type=std_logic lab=ARM_B_STACK}
N 2840 0 2880 0 {lab=ARM_B}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l60 sig_type=std_logic lab=ARM_B}
T {nor stacks 2x width} 2500 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2960 100 0 0 {name=RARM W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2960 70 0 1 {name=l61 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 160 0 0 {name=CARM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 190 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2960 130 3060 130 {lab=ARM_DELAYED}
C {devices/lab_wire.sym} 3010 130 0 0 {name=w19 sig_type=std_logic lab=ARM_DELAYED}
T {ARM_DELAYED, 19 kOhm
and 0.5 pF, 10 ns} 2900 200 0 0 0.2 0.2 {}
T {ARM clears from HIT and reaches the hit latch only through this RC, so
a rising DISC sets HIT before the latch can see ARM fall, even when
the simulator takes the whole DISC edge in one 2 ns step.} 1940 340 0 0 0.2 0.2 {}

T {RUN_B = nand(HIT, DONE)} 3160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -60 0 0 {name=MRUNBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -60 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -60 0 0 {name=MRUNBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -60 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3280 60 0 0 {name=MRUNBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 60 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3280 150 0 0 {name=MRUNBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 3220 -300 3220 -90 {lab=VDD}
N 3300 -300 3300 -90 {lab=VDD}
N 3220 -30 3220 0 {lab=RUN_B}
N 3220 0 3300 0 {lab=RUN_B}
N 3300 -30 3300 30 {lab=RUN_B}
N 3300 90 3300 120 {lab=RUN_B_STACK}
N 3300 180 3300 300 {lab=VSS}
N 3180 -60 3180 60 {lab=HIT}
N 3180 60 3260 60 {lab=HIT}
N 3260 -60 3240 -60 {lab=DONE}
N 3240 -60 3240 150 {lab=DONE}
N 3240 150 3260 150 {lab=DONE}
C {devices/lab_pin.sym} 3180 -60 0 0 {name=l68 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 3260 150 0 0 {name=l69 sig_type=std_logic lab=DONE}
C {devices/lab_wire.sym} 3300 105 0 0 {name=w20 sig_type=std_logic lab=RUN_B_STACK}

C {sky130_fd_pr/pfet_01v8.sym} 3400 -60 0 0 {name=MRUNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -60 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=MRUNN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 3420 -300 3420 -90 {lab=VDD}
N 3420 90 3420 300 {lab=VSS}
N 3420 -30 3420 30 {lab=RUN}
N 3380 -60 3380 60 {lab=RUN_B}
N 3300 0 3380 0 {lab=RUN_B}
N 3420 0 3460 0 {lab=RUN}
C {devices/lab_wire.sym} 3340 0 0 0 {name=w21 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 3460 0 0 1 {name=l72 sig_type=std_logic lab=RUN}
T {RUN = not RUN_B, drives the switch gates} 3360 -220 0 0 0.2 0.2 {}

T {INTEG_B = nand(HIT, DONE_B)} 3520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -60 0 0 {name=MINTBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -60 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -60 0 0 {name=MINTBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -60 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 60 0 0 {name=MINTBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 60 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 150 0 0 {name=MINTBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 150 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 3580 -300 3580 -90 {lab=VDD}
N 3660 -300 3660 -90 {lab=VDD}
N 3580 -30 3580 0 {lab=INTEG_B}
N 3580 0 3660 0 {lab=INTEG_B}
N 3660 -30 3660 30 {lab=INTEG_B}
N 3660 90 3660 120 {lab=INTEG_B_STACK}
N 3660 180 3660 300 {lab=VSS}
N 3540 -60 3540 60 {lab=HIT}
N 3540 60 3620 60 {lab=HIT}
N 3620 -60 3600 -60 {lab=DONE_B}
N 3600 -60 3600 150 {lab=DONE_B}
N 3600 150 3620 150 {lab=DONE_B}
C {devices/lab_pin.sym} 3540 -60 0 0 {name=l77 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l78 sig_type=std_logic lab=DONE_B}
C {devices/lab_wire.sym} 3660 105 0 0 {name=w22 sig_type=std_logic lab=INTEG_B_STACK}

C {sky130_fd_pr/pfet_01v8.sym} 3760 -60 0 0 {name=MINTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -60 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3760 60 0 0 {name=MINTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 60 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 3780 -300 3780 -90 {lab=VDD}
N 3780 90 3780 300 {lab=VSS}
N 3780 -30 3780 30 {lab=INTEG}
N 3740 -60 3740 60 {lab=INTEG_B}
N 3660 0 3740 0 {lab=INTEG_B}
N 3780 0 3820 0 {lab=INTEG}
C {devices/lab_wire.sym} 3700 0 0 0 {name=w23 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l81 sig_type=std_logic lab=INTEG}
T {INTEG = not INTEG_B} 3720 -220 0 0 0.2 0.2 {}
T {nand stacks 2x width} 3160 240 0 0 0.2 0.2 {}

T {STOP = nor(RUN_B, CMP)} 3880 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -150 0 0 {name=MSTOPP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -60 0 0 {name=MSTOPP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3920 60 0 0 {name=MSTOPN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3940 60 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 60 0 0 {name=MSTOPN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 60 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 4020 -300 4020 -180 {lab=VDD}
N 4020 -120 4020 -90 {lab=STOP_STACK}
N 4020 -30 4020 30 {lab=STOP}
N 3940 30 3940 0 {lab=STOP}
N 3940 0 4020 0 {lab=STOP}
N 3940 90 3940 300 {lab=VSS}
N 4020 90 4020 300 {lab=VSS}
N 3900 -150 3980 -150 {lab=RUN_B}
N 3900 -150 3900 60 {lab=RUN_B}
N 3980 -60 3980 60 {lab=CMP}
C {devices/lab_pin.sym} 3900 60 0 0 {name=l86 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 3980 60 0 0 {name=l87 sig_type=std_logic lab=CMP}
C {devices/lab_wire.sym} 4020 -105 0 0 {name=w24 sig_type=std_logic lab=STOP_STACK}

T {HIT_RESET_B = nor(POR, STOP)} 4100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -150 0 0 {name=MHRSTP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -150 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -60 0 0 {name=MHRSTP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -60 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4140 60 0 0 {name=MHRSTN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 60 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4220 60 0 0 {name=MHRSTN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4240 60 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 4240 -300 4240 -180 {lab=VDD}
N 4240 -120 4240 -90 {lab=HIT_RESET_STACK}
N 4240 -30 4240 30 {lab=HIT_RESET_B}
N 4160 30 4160 0 {lab=HIT_RESET_B}
N 4160 0 4240 0 {lab=HIT_RESET_B}
N 4160 90 4160 300 {lab=VSS}
N 4240 90 4240 300 {lab=VSS}
N 4120 -150 4200 -150 {lab=POR}
N 4120 -150 4120 60 {lab=POR}
N 4200 -60 4200 60 {lab=STOP}
N 4020 0 4040 0 {lab=STOP}
N 4040 0 4040 -20 {lab=STOP}
N 4040 -20 4200 -20 {lab=STOP}
C {devices/lab_wire.sym} 4040 -10 0 0 {name=w25 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 4120 60 0 0 {name=l92 sig_type=std_logic lab=POR}
C {devices/lab_wire.sym} 4240 -105 0 0 {name=w26 sig_type=std_logic lab=HIT_RESET_STACK}
N 4240 0 4280 0 {lab=HIT_RESET_B}
C {devices/lab_pin.sym} 4280 0 0 1 {name=l93 sig_type=std_logic lab=HIT_RESET_B}
T {nor stacks 2x width} 3900 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4440 -60 0 0 {name=MCLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4460 -60 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4440 60 0 0 {name=MCLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4460 60 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 4460 -300 4460 -90 {lab=VDD}
N 4460 90 4460 300 {lab=VSS}
N 4460 -30 4460 30 {lab=CLAMP}
N 4420 -60 4420 60 {lab=HIT}
N 4460 0 4500 0 {lab=CLAMP}
C {devices/lab_pin.sym} 4420 -60 0 0 {name=l96 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 4500 0 0 1 {name=l97 sig_type=std_logic lab=CLAMP}
T {CLAMP inverter} 4400 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 4640 -60 0 0 {name=MOUTP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4660 -60 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4640 60 0 0 {name=MOUTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4660 60 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 4660 -300 4660 -90 {lab=VDD}
N 4660 90 4660 300 {lab=VSS}
N 4660 -30 4660 30 {lab=OUT}
N 4620 -60 4620 60 {lab=HIT_B}
N 4660 0 4800 0 {lab=OUT}
C {devices/lab_pin.sym} 4620 -60 0 0 {name=l100 sig_type=std_logic lab=HIT_B}
T {OUT driver, 50 fF in 0.3 ns} 4600 120 0 0 0.2 0.2 {}
