v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -500 -620 0 0 0.3 0.3 {}
T {thr_bus.sch    threshold bus with isolated channel taps} -500 -590 0 0 0.3 0.3 {}
T {============================================================} -500 -560 0 0 0.3 0.3 {}

T {bus} -500 -440 0 0 0.3 0.3 {}
L 4 -500 -410 -60 -410 {}
T {channel taps} 0 -440 0 0 0.3 0.3 {}
L 4 0 -410 1900 -410 {}

C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=BUS}
C {devices/iopin.sym} -500 200 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 2000 -300 0 0 {name=p3 lab=THR0}
C {devices/opin.sym} 2000 -260 0 0 {name=p4 lab=THR1}
C {devices/opin.sym} 2000 -220 0 0 {name=p5 lab=THR2}
C {devices/opin.sym} 2000 -180 0 0 {name=p6 lab=THR3}
C {devices/opin.sym} 2000 -140 0 0 {name=p7 lab=THR4}
C {devices/opin.sym} 2000 -100 0 0 {name=p8 lab=THR5}
C {devices/opin.sym} 2000 -60 0 0 {name=p9 lab=THR6}
C {devices/opin.sym} 2000 -20 0 0 {name=p10 lab=THR7}
T {BUS from the DAC, THR0 to THR7 to the discriminators} -480 -300 0 0 0.2 0.2 {}
N -500 -200 1860 -200 {lab=BUS}
T {BUS 0.978 V at code 37, tt} -480 -230 0 0 0.2 0.2 {layer=8}

C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -140 0 0 {name=CBUS1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -110 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -360 -200 -360 -170 {lab=BUS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -140 0 0 {name=CBUS2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -260 -110 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -260 -200 -260 -170 {lab=BUS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -140 0 0 {name=CBUS3 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -160 -200 -160 -170 {lab=BUS}
T {C_BUS 5.0 pF in three 28.7 um squares,
since the kit's generator stops at 30 um} -480 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 100 -140 0 0 {name=RISO0 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 100 -200 100 -170 {lab=BUS}
N 100 -110 100 0 {lab=THR0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=CLOC0A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 60 0 0 {name=CLOC0B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 90 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 100 0 100 30 {lab=THR0}
N 100 0 180 0 {lab=THR0}
N 180 0 180 30 {lab=THR0}
C {devices/lab_pin.sym} 180 0 0 1 {name=l13 sig_type=std_logic lab=THR0}
T {R_ISO 100 kOhm,
0.69 x 211 um} 110 -180 0 0 0.2 0.2 {}
T {C_LOC 2.0 pF in two
22.2 um squares, 200 ns
with R_ISO} 40 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 320 -140 0 0 {name=RISO1 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 320 -200 320 -170 {lab=BUS}
N 320 -110 320 0 {lab=THR1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 60 0 0 {name=CLOC1A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=CLOC1B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 320 0 320 30 {lab=THR1}
N 320 0 400 0 {lab=THR1}
N 400 0 400 30 {lab=THR1}
C {devices/lab_pin.sym} 400 0 0 1 {name=l23 sig_type=std_logic lab=THR1}
T {channel 1} 320 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 540 -140 0 0 {name=RISO2 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 540 -200 540 -170 {lab=BUS}
N 540 -110 540 0 {lab=THR2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 60 0 0 {name=CLOC2A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=CLOC2B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 540 0 540 30 {lab=THR2}
N 540 0 620 0 {lab=THR2}
N 620 0 620 30 {lab=THR2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l33 sig_type=std_logic lab=THR2}
T {channel 2} 540 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 760 -140 0 0 {name=RISO3 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 760 -200 760 -170 {lab=BUS}
N 760 -110 760 0 {lab=THR3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 60 0 0 {name=CLOC3A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 90 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 60 0 0 {name=CLOC3B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 90 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 760 0 760 30 {lab=THR3}
N 760 0 840 0 {lab=THR3}
N 840 0 840 30 {lab=THR3}
C {devices/lab_pin.sym} 840 0 0 1 {name=l43 sig_type=std_logic lab=THR3}
T {channel 3} 760 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 980 -140 0 0 {name=RISO4 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 980 -200 980 -170 {lab=BUS}
N 980 -110 980 0 {lab=THR4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 60 0 0 {name=CLOC4A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 60 0 0 {name=CLOC4B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 980 0 980 30 {lab=THR4}
N 980 0 1060 0 {lab=THR4}
N 1060 0 1060 30 {lab=THR4}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l53 sig_type=std_logic lab=THR4}
T {channel 4} 980 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -140 0 0 {name=RISO5 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 1200 -200 1200 -170 {lab=BUS}
N 1200 -110 1200 0 {lab=THR5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=CLOC5A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 60 0 0 {name=CLOC5B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 90 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1200 0 1200 30 {lab=THR5}
N 1200 0 1280 0 {lab=THR5}
N 1280 0 1280 30 {lab=THR5}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l63 sig_type=std_logic lab=THR5}
T {channel 5} 1200 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1420 -140 0 0 {name=RISO6 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -140 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 1420 -200 1420 -170 {lab=BUS}
N 1420 -110 1420 0 {lab=THR6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 60 0 0 {name=CLOC6A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 60 0 0 {name=CLOC6B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1420 0 1420 30 {lab=THR6}
N 1420 0 1500 0 {lab=THR6}
N 1500 0 1500 30 {lab=THR6}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l73 sig_type=std_logic lab=THR6}
T {channel 6} 1420 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1640 -140 0 0 {name=RISO7 W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 1640 -200 1640 -170 {lab=BUS}
N 1640 -110 1640 0 {lab=THR7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 60 0 0 {name=CLOC7A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 60 0 0 {name=CLOC7B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 1640 0 1640 30 {lab=THR7}
N 1640 0 1720 0 {lab=THR7}
N 1720 0 1720 30 {lab=THR7}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l83 sig_type=std_logic lab=THR7}
T {channel 7} 1640 130 0 0 0.2 0.2 {}

T {Every capacitor and resistor body returns to VSS, which is VSSR beside the DAC in the octal,
so no channel's ground current flows through the bus.} 40 280 0 0 0.2 0.2 {}
