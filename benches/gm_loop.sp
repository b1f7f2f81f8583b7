goslope gm_loop bench, V-I converter loop at idle and at the 200 fC peak

* ============================================================================
* gm_loop.sp        V-I converter loop, idle and at the peak
* ============================================================================

.include benches/drive.spice

.param level=1.0

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xbias    iref por vcl vrd ib_csa ib_sh ib_disc ib_wil ib_rc ib_ctl vdd 0 bias
* bias outputs not used here end in loads near a diode's level
rload1   ib_csa 0 60k
rload2   ib_sh 0 60k
rload3   ib_disc 0 60k
rload4   ib_ctl 0 60k
rload5   ib_wil 0 60k
rload6   ib_rc 0 60k

* ----------------------------------------------------------------------------
* core in its window, OUT_SH held through the shaper's output network
* ----------------------------------------------------------------------------
* OUT_SH comes from a source through R_o and C_o, as from the shaper. The
* window is open, and a bench source holds C_W mid-range so the copy current
* has a DC path and the copy stays in saturation.
.subckt held_core SH_SOURCE X XS VBL VCL VRD IB_WIL IB_RC VDD VSS
rshaper  SH_SOURCE sh 4.5k
cshaper  sh VSS 1p
vinteg   integ VSS {vdd}
vrun     run VSS 0
vclamp   clamp VSS 0
vcw      cw_source VSS 0.55
rcw      cw_source cw 1k
xcore    sh VBL integ run clamp VCL cw X XS IB_WIL VDD VSS wilkinson
xrundown cw VRD cmp IB_RC VDD VSS rundown_cmp
ccmp     cmp VSS 10f
.ends held_core

vlevel   sh_source 0 {level}

* ----------------------------------------------------------------------------
* probe at the break, X driving and XS loaded
* ----------------------------------------------------------------------------
xvoltage sh_source x_v xs_v vbl vcl vrd ib_wil_v ib_rc_v vdd 0 held_core
vinject  x_v xs_v dc 0 ac 1

xcurrent sh_source x_i xs_i vbl vcl vrd ib_wil_i ib_rc_i vdd 0 held_core
vsense   x_i xs_i dc 0
iinject  0 xs_i dc 0 ac 1

* both copies take their bias currents from the bench
iwil_v   vdd ib_wil_v 10u
irc_v    vdd ib_rc_v 10u
iwil_i   vdd ib_wil_i 10u
irc_i    vdd ib_rc_i 10u

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
.control
set num_threads=1
foreach level 1.0 0.56
  alterparam level = $level
  reset
  ac dec 40 10 10g
  let voltage_ratio = -v(x_v) / v(xs_v)
  let current_ratio = -i(vsense) / (1 + i(vsense))
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossover
  let margin = 180 + phase
  if $level > 0.9
    set pm_idle = $&margin
  else
    set pm_peak = $&margin
  end
end
echo "pm_idle_deg = $pm_idle"
echo "pm_peak_deg = $pm_peak"
let pm_deg = min($pm_idle, $pm_peak)
echo "pm_deg = $&pm_deg"
.endc
.end
