* ============================================================================
* drive.spice       bench sources for the channel pins
* ============================================================================

* ----------------------------------------------------------------------------
* reference pins
* ----------------------------------------------------------------------------
* Each level comes through a source resistance and a pad capacitance, as
* from a bench DAC. IREF is pushed into the pin from VDD.

.subckt drive IREF VBL GATE INJ_HI INJ_LO VDD VSS vbl=1.0 gate=0.2 inj_hi=1.2 inj_lo=0.2
iref     VDD IREF 10u
cref     IREF VSS 2p
vvbl     vbl_source VSS {vbl}
rvbl     vbl_source VBL 100
cvbl     VBL VSS 10p
vgate    gate_source VSS {gate}
rgate    gate_source GATE 100
cgate    GATE VSS 10p
vinj_hi  inj_hi_source VSS {inj_hi}
rinj_hi  inj_hi_source INJ_HI 50
cinj_hi  INJ_HI VSS 10p
vinj_lo  inj_lo_source VSS {inj_lo}
rinj_lo  inj_lo_source INJ_LO 50
cinj_lo  INJ_LO VSS 10p
.ends drive

* threshold 21.5 mV below the baseline, near 10 fC at the tt gain of 2.21 mV/fC (pulse bench)
.subckt threshold THR VSS vbl=1.0 below=21.5m
vthr     thr_source VSS {vbl-below}
rthr     thr_source THR 100
cthr     THR VSS 10p
.ends threshold

* test pins held low, as when the self-test logic is idle
.subckt test_idle TEST_EN STROBE VSS
rtest_en TEST_EN VSS 1k
rstrobe  STROBE VSS 1k
.ends test_idle
