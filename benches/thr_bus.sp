goslope thr_bus bench, kickback on one tap and settling of the threshold bus

* ============================================================================
* thr_bus.sp        threshold bus kickback isolation and settling
* ============================================================================

* ----------------------------------------------------------------------------
* DAC output
* ----------------------------------------------------------------------------
* The DAC is its output resistance R_T from its level, code 37 until 6 us,
* then code 255 (0.58 mV a code below VBL at tt).

vdac     dac_level 0 pwl(0 0.9785 6u 0.9785 6.001u 0.8521)
rdac     dac_level bus 11.6k

xbus     bus thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 0 thr_bus

* ----------------------------------------------------------------------------
* kickback
* ----------------------------------------------------------------------------
* A 1 V step in 1 ns through 30 fF puts 30 fC into THR3, as a switching
* discriminator's input does.

vkick    kick 0 pwl(0 0 1u 0 1.001u 1)
ckick    kick thr3 30f

.control
set num_threads=1
save v(bus) v(thr0) v(thr1) v(thr2) v(thr3) v(thr4) v(thr5) v(thr6) v(thr7)
tran 0.1n 26u 0 5n

* kick on THR3 and the largest excursion of the seven other taps
meas tran base3 find v(thr3) at=0.99u
meas tran high3 max v(thr3) from=1u to=6u
let kick_mv = (high3 - base3) * 1000
echo "kick_mv = $&kick_mv"

meas tran base_bus find v(bus) at=0.99u
meas tran high_bus max v(bus) from=1u to=6u
let bus_uv = (high_bus - base_bus) * 1e6
echo "bus_uv = $&bus_uv"

let neighbour_uv = 0
let compared = 0
foreach tap thr0 thr1 thr2 thr4 thr5 thr6 thr7
  meas tran base find v($tap) at=0.99u
  meas tran high max v($tap) from=1u to=6u
  meas tran low min v($tap) from=1u to=6u
  let excursion = 1e6 * (high - base)
  if base - low > high - base
    let excursion = 1e6 * (base - low)
  end
  echo "$tap: $&excursion uV"
  if excursion > neighbour_uv
    let neighbour_uv = excursion
  end
  let compared = compared + 1
end
if compared = 7
  echo "neighbour_uv = $&neighbour_uv"
else
  echo "error: only $&compared neighbours were compared"
end

* THR3 back within half a code of its level after the kick
let thr3 = v(thr3)
let points = length(time)
let last = -1
let k = 0
while k < points
  if time[k] > 1u
    if time[k] < 6u
      if abs(thr3[k] - base3) > 0.29m
        let last = k
      end
    end
  end
  let k = k + 1
end
if last > 0
  let kick_settle_ns = (time[last] - 1u) * 1e9
  echo "kick_settle_ns = $&kick_settle_ns"
else
  echo "error: no kick was seen on THR3"
end

* slowest tap within half a code of its final level after the code step
let bus_settle_us = 0
let stepped = 0
foreach tap thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7
  let level = v($tap)
  let final = 0.8521
  let last = -1
  let k = 0
  while k < points
    if time[k] > 6u
      if abs(level[k] - final) > 0.29m
        let last = k
      end
    end
    let k = k + 1
  end
  if last > 0
    if last < points - 1
      let settle = (time[last] - 6u) * 1e6
      if settle > bus_settle_us
        let bus_settle_us = settle
      end
      let stepped = stepped + 1
    end
  end
end
if stepped = 8
  echo "bus_settle_us = $&bus_settle_us"
else
  echo "error: $&stepped of 8 taps settled to half a code within the run"
end
.endc
.end
