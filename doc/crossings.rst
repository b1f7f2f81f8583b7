.. ===========================================================================
.. crossings.rst         channel runs at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1 Runs
------

The crossings that the ranges allow were run outside CI with ``make -j4 crossings``, which runs each bench of benches/crossings.toml at the four corners below, on the schematic blocks with the drawn Wilkinson core extracted. Section 2 names the run that gave its figures.

Fast transistors at -40 C are not among them, because the project's linearity_cold row runs the linearity bench at -40 C and each supply at every process corner in CI. The corners are given in the table below.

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

The table below gives the figures that the locked rows and the project's rows judge, with the limit of each row. They come from one run of ``make -j4 crossings`` on the circuits of commit 3cc5dfd (the V-I loop with 10 uA tails and 26 kOhm of degeneration, redrawn), which took about 6 min on 8 cores beside runs of the selftest, selftest_return and model benches.

================================ ========== ================= ============== ================ =================
Figure                           Limit      cold_passives_low hot_low_supply tt_passives_high hot_passives_high
================================ ========== ================= ============== ================ =================
peaking_ns                       18         11.12             15.01          16.17            17.28
width_ns at 100 fC               100 to 300 211.4             235.5          245.4            260.4
linearity inl_pct                2          1.12              0.52           0.39             0.41
linearity gain_ns_per_fc         (tt only)  1.635             1.528          1.524            1.442
linearity amp_low_v              0.25       0.323             0.411          0.429            0.438
linearity flag_margin_mv         50         83.1              97.1           87.3             72.8
startup width_change_pct         5          1.80              1.26           1.54             0.61
selftest count_diff              2          0                 1              1                0
csa_op margin_mv                 50         67.7              119.1          147.2            71.5
csa_loop pm_deg                  45         101.6             104.3          107.7            106.5
shaper_loop pm_deg               45         58.7              61.7           55.4             58.8
shaper_reset_loop pm_deg         45         58.6              61.7           55.4             58.8
holder_loop pm_deg               45         88.2              87.9           88.3             88.1
gm_loop pm_deg                   45         74.4              74.0           81.0             78.8
overload width_change_pct        5          0.38              0.20           0.39             0.34
selftest_return width_change_pct 5          0.24              0.12           0.15             0.12
================================ ========== ================= ============== ================ =================

Every figure holds at the four crossings. The overload bench gave exactly one OUT pulse for the 2 pC hit at each of them, and the self-test's return stroke (233 to 254 mV above VBL) gave none. The flag level VOVL was 0.240 V at cold_passives_low and 0.366 V at hot_passives_high, where the amplifier's lowest output at 200 fC was 0.323 V and 0.438 V. The peaking time at hot_passives_high, the hot crossing that the design review flags, was 18.26 ns in an earlier run on the circuits of commit 0d0d55e, because the shaper amplifier was too slow to hold its summing node as a virtual ground, 17.66 ns with the faster amplifier (design failures 12 and 21), and is 17.28 ns now. An earlier run on the circuits of commit fd76ba5 gave a linearity of 2.13% at cold_passives_low. With the redrawn core and its shorter routes it was 1.15% there, because the charge that the old RUNDOWN wiring dumped on C_W and the wiring on PG are gone (design failures 14); with the raised Rf and the restore it was 1.22%, and with the faster V-I loop it is 1.12%.

3 Mismatch at slow_cold
-----------------------

A 100-sample mismatch run of the offset bench at slow_cold (``make offset-cold``, fixed seeds, on the circuits of commit fd76ba5 with the extracted Wilkinson core) gave a threshold offset sigma of 0.86 fC against the 1.5 fC limit. The gain over the samples was 1.98 to 2.02 mV/fC, the discriminator's own offset had a sigma of 1.01 mV, and the hysteresis stayed between 2.35 and 2.99 mV. An earlier 30-sample run at slow_cold, on the circuits of commit 3f32bd1, gave 0.88 fC.
