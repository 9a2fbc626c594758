Furca calibration threshold terms, two calibration steps of integrator 1 at one code
.include $ROOT/benches/modulator.inc

.param trimmed_0=1 trimmed_1=1 trimmed_2=1 trimmed_3=0

iphoto iin 0 0
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)

* control lines as the logic drives them in two steps of the search, 3 ns after a rising edge
* The first step starts from a long reset, as the search's first step does. The second follows it
* after one cycle of reset, as every later step does, while the divider taps still carry the kick
* of the reset that pulled y1 back from the first ramp.
ven en_source 0 {vdd}
vcal cal_source 0 {vdd}
vrst2 rst2_source 0 {vdd}
vrst1 rst1_source 0 pwl(0 {vdd} 0.253u {vdd} 0.254u 0 1.503u 0 1.504u {vdd} 1.628u {vdd} 1.629u 0)
vforce force_source 0 pwl(0 0 0.253u 0 0.254u {vdd} 1.253u {vdd} 1.254u 0
+ 1.628u 0 1.629u {vdd} 2.628u {vdd} 2.629u 0)
vt0 t0_source 0 {trimmed_0*vdd}
vt1 t1_source 0 {trimmed_1*vdd}
vt2 t2_source 0 {trimmed_2*vdd}
vt3 t3_source 0 {trimmed_3*vdd}
ren en_source en 50
rcal cal_source cal 50
rrst2 rst2_source rst2 50
rrst1 rst1_source rst1 50
rforce force_source force 50
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(xfurca.y1) v(xfurca.vcm) v(xfurca.vcal)
tran 1n 2.8u 0 1n

* at rest before the first release, 36 ns after it, and 1 ns before each step's comparing edge
meas tran y1_rest find v(xfurca.y1) at=0.249u
meas tran vcm_rest find v(xfurca.vcm) at=0.249u
meas tran y1_start find v(xfurca.y1) at=0.29u
meas tran y1_first find v(xfurca.y1) at=1.374u
meas tran vcal_first find v(xfurca.vcal) at=1.374u
meas tran y1_later find v(xfurca.y1) at=2.749u
meas tran vcal_later find v(xfurca.vcal) at=2.749u
let ota_offset_mv = 1e3*(y1_rest - vcm_rest)
let injection_mv = 1e3*(y1_start - y1_rest)
let tap_error_mv = 1e3*(vcm_rest - vcal_first - 0.395)
let step_shift_mv = 1e3*((y1_later - vcal_later) - (y1_first - vcal_first))
echo "ota_offset_mv = $&ota_offset_mv"
echo "injection_mv = $&injection_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "step_shift_mv = $&step_shift_mv"
.endc
