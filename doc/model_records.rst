.. ===========================================================================
.. model_records.rst     long runs of the real-number model
.. ===========================================================================

Model records
=============

1 Runs
------

The runs below are too long for CI, so they use the real-number model (model/goslope.sv) in Icarus. ``make model-records`` first runs the model bench at tt, whose block fits on the transistors become the model's parameters, and then runs model/records_tb.sv with them. The figures below come from one such run on commit 43a7c5f, which took about 12 min, of which the model bench took about 4. Every hit is a 1 ns current pulse at 20 pF through 50 ohm after 20 us of rest, with THR 21.5 mV below VBL.

The model bench of that run gave a model width at 100 fC of 242.06 ns against 246.72 ns on the transistors (1.89%). The CI run of the same commit gave 1.89% at tt, 0.24% at slow_cold and 2.67% at fast_hot against the 3% limit. Besides the small-signal fits, the bench fits the overload path from one 2 pC hit on the transistors: the CSA's upper limit, the shaper amplifier's lower limit, the charge the summing node holds while the amplifier sits there (STORED_MAX_V, 2.99 V at the OUT_SH scale, from the amplifier's overshoot of 0.249 V), C_W's upper limit, the flag level VOVL, and the restore's length, time constant and slew.

2 Width against charge
----------------------

The table below gives the width of OUT from 5 to 400 fC, with its deviation from the line through the 20 fC and 200 fC widths as a share of the 200 fC width. The slope of that line is 1.553 ns/fC.

======== ========= ===============
Charge   Width     Deviation
(fC)     (ns)      (%)
======== ========= ===============
5        no width  below threshold
10       no width  below threshold
15       110.18    -0.048
20       118.14    0.000
30       133.68    0.001
50       164.56    -0.046
70       195.48    -0.084
100      242.04    -0.094
140      304.16    -0.099
200      397.76    0.000
250      475.98    0.138
300      554.14    0.260
350      609.02    -5.470
400      647.48    -15.328
======== ========= ===============

The threshold of 21.5 mV is near 10 fC, so the hits at 5 and 10 fC do not fire the discriminator. Up to 300 fC the model's line bends by under 0.3%, because the model holds no compression of the shaper or the V-I converter; the transistors' own bend from 20 to 200 fC is the linearity row of the datasheet (0.72% to 1.62% over the corners in the CI run of commit 43a7c5f's circuits), so the model understates it. Above about 300 fC the model's shaper amplifier reaches its lower limit, and the charge that comes back from the summing node after the window has closed is not integrated, so the width falls short of the line. The transistors were not run at 350 and 400 fC, so this part of the record is the model's alone.

3 Pulse pairs
-------------

The table below gives the width of the second of two 200 fC hits against their spacing, as a change from a single 200 fC width of 397.78 ns.

========= ==================
Spacing   Second width
(ns)      change (%)
========= ==================
200       no width
300       no width
400       -0.870
500       -0.850
700       -0.820
1000      -0.769
1500      -0.654
2000      -0.588
3000      -0.483
5000      -0.287
========= ==================

OUT is not retriggered, so a second hit that arrives while the first width (398 ns) is still running gives no width of its own. From 400 ns on, the second width is short by the baseline holder's residue of the first hit, which decays with the holder's fitted 4.2 us. The transistors give a change of 0.98% to 1.30% at 500 ns over the corners (double_pulse row), against 0.85% here.

4 Width after an overload
-------------------------

The table below gives the width of a 100 fC hit against its delay after a 2 pC hit, as a change from a single 100 fC width of 241.92 ns.

========= ==================
Delay     100 fC width
(ns)      change (%)
========= ==================
500       no width
700       no width
1000      no width
1500      -1.885
2000      -1.645
3000      -1.298
5000      -0.777
10000     -0.198
20000     -0.008
========= ==================

The 2 pC hit fills C_W to its upper limit, so its own width is about 1.04 us, and a hit up to 1 us after it lands inside that width and gives none. The restore brings OUT_SH back to VBL within its 298 ns, but in the model the holder integrates during the 30 ns that OUT_SH spends far below VBL and keeps about 3 mV of it, which decays with the holder's 4.2 us. The transistors give 0.09% at 2 us at tt (overload row, CI run of commit 43a7c5f), so the model's linear holder overstates that residue, and at 1.5 to 5 us this record is pessimistic by about 1.5%. The model bench fits the holder on small hits only.

5 Random hit rate
-----------------

The table below gives the widths of 100 fC hits at random times (exponential spacing, fixed seed, 100 hits a rate) against a single width of 242.04 ns. A width counts as piled up when a second hit lands within 60 ns before the hit that starts it or after its rising edge, while the window still integrates.

========== ================ ============ =========== =========== ============ ==============
Rate       Hits that give   Mean width   Change      Sigma       Piled-up     Sigma without
(kHz)      a width          (ns)         (%)         (ns)        widths       pile-up (ns)
========== ================ ============ =========== =========== ============ ==============
100        97 of 100        244.20       0.892       20.74       2            0.99
300        91 of 100        243.48       0.594       23.84       3            1.49
1000       75 of 100        242.48       0.183       30.45       8            2.60
========== ================ ============ =========== =========== ============ ==============

The spread of the widths comes from pile-up. At 100 kHz two of the 97 widths took two hits' charge in one window and came out near 391 ns, and those two alone give the 20.7 ns sigma; the other 95 spread by 0.99 ns. The table below splits the same runs by the spacing of each width's hit from the hit before it.

========== ================ ======== =========== ===========
Rate       Spacing          Widths   Mean width  Sigma
(kHz)      (ns)                      (ns)        (ns)
========== ================ ======== =========== ===========
100        0 to 1000        10       239.36      1.09
100        1000 to 3000     20       240.38      0.61
100        3000 to 10000    26       247.20      29.36
100        10000 and more   40       245.42      22.01
300        0 to 1000        26       250.97      44.29
300        1000 to 3000     18       239.27      1.01
300        3000 to 10000    40       240.78      0.79
300        10000 and more   6        241.84      0.06
1000       0 to 1000        35       248.48      44.01
1000       1000 to 3000     33       236.79      3.29
1000       3000 to 10000    6        238.81      1.14
========== ================ ======== =========== ===========

Widths whose hit came soon after another are short by the holder's residue, as in the pulse pairs, by 0.5 to 2.5% at these spacings, and their spread stays near 1 ns. The large sigmas of a bin come from the piled-up widths that fall in it, which is decided by the hit after the trigger rather than the spacing before it. A hit that lands while OUT is high is lost, so a quarter of the hits give no width at 1 MHz.

6 Planted rundown mirror fault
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
