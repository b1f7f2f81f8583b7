* ============================================================================
* octal.spice       eight channels with a shared threshold DAC
* ============================================================================

* ----------------------------------------------------------------------------
* octal
* ----------------------------------------------------------------------------
* Each channel keeps its own supply pair, so no channel's switching current
* flows in a neighbour's bond wire. The DAC, the splitter and the bus, each
* channel's C_LOC included, sit on VDDR and VSSR.

.subckt octal IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+             IREF VBL CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+             GATE INJ_HI INJ_LO TEST_EN STROBE
+             VDD0 VDD1 VDD2 VDD3 VDD4 VDD5 VDD6 VDD7 VSS0 VSS1 VSS2 VSS3 VSS4 VSS5 VSS6 VSS7
+             VDDR VSSR

* shared references
xsplit   IREF iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 idac VDDR VSSR ref_split
xdac     VBL idac CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 bus VDDR VSSR thr_dac
xbus     bus thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 VSSR thr_bus

* channels
xch0     IN0 OUT0 iref0 VBL thr0 GATE INJ_HI INJ_LO TEST_EN STROBE VDD0 VSS0 csa0 channel_tapped
xch1     IN1 OUT1 iref1 VBL thr1 GATE INJ_HI INJ_LO TEST_EN STROBE VDD1 VSS1 csa1 channel_tapped
xch2     IN2 OUT2 iref2 VBL thr2 GATE INJ_HI INJ_LO TEST_EN STROBE VDD2 VSS2 csa2 channel_tapped
xch3     IN3 OUT3 iref3 VBL thr3 GATE INJ_HI INJ_LO TEST_EN STROBE VDD3 VSS3 csa3 channel_tapped
xch4     IN4 OUT4 iref4 VBL thr4 GATE INJ_HI INJ_LO TEST_EN STROBE VDD4 VSS4 csa4 channel_tapped
xch5     IN5 OUT5 iref5 VBL thr5 GATE INJ_HI INJ_LO TEST_EN STROBE VDD5 VSS5 csa5 channel_tapped
xch6     IN6 OUT6 iref6 VBL thr6 GATE INJ_HI INJ_LO TEST_EN STROBE VDD6 VSS6 csa6 channel_tapped
xch7     IN7 OUT7 iref7 VBL thr7 GATE INJ_HI INJ_LO TEST_EN STROBE VDD7 VSS7 csa7 channel_tapped

* estimated coupling between neighbours until the octal is drawn: IN routes
* side by side, and each CSA output passing its neighbours' inputs
cin01    IN0 IN1 5f
cin12    IN1 IN2 5f
cin23    IN2 IN3 5f
cin34    IN3 IN4 5f
cin45    IN4 IN5 5f
cin56    IN5 IN6 5f
cin67    IN6 IN7 5f
ccsa01   csa0 IN1 1f
ccsa10   csa1 IN0 1f
ccsa12   csa1 IN2 1f
ccsa21   csa2 IN1 1f
ccsa23   csa2 IN3 1f
ccsa32   csa3 IN2 1f
ccsa34   csa3 IN4 1f
ccsa43   csa4 IN3 1f
ccsa45   csa4 IN5 1f
ccsa54   csa5 IN4 1f
ccsa56   csa5 IN6 1f
ccsa65   csa6 IN5 1f
ccsa67   csa6 IN7 1f
ccsa76   csa7 IN6 1f

* wire loads of the shared nets, from about 800 um of route at 0.1 fF/um
cw_bus   bus     VSSR 80f
cw_idac  idac    VSSR 20f

.ends octal
