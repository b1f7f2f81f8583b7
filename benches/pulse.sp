goslope pulse bench, one 100 fC hit

* ============================================================================
* pulse.sp          peaking time and width for one 100 fC hit
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=100f start=100n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(xch.sh) v(out) v(vdd)
tran 0.1n 800n 0 0.2n
write pulse.raw v(xch.sh) v(out) v(vdd)
meas tran baseline avg v(xch.sh) from=50n to=100n
meas tran lowest min v(xch.sh) from=100n to=300n
let gain_mv_per_fc = (baseline - lowest) * 1000 / 100
echo "gain_mv_per_fc = $&gain_mv_per_fc"
.endc
.end
