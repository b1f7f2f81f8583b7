# goslope

goslope is the drift-tube readout channel of a muon-tomography scanner chip, on SKY130 at 1.8 V. A charge-sensitive preamplifier integrates the tube current, a two-pole active shaper forms the pulse, and a discriminator fires at the THR pin. A dual-slope Wilkinson converter then holds the output OUT high for a fixed window plus a rundown time, so the width of OUT encodes the charge. A self-test block injects a known charge and counts the width in cycles of a 160 MHz clock.

## 1 Block diagram

```
 tube --+-- 50 ohm --+ IN <-- inject (C_inj 100 fF, TEST_EN, STROBE)
        |            |
      20 pF       +--v--+   +--------+ OUT_SH +------+ DISC +-----------+
                  | csa |-->| shaper |---+--->| disc |----->| wilk_ctrl |--> OUT
                  +-----+   +--------+   |    +------+      +--+-----^--+
                                         |      THR    window  |     | CMP
                                         +------------->+------v-----+-+
                                                        | wilkinson    |--> rundown_cmp
 IREF --> bias --> every block                          +--------------+
```

The channel is the subcircuit `channel` in cells/channel.spice. It instantiates the eight leaf cells of xschem/ and ties the four loop-break pins that the loop-gain benches open. The self-test logic is rtl/selftest.sv, which runs in ngspice's d_cosim in the selftest bench.

## 2 Status

The whole channel runs on transistors at the three corners of the specification (tt at 1.8 V and 27 C, slow_cold at 1.62 V and -40 C with res and cap high, fast_hot at 1.98 V and 105 C with res and cap low). Every leaf cell is a first cut drawn as a schematic, and no layout is drawn yet.

The table below gives each row of the specification. Every figure comes from one run of `signoff run signoff/goslope.toml` on commit 3f32bd1, simulated on the schematic with junction areas and estimated wire loads. Worst is the worst value over the corners where the row applies, and the range gives the other corners.

| Row | Limit | Worst | Range over corners | Result |
|---|---|---|---|---|
| Peaking time, 100 fC | 18 ns or less | 16.86 ns (slow_cold) | 13.61 to 16.86 ns | met |
| ENC at 20 pF, tt | 2500 e or less | 2426 e (105 C) | 2150 e at 27 C | met |
| Threshold offset sigma, 30 samples at tt | 1.5 fC or less | 0.70 fC | | met |
| Width line deviation, 20 to 200 fC | 2% or less | 0.85% (slow_cold) | 0.34 to 0.85% | met, schematic core |
| Double pulse, 200 fC at 500 ns | 5% or less | 1.53% (slow_cold) | 1.13 to 1.53% | met, schematic core |
| Self-test count against bench injection | 2 counts or less | 1 count (slow_cold) | 0 to 1 | met |
| Power at tt | 6 mW or less | 5.42 mW | | met |
| Conversion gain at tt | 1.35 to 1.65 ns/fC | 1.521 ns/fC | | met |
| Width at 100 fC, OUT firing once | 100 to 300 ns | 234.4 ns | 234.0 to 234.4 ns | met |
| csa loop phase margin | 45 deg or more | 97.9 deg (fast_hot) | 97.9 to 104.9 deg | met |
| Shaper loop phase margin | 45 deg or more | 71.8 deg (tt) | 71.8 to 84.6 deg | met |
| Holder loop phase margin | 45 deg or more | 87.7 deg (fast_hot) | 87.7 to 88.9 deg | met |
| V-I loop phase margin, idle and 200 fC peak | 45 deg or more | 62.1 deg (fast_hot) | 62.1 to 78.5 deg | met |
| Start-up, first width against the next | 5% or less | 1.05% (tt) | 0.47 to 1.05% | met |
| Self-test logic bench | 0 failures | 0 | | met, with a HIT stand-in |
| Self-test logic reset | 0 unknown outputs | 0 | | met |
| Model agreement at 100 fC | 3% or less | | | open, no model yet |
| Setup and hold slack, routing violations | 0 ns or more, 0 | | | open, no flow yet |
| ENC, stretch | 1500 e or less | 2426 e | | printed only |
| Time walk 20 to 200 fC, stretch | 6 ns or less | 5.60 ns (slow_cold) | 4.62 to 5.60 ns | printed only |

The verdict of that run was SIGNOFF OPEN, and every open item stands in signoff/pending with its reason. The linearity and double-pulse rows pass on the schematic core, while the specification sets them with the Wilkinson core drawn and extracted, so they stay open there under a key of their own until the core is drawn. The logic bench drives HIT from a fixed-width stand-in in place of the real-number model, which is not written yet.

The leaf cells run at the operating points below (tt, from the block benches and the channel operating point).

| Block | Circuit | Current |
|---|---|---|
| csa | NMOS input 43 mS at 2.09 mA, folded PMOS cascode at 0.23 mA, Rf 9 kOhm, Cf 0.5 pF, RC-filtered mirror gates | about 2.4 mA (fold source 2.32 mA) |
| shaper | C1/C2 = 4.9 around a virtual ground at VBL, R1 C1 and R_o C_o poles of 4.5 ns, two-stage amplifier, baseline holder of about 3 us, reset transconductor | 0.46 mA |
| disc | NMOS pair of 48 um2 devices, resistor loads, steered-current hysteresis of 2.7 mV, two gain stages | 0.16 mA |
| wilkinson | R_W 23.9 kOhm, V-I loop with a PMOS pass device and its copy, C_W 1 pF, 1 uA rundown mirror at 1:10 | 0.054 mA |
| rundown_cmp | PMOS pair on C_W against VRD, 7 ns at 1 mV/ns | 0.038 mA |
| wilk_ctrl | 40 ns window ramp at GATE 0.2 V, hit and arm latches | 0.029 mA |
| bias | pfet mirror copies of IREF, VCL 0.40 V and VRD 0.38 V, power-on reset at 4 us | 0.079 mA |
| inject | 100 fF MIM with a CMOS driver between INJ_HI and INJ_LO | none idle |

The channel benches were also run outside CI at four crossings of the ranges (`make crossings`, recorded in doc/crossings.rst). Every figure holds there but the peaking time at ff, 1.98 V, 105 C with res and cap high, which is 18.81 ns against 18 ns and stays open in signoff/pending.

The design failures met so far, with their causes and fixes, are in doc/design_failures.rst, and the review of the plan with its covering runs is in doc/design_review.rst.

## 3 Use

The sign-off command `signoff` is a tool that the project needs, and it must be on the PATH with xschem, ngspice, Icarus Verilog and the sky130A PDK under PDK_ROOT. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

The Makefile has the targets below.

| Command | Action |
|---|---|
| `make netlist` | netlists every leaf schematic into build/xschem/ |
| `make rtl` | compiles the self-test logic for d_cosim into build/rtl/ |
| `make sim` | runs the pulse bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlists, the logic, the layout, pytest, then `signoff run` on signoff/goslope.toml and signoff/wilkinson.toml |
| `make deps` | installs the Python packages of the measurements |
| `make layout` | draws the Wilkinson core in Magic into build/layout/ |
| `make layout-plot` | writes doc/wilkinson_layout.png from the drawn core |
| `make -j4 crossings` | runs the channel benches at the crossings of the ranges, outside CI |
| `make offset-cold` | runs 100 mismatch samples of the offset bench at slow_cold, outside CI |

On a fresh machine both `make sim` and `make test` install the Python packages that they use (numpy, scipy and pytest, through pip), and need only the tools above besides. `.ci/run` checks for those tools and then calls `make test`.
