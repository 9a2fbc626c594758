comparator core and dac edge timing across inputs

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 62.4n 125n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50
vcal cal_src 0 0
rcal cal_src cal 50
vforce force_src 0 0
rforce force_src force 50

* differential input, stepped 5 ns after each rising edge, in rising amplitude so no step leaves a residue larger than the next input
* each amplitude is applied with both signs: 10 uV, 100 uV, 1 mV, 10 mV, 100 mV
vcmp cmp_src 0 pwl(0n 0.700005 105n 0.700005 106n 0.699995 230n 0.699995 231n 0.700005 355n 0.700005 356n 0.699950 480n 0.699950 481n 0.700050 605n 0.700050 606n 0.699500 730n 0.699500 731n 0.700500 855n 0.700500 856n 0.695000 980n 0.695000 981n 0.705000 1105n 0.705000 1106n 0.650000 1230n 0.650000 1231n 0.750000)
rcmp cmp_src cmp 100k
ccmp cmp 0 50f
vref ref_src 0 pwl(0n 0.699995 105n 0.699995 106n 0.700005 230n 0.700005 231n 0.699995 355n 0.699995 356n 0.700050 480n 0.700050 481n 0.699950 605n 0.699950 606n 0.700500 730n 0.700500 731n 0.699500 855n 0.699500 856n 0.705000 980n 0.705000 981n 0.695000 1105n 0.695000 1106n 0.750000 1230n 0.750000 1231n 0.650000)
rref ref_src ref 100k
cref ref 0 50f
vy1 y1_src 0 0.4
ry1 y1_src y1 1k
vvcal vcal_src 0 0.305
rvcal vcal_src vcal 1k

* reference current with its source impedance
iref 0 iref 1u
rref_source iref 0 10meg

* summing node stand-ins and dump
c1 out1 0 4.5p
r1 out1 sum1 1k
vsum1 sum1 0 0.7
c2 out2 0 4.5p
r2 out2 sum2 1k
vsum2 sum2 0 0.7
r3 out3 direct 100k
vdirect direct 0 0.7
rdump dump dump_src 100
vdump dump_src 0 0.7

xcore vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_core
xdac vdd vss iref en s1 s1b s2 s2b s3 s3b out1 out2 out3 dump furca_dac
cbit bit 0 20f
cdec dec 0 10f

.control
save v(vdd) v(clk) v(s1) v(s1b) v(xcore.decision) v(xcore.decision_b) v(xcore.gclk) v(xcore.gclk_b)
tran 1n 1.5u
meas tran supply find v(vdd) at=10n
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* dac edge after each falling clock edge, odd cases switch on, even cases off
meas tran clk1 when v(clk)=$&half fall=2
meas tran clk2 when v(clk)=$&half fall=3
meas tran clk3 when v(clk)=$&half fall=4
meas tran clk4 when v(clk)=$&half fall=5
meas tran clk5 when v(clk)=$&half fall=6
meas tran clk6 when v(clk)=$&half fall=7
meas tran clk7 when v(clk)=$&half fall=8
meas tran clk8 when v(clk)=$&half fall=9
meas tran clk9 when v(clk)=$&half fall=10
meas tran clk10 when v(clk)=$&half fall=11
meas tran dac1 when v(s1)=v(s1b) td=200n cross=1
meas tran dac2 when v(s1)=v(s1b) td=200n cross=2
meas tran dac3 when v(s1)=v(s1b) td=200n cross=3
meas tran dac4 when v(s1)=v(s1b) td=200n cross=4
meas tran dac5 when v(s1)=v(s1b) td=200n cross=5
meas tran dac6 when v(s1)=v(s1b) td=200n cross=6
meas tran dac7 when v(s1)=v(s1b) td=200n cross=7
meas tran dac8 when v(s1)=v(s1b) td=200n cross=8
meas tran dac9 when v(s1)=v(s1b) td=200n cross=9
meas tran dac10 when v(s1)=v(s1b) td=200n cross=10
let rise = vector(5)
let fall = vector(5)
let rise[0] = dac1 - clk1
let rise[1] = dac3 - clk3
let rise[2] = dac5 - clk5
let rise[3] = dac7 - clk7
let rise[4] = dac9 - clk9
let fall[0] = dac2 - clk2
let fall[1] = dac4 - clk4
let fall[2] = dac6 - clk6
let fall[3] = dac8 - clk8
let fall[4] = dac10 - clk10
let spread_rise = maximum(rise) - minimum(rise)
let spread_fall = maximum(fall) - minimum(fall)
let spread_ps = 1e12*max(spread_rise, spread_fall)
let asymmetry_ps = 1e12*abs(mean(rise) - mean(fall))

* comparator decision time at 10 uV, from the rising clock edge
meas tran edge1 when v(clk)=$&half rise=2
meas tran edge2 when v(clk)=$&half rise=3
meas tran regen1 when v(xcore.decision)=$&half td=$&edge1 cross=1
meas tran regen2 when v(xcore.decision_b)=$&half td=$&edge2 cross=1
let t_regen_10uv_ps = 1e12*max(regen1 - edge1, regen2 - edge2)

* hold race at 100 mV: latch closed when gclk is high and gclk_b low
meas tran edge9 when v(clk)=$&half rise=10
meas tran edge10 when v(clk)=$&half rise=11
meas tran shut9 when v(xcore.gclk)=$&high td=$&edge9 rise=1
meas tran shut9b when v(xcore.gclk_b)=$&low td=$&edge9 fall=1
meas tran shut10 when v(xcore.gclk)=$&high td=$&edge10 rise=1
meas tran shut10b when v(xcore.gclk_b)=$&low td=$&edge10 fall=1
meas tran change9 when v(xcore.decision)=$&half td=$&edge9 cross=1
meas tran change10 when v(xcore.decision_b)=$&half td=$&edge10 cross=1
let margin9 = change9 - max(shut9, shut9b)
let margin10 = change10 - max(shut10, shut10b)
let hold_margin_ps = 1e12*min(margin9, margin10)

echo "spread_ps = $&spread_ps"
echo "asymmetry_ps = $&asymmetry_ps"
echo "t_regen_10uv_ps = $&t_regen_10uv_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
