Furca sine at -6 dBFS from valid over 4096 periods
.include $ROOT/benches/system.inc

* The sine holds its offset until start, a rising clock edge after valid, so the record of
* 4096 periods from start holds exactly 5 cycles. Five is the lowest odd count that the
* measurement's guard bins leave in a band of 32 bins.
.param start=10.5u
.param periods=4096
.param cycles=5
.param frequency={cycles / (periods * 125n)}
iphoto iin 0 sin(500n 250n {frequency} {start} 0 0)
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)
venable enable_source 0 pwl(0 0 500n 0 501n {vdd})

.control
* one thread a run
set num_threads=1
save v(vdd) v(bit) v(dec) v(clk) v(xfurca.y1) v(xfurca.y2) v(enable) v(valid) v(strobe)
+ v(t0) v(t1) v(t2) v(t3) i(vsupply)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
tran 1n 522.7u 0 2n
let half = v(vdd)[0] / 2

meas tran t_enable when v(enable)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let t_trim = t_valid - 1u
let t_valid_us = t_valid * 1e6
echo "t_valid_us = $&t_valid_us"

* calibration code
meas tran trim0 find v(t0) at=$&t_trim
meas tran trim1 find v(t1) at=$&t_trim
meas tran trim2 find v(t2) at=$&t_trim
meas tran trim3 find v(t3) at=$&t_trim
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half)
echo "trim_code = $&trim_code"

* integrator swings and supply over the record
meas tran y1_pp pp v(xfurca.y1) from=10.5u to=522.5u
meas tran y2_pp pp v(xfurca.y2) from=10.5u to=522.5u
meas tran i_supply avg i(vsupply) from=10.5u to=522.5u
let y1_pp_mv = y1_pp * 1e3
let y2_pp_mv = y2_pp * 1e3
let power_mw = -i_supply * v(vdd)[0] * 1e3
echo "y1_pp_mv = $&y1_pp_mv"
echo "y2_pp_mv = $&y2_pp_mv"
echo "power_mw = $&power_mw"

* bit, clock and words for the post-processing
let bit_level = v(bit)
let clock_level = v(clk)
let data = 0 * v(d0)
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  let data = data + weight * (v(d$bit) gt half)
  let weight = weight * 2
end
let strobe_level = v(strobe)
let y1 = v(xfurca.y1)
let y2 = v(xfurca.y2)
set wr_singlescale
set wr_vecnames
wrdata sine.txt bit_level clock_level data strobe_level y1 y2
.endc
.end
