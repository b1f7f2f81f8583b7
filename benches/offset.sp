goslope offset bench, threshold sweep with no signal

* ============================================================================
* offset.sp         threshold offset of one mismatch sample
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=100f start=1500n

* THR rises through the baseline at 0.1 mV/ns, falls back, then leaves the
* way clear for the gain hit.
vthr     thr_source 0 pwl(0 0.97 100n 0.97 700n 1.03 1300n 0.97 1320n 0.7)
rthr     thr_source thr 100
cthr     thr 0 10p

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(xch.sh) v(xch.xclosed.disc) v(thr) v(vbl) v(vdd)
tran 0.2n 1700n 0 1n
let half = v(vdd)[0] / 2
set half = $&half
meas tran fire when v(xch.xclosed.disc)=$half rise=1
meas tran release when v(xch.xclosed.disc)=$half fall=1
meas tran thr_fire find v(thr) at=fire
meas tran thr_release find v(thr) at=release
meas tran reference avg v(vbl) from=50n to=100n
meas tran baseline avg v(xch.sh) from=1400n to=1500n
meas tran lowest min v(xch.sh) from=1500n to=1700n
let gain_mv_per_fc = (baseline - lowest) * 1000 / 100
let offset_fc = (thr_fire - reference) * 1000 / gain_mv_per_fc
let hysteresis_mv = (thr_fire - thr_release) * 1000
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_fc = $&offset_fc"
.endc
.end
