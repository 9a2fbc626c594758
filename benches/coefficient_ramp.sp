Furca integrator 1 ramps of 8 periods of main DAC current, at the trimmed and at the nominal code
.include $ROOT/benches/modulator.inc

.param trimmed_0=1 trimmed_1=1 trimmed_2=1 trimmed_3=0
.param nominal_0=1 nominal_1=1 nominal_2=1 nominal_3=0

iphoto iin 0 0
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 62.3n 125n)

* control lines as the logic drives them, 3 ns after a rising edge
* Both ramps follow the calibration's step: rst1 falls and force rises at one edge, force falls 8 edges later.
ven en_source 0 {vdd}
vcal cal_source 0 {vdd}
vrst2 rst2_source 0 {vdd}
vrst1 rst1_source 0 pwl(0 {vdd} 0.253u {vdd} 0.254u 0 1.753u 0 1.754u {vdd} 2.753u {vdd} 2.754u 0)
vforce force_source 0 pwl(0 0 0.253u 0 0.254u {vdd} 1.253u {vdd} 1.254u 0
+ 2.753u 0 2.754u {vdd} 3.753u {vdd} 3.754u 0)
vt0 t0_source 0 pwl(0 {trimmed_0*vdd} 1.753u {trimmed_0*vdd} 1.754u {nominal_0*vdd})
vt1 t1_source 0 pwl(0 {trimmed_1*vdd} 1.753u {trimmed_1*vdd} 1.754u {nominal_1*vdd})
vt2 t2_source 0 pwl(0 {trimmed_2*vdd} 1.753u {trimmed_2*vdd} 1.754u {nominal_2*vdd})
vt3 t3_source 0 pwl(0 {trimmed_3*vdd} 1.753u {trimmed_3*vdd} 1.754u {nominal_3*vdd})
ren en_source en 50
rcal cal_source cal 50
rrst2 rst2_source rst2 50
rrst1 rst1_source rst1 50
rforce force_source force 50
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(xfurca.y1)
tran 1n 4.25u 0 1n
* y1 after the reset is released and before the DAC turns on, and after it turns off
meas tran y1_trimmed_start find v(xfurca.y1) at=0.29u
meas tran y1_trimmed_end find v(xfurca.y1) at=1.4375u
meas tran y1_nominal_start find v(xfurca.y1) at=2.79u
meas tran y1_nominal_end find v(xfurca.y1) at=3.9375u
.endc
