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
vrst1 rst1_source 0 pwl(0 {vdd} 1.003u {vdd} 1.004u 0 2.503u 0 2.504u {vdd} 3.503u {vdd} 3.504u 0)
vforce force_source 0 pwl(0 0 1.003u 0 1.004u {vdd} 2.003u {vdd} 2.004u 0
+ 3.503u 0 3.504u {vdd} 4.503u {vdd} 4.504u 0)
vt0 t0_source 0 pwl(0 {trimmed_0*vdd} 2.503u {trimmed_0*vdd} 2.504u {nominal_0*vdd})
vt1 t1_source 0 pwl(0 {trimmed_1*vdd} 2.503u {trimmed_1*vdd} 2.504u {nominal_1*vdd})
vt2 t2_source 0 pwl(0 {trimmed_2*vdd} 2.503u {trimmed_2*vdd} 2.504u {nominal_2*vdd})
vt3 t3_source 0 pwl(0 {trimmed_3*vdd} 2.503u {trimmed_3*vdd} 2.504u {nominal_3*vdd})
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
save v(xfurca.y1)
tran 1n 5u 0 1n
* y1 after the reset is released and before the DAC turns on, and after it turns off
meas tran y1_trimmed_start find v(xfurca.y1) at=1.04u
meas tran y1_trimmed_end find v(xfurca.y1) at=2.1875u
meas tran y1_nominal_start find v(xfurca.y1) at=3.54u
meas tran y1_nominal_end find v(xfurca.y1) at=4.6875u
.endc
