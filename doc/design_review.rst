.. ===========================================================================
.. design_review.rst     review of the channel plan
.. ===========================================================================

Design review
=============

1 Findings
----------

The channel plan was reviewed by hand calculation before design work, and again after the first cells landed. The table below lists each finding with its failing case, severity, fix and the bench or run that covers it. Rows 1 to 20 come from the review of the plan. Row 21 comes from a run of the landed channel after a 2 pC hit, and rows 22 to 26 from the review of the plan's sections on overload recovery, the octal and the build order; row 25 concerns the octal's threshold DAC. Rows R1 to R4 are the cases of a second reading of the plan, and each says whether it held. Every covering bench ran at its corners in one CI run of `signoff run` on signoff/goslope.toml, signoff/wilkinson.toml and signoff/octal.toml, on a clean clone of commit 2c0095d, with the Wilkinson core extracted and the other blocks from their schematics, and met its row there. The start-up bench at slow_cold, which covers R4, gave a width change of 2.57%. Row 13 and R1 are covered by the core_linearity row of the drawn core (0.24% worst, fast_hot) and by the linearity and double rows in the channel on the extracted core (0.41% and 1.08% worst). Row 17 is covered by the project's csa_op row, which gave at least 69.9 mV of saturation margin at the three corners and at least 67.7 mV at the crossings. Rows 21 to 23 are covered by the overload_recovery, selftest_return and flag_margin rows (1.23% and 0.24% worst, and at least 59 mV), and by the same benches at the crossings (0.39% worst). Row 24 is covered by the power row (5.723 mW), the enc_hot row (2452 e worst, fast_hot), csa_op and, in the same CI run of signoff/octal.toml, the octal_power row (5.724 mW a channel with the DAC and the splitter). Row 25 is covered by the dac_range row of that run (56.8 fC at fast_hot, the least). Row 27 comes from a run of the linearity bench with fast transistors at -40 C, and is covered by the project's linearity_cold row (0.80% worst, ff at 1.62 V). Row 28 comes from start-up runs outside the startup row's conditions, and is closed by the datasheet's operating conditions alone. Row 23 says that the octal's shared STROBE strokes all eight channels at once; the selftest_return row covers one channel, and no octal bench runs the self-test. Row 26 is covered by signoff's lock check, which passed. The runs at the crossings of the ranges and a 100-sample offset run at slow_cold were made outside CI and are recorded in doc/crossings.rst; the peaking time at the hot crossing, which covers row 12, is 17.28 ns there (run on commit 3cc5dfd). Row 14 and R2 are covered by the logic bench, which runs the weak-mirror, dead-channel, window-edge and mid-test reset cases around the real-number model, and which met its row in that run.

== ==================================================== ========= ===================================================== ===============================
#  Failing case                                         Severity  Fix                                                   Covered by
== ==================================================== ========= ===================================================== ===============================
1  conversion slope 1.25 ns/fC, under 1.35              blocking  K set by G, Rf and R_W as ratios, R_W from a tt run   linearity, pulse
2  first width late after power-up                      blocking  AC-coupled shaper, holder, power-on reset             startup
3  PMOS pair out of its window at slow_cold             blocking  VBL 1.00 V, NMOS pairs at the baseline                pulse, offset, linearity
4  ENC without source, flicker and fold noise           risk      per-source budget, L 0.5 um, degenerated fold         noise at 27 and 105 C
5  peaking time without the input pole                  blocking  three 4.5 ns RC poles, CSA load 0.75 pF               pulse
6  shaper offset times its DC gain                      risk      capacitive gain, holder as DC feedback                offset, holder_loop
7  no path for the V-I current into C_W                 blocking  gate-coupled PMOS copy with standing current          linearity, gm_loop
8  offset row read as running at every corner           risk      30-sample budget of 0.7 fC                            offset at tt and slow_cold
9  holder too weak for start-up or too strong           blocking  power-on reset, holder 2 to 5 us                      startup, double
10 slope without R_W load and holder loss               blocking  two-stage amplifier, R_W from a tt run                linearity, pulse
11 GATE range inside no input window                    risk      GATE 0.1 to 0.4 V on a PMOS window comparator         pulse
12 little peaking margin at the hot crossing            minor     CSA gm held at 30 mS, faster shaper amplifier         pulse at the hot crossing
13 linearity and double rows met on the schematic core  blocking  own configuration for the drawn core                  core_linearity, linearity, double
14 self-test passes a faulty channel or never ends      blocking  clear at start, saturate, time-out with PASS low      logic_bench
15 V-I loop margin taken at idle only                   risk      gm_loop at idle and at the 200 fC peak level          gm_loop
16 reset switch across C2 off at slow_cold              blocking  no switch across C2, reset transconductor             startup
17 CSA fold node without headroom                       blocking  stack budgeted at slow_cold, cascode from a replica   csa_op at corners and crossings
18 shaper amplifier driven to VSS at 200 fC             risk      2.2 mV/fC at OUT_SH, loop gain 100 down to 0.25 V     linearity, shaper_loop
19 holder bias step dumps charge at reset release       blocking  holder bias fixed, reset transconductor cut off       startup
20 PMOS-input CSA as an alternative                     blocking  NMOS input kept                                       noise, pulse
21 baseline 0.2 V high for microseconds after 2 pC      blocking  overload flag arms a restore of about 300 ns          overload at corners and crossings
22 restorer set by a level misses 5% at 2 us            blocking  flag below 0.30 V at the shaper amplifier; restore    overload, linearity (flag_margin)
                                                                  runs once the window has closed and DISC is low
23 fast restorer fires on the self-test's return stroke risk      restore armed only by the overload flag, which a      selftest_return
                                                                  positive pulse never sets
24 ENC margin bought with current uses up the power     risk      Rf against Cf and the cascode filter first, no added  power, enc_hot, enc_hot_margin,
                                                                  current (5.65 mW at tt)                               csa_op, octal_power
25 DAC full scale short of 50 fC at fast_hot            minor     R_T 12.3 kOhm, from the gain measured at fast_hot     dac_range at every corner
26 new limits files land into LOCK FAIL                 blocking  both locked files copied unchanged in the first       signoff's lock check
                                                                  commit of the overload work
27 V-I loop slews through the shaper's edge at ff and   blocking  loop tails at 10 uA with 26 kOhm degeneration and     linearity_cold at -40 C, each
   -40 C, linearity 2.34%                                         short diode loads                                     supply, every process corner
28 start-up after a 200 us ramp or 10 us supply loss    minor     the datasheet states the startup row's ramp and wait, no bench; the datasheet's
                                                                  and that the power-on reset acts from a discharged    operating conditions
                                                                  start
R1 linearity and double pass without the extracted core held      as row 13                                             core_linearity, linearity
R2 self-test wraps a long count or waits for ever       held      as row 14                                             logic_bench
R3 V-I loop margin at idle, where its gain is lowest    held      as row 15                                             gm_loop
R4 reset switch across C2 barely conducts at slow_cold  held      as row 16                                             startup at slow_cold
== ==================================================== ========= ===================================================== ===============================

2 Departures from the plan
--------------------------

Seven choices of the landed cells differ from the plan, each on the strength of a run at tt. The table below gives them with the run that decided each.

== ==================================================== ===================================================== ===============================
#  Plan                                                 Landed, and why                                       Run
== ==================================================== ===================================================== ===============================
D1 disc with a cross-coupled load for hysteresis        resistor loads, 750 ohm source degeneration and a 0.8 offset at the three corners
                                                        uA current steered by the output; the cross-coupled
                                                        first cut took 34.6 ns at 10 mV overdrive with 0.6 mV
                                                        of hysteresis, and without degeneration the
                                                        hysteresis doubled from slow_cold to fast_hot
D2 disc offset 1.0 mV sigma with 22 um2 a device        48 um2 input devices, because the kit's nfet mismatch 60 mismatch samples at tt
                                                        came out near 5.8 mV um, not 3.36
D3 csa cascode gate 0 to 0.1 V above VSS from a replica a replica diode fed through a resistor from VDD (0.45 csa_op at the three corners
                                                        V at tt), so the fold node tracks VDD and the
                                                        resistor corner; a gate near VSS lets the fold node
                                                        follow the pfet threshold down to about 0.65 V at
                                                        fast_hot
D4 holder running at a few nA                           holder at 0.1 uA and more with a 1/120 current        startup at tt
                                                        divider into the summing node, because its nA nodes
                                                        were still settling 5 us after the reset and OUT_SH
                                                        drifted 70 mV
D5 csa input device with L of 0.5 um or more            L 0.15 um at 96 fingers and 2.09 mA, whose flicker    noise at tt, 27 and 105 C
                                                        share at OUT_SH stayed near 224 uV while its thermal
                                                        share fell from 423 to 317 uV
D6 C1/C2 = 4.4 for 2.2 mV/fC at OUT_SH                  C1/C2 = 4.9 for 2.2 mV/fC, because R_W and the disc   pulse, and linearity at the
                                                        load OUT_SH more than planned; the linearity bench    three corners (amp_low_v)
                                                        prints the amplifier's lowest output at 200 fC
D7 R_T about 11.6 kOhm in the threshold DAC             R_T 12.3 kOhm, because the channel gain measured by   dac at the three corners
                                                        the dac bench is 2.35, 2.55 and 2.12 mV/fC at tt,
                                                        fast_hot and slow_cold, not the plan's 2.21, 2.39
                                                        and 2.6; code 255 is then 55.1 fC at fast_hot
== ==================================================== ===================================================== ===============================
