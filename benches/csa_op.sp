goslope csa_op bench, saturation margin of the preamplifier devices

* ============================================================================
* csa_op.sp         csa saturation margin, idle and at the 200 fC peak
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=200f start=100n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* The margin of each device is |vds| - |vdsat| of its BSIM4 instance, taken
* just before the pulse (idle) and at the sample where the csa output peaks.
* A list variable followed by [ reads as a subscript in ngspice, so every
* device vector is spelled out.
.control
set num_threads=1

* saved vectors
save v(xch.csa_out)
save @m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmf.msky130_fd_pr__pfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmc.msky130_fd_pr__pfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmc.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmnl.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmnl.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmpb.msky130_fd_pr__pfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmnf.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmnf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmnb.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmpl.msky130_fd_pr__pfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmpl.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmnr.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xclosed.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds]
save @m.xch.xclosed.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat]

tran 0.05n 200n 0 0.05n

* margin of each device in mV, over time
let margin_m1  = 1000 * (abs(@m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xch.xclosed.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mf  = 1000 * (abs(@m.xch.xclosed.xcsa.xmf.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xch.xclosed.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mc  = 1000 * (abs(@m.xch.xclosed.xcsa.xmc.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xch.xclosed.xcsa.xmc.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mnl = 1000 * (abs(@m.xch.xclosed.xcsa.xmnl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmnl.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mpb = 1000 * (abs(@m.xch.xclosed.xcsa.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mnf = 1000 * (abs(@m.xch.xclosed.xcsa.xmnf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmnf.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mnb = 1000 * (abs(@m.xch.xclosed.xcsa.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmnb.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mpl = 1000 * (abs(@m.xch.xclosed.xcsa.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmpl.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mnr = 1000 * (abs(@m.xch.xclosed.xcsa.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmnr.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mpr = 1000 * (abs(@m.xch.xclosed.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mnc = 1000 * (abs(@m.xch.xclosed.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xclosed.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat]))

* idle sample and peak sample
let out = v(xch.csa_out)
let idle = 0
let peak = 0
let k = 0
let points = length(time)
while k < points
  if time[k] < 95n
    let idle = k
  end
  if time[k] > 100n
    if out[k] > out[peak]
      let peak = k
    end
  end
  let k = k + 1
end
let idle_v = out[idle]
let swing_mv = 1000 * (out[peak] - out[idle])
let peak_ns = 1e9 * (time[peak] - 100n)
echo "csa_out_idle_v = $&idle_v"
echo "csa_swing_mv = $&swing_mv"
echo "csa_peak_ns = $&peak_ns"

* least margin over both samples
let margin_mv = 1e6
let idle_margin_mv = 1e6
let peak_margin_mv = 1e6
set least = none
let compared = 0
foreach device m1 mf mc mnl mpb mnf mnb mpl mnr mpr mnc
  let margin = margin_$device
  let at_idle = margin[idle]
  let at_peak = margin[peak]
  echo "$device: idle $&at_idle mV, peak $&at_peak mV"
  if at_idle < idle_margin_mv
    let idle_margin_mv = at_idle
  end
  if at_peak < peak_margin_mv
    let peak_margin_mv = at_peak
  end
  if at_idle < margin_mv
    let compared = 1
    let margin_mv = at_idle
    set least = "$device at idle"
  end
  if at_peak < margin_mv
    let compared = 1
    let margin_mv = at_peak
    set least = "$device at the peak"
  end
end
* no device compared (a vector of NaN, say) prints no margin, so the row fails
if compared = 0
  echo "error: no csa device gave a saturation margin"
else
  echo "idle_margin_mv = $&idle_margin_mv"
  echo "peak_margin_mv = $&peak_margin_mv"
  echo "margin_mv = $&margin_mv"
  echo "least margin: $least"
end
.endc
.end
