* ============================================================================
* loops.spice       channel with open loops for loop-gain benches
* ============================================================================

* ----------------------------------------------------------------------------
* driven channel, loops open
* ----------------------------------------------------------------------------
* A loop-gain bench places two of these side by side, one for the voltage
* injection and one for the current injection, so both share one operating
* point and one AC run. Loops not under test are closed by the bench, and
* so is the restore's RESET to the shaper's reset input.

.subckt open_channel FB IN SUM SUMG SH SENSE X XS RESET RESETS VDD VSS
xdrive   iref vbl gate inj_hi inj_lo VDD VSS drive
xthr     thr VSS threshold
xtest    test_en strobe VSS test_idle
xtube    IN VSS detector q=0
xch      IN out iref vbl thr gate inj_hi inj_lo test_en strobe VDD VSS
+        FB SUM SUMG SH SENSE X XS RESET RESETS csa_out channel_open
cout     out VSS 50f
.ends open_channel
