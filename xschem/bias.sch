v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 0 0 0 0.3 0.3 {}
T {bias.sch    bias currents, clamp references and power-on reset} 0 30 0 0 0.3 0.3 {}
T {============================================================} 0 60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 300 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 2300 300 0 0 {name=p2 lab=POR}
C {devices/opin.sym} 2300 340 0 0 {name=p3 lab=VCL}
C {devices/opin.sym} 2300 380 0 0 {name=p4 lab=VRD}
C {devices/opin.sym} 2300 420 0 0 {name=p5 lab=IB_CSA}
C {devices/opin.sym} 2300 460 0 0 {name=p6 lab=IB_SH}
C {devices/opin.sym} 2300 500 0 0 {name=p7 lab=IB_DISC}
C {devices/opin.sym} 2300 540 0 0 {name=p8 lab=IB_WIL}
C {devices/opin.sym} 2300 580 0 0 {name=p9 lab=IB_RC}
C {devices/opin.sym} 2300 620 0 0 {name=p10 lab=IB_CTL}
C {devices/iopin.sym} 0 150 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} 120 150 0 0 {name=p12 lab=VSS}
T {IREF 10 uA in; each IB output 10 uA out; supply 79 uA} -400 680 0 0 0.2 0.2 {}

T {---- reference and pmos mirror ------------------------------------------------------} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF diode, 0.76 V} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MR2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA into the pmos diode} 270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MPD W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 400 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 500 430 0 1 {name=l11 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 500 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pmos diode, PBIAS 0.59 V; L 2 for output resistance} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MO1 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 400 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 740 430 0 1 {name=l15 sig_type=std_logic lab=IB_CSA}
C {devices/lab_pin.sym} 740 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {10 uA to csa} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MO2 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 980 430 0 1 {name=l19 sig_type=std_logic lab=IB_SH}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {10 uA to shaper} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MO3 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=IB_DISC}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {10 uA to disc} 1230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MO4 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l26 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l27 sig_type=std_logic lab=IB_WIL}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {10 uA to wilkinson} 1470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MO5 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l30 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l31 sig_type=std_logic lab=IB_RC}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {10 uA to rundown_cmp} 1710 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MO6 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l34 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l35 sig_type=std_logic lab=IB_CTL}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {10 uA to wilk_ctrl} 1950 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2160 400 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 2160 370 0 1 {name=l37 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {wire load} 2180 440 0 0 0.2 0.2 {}

T {---- clamp level and rundown reference ------------------------------------------------} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MOV W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l41 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 20 700 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {10 uA into the chain} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 700 0 0 {name=RPED W=1.41 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 670 0 1 {name=l43 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 240 730 0 1 {name=l44 sig_type=std_logic lab=VRD}
C {devices/lab_pin.sym} 220 700 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {2.1 kOhm pedestal, 21 mV; VCL 0.40 V} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 700 0 0 {name=RBOT W=1.41 L=166 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 670 0 1 {name=l46 sig_type=std_logic lab=VRD}
C {devices/lab_pin.sym} 480 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {38 kOhm; VRD 0.38 V; both track IREF times R} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 700 0 0 {name=CDCL model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l49 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 720 730 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {4 pF: a 25 fC clamp step dips VCL 5 mV, 160 ns} 740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 700 0 0 {name=CDRD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 1 {name=l51 sig_type=std_logic lab=VRD}
C {devices/lab_pin.sym} 960 730 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.8 pF against comparator kickback} 980 740 0 0 0.2 0.2 {}

T {---- power-on reset --------------------------------------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MOP W=1.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l54 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l55 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {0.75 uA ramp current} 30 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1000 0 0 {name=CPOR model=cap_mim_m3_1 W=49 L=49 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {4.8 pF, release 4 us after the supply} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l60 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l61 sig_type=std_logic lab=SCHMITT_P}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {schmitt pull-up} 510 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l63 sig_type=std_logic lab=SCHMITT_P}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l64 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l65 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {schmitt pull-up} 750 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MS3 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l67 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l68 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l69 sig_type=std_logic lab=SCHMITT_N}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {schmitt pull-down} 990 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MS4 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l71 sig_type=std_logic lab=SCHMITT_N}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l72 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {schmitt pull-down} 1230 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MS5 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l76 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l77 sig_type=std_logic lab=SCHMITT_N}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {hysteresis, raises the rising threshold} 1470 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1000 0 0 {name=MS6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l79 sig_type=std_logic lab=SCHMITT_P}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l80 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {hysteresis, lowers the falling threshold} 1710 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1000 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l83 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {wire load} 1940 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l85 sig_type=std_logic lab=POR_B}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l86 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {buffer inverter} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l90 sig_type=std_logic lab=SCHMITT}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l91 sig_type=std_logic lab=POR_B}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {buffer inverter} 270 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l93 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l94 sig_type=std_logic lab=POR_B}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {output driver; POR follows VDD while RAMP is low} 510 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l98 sig_type=std_logic lab=POR_B}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l99 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {output driver} 750 1340 0 0 0.2 0.2 {}
