v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 0 0 0 0.3 0.3 {}
T {wilkinson.sch    V-I converter, integrating capacitor and rundown} 0 30 0 0 0.3 0.3 {}
T {============================================================} 0 60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 300 0 0 {name=p1 lab=SH}
C {devices/ipin.sym} -400 340 0 0 {name=p2 lab=VBL}
C {devices/ipin.sym} -400 380 0 0 {name=p3 lab=INTEG}
C {devices/ipin.sym} -400 420 0 0 {name=p4 lab=RUN}
C {devices/ipin.sym} -400 460 0 0 {name=p5 lab=CLAMP}
C {devices/ipin.sym} -400 500 0 0 {name=p6 lab=VCL}
C {devices/opin.sym} 2700 300 0 0 {name=p7 lab=CW}
C {devices/ipin.sym} -400 540 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} 0 150 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 120 150 0 0 {name=p10 lab=VSS}
C {devices/iopin.sym} 2700 340 0 0 {name=p11 lab=X}
C {devices/ipin.sym} -400 580 0 0 {name=p12 lab=XS}
T {loop break: the channel ties XS to X} -400 610 0 0 0.2 0.2 {}
T {SH 1.00 V idle, 0.56 V at 200 fC; VBL 1.00 V; VCL 0.40 V} -400 580 0 0 0.2 0.2 {}
T {idle supply 54 uA including IB} -400 610 0 0 0.2 0.2 {}

T {---- bias and rundown mirror, 1 uA units ------------------------------------------} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode unit 1 of 10, IB 0.67 V} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MB2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 260 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {diode unit 2} 270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MB3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 460 400 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 500 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {diode unit 3} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MB4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 700 400 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {diode unit 4} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MB5 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l17 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 980 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {diode unit 5} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MB6 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {diode unit 6} 1230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MB7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l25 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l26 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {diode unit 7} 1470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MB8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l29 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {diode unit 8} 1710 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MB9 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l33 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l34 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {diode unit 9} 1950 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=MB10 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 370 0 1 {name=l37 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {diode unit 10} 2190 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MRD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l41 sig_type=std_logic lab=RUNDOWN}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {rundown 1 uA, one unit at the centre of the ten} 2430 440 0 0 0.2 0.2 {}

T {---- V-I loop amplifier ------------------------------------------------------------} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MT1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l45 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l46 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {tail 5 uA, TAIL1 0.30 V} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 0 {name=MT2 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 670 0 1 {name=l49 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 220 700 0 0 {name=l50 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 260 730 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {tail 5 uA, TAIL2 0.30 V} 270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 700 0 0 {name=RS W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 670 0 1 {name=l53 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} 480 730 0 1 {name=l54 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 460 700 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {52 kOhm degeneration, 2.3 times the old Gm for less noise} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=MIN1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l56 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 700 700 0 0 {name=l57 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 740 730 0 1 {name=l58 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} 740 700 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {input on VBL, W 8 for gm and tail headroom} 750 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 700 0 0 {name=MIN2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l60 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 940 700 0 0 {name=l61 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 980 730 0 1 {name=l62 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 980 700 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {input on X} 990 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=ML1 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l65 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l66 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {diode load, LOAD1 0.64 V} 1230 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=ML2 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l69 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l70 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {diode load, LOAD2 0.64 V} 1470 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 700 0 0 {name=ML3 W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l73 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l74 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1700 700 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {mirror 1:2 for slew into PG} 1710 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 700 0 0 {name=ML4 W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l77 sig_type=std_logic lab=LOAD2}
C {devices/lab_pin.sym} 1940 730 0 1 {name=l78 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1940 700 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {output pull-up, 10 uA} 1950 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 700 0 0 {name=MN3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l80 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l81 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {mirror diode, MIRROR 0.76 V} 2190 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MN4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l84 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l85 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {output pull-down, L 2 for gain} 2430 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 700 0 0 {name=RZ W=1.41 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 670 0 1 {name=l172 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2640 730 0 1 {name=l173 sig_type=std_logic lab=PGZ}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {4 kOhm lead zero, peak margin 62 to 79 deg} 2660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 700 0 0 {name=CPG model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 670 0 1 {name=l175 sig_type=std_logic lab=PGZ}
C {devices/lab_pin.sym} 2880 730 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {0.45 pF to VDD, halves the loop noise, slew limits more} 2900 740 0 0 0.2 0.2 {}

T {---- pass device, copy and R_W ------------------------------------------------------} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RDP W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l89 sig_type=std_logic lab=PASS_SRC}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {4.8 kOhm, flattens pass gm, PASS_SRC 1.78 V} 20 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1000 0 0 {name=RDC W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 970 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l92 sig_type=std_logic lab=COPY_SRC}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {matches RDP} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1000 0 0 {name=MPASS W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l94 sig_type=std_logic lab=PASS_SRC}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l95 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l96 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {pass, 4 to 40 uA, PG 0.71 V idle, X 1.00 V} 510 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MCOPY W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l98 sig_type=std_logic lab=COPY_SRC}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l99 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l100 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {copy, beside MPASS} 750 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1000 0 0 {name=RW W=1.41 L=101 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 970 0 1 {name=l102 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l103 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {R_W 23.9 kOhm, set for 1.5 ns/fC from the tt linearity run} 980 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MSX W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l105 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l106 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {standing 4 uA, ten times the undershoot} 1230 1040 0 0 0.2 0.2 {}

T {---- window steering and standing-current sink -------------------------------------} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MSI W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l113 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l114 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l115 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {to C_W; cascodes COPY at 0.88 V} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MSD W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l117 sig_type=std_logic lab=COPY}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l118 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l119 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {to the dummy, matches MSI} 270 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=MDD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l121 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l122 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {dummy load, DUMMY 0.7 V near the C_W range} 510 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MSK W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l125 sig_type=std_logic lab=STANDING}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l126 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {standing sink, matches MSX} 750 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MKI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l129 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l130 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l131 sig_type=std_logic lab=STANDING}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {sink on C_W with the copy} 990 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MKP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l134 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l135 sig_type=std_logic lab=STANDING}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {parks the sink near 1 V outside the window} 1230 1340 0 0 0.2 0.2 {}

T {---- rundown switch, C_W and clamp -----------------------------------------------------} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MRI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l139 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l140 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l141 sig_type=std_logic lab=RUNDOWN}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {rundown on C_W} 30 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1600 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l144 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 260 1630 0 1 {name=l145 sig_type=std_logic lab=RUNDOWN}
C {devices/lab_pin.sym} 260 1600 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {keeps the sink on when idle} 270 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1600 0 0 {name=CINT model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l147 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {C_W 1.00 pF at tt, top plate on CW} 500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MCL W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l149 sig_type=std_logic lab=CW}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l150 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l151 sig_type=std_logic lab=VCL}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {clamp to VCL, 1.4 V gate drive at 0.4 V} 750 1640 0 0 0.2 0.2 {}

T {---- control inverters ----------------------------------------------------------------} 0 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l156 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l157 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {minimum inverter} 30 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1900 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1870 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l161 sig_type=std_logic lab=INTEG}
C {devices/lab_pin.sym} 260 1930 0 1 {name=l162 sig_type=std_logic lab=INTEG_B}
C {devices/lab_pin.sym} 260 1900 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {minimum inverter} 270 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1900 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1870 0 1 {name=l164 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l165 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 500 1930 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1900 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {minimum inverter} 510 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1900 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l169 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l170 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {minimum inverter} 750 1940 0 0 0.2 0.2 {}
