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

The table below gives every row of signoff/goslope.toml at every corner where it applies. It is written by doc/results_table.py (`make tables`) from spec/values.csv of one CI run (`signoff run signoff/goslope.toml` on a clean clone of commit 43a7c5f), and its last column names that run and what was simulated. A row marked n/a does not apply at that corner. The datasheet, doc/datasheet.rst, gives the same figures as min, typical and max.

| Row | Limit | tt | slow_cold | fast_hot | Run |
| --- | --- | --- | --- | --- | --- |
| peaking_time | 18 ns or less | 13.98 | 15.66 | 12.59 | 43a7c5f, schematic blocks, extracted core |
| enc | 2500 e or less | 2091 (temp=27), 2345 (temp=105) | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| threshold_offset | 1.5 fC or less | 0.7141 (sigma of 30 samples) | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| linearity | 2 % or less | 0.7184 | 0.7305 | 1.622 | 43a7c5f, schematic blocks, extracted core |
| double_pulse | 5 % or less | 1.192 | 1.295 | 0.9759 | 43a7c5f, schematic blocks, extracted core |
| self_test | 2 counts or less | 0 | 0 | 0 | 43a7c5f, schematic blocks, extracted core |
| power | 6 mW or less | 5.664 | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| conversion_gain | 1.35 to 1.65 ns/fC | 1.574 | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| function | 100 to 300 ns | 247.1 | 245.8 | 250.4 | 43a7c5f, schematic blocks, extracted core |
| csa_stability | 45 deg or more | 106.1 | 107.4 | 100.8 | 43a7c5f, schematic blocks, extracted core |
| shaper_stability | 45 deg or more | 57.18 | 53.3 | 63.75 | 43a7c5f, schematic blocks, extracted core |
| holder_stability | 45 deg or more | 88.18 | 88.59 | 87.72 | 43a7c5f, schematic blocks, extracted core |
| gm_stability | 45 deg or more | 70.54 | 79.09 | 63.12 | 43a7c5f, schematic blocks, extracted core |
| startup | 5 % or less | 1.181 | 2.498 | 0.5137 | 43a7c5f, schematic blocks, extracted core |
| model_agreement | 3 % or less | 1.888 | 0.2418 | 2.667 | 43a7c5f, model against the schematic blocks and extracted core |
| logic_bench | 0 failures | 0 | n/a | n/a | 43a7c5f, Icarus, around the model |
| logic_reset | 0 outputs | 0 | n/a | n/a | 43a7c5f, Icarus |
| setup_slack | 0 ns or more | 0.5501 | n/a | n/a | 43a7c5f, OpenROAD flow, routed |
| hold_slack | 0 ns or more | 0.1612 | n/a | n/a | 43a7c5f, OpenROAD flow, routed |
| route_violations | 0 violations | 0 | n/a | n/a | 43a7c5f, OpenROAD flow, routed |
| enc_stretch | 1500 e or less | 2091 (temp=27), 2345 (temp=105) | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| time_walk | 6 ns or less | 5.125 | 6.459 | 4.415 | 43a7c5f, schematic blocks, extracted core |
| disc_hysteresis | 2 to 4 mV | 3.039 | 2.695 | 3.409 | 43a7c5f, schematic blocks, extracted core |
| overload_recovery | 5 % or less | 0.0912 | 1.255 | 0.3867 | 43a7c5f, schematic blocks, extracted core |
| selftest_return | 5 % or less | 0.1167 | 0.2112 | 0.07569 | 43a7c5f, schematic blocks, extracted core |
| shaper_reset_stability | 45 deg or more | 57.13 | 53.24 | 63.71 | 43a7c5f, schematic blocks, extracted core |
| flag_margin | 50 mV or more | 74.12 | 108.9 | 59.33 | 43a7c5f, schematic blocks, extracted core |
| enc_hot | 2500 e or less | 2345 (temp=105) | 2319 (temp=105) | 2439 (temp=105) | 43a7c5f, schematic blocks, extracted core |
| enc_hot_margin | 2375 e or less | 2345 (temp=105) | n/a | n/a | 43a7c5f, schematic blocks, extracted core |
| csa_op | 50 mV or more | 115.9 | 69.85 | 103.6 | 43a7c5f, schematic blocks, extracted core |

The drawn core alone (signoff/wilkinson.toml, same run) passes DRC in KLayout and Magic and netgen LVS with no errors, and its core_linearity bench gives 0.157% at tt, 0.563% at slow_cold and 0.280% at fast_hot on the extracted core against the 2% limit, with a cell area of 8064 um2 (doc/wilkinson_layout.png). The verdict of both configurations was SIGNOFF PASS, and the whole CI run (`.ci/run` with an empty HOME) took 7 min 9 s on 8 cores, while a run of the model records outside CI shared the machine.

The stretch rows are printed only and gate nothing. ENC misses its 1500 e stretch, and the time walk misses its 6 ns stretch at slow_cold (6.46 ns). Both stand in signoff/pending with their best figures, beside a find in the plan's noise budget for the shaper and the two parts not built yet (the octal and the drawn front end). The stretch row enc_hot_margin (2375 e at tt, 105 C) is met with 2345 e. A 2 pC hit is recovered from by the restore block (overload_recovery, 1.26% worst at slow_cold), and the ENC split by source at 105 C is in the datasheet. The real-number model (model/goslope.sv) takes its parameters from the model bench's block fits at each corner, and its long records are in doc/model_records.rst. The self-test logic goes through the stock OpenROAD flow for sky130hd (flow/run.sh), with 0.550 ns of setup slack at the slow corner and 0.161 ns of hold slack at the fast corner.

The leaf cells run at the operating points below (tt, from the block benches and the channel operating point).

| Block | Circuit | Current |
|---|---|---|
| csa | NMOS input 43 mS at 2.09 mA, folded PMOS cascode at 0.23 mA, Rf 9.5 kOhm, Cf 0.473 pF, RC-filtered mirror gates, cascode gate filter 7.2 pF | about 2.4 mA (fold source 2.32 mA) |
| shaper | C1/C2 = 4.9 around a virtual ground at VBL, R1 C1 and R_o C_o poles of 4.5 ns, two-stage amplifier, baseline holder of about 3 us, reset transconductor, overload flag comparator on the amplifier's output at VOVL | 0.46 mA |
| disc | NMOS pair of 48 um2 devices with 750 ohm source degeneration, resistor loads, steered-current hysteresis of 3.0 mV, two gain stages | 0.16 mA |
| wilkinson | R_W 23.3 kOhm, V-I loop with a PMOS pass device and its copy, C_W 1 pF, 1 uA rundown mirror at 1:10 in common centroid, drawn and extracted | 0.054 mA |
| rundown_cmp | PMOS pair on C_W against VRD, 7 ns at 1 mV/ns | 0.038 mA |
| wilk_ctrl | 40 ns window ramp at GATE 0.2 V, hit and arm latches | 0.029 mA |
| bias | pfet mirror copies of IREF, VCL 0.40 V, VRD 0.38 V and VOVL 0.30 V, the restore's bias, power-on reset at 4 us | 0.079 mA |
| restore | overload flag latch cleared while idle, a start once the window has closed and DISC is low, a 300 ns ramp that times out, and the driver of the shaper's reset transconductor | about 15 uW with the flag comparator and VOVL |
| inject | 100 fF MIM with a CMOS driver between INJ_HI and INJ_LO | none idle |

The channel benches were also run outside CI at four crossings of the ranges (`make -j4 crossings`, recorded in doc/crossings.rst, with the csa_op row among them). Every figure holds there, the peaking time at ff, 1.98 V, 105 C with res and cap high included (17.42 ns against 18 ns, run on commit 065363e), and the overload and return-stroke benches give at most 0.63% there. A 100-sample offset run at slow_cold (`make offset-cold`) gave 0.86 fC sigma on the circuits of commit fd76ba5, before the raised Rf, recorded there too.

The design failures met so far, with their causes and fixes, are in doc/design_failures.rst, and the review of the plan with its covering runs is in doc/design_review.rst.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, and it must be on the PATH with xschem, ngspice, Icarus Verilog, Magic, Yosys, OpenROAD and the sky130A PDK under PDK_ROOT, and OpenROAD-flow-scripts under FLOW_HOME. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

The Makefile has the targets below.

| Command | Action |
|---|---|
| `make netlist` | netlists every leaf schematic into build/xschem/ |
| `make rtl` | compiles the self-test logic for d_cosim into build/rtl/ |
| `make sim` | runs the pulse bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlists, the logic, the layout, pytest, then `signoff run` on signoff/goslope.toml and signoff/wilkinson.toml |
| `make deps` | installs the Python packages of the measurements |
| `make layout` | draws the Wilkinson core in Magic into build/layout/ |
| `make flow` | places and routes the self-test logic into build/flow/ and prints its slack and violations |
| `make model-records` | runs the real-number model over the long records of doc/model_records.rst, outside CI |
| `make plots` | writes the datasheet's curves from fresh runs at tt |
| `make tables` | writes the tables of results from the last sign-off run into build/doc/ |
| `make layout-plot` | writes doc/wilkinson_layout.png from the drawn core |
| `make -j4 crossings` | runs the channel benches at the crossings of the ranges, outside CI |
| `make offset-cold` | runs 100 mismatch samples of the offset bench at slow_cold, outside CI |
| `make noise-split` | runs the noise bench at tt and 105 C and prints the ENC of each noise source |

On a fresh machine both `make sim` and `make test` install the Python packages that they use (numpy, scipy and pytest, through pip), and need only the tools above besides. `.ci/run` checks for those tools and then calls `make test`.
