goslope octal pulse bench, 100 fC into all eight channels together

* ============================================================================
* octal_pulse.sp    every channel fires once at the 10 fC code
* ============================================================================

.include cells/channel.spice
.include cells/octal.spice
.include benches/detector.spice
.include benches/drive.spice
.include benches/octal.spice

vdd      vdd 0 {vdd}
xtube0   in0 0 detector q=100f start=300n
xtube1   in1 0 detector q=100f start=300n
xtube2   in2 0 detector q=100f start=300n
xtube3   in3 0 detector q=100f start=300n
xtube4   in4 0 detector q=100f start=300n
xtube5   in5 0 detector q=100f start=300n
xtube6   in6 0 detector q=100f start=300n
xtube7   in7 0 detector q=100f start=300n

xboard   in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+        vdd 0 octal_board code=37 level={vdd}

* The THR bus settles through R_ISO C_LOC from the operating point, so the
* hits wait 300 ns.
.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vdd)
+    v(xboard.xoct.bus) v(xboard.xoct.thr3) v(xboard.vbl)
tran 0.1n 1u 0 0.2n
write octal_pulse.raw v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vdd)
+     v(xboard.xoct.bus) v(xboard.xoct.thr3) v(xboard.vbl)
meas tran threshold_below avg v(xboard.xoct.thr3) from=250n to=300n
meas tran baseline avg v(xboard.vbl) from=250n to=300n
let below_mv = (baseline - threshold_below) * 1000
echo "thr_below_vbl_mv = $&below_mv"
.endc
.end
