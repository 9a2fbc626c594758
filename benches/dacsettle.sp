Furca main DAC settling after power-down

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
vclk clk_src 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_src en 50
vcal cal_src 0 {vdd}
rcal cal_src cal 50
vforce force_src 0 {vdd}
rforce force_src force 50

* comparator inputs
vcm vcm 0 0.7
rcmp vcm cmp 100k
rref vcm ref 1k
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

.include $ROOT/spice/furca_quantizer.spice
xquantizer vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_quantizer
xdac vdd vss iref en s1 s1b s2 s2b s3 s3b out1 out2 out3 dump furca_dac
cbit bit 0 20f
cdec dec 0 10f

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save i(vsum1) i(vsupply) v(iref)
tran 1n 5u
meas tran idd_powerdown avg i(vsupply) from=0.3u to=0.8u
meas tran pin_voltage find v(iref) at=4u
let iref_ua = 1 - pin_voltage/10
let powerdown_na = -idd_powerdown*1e9
linearize i(vsum1)
let dac = i(vsum1)

* final value, mean of eight samples taken just before rising edges
let final = 0
let k = 0
while k < 8
  let final = final + dac[4025 + k*125]/8
  let k = k + 1
end

* last sample, one per period after en, outside 0.2 % of final
let last = 1000
let k = 0
while k < 32
  let index = 1025 + k*125
  if abs(dac[index] - final) > 0.002*abs(final)
    let last = index
  end
  let k = k + 1
end

let dac_settle_us = (last + 125 - 1000)*1e-3
let dac_current_ua = final*1e6
let iref_ua = tran1.iref_ua
let powerdown_na = tran1.powerdown_na
let mirror_error_pct = 100*(dac_current_ua/iref_ua - 1)
echo "dac_settle_us = $&dac_settle_us"
echo "dac_current_ua = $&dac_current_ua"
echo "iref_ua = $&iref_ua"
echo "mirror_error_pct = $&mirror_error_pct"
echo "powerdown_na = $&powerdown_na"
.endc
.end
