goslope core linearity bench, rundown time of the Wilkinson core alone

* ============================================================================
* core_linearity.sp   core rundown time against charge, 20 to 200 fC
* ============================================================================

* CR-RC2 pulses with a 14 ns peak, 2.2 mV/fC below VBL at the peak. Each hit
* starts so that it crosses a 10 fC threshold exactly at its window, one hit
* every microsecond; the crossing times below follow from that shape.
.param tau=7n gain=2.2m spacing=1u first=0.5u
.param q1=20   q2=40   q3=70   q4=100  q5=140  q6=200
.param c1=5.33n c2=3.25n c3=2.29n c4=1.86n c5=1.54n c6=1.26n

vdd      vdd 0 {vdd}

* shaper amplifier output and its R_o (xschem/shaper.sch, RO)
bamp     amp 0 v = 1.0 - gain * (
+          q1 * pow(max(time - first + c1, 0) / (2 * tau), 2) * exp(2 - max(time - first + c1, 0) / tau)
+        + q2 * pow(max(time - first - spacing + c2, 0) / (2 * tau), 2) * exp(2 - max(time - first - spacing + c2, 0) / tau)
+        + q3 * pow(max(time - first - 2 * spacing + c3, 0) / (2 * tau), 2) * exp(2 - max(time - first - 2 * spacing + c3, 0) / tau)
+        + q4 * pow(max(time - first - 3 * spacing + c4, 0) / (2 * tau), 2) * exp(2 - max(time - first - 3 * spacing + c4, 0) / tau)
+        + q5 * pow(max(time - first - 4 * spacing + c5, 0) / (2 * tau), 2) * exp(2 - max(time - first - 4 * spacing + c5, 0) / tau)
+        + q6 * pow(max(time - first - 5 * spacing + c6, 0) / (2 * tau), 2) * exp(2 - max(time - first - 5 * spacing + c6, 0) / tau))
xro      amp sh 0 sky130_fd_pr__res_high_po W=1.41 L=18.35 mult=1 m=1
csh      sh 0 15f

* reference pins
iib      vdd ib 10u
vvbl     vbl_source 0 1.0
rvbl     vbl_source vbl 100
cvbl     vbl 0 10p
vvcl     vcl_source 0 0.40
rvcl     vcl_source vcl 1k
cvcl     vcl 0 10p

* control pins: a 40 ns window from each crossing, then 500 ns of rundown,
* clamped in between
vinteg   integ_source 0 pulse(0 {vdd} {first} 0.5n 0.5n 39.5n {spacing})
rinteg   integ_source integ 100
cinteg   integ 0 10f
vrun     run_source 0 pulse(0 {vdd} {first + 40n} 0.5n 0.5n 499.5n {spacing})
rrun     run_source run 100
crun     run 0 10f
vclamp   clamp_source 0 pulse({vdd} 0 {first} 0.5n 0.5n 540n {spacing})
rclamp   clamp_source clamp 100
cclamp   clamp 0 10f

* core, with the rundown comparator's input as the load on CW
xcore    sh vbl integ run clamp vcl cw x x ib vdd 0 wilkinson
ccw      cw 0 25f

* rundown time from the end of each window to VCL - 20 mV
.csparam first={first} spacing={spacing} half={vdd / 2}

.control
set num_threads=1
save v(cw) v(sh) v(integ) v(x)

* The maximum step resolves the 0.5 ns control edges. At 0.5 ns the charge
* that the switches put on CW at the window's edges changed from hit to hit
* by a few mV, which read as integral error.
tran 0.1n 6.2u 0 0.1n
write core_linearity.raw v(cw) v(sh) v(integ) v(x)

* A measure that finds nothing leaves its vector as it was, so each one
* starts from -1 and is checked.
compose charge values 20 40 70 100 140 200
let rundown = vector(6)
let missing = 0
let k = 0
while k < 6
  let from = first + k * spacing
  let after = from + 40n
  let run = -1
  meas tran run trig v(integ) val=$&half fall=1 td=$&from targ v(cw) val=0.38 fall=1 td=$&after
  if run <= 0
    echo error: no rundown crossing in hit $&k
    let missing = missing + 1
  end
  let rundown[k] = run
  let k = k + 1
end

* end-point line through 20 and 200 fC
let slope = (rundown[5] - rundown[0]) / (charge[5] - charge[0])
let deviation = abs(rundown - rundown[0] - slope * (charge - charge[0]))
let inl_pct = 100 * vecmax(deviation) / rundown[5]
let gain_ns_per_fc = slope * 1e9
let rundown_ns_20 = rundown[0] * 1e9
let rundown_ns_200 = rundown[5] * 1e9
if missing = 0
  print inl_pct gain_ns_per_fc rundown_ns_20 rundown_ns_200
end
.endc
.end
