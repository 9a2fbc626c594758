Furca wake from enable to the first word at 500 nA
.include $ROOT/benches/system.inc

* the agreement bench runs this deck at another input
.param photocurrent=500n
iphoto iin 0 {photocurrent}
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)
venable enable_source 0 pwl(0 0 500n 0 501n {vdd})

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(vdd) v(xfurca.vcm) v(xfurca.y1) v(xfurca.y2) v(xfurca.vcal) v(enable) v(valid) v(strobe) v(t0) v(t1) v(t2) v(t3) i(vsupply)
+ v(force)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
tran 1n 26.6u 0 2n
let half = v(vdd)[0] / 2

meas tran t_enable when v(enable)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_word when v(strobe)=$&half rise=1
let t_trim = t_valid - 1u

* first word
let t_read = t_word + 20n
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran data_first_$bit find v(d$bit) at=$&t_read
  let word = word + weight * (data_first_$bit gt half)
  let weight = weight * 2
end

* calibration code
meas tran trim0 find v(t0) at=$&t_trim
meas tran trim1 find v(t1) at=$&t_trim
meas tran trim2 find v(t2) at=$&t_trim
meas tran trim3 find v(t3) at=$&t_trim
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half)

* k1 at code 8 from the first calibration ramp, timed as the coefficient bench's ramps
meas tran t_force_on when v(force)=$&half rise=1
meas tran t_force_off when v(force)=$&half fall=1
let t_ramp_start = t_force_on + 36n
let t_ramp_end = t_force_off + 183.5n
meas tran y1_ramp_start find v(xfurca.y1) at=$&t_ramp_start
meas tran y1_ramp_end find v(xfurca.y1) at=$&t_ramp_end

* integrator swings over the first word's 128 periods
meas tran y1_pp pp v(xfurca.y1) from=$&t_valid to=$&t_word
meas tran y2_pp pp v(xfurca.y2) from=$&t_valid to=$&t_word

* supply current and vcm while converting
meas tran i_supply avg i(vsupply) from=$&t_valid to=$&t_word
meas tran vcm_ripple pp v(xfurca.vcm) from=$&t_valid to=$&t_word

let t_valid_us = (t_valid - t_enable) * 1e6
let sinc2_word = word
let sinc2_error_pct = abs(word - 2048) / 4096 * 100
let power_mw = -i_supply * v(vdd)[0] * 1e3
let vcm_ripple_mv = vcm_ripple * 1e3
let k1_code8_mv = (y1_ramp_start - y1_ramp_end) / 8 * 1e3
let y1_pp_mv = y1_pp * 1e3
let y2_pp_mv = y2_pp * 1e3
echo "t_valid_us = $&t_valid_us"
echo "sinc2_word = $&sinc2_word"
echo "sinc2_error_pct = $&sinc2_error_pct"
echo "power_mw = $&power_mw"
echo "trim_code = $&trim_code"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "k1_code8_mv = $&k1_code8_mv"
echo "y1_pp_mv = $&y1_pp_mv"
echo "y2_pp_mv = $&y2_pp_mv"

* waveforms for the datasheet
let y1 = v(xfurca.y1)
let vcal = v(xfurca.vcal)
let code = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half)
let data = 0 * v(d0)
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  let data = data + weight * (v(d$bit) gt half)
  let weight = weight * 2
end
let enable_level = v(enable)
let valid_level = v(valid)
let strobe_level = v(strobe)
set wr_singlescale
set wr_vecnames
wrdata wake.txt y1 vcal code data enable_level valid_level strobe_level
.endc
.end
