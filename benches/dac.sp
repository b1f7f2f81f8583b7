goslope threshold DAC bench, every code and a full-scale step

* ============================================================================
* dac.sp            threshold DAC staircase, settling and range in fC
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

.param tsweep=20u tcode=3u tstep=2u hold=12u

vdd      vdd 0 {vdd}

* ----------------------------------------------------------------------------
* DAC and its THR bus
* ----------------------------------------------------------------------------
* The second drive gives the DAC its own VBL (1.0 V, 100 ohm, 10 pF) and
* pushes 10 uA into IDAC. Its other outputs are left unused.

xdacdrv  idac vbl_dac gate_dac inj_hi_dac inj_lo_dac vdd 0 drive
xdac     vbl_dac idac code7 code6 code5 code4 code3 code2 code1 code0 thr vdd 0 thr_dac

cbus     thr 0 5p
riso0    thr thr0 100k
cloc0    thr0 0 2p
riso1    thr thr1 100k
cloc1    thr1 0 2p
riso2    thr thr2 100k
cloc2    thr2 0 2p
riso3    thr thr3 100k
cloc3    thr3 0 2p
riso4    thr thr4 100k
cloc4    thr4 0 2p
riso5    thr thr5 100k
cloc5    thr5 0 2p
riso6    thr thr6 100k
cloc6    thr6 0 2p
riso7    thr thr7 100k
cloc7    thr7 0 2p

* ----------------------------------------------------------------------------
* code pins
* ----------------------------------------------------------------------------
* Each pin is a single full-scale pulse in series with one bit of a binary
* counter. The pulse (code 255 from tstep for hold) ends before the counter
* starts at tsweep, so the two never add, and the counter then holds each
* code for tcode.

vstep0   code0 count0 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount0  count0 0 pulse(0 {vdd} {tsweep+1*tcode} 1n 1n {1*tcode-1n} {2*tcode})
vstep1   code1 count1 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount1  count1 0 pulse(0 {vdd} {tsweep+2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vstep2   code2 count2 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount2  count2 0 pulse(0 {vdd} {tsweep+4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vstep3   code3 count3 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount3  count3 0 pulse(0 {vdd} {tsweep+8*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vstep4   code4 count4 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount4  count4 0 pulse(0 {vdd} {tsweep+16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
vstep5   code5 count5 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount5  count5 0 pulse(0 {vdd} {tsweep+32*tcode} 1n 1n {32*tcode-1n} {64*tcode})
vstep6   code6 count6 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount6  count6 0 pulse(0 {vdd} {tsweep+64*tcode} 1n 1n {64*tcode-1n} {128*tcode})
vstep7   code7 count7 pulse(0 {vdd} {tstep} 1n 1n {hold} 1)
vcount7  count7 0 pulse(0 {vdd} {tsweep+128*tcode} 1n 1n {128*tcode-1n} {256*tcode})

* ----------------------------------------------------------------------------
* one channel for the gain at this corner
* ----------------------------------------------------------------------------

xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thrch 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=100f start=100n

xch      in out iref vbl thrch gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

.control
set num_threads=1

* ---------------------------------------------------------------- gain
save v(xch.sh)
tran 0.1n 800n 0 0.2n
meas tran baseline avg v(xch.sh) from=50n to=100n
meas tran lowest min v(xch.sh) from=100n to=300n
let gain_mv_per_fc = (baseline - lowest) * 1000 / 100
echo "gain_mv_per_fc = $&gain_mv_per_fc"
set gain_text = "$&gain_mv_per_fc"

* ---------------------------------------------------------------- staircase
* A failed measure keeps its old value, so each one starts from a level
* no code can give and is refused if it still holds it.
destroy all
save v(vbl_dac) v(thr) v(thr0) v(xdac.d7)
tran 10n 790u 0 100n
write dac.raw v(vbl_dac) v(thr) v(thr0)

let drop = v(vbl_dac) - v(thr)
let drop_local = v(vbl_dac) - v(thr0)
let unset = 1e6
let levels = vector(256)
let complete = 1
let code = 0
while code < 256
  let at_time = 20u + (code + 1) * 3u - 20n
  let level = unset
  meas tran level find drop at=$&at_time
  if level = unset
    let complete = 0
  end
  let levels[code] = level
  let code = code + 1
end

if complete = 1
  let lsb = (levels[255] - levels[0]) / 255
  let steps = levels[1,255] - levels[0,254]
  let dnl = steps / lsb - 1
  let inl = (levels - levels[0]) / lsb - vector(256)
  let lsb_mv = lsb * 1000
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  let smallest_step = vecmin(steps)
  let monotonic = 0
  if smallest_step > 0
    let monotonic = 1
  end
  let full_scale_mv = levels[255] * 1000
  let full_scale_fc = full_scale_mv / $gain_text
  echo "lsb_mv = $&lsb_mv"
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
  echo "monotonic = $&monotonic"
  echo "full_scale_mv = $&full_scale_mv"
  echo "full_scale_fc = $&full_scale_fc"
end

* ---------------------------------------------------------------- settling
* Code 0 to 255 at tstep, judged at one channel's own input behind R_ISO,
* the last point to settle.
let final = unset
meas tran final find drop_local at=13.9u
let low_time = unset
let high_time = unset
if complete = 1
  let band_low = final - 0.5 * lsb
  let band_high = final + 0.5 * lsb
  meas tran low_time when drop_local=$&band_low cross=last from=2u to=13.9u
  meas tran peak max drop_local from=2u to=13.9u
  if peak > band_high
    meas tran high_time when drop_local=$&band_high cross=last from=2u to=13.9u
  end
end
if low_time < unset
  let last_out = low_time
  if high_time < unset
    if high_time > low_time
      let last_out = high_time
    end
  end
  let settle_us = (last_out - 2u) * 1e6
  echo "settle_us = $&settle_us"
end

* ---------------------------------------------------------------- headroom
let d7_low = unset
meas tran d7_low min v(xdac.d7) from=10u to=13.9u
if d7_low < unset
  echo "sink_headroom_v = $&d7_low"
end
.endc
.end
