Furca direct DAC step at the comparator node, for c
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

* y1 stand-in, an OTA output
vinput input_source 0 0.7
rinput input_source y1 100

* integrator 2 held in reset, so y2 stays near vcm while the direct DAC steps
vrst rst_source 0 {vdd}
rrst rst_source rst 50
ven en_source 0 {vdd}
ren en_source en 50
vt0 t0 0 {trimmed_0*vdd}
vt1 t1 0 {trimmed_1*vdd}
vt2 t2 0 {trimmed_2*vdd}
vt3 t3 0 {trimmed_3*vdd}

xintegrator vdd 0 vcm y1 sum2 y2 y2 cmp ibias en rst t0 t1 t2 t3 furca_int2
cy2 y2 0 50f

* dac with the main cell and dac2 dumped, the direct cell into cmp from 1 us
vs1 s1_source 0 {vdd}
vs1b s1b_source 0 0
vs2 s2_source 0 {vdd}
vs2b s2b_source 0 0
vs3 s3_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vs3b s3b_source 0 pwl(0 0 1u 0 1.0002u {vdd})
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
save v(y2) v(cmp)
tran 1n 2u 0 5n
meas tran cmp_dumped find v(cmp) at=0.95u
meas tran y2_dumped find v(y2) at=0.95u
meas tran cmp_steered find v(cmp) at=1.95u
meas tran y2_steered find v(y2) at=1.95u
let direct_dumped = cmp_dumped - y2_dumped
let direct_steered = cmp_steered - y2_steered
echo "direct_dumped = $&direct_dumped"
echo "direct_steered = $&direct_steered"
.endc
