v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -1360 0 0 0.3 0.3 {}
T {shaper.sch    CR-RC2 shaper with baseline holder and reset} 0 -1330 0 0 0.3 0.3 {}
T {============================================================} 0 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1400 -1200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 1600 -1200 0 0 {name=p7 lab=VSS}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -600 0 0 {name=p3 lab=VBL}
C {devices/ipin.sym} -300 -500 0 0 {name=p4 lab=POR}
C {devices/ipin.sym} -300 -400 0 0 {name=p5 lab=IB}
C {devices/opin.sym} 3400 -700 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -300 0 0 {name=p8 lab=SUM}
C {devices/ipin.sym} -300 -250 0 0 {name=p9 lab=SUMG}
C {devices/ipin.sym} -300 -200 0 0 {name=p10 lab=SENSE}
T {loop breaks: the channel ties SUMG to SUM and SENSE to OUT} -300 -170 0 0 0.2 0.2 {}
T {Bias} 0 -1000 0 0 0.3 0.3 {}
L 4 0 -970 200 -970 {}
T {Shaping network} 300 -1000 0 0 0.3 0.3 {}
L 4 300 -970 900 -970 {}
T {Amplifier} 1000 -1000 0 0 0.3 0.3 {}
L 4 1000 -970 1900 -970 {}
T {Baseline holder} 2000 -1000 0 0 0.3 0.3 {}
L 4 2000 -970 2800 -970 {}
T {Output pole} 2900 -1000 0 0 0.3 0.3 {}
T {Wire loads} 2900 -400 0 0 0.3 0.3 {}
C {devices/capa.sym} 2900 -300 0 0 {name=CWS m=1 value=3f}
C {devices/lab_pin.sym} 2900 -330 0 1 {name=l146 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2900 -270 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {wire load} 2860 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 -300 0 0 {name=CWA m=1 value=8f}
C {devices/lab_pin.sym} 3050 -330 0 1 {name=l148 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 3050 -270 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {wire load} 3010 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 -300 0 0 {name=CWO m=1 value=8f}
C {devices/lab_pin.sym} 3200 -330 0 1 {name=l150 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3200 -270 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {wire load} 3160 -250 0 0 0.2 0.2 {}
L 4 2900 -970 3300 -970 {}
T {Reset transconductor, on while POR is high} 1000 100 0 0 0.3 0.3 {}
L 4 1000 130 2700 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode 10 uA} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -700 0 0 {name=C1 model=cap_mim_m3_1 W=19.15 L=19.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l5 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 400 -670 0 1 {name=l6 sig_type=std_logic lab=IN}
T {C1 0.75 pF, the csa load} 340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=R1 W=1.41 L=24.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l7 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l8 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {R1 6.0 k, R1 C1 4.5 ns} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -700 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l10 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l11 sig_type=std_logic lab=OUTA}
T {C2 0.15 pF, C1/C2 = 4.9 for 2.2 mV/fC} 760 -620 0 0 0.2 0.2 {}
T {S 1.00 V} 620 -760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=M3 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l13 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l14 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {mirror load, gm half the pair's for noise} 1040 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l17 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {A 0.56 V, D1A 0.62 V} 1440 -740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=M6 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -830 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l22 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 1720 -800 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {second stage 0.31 mA, 3 x M4 at 4.4 x current} 1640 -900 0 0 0.2 0.2 {}
T {OUTA 1.00 V idle, 0.44 V at 200 fC} 1740 -740 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M1 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l24 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l25 sig_type=std_logic lab=SUMG}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {input pair 70 uA each, 1.2 mS, area for flicker} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M2 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l28 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l29 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {TAIL 0.26 V} 1440 -460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -600 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -630 0 1 {name=l32 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1550 -570 0 1 {name=l33 sig_type=std_logic lab=CZ}
T {Miller 0.24 pF, 69 deg at 0.28 GHz} 1570 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1550 -400 0 0 {name=RZ W=5.73 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 -430 0 1 {name=l34 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1550 -370 0 1 {name=l35 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {nulling 0.5 k} 1570 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -250 0 0 {name=MT L=1 W=120 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -280 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1230 -250 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1270 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {tail 14 x IB} 1190 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=M7 L=1 W=240 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l41 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sink 30 x IB, vdsat 0.1 V for 0.25 V swing} 1640 -200 0 0 0.2 0.2 {}
T {Every node carries 0.1 uA or more, so the holder settles inside the reset.} 2000 -940 0 0 0.2 0.2 {}
T {The divider passes 1/120 of the OTA output to SUM and the rest to VBL.} 2000 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MDR L=0.5 W=50.4 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l45 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l46 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l47 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l48 sig_type=std_logic lab=VBL}
T {divider replica, same 0.42 um fingers,} 2000 -880 0 0 0.2 0.2 {}
T {sets MDA near 30 nS in weak inversion} 2000 -860 0 0 0.2 0.2 {}
T {VG 0.27 V} 2140 -760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -550 0 0 {name=MDS L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -580 0 1 {name=l49 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l50 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.1 uA from IB, VG settles in 1 us} 2040 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -800 0 0 {name=MHP1 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -830 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2430 -800 0 0 {name=l54 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2470 -770 0 1 {name=l55 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2470 -800 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -800 0 0 {name=MHP2 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2630 -800 0 0 {name=l58 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2670 -770 0 1 {name=l59 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 2670 -800 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {load mirror 96 um2 for offset, W/L 6 for headroom} 2430 -880 0 0 0.2 0.2 {}
T {HD 0.78 V (0.50 V at slow_cold)} 2490 -760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -500 0 0 {name=MH1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -530 0 1 {name=l61 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2430 -500 0 0 {name=l62 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2470 -470 0 1 {name=l63 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 2470 -500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -500 0 0 {name=MH2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -530 0 1 {name=l65 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 2630 -500 0 0 {name=l66 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2670 -470 0 1 {name=l67 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 2670 -500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pair 0.37 uA each, gm 10 uS, near weak inversion} 2430 -440 0 0 0.2 0.2 {}
T {HY 1.00 V, HT 0.40 V} 2690 -460 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -250 0 0 {name=MHT L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -280 0 1 {name=l77 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 2530 -250 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2570 -220 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2570 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {tail 0.75 uA, IB / 13, never switched} 2490 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=MDB L=0.5 W=50.4 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l69 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l70 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2270 -270 0 1 {name=l71 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l72 sig_type=std_logic lab=HY}
T {dump to VBL, 120 fingers} 2190 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -300 0 0 {name=MDA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -330 0 1 {name=l73 sig_type=std_logic lab=HY}
C {devices/lab_pin.sym} 2730 -300 0 0 {name=l74 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2770 -270 0 1 {name=l75 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2770 -300 0 1 {name=l76 sig_type=std_logic lab=HY}
T {one finger to SUM, holder 100 nS, loop 3 us} 2690 -240 0 0 0.2 0.2 {}
T {its 30 nS passes SUM - VBL at 0.3 to OUT} 2690 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -700 0 0 {name=RO W=1.41 L=18.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -730 0 1 {name=l81 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} 3000 -670 0 1 {name=l82 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {R_o 4.5 k} 2960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -700 0 0 {name=CO model=cap_mim_m3_1 W=19.43 L=19.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -730 0 1 {name=l84 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3200 -670 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {C_o 0.77 pF, with the gates and disc 1 pF} 3140 -620 0 0 0.2 0.2 {}
T {OUT 1.00 V idle} 3220 -760 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MRD1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l87 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l88 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l91 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l92 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MRP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l95 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l96 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {minimum width, gate cut to the rail at release} 1040 200 0 0 0.2 0.2 {}
T {L 4 keeps the mirror offset near 1 mV} 1040 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MRD2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l99 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l100 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 300 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l103 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l104 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MRQ L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l107 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l108 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MR1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l110 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l111 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l112 sig_type=std_logic lab=RTS}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MR2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l114 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l115 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l116 sig_type=std_logic lab=RTS}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {pair 0.25 uA each, C2/gm about 30 ns} 1040 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 750 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 720 0 1 {name=l118 sig_type=std_logic lab=RTS}
C {devices/lab_pin.sym} 1330 750 0 0 {name=l119 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l120 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1370 750 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {tail switch} 1390 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 950 0 0 {name=MRT L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 920 0 1 {name=l122 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1330 950 0 0 {name=l123 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1370 980 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 950 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {tail 0.5 uA, IB / 20} 1390 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=MRND L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l126 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l127 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 550 0 0 {name=MRN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 520 0 1 {name=l130 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2130 550 0 0 {name=l131 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2170 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2170 550 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l134 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l135 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {holds MRN off after release} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l139 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l140 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 550 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l142 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 2480 550 0 0 {name=l143 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {POR inverter} 2440 600 0 0 0.2 0.2 {}
