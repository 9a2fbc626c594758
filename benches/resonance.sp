Furca two integrators with the resonator closed, photocurrent drive
.include $ROOT/spice/furca_int1.spice
.include $ROOT/spice/furca_int2.spice
.include $ROOT/spice/furca_resonator.spice

vsup vdd 0 {vdd}
vcmsrc vcmdiv 0 0.7
rcm vcmdiv vcm 30k
ccm vcm 0 2p
ibias1 ibias1 0 10u
rbias1 ibias1 0 10meg
ibias2 ibias2 0 10u
rbias2 ibias2 0 10meg
ibiasr ibiasr 0 10u
rbiasr ibiasr 0 10meg
ibiasf ibiasf 0 10u
rbiasf ibiasf 0 10meg
ven en 0 {vdd}
vzero off 0 0

* photodiode with the signal current
cpd iin 0 2p
rpd iin 0 1g
isig iin 0 dc 0 ac 1n

* loop filter at code 7
xint1 vdd 0 vcm iin sum1 y1 y1 sum2 ibias1 en off off vdd vdd vdd off furca_int1
xint2 vdd 0 vcm y1 sum2 y2 y2 cmp ibias2 en off vdd vdd vdd off furca_int2
xres vdd 0 vcm vcmb y2 sum1 inverted inverted ibiasr en furca_resonator
xfol vdd 0 vcm vcmb vcmb ibiasf en furca_ota

* dac and comparator loads
cdac1 sum1 0 50f
cdac2 sum2 0 50f
cmux y1 0 30f
ccmp cmp 0 20f
cdirect cmp 0 30f
cref vcmb 0 0.3p

.control
* one thread a run
set num_threads=1
save y1 y2 vcmb
op
let y1_dc = v(y1)
let y2_dc = v(y2)
echo "y1_dc_v = $&y1_dc"
echo "y2_dc_v = $&y2_dc"
ac dec 400 3e3 3e5
let mag = vdb(y2)
let slope = deriv(mag)
meas ac f_peak_hz when slope=0 fall=1
meas ac peak_db max mag
let f_peak_khz = f_peak_hz/1e3
echo "f_peak_khz = $&f_peak_khz"
.endc
.end
