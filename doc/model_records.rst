.. ===========================================================================
.. model_records.rst     long runs of the real-number model
.. ===========================================================================

Model records
=============

1 Runs
------

The runs below are too long for CI, so they use the real-number model (model/goslope.sv) in Icarus. ``make model-records`` first runs the model bench at tt, whose block fits on the transistors become the model's parameters, and then runs model/records_tb.sv with them. The figures below come from one such run on commit 803a954, which took 7 min 15 s. Every hit is a 1 ns current pulse at 20 pF through 50 ohm after 20 us of rest, with THR 21.5 mV below VBL.

The model bench of that run gave a model width at 100 fC of 240.48 ns against 244.21 ns on the transistors (1.53%). The CI run of the same commit gave 1.53% at tt, 0.57% at slow_cold and 2.10% at fast_hot against the 3% limit.

2 Width against charge
----------------------

The table below gives the width of OUT from 5 to 400 fC, with its deviation from the line through the 20 fC and 200 fC widths as a share of the 200 fC width. The slope of that line is 1.541 ns/fC.

======== ========= ===============
Charge   Width     Deviation
(fC)     (ns)      (%)
======== ========= ===============
5        no width  below threshold
10       no width  below threshold
15       109.46    -0.085
20       117.50    0.000
30       133.00    0.023
50       163.70    -0.008
70       194.32    -0.058
100      240.48    -0.076
140      302.08    -0.086
200      394.88    0.000
250      472.22    0.073
300      549.72    0.187
350      627.40    0.347
400      704.92    0.466
======== ========= ===============

The threshold of 21.5 mV is near 10 fC, so the hits at 5 and 10 fC do not fire the discriminator. Above 200 fC the model's line bends by under 0.5%, because the model holds no compression of the shaper or the V-I converter. The transistors' own bend from 20 to 200 fC is the linearity row of the datasheet (0.27% to 1.19% over the corners), so the model understates it.

3 Pulse pairs
-------------

The table below gives the width of the second of two 200 fC hits against their spacing, as a change from a single 200 fC width of 394.86 ns.

========= ==================
Spacing   Second width
(ns)      change (%)
========= ==================
200       no width
300       no width
400       -0.765
500       -0.755
700       -0.724
1000      -0.689
1500      -0.628
2000      -0.577
3000      -0.446
5000      -0.314
========= ==================

OUT is not retriggered, so a second hit that arrives while the first width (395 ns) is still running gives no width of its own. From 400 ns on, the second width is short by the baseline holder's residue of the first hit, which decays with the holder's fitted 4.7 us. The transistors give a change of 1.10% to 1.23% at 500 ns over the corners (double_pulse row), against 0.76% here.

4 Random hit rate
-----------------

The table below gives the widths of 100 fC hits at random times (exponential spacing, fixed seed, 100 hits a rate) against a single width of 240.44 ns.

========== ================ ============ =========== ===========
Rate       Hits that give   Mean width   Change      Sigma
(kHz)      a width          (ns)         (%)         (ns)
========== ================ ============ =========== ===========
100        97 of 100        242.59       0.894       19.98
300        91 of 100        241.94       0.622       23.44
1000       75 of 100        240.92       0.201       29.86
========== ================ ============ =========== ===========

A hit that lands while OUT is high is lost, so a quarter of the hits give no width at 1 MHz. The widths that are given spread by 20 to 30 ns sigma at these rates while their mean moves by under 1%. This run does not break the spread down by the spacing of each hit from the one before.

5 Planted rundown mirror fault
------------------------------

The planted fault tests/faults/rundown_mirror_ratio.patch draws the rundown mirror's output device 2.5 um wide against 2 um for each diode unit, in the schematic and the layout alike, so the mirror runs at 1:8. CI catches it through the conversion gain row, which fell to 1.217 ns/fC at tt (linearity bench on a patched copy of commit 803a954, against 1.35 to 1.65). The model bench run at tt on the same patched copy shows its fits follow the fault, as the table below gives.

========================== ============ ============
Figure at tt               Healthy      Faulted
========================== ============ ============
rundown_v_per_ns (V/ns)    0.000909     0.001165
transistor width, 100 fC   244.21 ns    200.86 ns
model width, 100 fC        240.48 ns    197.83 ns
width_error_pct            1.53         1.51
========================== ============ ============
