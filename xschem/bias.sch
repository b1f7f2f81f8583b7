v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -500 -660 0 0 0.3 0.3 {}
T {bias.sch    bias currents, reference levels and power-on reset} -500 -630 0 0 0.3 0.3 {}
T {============================================================} -500 -600 0 0 0.3 0.3 {}

T {reference} -500 -540 0 0 0.3 0.3 {}
L 4 -500 -510 280 -510 {}
T {current outputs} 320 -540 0 0 0.3 0.3 {}
L 4 320 -510 1480 -510 {}
T {clamp level and rundown reference} 1520 -540 0 0 0.3 0.3 {}
L 4 1520 -510 1900 -510 {}
T {power-on reset} 1940 -540 0 0 0.3 0.3 {}
L 4 1940 -510 2820 -510 {}
T {overload level and restore current} 2900 -540 0 0 0.3 0.3 {}
L 4 2900 -510 3420 -510 {}

C {devices/iopin.sym} -500 -400 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} -500 500 0 1 {name=p12 lab=VSS}
C {devices/ipin.sym} -500 200 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 2800 0 0 0 {name=p2 lab=POR}
C {devices/opin.sym} 2800 100 0 0 {name=p3 lab=VCL}
C {devices/opin.sym} 2800 140 0 0 {name=p4 lab=VRD}
C {devices/opin.sym} 2800 200 0 0 {name=p5 lab=IB_CSA}
C {devices/opin.sym} 2800 240 0 0 {name=p6 lab=IB_SH}
C {devices/opin.sym} 2800 280 0 0 {name=p7 lab=IB_DISC}
C {devices/opin.sym} 2800 320 0 0 {name=p8 lab=IB_WIL}
C {devices/opin.sym} 2800 360 0 0 {name=p9 lab=IB_RC}
C {devices/opin.sym} 2800 400 0 0 {name=p10 lab=IB_CTL}
C {devices/opin.sym} 3400 60 0 0 {name=p13 lab=VOVL}
C {devices/opin.sym} 3400 -140 0 0 {name=p14 lab=IB_RST}
T {IREF 10 uA in, each IB output 10 uA out but IB_RST 1.8 uA, supply 84 uA} -480 240 0 0 0.2 0.2 {}
N -500 -400 2800 -400 {lab=VDD}
N -500 500 2800 500 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MR1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -500 200 120 200 {lab=IREF}
N 20 200 20 270 {lab=IREF}
N -20 300 -60 300 {lab=IREF}
N -60 300 -60 200 {lab=IREF}
N 20 330 20 500 {lab=VSS}
T {IREF diode} -100 350 0 0 0.2 0.2 {}
T {IREF 0.76 V} 30 170 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 0 {name=MR2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 120 200 120 300 {lab=IREF}
N 120 300 160 300 {lab=IREF}
N 200 330 200 500 {lab=VSS}
T {10 uA into the pmos diode} 130 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MPD W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 200 -400 200 -230 {lab=VDD}
N 200 -170 200 270 {lab=PBIAS}
N 160 -200 140 -200 {lab=PBIAS}
N 140 -200 140 -140 {lab=PBIAS}
N 140 -140 200 -140 {lab=PBIAS}
T {pmos diode, L 2 for
output resistance} 20 -300 0 0 0.2 0.2 {}
T {PBIAS 0.59 V} 210 -60 0 0 0.2 0.2 {layer=8}

N 200 -100 1540 -100 {lab=PBIAS}
C {devices/lab_wire.sym} 300 -100 0 0 {name=w1 sig_type=std_logic lab=PBIAS}
C {devices/capa.sym} 250 0 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 250 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 250 -100 250 -30 {lab=PBIAS}
T {wire load} 270 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MO1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 sig_type=std_logic lab=IB_CSA}
N 420 -400 420 -230 {lab=VDD}
N 360 -200 380 -200 {lab=PBIAS}
N 360 -200 360 -100 {lab=PBIAS}
T {10 uA to csa} 380 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MO2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 sig_type=std_logic lab=IB_SH}
N 620 -400 620 -230 {lab=VDD}
N 560 -200 580 -200 {lab=PBIAS}
N 560 -200 560 -100 {lab=PBIAS}
T {to shaper} 580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MO3 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l23 sig_type=std_logic lab=IB_DISC}
N 820 -400 820 -230 {lab=VDD}
N 760 -200 780 -200 {lab=PBIAS}
N 760 -200 760 -100 {lab=PBIAS}
T {to disc} 780 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MO4 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l27 sig_type=std_logic lab=IB_WIL}
N 1020 -400 1020 -230 {lab=VDD}
N 960 -200 980 -200 {lab=PBIAS}
N 960 -200 960 -100 {lab=PBIAS}
T {to wilkinson} 980 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MO5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l31 sig_type=std_logic lab=IB_RC}
N 1220 -400 1220 -230 {lab=VDD}
N 1160 -200 1180 -200 {lab=PBIAS}
N 1160 -200 1160 -100 {lab=PBIAS}
T {to rundown_cmp} 1180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MO6 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l35 sig_type=std_logic lab=IB_CTL}
N 1420 -400 1420 -230 {lab=VDD}
N 1360 -200 1380 -200 {lab=PBIAS}
N 1360 -200 1360 -100 {lab=PBIAS}
T {to wilk_ctrl} 1380 -140 0 0 0.2 0.2 {}
T {copies of MPD, 10 uA each} 380 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MOV W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 1620 -400 1620 -230 {lab=VDD}
N 1540 -200 1580 -200 {lab=PBIAS}
N 1540 -200 1540 -100 {lab=PBIAS}
N 1620 -170 1620 20 {lab=VCL}
T {10 uA into the chain} 1640 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1620 50 0 0 {name=RPED W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 50 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 1620 80 1620 140 {lab=VRD}
T {2.1 kOhm pedestal, 21 mV} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 170 0 0 {name=RBOT W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 1620 200 1620 500 {lab=VSS}
T {38 kOhm, both levels
track IREF times R} 1640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -30 0 0 {name=CDCL model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1620 -60 1760 -60 {lab=VCL}
T {4 pF, a 25 fC clamp step
dips VCL 5 mV} 1700 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 140 0 0 {name=CDRD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 170 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1620 110 1840 110 {lab=VRD}
T {0.8 pF against kickback} 1740 220 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1700 -60 0 0 {name=w2 sig_type=std_logic lab=VCL}
C {devices/lab_wire.sym} 1700 110 0 0 {name=w3 sig_type=std_logic lab=VRD}
T {VCL 0.40 V} 1630 -10 0 0 0.2 0.2 {layer=8}
T {VRD 0.38 V} 1630 120 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MOP W=1.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l54 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 2020 -400 2020 -230 {lab=VDD}
N 2020 -170 2020 100 {lab=RAMP}
T {0.75 uA ramp current} 1960 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 130 0 0 {name=CPOR model=cap_mim_m3_1 W=49 L=49 MF=1 spiceprefix=X}
N 2020 100 2180 100 {lab=RAMP}
N 2100 160 2100 500 {lab=VSS}
T {4.8 pF, release
4 us after the supply} 1960 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2180 130 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 2180 100 2260 100 {lab=RAMP}
C {devices/lab_wire.sym} 2060 100 0 0 {name=w4 sig_type=std_logic lab=RAMP}
T {wire load} 2150 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -250 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -130 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MS3 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 220 0 0 {name=MS4 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 2320 -400 2320 -280 {lab=VDD}
N 2320 -220 2320 -160 {lab=SCHMITT_P}
N 2320 -100 2320 70 {lab=SCHMITT}
N 2320 130 2320 190 {lab=SCHMITT_N}
N 2320 250 2320 500 {lab=VSS}
N 2260 -250 2260 220 {lab=RAMP}
N 2260 -250 2280 -250 {lab=RAMP}
N 2260 -130 2280 -130 {lab=RAMP}
N 2260 100 2280 100 {lab=RAMP}
N 2260 220 2280 220 {lab=RAMP}
T {schmitt trigger stack} 2160 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2440 -190 0 0 {name=MS6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -190 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 -160 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 2460 -220 2460 -240 {lab=SCHMITT_P}
N 2460 -240 2360 -240 {lab=SCHMITT_P}
N 2360 -240 2360 -190 {lab=SCHMITT_P}
N 2320 -190 2360 -190 {lab=SCHMITT_P}
T {hysteresis, lowers the
falling threshold} 2480 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 160 0 0 {name=MS5 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 130 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 2460 190 2460 230 {lab=SCHMITT_N}
N 2460 230 2360 230 {lab=SCHMITT_N}
N 2360 230 2360 160 {lab=SCHMITT_N}
N 2320 160 2360 160 {lab=SCHMITT_N}
T {hysteresis, raises the
rising threshold} 2480 240 0 0 0.2 0.2 {}
N 2400 -190 2400 160 {lab=SCHMITT}
N 2400 -190 2420 -190 {lab=SCHMITT}
N 2400 160 2420 160 {lab=SCHMITT}
N 2320 0 2400 0 {lab=SCHMITT}
N 2400 0 2540 0 {lab=SCHMITT}
C {devices/lab_wire.sym} 2360 0 0 0 {name=w5 sig_type=std_logic lab=SCHMITT}
C {devices/lab_wire.sym} 2400 -240 0 0 {name=w6 sig_type=std_logic lab=SCHMITT_P}
C {devices/lab_wire.sym} 2400 230 0 0 {name=w7 sig_type=std_logic lab=SCHMITT_N}

C {sky130_fd_pr/pfet_01v8.sym} 2560 -50 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 50 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 50 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 2540 -50 2540 50 {lab=SCHMITT}
N 2580 -400 2580 -80 {lab=VDD}
N 2580 80 2580 500 {lab=VSS}
N 2580 -20 2580 20 {lab=POR_B}
N 2580 0 2660 0 {lab=POR_B}
C {devices/lab_wire.sym} 2620 0 0 0 {name=w8 sig_type=std_logic lab=POR_B}
T {buffer} 2540 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2680 -50 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -50 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2680 50 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 50 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 2660 -50 2660 50 {lab=POR_B}
N 2700 -400 2700 -80 {lab=VDD}
N 2700 80 2700 500 {lab=VSS}
N 2700 -20 2700 20 {lab=POR}
N 2700 0 2800 0 {lab=POR}
T {output driver, POR follows
VDD while RAMP is low} 2620 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MOO W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l103 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l104 sig_type=std_logic lab=VOVL}
T {2.9 uA, the narrow copy runs over its W ratio} 2920 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 60 0 0 {name=ROVL W=0.69 L=218 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l105 sig_type=std_logic lab=VOVL}
C {devices/lab_pin.sym} 3000 60 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 90 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {103 kOhm, VOVL 0.30 V,
0.32 V slow_cold, 0.27 V fast_hot} 2920 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 60 0 0 {name=COVL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 30 0 1 {name=l108 sig_type=std_logic lab=VOVL}
C {devices/lab_pin.sym} 3160 90 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {0.5 pF against the flag's kick} 3120 200 0 0 0.2 0.2 {}
T {VOVL 0.30 V} 3040 -10 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=MOR W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l112 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l113 sig_type=std_logic lab=IB_RST}
T {1.8 uA to the restore ramp} 3240 -290 0 0 0.2 0.2 {}
