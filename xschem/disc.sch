v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 0 0 0 0.3 0.3 {}
T {disc.sch    hysteresis comparator for the shaper output} 0 30 0 0 0.3 0.3 {}
T {============================================================} 0 60 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 150 0 0 {name=p1 lab=SH}
C {devices/ipin.sym} 120 150 0 0 {name=p2 lab=THR}
C {devices/opin.sym} 240 150 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} 360 150 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} 480 150 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 600 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M0 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode for 10 uA} 30 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M1 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 240 300 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail, 8x the diode} 290 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 500 300 0 0 {name=l10 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 540 330 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 10 um2 for offset} 550 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=M3 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 760 300 0 0 {name=l14 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 800 330 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 800 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input pair, 10 um2 for offset} 810 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {diode load} 1070 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {diode load} 1330 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M6 W=4.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cross-coupled, sets hysteresis} 1590 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 300 0 0 {name=M7 W=4.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l30 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {cross-coupled, sets hysteresis} 1850 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l33 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {second stage, copies the load} 30 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 500 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 530 0 0 {name=l37 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 240 500 0 0 {name=l38 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 470 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {second stage, copies the load} 290 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 0 {name=l41 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 500 500 0 0 {name=l42 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 540 530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {second stage mirror} 550 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l45 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 760 500 0 0 {name=l46 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 800 530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {second stage mirror} 810 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l50 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {output inverter, drives wilk_ctrl} 1070 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MP12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l54 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {output inverter, drives wilk_ctrl} 1330 535 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 500 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l57 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire load} 1590 535 0 0 0.2 0.2 {}
