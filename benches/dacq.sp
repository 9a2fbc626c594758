Furca main DAC charge per one, isolated and in a run of ones

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 62.4n 125n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50
vcal cal_src 0 {vdd}
rcal cal_src cal 50

* force pattern 0 1 0 0 then 0 1 1 0, each bit set 10 ns after a rising edge
vforce force_src 0 pwl(0 0 485n 0 485.1n {vdd} 610n {vdd} 610.1n 0 985n 0 985.1n {vdd} 1235n {vdd} 1235.1n 0)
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
xcore vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_quantizer
xdac vdd vss iref en s1 s1b s2 s2b s3 s3b out1 out2 out3 dump furca_dac
cbit bit 0 20f
cdec dec 0 10f

.control
save i(vsum1) v(iref)
tran 50p 1.6u

* windows run from falling edge to falling edge, 10 ns early so no window edge meets a dac edge
meas tran charge_isolated integ i(vsum1) from=402.5n to=902.5n
meas tran charge_run integ i(vsum1) from=902.5n to=1402.5n
meas tran pin_voltage find v(iref) at=1.5u

* errors against the pin current times one period, the bench source losing v(iref)/10 Mohm
let pin_current = 1u - pin_voltage/10meg
let isolated_ps = 1e12*(charge_isolated/pin_current - 125n)
let run_ps = 1e12*(charge_run/(2*pin_current) - 125n)
let isi_ps = abs(isolated_ps - run_ps)
echo "isolated_ps = $&isolated_ps"
echo "run_ps = $&run_ps"
echo "isi_ps = $&isi_ps"
.endc
.end
