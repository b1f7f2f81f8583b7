v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -600 -1240 0 0 0.4 0.4 {}
T {wilkinson.sch    V-I converter, integrating capacitor and rundown} -600 -1200 0 0 0.4 0.4 {}
T {==================================================================} -600 -1160 0 0 0.4 0.4 {}

T {Loop amplifier} -100 -1000 0 0 0.3 0.3 {}
L 4 -100 -970 1150 -970 {}
T {Pass device, copy and R_W} 1250 -1000 0 0 0.3 0.3 {}
L 4 1250 -970 1850 -970 {}
T {Window steering and standing-current sink} 2000 -1000 0 0 0.3 0.3 {}
L 4 2000 -970 2750 -970 {}
T {Control inverters} 2820 -1000 0 0 0.3 0.3 {}
L 4 2820 -970 3400 -970 {}
T {C_W, clamp and rundown switch} 2820 -460 0 0 0.3 0.3 {}
L 4 2820 -430 3600 -430 {}
T {Bias, rundown mirror and current sources} -400 400 0 0 0.3 0.3 {}
L 4 -400 430 2600 430 {}

C {devices/iopin.sym} -600 -900 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 900 0 1 {name=p10 lab=VSS}
C {devices/ipin.sym} -600 -470 0 0 {name=p2 lab=VBL}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=SH}
C {devices/ipin.sym} -600 -150 0 0 {name=p3 lab=INTEG}
C {devices/ipin.sym} -600 -110 0 0 {name=p4 lab=RUN}
C {devices/ipin.sym} -600 -70 0 0 {name=p5 lab=CLAMP}
C {devices/ipin.sym} -600 -30 0 0 {name=p6 lab=VCL}
C {devices/ipin.sym} -600 10 0 0 {name=p12 lab=XS}
C {devices/ipin.sym} -450 680 0 0 {name=p8 lab=IB}
C {devices/opin.sym} 3800 -300 0 0 {name=p7 lab=CW}
C {devices/iopin.sym} 3800 -480 0 0 {name=p11 lab=X}
T {SH 1.00 V idle, 0.56 V at 200 fC; VBL 1.00 V; VCL 0.40 V} -580 60 0 0 0.2 0.2 {}
T {loop break: the channel ties XS to X} -580 90 0 0 0.2 0.2 {}
T {idle supply 84 uA including IB} -580 120 0 0 0.2 0.2 {}
N -600 -900 3800 -900 {lab=VDD}
N -600 900 3800 900 {lab=VSS}
N -550 250 3500 250 {lab=VSS}
N -550 250 -550 900 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 1 {name=ML1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 80 -900 80 -730 {lab=VDD}
T {diode load 6/0.5, short for the mirror pole} -60 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=ML3 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 320 -900 320 -730 {lab=VDD}
T {1:2 mirror,
slew into PG} 330 -830 0 0 0.2 0.2 {}
N 120 -700 200 -700 {lab=LOAD1}
N 200 -700 280 -700 {lab=LOAD1}
N 200 -700 200 -640 {lab=LOAD1}
N 80 -640 200 -640 {lab=LOAD1}
N 80 -670 80 -640 {lab=LOAD1}
N 80 -640 80 -500 {lab=LOAD1}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l3 sig_type=std_logic lab=LOAD1}
T {LOAD1 0.68 V} -100 -600 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 520 -700 0 1 {name=ML4 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 500 -900 500 -730 {lab=VDD}
T {output pull-up,
20 uA} 520 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -700 0 0 {name=ML2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -700 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 740 -900 740 -730 {lab=VDD}
T {diode load 6/0.5, short for the mirror pole} 760 -770 0 0 0.2 0.2 {}
N 540 -700 620 -700 {lab=LOAD2}
N 620 -700 700 -700 {lab=LOAD2}
N 620 -700 620 -640 {lab=LOAD2}
N 620 -640 740 -640 {lab=LOAD2}
N 740 -670 740 -640 {lab=LOAD2}
N 740 -640 740 -500 {lab=LOAD2}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l6 sig_type=std_logic lab=LOAD2}
T {LOAD2 0.68 V} 760 -600 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 60 -470 0 0 {name=MIN1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
N -600 -470 40 -470 {lab=VBL}
T {input on VBL, W 8 for gm and tail headroom} -300 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -470 0 1 {name=MIN2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -470 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 780 -470 840 -470 {lab=XS}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l9 sig_type=std_logic lab=XS}
T {input on X, as MIN1} 800 -540 0 0 0.2 0.2 {}

N 80 -440 80 -410 {lab=TAIL1}
N 80 -410 420 -410 {lab=TAIL1}
N 420 -410 420 -390 {lab=TAIL1}
C {devices/lab_pin.sym} 80 -410 0 0 {name=l10 sig_type=std_logic lab=TAIL1}
C {sky130_fd_pr/res_high_po.sym} 420 -360 0 0 {name=RS W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {26 kOhm, sets loop Gm, low so the tails refer little noise to X} 510 -405 0 0 0.2 0.2 {}
N 420 -330 420 -310 {lab=TAIL2}
N 420 -310 740 -310 {lab=TAIL2}
N 740 -310 740 -440 {lab=TAIL2}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l12 sig_type=std_logic lab=TAIL2}
T {TAIL1, TAIL2 0.28 V} 560 -300 0 0 0.2 0.2 {layer=8}

N 320 -670 320 -250 {lab=MIRROR}
N 320 -250 320 -230 {lab=MIRROR}
N 320 -250 410 -250 {lab=MIRROR}
N 410 -250 410 -200 {lab=MIRROR}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l13 sig_type=std_logic lab=MIRROR}
T {MIRROR 0.76 V} 150 -290 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 -200 0 1 {name=MN3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 320 -170 320 250 {lab=VSS}
T {mirror diode, 8/2 at 20 uA} 200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=MN4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 -170 500 250 {lab=VSS}
T {output pull-down as MN3, L 2 for gain} 520 -150 0 0 0.2 0.2 {}
N 360 -200 410 -200 {lab=MIRROR}
N 410 -200 460 -200 {lab=MIRROR}

N 500 -670 500 -260 {lab=PG}
N 500 -260 500 -230 {lab=PG}
N 500 -260 1000 -260 {lab=PG}
N 1000 -260 1000 -230 {lab=PG}
N 1000 -260 1500 -260 {lab=PG}
N 1500 -260 1500 -620 {lab=PG}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l16 sig_type=std_logic lab=PG}
T {PG 0.71 V idle} 560 -250 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RZ W=1.41 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {4 kOhm lead zero for the phase margin} 1020 -220 0 0 0.2 0.2 {}
N 1000 -170 1000 -150 {lab=PGZ}
N 1000 -150 1000 -130 {lab=PGZ}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l18 sig_type=std_logic lab=PGZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CPG model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1000 -70 1000 -40 {lab=VDD}
C {devices/lab_pin.sym} 1000 -40 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {0.45 pF to VDD halves the loop noise} 1020 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1400 -760 0 0 {name=RDP W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 1400 -900 1400 -790 {lab=VDD}
T {4.8 kOhm, flattens
the pass gm} 1170 -840 0 0 0.2 0.2 {}
N 1400 -730 1400 -690 {lab=PASS_SRC}
N 1400 -690 1400 -650 {lab=PASS_SRC}
C {devices/lab_pin.sym} 1400 -690 0 0 {name=l21 sig_type=std_logic lab=PASS_SRC}
T {PASS_SRC 1.78 V} 1200 -665 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -620 0 1 {name=MPASS W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -620 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {pass 20/1, 4 to 40 uA} 1160 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -760 0 0 {name=RDC W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 1600 -900 1600 -790 {lab=VDD}
T {as RDP} 1620 -780 0 0 0.2 0.2 {}
N 1600 -730 1600 -690 {lab=COPY_SRC}
N 1600 -690 1600 -650 {lab=COPY_SRC}
C {devices/lab_pin.sym} 1600 -690 0 1 {name=l24 sig_type=std_logic lab=COPY_SRC}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -620 0 0 {name=MCOPY W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -620 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {copy, as MPASS and beside it} 1640 -600 0 0 0.2 0.2 {}
N 1440 -620 1500 -620 {lab=PG}
N 1500 -620 1560 -620 {lab=PG}

N 1400 -590 1400 -480 {lab=X}
N 1400 -480 1400 -400 {lab=X}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l26 sig_type=std_logic lab=X}
T {X 1.00 V, held at VBL} 1160 -455 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1400 -370 0 0 {name=RW W=1.41 L=106 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {R_W 24.5 kOhm, L from
the tt linearity run} 1150 -420 0 0 0.2 0.2 {}
N 1400 -340 1400 -300 {lab=SH}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l28 sig_type=std_logic lab=SH}
T {SH 1.00 V idle, 0.56 V at 200 fC} 1420 -240 0 0 0.2 0.2 {layer=8}

N 1600 -590 1600 -500 {lab=COPY}
N 1600 -500 2220 -500 {lab=COPY}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l29 sig_type=std_logic lab=COPY}
T {COPY 0.89 V} 1800 -530 0 0 0.2 0.2 {layer=8}
N 2220 -500 2220 -460 {lab=COPY}
N 2140 -460 2220 -460 {lab=COPY}
N 2220 -460 2360 -460 {lab=COPY}
N 2140 -460 2140 -430 {lab=COPY}
N 2360 -460 2360 -430 {lab=COPY}

C {sky130_fd_pr/pfet_01v8.sym} 2120 -400 0 0 {name=MSD W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 2100 -400 2060 -400 {lab=INTEG}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l31 sig_type=std_logic lab=INTEG}
T {to the dummy
outside the window} 1900 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -400 0 1 {name=MSI W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
N 2400 -400 2440 -400 {lab=INTEG_B}
C {devices/lab_pin.sym} 2440 -400 0 1 {name=l33 sig_type=std_logic lab=INTEG_B}
T {to C_W in the window,
8/0.15, cascodes COPY} 2420 -370 0 0 0.2 0.2 {}

N 2140 -370 2140 -300 {lab=DUMMY}
N 2140 -300 2140 -260 {lab=DUMMY}
N 2140 -260 2140 -230 {lab=DUMMY}
N 2180 -200 2180 -260 {lab=DUMMY}
N 2180 -260 2140 -260 {lab=DUMMY}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l34 sig_type=std_logic lab=DUMMY}
T {DUMMY 0.67 V idle} 1940 -260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 1 {name=MDD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 2140 -170 2140 250 {lab=VSS}
T {dummy load near
the C_W range} 1960 -150 0 0 0.2 0.2 {}

N 2360 -370 2360 -300 {lab=CW}
N 2360 -300 2440 -300 {lab=CW}
N 2440 -300 2900 -300 {lab=CW}
N 2900 -300 3060 -300 {lab=CW}
N 3060 -300 3260 -300 {lab=CW}
N 3260 -300 3800 -300 {lab=CW}
N 2440 -300 2440 -230 {lab=CW}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -200 0 0 {name=MKI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 2400 -200 2370 -200 {lab=INTEG}
C {devices/lab_pin.sym} 2370 -200 0 0 {name=l37 sig_type=std_logic lab=INTEG}
T {sink on C_W with the copy} 2300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -200 0 1 {name=MKP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 2600 -230 2600 -260 {lab=VDD}
C {devices/lab_pin.sym} 2600 -260 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 2640 -200 2680 -200 {lab=INTEG_B}
C {devices/lab_pin.sym} 2680 -200 0 1 {name=l40 sig_type=std_logic lab=INTEG_B}
T {parks the sink outside the window} 2560 -20 0 0 0.2 0.2 {}
N 2440 -170 2440 -120 {lab=STANDING}
N 2440 -120 2520 -120 {lab=STANDING}
N 2520 -120 2600 -120 {lab=STANDING}
N 2600 -120 2600 -170 {lab=STANDING}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l41 sig_type=std_logic lab=STANDING}
T {STANDING 0.95 V idle, 0.40 V in the window} 2300 -90 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -200 0 0 {name=CINT model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N 2900 -300 2900 -230 {lab=CW}
N 2900 -170 2900 250 {lab=VSS}
T {C_W 1.00 pF at tt,
top plate on CW} 2720 -280 0 0 0.2 0.2 {}
T {CW 0.40 V clamped, 0.73 V after 200 fC} 2920 -340 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -200 0 0 {name=MCL W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -200 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 3060 -300 3060 -230 {lab=CW}
N 3060 -170 3060 -120 {lab=VCL}
C {devices/lab_pin.sym} 3060 -120 0 1 {name=l43 sig_type=std_logic lab=VCL}
N 3020 -200 2980 -200 {lab=CLAMP}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l44 sig_type=std_logic lab=CLAMP}
T {clamp, 1.4 V gate drive at 0.4 V} 2960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -200 0 0 {name=MRI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 3260 -300 3260 -230 {lab=CW}
N 3220 -200 3180 -200 {lab=RUN}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l46 sig_type=std_logic lab=RUN}
T {rundown on C_W} 3250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -200 0 1 {name=MRP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -200 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 3440 -230 3440 -260 {lab=VDD}
C {devices/lab_pin.sym} 3440 -260 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 3480 -200 3520 -200 {lab=RUN_B}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l49 sig_type=std_logic lab=RUN_B}
T {keeps MRD conducting when idle} 3400 -20 0 0 0.2 0.2 {}
N 3260 -170 3260 -120 {lab=RUNDOWN}
N 3260 -120 3350 -120 {lab=RUNDOWN}
N 3350 -120 3440 -120 {lab=RUNDOWN}
N 3440 -120 3440 -170 {lab=RUNDOWN}
C {devices/lab_pin.sym} 3350 -120 0 1 {name=l50 sig_type=std_logic lab=RUNDOWN}
T {RUNDOWN 1.02 V idle, at CW in the rundown} 3280 -90 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -700 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 2920 -900 2920 -730 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -560 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -560 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 2920 -530 2920 -500 {lab=VSS}
C {devices/lab_pin.sym} 2920 -500 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 2880 -700 2860 -700 {lab=INTEG}
N 2860 -700 2860 -630 {lab=INTEG}
N 2860 -630 2860 -560 {lab=INTEG}
N 2860 -560 2880 -560 {lab=INTEG}
N 2860 -630 2820 -630 {lab=INTEG}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l54 sig_type=std_logic lab=INTEG}
N 2920 -670 2920 -630 {lab=INTEG_B}
N 2920 -630 2920 -590 {lab=INTEG_B}
N 2920 -630 2980 -630 {lab=INTEG_B}
C {devices/lab_pin.sym} 2980 -630 0 1 {name=l55 sig_type=std_logic lab=INTEG_B}
T {minimum size, drives MSI and MKP} 2820 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -700 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 3220 -900 3220 -730 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -560 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -560 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 3220 -530 3220 -500 {lab=VSS}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 3180 -700 3160 -700 {lab=RUN}
N 3160 -700 3160 -630 {lab=RUN}
N 3160 -630 3160 -560 {lab=RUN}
N 3160 -560 3180 -560 {lab=RUN}
N 3160 -630 3120 -630 {lab=RUN}
C {devices/lab_pin.sym} 3120 -630 0 0 {name=l59 sig_type=std_logic lab=RUN}
N 3220 -670 3220 -630 {lab=RUN_B}
N 3220 -630 3220 -590 {lab=RUN_B}
N 3220 -630 3280 -630 {lab=RUN_B}
C {devices/lab_pin.sym} 3280 -630 0 1 {name=l60 sig_type=std_logic lab=RUN_B}
T {minimum size, drives MRP} 3120 -800 0 0 0.2 0.2 {}

N -450 680 -320 680 {lab=IB}
N -320 680 -240 680 {lab=IB}
N -240 680 -180 680 {lab=IB}
N -180 680 -100 680 {lab=IB}
N -100 680 -40 680 {lab=IB}
N -40 680 40 680 {lab=IB}
N 40 680 100 680 {lab=IB}
N 100 680 180 680 {lab=IB}
N 180 680 240 680 {lab=IB}
N 240 680 320 680 {lab=IB}
N 320 680 380 680 {lab=IB}
N 380 680 520 680 {lab=IB}
N 520 680 600 680 {lab=IB}
N 600 680 660 680 {lab=IB}
N 660 680 740 680 {lab=IB}
N 740 680 800 680 {lab=IB}
N 800 680 880 680 {lab=IB}
N 880 680 940 680 {lab=IB}
N 940 680 1020 680 {lab=IB}
N 1020 680 1080 680 {lab=IB}
N 1080 680 1160 680 {lab=IB}
N 1160 680 1280 680 {lab=IB}
N 1280 680 1420 680 {lab=IB}
N 1420 680 1680 680 {lab=IB}
N 1680 680 2380 680 {lab=IB}
T {IB 0.67 V} -420 700 0 0 0.2 0.2 {layer=8}
T {ten diode units of 2/4 at 1 uA each, MRD at their centre and dummies in the layout} -300 920 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 600 0 1 {name=l61 sig_type=std_logic lab=VSS}
N -320 600 -320 680 {lab=IB}
N -280 570 -280 540 {lab=IB}
N -280 540 -240 540 {lab=IB}
N -240 540 -240 680 {lab=IB}
N -280 630 -280 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 600 0 0 {name=MB2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
N -180 600 -180 680 {lab=IB}
N -140 570 -140 540 {lab=IB}
N -140 540 -100 540 {lab=IB}
N -100 540 -100 680 {lab=IB}
N -140 630 -140 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 600 0 0 {name=MB3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 600 0 1 {name=l63 sig_type=std_logic lab=VSS}
N -40 600 -40 680 {lab=IB}
N 0 570 0 540 {lab=IB}
N 0 540 40 540 {lab=IB}
N 40 540 40 680 {lab=IB}
N 0 630 0 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=MB4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 100 600 100 680 {lab=IB}
N 140 570 140 540 {lab=IB}
N 140 540 180 540 {lab=IB}
N 180 540 180 680 {lab=IB}
N 140 630 140 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MB5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 240 600 240 680 {lab=IB}
N 280 570 280 540 {lab=IB}
N 280 540 320 540 {lab=IB}
N 320 540 320 680 {lab=IB}
N 280 630 280 900 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MRD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 380 600 380 680 {lab=IB}
N 420 570 420 520 {lab=RUNDOWN}
C {devices/lab_pin.sym} 420 520 0 1 {name=l67 sig_type=std_logic lab=RUNDOWN}
N 420 630 420 900 {lab=VSS}
T {rundown 1 uA, 1:10} 360 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=MB6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 520 600 520 680 {lab=IB}
N 560 570 560 540 {lab=IB}
N 560 540 600 540 {lab=IB}
N 600 540 600 680 {lab=IB}
N 560 630 560 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MB7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 600 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 660 600 660 680 {lab=IB}
N 700 570 700 540 {lab=IB}
N 700 540 740 540 {lab=IB}
N 740 540 740 680 {lab=IB}
N 700 630 700 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=MB8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 800 600 800 680 {lab=IB}
N 840 570 840 540 {lab=IB}
N 840 540 880 540 {lab=IB}
N 880 540 880 680 {lab=IB}
N 840 630 840 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MB9 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 940 600 940 680 {lab=IB}
N 980 570 980 540 {lab=IB}
N 980 540 1020 540 {lab=IB}
N 1020 540 1020 680 {lab=IB}
N 980 630 980 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MB10 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1080 600 1080 680 {lab=IB}
N 1120 570 1120 540 {lab=IB}
N 1120 540 1160 540 {lab=IB}
N 1160 540 1160 680 {lab=IB}
N 1120 630 1120 900 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MT1 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 1280 600 1280 680 {lab=IB}
N 1320 570 1320 520 {lab=TAIL1}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l74 sig_type=std_logic lab=TAIL1}
N 1320 630 1320 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MT2 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1420 600 1420 680 {lab=IB}
N 1460 570 1460 520 {lab=TAIL2}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l76 sig_type=std_logic lab=TAIL2}
N 1460 630 1460 900 {lab=VSS}
T {tails 10 uA each, slew into PG} 1260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MSX W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1680 600 1680 680 {lab=IB}
N 1720 570 1720 520 {lab=X}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l78 sig_type=std_logic lab=X}
N 1720 630 1720 900 {lab=VSS}
T {standing 4 uA, ten times the undershoot} 1640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MSK W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2380 600 2380 680 {lab=IB}
N 2420 570 2420 520 {lab=STANDING}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l80 sig_type=std_logic lab=STANDING}
N 2420 630 2420 900 {lab=VSS}
T {standing sink, as MSX} 2340 470 0 0 0.2 0.2 {}
