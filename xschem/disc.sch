v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -400 -620 0 0 0.4 0.4 {}
T {disc.sch    threshold discriminator with hysteresis} -400 -580 0 0 0.4 0.4 {}
T {==================================================================} -400 -540 0 0 0.4 0.4 {}

T {bias} -400 -440 0 0 0.3 0.3 {}
L 4 -400 -410 130 -410 {}
T {input stage and hysteresis} 160 -440 0 0 0.3 0.3 {}
L 4 160 -410 780 -410 {}
T {second stage} 820 -440 0 0 0.3 0.3 {}
L 4 820 -410 1280 -410 {}
T {output} 1300 -440 0 0 0.3 0.3 {}
L 4 1300 -410 1860 -410 {}

C {devices/iopin.sym} -400 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 500 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=SH}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=THR}
C {devices/ipin.sym} -400 240 0 0 {name=p4 lab=IB}
C {devices/opin.sym} 1800 0 0 0 {name=p3 lab=OUT}
T {SH 1.00 V idle, THR below it} -380 -40 0 0 0.2 0.2 {}
T {IB 10 uA in} -380 200 0 0 0.2 0.2 {}
T {OUT high while SH is below THR} 1660 -50 0 0 0.2 0.2 {}
N -400 -300 1800 -300 {lab=VDD}
N -400 500 1800 500 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -400 240 20 240 {lab=IB}
N 20 240 20 270 {lab=IB}
N -20 300 -60 300 {lab=IB}
N -60 300 -60 240 {lab=IB}
N 20 330 20 500 {lab=VSS}
T {unit diode 10 uA} 40 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RA W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 300 -300 300 -230 {lab=VDD}
N 300 -170 300 -30 {lab=A}
T {10.6k, 0.5 V drop, wide for matching} 320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RB W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 600 -300 600 -230 {lab=VDD}
N 600 -170 600 -30 {lab=B}
T {as RA} 620 -210 0 0 0.2 0.2 {}
T {A 1.23 V idle} 310 -60 0 0 0.2 0.2 {layer=8}
T {B 1.36 V idle} 610 -60 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=M1 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
N -400 0 260 0 {lab=SH}
T {48 um2 for 0.8 mV sigma, weak inversion} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 1 {name=M2 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l32 sig_type=std_logic lab=THR}
T {as M1} 660 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 90 0 0 {name=RSA W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 90 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 300 30 300 60 {lab=SA}
C {sky130_fd_pr/res_high_po.sym} 600 90 0 0 {name=RSB W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 90 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 600 30 600 60 {lab=SB}
T {750 ohm each, holds the
hysteresis over corners} 100 110 0 0 0.2 0.2 {}
N 300 120 300 150 {lab=TAIL}
N 600 120 600 150 {lab=TAIL}
N 300 150 600 150 {lab=TAIL}

C {sky130_fd_pr/nfet_01v8.sym} 430 220 0 0 {name=MT L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 220 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 450 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 450 150 450 190 {lab=TAIL}
N 450 250 450 500 {lab=VSS}
T {tail 100 uA, ten units} 480 240 0 0 0.2 0.2 {}
T {TAIL 0.28 V} 460 160 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=MHA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l36 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 300 -130 380 -130 {lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 0 1 {name=MHB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l40 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 520 -130 600 -130 {lab=B}
N 380 -70 380 -50 {lab=HYST}
N 520 -70 520 -50 {lab=HYST}
N 380 -50 520 -50 {lab=HYST}
T {steering pair: idle on A, fired on B} 330 -160 0 0 0.2 0.2 {}
T {HYST 0.90 V} 460 -45 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 430 60 0 0 {name=MH L=4.8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 60 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 450 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 450 -50 450 30 {lab=HYST}
T {0.8 uA for 3 mV} 480 100 0 0 0.2 0.2 {}

C {devices/capa.sym} 240 -100 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 240 -130 300 -130 {lab=A}
T {wire load} 170 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 -100 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 600 -130 660 -130 {lab=B}
T {wire load} 680 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 940 -150 0 1 {name=M5 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M6 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 920 -300 920 -180 {lab=VDD}
N 1120 -300 1120 -180 {lab=VDD}
N 960 -150 1080 -150 {lab=MIRROR}
N 920 -120 920 70 {lab=MIRROR}
N 920 -100 1000 -100 {lab=MIRROR}
N 1000 -100 1000 -150 {lab=MIRROR}
N 1120 -120 1120 70 {lab=S2}
T {mirror 8 um2 each, 20 uA} 760 -250 0 0 0.2 0.2 {}
T {MIRROR 0.61 V} 930 -60 0 0 0.2 0.2 {layer=8}
T {S2 0.49 V idle, 1.72 V fired} 1130 -60 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M3 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l44 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 1 {name=M4 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l48 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 920 130 920 160 {lab=TAIL2}
N 1120 130 1120 160 {lab=TAIL2}
N 920 160 1120 160 {lab=TAIL2}
T {pair 8 um2, offset /4 at input} 800 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MT2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 240 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 1020 160 1020 210 {lab=TAIL2}
N 1020 270 1020 500 {lab=VSS}
T {tail 40 uA} 1060 250 0 0 0.2 0.2 {}
T {TAIL2 0.48 V} 1030 170 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 1120 -20 1340 -20 {lab=S2}
N 1340 -20 1340 -150 {lab=S2}
N 1340 -150 1380 -150 {lab=S2}
N 1420 -300 1420 -180 {lab=VDD}
N 1420 -120 1420 70 {lab=S3}
T {half of M6, 10 uA at balance} 1440 -230 0 0 0.2 0.2 {}
T {S3 1.73 V idle} 1430 30 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1420 130 1420 500 {lab=VSS}
T {sink 10 uA} 1440 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1420 0 1580 0 {lab=S3}
N 1580 -50 1580 50 {lab=S3}
N 1620 -300 1620 -80 {lab=VDD}
N 1620 -20 1620 20 {lab=OUT}
N 1620 80 1620 500 {lab=VSS}
N 1620 0 1800 0 {lab=OUT}
T {output inverter} 1560 120 0 0 0.2 0.2 {}

C {devices/capa.sym} 1720 60 0 0 {name=C3 m=1 value=3f}
N 1720 0 1720 30 {lab=OUT}
N 1720 90 1720 500 {lab=VSS}
T {wire load} 1740 50 0 0 0.2 0.2 {}

C {devices/lab_wire.sym} 300 -100 0 0 {name=w1 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 600 -100 0 0 {name=w2 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 300 45 0 0 {name=w3 sig_type=std_logic lab=SA}
C {devices/lab_wire.sym} 600 45 0 0 {name=w4 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 375 150 0 0 {name=w5 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 420 -50 0 0 {name=w6 sig_type=std_logic lab=HYST}
C {devices/lab_wire.sym} 1020 -150 0 0 {name=w7 sig_type=std_logic lab=MIRROR}
C {devices/lab_wire.sym} 1230 -20 0 0 {name=w8 sig_type=std_logic lab=S2}
C {devices/lab_wire.sym} 970 160 0 0 {name=w9 sig_type=std_logic lab=TAIL2}
C {devices/lab_wire.sym} 1500 0 0 0 {name=w10 sig_type=std_logic lab=S3}

T {The hysteresis is a switched current, not a cross-coupled load. With 2 to 4 mV
a cross-coupled load regenerates too slowly (first cut 34 ns at 10 mV overdrive).} -400 560 0 0 0.2 0.2 {}
