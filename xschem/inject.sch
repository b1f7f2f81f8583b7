v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -300 -560 0 0 0.3 0.3 {}
T {inject.sch    charge injection step driver} -300 -530 0 0 0.3 0.3 {}
T {============================================================} -300 -500 0 0 0.3 0.3 {}

T {enable gate} 0 -440 0 0 0.3 0.3 {}
L 4 0 -410 500 -410 {}
T {step driver} 560 -440 0 0 0.3 0.3 {}
L 4 560 -410 800 -410 {}
T {injection capacitor} 820 -440 0 0 0.3 0.3 {}
L 4 820 -410 1100 -410 {}

C {devices/iopin.sym} -300 -300 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p7 lab=VSS}
C {devices/ipin.sym} -300 50 0 0 {name=p1 lab=TEST_EN}
C {devices/ipin.sym} -300 140 0 0 {name=p2 lab=STROBE}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=INJ_HI}
C {devices/ipin.sym} -300 230 0 0 {name=p4 lab=INJ_LO}
C {devices/iopin.sym} 1040 -20 0 0 {name=p5 lab=IN}
T {INJ_HI 1.20 V, INJ_LO 0.20 V, no static current} -280 -240 0 0 0.2 0.2 {}
N -300 -300 1040 -300 {lab=VDD}
N -300 300 1040 300 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -150 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l14 sig_type=std_logic lab=STROBE}
N 120 -300 120 -180 {lab=VDD}
N 280 -300 280 -180 {lab=VDD}
N 120 -120 120 -80 {lab=FIRE_B}
N 280 -120 280 -80 {lab=FIRE_B}
N 120 -80 400 -80 {lab=FIRE_B}
N 40 -150 80 -150 {lab=TEST_EN}
N 40 -150 40 50 {lab=TEST_EN}
T {nand, minimum devices} 20 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 180 50 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 200 -80 200 20 {lab=FIRE_B}
N 200 80 200 110 {lab=NAND_MID}
N 200 170 200 300 {lab=VSS}
N -300 50 160 50 {lab=TEST_EN}
N -300 140 160 140 {lab=STROBE}
C {devices/lab_wire.sym} 200 95 0 0 {name=w1 sig_type=std_logic lab=NAND_MID}
C {devices/lab_wire.sym} 340 -80 0 0 {name=w2 sig_type=std_logic lab=FIRE_B}

C {sky130_fd_pr/pfet_01v8.sym} 420 -150 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 440 -300 440 -180 {lab=VDD}
N 440 130 440 300 {lab=VSS}
N 440 -120 440 70 {lab=FIRE}
N 400 -150 400 100 {lab=FIRE_B}
T {inverter, FIRE high only
with TEST_EN and STROBE} 460 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MPD W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l32 sig_type=std_logic lab=INJ_HI}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l29 sig_type=std_logic lab=INJ_HI}
N 660 -200 660 -130 {lab=INJ_HI}
T {to INJ_HI, own well on INJ_HI
so no body effect} 680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MND W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 130 0 1 {name=l27 sig_type=std_logic lab=INJ_LO}
T {to INJ_LO, 1.6 V of gate drive} 580 200 0 0 0.2 0.2 {}
N 660 -70 660 70 {lab=DRIVE}
N 620 -100 620 100 {lab=FIRE}
N 440 0 620 0 {lab=FIRE}
C {devices/lab_wire.sym} 520 0 0 0 {name=w3 sig_type=std_logic lab=FIRE}

C {sky130_fd_pr/res_high_po.sym} 760 -20 0 0 {name=RINJ W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 660 -50 760 -50 {lab=DRIVE}
C {devices/lab_wire.sym} 710 -50 0 0 {name=w4 sig_type=std_logic lab=DRIVE}
T {4.8 kOhm sets the edge,
about 1.2 ns 10-90} 780 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 880 40 0 0 {name=CINJ model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 760 10 760 100 {lab=INJ_TOP}
N 760 100 880 100 {lab=INJ_TOP}
N 880 70 880 100 {lab=INJ_TOP}
N 880 10 880 -20 {lab=IN}
N 880 -20 1040 -20 {lab=IN}
C {devices/lab_wire.sym} 820 100 0 0 {name=w5 sig_type=std_logic lab=INJ_TOP}
T {C_inj 100 fF at tt, 48 um2,
top plate on IN} 900 20 0 0 0.2 0.2 {}
T {IN 0.55 V} 950 -40 0 0 0.2 0.2 {layer=8}
T {INJ_TOP 1.20 V idle, 0.20 V fired} 700 110 0 0 0.2 0.2 {layer=8}

C {devices/capa.sym} 960 160 0 0 {name=C1 m=1 value=3f}
N 880 100 960 100 {lab=INJ_TOP}
N 960 100 960 130 {lab=INJ_TOP}
N 960 190 960 300 {lab=VSS}
T {wire load} 980 150 0 0 0.2 0.2 {}
