v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -1160 0 0 0.3 0.3 {}
T {csa.sch    charge preamplifier, NMOS input folded cascode} 0 -1130 0 0 0.3 0.3 {}
T {============================================================} 0 -1100 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1100 -1000 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1300 -1000 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=IB}
C {devices/opin.sym} 2500 -400 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=FB}
T {loop break: the channel ties FB to IN} -200 -270 0 0 0.2 0.2 {}
T {Bias and cascode replica} 0 -900 0 0 0.3 0.3 {}
L 4 0 -870 900 -870 {}
T {Amplifier} 1000 -900 0 0 0.3 0.3 {}
L 4 1000 -870 1800 -870 {}
T {Feedback} 1950 -900 0 0 0.3 0.3 {}
L 4 1950 -870 2350 -870 {}
C {sky130_fd_pr/res_high_po.sym} 100 -700 0 0 {name=RB W=0.69 L=22.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -670 0 1 {name=l2 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {100 x RS, 11 k, fold replica} 120 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MPB L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l4 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l5 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {one finger of MF, 20 uA} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=CPG model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l9 sig_type=std_logic lab=PG}
T {3.2 pF, with MF Cgs the PG filter cap} 320 -460 0 0 0.2 0.2 {}
T {PD and PG 0.46 V} 20 -440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNF L=3 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l11 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {2 x IB into the fold replica} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNB L=3 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {IB diode, 12 x 3 um fingers, vdsat 0.1 V} 40 50 0 0 0.2 0.2 {}
T {large area for low flicker in the fold reference} 40 70 0 0 0.2 0.2 {}
T {Bias noise filters} 0 150 0 0 0.3 0.3 {}
L 4 0 180 900 180 {}
T {Mirror noise from IB is gained 100 to 300 times into X and OUT, where the shaper passes it flat above 50 kHz.} 0 200 0 0 0.2 0.2 {}
T {Each mirror gate sits behind an RC near that corner. No DC current flows in the resistors.} 0 220 0 0 0.2 0.2 {}
T {The RC at PG also sets how fast the output level settles after power-up, so keep it near 1.2 us.} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 350 0 0 {name=RPG W=0.69 L=282 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 320 0 1 {name=l58 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 100 380 0 1 {name=l59 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 80 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {133 k, with CPG and MF Cgs 9 pF, 130 kHz} 120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 350 350 0 0 {name=RCG W=0.69 L=212 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 320 0 1 {name=l61 sig_type=std_logic lab=CGD}
C {devices/lab_pin.sym} 350 380 0 1 {name=l62 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 330 350 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {100 k, with CCG 0.4 MHz} 370 420 0 0 0.2 0.2 {}
T {short tail after MC Cgd kicks CG} 370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=RNG W=0.69 L=212 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 320 0 1 {name=l64 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 600 380 0 1 {name=l65 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 580 350 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {100 k, sink path 20 times weaker than fold} 620 420 0 0 0.2 0.2 {}
T {no DC current: NG sits on NR} 620 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 350 0 0 {name=CNG model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 1 {name=l67 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 800 380 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {3.2 pF, with MNL Cgs 0.4 MHz} 760 480 0 0 0.2 0.2 {}
T {Sink reference} 0 560 0 0 0.3 0.3 {}
L 4 0 590 900 590 {}
T {MNL is degenerated, so its reference is degenerated alike and follows MPB.} 0 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=RBL W=0.69 L=22.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 670 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 730 0 1 {name=l79 sig_type=std_logic lab=PBL}
C {devices/lab_pin.sym} 80 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {RB copy, 11 k} 120 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 850 0 0 {name=MPL L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 820 0 1 {name=l81 sig_type=std_logic lab=PBL}
C {devices/lab_pin.sym} 80 850 0 0 {name=l82 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 880 0 1 {name=l83 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 120 850 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MPB copy, 20 uA} 140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MNR L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 1 {name=l85 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 380 850 0 0 {name=l86 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 420 880 0 1 {name=l87 sig_type=std_logic lab=NRS}
C {devices/lab_pin.sym} 420 850 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MNL fingers, 4 of its 24} 440 890 0 0 0.2 0.2 {}
T {NRS 0.25 V} 440 910 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=RR1 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l89 sig_type=std_logic lab=NRS}
C {devices/lab_pin.sym} 700 830 0 1 {name=l90 sig_type=std_logic lab=NRM}
C {devices/lab_pin.sym} 680 800 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 950 0 0 {name=RR2 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 920 0 1 {name=l92 sig_type=std_logic lab=NRM}
C {devices/lab_pin.sym} 700 980 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 950 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {two RD units in series, same drop as RD} 720 1000 0 0 0.2 0.2 {}
T {NR and NG 0.97 V} 620 290 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=RA W=0.69 L=87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -670 0 1 {name=l19 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {41 k at IB, X = VDD - 0.41 V} 620 -710 0 0 0.2 0.2 {}
T {tracks the RS drop, so MF keeps its margin} 620 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPR L=0.25 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l21 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=CGD}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l23 sig_type=std_logic lab=CGD}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 sig_type=std_logic lab=XR}
T {MC replica, same density, own well} 640 -460 0 0 0.2 0.2 {}
T {XR 1.39 V} 520 -560 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CCG model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l25 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {3.2 pF, holds CG against MC Cgs} 760 -250 0 0 0.2 0.2 {}
T {CGD and CG 0.52 V} 520 -420 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNC L=3 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l27 sig_type=std_logic lab=CGD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l28 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {IB copy, MNB fingers, low vdsat for a low CG} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -700 0 0 {name=RS1 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l32 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -700 0 0 {name=RS2 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -730 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -670 0 1 {name=l35 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {RS 96 ohm in two, RB / 115, drop 0.21 V} 1120 -780 0 0 0.2 0.2 {}
T {SRC 1.59 V} 1320 -650 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MF L=0.5 W=2300 nf=115 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l37 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l38 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {fold source 2.19 mA, 115 x MPB} 1140 -460 0 0 0.2 0.2 {}
T {X 1.39 V (1.15 V at slow_cold)} 1140 -440 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MC L=0.25 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l42 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l44 sig_type=std_logic lab=X}
T {cascode 0.13 mA, MPR density, own well} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M1 L=0.15 W=1920 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l46 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {input 43 mS at 2.07 mA, weak inversion} 1040 -150 0 0 0.2 0.2 {}
T {L 0.15: least thermal noise per mA in this kit} 1040 -130 0 0 0.2 0.2 {}
T {IN 0.59 V} 980 -230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MNL L=1 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l50 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l51 sig_type=std_logic lab=NLS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {output sink 6 x MNR, 0.115 mA, twice the decay slew} 1540 -50 0 0 0.2 0.2 {}
T {NLS 0.25 V} 1560 -30 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RD1 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l69 sig_type=std_logic lab=NLS}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1650 100 0 0 {name=RD2 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 70 0 1 {name=l72 sig_type=std_logic lab=NLS}
C {devices/lab_pin.sym} 1650 130 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=RD3 W=1.41 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l75 sig_type=std_logic lab=NLS}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {RD 3 units of 6.4 k in parallel, 2.1 k} 1500 170 0 0 0.2 0.2 {}
T {gm R near 4 takes the sink out of the noise} 1500 190 0 0 0.2 0.2 {}
T {OUT 0.65 V idle} 1560 -160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RF W=1.41 L=37.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l54 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {Rf 9 k, Rf Cf 4.5 ns} 1960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -400 0 0 {name=CF model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l56 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l57 sig_type=std_logic lab=FB}
T {Cf 0.5 pF, 2 mV/fC} 2160 -330 0 0 0.2 0.2 {}
T {Wire loads} 1950 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 2000 0 0 0 {name=CWX m=1 value=10f}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l95 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {wire load} 1960 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 0 0 0 {name=CWO m=1 value=10f}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {wire load} 2110 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 0 0 0 {name=CWI m=1 value=10f}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l99 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {wire load} 2260 50 0 0 0.2 0.2 {}
