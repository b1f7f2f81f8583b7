v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa.sch  charge preamplifier, folded cascode} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 100 -300 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 200 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} 300 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 400 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode 10 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNM1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {fold bias copy 10 uA} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNM2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fold bias copy 10 uA} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {fold replica 1 to 100} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB W=0.69 L=31.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {replica degeneration 15k} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPT L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {fold source 2 mA} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RS W=5.73 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l25 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {degeneration 150 ohm for low gm} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M1 L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {input 30 mS at 1.6 mA} 2040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPC L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {cascode gate on VSS for fold headroom} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNL L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 300 0 0 {name=l36 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 330 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {output sink 40 to 1} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RF W=1.41 L=39 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 330 0 0 {name=l40 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {Rf 9k for 4.5 ns} 540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CF model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 900 330 0 0 {name=l43 sig_type=std_logic lab=IN}
T {Cf 0.5 pF for 2 mV per fC} 840 360 0 0 0.2 0.2 {}
