goslope crosstalk bench, 200 fC into channel 3 with the others idle

* ============================================================================
* crosstalk.sp      idle channels' OUT_SH against channel 3's swing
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
xtube3   in3 0 detector q=200f start=300n
xtube4   in4 0 detector q=0
xtube5   in5 0 detector q=0
xtube6   in6 0 detector q=0
xtube7   in7 0 detector q=0

xboard   in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+        vdd 0 octal_board code=37 level={vdd}

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vdd)
+    v(xboard.xoct.xch0.sh) v(xboard.xoct.xch1.sh) v(xboard.xoct.xch2.sh) v(xboard.xoct.xch3.sh)
+    v(xboard.xoct.xch4.sh) v(xboard.xoct.xch5.sh) v(xboard.xoct.xch6.sh) v(xboard.xoct.xch7.sh)
tran 0.1n 1.5u 0 0.2n
write crosstalk.raw v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vdd)
+     v(xboard.xoct.xch0.sh) v(xboard.xoct.xch1.sh) v(xboard.xoct.xch2.sh) v(xboard.xoct.xch3.sh)
+     v(xboard.xoct.xch4.sh) v(xboard.xoct.xch5.sh) v(xboard.xoct.xch6.sh) v(xboard.xoct.xch7.sh)
.endc
.end
