goslope double-pulse bench, two 200 fC hits 500 ns apart

* ============================================================================
* double.sp         width change of a second hit after 500 ns
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector2 q1=200f q2=200f start=100n spacing=500n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(out) v(xch.sh)
tran 0.1n 1400n 0 0.2n
write double.raw v(out) v(xch.sh)
.endc
.end
