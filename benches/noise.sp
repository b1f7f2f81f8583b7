goslope noise bench, ENC at 20 pF

* ============================================================================
* noise.sp          ENC from .noise at OUT_SH and a transient gain
* ============================================================================

.include cells/channel.spice
.include benches/detector.spice
.include benches/drive.spice

vdd      vdd 0 {vdd}
xdrive   iref vbl gate inj_hi inj_lo vdd 0 drive
xthr     thr 0 threshold
xtest    test_en strobe 0 test_idle
xtube    in 0 detector q=100f start=100n

xch      in out iref vbl thr gate inj_hi inj_lo test_en strobe vdd 0 channel
cout     out 0 50f

* input reference for .noise, on a node of its own
vreference reference 0 dc 0 ac 1
rreference reference 0 1meg

* Devices are silent in a transient, so the transient gives only the peak
* gain, and the rms noise comes from .noise at the same operating point.
.control
set num_threads=1
save v(xch.sh)
tran 0.1n 300n 0 0.2n
meas tran baseline avg v(xch.sh) from=50n to=100n
meas tran lowest min v(xch.sh) from=100n to=300n
let volt_per_electron = (baseline - lowest) / (100e-15 / 1.602177e-19)
set volt_per_electron = $&volt_per_electron

* The last argument keeps each device's share, which the ENC split reads
* from noise_split.raw.
save all
noise v(xch.sh) vreference dec 20 1k 10g 1
setplot noise2
let noise_rms_uv = onoise_total * 1e6
let enc_e = onoise_total / $volt_per_electron
let volt_per_electron = $volt_per_electron
echo "noise_rms_uv = $&noise_rms_uv"
echo "enc_e = $&enc_e"
set filetype=ascii
write noise_split.raw all
.endc
.end
