goslope power bench, idle channel

* ============================================================================
* power.sp          idle supply power from a transient
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=0

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* The supply current is averaged once the operating point has settled in a
* transient, because a failed operating point quietly becomes a transient one.
.control
set num_threads=1
save i(vdd) v(vdd) v(out)
tran 1n 400n
meas tran supply avg i(vdd) from=200n to=400n
meas tran output_high max v(out) from=200n to=400n
meas tran supply_level avg v(vdd) from=200n to=400n
let power_mw = -supply * supply_level * 1000
echo "power_mw = $&power_mw"
.endc
.end
