* ============================================================================
* channel.spice     goslope readout channel, one drift tube
* ============================================================================

* ----------------------------------------------------------------------------
* channel with its loops open
* ----------------------------------------------------------------------------
* Each feedback loop is broken at a gate: FB to IN for the preamplifier, SUM
* to SUMG for the shaper amplifier, SH to SENSE for the baseline holder and X
* to XS for the V-I converter. The loop-gain benches insert their probe there.
* The restore's RESET reaches the shaper as RESETS, so a bench can hold the
* reset transconductor engaged. CSA is the preamplifier's output, for the
* octal's estimated coupling into its neighbours' inputs.

.subckt channel_open IN OUT IREF VBL THR GATE INJ_HI INJ_LO TEST_EN STROBE VDD VSS
+                    FB SUM SUMG SH SENSE X XS RESET RESETS CSA

* bias and injection
xbias    IREF por vcl vrd vovl ib_csa ib_sh ib_disc ib_wil ib_rc ib_ctl ib_rst VDD VSS bias
xinject  TEST_EN STROBE INJ_HI INJ_LO IN VDD VSS inject

* front end
xcsa     IN CSA FB ib_csa VDD VSS csa
xshaper  CSA SH VBL RESETS vovl ovl ib_sh SUM SUMG SENSE VDD VSS shaper
xdisc    SH THR disc ib_disc VDD VSS disc

* charge-to-time converter
xcore    SH VBL integ run clamp vcl cw X XS ib_wil VDD VSS wilkinson
xrundown cw vrd cmp ib_rc VDD VSS rundown_cmp
xcontrol disc cmp GATE por OUT integ run clamp ib_ctl VDD VSS wilk_ctrl

* overload restore
xrestore por ovl disc run clamp ib_rst RESET VDD VSS restore

* wire loads between blocks, from a block pitch near 100 um at 0.1 fF/um
cw_csa   CSA VSS 10f
cw_sh    SH      VSS 15f
cw_disc  disc    VSS 10f
cw_cmp   cmp     VSS 10f
cw_integ integ   VSS 10f
cw_run   run     VSS 10f
cw_clamp clamp   VSS 10f
cw_por   por     VSS 20f
cw_reset RESET   VSS 10f
cw_ovl   ovl     VSS 10f
cw_vovl  vovl    VSS 10f

.ends channel_open

* ----------------------------------------------------------------------------
* channel
* ----------------------------------------------------------------------------

.subckt channel IN OUT IREF VBL THR GATE INJ_HI INJ_LO TEST_EN STROBE VDD VSS
xclosed  IN OUT IREF VBL THR GATE INJ_HI INJ_LO TEST_EN STROBE VDD VSS
+        IN sum sum sh sh x x reset reset csa_out channel_open
.ends channel

* ----------------------------------------------------------------------------
* channel with its preamplifier output brought out
* ----------------------------------------------------------------------------
* Closed as channel is. The octal couples each CSA into its neighbours' IN.

.subckt channel_tapped IN OUT IREF VBL THR GATE INJ_HI INJ_LO TEST_EN STROBE VDD VSS CSA
xclosed  IN OUT IREF VBL THR GATE INJ_HI INJ_LO TEST_EN STROBE VDD VSS
+        IN sum sum sh sh x x reset reset CSA channel_open
.ends channel_tapped
