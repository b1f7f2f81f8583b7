# goslope

goslope is the drift-tube readout channel of a muon-tomography scanner chip, on SKY130 at 1.8 V. A charge-sensitive preamplifier integrates the tube current, a two-pole active shaper forms the pulse, and a discriminator fires at the THR pin. A dual-slope Wilkinson converter then holds the output OUT high for a fixed window plus a rundown time, so the width of OUT encodes the charge. A self-test block injects a known charge and counts the width in cycles of a 160 MHz clock.

## 1 Block diagram

```
 tube --+-- 50 ohm --+ IN <-- inject (C_inj 100 fF, TEST_EN, STROBE)
        |            |
      20 pF       +--v--+   +--------+ OUT_SH +------+ DISC +-----------+
                  | csa |-->| shaper |---+--->| disc |----->| wilk_ctrl |--> OUT
                  +-----+   +--+--^--+   |    +------+      +--+-----^--+
                           OVL |  | RESET|      THR    window  |     | CMP
                            +--v--+---+  +------------->+------v-----+-+
                            | restore |<-- DISC, RUN,   | wilkinson    |--> rundown_cmp
                            +---------+    CLAMP        +--------------+
 IREF --> bias --> every block
```

The channel is the subcircuit `channel` in cells/channel.spice. It instantiates the nine leaf cells of xschem/ and ties the four loop-break pins that the loop-gain benches open. The self-test logic is rtl/selftest.sv, which runs in ngspice's d_cosim in the selftest bench.

## 2 Status

The whole channel runs on transistors at the three corners of the specification (tt at 1.8 V and 27 C, slow_cold at 1.62 V and -40 C with res and cap high, fast_hot at 1.98 V and 105 C with res and cap low). Every leaf cell is drawn as an xschem schematic, and the Wilkinson core is also drawn in Magic (layout/wilkinson.tcl), so every channel bench simulates the other eight blocks from their schematics and the core from its extracted layout with wiring capacitance.

The table below gives every row of signoff/goslope.toml at every corner where it applies. It is written by doc/results_table.py (`make tables`) from spec/values.csv of one CI run (`signoff run signoff/goslope.toml` on a clean clone of commit 2c0095d), and its last column names that run and what was simulated. A row marked n/a does not apply at that corner. The datasheet, doc/datasheet.rst, gives the same figures as min, typical and max.

| Row | Limit | tt | slow_cold | fast_hot | Run |
| --- | --- | --- | --- | --- | --- |
| peaking_time | 18 ns or less | 13.78 | 15.46 | 12.39 | 2c0095d, schematic blocks, extracted core |
| enc | 2500 e or less | 2100 (temp=27), 2354 (temp=105) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| threshold_offset | 1.5 fC or less | 0.737 (sigma of 30 samples) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| linearity | 2 % or less | 0.3056 | 0.4131 | 0.244 | 2c0095d, schematic blocks, extracted core |
| double_pulse | 5 % or less | 1.075 | 1.051 | 0.9958 | 2c0095d, schematic blocks, extracted core |
| self_test | 2 counts or less | 0 | 1 | 1 | 2c0095d, schematic blocks, extracted core |
| power | 6 mW or less | 5.723 | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| conversion_gain | 1.35 to 1.65 ns/fC | 1.557 | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| function | 100 to 300 ns | 240.6 | 226.4 | 252 | 2c0095d, schematic blocks, extracted core |
| csa_stability | 45 deg or more | 106.1 | 107.4 | 100.8 | 2c0095d, schematic blocks, extracted core |
| shaper_stability | 45 deg or more | 57.18 | 53.3 | 63.75 | 2c0095d, schematic blocks, extracted core |
| holder_stability | 45 deg or more | 88.14 | 88.57 | 87.67 | 2c0095d, schematic blocks, extracted core |
| gm_stability | 45 deg or more | 75.41 | 84.14 | 67.18 | 2c0095d, schematic blocks, extracted core |
| startup | 5 % or less | 0.655 | 2.567 | 0.2725 | 2c0095d, schematic blocks, extracted core |
| model_agreement | 3 % or less | 1.297 | 1.186 | 1.353 | 2c0095d, model against the schematic blocks and extracted core |
| logic_bench | 0 failures | 0 | n/a | n/a | 2c0095d, Icarus, around the model |
| logic_reset | 0 outputs | 0 | n/a | n/a | 2c0095d, Icarus |
| setup_slack | 0 ns or more | 0.5501 | n/a | n/a | 2c0095d, OpenROAD flow, routed |
| hold_slack | 0 ns or more | 0.1612 | n/a | n/a | 2c0095d, OpenROAD flow, routed |
| route_violations | 0 violations | 0 | n/a | n/a | 2c0095d, OpenROAD flow, routed |
| enc_stretch | 1500 e or less | 2100 (temp=27), 2354 (temp=105) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| time_walk | 6 ns or less | 5.071 | 6.395 | 4.335 | 2c0095d, schematic blocks, extracted core |
| disc_hysteresis | 2 to 4 mV | 3.039 | 2.696 | 3.408 | 2c0095d, schematic blocks, extracted core |
| overload_recovery | 5 % or less | 0.361 | 1.231 | 0.1326 | 2c0095d, schematic blocks, extracted core |
| selftest_return | 5 % or less | 0.1186 | 0.2363 | 0.07371 | 2c0095d, schematic blocks, extracted core |
| shaper_reset_stability | 45 deg or more | 57.13 | 53.25 | 63.71 | 2c0095d, schematic blocks, extracted core |
| flag_margin | 50 mV or more | 74.55 | 110 | 59.14 | 2c0095d, schematic blocks, extracted core |
| linearity_cold | 2 % or less | 0.6826 (temp=-40 vdd=1.62), 0.4914 (temp=-40 vdd=1.8), 0.2256 (temp=-40 vdd=1.98) | 0.4131 (temp=-40 vdd=1.62), 0.4927 (temp=-40 vdd=1.8), 0.3868 (temp=-40 vdd=1.98) | 0.8016 (temp=-40 vdd=1.62), 0.7142 (temp=-40 vdd=1.8), 0.5376 (temp=-40 vdd=1.98) | 2c0095d, schematic blocks, extracted core |
| enc_hot | 2500 e or less | 2354 (temp=105) | 2325 (temp=105) | 2452 (temp=105) | 2c0095d, schematic blocks, extracted core |
| enc_hot_margin | 2375 e or less | 2354 (temp=105) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| csa_op | 50 mV or more | 115.9 | 69.85 | 103.6 | 2c0095d, schematic blocks, extracted core |

The drawn core alone (signoff/wilkinson.toml, same run) passes DRC in KLayout and Magic and netgen LVS with no errors, and its core_linearity bench gives 0.053% at tt, 0.045% at slow_cold and 0.243% at fast_hot on the extracted core against the 2% limit, with a cell area of 8084 um2 (doc/wilkinson_layout.png). The verdict of all three configurations (goslope.toml, wilkinson.toml and octal.toml) was SIGNOFF PASS, and the whole CI run (`.ci/run` with an empty HOME) took 15 min 44 s on 8 cores with nothing else running.

The stretch rows are printed only and gate nothing. ENC misses its 1500 e stretch, and the time walk misses its 6 ns stretch at slow_cold (6.40 ns). Both stand in signoff/pending with their best figures, beside finds in the plan's noise budget for the shaper and its octal gains, the octal's start-up, and the drawn front end, which is not built yet. The stretch row enc_hot_margin (2375 e at tt, 105 C) is met with 2354 e. A 2 pC hit is recovered from by the restore block (overload_recovery, 1.23% worst at slow_cold), and the ENC split by source at 105 C is in the datasheet. The real-number model (model/goslope.sv) takes its parameters from the model bench's block fits at each corner, and its long records are in doc/model_records.rst. The self-test logic goes through the stock OpenROAD flow for sky130hd (flow/run.sh), with 0.550 ns of setup slack at the slow corner and 0.161 ns of hold slack at the fast corner.

The octal (cells/octal.spice) puts eight channels beside one threshold DAC, one reference splitter and the THR bus, with the estimated coupling between neighbours and every supply pin through a package pin of 1 nH and 0.1 ohm in its benches. The table below gives every row of signoff/octal.toml from the same CI run; octal_function gives the shortest and longest of the eight widths at each corner.

| Row | Limit | tt | slow_cold | fast_hot | Run |
| --- | --- | --- | --- | --- | --- |
| octal_function | 100 to 300 ns | 240.6, 240.6 | 226.8, 226.8 | 253.2, 253.2 | 2c0095d, schematic blocks, extracted core |
| crosstalk | 1 % or less | 0.1005 | 0.07988 | 0.131 | 2c0095d, schematic blocks, extracted core |
| octal_power | 6 mW or less | 5.724 | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| dac_dnl | 0.5 LSB or less | 0.005084 | 0.01309 | 0.004391 | 2c0095d, schematic blocks, extracted core |
| dac_dnl_mismatch | 0.5 LSB or less | 0.05151 to 0.2667 (30 samples) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| dac_inl_mismatch | 1 LSB or less | 0.0825 to 0.2186 (30 samples) | n/a | n/a | 2c0095d, schematic blocks, extracted core |
| dac_monotonic | 1 or more | 1 | 1 | 1 | 2c0095d, schematic blocks, extracted core |
| dac_range | 50 fC or more | 68.45 | 82.97 | 56.82 | 2c0095d, schematic blocks, extracted core |
| dac_settling | 10 us or less | 3.06 | 2.883 | 3.025 | 2c0095d, schematic blocks, extracted core |

At code 37 the threshold is 22.7 mV below VBL at tt (9.9 fC). The DAC's transfer and DNL at tt are in doc/dac_transfer.png (`make dac-plot` on commit 75ea0a2): 0.614 mV a code, code 255 at 156.5 mV, DNL 0.005 LSB and INL 0.050 LSB.

```
 IREF -->+-----------+--> IREF0 ... IREF7 (10 uA each, one per channel)
         | ref_split |
         +-----------+--> IDAC (10 uA)
                             |
 CODE[7:0] -------------->+--v------+  bus     R_ISO    THRk
 VBL ----------+--------->| thr_dac |---+-----/\/\/--+------> channel k (k = 0 ... 7)
               |          +---------+   |            |
               |                      C_BUS        C_LOC
               +--------------------------------------------> VBL of every channel
```

The octal subcircuit `octal` has the pins below.

| Pin | Direction | Function |
|---|---|---|
| IN0 to IN7 | analog in | one drift tube each, through 50 ohm |
| OUT0 to OUT7 | digital out | time and width of each channel, 50 fF load each |
| IREF | analog in | 10 uA into the pin, shared |
| VBL | analog in | 1.00 V, shared |
| CODE7 to CODE0 | digital in | threshold code, static CMOS levels |
| GATE, INJ_HI, INJ_LO, TEST_EN, STROBE | as the channel | shared by the eight channels |
| VDD0 to VDD7, VSS0 to VSS7 | supply | one pair for each channel |
| VDDR, VSSR | supply | the DAC, the reference splitter and the THR bus |

The crosstalk bench puts 200 fC into channel 3 with the others idle at code 37. The table below gives each idle channel's largest OUT_SH excursion, either sign, as a share of channel 3's swing, in the same CI run. No idle channel fired.

| Corner | Swing (mV) | 0 (%) | 1 (%) | 2 (%) | 4 (%) | 5 (%) | 6 (%) | 7 (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 477.6 | 0.100 | 0.100 | 0.078 | 0.078 | 0.100 | 0.100 | 0.100 |
| slow_cold | 429.0 | 0.080 | 0.080 | 0.066 | 0.066 | 0.080 | 0.080 | 0.080 |
| fast_hot | 520.6 | 0.131 | 0.131 | 0.098 | 0.098 | 0.131 | 0.131 | 0.131 |

The channels that are not neighbours of channel 3 all move by the same amount, so the largest path is one that every channel shares (VBL, IREF or the board supply), not the estimated coupling between neighbours.

The leaf cells run at the operating points below (tt, from the block benches and the channel operating point).

| Block | Circuit | Current |
|---|---|---|
| csa | NMOS input 43 mS at 2.09 mA, folded PMOS cascode at 0.23 mA, Rf 9.5 kOhm, Cf 0.473 pF, RC-filtered mirror gates, cascode gate filter 7.2 pF | about 2.4 mA (fold source 2.32 mA) |
| shaper | C1/C2 = 4.9 around a virtual ground at VBL, R1 C1 and R_o C_o poles of 4.5 ns, two-stage amplifier, baseline holder of about 3 us, reset transconductor, overload flag comparator on the amplifier's output at VOVL | 0.46 mA |
| disc | NMOS pair of 48 um2 devices with 750 ohm source degeneration, resistor loads, steered-current hysteresis of 3.0 mV, two gain stages | 0.16 mA |
| wilkinson | R_W 24.5 kOhm, V-I loop with a PMOS pass device and its copy, C_W 1 pF, 1 uA rundown mirror at 1:10 in common centroid, drawn and extracted | 0.084 mA |
| rundown_cmp | PMOS pair on C_W against VRD, 7 ns at 1 mV/ns | 0.038 mA |
| wilk_ctrl | 40 ns window ramp at GATE 0.2 V, hit and arm latches | 0.029 mA |
| bias | pfet mirror copies of IREF, VCL 0.40 V, VRD 0.38 V and VOVL 0.30 V, the restore's bias, power-on reset at 4 us | 0.079 mA |
| restore | overload flag latch cleared while idle, a start once the window has closed and DISC is low, a 300 ns ramp that times out, and the driver of the shaper's reset transconductor | about 15 uW with the flag comparator and VOVL |
| inject | 100 fF MIM with a CMOS driver between INJ_HI and INJ_LO | none idle |
| ref_split | IREF into a self-cascoded nfet diode, mirrored into a pfet diode, nine 160/10 pfet copies with cascodes (IREF0 to IREF7 and IDAC), in the octal | 0.11 mA with IREF |
| thr_dac | IDAC into a cascoded diode of 200 units of 50 nA, bit k sinking 2^k units steered by CODEk to THR or into VBL, R_T 12.3 kOhm from VBL, in the octal | 10 uA, and 12.75 uA from VBL |
| thr_bus | C_BUS 5.06 pF, and for each channel R_ISO 99.9 kOhm and C_LOC 2.01 pF, in the octal | none |

The startup row is taken with VDD ramped in 1 us while the references are already up, and the first hit 9 us after the supply is up. After a slower ramp, such as 200 us, the shaper's baseline takes tens of microseconds to return to VBL at the slow corners, and hits in that time come out short or give no output. The power-on reset acts from a discharged start. After a short loss of supply, such as 10 us, it does not fire again, and OUT can pulse with no hit while the supply falls and returns.

The channel benches were also run outside CI at four crossings of the ranges (`make -j4 crossings`, recorded in doc/crossings.rst, with the csa_op row among them). Every figure holds there, the peaking time at ff, 1.98 V, 105 C with res and cap high included (17.28 ns against 18 ns, run on commit 3cc5dfd), and the overload and return-stroke benches give at most 0.39% there. A 100-sample offset run at slow_cold (`make offset-cold`) gave 0.86 fC sigma on the circuits of commit fd76ba5, before the raised Rf, recorded there too.

The design failures met so far, with their causes and fixes, are in doc/design_failures.rst, and the review of the plan with its covering runs is in doc/design_review.rst.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, and it must be on the PATH with xschem, ngspice, Icarus Verilog, Magic, Yosys, OpenROAD and the sky130A PDK under PDK_ROOT, and OpenROAD-flow-scripts under FLOW_HOME. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

The Makefile has the targets below.

| Command | Action |
|---|---|
| `make netlist` | netlists every leaf schematic into build/xschem/ |
| `make rtl` | compiles the self-test logic for d_cosim into build/rtl/ |
| `make sim` | runs the pulse bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlists, the logic, the layout, pytest, then `signoff run` on signoff/goslope.toml, signoff/wilkinson.toml and signoff/octal.toml |
| `make deps` | installs the Python packages of the measurements |
| `make layout` | draws the Wilkinson core in Magic into build/layout/ |
| `make flow` | places and routes the self-test logic into build/flow/ and prints its slack and violations |
| `make model-records` | runs the real-number model over the long records of doc/model_records.rst, outside CI |
| `make plots` | writes the datasheet's curves from fresh runs at tt |
| `make tables` | writes the tables of results from the last sign-off run into build/doc/ |
| `make layout-plot` | writes doc/wilkinson_layout.png from the drawn core |
| `make dac-plot` | runs the dac bench at tt and writes doc/dac_transfer.png |
| `make -j4 crossings` | runs the channel benches at the crossings of the ranges, outside CI |
| `make offset-cold` | runs 100 mismatch samples of the offset bench at slow_cold, outside CI |
| `make noise-split` | runs the noise bench at tt and 105 C and prints the ENC of each noise source |

On a fresh machine both `make sim` and `make test` install the Python packages that they use (numpy, scipy and pytest, through pip), and need only the tools above besides. `.ci/run` checks for those tools and then calls `make test`.
