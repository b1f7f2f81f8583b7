v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -600 -1300 0 0 0.3 0.3 {}
T {csa.sch    charge preamplifier, NMOS input folded cascode} -600 -1270 0 0 0.3 0.3 {}
T {============================================================} -600 -1240 0 0 0.3 0.3 {}

C {devices/iopin.sym} -600 -900 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 100 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} -600 -330 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -600 -200 0 1 {name=p4 lab=FB}
C {devices/ipin.sym} -600 900 0 0 {name=p3 lab=IB}
C {devices/opin.sym} 1300 -210 0 0 {name=p2 lab=OUT}
N -600 -900 700 -900 {lab=VDD}
N -600 100 700 100 {lab=VSS}
T {loop break: the channel ties FB to IN} -580 -170 0 0 0.2 0.2 {}
T {IB 10 uA in} -580 870 0 0 0.2 0.2 {}

T {Input device, fold and cascode} -300 -1000 0 0 0.3 0.3 {}
L 4 -300 -970 690 -970 {}

C {sky130_fd_pr/res_high_po.sym} 100 -800 0 0 {name=RS1 W=6.03 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 250 -800 0 0 {name=RS2 W=6.03 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 100 -900 100 -830 {lab=VDD}
N 250 -900 250 -830 {lab=VDD}
N 100 -770 100 -740 {lab=SRC}
N 250 -770 250 -740 {lab=SRC}
N 100 -740 250 -740 {lab=SRC}
C {devices/lab_wire.sym} 220 -740 0 0 {name=w1 sig_type=std_logic lab=SRC}
T {RS 91 ohm in two, RB / 121,} 280 -820 0 0 0.2 0.2 {}
T {0.21 V drop, fold gm 8 mS} 280 -800 0 0 0.2 0.2 {}
T {SRC 1.59 V (1.41 V at slow_cold)} 280 -760 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 160 -640 0 0 {name=MF L=0.5 W=2420 nf=121 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -640 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l4 sig_type=std_logic lab=PG}
N 180 -740 180 -670 {lab=SRC}
N 80 -640 140 -640 {lab=PG}
T {fold source 2.32 mA, 121 x MPB} 220 -680 0 0 0.2 0.2 {}

N 180 -610 180 -330 {lab=X}
C {devices/lab_wire.sym} 180 -560 0 0 {name=w2 sig_type=std_logic lab=X}
T {X 1.33 V (1.17 V at slow_cold)} 220 -580 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 20 -330 0 0 {name=M1 L=0.15 W=1920 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 40 -360 40 -420 {lab=X}
N 40 -420 180 -420 {lab=X}
N -600 -330 -300 -330 {lab=IN}
N -300 -330 0 -330 {lab=IN}
N 40 -300 40 100 {lab=VSS}
T {input 43 mS at 2.09 mA, weak inversion} -240 -420 0 0 0.2 0.2 {}
T {L 0.15: least thermal noise per mA} -240 -400 0 0 0.2 0.2 {}
T {IN 0.59 V (0.68 V at slow_cold)} -240 -360 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=MC L=0.25 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l6 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l7 sig_type=std_logic lab=CG}
N 100 -300 140 -300 {lab=CG}
T {cascode 0.23 mA, MPR density, own well;} 220 -360 0 0 0.2 0.2 {}
T {its current sets how much of the M1 signal} 220 -340 0 0 0.2 0.2 {}
T {reaches OUT against the M1 gds at X} 220 -320 0 0 0.2 0.2 {}
T {CG 0.45 V (0.12 V at slow_cold)} 220 -290 0 0 0.2 0.2 {layer=8}

N 180 -270 180 -150 {lab=OUT}
T {OUT 0.59 V idle, 0.19 V higher at 200 fC} 220 -250 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 160 -120 0 0 {name=MNL L=1 W=384 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l9 sig_type=std_logic lab=NG}
N 100 -120 140 -120 {lab=NG}
T {output sink 12 x MNR, 0.23 mA,} 220 -140 0 0 0.2 0.2 {}
T {low density for its headroom at 105 C} 220 -120 0 0 0.2 0.2 {}

N 180 -90 180 -40 {lab=NLS}
N 180 -60 680 -60 {lab=NLS}
C {devices/lab_wire.sym} 600 -60 0 0 {name=w3 sig_type=std_logic lab=NLS}
C {sky130_fd_pr/res_high_po.sym} 180 -10 0 0 {name=RD1 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -10 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -10 0 0 {name=RD2 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -10 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 -10 0 0 {name=RD3 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -10 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -10 0 0 {name=RD4 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -10 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 580 -10 0 0 {name=RD5 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 -10 0 0 {name=RD6 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 280 -60 280 -40 {lab=NLS}
N 380 -60 380 -40 {lab=NLS}
N 480 -60 480 -40 {lab=NLS}
N 580 -60 580 -40 {lab=NLS}
N 680 -60 680 -40 {lab=NLS}
N 180 20 180 100 {lab=VSS}
N 280 20 280 100 {lab=VSS}
N 380 20 380 100 {lab=VSS}
N 480 20 480 100 {lab=VSS}
N 580 20 580 100 {lab=VSS}
N 680 20 680 100 {lab=VSS}
T {RD six 6.4 k units in parallel, 1.07 k;} 220 40 0 0 0.2 0.2 {}
T {gm R near 4 keeps the sink out of the noise} 220 60 0 0 0.2 0.2 {}
T {NLS 0.25 V} 600 -90 0 0 0.2 0.2 {layer=8}

T {Feedback} 750 -1000 0 0 0.3 0.3 {}
L 4 750 -970 1250 -970 {}

C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RF W=1.41 L=40.02 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -400 0 0 {name=CF model=cap_mim_m3_1 W=15.23 L=15.23 MF=1 spiceprefix=X}
N 800 -430 800 -470 {lab=FB}
N 950 -430 950 -470 {lab=FB}
N 800 -470 950 -470 {lab=FB}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l17 sig_type=std_logic lab=FB}
N 800 -370 800 -210 {lab=OUT}
N 950 -370 950 -210 {lab=OUT}
T {Rf 9.5 k, Rf Cf 4.5 ns; more csa gain} 820 -580 0 0 0.2 0.2 {}
T {cuts the shaper's share of the ENC} 820 -560 0 0 0.2 0.2 {}
T {Cf 0.47 pF, 2.1 mV/fC} 970 -400 0 0 0.2 0.2 {}

N 180 -210 500 -210 {lab=OUT}
N 500 -210 800 -210 {lab=OUT}
N 800 -210 950 -210 {lab=OUT}
N 950 -210 1300 -210 {lab=OUT}

C {devices/lab_pin.sym} -500 -200 0 1 {name=l18 sig_type=std_logic lab=FB}
N -600 -200 -500 -200 {lab=FB}

T {Wire loads} 750 -140 0 0 0.3 0.3 {}
L 4 750 -110 1250 -110 {}
C {devices/capa.sym} -300 -300 0 0 {name=CWI m=1 value=10f}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {wire load} -280 -290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -440 0 0 {name=CWX m=1 value=10f}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 180 -470 300 -470 {lab=X}
T {wire load} 320 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -180 0 0 {name=CWO m=1 value=10f}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {wire load} 520 -190 0 0 0.2 0.2 {}
T {The wire loads stay until the csa is drawn.} 750 -90 0 0 0.2 0.2 {}

T {Fold source reference} -300 380 0 0 0.3 0.3 {}
L 4 -300 410 430 410 {}
N -400 450 1600 450 {lab=VDD}
C {devices/lab_pin.sym} -400 450 0 0 {name=l22 sig_type=std_logic lab=VDD}
N -400 1250 1600 1250 {lab=VSS}
C {devices/lab_pin.sym} -400 1250 0 0 {name=l23 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 0 550 0 0 {name=RB W=0.69 L=22.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 0 450 0 520 {lab=VDD}
N 0 580 0 650 {lab=PBS}
C {devices/lab_wire.sym} 0 620 0 0 {name=w4 sig_type=std_logic lab=PBS}
T {11 k, 121 x RS, fold replica} 20 530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -20 680 0 0 {name=MPB L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 680 0 1 {name=l25 sig_type=std_logic lab=VDD}
N -40 680 -80 680 {lab=PD}
N -80 680 -80 760 {lab=PD}
N -80 760 0 760 {lab=PD}
N 0 710 0 950 {lab=PD}
C {devices/lab_wire.sym} 0 880 0 0 {name=w5 sig_type=std_logic lab=PD}
T {one finger of MF, 20 uA} 20 700 0 0 0.2 0.2 {}
T {PD 0.46 V} 20 730 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} -20 980 0 0 {name=MNF L=3 W=192 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 980 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 0 1010 0 1250 {lab=VSS}
T {2 x IB into the fold replica} 20 1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -300 980 0 0 {name=MNB L=3 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 980 0 1 {name=l27 sig_type=std_logic lab=VSS}
N -600 900 -100 900 {lab=IB}
N -280 900 -280 950 {lab=IB}
N -320 980 -360 980 {lab=IB}
N -360 980 -360 900 {lab=IB}
N -100 900 -100 980 {lab=IB}
N -100 980 -40 980 {lab=IB}
N -280 1010 -280 1250 {lab=VSS}
T {IB diode, 8 fingers of 12/3 um:} -380 1060 0 0 0.2 0.2 {}
T {low flicker, and a low vdsat for MNC} -380 1080 0 0 0.2 0.2 {}
T {IB 0.56 V} -380 870 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/res_high_po.sym} 200 850 0 0 {name=RPG W=0.69 L=282 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 850 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 0 820 200 820 {lab=PD}
N 200 880 200 920 {lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 650 0 0 {name=CPG model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N 350 450 350 620 {lab=VDD}
N 350 680 350 920 {lab=PG}
N 200 920 350 920 {lab=PG}
N 350 920 420 920 {lab=PG}
C {devices/lab_pin.sym} 420 920 0 1 {name=l29 sig_type=std_logic lab=PG}
T {133 k, with CPG and MF Cgs} 220 960 0 0 0.2 0.2 {}
T {9 pF, 130 kHz} 220 980 0 0 0.2 0.2 {}
T {3.2 pF to VDD} 370 700 0 0 0.2 0.2 {}
T {The PG filter also sets how fast the csa output settles after power-up, so it stays near 1.2 us.} -300 1150 0 0 0.2 0.2 {}

T {Cascode gate replica} 500 380 0 0 0.3 0.3 {}
L 4 500 410 980 410 {}

C {sky130_fd_pr/res_high_po.sym} 600 550 0 0 {name=RA W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 550 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 600 450 600 520 {lab=VDD}
N 600 580 600 650 {lab=XR}
C {devices/lab_wire.sym} 600 620 0 0 {name=w6 sig_type=std_logic lab=XR}
T {47 k at IB, XR = VDD - 0.47 V;} 620 510 0 0 0.2 0.2 {}
T {X follows XR, which leaves MF} 620 530 0 0 0.2 0.2 {}
T {50 mV over its vdsat with res low} 620 550 0 0 0.2 0.2 {}
T {XR 1.33 V} 620 600 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 580 680 0 0 {name=MPR L=0.25 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 680 0 1 {name=l31 sig_type=std_logic lab=XR}
N 560 680 520 680 {lab=CGD}
N 520 680 520 760 {lab=CGD}
N 520 760 600 760 {lab=CGD}
N 600 710 600 950 {lab=CGD}
C {devices/lab_wire.sym} 600 880 0 0 {name=w7 sig_type=std_logic lab=CGD}
T {MC replica at its density, own well} 620 700 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 580 980 0 0 {name=MNC L=3 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 980 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 980 0 0 {name=l33 sig_type=std_logic lab=IB}
N 600 1010 600 1250 {lab=VSS}
T {IB copy, MNB geometry; CG sits on} 620 1030 0 0 0.2 0.2 {}
T {its drain, 0.12 V at slow_cold} 620 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 750 850 0 0 {name=RCG W=0.69 L=212 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 730 850 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 600 820 750 820 {lab=CGD}
N 750 880 750 920 {lab=CG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 950 0 0 {name=CCG model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
N 750 920 850 920 {lab=CG}
N 850 920 920 920 {lab=CG}
N 850 980 850 1250 {lab=VSS}
C {devices/lab_pin.sym} 920 920 0 1 {name=l35 sig_type=std_logic lab=CG}
T {100 k, with CCG 0.22 MHz} 770 780 0 0 0.2 0.2 {}
T {7.2 pF holds CG against MC Cgd} 870 970 0 0 0.2 0.2 {}
T {and filters the IB noise reaching CG} 870 990 0 0 0.2 0.2 {}

T {Sink reference} 1050 380 0 0 0.3 0.3 {}
L 4 1050 410 1600 410 {}
T {MNL is degenerated, so its reference is degenerated alike and follows MPB.} 1050 1290 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 550 0 0 {name=RBL W=0.69 L=22.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1200 450 1200 520 {lab=VDD}
N 1200 580 1200 650 {lab=PBL}
C {devices/lab_wire.sym} 1200 620 0 0 {name=w8 sig_type=std_logic lab=PBL}
T {RB copy, 11 k} 1220 530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1180 680 0 0 {name=MPL L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 680 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 680 0 0 {name=l38 sig_type=std_logic lab=PD}
T {MPB copy, 20 uA} 1220 700 0 0 0.2 0.2 {}

N 1200 710 1200 950 {lab=NR}
C {devices/lab_wire.sym} 1200 780 0 0 {name=w9 sig_type=std_logic lab=NR}
T {NR and NG 0.94 V} 1220 760 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 1180 980 0 0 {name=MNR L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 980 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1160 980 1120 980 {lab=NR}
N 1120 980 1120 900 {lab=NR}
N 1120 900 1200 900 {lab=NR}
T {MNL fingers, 8 of its 96} 1220 1000 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 1070 0 0 {name=RR1 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 1070 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 1200 1010 1200 1040 {lab=NRS}
C {devices/lab_wire.sym} 1200 1030 0 0 {name=w10 sig_type=std_logic lab=NRS}
C {sky130_fd_pr/res_high_po.sym} 1200 1170 0 0 {name=RR2 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 1200 1100 1200 1140 {lab=NRM}
C {devices/lab_wire.sym} 1200 1120 0 0 {name=w11 sig_type=std_logic lab=NRM}
N 1200 1200 1200 1250 {lab=VSS}
T {two RD units in series,} 1220 1090 0 0 0.2 0.2 {}
T {12 x RD for the 1:12 mirror} 1220 1110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1350 850 0 0 {name=RNG W=0.69 L=212 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1330 850 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1200 820 1350 820 {lab=NR}
N 1350 880 1350 920 {lab=NG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 950 0 0 {name=CNG model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
N 1350 920 1450 920 {lab=NG}
N 1450 920 1520 920 {lab=NG}
N 1450 980 1450 1250 {lab=VSS}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l43 sig_type=std_logic lab=NG}
T {100 k, no DC current} 1370 780 0 0 0.2 0.2 {}
T {3.2 pF, with MNL Cgs} 1470 970 0 0 0.2 0.2 {}
T {near 0.3 MHz} 1470 990 0 0 0.2 0.2 {}
