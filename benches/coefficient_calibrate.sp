Furca calibration on the whole modulator, to the final trim code
.include $ROOT/benches/system.inc

iphoto iin 0 500n
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)
venable enable_source 0 pwl(0 0 500n 0 501n {vdd})

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(vdd) v(cal) v(t0) v(t1) v(t2) v(t3) v(force) v(xfurca.y1)
* The run stops soon after the search, since the logic sets the final code at the edge where cal falls.
tran 1n 8.6u 0 2n
let half = v(vdd)[0] / 2
meas tran t_final when v(cal)=$&half fall=1
let t_trim = t_final + 50n
meas tran trim0 find v(t0) at=$&t_trim
meas tran trim1 find v(t1) at=$&t_trim
meas tran trim2 find v(t2) at=$&t_trim
meas tran trim3 find v(t3) at=$&t_trim
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half)

* k1 at code 8 from the first step's ramp, timed as the ramp bench's
meas tran t_force_on when v(force)=$&half rise=1
meas tran t_force_off when v(force)=$&half fall=1
let t_ramp_start = t_force_on + 36n
let t_ramp_end = t_force_off + 183.5n
meas tran y1_ramp_start find v(xfurca.y1) at=$&t_ramp_start
meas tran y1_ramp_end find v(xfurca.y1) at=$&t_ramp_end
let k1_code8_mv = (y1_ramp_start - y1_ramp_end) / 8 * 1e3
echo "trim_code = $&trim_code"
echo "k1_code8_mv = $&k1_code8_mv"
.endc
