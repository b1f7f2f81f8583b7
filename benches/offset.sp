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
xtube    in 0 detector q=100f start=3500n

* THR rises through the baseline at 0.02 mV/ns, falls back, then leaves the
* way clear for the gain hit. The ramp is slow so that the discriminator's
* delay adds under 0.2 mV to either crossing.
vthr     thr_source 0 pwl(0 0.985 100n 0.985 1600n 1.015 3100n 0.985 3120n 0.7)
rthr     thr_source thr 100
cthr     thr 0 10p

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(xch.sh) v(xch.xclosed.disc) v(thr) v(vbl) v(vdd)
tran 0.5n 3700n 0 1n
let half = v(vdd)[0] / 2
set half = $&half
meas tran fire when v(xch.xclosed.disc)=$half rise=1
meas tran release when v(xch.xclosed.disc)=$half fall=1
meas tran thr_fire find v(thr) at=fire
meas tran thr_release find v(thr) at=release
meas tran reference avg v(vbl) from=50n to=100n
meas tran baseline avg v(xch.sh) from=3400n to=3500n
meas tran lowest min v(xch.sh) from=3500n to=3700n
let gain_mv_per_fc = (baseline - lowest) * 1000 / 100
let offset_fc = (thr_fire - reference) * 1000 / gain_mv_per_fc
let hysteresis_mv = (thr_fire - thr_release) * 1000
let disc_offset_mv = ((thr_fire + thr_release) / 2 - baseline) * 1000
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "hysteresis_mv = $&hysteresis_mv"
echo "disc_offset_mv = $&disc_offset_mv"
echo "offset_fc = $&offset_fc"
.endc
.end
