.. ===========================================================================
.. crossings.rst         channel runs at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1 Runs
------

The crossings that the ranges allow were run outside CI with ``make -j4 crossings``, which runs each bench of benches/crossings.toml at the four corners below, on the schematic blocks with the drawn Wilkinson core extracted. Every figure below comes from one such run, on the circuits of commit 0d0d55e with the redrawn Wilkinson core and layout that were committed with this record. The run took 2 min 17 s on 8 cores.

The corners are given in the table below.

================== ======= ======= ====== ================
Corner             Process VDD (V) T (C)  Passives
================== ======= ======= ====== ================
cold_passives_low  ss      1.62    -40    res and cap low
hot_low_supply     ff      1.62    105    typical
tt_passives_high   tt      1.80    27     res and cap high
hot_passives_high  ff      1.98    105    res and cap high
================== ======= ======= ====== ================

2 Results
---------

The table below gives the figures that the locked rows and the project's csa_op row judge, with the limit of each row.

================================ ========== ================= ============== ================ =================
Figure                           Limit      cold_passives_low hot_low_supply tt_passives_high hot_passives_high
================================ ========== ================= ============== ================ =================
peaking_ns                       18         11.92             16.20          17.07            18.26 (missed)
width_ns at 100 fC               100 to 300 233.5             233.7          248.0            249.8
linearity inl_pct                2          1.04              0.34           0.30             0.19
linearity gain_ns_per_fc         (tt only)  1.833             1.495          1.512            1.392
linearity amp_low_v              0.25       0.383             0.461          0.474            0.484
startup width_change_pct         5          1.18              1.54           1.71             1.01
selftest count_diff              2          0                 0              0                0
csa_op margin_mv                 50         65.7              117.6          145.9            71.5
csa_loop pm_deg                  45         101.6             104.8          106.9            106.2
shaper_loop pm_deg               45         68.9              71.1           65.2             68.0
holder_loop pm_deg               45         88.2              87.9           88.3             88.1
gm_loop pm_deg                   45         66.5              70.0           76.4             75.4
================================ ========== ================= ============== ================ =================

The peaking time misses at hot_passives_high by 0.26 ns, the hot crossing that the design review flags for the peaking time. There the RC products of the shaper's two poles and of Rf Cf are about 27% above typical and the csa is at its slowest. Shorter Rf costs ENC at 105 C, and a trial with both shaper poles about 6% shorter moved the peaking by only 0.05 ns (design failures 12), so the case stays listed in signoff/pending. An earlier run on the circuits of commit fd76ba5 gave a linearity of 2.13% at cold_passives_low. With the redrawn core and its shorter routes it is 1.04% there, because the charge that the old RUNDOWN wiring dumped on C_W and the wiring on PG are gone (design failures 14).

3 Mismatch at slow_cold
-----------------------

A 100-sample mismatch run of the offset bench at slow_cold (``make offset-cold``, fixed seeds, on the circuits of commit fd76ba5 with the extracted Wilkinson core) gave a threshold offset sigma of 0.86 fC against the 1.5 fC limit. The gain over the samples was 1.98 to 2.02 mV/fC, the discriminator's own offset had a sigma of 1.01 mV, and the hysteresis stayed between 2.35 and 2.99 mV. An earlier 30-sample run at slow_cold, on the circuits of commit 3f32bd1, gave 0.88 fC.
