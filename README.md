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

RESULTS_PLACEHOLDER

## 3 Use

The sign-off command `signoff` is a tool that the project needs, and it must be on the PATH with xschem, ngspice, Icarus Verilog and the sky130A PDK under PDK_ROOT. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

| Command | Action |
|---|---|
| `make netlist` | netlists every leaf schematic into build/xschem/ |
| `make rtl` | compiles the self-test logic for d_cosim into build/rtl/ |
| `make sim` | runs the pulse bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlists, the logic, pytest, then `signoff run signoff/goslope.toml` |

On a fresh machine `make sim` and `make test` need only the tools above. `.ci/run` installs the Python packages (numpy, scipy, pytest) and then calls `make test`.
