v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -500 -660 0 0 0.3 0.3 {}
T {ref_split.sch    nine copies of the octal reference current} -500 -630 0 0 0.3 0.3 {}
T {============================================================} -500 -600 0 0 0.3 0.3 {}

T {reference} -500 -540 0 0 0.3 0.3 {}
L 4 -500 -510 380 -510 {}
T {copies} 420 -540 0 0 0.3 0.3 {}
L 4 420 -510 2300 -510 {}

C {devices/iopin.sym} -500 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 0 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 2400 0 0 0 {name=p4 lab=IREF0}
C {devices/opin.sym} 2400 40 0 0 {name=p5 lab=IREF1}
C {devices/opin.sym} 2400 80 0 0 {name=p6 lab=IREF2}
C {devices/opin.sym} 2400 120 0 0 {name=p7 lab=IREF3}
C {devices/opin.sym} 2400 160 0 0 {name=p8 lab=IREF4}
C {devices/opin.sym} 2400 200 0 0 {name=p9 lab=IREF5}
C {devices/opin.sym} 2400 240 0 0 {name=p10 lab=IREF6}
C {devices/opin.sym} 2400 280 0 0 {name=p11 lab=IREF7}
C {devices/opin.sym} 2400 340 0 0 {name=p12 lab=IDAC}
T {IREF 10 uA in, each output 10 uA out, supply 100 uA} -480 40 0 0 0.2 0.2 {}
N -500 -400 2400 -400 {lab=VDD}
N -500 500 2400 500 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MRB W=100 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MRA W=20 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -500 0 140 0 {lab=IREF}
N 20 0 20 70 {lab=IREF}
N -60 0 -60 250 {lab=IREF}
N -60 100 -20 100 {lab=IREF}
N -60 250 -20 250 {lab=IREF}
N 20 130 20 220 {lab=XREF}
N 20 280 20 500 {lab=VSS}
C {devices/lab_wire.sym} 20 180 0 1 {name=w1 sig_type=std_logic lab=XREF}
T {self-cascoded diode, MRB at
20 times the W/L of MRA,
L 5 for output resistance} -320 140 0 0 0.2 0.2 {}
T {400 um2, its error is
common to every copy} -260 280 0 0 0.2 0.2 {}
T {IREF 0.83 V} 30 10 0 0 0.2 0.2 {layer=8}
T {XREF 0.21 V} 30 190 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MMB W=100 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MMA W=20 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 140 0 140 250 {lab=IREF}
N 140 100 180 100 {lab=IREF}
N 140 250 180 250 {lab=IREF}
N 220 130 220 220 {lab=XMIR}
N 220 280 220 500 {lab=VSS}
C {devices/lab_wire.sym} 220 180 0 1 {name=w2 sig_type=std_logic lab=XMIR}
T {as MRB and MRA, MMB keeps
XMIR on XREF with 120 mV to
spare at slow_cold (PBIAS 0.35 V)} 240 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPR W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -170 0 0 {name=MCR W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 220 -400 220 -330 {lab=VDD}
N 220 -270 220 -200 {lab=YREF}
N 220 -140 220 70 {lab=PBIAS}
N 100 -300 180 -300 {lab=PBIAS}
N 100 -300 100 -60 {lab=PBIAS}
N 100 -60 220 -60 {lab=PBIAS}
C {devices/lab_wire.sym} 220 -240 0 1 {name=w3 sig_type=std_logic lab=YREF}
C {devices/lab_wire.sym} 160 -60 0 0 {name=w4 sig_type=std_logic lab=PBIAS}
T {1600 um2 for 0.16% a copy and
0.23% common in 30 samples, IREF0
within 1% 7.8 us after power-up} -140 -380 0 0 0.2 0.2 {}
T {cascode gate on VSS in weak
inversion, so MPR and every copy
see YREF on their drains, with
0.23 V to the load at fast_hot} -230 -240 0 0 0.2 0.2 {}
T {PBIAS 0.63 V} 230 0 0 0 0.2 0.2 {layer=8}
T {YREF 1.14 V} 230 -250 0 0 0.2 0.2 {layer=8}

N 220 -60 300 -60 {lab=PBIAS}
C {devices/capa.sym} 300 -30 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {wire load} 310 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP0 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -170 0 0 {name=MC0 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l14 sig_type=std_logic lab=IREF0}
N 520 -400 520 -330 {lab=VDD}
N 520 -270 520 -200 {lab=#net1}
N 520 -140 520 -60 {lab=IREF0}
T {copy of MPR and MCR
into channel 0} 540 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP1 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l15 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -170 0 0 {name=MC1 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l19 sig_type=std_logic lab=IREF1}
N 720 -400 720 -330 {lab=VDD}
N 720 -270 720 -200 {lab=#net2}
N 720 -140 720 -60 {lab=IREF1}
T {channel 1} 740 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP2 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l20 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -170 0 0 {name=MC2 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l24 sig_type=std_logic lab=IREF2}
N 920 -400 920 -330 {lab=VDD}
N 920 -270 920 -200 {lab=#net3}
N 920 -140 920 -60 {lab=IREF2}
T {channel 2} 940 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP3 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -170 0 0 {name=MC3 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l29 sig_type=std_logic lab=IREF3}
N 1120 -400 1120 -330 {lab=VDD}
N 1120 -270 1120 -200 {lab=#net4}
N 1120 -140 1120 -60 {lab=IREF3}
T {channel 3} 1140 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP4 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l30 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -170 0 0 {name=MC4 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l34 sig_type=std_logic lab=IREF4}
N 1320 -400 1320 -330 {lab=VDD}
N 1320 -270 1320 -200 {lab=#net5}
N 1320 -140 1320 -60 {lab=IREF4}
T {channel 4} 1340 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MP5 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l35 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -170 0 0 {name=MC5 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l39 sig_type=std_logic lab=IREF5}
N 1520 -400 1520 -330 {lab=VDD}
N 1520 -270 1520 -200 {lab=#net6}
N 1520 -140 1520 -60 {lab=IREF5}
T {channel 5} 1540 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MP6 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l40 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -170 0 0 {name=MC6 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l44 sig_type=std_logic lab=IREF6}
N 1720 -400 1720 -330 {lab=VDD}
N 1720 -270 1720 -200 {lab=#net7}
N 1720 -140 1720 -60 {lab=IREF6}
T {channel 6} 1740 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MP7 W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l45 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -170 0 0 {name=MC7 W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -170 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l49 sig_type=std_logic lab=IREF7}
N 1920 -400 1920 -330 {lab=VDD}
N 1920 -270 1920 -200 {lab=#net8}
N 1920 -140 1920 -60 {lab=IREF7}
T {channel 7} 1940 -30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPD W=160 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l50 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -170 0 0 {name=MCD W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l54 sig_type=std_logic lab=IDAC}
N 2120 -400 2120 -330 {lab=VDD}
N 2120 -270 2120 -200 {lab=#net9}
N 2120 -140 2120 -60 {lab=IDAC}
T {threshold DAC} 2140 -30 0 0 0.2 0.2 {}
