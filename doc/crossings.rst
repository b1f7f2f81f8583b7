.. ===========================================================================
.. crossings.rst         channel runs at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1 Runs
------

The crossings that the ranges allow were run outside CI with ``make crossings``, which runs the channel benches of benches/crossings.toml at four corners. Every figure below comes from one such run on the circuits of commit 3f32bd1, on the schematic. The loop margins were taken again with the wrapped phase of the loop benches, which changed only the shaper loop at hot_passives_high (the first run printed 433.7 degrees there from an unwrapping offset of 360 degrees).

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

The table below gives the figures that the locked rows judge, with the limit of each row.

================================ ========== ================= ============== ================ =================
Figure                           Limit      cold_passives_low hot_low_supply tt_passives_high hot_passives_high
================================ ========== ================= ============== ================ =================
peaking_ns                       18         12.46             16.56          17.52            18.81 (missed)
width_ns at 100 fC               100 to 300 225.9             223.0          237.4            236.0
linearity inl_pct                2          1.56              0.22           0.24             0.27
linearity gain_ns_per_fc         (tt only)  1.715             1.436          1.468            1.327
startup width_change_pct         5          0.52              1.25           1.27             0.96
selftest count_diff              2          0                 0              0                1
csa_loop pm_deg                  45         97.8              102.0          106.3            106.2
shaper_loop pm_deg               45         89.1              77.3           71.5             73.7
holder_loop pm_deg               45         88.6              88.0           88.3             88.1
gm_loop pm_deg                   45         66.0              69.0           75.2             74.3
================================ ========== ================= ============== ================ =================

The peaking time misses at hot_passives_high, the hot crossing that the design review flags for the peaking time. There the RC products of the two shaper poles and of Rf Cf are about 27% above typical and the csa is at its slowest, and the peak comes 18.81 ns after the start of the pulse. This case is listed in signoff/pending and is not mended yet. The width line comes closest to its limit at cold_passives_low (1.56%).

3 Mismatch at slow_cold
----------------------

A 100-sample mismatch run of the offset bench at slow_cold (``make offset-cold``, fixed seeds, on the circuits of commit fd76ba5 with the extracted Wilkinson core) gave a threshold offset sigma of 0.86 fC against the 1.5 fC limit. The gain over the samples was 1.98 to 2.02 mV/fC, the discriminator's own offset had a sigma of 1.01 mV, and the hysteresis stayed between 2.35 and 2.99 mV. An earlier 30-sample run at slow_cold, on the circuits of commit 3f32bd1, gave 0.88 fC.
