v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -500 -1300 0 0 0.3 0.3 {}
T {shaper.sch    CR-RC2 shaper with holder, reset and overload flag} -500 -1270 0 0 0.3 0.3 {}
T {============================================================} -500 -1240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1000 -1150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 1200 -1150 0 0 {name=p7 lab=VSS}
C {devices/ipin.sym} -500 -740 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -500 -620 0 0 {name=p3 lab=VBL}
C {devices/ipin.sym} -500 -580 0 0 {name=p4 lab=RESET}
C {devices/iopin.sym} -500 -540 0 0 {name=p8 lab=SUM}
C {devices/ipin.sym} -500 -500 0 0 {name=p9 lab=SUMG}
C {devices/ipin.sym} -500 -460 0 0 {name=p10 lab=SENSE}
C {devices/ipin.sym} -500 -230 0 0 {name=p5 lab=IB}
C {devices/opin.sym} 2450 -690 0 0 {name=p2 lab=OUT}
T {loop breaks: the channel ties SUMG to SUM and SENSE to OUT} -560 -420 0 0 0.2 0.2 {}
T {Input network} -200 -1000 0 0 0.3 0.3 {}
L 4 -200 -970 700 -970 {}
N -500 -740 -100 -740 {lab=IN}
N -100 -740 -100 -770 {lab=IN}
T {IN 0.59 V} -340 -765 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -800 0 0 {name=C1 model=cap_mim_m3_1 W=19.15 L=19.15 MF=1 spiceprefix=X}
T {C1 0.75 pF, the csa load} -340 -830 0 0 0.2 0.2 {}
N -100 -830 -100 -880 {lab=P1}
N -100 -880 100 -880 {lab=P1}
N 100 -880 100 -860 {lab=P1}
T {P1 1.00 V} -80 -910 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 100 -830 0 0 {name=R1 W=1.41 L=22.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -830 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {R1 5.4 k, SUM adds about 1.7 k in series} 130 -880 0 0 0.2 0.2 {}
T {near 30 MHz, so the input pole is near 5.3 ns} 130 -860 0 0 0.2 0.2 {}
N 100 -800 100 -700 {lab=SUM}
N 100 -700 350 -700 {lab=SUM}
N 350 -700 550 -700 {lab=SUM}
N 550 -700 650 -700 {lab=SUM}
C {devices/lab_pin.sym} 650 -700 0 1 {name=l2 sig_type=std_logic lab=SUM}
T {SUM 1.00 V, virtual ground} 380 -735 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -670 0 0 {name=C2 model=cap_mim_m3_1 W=8.57 L=8.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -640 0 1 {name=l3 sig_type=std_logic lab=OUTA}
T {C2 0.154 pF, C1/C2 4.9 for 2.2 mV/fC} 250 -600 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 -670 0 0 {name=CWS m=1 value=3f}
C {devices/lab_pin.sym} 550 -640 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wire load} 570 -675 0 0 0.2 0.2 {}
T {Amplifier} 800 -1000 0 0 0.3 0.3 {}
L 4 800 -970 1800 -970 {}
T {mirror 80/0.5, low Vsg for the pair's headroom} 940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 1 {name=M3 L=0.5 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -930 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M4 L=0.5 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 1020 -900 1100 -900 {lab=D1A}
N 1100 -900 1180 -900 {lab=D1A}
N 1100 -900 1100 -850 {lab=D1A}
N 1100 -850 980 -850 {lab=D1A}
N 980 -870 980 -850 {lab=D1A}
N 980 -850 980 -780 {lab=D1A}
T {D1A 0.75 V} 860 -845 0 0 0.2 0.2 {layer=8}
T {input pair 40/0.5,} 800 -810 0 0 0.2 0.2 {}
T {70 uA, 1.2 mS each} 800 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -750 0 0 {name=M1 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -750 0 0 {name=l9 sig_type=std_logic lab=SUMG}
C {devices/lab_pin.sym} 980 -750 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -750 0 1 {name=M2 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -750 0 1 {name=l11 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 1220 -870 1220 -820 {lab=A}
N 1220 -820 1220 -780 {lab=A}
N 1220 -820 1340 -820 {lab=A}
N 1340 -820 1340 -900 {lab=A}
N 1340 -900 1480 -900 {lab=A}
N 1340 -820 1340 -750 {lab=A}
T {A 0.72 V} 1230 -810 0 0 0.2 0.2 {layer=8}
N 980 -720 980 -700 {lab=TAIL}
N 980 -700 1100 -700 {lab=TAIL}
N 1100 -700 1220 -700 {lab=TAIL}
N 1220 -700 1220 -720 {lab=TAIL}
N 1100 -700 1100 -680 {lab=TAIL}
T {TAIL 0.27 V} 1110 -695 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -650 0 0 {name=MT L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -650 0 0 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1100 -620 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -650 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail 14 x IB} 1000 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -720 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {Miller 0.17 pF,} 1360 -760 0 0 0.2 0.2 {}
T {57 deg at 0.29 GHz} 1360 -740 0 0 0.2 0.2 {}
N 1340 -690 1340 -660 {lab=CZ}
C {sky130_fd_pr/res_high_po.sym} 1340 -630 0 0 {name=RZ W=5.73 L=22.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {nulling 1.3 k,} 1360 -640 0 0 0.2 0.2 {}
T {5 deg over 0.5 k} 1360 -620 0 0 0.2 0.2 {}
T {0.31 mA, 3 x M4 at 4.4 x its current} 1400 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=M6 L=0.5 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -650 0 0 {name=M7 L=1 W=240 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l19 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {sink 30 x IB, vdsat 0.1 V for 0.25 V swing} 1400 -545 0 0 0.2 0.2 {}
N 1520 -870 1520 -780 {lab=OUTA}
N 1520 -780 1520 -680 {lab=OUTA}
N 1520 -780 1620 -780 {lab=OUTA}
N 1340 -600 1340 -560 {lab=OUTA}
N 1340 -560 1620 -560 {lab=OUTA}
N 1620 -560 1620 -780 {lab=OUTA}
N 1620 -780 1700 -780 {lab=OUTA}
N 1700 -780 1760 -780 {lab=OUTA}
C {devices/lab_pin.sym} 1760 -780 0 1 {name=l22 sig_type=std_logic lab=OUTA}
T {OUTA 1.00 V idle, 0.44 V at 200 fC} 1540 -840 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1700 -750 0 0 {name=CWA m=1 value=8f}
C {devices/lab_pin.sym} 1700 -720 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {wire load} 1720 -755 0 0 0.2 0.2 {}
T {At slow_cold D1A is 0.44 V, A 0.41 V and TAIL 0.22 V, so the pair keeps 0.19 V across it.} 800 -530 0 0 0.2 0.2 {}
T {Output pole} 1900 -1000 0 0 0.3 0.3 {}
L 4 1900 -970 2500 -970 {}
C {devices/lab_pin.sym} 1950 -780 0 0 {name=l24 sig_type=std_logic lab=OUTA}
N 1950 -780 2000 -780 {lab=OUTA}
C {sky130_fd_pr/res_high_po.sym} 2000 -750 0 0 {name=RO W=1.41 L=18.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {R_o 4.5 k} 2020 -770 0 0 0.2 0.2 {}
N 2000 -720 2000 -690 {lab=OUT}
N 2000 -690 2150 -690 {lab=OUT}
N 2150 -690 2300 -690 {lab=OUT}
N 2300 -690 2450 -690 {lab=OUT}
T {OUT 1.00 V idle} 2320 -720 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -660 0 0 {name=CO model=cap_mim_m3_1 W=19.43 L=19.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -630 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {C_o 0.77 pF, with the gates and disc 1 pF} 2000 -590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -660 0 0 {name=CWO m=1 value=8f}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {wire load} 2320 -665 0 0 0.2 0.2 {}
T {Bias} -350 -300 0 0 0.3 0.3 {}
L 4 -350 -270 -50 -270 {}
N -500 -230 -240 -230 {lab=IB}
N -240 -230 -180 -230 {lab=IB}
N -180 -230 -180 -210 {lab=IB}
N -240 -230 -240 -180 {lab=IB}
N -240 -180 -220 -180 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MNB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {IB diode 10 uA} -260 -120 0 0 0.2 0.2 {}
T {IB 0.67 V} -160 -250 0 0 0.2 0.2 {layer=8}
T {Baseline holder} 800 -470 0 0 0.3 0.3 {}
L 4 800 -440 1950 -440 {}
T {Every node carries 0.1 uA or more, so the holder settles inside the reset.} 800 -420 0 0 0.2 0.2 {}
T {The divider passes 1/120 of the OTA output to SUM and the rest to VBL.} 800 -400 0 0 0.2 0.2 {}
T {load mirror 96 um2 for offset, W/L 6 for headroom} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 1 {name=MHP1 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MHP2 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1020 -300 1100 -300 {lab=HD}
N 1100 -300 1180 -300 {lab=HD}
N 1100 -300 1100 -250 {lab=HD}
N 1100 -250 980 -250 {lab=HD}
N 980 -270 980 -250 {lab=HD}
N 980 -250 980 -180 {lab=HD}
T {HD 0.80 V (0.50 V at slow_cold)} 800 -240 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 960 -150 0 0 {name=MH1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l34 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -150 0 1 {name=MH2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l36 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {pair 0.37 uA each,} 800 -130 0 0 0.2 0.2 {}
T {gm 10 uS, weak inversion} 800 -115 0 0 0.2 0.2 {}
N 980 -120 980 -100 {lab=HT}
N 980 -100 1100 -100 {lab=HT}
N 1100 -100 1220 -100 {lab=HT}
N 1220 -100 1220 -120 {lab=HT}
N 1100 -100 1100 -80 {lab=HT}
T {HT 0.42 V} 1120 -95 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -50 0 0 {name=MHT L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {tail 0.75 uA, IB / 13, never switched} 1000 0 0 0 0.2 0.2 {}
N 1220 -270 1220 -220 {lab=HY}
N 1220 -220 1220 -180 {lab=HY}
N 1220 -220 1320 -220 {lab=HY}
N 1320 -220 1320 -260 {lab=HY}
N 1320 -260 1420 -260 {lab=HY}
N 1420 -260 1420 -230 {lab=HY}
N 1420 -260 1450 -260 {lab=HY}
N 1450 -260 1450 -200 {lab=HY}
N 1450 -200 1420 -200 {lab=HY}
N 1450 -260 1620 -260 {lab=HY}
N 1620 -260 1620 -230 {lab=HY}
N 1620 -260 1650 -260 {lab=HY}
N 1650 -260 1650 -200 {lab=HY}
N 1650 -200 1620 -200 {lab=HY}
T {HY 1.00 V} 1480 -290 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MDB L=0.5 W=50.4 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l41 sig_type=std_logic lab=VBL}
T {dump to VBL, 120 fingers} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MDA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l42 sig_type=std_logic lab=SUM}
T {one finger to SUM, holder 100 nS, loop 3 us} 1300 -40 0 0 0.2 0.2 {}
T {its 30 nS passes SUM - VBL at 0.3 to OUT} 1300 -20 0 0 0.2 0.2 {}
N 1380 -200 1360 -200 {lab=VG}
N 1360 -200 1360 -140 {lab=VG}
N 1360 -140 1560 -140 {lab=VG}
N 1560 -140 1560 -200 {lab=VG}
N 1560 -200 1580 -200 {lab=VG}
N 1560 -140 1780 -140 {lab=VG}
N 1780 -140 1840 -140 {lab=VG}
N 1780 -140 1780 -200 {lab=VG}
N 1780 -200 1800 -200 {lab=VG}
N 1840 -140 1840 -170 {lab=VG}
N 1840 -140 1840 -90 {lab=VG}
T {VG 0.40 V} 1680 -130 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -200 0 0 {name=MDR L=0.5 W=50.4 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -230 0 1 {name=l43 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l44 sig_type=std_logic lab=VBL}
T {divider replica, same 0.42 um fingers,} 1700 -330 0 0 0.2 0.2 {}
T {sets MDA near 30 nS in weak inversion} 1700 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -60 0 0 {name=MDS L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=l45 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {0.1 uA from IB, VG settles in 1 us} 1760 0 0 0 0.2 0.2 {}
T {Reset transconductor, on while RESET is high} 800 100 0 0 0.3 0.3 {}
L 4 800 130 1780 130 {}
T {minimum width, gate cut to the rail at release,} 800 160 0 0 0.2 0.2 {}
T {L 4 keeps the mirror offset near 1 mV} 800 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 250 0 1 {name=MRP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 250 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 280 0 0 {name=l50 sig_type=std_logic lab=SUM}
C {sky130_fd_pr/pfet_01v8.sym} 960 250 0 0 {name=MRD1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 220 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 250 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 840 250 890 250 {lab=D1}
N 890 250 940 250 {lab=D1}
N 890 250 890 300 {lab=D1}
N 890 300 980 300 {lab=D1}
N 980 280 980 300 {lab=D1}
N 980 300 1100 300 {lab=D1}
N 1100 300 1100 280 {lab=D1}
N 980 300 980 370 {lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 1080 250 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l53 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MR1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 400 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 400 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {pair 0.25 uA each, C2/gm about 30 ns} 800 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 250 0 1 {name=MSW2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l58 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 250 0 1 {name=MRD2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MRQ L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 1380 250 1430 250 {lab=D2}
N 1430 250 1480 250 {lab=D2}
N 1430 250 1430 300 {lab=D2}
N 1430 300 1340 300 {lab=D2}
N 1220 280 1220 300 {lab=D2}
N 1220 300 1340 300 {lab=D2}
N 1340 280 1340 300 {lab=D2}
N 1340 300 1340 370 {lab=D2}
T {D1 and D2 at VDD after release} 1000 330 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 1 {name=MR2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l65 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 980 430 980 450 {lab=RTS}
N 980 450 1160 450 {lab=RTS}
N 1160 450 1340 450 {lab=RTS}
N 1340 450 1340 430 {lab=RTS}
N 1160 450 1160 470 {lab=RTS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l67 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {tail switch} 1200 510 0 0 0.2 0.2 {}
N 1160 530 1160 570 {lab=RT}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MRT L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l69 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {tail 0.5 uA, IB / 20} 1200 610 0 0 0.2 0.2 {}
N 1520 280 1520 340 {lab=RN}
N 1520 340 1520 370 {lab=RN}
N 1520 340 1620 340 {lab=RN}
N 1620 340 1620 400 {lab=RN}
T {RN at VSS after release} 1560 310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1540 400 0 1 {name=MRND L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 1560 400 1620 400 {lab=RN}
N 1620 400 1680 400 {lab=RN}
N 1620 400 1620 490 {lab=RN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MRN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l74 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l77 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {holds MRN off after release} 1640 560 0 0 0.2 0.2 {}
T {RESET inverter} 1880 100 0 0 0.3 0.3 {}
L 4 1880 130 2150 130 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 250 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 250 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 390 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 420 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 390 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1980 280 1980 320 {lab=RESETB}
N 1980 320 1980 360 {lab=RESETB}
N 1980 320 2060 320 {lab=RESETB}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l84 sig_type=std_logic lab=RESETB}
N 1940 250 1920 250 {lab=RESET}
N 1920 250 1920 320 {lab=RESET}
N 1920 320 1920 390 {lab=RESET}
N 1920 390 1940 390 {lab=RESET}
N 1860 320 1920 320 {lab=RESET}
C {devices/lab_pin.sym} 1860 320 0 0 {name=l85 sig_type=std_logic lab=RESET}
T {RESETB at VDD after release} 1880 460 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} -500 -300 0 0 {name=p11 lab=VOVL}
C {devices/opin.sym} 3300 400 0 0 {name=p12 lab=OVL}
T {Overload flag, OVL high while OUTA is below VOVL} 2300 100 0 0 0.3 0.3 {}
L 4 2300 130 3320 130 {}
T {VOVL 0.30 V from the bias block, below the 0.38 V that 200 fC reaches at fast_hot} 2300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 250 0 0 {name=MFP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 220 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 250 0 0 {name=l88 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2380 280 0 1 {name=l89 sig_type=std_logic lab=FP}
T {pfet diode, L 1 as its copies} 2300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 600 0 0 {name=MFB L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 570 0 1 {name=l90 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l91 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 630 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {0.66 uA, as the holder tail} 2300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 250 0 0 {name=MFT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 220 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 250 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 250 0 0 {name=l96 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2540 280 0 1 {name=l97 sig_type=std_logic lab=FT}
T {tail 1 uA, FC crosses in 4 ns} 2480 190 0 0 0.2 0.2 {}
T {FT 1.31 V idle} 2560 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2520 400 0 0 {name=MFA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l98 sig_type=std_logic lab=FT}
C {devices/lab_pin.sym} 2540 400 0 1 {name=l99 sig_type=std_logic lab=FT}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l100 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l101 sig_type=std_logic lab=FC}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MFR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l102 sig_type=std_logic lab=FT}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l103 sig_type=std_logic lab=FT}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l104 sig_type=std_logic lab=VOVL}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l105 sig_type=std_logic lab=FD}
T {pfet pair 1/0.5, bulk on source, sigma near 8 mV} 2480 340 0 0 0.2 0.2 {}
T {MFA is off while OUTA is above VOVL, so OUTA sees about 1 fF. FC, on its drain, swings only in an overload.} 2300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 550 0 0 {name=MFM L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l106 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2500 550 0 0 {name=l107 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 580 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 550 0 0 {name=MFD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 520 0 1 {name=l110 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 2680 550 0 0 {name=l111 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {mirror load 1/1} 2560 600 0 0 0.2 0.2 {}
T {FC near VSS idle} 2440 470 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2880 250 0 0 {name=MFL L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 220 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 250 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 250 0 0 {name=l116 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2900 280 0 1 {name=l117 sig_type=std_logic lab=FS}
T {load 0.6 uA, drawn only in an overload} 2840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 550 0 0 {name=MFS L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l118 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 2860 550 0 0 {name=l119 sig_type=std_logic lab=FC}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 580 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {gain stage, small gate on FC} 2840 610 0 0 0.2 0.2 {}
T {FS at VDD idle} 2920 470 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3060 250 0 0 {name=MFIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 220 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 250 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 250 0 0 {name=l124 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 3080 280 0 1 {name=l125 sig_type=std_logic lab=OVL}
C {sky130_fd_pr/nfet_01v8.sym} 3060 550 0 0 {name=MFIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 520 0 1 {name=l126 sig_type=std_logic lab=OVL}
C {devices/lab_pin.sym} 3040 550 0 0 {name=l127 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 3080 550 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 580 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {minimum inverter} 3020 610 0 0 0.2 0.2 {}
