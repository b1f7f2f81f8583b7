goslope linearity bench, width against charge

* ============================================================================
* linearity.sp      width for 20 to 200 fC, one hit a run
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param charge=100f

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q={charge} start=100n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* The hit latch of the control block also has a DC solution at mid-rail,
* which gmin stepping found at ff and -40 C even from a nodeset, so the
* operating point holds it idle.
.ic v(xch.xclosed.xcontrol.hit)=0

* Each charge starts again from the operating point, so no hit sees the
* baseline holder's residue of the one before.
.control
set num_threads=1
save v(out) v(xch.sh) v(xch.xclosed.xshaper.outa) v(xch.xclosed.vovl)
foreach charge 20e-15 40e-15 70e-15 100e-15 140e-15 200e-15
  alterparam charge = $charge
  reset
  tran 0.1n 900n 0 0.2n
  write linearity_{$charge}.raw v(out) v(xch.sh)
end

* amplifier swing at 200 fC
* The plot left after the loop is the 200 fC run. The amplifier output swings
* further than OUT_SH and must stay above 0.25 V for its output stage, and
* above the overload flag's level VOVL.
meas tran amp_lowest min v(xch.xclosed.xshaper.outa) from=100n to=400n
meas tran flag_level avg v(xch.xclosed.vovl) from=50n to=100n
let flag_margin_mv = (amp_lowest - flag_level) * 1000
echo "amp_low_v = $&amp_lowest"
echo "flag_margin_mv = $&flag_margin_mv"
.endc
.end
