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
wilkinson   R_W, V-I loop with a PMOS pass device and its copy, C_W 1 pF, 1:10      0.054 mA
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

4 Electrical characteristics
----------------------------

Every figure below comes from one CI run, ``signoff run signoff/goslope.toml`` on a clean clone of commit fdf27e4, whose verdict was SIGNOFF PASS. The channel rows simulate seven blocks from their schematics and the Wilkinson core from its extracted layout, the model row compares the real-number model with those transistors, and the logic rows come from Icarus and the OpenROAD flow. Min and Max are taken over the corners where a row applies, and Typ is tt (at 27 C for ENC). The table is written by doc/results_table.py (``make tables``). The last two rows (disc_hysteresis and csa_op) are the project's own, and enc_stretch and time_walk are stretch rows that are printed only.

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
     - 12.85
     - 14.15
     - 15.62
     - fdf27e4, schematic blocks, extracted core
   * - enc
     - 2500 e or less
     - 2157
     - 2157
     - 2420
     - fdf27e4, schematic blocks, extracted core
   * - threshold_offset
     - 1.5 fC or less
     - 0.5836
     - 0.5836
     - 0.5836
     - fdf27e4, schematic blocks, extracted core
   * - linearity
     - 2 % or less
     - 0.4159
     - 0.6664
     - 1.272
     - fdf27e4, schematic blocks, extracted core
   * - double_pulse
     - 5 % or less
     - 1.032
     - 1.032
     - 1.15
     - fdf27e4, schematic blocks, extracted core
   * - self_test
     - 2 counts or less
     - 0
     - 0
     - 1
     - fdf27e4, schematic blocks, extracted core
   * - power
     - 6 mW or less
     - 5.649
     - 5.649
     - 5.649
     - fdf27e4, schematic blocks, extracted core
   * - conversion_gain
     - 1.35 to 1.65 ns/fC
     - 1.498
     - 1.498
     - 1.498
     - fdf27e4, schematic blocks, extracted core
   * - function
     - 100 to 300 ns
     - 236.8
     - 238.5
     - 242.1
     - fdf27e4, schematic blocks, extracted core
   * - csa_stability
     - 45 deg or more
     - 100.5
     - 106.1
     - 107.6
     - fdf27e4, schematic blocks, extracted core
   * - shaper_stability
     - 45 deg or more
     - 53.38
     - 57.28
     - 63.88
     - fdf27e4, schematic blocks, extracted core
   * - holder_stability
     - 45 deg or more
     - 87.72
     - 88.18
     - 88.59
     - fdf27e4, schematic blocks, extracted core
   * - gm_stability
     - 45 deg or more
     - 63.12
     - 70.54
     - 79.09
     - fdf27e4, schematic blocks, extracted core
   * - startup
     - 5 % or less
     - 0.5063
     - 1.141
     - 2.08
     - fdf27e4, schematic blocks, extracted core
   * - model_agreement
     - 3 % or less
     - 0.3957
     - 1.617
     - 2.245
     - fdf27e4, model against the schematic blocks and extracted core
   * - logic_bench
     - 0 failures
     - 0
     - 0
     - 0
     - fdf27e4, Icarus, around the model
   * - logic_reset
     - 0 outputs
     - 0
     - 0
     - 0
     - fdf27e4, Icarus
   * - setup_slack
     - 0 ns or more
     - 0.5501
     - 0.5501
     - 0.5501
     - fdf27e4, OpenROAD flow, routed
   * - hold_slack
     - 0 ns or more
     - 0.1612
     - 0.1612
     - 0.1612
     - fdf27e4, OpenROAD flow, routed
   * - route_violations
     - 0 violations
     - 0
     - 0
     - 0
     - fdf27e4, OpenROAD flow, routed
   * - enc_stretch
     - 1500 e or less
     - 2157
     - 2157
     - 2420
     - fdf27e4, schematic blocks, extracted core
   * - time_walk
     - 6 ns or less
     - 4.478
     - 5.2
     - 6.589
     - fdf27e4, schematic blocks, extracted core
   * - disc_hysteresis
     - 2 to 4 mV
     - 2.689
     - 3.037
     - 3.408
     - fdf27e4, schematic blocks, extracted core
   * - csa_op
     - 50 mV or more
     - 69.85
     - 113.9
     - 113.9
     - fdf27e4, schematic blocks, extracted core

The shaper amplifier's lowest output at 200 fC is 0.414 V at tt, 0.463 V at slow_cold and 0.379 V at fast_hot (linearity bench, amp_low_v), above the 0.25 V that its output stage needs. ENC against temperature and the curves below come from ``make plots`` on commit fdf27e4, at tt.

.. image:: enc_temperature.png

.. image:: out_sh.png

.. image:: width_line.png

The ENC at 105 C, split by source, is given in the table below. It comes from ``make noise-split`` on commit 065363e, a run of the noise bench at tt and 105 C that keeps each device's share of the output noise (.noise with its per-device listing); goslope/noise.py sums the shares of each group and turns each into electrons with the bench's own volts per electron. The shares add in quadrature to the total.

============================================= ========
Source                                        ENC (e)
============================================= ========
50 ohm source                                 1110
csa input device, thermal                     1010
csa input device, flicker                     691
csa input device, gate and body resistance    176
Rf                                            762
fold source and its degeneration              397
rest of the csa                               407
shaper (input pair, R1, loads, holder)        1289
R_W                                           48
rest of the Wilkinson core                    304
bias                                          217
other blocks                                  137
bench sources                                 113
total                                         2345
============================================= ========

The shaper's own devices give the largest share, above the 50 ohm source, so a further step of ENC lies in the shaper's input pair and R1 rather than in the csa. The attempts that brought the ENC at 105 C from 2420 e to 2345 e at tt are recorded in doc/design_failures.rst.

The crossings of the ranges (ss at -40 C and 1.62 V with passives low, ff at 105 C and 1.62 V, and passives high against tt and ff) were run outside CI and are recorded in doc/crossings.rst. Every figure holds there, and the peaking time at ff, 1.98 V, 105 C with res and cap high, the closest case, is 17.66 ns. A 100-sample offset run at slow_cold gave 0.86 fC sigma. The model's long records (width from 5 to 400 fC, pulse pairs from 200 ns to 5 us and random hits up to 1 MHz) are in doc/model_records.rst.

5 Self-test
-----------

With TEST_EN high, the logic synchronises TEST_EN, clears COUNT, DONE and PASS, waits 16 cycles and raises STROBE. The injection driver then steps the top plate of C_inj from INJ_HI to INJ_LO, so about 100 fC of electrons reach IN. The logic counts the cycles while HIT is high and raises DONE when HIT falls, with PASS high when the count lies inside the window. STROBE falls 16 cycles after DONE, which injects the opposite charge and gives no hit. A count that reaches 255 saturates and never passes, and a test in which no hit begins within 255 cycles of STROBE ends with PASS low.

The self-test row compares the test-mode count for a 100 fC injection with the count for a bench injection of the same charge, with the logic in d_cosim. The table below gives both counts in the CI run of commit fdf27e4.

========== ============ ===========
Corner     Bench count  Test count
========== ============ ===========
tt         38           38
slow_cold  42           41
fast_hot   35           35
========== ============ ===========

The logic bench (rtl/selftest_tb.sv) runs the logic in Icarus around three copies of the real-number model: a healthy channel, one whose rundown mirror runs at a tenth of its current, and one whose shaper passes nothing. Its 19 named checks cover the healthy test and its STROBE timing, counts at WIN_LO, WIN_HI, WIN_HI + 1 and WIN_LO - 1, a weak mirror that saturates the count and never passes, a hit outside test mode, a dead channel that ends the test with PASS low, and RST_N asserted in the middle of a test. All 19 passed in that run. The reset bench checks that no output is X or Z after reset.

6 Layout
--------

The Wilkinson core (R_W, the V-I loop and its pass device, the gate-coupled copy, C_W, the clamp and the rundown mirror) is drawn by a Magic Tcl script, layout/wilkinson.tcl, with the kit's device generators. The 1:10 rundown mirror is in common centroid with a dummy at each end, and the V-I pass device and its copy sit side by side. The cell measures 117 by 68.9 um (8064 um2). Its own configuration, signoff/wilkinson.toml, passed DRC in KLayout and Magic, netgen LVS and its core_linearity row in the CI run of commit fdf27e4, with 0.157%, 0.563% and 0.280% at tt, slow_cold and fast_hot on the extracted core. The picture below is written by doc/plot_layout.py (``make layout-plot``).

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

The other seven blocks are not drawn, so every figure of section 4 other than the core's own holds their schematics with junction areas and estimated wire loads.

7 Open items
------------

Every row of the specification is met at every corner where it applies, and every part of it is built. Three items stand in signoff/pending. The two stretch rows, which gate nothing, are not met: ENC is 2157 e at 27 C against 1500 e, and the time walk is 6.59 ns at slow_cold against 6 ns (section 4). The third is a find in the plan: its mismatch figure for nfet pairs (3.36 mV um) is below what the kit gave (about 5.8 mV um), so the discriminator's input devices are 48 um2 a device.
