goslope time-walk bench, 20 and 200 fC at a 10 fC threshold

* ============================================================================
* walk.sp           output delay of 20 fC against 200 fC
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param charge=100f below=600m

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold below={below}
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q={charge} start=100n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* The first run, with the threshold out of reach, gives this corner's gain.
* THR is then set 10 fC below VBL from that gain.
.control
set num_threads=1
save v(out) v(xch.sh) v(vdd)
tran 0.1n 200n 0 0.1n
meas tran baseline avg v(xch.sh) from=50n to=100n
meas tran lowest min v(xch.sh) from=100n to=200n
let below_10fc = (baseline - lowest) / 10
let half = v(vdd)[0] / 2
set half = $&half
let threshold_mv = below_10fc * 1000
echo "threshold_mv = $&threshold_mv"

set below = $&below_10fc
alterparam below = $below
alterparam charge = 20e-15
reset
tran 0.1n 200n 0 0.1n
meas tran rise_20fc when v(out)=$half rise=1
set rise_20fc = $&rise_20fc

alterparam charge = 200e-15
reset
tran 0.1n 200n 0 0.1n
meas tran rise_200fc when v(out)=$half rise=1

let walk_ns = ($rise_20fc - rise_200fc) * 1e9
echo "walk_ns = $&walk_ns"
.endc
.end
