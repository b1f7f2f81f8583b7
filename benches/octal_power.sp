goslope octal power bench, idle octal

* ============================================================================
* octal_power.sp    idle supply power a channel from a transient
* ============================================================================

.include cells/channel.spice
.include cells/octal.spice
.include benches/detector.spice
.include benches/drive.spice
.include benches/octal.spice

vdd      vdd 0 {vdd}
xtube0   in0 0 detector q=0
xtube1   in1 0 detector q=0
xtube2   in2 0 detector q=0
xtube3   in3 0 detector q=0
xtube4   in4 0 detector q=0
xtube5   in5 0 detector q=0
xtube6   in6 0 detector q=0
xtube7   in7 0 detector q=0

xboard   in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+        vdd 0 octal_board code=37 level={vdd}

* Every supply pin draws from the one board supply, so its current is the
* sum over the eighteen pins. The average waits for the transient to settle,
* because a failed operating point quietly becomes a transient one.
.control
set num_threads=1
save i(vdd) v(vdd) v(out0) v(out7)
tran 1n 600n
meas tran supply avg i(vdd) from=400n to=600n
meas tran supply_level avg v(vdd) from=400n to=600n
meas tran output_high max v(out0) from=400n to=600n
let power_total_mw = -supply * supply_level * 1000
let power_per_channel_mw = power_total_mw / 8
echo "power_total_mw = $&power_total_mw"
echo "power_per_channel_mw = $&power_per_channel_mw"
.endc
.end
