goslope csa_loop bench, preamplifier loop, detector at IN

* ============================================================================
* csa_loop.sp          preamplifier loop, detector at IN
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice
.include benches/loops.spice

vdd      vdd 0 {vdd}

* ----------------------------------------------------------------------------
* probe at the break, FB driving and IN loaded
* ----------------------------------------------------------------------------
xvoltage fb_v in_v sum sum sh sh x x reset_v reset_v vdd 0 open_channel
vinject  fb_v in_v dc 0 ac 1

xcurrent fb_i in_i sum_i sum_i sh_i sh_i x_i x_i reset_i reset_i vdd 0 open_channel
vsense   fb_i in_i dc 0
iinject  0 in_i dc 0 ac 1

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
.control
set num_threads=1
ac dec 40 10 10g
let voltage_ratio = -v(fb_v) / v(in_v)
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
