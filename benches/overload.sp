goslope overload bench, 100 fC hit 2 us after a 2 pC hit

* ============================================================================
* overload.sp       width after an overload against a lone width
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param overload=2p

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector2 q1={overload} q2=100f start=100n spacing=2u

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* The second run has no overload, so its 100 fC hit at the same time gives
* the lone width from the same operating point.
.control
set num_threads=1
save v(out) v(xch.sh) v(xch.xclosed.xshaper.outa)
tran 0.1n 2.6u 0 0.2n
write overload.raw v(out) v(xch.sh) v(xch.xclosed.xshaper.outa)
meas tran baseline_2us find v(xch.sh) at=2.09u
echo "baseline_at_hit_v = $&baseline_2us"

alterparam overload = 0
reset
tran 0.1n 2.6u 0 0.2n
write lone.raw v(out) v(xch.sh)
.endc
.end
