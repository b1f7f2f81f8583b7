goslope self-test bench, bench injection then test injection

* ============================================================================
* selftest.sp       test-mode count against a bench injection
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param period=6.25n edge=0.1n bench_at=301.05n inj_w=6.92 inj_l=6.92

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtube    in tube 0 detector_port

* ----------------------------------------------------------------------------
* bench injection
* ----------------------------------------------------------------------------
* A copy of the injection capacitor (6.92 um square, as in the inject block)
* takes the same 1.0 V step in 1 ns, and
* its current is sent into the tube node, so the bench charge is this
* corner's C_inj times the step. It starts 0.05 ns after a clock edge, where
* STROBE starts its step in test mode.
xcopy    step_top step_bottom sky130_fd_pr__cap_mim_m3_1 W={inj_w} L={inj_l} MF=1
vstep    step_top 0 pwl(0 0 {bench_at} 0 {bench_at+1n} 1.0)
vsense   step_bottom 0 0
fbench   tube 0 vsense 1

* ----------------------------------------------------------------------------
* self-test logic in d_cosim
* ----------------------------------------------------------------------------
vclk     clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vrst_n   rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
vtest    test_en_logic 0 pwl(0 0 800n 0 800.1n {vdd})
vlow     low 0 0
vhigh    high 0 {vdd}

* WIN_LO = 32 and WIN_HI = 44 around the 100 fC count of 37 at tt
abridge_in  [clk rst_n test_en_logic out low low high low low low low low low low high low high high low low]
+           [d_clk d_rst_n d_test_en d_hit d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+            d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] to_digital
acontrol    [d_clk d_rst_n d_test_en d_hit d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+            d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+           [d_strobe d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_pass] selftest
abridge_out [d_strobe d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_pass]
+           [strobe_logic c7 c6 c5 c4 c3 c2 c1 c0 done pass] to_analog

* An input event reaches Icarus after the bridge delay, and an analog step
* rejected inside that delay steps ngspice back behind Icarus. The delay is
* 1 ps to keep that window short.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* The co-simulation cannot step back, so its outputs carry no delay: with a
* delay, an analog step accepted inside it leaves Icarus ahead of ngspice.
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_cosim.vvp"] delay=0
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* logic outputs reach the channel through a gate's output resistance
rtest_en test_en_logic test_en 500
rstrobe  strobe_logic strobe 500

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(clk) v(out) v(xch.sh) v(strobe) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(pass) v(vdd)
tran 0.1n 1400n 0 0.2n
write selftest.raw v(clk) v(out) v(xch.sh) v(strobe) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(pass) v(vdd)
.endc
.end
