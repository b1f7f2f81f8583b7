.. ===========================================================================
.. datasheet.rst         goslope readout channel datasheet
.. ===========================================================================

goslope drift-tube readout channel
==================================

1 Design
--------

goslope reads one drift tube of a muon-tomography scanner on SKY130 at 1.8 V. A charge-sensitive preamplifier integrates the tube current and a two-pole active shaper forms the pulse at OUT_SH, which falls from its baseline VBL by about 2.2 mV per fC. A discriminator fires when OUT_SH crosses THR, and the rising edge of OUT marks the arrival time. A Wilkinson converter then integrates the pulse on C_W during a 40 ns window and runs C_W down with a 1 uA current, so OUT stays high for the window plus a rundown time that grows by about 1.5 ns per fC. A self-test block injects a known charge through a 100 fF capacitor and counts the width of OUT in cycles of a 160 MHz clock.

The channel is built from the nine blocks below.

::

                     INJ_HI  INJ_LO  STROBE  TEST_EN
                        |       |       |       |
                      +---------------------------+
                      |          inject           |
                      +-------------+-------------+
                                    | C_inj 100 fF
   tube --+-- 50 ohm ---------------+ IN
          |                         |
        20 pF                   +---v---+    +--------+ OUT_SH +------+ DISC +-----------+
                                |  csa  |--->| shaper |---+--->| disc |----->| wilk_ctrl |--> OUT
                                +-------+    +-+--^---+   |    +--^---+      +-+-----^---+
                                          OVL  |  | RESET |       |   window   |     | CMP
                                          +----v--+---+   |      THR           v     |
                                          |  restore  |<-- DISC, RUN, CLAMP          |
                                          +-----------+   |                          |
                                                          |              +-----------+-+
                                                          +------------->| wilkinson   |
                                                                         +------+------+
                                                                                | C_W
                                                                         +------v------+
                                                                         | rundown_cmp |--> CMP
                                                                         +-------------+
   IREF --> bias --> every block

The blocks and their operating points at tt are given in the table below.

=========== ======================================================================= ==========
Block       Circuit                                                                 Current
=========== ======================================================================= ==========
csa         NMOS input of 43 mS, folded PMOS cascode, Rf 9.5 kOhm, Cf 0.473 pF      2.4 mA
shaper      C1/C2 = 4.9 at a virtual ground at VBL, two 4.5 ns RC poles, holder,    0.46 mA
            reset transconductor, overload flag comparator at VOVL
disc        NMOS pair with 750 ohm degeneration, steered-current hysteresis         0.16 mA
wilkinson   R_W, V-I loop with a PMOS pass device and its copy, C_W 1 pF, 1:10      0.084 mA
            rundown mirror in common centroid (drawn and extracted)
rundown_cmp PMOS pair on C_W against VRD                                            0.038 mA
wilk_ctrl   40 ns window ramp at GATE 0.2 V, hit and arm latches                    0.029 mA
bias        mirror copies of IREF, VCL, VRD, VOVL, power-on reset at 4 us           0.079 mA
restore     overload flag latch, 300 ns ramp, driver of the shaper's reset          about 15 uW
            transconductor                                                          with VOVL
inject      100 fF MIM with a CMOS driver between INJ_HI and INJ_LO                 none idle
=========== ======================================================================= ==========

2 Pins
------

The channel subcircuit ``channel`` in cells/channel.spice has the pins below.

============== ========= ======================= ==============================================
Pin            Direction Level                   Function
============== ========= ======================= ==============================================
VDD, VSS       supply    1.62 to 1.98 V          single supply
IN             analog in CSA input               tube, through 50 ohm
IREF           analog in 10 uA into the pin      reference current
VBL            analog in 1.00 V                  baseline of OUT_SH and V-I reference
THR            analog in VBL - 11 to 110 mV      threshold, about 2.2 mV per fC below VBL
GATE           analog in 0.1 to 0.4 V            integration window, 40 ns at 0.2 V
INJ_HI, INJ_LO analog in 1.20 V and 0.20 V       injection step levels
TEST_EN        digital   CMOS                    injection enable
STROBE         digital   CMOS                    injection step, from the self-test logic
OUT            digital   CMOS, 50 fF load        arrival time and width
============== ========= ======================= ==============================================

The self-test logic (rtl/selftest.sv) has the ports below.

=========== ========= ===================================================================
Port        Direction Function
=========== ========= ===================================================================
CLK         in        160 MHz count clock
RST_N       in        asynchronous reset, active low
TEST_EN     in        starts a test while high, clears the results when low
HIT         in        OUT of the channel
WIN_LO[7:0] in        lowest passing count
WIN_HI[7:0] in        highest passing count
STROBE      out       injection step, 16 cycles after the test starts
COUNT[7:0]  out       width of OUT in cycles, saturating at 255
DONE        out       the test has ended
PASS        out       WIN_LO <= COUNT <= WIN_HI and COUNT below 255
=========== ========= ===================================================================

3 Operating conditions
----------------------

The channel is specified over the conditions below, and every figure of section 4 is taken at the three corners named there.

================= ===================================================
Condition         Range
================= ===================================================
Supply            1.62 to 1.98 V
Temperature       -40 to 105 C
Process           SKY130 tt, ss and ff, res_high_po and MIM high and low
Detector          20 pF through 50 ohm, 1 ns current pulse
Count clock       160 MHz
================= ===================================================

The corners are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 105 C, res and cap low).

The startup row is taken with VDD ramped in 1 us while the references are already up, and the first hit 9 us after the supply is up. After a slower ramp, such as 200 us, the shaper's baseline takes tens of microseconds to return to VBL at the slow corners, and hits in that time come out short or give no output. The power-on reset acts from a discharged start. After a short loss of supply, such as 10 us, it does not fire again, and OUT can pulse with no hit while the supply falls and returns.

4 Electrical characteristics
----------------------------

Every figure below comes from one CI run, ``signoff run signoff/goslope.toml`` on a clean clone of commit 2c0095d, whose verdict was SIGNOFF PASS. The channel rows simulate eight blocks from their schematics and the Wilkinson core from its extracted layout, the model row compares the real-number model with those transistors, and the logic rows come from Icarus and the OpenROAD flow. Min and Max are taken over the corners where a row applies, and Typ is tt (at 27 C for ENC). The table is written by doc/results_table.py (``make tables``). The rows disc_hysteresis, overload_recovery, selftest_return, shaper_reset_stability, flag_margin, linearity_cold, enc_hot and csa_op are the project's own, and enc_stretch, time_walk and enc_hot_margin are stretch rows that are printed only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Run
   * - peaking_time
     - 18 ns or less
     - 12.39
     - 13.78
     - 15.46
     - 2c0095d, schematic blocks, extracted core
   * - enc
     - 2500 e or less
     - 2100
     - 2100
     - 2354
     - 2c0095d, schematic blocks, extracted core
   * - threshold_offset
     - 1.5 fC or less
     - 0.737
     - 0.737
     - 0.737
     - 2c0095d, schematic blocks, extracted core
   * - linearity
     - 2 % or less
     - 0.244
     - 0.3056
     - 0.4131
     - 2c0095d, schematic blocks, extracted core
   * - double_pulse
     - 5 % or less
     - 0.9958
     - 1.075
     - 1.075
     - 2c0095d, schematic blocks, extracted core
   * - self_test
     - 2 counts or less
     - 0
     - 0
     - 1
     - 2c0095d, schematic blocks, extracted core
   * - power
     - 6 mW or less
     - 5.723
     - 5.723
     - 5.723
     - 2c0095d, schematic blocks, extracted core
   * - conversion_gain
     - 1.35 to 1.65 ns/fC
     - 1.557
     - 1.557
     - 1.557
     - 2c0095d, schematic blocks, extracted core
   * - function
     - 100 to 300 ns
     - 226.4
     - 240.6
     - 252
     - 2c0095d, schematic blocks, extracted core
   * - csa_stability
     - 45 deg or more
     - 100.8
     - 106.1
     - 107.4
     - 2c0095d, schematic blocks, extracted core
   * - shaper_stability
     - 45 deg or more
     - 53.3
     - 57.18
     - 63.75
     - 2c0095d, schematic blocks, extracted core
   * - holder_stability
     - 45 deg or more
     - 87.67
     - 88.14
     - 88.57
     - 2c0095d, schematic blocks, extracted core
   * - gm_stability
     - 45 deg or more
     - 67.18
     - 75.41
     - 84.14
     - 2c0095d, schematic blocks, extracted core
   * - startup
     - 5 % or less
     - 0.2725
     - 0.655
     - 2.567
     - 2c0095d, schematic blocks, extracted core
   * - model_agreement
     - 3 % or less
     - 1.186
     - 1.297
     - 1.353
     - 2c0095d, model against the schematic blocks and extracted core
   * - logic_bench
     - 0 failures
     - 0
     - 0
     - 0
     - 2c0095d, Icarus, around the model
   * - logic_reset
     - 0 outputs
     - 0
     - 0
     - 0
     - 2c0095d, Icarus
   * - setup_slack
     - 0 ns or more
     - 0.5501
     - 0.5501
     - 0.5501
     - 2c0095d, OpenROAD flow, routed
   * - hold_slack
     - 0 ns or more
     - 0.1612
     - 0.1612
     - 0.1612
     - 2c0095d, OpenROAD flow, routed
   * - route_violations
     - 0 violations
     - 0
     - 0
     - 0
     - 2c0095d, OpenROAD flow, routed
   * - enc_stretch
     - 1500 e or less
     - 2100
     - 2100
     - 2354
     - 2c0095d, schematic blocks, extracted core
   * - time_walk
     - 6 ns or less
     - 4.335
     - 5.071
     - 6.395
     - 2c0095d, schematic blocks, extracted core
   * - disc_hysteresis
     - 2 to 4 mV
     - 2.696
     - 3.039
     - 3.408
     - 2c0095d, schematic blocks, extracted core
   * - overload_recovery
     - 5 % or less
     - 0.1326
     - 0.361
     - 1.231
     - 2c0095d, schematic blocks, extracted core
   * - selftest_return
     - 5 % or less
     - 0.07371
     - 0.1186
     - 0.2363
     - 2c0095d, schematic blocks, extracted core
   * - shaper_reset_stability
     - 45 deg or more
     - 53.25
     - 57.13
     - 63.71
     - 2c0095d, schematic blocks, extracted core
   * - flag_margin
     - 50 mV or more
     - 59.14
     - 74.55
     - 110
     - 2c0095d, schematic blocks, extracted core
   * - linearity_cold
     - 2 % or less
     - 0.2256
     - see the corners
     - 0.8016
     - 2c0095d, schematic blocks, extracted core
   * - enc_hot
     - 2500 e or less
     - 2325
     - see the corners
     - 2452
     - 2c0095d, schematic blocks, extracted core
   * - enc_hot_margin
     - 2375 e or less
     - 2354
     - see the corners
     - 2354
     - 2c0095d, schematic blocks, extracted core
   * - csa_op
     - 50 mV or more
     - 69.85
     - 115.9
     - 115.9
     - 2c0095d, schematic blocks, extracted core

The shaper amplifier's lowest output at 200 fC is 0.375 V at tt, 0.430 V at slow_cold and 0.333 V at fast_hot (linearity bench, amp_low_v), above the 0.25 V that its output stage needs and above the overload flag level VOVL (0.300, 0.320 and 0.274 V) by the flag_margin row's 75, 110 and 59 mV. The linearity_cold row runs the same bench at -40 C and each supply at every process corner, and its worst case is 0.80% with fast transistors at 1.62 V. ENC against temperature and the curves below come from ``make plots`` on commit 3cc5dfd, at tt.

.. image:: enc_temperature.png

.. image:: out_sh.png

.. image:: width_line.png

The ENC at 105 C, split by source, is given in the table below. It comes from ``make noise-split`` on commit 3cc5dfd, a run of the noise bench at tt and 105 C that keeps each device's share of the output noise (.noise with its per-device listing); goslope/noise.py sums the shares of each group and turns each into electrons with the bench's own volts per electron. The shares add in quadrature to the total.

============================================= ========
Source                                        ENC (e)
============================================= ========
50 ohm source                                 1116
csa input device, thermal                     1015
csa input device, flicker                     689
csa input device, gate and body resistance    177
Rf                                            761
fold source and its degeneration              399
rest of the csa                               410
shaper (input pair, R1, loads, holder)        1301
R_W                                           54
rest of the Wilkinson core                    266
bias                                          225
other blocks                                  140
bench sources                                 114
total                                         2354
============================================= ========

The shaper's own devices give the largest share, above the 50 ohm source, so a further step of ENC lies in the shaper's input pair and R1 rather than in the csa. The attempts that brought the ENC at 105 C from 2420 e to 2345 e at tt, and the V-I loop's speed-up that raised it to 2354 e, are recorded in doc/design_failures.rst.

A hit far above 200 fC drives the shaper amplifier's output to its lower rail, and the charge that C2 cannot take then is lost, so without a remedy OUT_SH would settle about 0.2 V above VBL and only the holder would remove it, over microseconds. The restore block takes the shaper's overload flag, which is set when the amplifier's output falls below VOVL. Once the window has closed and DISC is low, it runs the shaper's reset transconductor for about 300 ns (298 ns at tt), which brings OUT_SH back to VBL, and then clears the flag. A positive pulse, such as the self-test's return stroke, never sets the flag. The table below gives the overload and return-stroke benches of the same CI run. The overload bench takes a 100 fC hit 2 us after a 2 pC hit and prints its width only when the 2 pC hit gave exactly one OUT pulse. The return-stroke bench runs a whole self-test, whose stroke gives no OUT pulse, and then a 100 fC hit about 2 us after the stroke.

========== ============= ============ ============ =============== ============
Corner     Lone 100 fC   After 2 pC   Change       Stroke above    After the
           width (ns)    (ns)         (%)          VBL (mV)        stroke (%)
========== ============= ============ ============ =============== ============
tt         240.6         241.5        0.36         247             0.12
slow_cold  226.3         229.1        1.23         252             0.24
fast_hot   252.0         252.3        0.13         228             0.07
========== ============= ============ ============ =============== ============

The shaper loop with the reset transconductor engaged keeps 53.2 degrees of phase margin at slow_cold and more at the other corners (shaper_reset_stability). The restore, the flag comparator and VOVL add about 15 uW, and the channel draws 5.723 mW at tt.

The crossings of the ranges (ss at -40 C and 1.62 V with passives low, ff at 105 C and 1.62 V, and passives high against tt and ff) were run outside CI and are recorded in doc/crossings.rst. Every figure holds there, and the peaking time at ff, 1.98 V, 105 C with res and cap high, the closest case, is 17.28 ns (run on commit 3cc5dfd). A 100-sample offset run at slow_cold, on the circuits of commit fd76ba5 before the raised Rf, gave 0.86 fC sigma. The model's long records (width from 5 to 400 fC, pulse pairs from 200 ns to 5 us, the 100 fC width against its delay after a 2 pC hit, and random hits up to 1 MHz) are in doc/model_records.rst.

5 Self-test
-----------

With TEST_EN high, the logic synchronises TEST_EN, clears COUNT, DONE and PASS, waits 16 cycles and raises STROBE. The injection driver then steps the top plate of C_inj from INJ_HI to INJ_LO, so about 100 fC of electrons reach IN. The logic counts the cycles while HIT is high and raises DONE when HIT falls, with PASS high when the count lies inside the window. STROBE falls 16 cycles after DONE, which injects the opposite charge and gives no hit. A count that reaches 255 saturates and never passes, and a test in which no hit begins within 255 cycles of STROBE ends with PASS low.

The self-test row compares the test-mode count for a 100 fC injection with the count for a bench injection of the same charge, with the logic in d_cosim. The table below gives both counts in the CI run of commit 2c0095d.

========== ============ ===========
Corner     Bench count  Test count
========== ============ ===========
tt         38           38
slow_cold  40           39
fast_hot   37           36
========== ============ ===========

The logic bench (rtl/selftest_tb.sv) runs the logic in Icarus around three copies of the real-number model: a healthy channel, one whose rundown mirror runs at a tenth of its current, and one whose shaper passes nothing. Its 19 named checks cover the healthy test and its STROBE timing, counts at WIN_LO, WIN_HI, WIN_HI + 1 and WIN_LO - 1, a weak mirror that saturates the count and never passes, a hit outside test mode, a dead channel that ends the test with PASS low, and RST_N asserted in the middle of a test. All 19 passed in that run. The reset bench checks that no output is X or Z after reset.

6 Layout
--------

The Wilkinson core (R_W, the V-I loop and its pass device, the gate-coupled copy, C_W, the clamp and the rundown mirror) is drawn by a Magic Tcl script, layout/wilkinson.tcl, with the kit's device generators. The 1:10 rundown mirror is in common centroid with a dummy at each end, and the V-I pass device and its copy sit side by side. The cell measures 117.3 by 69.0 um (8084 um2). Its own configuration, signoff/wilkinson.toml, passed DRC in KLayout and Magic, netgen LVS and its core_linearity row in the CI run of commit 2c0095d, with 0.053%, 0.045% and 0.243% at tt, slow_cold and fast_hot on the extracted core. The picture below is written by doc/plot_layout.py (``make layout-plot``).

.. image:: wilkinson_layout.png

The self-test logic is placed and routed by flow/run.sh through the stock OpenROAD-flow-scripts flow for sky130hd. The table below gives its figures from the same CI run.

========================= =====================================================
Figure                    Value
========================= =====================================================
Cells                     219, of which 28 are registers, without taps and fillers
Core                      4848 um2 at 47% utilisation
Clock                     CLK at 6.25 ns, 5% derate on cells and nets
Setup slack               0.550 ns at ss, 1.60 V, 100 C with maximum RC
Hold slack                0.161 ns at ff, 1.95 V, -40 C with minimum RC
Routing violations        0 (detailed routing and antenna)
========================= =====================================================

The other eight blocks are not drawn, so every figure of section 4 other than the core's own holds their schematics with junction areas and estimated wire loads.

7 Octal
-------

The scanner chip reads eight tubes a chip, so the product is the octal in cells/octal.spice: eight channels beside one threshold DAC, one reference splitter and the THR bus. Each channel is the channel subcircuit with its preamplifier output brought out (channel_tapped), so that the octal can carry the estimated coupling between neighbours until it is drawn: 5 fF between adjacent IN routes and 1 fF from each CSA output to each adjacent IN. Each channel keeps its own supply pair, because the single-ended CSA takes its input against its own VSS. The DAC, the splitter and the bus, with every channel's C_LOC, sit on VDDR and VSSR.

::

   IREF -->+-----------+--> IREF0 ... IREF7 (10 uA each, one per channel)
           | ref_split |
           +-----------+--> IDAC (10 uA)
                               |
   CODE[7:0] -------------->+--v------+  bus     R_ISO    THRk
   VBL ----------+--------->| thr_dac |---+-----/\/\/--+------> channel k (k = 0 ... 7)
                 |          +---------+   |            |
                 |                      C_BUS        C_LOC
                 +--------------------------------------------> VBL of every channel

The octal's pins are given in the table below.

===================== ========= ======================= ==========================================
Pin                   Direction Level                   Function
===================== ========= ======================= ==========================================
IN0 to IN7            analog in CSA input               one drift tube each, through 50 ohm
OUT0 to OUT7          digital   CMOS, 50 fF load        time and width of each channel
IREF                  analog in 10 uA into the pin      reference current, shared
VBL                   analog in 1.00 V                  baseline and the DAC's reference, shared
CODE7 to CODE0        digital   static CMOS             threshold code, THR = VBL - CODE x 50 nA x R_T
GATE                  analog in 0.1 to 0.4 V            integration window, shared
INJ_HI, INJ_LO        analog in 1.20 V and 0.20 V       injection step levels, shared
TEST_EN, STROBE       digital   CMOS                    self-test, shared
VDD0 to VDD7,         supply    1.62 to 1.98 V          one pair for each channel
VSS0 to VSS7
VDDR, VSSR            supply    1.62 to 1.98 V          DAC, splitter and THR bus
===================== ========= ======================= ==========================================

The new blocks are given in the table below, with their sizes' reasons beside the devices in their schematics.

=========== ======================================================================= ==========
Block       Circuit                                                                 Current
=========== ======================================================================= ==========
ref_split   IREF into a self-cascoded nfet diode, mirrored into a pfet diode; nine  0.11 mA
            160/10 pfet copies with cascodes, IREF0 to IREF7 and IDAC               with IREF
thr_dac     IDAC into a cascoded diode of 200 units of 50 nA; bit k sinks 2^k       10 uA, and
            units, steered by CODEk to THR or into VBL; R_T 12.3 kOhm from VBL      12.75 uA
                                                                                    from VBL
thr_bus     C_BUS 5.06 pF; for each channel R_ISO 99.9 kOhm and C_LOC 2.01 pF       none
=========== ======================================================================= ==========

Every figure below comes from the CI run of commit 2c0095d, ``signoff run signoff/octal.toml`` on a clean clone, whose verdict was SIGNOFF PASS. The octal benches (octal_pulse, crosstalk, octal_power and dac) bring every supply pin through a package pin of 1 nH and 0.1 ohm from the board supply and ground, to which the detectors return, and drive VBL, IREF, GATE and the CODE pins as the channel benches drive their pins. The channel blocks, the DAC, the splitter and the bus are simulated from their schematics and the Wilkinson core from its extracted layout. The table is written by doc/results_table.py. Min and Max are taken over the corners and samples, and Typ is tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Run
   * - octal_function
     - 100 to 300 ns
     - 226.8
     - see the corners
     - 253.2
     - 2c0095d, schematic blocks, extracted core
   * - crosstalk
     - 1 % or less
     - 0.07988
     - 0.1005
     - 0.131
     - 2c0095d, schematic blocks, extracted core
   * - octal_power
     - 6 mW or less
     - 5.724
     - 5.724
     - 5.724
     - 2c0095d, schematic blocks, extracted core
   * - dac_dnl
     - 0.5 LSB or less
     - 0.004391
     - 0.005084
     - 0.01309
     - 2c0095d, schematic blocks, extracted core
   * - dac_dnl_mismatch
     - 0.5 LSB or less
     - 0.05151
     - see the corners
     - 0.2667
     - 2c0095d, schematic blocks, extracted core
   * - dac_inl_mismatch
     - 1 LSB or less
     - 0.0825
     - see the corners
     - 0.2186
     - 2c0095d, schematic blocks, extracted core
   * - dac_monotonic
     - 1 or more
     - 1
     - 1
     - 1
     - 2c0095d, schematic blocks, extracted core
   * - dac_range
     - 50 fC or more
     - 56.82
     - 68.45
     - 82.97
     - 2c0095d, schematic blocks, extracted core
   * - dac_settling
     - 10 us or less
     - 2.883
     - 3.06
     - 3.06
     - 2c0095d, schematic blocks, extracted core

With all eight channels taking 100 fC together at code 37, every OUT fired once, and the eight widths agreed within 0.01 ns at each corner: 240.6 ns at tt, 226.8 ns at slow_cold and 253.2 ns at fast_hot. Code 37 put THR 22.7, 24.8 and 20.4 mV below VBL there, about 9.9 fC at tt.

The DAC's figures at each corner are given in the table below. The dac bench steps every code for 3 us with the DAC loaded by C_BUS and eight R_ISO and C_LOC taps, reads VBL - THR at the end of each step, and measures the channel gain at the same corner with one 100 fC hit, so that code 255 is given as a charge. The LSB is the end-point step, a 255th of the span from code 0 to code 255, and the INL is taken against the line through those two codes.

========== ========= ========= ========= ======== ============== =========
Corner     LSB (mV)  Code 255  Code 255  Gain     DNL / INL      Settling
                     (mV)      (fC)      (mV/fC)  (LSB)          (us)
========== ========= ========= ========= ======== ============== =========
tt         0.614     156.5     68.4      2.287    0.005 / 0.050  3.06
slow_cold  0.673     171.7     83.0      2.069    0.013 / 0.014  2.88
fast_hot   0.552     140.7     56.8      2.476    0.004 / 0.035  3.03
========== ========= ========= ========= ======== ============== =========

Over 30 mismatch samples at tt the DNL was 0.052 to 0.267 LSB and the INL 0.083 to 0.219 LSB, and every sample was monotonic. The planted fault tests/faults/dac_weight.patch draws the bit 6 sink with 63 units where it needs 64, and the dac_dnl row caught it in the same run. The picture below is written by doc/plot_dac.py (``make dac-plot``).

.. image:: dac_transfer.png

The crosstalk bench puts 200 fC into channel 3 with the others idle at code 37, and takes each idle channel's largest OUT_SH excursion, either sign, over 1.2 us from the hit, as a share of channel 3's own swing. No idle channel fired at any corner. The table below gives every idle channel's share.

========== ======== ====== ====== ====== ====== ====== ====== ======
Corner     Swing    0      1      2      4      5      6      7
           (mV)     (%)    (%)    (%)    (%)    (%)    (%)    (%)
========== ======== ====== ====== ====== ====== ====== ====== ======
tt         461.0    0.100  0.101  0.077  0.077  0.101  0.100  0.100
slow_cold  416.4    0.080  0.080  0.066  0.066  0.080  0.080  0.080
fast_hot   501.8    0.131  0.131  0.093  0.093  0.131  0.131  0.131
========== ======== ====== ====== ====== ====== ====== ====== ======

Every channel that is not a neighbour of channel 3 moves by the same amount, so the largest path is one that all channels share (VBL, IREF through the splitter, or the board supply through the package), not the estimated coupling between neighbours. The neighbours move less, because the coupling into their IN takes part of the shared excursion away. The bench does not split the shared path further.

The octal draws 45.79 mW at tt from its eighteen supply pins, with IREF, or 5.724 mW a channel (octal_power). The splitter takes about 0.11 mA and the DAC 10 uA from VDDR, and the DAC steers a steady 12.75 uA out of VBL at every code.

The splitter's own bench (benches/ref_split.sp, run outside CI at the three corners and over 30 mismatch samples at tt and slow_cold before the octal was built) gave copies within 0.10%, 0.33% and 0.07% of IREF at tt, slow_cold and fast_hot, and within 1.17% at tt and 1.60% at slow_cold over the samples. Its copies reach 1% of their current 7.6 to 8.2 us after power-up, later than a channel's 4 us power-on reset, and no bench starts the octal from power-up (signoff/pending). The bus's own bench (benches/thr_bus.sp, the same way) gave a step of 14.7 mV on a tap that takes 30 fC of kickback, 0.42 mV on the other taps, at tt.

8 Open items
------------

Every row of the specification and of the octal is met at every corner where it applies, and so is every row of the project. Nine items stand in signoff/pending. The drawn front end (csa, shaper and disc) is not built yet. The octal has not been started from power-up in any bench, while its splitter settles later than a channel's power-on reset, no octal bench runs the self-test, whose return stroke reaches all eight channels at once, and no octal bench gives a channel a second hit while its own THR tap is still recovering from its discriminator's kick. With fast transistors at -40 C, 1.98 V and passives low, the shaper amplifier's lowest output at 200 fC is 49.1 mV above VOVL, under the 50 mV that the flag_margin row asks at the three corners, although the flag stays clear. The stretch rows enc_stretch and time_walk, which gate nothing, are not met: ENC is 2100 e at 27 C against 1500 e, and the time walk is 6.40 ns at slow_cold against 6 ns (section 4). The stretch row enc_hot_margin is met (2354 e against 2375 e at tt, 105 C). Two are finds in the plan: its noise budget gives the shaper 200 e, while the ENC split above gives it 1301 e, and its octal section gives channel gains of 2.21, 2.39 and 2.6 mV/fC where the dac bench measures 2.29, 2.48 and 2.07 mV/fC, which is why R_T is 12.3 kOhm.
