Furca input-referred current noise of the input path, an estimate from .noise
.include $ROOT/spice/furca_int1.spice
.include $ROOT/spice/furca_resonator.spice

* ngspice has no periodic noise analysis, so the input path is held in one state: the main DAC on, the
* photocurrent balancing it, integrator 2's output at vcm. A 10 MOhm bench resistor across C1 sets the
* operating point and adds 41 fA/rtHz, which stays in the figure.
vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 100
ireference 0 iref 1u
rreference_shunt iref 0 1g
creference iref 0 1p

iphoto iin 0 dc 1u ac 1
cphoto iin 0 2p
rphoto iin 0 1g

xbias vdd 0 vdd ib1 ib2 ib3 ib4 furca_bias
xdivider vdd 0 vref vcm vcal vdd furca_refdiv
xfollower vdd 0 vcm vcmb vcmb ib4 vdd furca_ota
xint1 vdd 0 vcm iin sum1 y1 y1 sum2 ib1 vdd 0 0 vdd vdd vdd 0 furca_int1
xresonator vdd 0 vcm vcmb y2 sum1 inverted inverted ib3 vdd furca_resonator
xdac vdd 0 iref vdd s1 s1b s2 s2b s3 s3b sum1 sum2 cmp vcmb furca_dac
rdc sum1 y1 10meg

* integrator 2 stand-ins
vy2 y2 0 0.7
vsum2 sum2 0 0.7
vcmp cmp 0 0.7
rb2 ib2 vdd 20k

* switch gates, low steers a cell: the main DAC into sum1, the others into the dump
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs2 s2 0 {vdd}
vs2b s2b 0 0
vs3 s3 0 {vdd}
vs3b s3b 0 0

.control
* one thread a run
set num_threads=1
noise v(y1) iphoto dec 20 100 62.5k
setplot noise2
let in_pa_rthz = inoise_total / sqrt(62.5k - 100) * 1e12
echo "in_pa_rthz = $&in_pa_rthz"
.endc
