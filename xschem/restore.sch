v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================} -300 -660 0 0 0.4 0.4 {}
T {restore.sch    baseline restore after an overload} -300 -620 0 0 0.4 0.4 {}
T {==================================================================} -300 -580 0 0 0.4 0.4 {}

T {flag latch} 0 -500 0 0 0.3 0.3 {}
L 4 0 -470 760 -470 {}
T {start and hold} 800 -500 0 0 0.3 0.3 {}
L 4 800 -470 2220 -470 {}
T {restore ramp} 2300 -500 0 0 0.3 0.3 {}
L 4 2300 -470 3340 -470 {}
T {reset output} 3380 -500 0 0 0.3 0.3 {}
L 4 3380 -470 3920 -470 {}

C {devices/ipin.sym} -300 300 0 0 {name=p1 lab=POR}
C {devices/ipin.sym} -300 340 0 0 {name=p2 lab=OVL}
C {devices/ipin.sym} -300 380 0 0 {name=p3 lab=DISC}
C {devices/ipin.sym} -300 420 0 0 {name=p4 lab=RUN}
C {devices/ipin.sym} -300 460 0 0 {name=p9 lab=CLAMP}
C {devices/ipin.sym} -300 500 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} -300 540 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 580 0 1 {name=p7 lab=VSS}
C {devices/opin.sym} 3900 300 0 0 {name=p8 lab=RESET}
T {IB 1.8 uA in, OVL from the shaper, DISC, RUN and CLAMP from wilk_ctrl} -280 640 0 0 0.2 0.2 {}
T {POR holds the hold latch clear, so RESET follows POR exactly through power-up.} -280 680 0 0 0.2 0.2 {}

T {inputs and idle clear} -1700 -500 0 0 0.3 0.3 {}
L 4 -1700 -470 -420 -470 {}
T {DISC_LOCAL = DISC through two inverters} -1700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -100 0 0 {name=MDBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 -130 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1580 -100 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1620 -100 0 0 {name=l201 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} -1580 -70 0 1 {name=l202 sig_type=std_logic lab=DISC_B}
C {sky130_fd_pr/nfet_01v8.sym} -1600 150 0 0 {name=MDBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 120 0 1 {name=l203 sig_type=std_logic lab=DISC_B}
C {devices/lab_pin.sym} -1620 150 0 0 {name=l204 sig_type=std_logic lab=DISC}
C {devices/lab_pin.sym} -1580 150 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1580 180 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -100 0 0 {name=MDLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -130 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1400 -100 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1440 -100 0 0 {name=l209 sig_type=std_logic lab=DISC_B}
C {devices/lab_pin.sym} -1400 -70 0 1 {name=l210 sig_type=std_logic lab=DISC_LOCAL}
C {sky130_fd_pr/nfet_01v8.sym} -1420 150 0 0 {name=MDLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1400 120 0 1 {name=l211 sig_type=std_logic lab=DISC_LOCAL}
C {devices/lab_pin.sym} -1440 150 0 0 {name=l212 sig_type=std_logic lab=DISC_B}
C {devices/lab_pin.sym} -1400 150 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1400 180 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {minimum inverters, so DISC carries
about 2 fF more than before} -1700 230 0 0 0.2 0.2 {}
T {CLAMP_B = not CLAMP} -1300 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -100 0 0 {name=MCBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -130 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 -100 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1220 -100 0 0 {name=l177 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} -1180 -70 0 1 {name=l178 sig_type=std_logic lab=CLAMP_B}
C {sky130_fd_pr/nfet_01v8.sym} -1200 150 0 0 {name=MCBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 120 0 1 {name=l179 sig_type=std_logic lab=CLAMP_B}
C {devices/lab_pin.sym} -1220 150 0 0 {name=l180 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} -1180 150 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 180 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {minimum inverter} -1280 230 0 0 0.2 0.2 {}

T {IDLE = nor(CLAMP_B, DISC_LOCAL)} -1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -200 0 0 {name=MIDP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -230 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -880 -200 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -200 0 0 {name=l185 sig_type=std_logic lab=CLAMP_B}
C {devices/lab_pin.sym} -880 -170 0 1 {name=l186 sig_type=std_logic lab=IDLE_S}
C {sky130_fd_pr/pfet_01v8.sym} -900 -100 0 0 {name=MIDP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 1 {name=l187 sig_type=std_logic lab=IDLE_S}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l189 sig_type=std_logic lab=DISC_LOCAL}
C {devices/lab_pin.sym} -880 -70 0 1 {name=l190 sig_type=std_logic lab=IDLE}
C {sky130_fd_pr/nfet_01v8.sym} -900 150 0 0 {name=MIDN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 120 0 1 {name=l191 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} -920 150 0 0 {name=l192 sig_type=std_logic lab=CLAMP_B}
C {devices/lab_pin.sym} -880 150 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -880 180 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -780 150 0 0 {name=MIDN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 120 0 1 {name=l195 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} -800 150 0 0 {name=l196 sig_type=std_logic lab=DISC_LOCAL}
C {devices/lab_pin.sym} -760 150 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 180 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {nor2 stacks 2x width} -1000 230 0 0 0.2 0.2 {}
T {The flag clears while the channel is idle, so a flag that no restore took up
does not wait for the next hit, and the operating point finds the flag low.} -1300 300 0 0 0.2 0.2 {}

T {FLAG = nor(IDLE, END, FLAG_B)} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MFLP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 sig_type=std_logic lab=FLAG_S1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MFLP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l5 sig_type=std_logic lab=FLAG_S1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l7 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l8 sig_type=std_logic lab=FLAG_S2}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MFLP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l9 sig_type=std_logic lab=FLAG_S2}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l11 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l12 sig_type=std_logic lab=FLAG}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MFLN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l13 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 80 150 0 0 {name=l14 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 120 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 150 0 0 {name=MFLN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 1 {name=l17 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 200 150 0 0 {name=l18 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 240 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 150 0 0 {name=MFLN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=l21 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 320 150 0 0 {name=l22 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 360 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {nor3 stacks 3x width} 0 230 0 0 0.2 0.2 {}
T {FLAG low idle} 140 -60 0 0 0.2 0.2 {layer=8}

T {FLAG_B = nor(OVL, FLAG)} 400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MFBP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l27 sig_type=std_logic lab=OVL}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l28 sig_type=std_logic lab=FLAG_B_S}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MFBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l29 sig_type=std_logic lab=FLAG_B_S}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l31 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l32 sig_type=std_logic lab=FLAG_B}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MFBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l33 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 480 150 0 0 {name=l34 sig_type=std_logic lab=OVL}
C {devices/lab_pin.sym} 520 150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 150 0 0 {name=MFBN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 120 0 1 {name=l37 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 600 150 0 0 {name=l38 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 640 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 180 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {nor2 stacks 2x width} 400 230 0 0 0.2 0.2 {}

T {RUN_B = not RUN} 800 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MRBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l43 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l44 sig_type=std_logic lab=RUN_B}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MRBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l45 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 880 150 0 0 {name=l46 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 920 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 180 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum inverter} 820 230 0 0 0.2 0.2 {}

T {START = nor(FLAG_B, RUN_B, DISC_LOCAL)} 1100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MSTP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l52 sig_type=std_logic lab=START_S1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MSTP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l53 sig_type=std_logic lab=START_S1}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l55 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l56 sig_type=std_logic lab=START_S2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MSTP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l57 sig_type=std_logic lab=START_S2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l59 sig_type=std_logic lab=DISC_LOCAL}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l60 sig_type=std_logic lab=START}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MSTN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l61 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l62 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 150 0 0 {name=MSTN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l65 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l66 sig_type=std_logic lab=RUN_B}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 150 0 0 {name=MSTN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l69 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l70 sig_type=std_logic lab=DISC_LOCAL}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {nor3 stacks 3x width} 1100 230 0 0 0.2 0.2 {}
T {The start waits for RUN, because OUTA passes VOVL before DISC rises
and the window opens.} 800 300 0 0 0.2 0.2 {}

T {ACTIVE = nor(POR, FLAG_B, ACTIVE_B)} 1500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MACP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l75 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l76 sig_type=std_logic lab=ACTIVE_S1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MACP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l77 sig_type=std_logic lab=ACTIVE_S1}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l79 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l80 sig_type=std_logic lab=ACTIVE_S2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MACP3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l81 sig_type=std_logic lab=ACTIVE_S2}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l83 sig_type=std_logic lab=ACTIVE_B}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l84 sig_type=std_logic lab=ACTIVE}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MACN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l85 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l86 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 150 0 0 {name=MACN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 120 0 1 {name=l89 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l90 sig_type=std_logic lab=FLAG_B}
C {devices/lab_pin.sym} 1740 150 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 150 0 0 {name=MACN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 120 0 1 {name=l93 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l94 sig_type=std_logic lab=ACTIVE_B}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {nor3 stacks 3x width} 1500 230 0 0 0.2 0.2 {}

T {ACTIVE_B = nor(START, ACTIVE)} 1900 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MABP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l99 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l100 sig_type=std_logic lab=ACTIVE_B_S}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MABP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l101 sig_type=std_logic lab=ACTIVE_B_S}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l103 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l104 sig_type=std_logic lab=ACTIVE_B}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MABN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l105 sig_type=std_logic lab=ACTIVE_B}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l106 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 150 0 0 {name=MABN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 120 0 1 {name=l109 sig_type=std_logic lab=ACTIVE_B}
C {devices/lab_pin.sym} 2100 150 0 0 {name=l110 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 2140 150 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 180 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {nor2 stacks 2x width} 1900 230 0 0 0.2 0.2 {}
T {The hold latch clears from FLAG_B, so END can fall only after the flag has cleared,
and a flagged hit runs one restore even if DISC or RUN moves during it.} 1500 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l113 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l114 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {IB diode 1.8 uA} 2320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 150 0 0 {name=MRC L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 120 0 1 {name=l117 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2540 150 0 0 {name=l118 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2580 150 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 180 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {ramp sink, copy of MB} 2480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -100 0 0 {name=MPRE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -130 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -100 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -100 0 0 {name=l123 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 2580 -70 0 1 {name=l124 sig_type=std_logic lab=RAMP}
T {holds RAMP at VDD while idle} 2480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 150 0 0 {name=CRAMP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 120 0 1 {name=l125 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2700 180 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {0.57 pF, VDD to the inverter
threshold in 300 ns} 2640 230 0 0 0.2 0.2 {}
T {RAMP at VDD idle, 3.2 mV/ns down} 2600 -40 0 0 0.2 0.2 {layer=8}

T {TIMEOUT = not RAMP, END two stages on} 2750 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -100 0 0 {name=MT1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -130 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2870 -100 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2830 -100 0 0 {name=l129 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2870 -70 0 1 {name=l130 sig_type=std_logic lab=TIMEOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2850 150 0 0 {name=MT1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 120 0 1 {name=l131 sig_type=std_logic lab=TIMEOUT}
C {devices/lab_pin.sym} 2830 150 0 0 {name=l132 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2870 150 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2870 180 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -100 0 0 {name=MT2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 -130 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3070 -100 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3030 -100 0 0 {name=l137 sig_type=std_logic lab=TIMEOUT}
C {devices/lab_pin.sym} 3070 -70 0 1 {name=l138 sig_type=std_logic lab=TIMEOUT_B}
C {sky130_fd_pr/nfet_01v8.sym} 3050 150 0 0 {name=MT2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3070 120 0 1 {name=l139 sig_type=std_logic lab=TIMEOUT_B}
C {devices/lab_pin.sym} 3030 150 0 0 {name=l140 sig_type=std_logic lab=TIMEOUT}
C {devices/lab_pin.sym} 3070 150 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3070 180 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -100 0 0 {name=MT3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -130 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3270 -100 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3230 -100 0 0 {name=l145 sig_type=std_logic lab=TIMEOUT_B}
C {devices/lab_pin.sym} 3270 -70 0 1 {name=l146 sig_type=std_logic lab=END}
C {sky130_fd_pr/nfet_01v8.sym} 3250 150 0 0 {name=MT3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 120 0 1 {name=l147 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 3230 150 0 0 {name=l148 sig_type=std_logic lab=TIMEOUT_B}
C {devices/lab_pin.sym} 3270 150 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3270 180 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {three minimum inverters, the last two
square the slow edge from RAMP} 2750 230 0 0 0.2 0.2 {}

T {RESET_B = nor(POR, ACTIVE)} 3350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -200 0 0 {name=MRSP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 -230 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3470 -200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3430 -200 0 0 {name=l153 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3470 -170 0 1 {name=l154 sig_type=std_logic lab=RESET_B_S}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -100 0 0 {name=MRSP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 -130 0 1 {name=l155 sig_type=std_logic lab=RESET_B_S}
C {devices/lab_pin.sym} 3470 -100 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3430 -100 0 0 {name=l157 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 3470 -70 0 1 {name=l158 sig_type=std_logic lab=RESET_B}
C {sky130_fd_pr/nfet_01v8.sym} 3450 150 0 0 {name=MRSN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 120 0 1 {name=l159 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 3430 150 0 0 {name=l160 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3470 150 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3470 180 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3570 150 0 0 {name=MRSN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3590 120 0 1 {name=l163 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 3550 150 0 0 {name=l164 sig_type=std_logic lab=ACTIVE}
C {devices/lab_pin.sym} 3590 150 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3590 180 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {nor2 stacks 2x width} 3350 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3750 -100 0 0 {name=MOUTP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 -130 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3770 -100 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3730 -100 0 0 {name=l169 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 3770 -70 0 1 {name=l170 sig_type=std_logic lab=RESET}
C {sky130_fd_pr/nfet_01v8.sym} 3750 150 0 0 {name=MOUTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 120 0 1 {name=l171 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 3730 150 0 0 {name=l172 sig_type=std_logic lab=RESET_B}
C {devices/lab_pin.sym} 3770 150 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3770 180 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {driver as the POR driver in bias} 3680 230 0 0 0.2 0.2 {}
