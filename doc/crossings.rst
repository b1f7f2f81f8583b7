.. ===========================================================================
.. crossings.rst         channel runs at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1 Runs
------

The crossings that the ranges allow were run outside CI with ``make -j4 crossings``, which runs each bench of benches/crossings.toml at the four corners below, on the schematic blocks with the drawn Wilkinson core extracted. Every figure below comes from one such run on the circuits committed with this record (the shaper with its faster amplifier of design failures 21), which took 2 min 27 s on 8 cores.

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
peaking_ns                       18         11.55             15.39          16.36            17.66
width_ns at 100 fC               100 to 300 226.0             229.0          241.8            246.0
linearity inl_pct                2          1.15              0.33           0.19             0.17
linearity gain_ns_per_fc         (tt only)  1.770             1.449          1.464            1.350
linearity amp_low_v              0.25       0.369             0.450          0.463            0.473
startup width_change_pct         5          1.37              1.36           0.93             0.92
selftest count_diff              2          0                 1              0                0
csa_op margin_mv                 50         65.4              117.3          145.5            71.5
csa_loop pm_deg                  45         101.1             104.3          107.9            106.7
shaper_loop pm_deg               45         58.8              61.8           55.5             58.9
holder_loop pm_deg               45         88.2              88.0           88.4             88.2
gm_loop pm_deg                   45         66.5              70.0           76.4             75.4
================================ ========== ================= ============== ================ =================

Every figure holds at the four crossings. The peaking time at hot_passives_high, the hot crossing that the design review flags, was 18.26 ns in an earlier run on the circuits of commit 0d0d55e, because the shaper amplifier was too slow to hold its summing node as a virtual ground. With the faster amplifier it is 17.66 ns (design failures 12 and 21). An earlier run on the circuits of commit fd76ba5 gave a linearity of 2.13% at cold_passives_low. With the redrawn core and its shorter routes it is 1.15% there, because the charge that the old RUNDOWN wiring dumped on C_W and the wiring on PG are gone (design failures 14).

3 Mismatch at slow_cold
-----------------------

A 100-sample mismatch run of the offset bench at slow_cold (``make offset-cold``, fixed seeds, on the circuits of commit fd76ba5 with the extracted Wilkinson core) gave a threshold offset sigma of 0.86 fC against the 1.5 fC limit. The gain over the samples was 1.98 to 2.02 mV/fC, the discriminator's own offset had a sigma of 1.01 mV, and the hysteresis stayed between 2.35 and 2.99 mV. An earlier 30-sample run at slow_cold, on the circuits of commit 3f32bd1, gave 0.88 fC.
