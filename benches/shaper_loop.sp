goslope shaper_loop bench, shaper amplifier loop

* ============================================================================
* shaper_loop.sp       shaper amplifier loop
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice
.include benches/loops.spice

vdd      vdd 0 {vdd}

* ----------------------------------------------------------------------------
* probe at the break, SUM driving and SUMG loaded
* ----------------------------------------------------------------------------
xvoltage in_v in_v sum_v sumg_v sh sh x x reset_v reset_v vdd 0 open_channel
vinject  sum_v sumg_v dc 0 ac 1

xcurrent in_i in_i sum_i sumg_i sh_i sh_i x_i x_i reset_i reset_i vdd 0 open_channel
vsense   sum_i sumg_i dc 0
iinject  0 sumg_i dc 0 ac 1

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
.control
set num_threads=1
ac dec 40 10 10g
let voltage_ratio = -v(sum_v) / v(sumg_v)
let current_ratio = -i(vsense) / (1 + i(vsense))
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover when loop_db=0 fall=1
meas ac phase find loop_deg at=crossover
meas ac low_frequency_db find loop_db at=100
* wrap to (-360, 0] so an unwrapping offset cannot pass for margin
let pm_deg = 180 + phase - 360 * ceil(phase / 360)
echo "pm_deg = $&pm_deg"
.endc
.end
