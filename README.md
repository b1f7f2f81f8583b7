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

## 2 Status

The channel is in its first cut. The table below gives the state of each leaf block. No figure of the specification is measured yet, and every binding row stands open in signoff/pending with its reason.

| Block | State |
|---|---|
| csa | schematic drawn, one tt run (gain far too low, see design failure 3) |
| shaper | not drawn |
| disc | schematic drawn, netlists, not measured |
| wilkinson | not drawn |
| rundown_cmp | schematic drawn, netlists, not measured |
| wilk_ctrl | schematic drawn, netlists, not measured |
| bias | not drawn |
| inject | schematic drawn, netlists, not simulated |

The schematics in xschem/ were written by the scripts in xschem/gen/ and are kept as schematics from here on.

## 3 Results

No row of the specification is measured yet. The run of `.ci/run` on a clean clone of this commit ended SIGNOFF OPEN, with every row on the pending list. The only simulated figures are the scratch csa runs at tt on the schematic, recorded in doc/design_failures.rst.

## 4 Use

The sign-off command `signoff` is a tool that the project needs, and it must be on the PATH with xschem, ngspice and the sky130A PDK under PDK_ROOT. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

| Command | Action |
|---|---|
| `make netlist` | netlists every leaf schematic into build/xschem/ |
| `make sim` | runs the pulse bench at the typical corner and prints its figures |
| `make test` | runs what CI runs: the netlists, pytest, then `signoff run signoff/goslope.toml` |

`make sim` fails until the pulse bench and the channel exist, and says so.
