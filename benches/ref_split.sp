goslope ref_split bench, copy error and headroom of the nine reference copies

* ============================================================================
* ref_split.sp      reference splitter copy error and headroom
* ============================================================================

.include benches/drive.spice

vddr     vddr 0 {vdd}
vdd      vdd  0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vddr 0 drive

xsplit   iref iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 idac vddr 0 ref_split

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* Every output returns through its own sensing source to one load level,
* which the sweep below moves over the headroom range.

vsense0  iref0 load 0
vsense1  iref1 load 0
vsense2  iref2 load 0
vsense3  iref3 load 0
vsense4  iref4 load 0
vsense5  iref5 load 0
vsense6  iref6 load 0
vsense7  iref7 load 0
vsensed  idac  load 0
vload    load  0 0.76

* ----------------------------------------------------------------------------
* channel level
* ----------------------------------------------------------------------------
* A channel's bias cell, fed 10 uA from the bench, gives the level its IREF
* pin sits at in this corner. The copies are judged at that level.

ichannel vdd ch_iref 10u
xchannel ch_iref ch_por ch_vcl ch_vrd ch_vovl ch_csa ch_sh ch_disc ch_wil ch_rc ch_ctl ch_rst vdd 0 bias

.control
set num_threads=1
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsensed)
save i(vddr) v(load) v(ch_iref) v(iref) v(xsplit.pbias)

* level of a channel's IREF pin
op
let channel_v = v(ch_iref)
let iref_pin_v = v(iref)
let pbias_v = v(xsplit.pbias)
echo "channel_iref_v = $&channel_v"
echo "iref_pin_v = $&iref_pin_v"
echo "pbias_v = $&pbias_v"
set channel_level = "$&channel_v"

* copies over the output range
dc vload 0.3 1.3 0.01
let channel_v = $channel_level
let level = v(load)
let points = length(level)
let at_channel = 0
let at_low = 0
let at_high = points - 1
let k = 0
while k < points
  if abs(level[k] - channel_v) < abs(level[at_channel] - channel_v)
    let at_channel = k
  end
  let k = k + 1
end

* copy error at the channel level and at both ends of the range, in percent
let copy_error_pct = 0
let headroom_error_pct = 0
let compared = 0
foreach output vsense0 vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsensed
  let deviation = 100 * (i($output) / 10u - 1)
  let at_level = deviation[at_channel]
  let at_0v3 = deviation[at_low]
  let at_1v3 = deviation[at_high]
  echo "$output: $&at_level % at the channel level, $&at_0v3 % at 0.3 V, $&at_1v3 % at 1.3 V"
  let compared = compared + 1
  if abs(at_level) > copy_error_pct
    let copy_error_pct = abs(at_level)
  end
  if abs(at_0v3) > headroom_error_pct
    let headroom_error_pct = abs(at_0v3)
  end
  if abs(at_1v3) > headroom_error_pct
    let headroom_error_pct = abs(at_1v3)
  end
end

* VDDR current at the channel level, the pushed IREF included
let supply = -i(vddr)
let supply_ua = supply[at_channel] * 1e6
echo "supply_ua = $&supply_ua"
if compared = 9
  echo "copy_error_pct = $&copy_error_pct"
  echo "headroom_error_pct = $&headroom_error_pct"
else
  echo "error: only $&compared copies were compared"
end

* start-up from every node at VSS, with VDDR and IREF on at once, IREF0
* judged against its own level so that a sample's mismatch is not counted
let copy0 = i(vsense0)
let final0 = copy0[at_channel]
set final_copy = "$&final0"
alter vload dc = $channel_level
tran 10n 20u uic
let copy = i(vsense0) / $final_copy
let points = length(copy)
let settled = 0
let k = 0
while k < points
  if abs(copy[k] - 1) > 0.01
    let settled = k
  end
  let k = k + 1
end
if settled < points - 1
  let settle_us = time[settled] * 1e6
  echo "settle_us = $&settle_us"
else
  echo "error: IREF0 did not settle to 1% within the run"
end
.endc
.end
