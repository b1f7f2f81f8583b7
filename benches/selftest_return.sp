goslope self-test return bench, a whole self-test then a 100 fC hit

* ============================================================================
* selftest_return.sp  return stroke of a self-test, then a hit
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param period=6.25n edge=0.1n

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold

* A lone 100 fC hit from the operating point gives the reference width. The
* same hit comes again 2 us after the return stroke, which falls near 1.3 us.
xtube    in 0 detector2 q1=100f q2=100f start=100n spacing=3.2u

* ----------------------------------------------------------------------------
* self-test logic in d_cosim
* ----------------------------------------------------------------------------
vclk     clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vrst_n   rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
vtest    test_en_logic 0 pwl(0 0 800n 0 800.1n {vdd})
vlow     low 0 0
vhigh    high 0 {vdd}

* WIN_LO = 32 and WIN_HI = 44
abridge_in  [clk rst_n test_en_logic out low low high low low low low low low low high low high high low low]
+           [d_clk d_rst_n d_test_en d_hit d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+            d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] to_digital
acontrol    [d_clk d_rst_n d_test_en d_hit d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+            d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+           [d_strobe d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_pass] selftest
abridge_out [d_strobe d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_pass]
+           [strobe_logic c7 c6 c5 c4 c3 c2 c1 c0 done pass] to_analog

* 1 ps input delay, as in the selftest bench, to keep the window short in
* which a rejected analog step would step ngspice back behind Icarus
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest_cosim.vvp"] delay=0
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

rtest_en test_en_logic test_en 500
rstrobe  strobe_logic strobe 500

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(out) v(xch.sh) v(strobe) v(done)
tran 0.1n 3.7u 0 0.2n
write selftest_return.raw v(out) v(xch.sh) v(strobe) v(done)
meas tran stroke when v(strobe)=0.9 fall=1
meas tran highest max v(xch.sh) from=1.2u to=1.6u
meas tran baseline_at_hit find v(xch.sh) at=3.29u
let stroke_to_hit_ns = (3.3e-6 - stroke) * 1e9
let stroke_swing_mv = (highest - 1.0) * 1000
echo "stroke_to_hit_ns = $&stroke_to_hit_ns"
echo "stroke_swing_mv = $&stroke_swing_mv"
echo "baseline_at_hit_v = $&baseline_at_hit"
.endc
.end
