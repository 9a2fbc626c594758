Furca integrator 2 slope at two input levels, for T/(R2 C2)
.include $ROOT/spice/furca_int2.spice

.param trimmed_0=1 trimmed_1=1 trimmed_2=1 trimmed_3=0
.param period=125n

vsupply vdd 0 {vdd}
vcommon common_source 0 0.7
rcommon common_source vcm 30k
ccommon vcm 0 2p
ibias ibias 0 10u
rbias ibias 0 10meg

* y1 stand-in, an OTA output
vinput input_source 0 pwl(0 0.7 2.6u 0.7 2.7u 0.675)
rinput input_source y1 100

vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0)
rrst rst_source rst 50
ven en_source 0 {vdd}
ren en_source en 50
vt0 t0 0 {trimmed_0*vdd}
vt1 t1 0 {trimmed_1*vdd}
vt2 t2 0 {trimmed_2*vdd}
vt3 t3 0 {trimmed_3*vdd}

xintegrator vdd 0 vcm y1 sum2 y2 y2 cmp ibias en rst t0 t1 t2 t3 furca_int2
ccmp cmp 0 20f
cy2 y2 0 50f

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(y1) v(y2)
tran 1n 3.5u 0 1n
meas tran y2_high_start find v(y2) at=2.05u
meas tran y2_high_end find v(y2) at=2.3u
meas tran y2_low_start find v(y2) at=3.05u
meas tran y2_low_end find v(y2) at=3.3u
meas tran input_high find v(y1) at=2.2u
meas tran input_low find v(y1) at=3.2u
let slope_high = (y2_high_end - y2_high_start) / 250n
let slope_low = (y2_low_end - y2_low_start) / 250n
let period = 125n
echo "slope_high = $&slope_high"
echo "slope_low = $&slope_low"
echo "period = $&period"
.endc
