Furca bias and reference divider start-up

.include $ROOT/spice/furca_bias.spice
.include $ROOT/spice/furca_refdiv.spice

.subckt ota_load supply node
* diode of an ota's tail mirror, with the gates that it drives
xdiode node node supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgates node supply 0.3p
.ends

.param t_enable=1u t_ramp=10u

* Gear integration, because trapezoidal steps at the default tolerance let the
* mirror currents creep by several percent over microseconds at fixed bias.
.option method=gear

* enable edge with the supply steady
vsupply vdd 0 {vdd}
venable enable_source 0 pulse(0 {vdd} {t_enable} 1n 1n 1 2)
renable enable_source en 50
vreference reference_source 0 1.2
rreference reference_source vref 100

xbias vdd 0 en ib1 ib2 ib3 ib4 furca_bias
vmeter1 vdd load1 0
vmeter2 vdd load2 0
vmeter3 vdd load3 0
vmeter4 vdd load4 0
xload1 load1 ib1 ota_load
xload2 load2 ib2 ota_load
xload3 load3 ib3 ota_load
xload4 load4 ib4 ota_load
xdivider vdd 0 vref vcm vcal en furca_refdiv

* supply ramp with en tied high
vramp ramp 0 pwl(0 0 {t_ramp} {vdd})
xbias_ramp ramp 0 ramp rb1 rb2 rb3 rb4 furca_bias
vrmeter1 ramp rload1 0
vrmeter2 ramp rload2 0
vrmeter3 ramp rload3 0
vrmeter4 ramp rload4 0
xrload1 rload1 rb1 ota_load
xrload2 rload2 rb2 ota_load
xrload3 rload3 rb3 ota_load
xrload4 rload4 rb4 ota_load

* supply ramp with en low, where the start-up must stay off
vramp_off ramp_off 0 pwl(0 0 {t_ramp} {vdd})
vlow low 0 0
xbias_off ramp_off 0 low ob1 ob2 ob3 ob4 furca_bias
vometer ramp_off oload 0
xoload1 oload ob1 ota_load
xoload2 oload ob2 ota_load
xoload3 oload ob3 ota_load
xoload4 oload ob4 ota_load

.csparam t_enable={t_enable}
.csparam t_ramp={t_ramp}

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save vcm vcal i(vsupply) i(vreference) i(vometer) i(vramp_off)
+ i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4)
+ i(vrmeter1) i(vrmeter2) i(vrmeter3) i(vrmeter4)
tran 2n 16u 0 5n

* last time outside the band, from the enable edge
let t_enable_worst = 0
foreach meter vmeter1 vmeter2 vmeter3 vmeter4
  let current = i($meter)
  let final = current[length(current) - 1]
  let outside = abs(current / final - 1) gt 0.05
  let t_last = vecmax(time * outside) - t_enable
  if t_last gt t_enable_worst
    let t_enable_worst = t_last
  end
end

* and from the end of the supply ramp
let t_ramp_worst = -t_ramp
foreach meter vrmeter1 vrmeter2 vrmeter3 vrmeter4
  let current = i($meter)
  let final = current[length(current) - 1]
  let outside = abs(current / final - 1) gt 0.05
  let t_last = vecmax(time * outside) - t_ramp
  if t_last gt t_ramp_worst
    let t_ramp_worst = t_last
  end
end

let t_start_enable_us = t_enable_worst * 1e6
let t_inband_ramp_us = (t_ramp_worst + t_ramp) * 1e6
let t_start_ramp_us = t_ramp_worst * 1e6
if t_start_ramp_us lt 0
  let t_start_ramp_us = 0
end
let t_start_us = t_start_enable_us
if t_start_ramp_us gt t_start_us
  let t_start_us = t_start_ramp_us
end
echo "t_start_enable_us = $&t_start_enable_us"
echo "t_inband_ramp_us = $&t_inband_ramp_us"
echo "t_start_ramp_us = $&t_start_ramp_us"
echo "t_start_us = $&t_start_us"

let current = i(vmeter1)
let ib_ua = current[length(current) - 1] * 1e6
echo "ib_ua = $&ib_ua"
let current = i(vrmeter1)
let ib_ramp_ua = current[length(current) - 1] * 1e6
echo "ib_ramp_ua = $&ib_ramp_ua"

let vcm_v = vcm[length(vcm) - 1]
let vcal_v = vcal[length(vcal) - 1]
echo "vcm_v = $&vcm_v"
echo "vcal_v = $&vcal_v"
let step_v = vcm_v - vcal_v
echo "step_v = $&step_v"
let outside = abs(vcm / vcm_v - 1) gt 0.001
let vcm_settle_us = (vecmax(time * outside) - t_enable) * 1e6
echo "vcm_settle_us = $&vcm_settle_us"

* power-down current before the enable edge, and the start-up held off by en low
meas tran idd_off_avg avg i(vsupply) from={t_enable * 0.5} to={t_enable * 0.9}
meas tran iref_off_avg avg i(vreference) from={t_enable * 0.5} to={t_enable * 0.9}
let idd_off_na = -idd_off_avg * 1e9
let iref_off_na = -iref_off_avg * 1e9
echo "idd_off_na = $&idd_off_na"
echo "iref_off_na = $&iref_off_na"
let held_off = -i(vometer)
let i_held_off_na = vecmax(held_off) * 1e9
echo "i_held_off_na = $&i_held_off_na"
let idd_total = -i(vsupply)
let idd_on_ua = idd_total[length(idd_total) - 1] * 1e6
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
