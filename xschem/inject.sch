v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 0 0 0 0.3 0.3 {}
T {inject.sch    charge injection step driver} 0 30 0 0 0.3 0.3 {}
T {============================================================} 0 60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 300 0 0 {name=p1 lab=TEST_EN}
C {devices/ipin.sym} -400 340 0 0 {name=p2 lab=STROBE}
C {devices/ipin.sym} -400 380 0 0 {name=p3 lab=INJ_HI}
C {devices/ipin.sym} -400 420 0 0 {name=p4 lab=INJ_LO}
C {devices/iopin.sym} 1700 300 0 0 {name=p5 lab=IN}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 120 150 0 0 {name=p7 lab=VSS}
T {INJ_HI 1.20 V, INJ_LO 0.20 V, IN 0.55 V; no static current} -400 470 0 0 0.2 0.2 {}

T {---- enable gate ---------------------------------------------------------------------} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=NAND_MID}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {nand pull-down, minimum} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l5 sig_type=std_logic lab=NAND_MID}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 260 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {nand pull-down, minimum} 270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 400 0 0 {name=l10 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 500 430 0 1 {name=l11 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 500 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {nand pull-up, minimum} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 400 0 0 {name=l14 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 740 430 0 1 {name=l15 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 740 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {nand pull-up, minimum} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l17 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 980 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {inverter, minimum} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=FIRE_B}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {inverter; FIRE high only with TEST_EN and STROBE} 1230 440 0 0 0.2 0.2 {}

T {---- step driver and injection capacitor ----------------------------------------------} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 sig_type=std_logic lab=INJ_LO}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {to INJ_LO, 1.6 V gate drive, well below RINJ} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 700 0 0 {name=MPD W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 670 0 1 {name=l29 sig_type=std_logic lab=INJ_HI}
C {devices/lab_pin.sym} 220 700 0 0 {name=l30 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 260 730 0 1 {name=l31 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 260 700 0 1 {name=l32 sig_type=std_logic lab=INJ_HI}
T {to INJ_HI; own well on INJ_HI, so no body effect on 1.2 V of drive} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 700 0 0 {name=RINJ W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 670 0 1 {name=l33 sig_type=std_logic lab=DRIVE}
C {devices/lab_pin.sym} 480 730 0 1 {name=l34 sig_type=std_logic lab=INJ_TOP}
C {devices/lab_pin.sym} 460 700 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {4.8 kOhm sets the edge, about 1.2 ns 10-90} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 700 0 0 {name=CINJ model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l36 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 730 0 1 {name=l37 sig_type=std_logic lab=INJ_TOP}
T {C_inj 100 fF at tt (48 um2), top plate on IN} 740 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 700 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 960 670 0 1 {name=l38 sig_type=std_logic lab=INJ_TOP}
C {devices/lab_pin.sym} 960 730 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {wire load} 980 740 0 0 0.2 0.2 {}
