Furca DAC2 step into integrator 2, for b
.include $ROOT/spice/furca_int2.spice

.param trimmed_0=1 trimmed_1=1 trimmed_2=1 trimmed_3=0

vsupply vdd 0 {vdd}
vcommon common_source 0 0.7
rcommon common_source vcm 30k
ccommon vcm 0 2p
vbuffered vcmb 0 0.7
ibias ibias 0 10u
rbias ibias 0 10meg
ireference 0 iref 1u
rreference_shunt iref 0 1g
creference iref 0 1p

* y1 stand-in at vcm, an OTA output
vinput input_source 0 0.7
rinput input_source y1 100

* integrator 2 released twice for 0.5 us, with DAC2 as a bit of 0 and then of 1
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0)
rrst rst_source rst 50
ven en_source 0 {vdd}
ren en_source en 50
vt0 t0 0 {trimmed_0*vdd}
vt1 t1 0 {trimmed_1*vdd}
vt2 t2 0 {trimmed_2*vdd}
vt3 t3 0 {trimmed_3*vdd}

xintegrator vdd 0 vcm y1 sum2 y2 y2 cmp ibias en rst t0 t1 t2 t3 furca_int2
cy2 y2 0 50f

* A bit of 1 dumps the DAC2 cell and leaves its offset sink on sum2, a bit of 0 steers the cell into
* sum2. The main and direct cells stay dumped.
vs1 s1_source 0 {vdd}
vs1b s1b_source 0 0
vs2 s2_source 0 pwl(0 0 2.7u 0 2.7002u {vdd})
vs2b s2b_source 0 pwl(0 {vdd} 2.7u {vdd} 2.7002u 0)
vs3 s3_source 0 {vdd}
vs3b s3b_source 0 0
rs1 s1_source s1 50
rs1b s1b_source s1b 50
rs2 s2_source s2 50
rs2b s2b_source s2b 50
rs3 s3_source s3 50
rs3b s3b_source s3b 50
vsum1 sum1 0 0.7
xdac vdd 0 iref en s1 s1b s2 s2b s3 s3b sum1 sum2 cmp vcmb furca_dac
ccmp cmp 0 20f

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(y2)
tran 1n 3.5u 0 1n
meas tran y2_zero_start find v(y2) at=2.05u
meas tran y2_zero_end find v(y2) at=2.3u
meas tran y2_one_start find v(y2) at=3.05u
meas tran y2_one_end find v(y2) at=3.3u
let slope_zero = (y2_zero_end - y2_zero_start) / 250n
let slope_one = (y2_one_end - y2_one_start) / 250n
let period = 125n
echo "slope_zero = $&slope_zero"
echo "slope_one = $&slope_one"
echo "period = $&period"
.endc
