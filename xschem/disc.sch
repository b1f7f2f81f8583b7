v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -300 -560 0 0 0.4 0.4 {}
T {disc.sch    threshold discriminator with hysteresis} -300 -520 0 0 0.4 0.4 {}
T {==================================================================} -300 -480 0 0 0.4 0.4 {}

T {pins} -300 -420 0 0 0.3 0.3 {}
L 4 -300 -390 1800 -390 {}
C {devices/iopin.sym} -260 -340 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -260 -300 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -260 -240 0 0 {name=p1 lab=SH}
C {devices/ipin.sym} -260 -200 0 0 {name=p2 lab=THR}
C {devices/ipin.sym} -260 -160 0 0 {name=p4 lab=IB}
C {devices/opin.sym} 1700 -240 0 0 {name=p3 lab=OUT}
T {SH, THR 0.89 to 1.00 V} -180 -250 0 0 0.2 0.2 {}
T {IB 10 uA in} -180 -170 0 0 0.2 0.2 {}
T {OUT high while SH is below THR} 1560 -210 0 0 0.2 0.2 {}

T {bias} -300 -100 0 0 0.3 0.3 {}
L 4 -300 -70 1800 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 20 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit diode 10 uA} -40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=MT L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 20 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 100 uA, ten units} 260 70 0 0 0.2 0.2 {}
T {TAIL 0.32 V} 330 -30 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MT2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l9 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 580 20 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {second-stage tail 40 uA} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MH L=4.8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l13 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 880 20 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {hysteresis 0.8 uA, 3 mV} 860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l17 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {third-stage sink 10 uA} 1160 70 0 0 0.2 0.2 {}

T {input stage} -300 140 0 0 0.3 0.3 {}
L 4 -300 170 1800 170 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RA W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 290 0 1 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {load 10.6k, 0.5 V drop, wide for matching} -40 310 0 0 0.2 0.2 {}
T {A 1.17 V idle} 10 280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=RB W=2.85 L=93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 290 0 1 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {poly load, no Vt mismatch} 260 310 0 0 0.2 0.2 {}
T {B 1.38 V idle} 310 280 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M1 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 sig_type=std_logic lab=SH}
N 620 290 700 290 {lab=SA}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=RSA W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 350 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 320 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {750 ohm, holds hysteresis over corners} 720 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {48 um2 for 0.9 mV sigma} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M2 L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 880 260 0 0 {name=l32 sig_type=std_logic lab=THR}
N 920 290 1000 290 {lab=SB}
C {sky130_fd_pr/res_high_po.sym} 1000 320 0 0 {name=RSB W=5.73 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 320 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {weak inversion, 1 mS each} 860 310 0 0 0.2 0.2 {}

T {hysteresis steering} -300 380 0 0 0.3 0.3 {}
L 4 -300 410 1800 410 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MHA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 20 530 0 1 {name=l37 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 20 500 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {idle: pulls A down} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MHB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l39 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 500 0 0 {name=l40 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 530 0 1 {name=l41 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 320 500 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {fired: pulls B down} 260 550 0 0 0.2 0.2 {}
T {The hysteresis is a switched current, not a cross-coupled load:
with 2 to 4 mV a cross-coupled load regenerates too slowly
(first cut 34 ns at 10 mV overdrive).} 560 450 0 0 0.2 0.2 {}

T {second stage} -300 620 0 0 0.3 0.3 {}
L 4 -300 650 1800 650 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M3 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l43 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} -20 760 0 0 {name=l44 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 790 0 1 {name=l45 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 20 760 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {pair, 8 um2, offset /4 at input} -40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=M4 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l47 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 280 760 0 0 {name=l48 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 790 0 1 {name=l49 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 320 760 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {pair, 20 uA each} 260 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=M5 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 760 0 0 {name=l52 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 620 790 0 1 {name=l53 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 620 760 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {mirror diode} 560 810 0 0 0.2 0.2 {}
T {MIRROR 0.65 V} 630 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M6 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 760 0 0 {name=l56 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 920 790 0 1 {name=l57 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 920 760 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {mirror output} 860 810 0 0 0.2 0.2 {}
T {S2 0.41 V idle, 1.72 V fired} 930 800 0 0 0.2 0.2 {layer=8}

T {output} -300 880 0 0 0.3 0.3 {}
L 4 -300 910 1800 910 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=M7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l60 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l61 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {half of M6: 10 uA at balance} -40 1070 0 0 0.2 0.2 {}
T {S3 1.75 V idle} 30 1060 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 990 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l64 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {output inverter} 260 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 990 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1020 0 0 {name=l68 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {output inverter} 560 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1020 0 0 {name=C1 m=1 value=3f}
C {devices/lab_pin.sym} 900 990 0 1 {name=l71 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 900 1050 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {wire load} 860 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1020 0 0 {name=C2 m=1 value=3f}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l73 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {wire load} 1060 1070 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1020 0 0 {name=C3 m=1 value=3f}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {wire load} 1260 1070 0 0 0.2 0.2 {}
