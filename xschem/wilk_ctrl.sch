v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -400 -620 0 0 0.4 0.4 {}
T {wilk_ctrl.sch    window one-shot and hit latch} -400 -580 0 0 0.4 0.4 {}
T {==================================================================} -400 -540 0 0 0.4 0.4 {}

T {pins} -400 -480 0 0 0.3 0.3 {}
L 4 -400 -450 4000 -450 {}
C {devices/iopin.sym} -360 -400 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -360 -360 0 0 {name=p11 lab=VSS}
C {devices/ipin.sym} -360 -300 0 0 {name=p1 lab=DISC}
C {devices/ipin.sym} -360 -260 0 0 {name=p2 lab=CMP}
C {devices/ipin.sym} -360 -220 0 0 {name=p3 lab=GATE}
C {devices/ipin.sym} -360 -180 0 0 {name=p4 lab=POR}
C {devices/ipin.sym} -360 -140 0 0 {name=p9 lab=IB}
C {devices/opin.sym} 3800 -300 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 3800 -260 0 0 {name=p6 lab=INTEG}
C {devices/opin.sym} 3800 -220 0 0 {name=p7 lab=RUN}
C {devices/opin.sym} 3800 -180 0 0 {name=p8 lab=CLAMP}
T {GATE 0.1 to 0.4 V, IB 10 uA in} -280 -230 0 0 0.2 0.2 {}
T {OUT drives 50 fF} 3900 -310 0 0 0.2 0.2 {}

T {bias and ramp} -400 -40 0 0 0.3 0.3 {}
L 4 -400 -10 4000 -10 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit diode 10 uA} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half unit, 5 uA} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPD L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pfet diode, wide for headroom} 360 150 0 0 0.2 0.2 {}
T {PBIAS 0.69 V} 430 20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPR L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 620 130 0 1 {name=l15 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 620 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {ramp source 5 uA} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CR model=cap_mim_m3_1 W=20.6 L=20.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l17 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 800 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {0.9 pF, 40 ns at GATE 0.2 V} 760 150 0 0 0.2 0.2 {}
T {RAMP 0 V idle, 5 mV/ns} 810 20 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l19 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 980 100 0 0 {name=l20 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {ramp reset while idle} 960 150 0 0 0.2 0.2 {}

T {window comparator} -400 260 0 0 0.3 0.3 {}
L 4 -400 290 4000 290 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPT L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {tail 10 uA for 3 ns} -40 450 0 0 0.2 0.2 {}
T {CTAIL 1.14 V} 30 440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MCR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l27 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 180 400 0 0 {name=l28 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 220 430 0 1 {name=l29 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 220 400 0 1 {name=l30 sig_type=std_logic lab=CTAIL}
T {pfet pair, bulk on source} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MCG L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l31 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l32 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l33 sig_type=std_logic lab=CSTAGE}
C {devices/lab_pin.sym} 420 400 0 1 {name=l34 sig_type=std_logic lab=CTAIL}
T {pfet pair, bulk on source} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MLD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 580 400 0 0 {name=l36 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {mirror load, small for speed} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MLO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l39 sig_type=std_logic lab=CSTAGE}
C {devices/lab_pin.sym} 780 400 0 0 {name=l40 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 820 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {mirror output} 760 450 0 0 0.2 0.2 {}
T {CSTAGE high once RAMP passes GATE} 830 440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MDONEBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l43 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l44 sig_type=std_logic lab=CSTAGE}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {inverter, minimum} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MDONEBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l48 sig_type=std_logic lab=CSTAGE}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l49 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {inverter, minimum} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MDONEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l51 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l52 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {inverter, minimum} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MDONEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l56 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l57 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {inverter, minimum} 1760 450 0 0 0.2 0.2 {}
T {DONE stays high after the window: the ramp is reset only when HIT falls,
so the window cannot restart during the rundown.} 2000 380 0 0 0.2 0.2 {}

T {hit latch} -400 560 0 0 0.3 0.3 {}
L 4 -400 590 4000 590 {}
T {HIT_SET_B = nand(DISC, ARM_DELAYED)} -400 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MSETN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l59 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} -20 700 0 0 {name=l60 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} 20 730 0 1 {name=l61 sig_type=std_logic lab=HIT_SET_STACK}
C {devices/lab_pin.sym} 20 700 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MSETN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l63 sig_type=std_logic lab=HIT_SET_STACK}
C {devices/lab_pin.sym} 180 700 0 0 {name=l64 sig_type=std_logic lab=ARM_DELAYED}
C {devices/lab_pin.sym} 220 730 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MSETP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 700 0 0 {name=l68 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} 420 730 0 1 {name=l69 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} 420 700 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {nand pull-up} 360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MSETP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 700 0 0 {name=l72 sig_type=std_logic lab=ARM_DELAYED}
C {devices/lab_pin.sym} 620 730 0 1 {name=l73 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} 620 700 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {nand pull-up} 560 750 0 0 0.2 0.2 {}
T {HIT = nand(HIT_SET_B, HIT_B)} 800 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MHITN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l75 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 780 700 0 0 {name=l76 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} 820 730 0 1 {name=l77 sig_type=std_logic lab=HIT_STACK}
C {devices/lab_pin.sym} 820 700 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MHITN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l79 sig_type=std_logic lab=HIT_STACK}
C {devices/lab_pin.sym} 980 700 0 0 {name=l80 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 960 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MHITP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l84 sig_type=std_logic lab=HIT_SET_B}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l85 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {nand pull-up} 1160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MHITP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l88 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l89 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {nand pull-up} 1360 750 0 0 0.2 0.2 {}
T {HIT_B = nand(HIT_RESET_B, HIT)} 1600 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MHITBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l91 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l92 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l93 sig_type=std_logic lab=HIT_B_STACK}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 1560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MHITBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l95 sig_type=std_logic lab=HIT_B_STACK}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l96 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 1760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MHITBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l100 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l101 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {nand pull-up} 1960 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MHITBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l104 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l105 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {nand pull-up} 2160 750 0 0 0.2 0.2 {}

T {arm latch} -400 860 0 0 0.3 0.3 {}
L 4 -400 890 4000 890 {}
T {IDLE = nor(HIT, POR)} -400 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIDLEP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l108 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l109 sig_type=std_logic lab=IDLE_STACK}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MIDLEP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l111 sig_type=std_logic lab=IDLE_STACK}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l112 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l113 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MIDLEN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l115 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l116 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {nor pull-down} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MIDLEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l119 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l120 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {nor pull-down} 560 1050 0 0 0.2 0.2 {}
T {ARM_RESET = not IDLE} 800 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MARSTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l123 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l124 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {inverter, minimum} 760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MARSTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l128 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l129 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {inverter, minimum} 960 1050 0 0 0.2 0.2 {}
T {ARM_SET = nor(DISC, ARM_RESET)} 1200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MASETP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l132 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l133 sig_type=std_logic lab=ARM_SET_STACK}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 1160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MASETP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l135 sig_type=std_logic lab=ARM_SET_STACK}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l136 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l137 sig_type=std_logic lab=ARM_SET}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 1360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MASETN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l139 sig_type=std_logic lab=ARM_SET}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l140 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {nor pull-down} 1560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MASETN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l143 sig_type=std_logic lab=ARM_SET}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l144 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {nor pull-down} 1760 1050 0 0 0.2 0.2 {}
T {ARM = nor(ARM_RESET, ARM_B)} 2000 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MARMP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l148 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l149 sig_type=std_logic lab=ARM_STACK}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 1960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MARMP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l151 sig_type=std_logic lab=ARM_STACK}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l152 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l153 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 2160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MARMN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l155 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l156 sig_type=std_logic lab=ARM_RESET}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {nor pull-down} 2360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MARMN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l159 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l160 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {nor pull-down} 2560 1050 0 0 0.2 0.2 {}
T {ARM_B = nor(ARM_SET, ARM)} 2800 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MARMBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l164 sig_type=std_logic lab=ARM_SET}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l165 sig_type=std_logic lab=ARM_B_STACK}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 2760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MARMBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l167 sig_type=std_logic lab=ARM_B_STACK}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l168 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l169 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 2960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MARMBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l171 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l172 sig_type=std_logic lab=ARM_SET}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {nor pull-down} 3160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=MARMBN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 1 {name=l175 sig_type=std_logic lab=ARM_B}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l176 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {nor pull-down} 3360 1050 0 0 0.2 0.2 {}
T {ARM_DELAYED = ARM through 10 ns} 3600 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1000 0 0 {name=RARM W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 970 0 1 {name=l279 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3600 1030 0 1 {name=l280 sig_type=std_logic lab=ARM_DELAYED}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l281 sig_type=std_logic lab=VSS}
T {19 kOhm, arm delay} 3560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1000 0 0 {name=CARM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l282 sig_type=std_logic lab=ARM_DELAYED}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {0.5 pF, arm delay} 3760 1050 0 0 0.2 0.2 {}
T {ARM clears from HIT and reaches the hit latch only through this RC, so
a rising DISC sets HIT before the latch can see ARM fall, even when
the simulator takes the whole DISC edge in one 2 ns step.} 3560 1090 0 0 0.2 0.2 {}

T {window and rundown end} -400 1160 0 0 0.3 0.3 {}
L 4 -400 1190 4000 1190 {}
T {RUN_B = nand(HIT, DONE)} -400 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MRUNBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l179 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l180 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l181 sig_type=std_logic lab=RUN_B_STACK}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MRUNBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l183 sig_type=std_logic lab=RUN_B_STACK}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l184 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MRUNBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l188 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l189 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {nand pull-up} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MRUNBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l192 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l193 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {nand pull-up} 560 1350 0 0 0.2 0.2 {}
T {RUN = not RUN_B} 800 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MRUNN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l195 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l196 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {inverter, switch gate load} 760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MRUNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l200 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l201 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {inverter, switch gate load} 960 1350 0 0 0.2 0.2 {}
T {INTEG_B = nand(HIT, DONE_B)} 1200 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MINTBN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l203 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l204 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l205 sig_type=std_logic lab=INTEG_B_STACK}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 1160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MINTBN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l207 sig_type=std_logic lab=INTEG_B_STACK}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l208 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {nand stack, 2x width} 1360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MINTBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l212 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l213 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {nand pull-up} 1560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MINTBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l216 sig_type=std_logic lab=DONE_B}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l217 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {nand pull-up} 1760 1350 0 0 0.2 0.2 {}
T {INTEG = not INTEG_B} 2000 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MINTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l219 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l220 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {inverter, switch gate load} 1960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1300 0 0 {name=MINTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l224 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l225 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {inverter, switch gate load} 2160 1350 0 0 0.2 0.2 {}
T {STOP = nor(RUN_B, CMP)} 2400 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=MSTOPP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l228 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l229 sig_type=std_logic lab=STOP_STACK}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 2360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1300 0 0 {name=MSTOPP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l231 sig_type=std_logic lab=STOP_STACK}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l232 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l233 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 2560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=MSTOPN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l235 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l236 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 2820 1330 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1300 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {nor pull-down} 2760 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1300 0 0 {name=MSTOPN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l239 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l240 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {nor pull-down} 2960 1350 0 0 0.2 0.2 {}
T {HIT_RESET_B = nor(POR, STOP)} 3200 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1300 0 0 {name=MHRSTP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l244 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3220 1330 0 1 {name=l245 sig_type=std_logic lab=HIT_RESET_STACK}
C {devices/lab_pin.sym} 3220 1300 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 3160 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1300 0 0 {name=MHRSTP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1270 0 1 {name=l247 sig_type=std_logic lab=HIT_RESET_STACK}
C {devices/lab_pin.sym} 3380 1300 0 0 {name=l248 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 3420 1330 0 1 {name=l249 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_pin.sym} 3420 1300 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {nor stack, 2x width} 3360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1300 0 0 {name=MHRSTN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l251 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l252 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3620 1330 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {nor pull-down} 3560 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1300 0 0 {name=MHRSTN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1270 0 1 {name=l255 sig_type=std_logic lab=HIT_RESET_B}
C {devices/lab_pin.sym} 3780 1300 0 0 {name=l256 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 3820 1330 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 1300 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {nor pull-down} 3760 1350 0 0 0.2 0.2 {}

T {outputs} -400 1460 0 0 0.3 0.3 {}
L 4 -400 1490 4000 1490 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l259 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l260 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {CLAMP inverter} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MCLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l264 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l265 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {CLAMP inverter} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MOUTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l267 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l268 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {OUT driver, 50 fF in 0.3 ns} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MOUTP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l272 sig_type=std_logic lab=HIT_B}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l273 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {OUT driver, 50 fF in 0.3 ns} 560 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1600 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l275 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {wire load} 760 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1600 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l277 sig_type=std_logic lab=CSTAGE}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {wire load} 960 1650 0 0 0.2 0.2 {}
