goslope gm_loop bench, V-I converter loop at idle and at the 200 fC peak

* ============================================================================
* gm_loop.sp        V-I converter loop, idle and at the peak
* ============================================================================

.include benches/drive.spice

.param level=1.0

vdd      vdd 0 {vdd}

* ----------------------------------------------------------------------------
* core in its window, OUT_SH held through the shaper's output network
* ----------------------------------------------------------------------------
* OUT_SH comes from a source through R_o and C_o, as from the shaper. The
* window is open, and a bench source holds C_W mid-range so the copy current
* has a DC path and the copy stays in saturation. Each probe copy has its own
* references and bias: a shared VBL lets the 1 A current injection of one copy
* disturb the loop of the other.
.subckt held_core SH_SOURCE X XS VDD VSS
xdrive   iref vbl gate inj_hi inj_lo VDD VSS drive
xbias    iref por vcl vrd vovl ib_csa ib_sh ib_disc ib_wil ib_rc ib_ctl ib_rst VDD VSS bias
rload1   ib_csa VSS 60k
rload2   ib_sh VSS 60k
rload3   ib_disc VSS 60k
rload4   ib_ctl VSS 60k
rshaper  SH_SOURCE sh 4.5k
cshaper  sh VSS 1p
vinteg   integ VSS {vdd}
vrun     run VSS 0
vclamp   clamp VSS 0
vcw      cw_source VSS 0.55
rcw      cw_source cw 1k
xcore    sh vbl integ run clamp vcl cw X XS ib_wil VDD VSS wilkinson
xrundown cw vrd cmp ib_rc VDD VSS rundown_cmp
ccmp     cmp VSS 10f
.ends held_core

vlevel   sh_source 0 {level}

* ----------------------------------------------------------------------------
* probe at the break, X driving and XS loaded
* ----------------------------------------------------------------------------
xvoltage sh_source x_v xs_v vdd 0 held_core
vinject  x_v xs_v dc 0 ac 1

xcurrent sh_source x_i xs_i vdd 0 held_core
vsense   x_i xs_i dc 0
iinject  0 xs_i dc 0 ac 1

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
  let margin = 180 + phase - 360 * ceil(phase / 360)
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
