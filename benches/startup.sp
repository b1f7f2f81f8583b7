goslope start-up bench, supply ramp then two 100 fC hits

* ============================================================================
* startup.sp        first width after power-up against the next
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

* VDD ramps in 1 us while VBL and the other references are already up.
vdd      vdd 0 pwl(0 0 1u {vdd})
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector2 q1=100f q2=100f start=10u spacing=2u

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1
save v(out) v(xch.sh) v(xch.xclosed.por)
tran 0.5n 12.6u 0 0.5n uic
write startup.raw v(out) v(xch.sh) v(xch.xclosed.por)
.endc
.end
