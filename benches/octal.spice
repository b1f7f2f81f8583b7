* ============================================================================
* octal.spice       bench frame of the octal with its package
* ============================================================================

* ----------------------------------------------------------------------------
* package pin
* ----------------------------------------------------------------------------

.subckt package BOARD CHIP
rpin     BOARD wire 0.1
lpin     wire  CHIP 1n
.ends package

* ----------------------------------------------------------------------------
* threshold code
* ----------------------------------------------------------------------------
* Static CMOS levels through a driver's resistance and a pad capacitance.

.subckt code_pins CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS level=1.8 code=37
vbit7    bit7 VSS {level * (floor(code / 128) - 2 * floor(code / 256))}
vbit6    bit6 VSS {level * (floor(code / 64) - 2 * floor(code / 128))}
vbit5    bit5 VSS {level * (floor(code / 32) - 2 * floor(code / 64))}
vbit4    bit4 VSS {level * (floor(code / 16) - 2 * floor(code / 32))}
vbit3    bit3 VSS {level * (floor(code / 8) - 2 * floor(code / 16))}
vbit2    bit2 VSS {level * (floor(code / 4) - 2 * floor(code / 8))}
vbit1    bit1 VSS {level * (floor(code / 2) - 2 * floor(code / 4))}
vbit0    bit0 VSS {level * (code - 2 * floor(code / 2))}
rbit7    bit7 CODE7 100
rbit6    bit6 CODE6 100
rbit5    bit5 CODE5 100
rbit4    bit4 CODE4 100
rbit3    bit3 CODE3 100
rbit2    bit2 CODE2 100
rbit1    bit1 CODE1 100
rbit0    bit0 CODE0 100
ccode7   CODE7 VSS 2p
ccode6   CODE6 VSS 2p
ccode5   CODE5 VSS 2p
ccode4   CODE4 VSS 2p
ccode3   CODE3 VSS 2p
ccode2   CODE2 VSS 2p
ccode1   CODE1 VSS 2p
ccode0   CODE0 VSS 2p
.ends code_pins

* ----------------------------------------------------------------------------
* packaged octal
* ----------------------------------------------------------------------------
* Every supply pin comes through its own package pin from the board supply
* VDD and the board ground VSS, to which the detectors also return. The other
* pins are driven as in the channel benches, and each OUT carries 50 fF.

.subckt octal_board IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+                   VDD VSS code=37 level=1.8
xdrive   iref vbl gate inj_hi inj_lo VDD VSS drive
xtest    test_en strobe VSS test_idle
xcode    c7 c6 c5 c4 c3 c2 c1 c0 VSS code_pins level={level} code={code}

xpvdd0   VDD vdd0 package
xpvdd1   VDD vdd1 package
xpvdd2   VDD vdd2 package
xpvdd3   VDD vdd3 package
xpvdd4   VDD vdd4 package
xpvdd5   VDD vdd5 package
xpvdd6   VDD vdd6 package
xpvdd7   VDD vdd7 package
xpvddr   VDD vddr package
xpvss0   VSS vss0 package
xpvss1   VSS vss1 package
xpvss2   VSS vss2 package
xpvss3   VSS vss3 package
xpvss4   VSS vss4 package
xpvss5   VSS vss5 package
xpvss6   VSS vss6 package
xpvss7   VSS vss7 package
xpvssr   VSS vssr package

xoct     IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+        iref vbl c7 c6 c5 c4 c3 c2 c1 c0 gate inj_hi inj_lo test_en strobe
+        vdd0 vdd1 vdd2 vdd3 vdd4 vdd5 vdd6 vdd7 vss0 vss1 vss2 vss3 vss4 vss5 vss6 vss7
+        vddr vssr octal

cout0    OUT0 VSS 50f
cout1    OUT1 VSS 50f
cout2    OUT2 VSS 50f
cout3    OUT3 VSS 50f
cout4    OUT4 VSS 50f
cout5    OUT5 VSS 50f
cout6    OUT6 VSS 50f
cout7    OUT7 VSS 50f
.ends octal_board
