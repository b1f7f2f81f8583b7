v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inject.sch  charge injection step driver} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 0 -250 0 0 {name=p1 lab=TEST_EN}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=STROBE}
C {ipin.sym} 0 -190 0 0 {name=p3 lab=INJ_HI}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=INJ_LO}
C {iopin.sym} 0 -130 0 0 {name=p5 lab=IN}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=lMNA20-30 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 180 100 0 0 {name=lMNA-200 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 220 130 0 0 {name=lMNA2030 sig_type=std_logic lab=NMID}
C {lab_pin.sym} 220 100 0 0 {name=lMNA200 sig_type=std_logic lab=VSS}
T {nand pull-down, minimum} 240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=lMNB20-30 sig_type=std_logic lab=NMID}
C {lab_pin.sym} 180 200 0 0 {name=lMNB-200 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 220 230 0 0 {name=lMNB2030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=lMNB200 sig_type=std_logic lab=VSS}
T {nand pull-down, minimum} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPA
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=lMPA2030 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 380 100 0 0 {name=lMPA-200 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 420 70 0 0 {name=lMPA20-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=lMPA200 sig_type=std_logic lab=VDD}
T {nand pull-up, minimum} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 0 {name=lMPB2030 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 380 200 0 0 {name=lMPB-200 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 420 170 0 0 {name=lMPB20-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=lMPB200 sig_type=std_logic lab=VDD}
T {nand pull-up, minimum} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNI
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=lMNI20-30 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 580 100 0 0 {name=lMNI-200 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 620 130 0 0 {name=lMNI2030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=lMNI200 sig_type=std_logic lab=VSS}
T {inverter, minimum} 640 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPI
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=lMPI2030 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 580 200 0 0 {name=lMPI-200 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 620 170 0 0 {name=lMPI20-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=lMPI200 sig_type=std_logic lab=VDD}
T {inverter, minimum} 640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MND
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 0 {name=lMND20-30 sig_type=std_logic lab=INJ_TOP}
C {lab_pin.sym} 780 100 0 0 {name=lMND-200 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 820 130 0 0 {name=lMND2030 sig_type=std_logic lab=INJ_LO}
C {lab_pin.sym} 820 100 0 0 {name=lMND200 sig_type=std_logic lab=VSS}
T {driver to INJ_LO, fast step into 100 fF} 840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPD
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 0 {name=lMPD2030 sig_type=std_logic lab=INJ_TOP}
C {lab_pin.sym} 780 200 0 0 {name=lMPD-200 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 820 170 0 0 {name=lMPD20-30 sig_type=std_logic lab=INJ_HI}
C {lab_pin.sym} 820 200 0 0 {name=lMPD200 sig_type=std_logic lab=VDD}
T {driver to INJ_HI, fast step into 100 fF} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=XC1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=lc0 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1000 130 0 0 {name=lc1 sig_type=std_logic lab=INJ_TOP}
T {c_inj 100 fF, 50 um2 at 2 fF/um2, top plate on IN} 1040 120 0 0 0.2 0.2 {}
