Furca main DAC charge per one, isolated and in a run of ones

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 62.4n 125n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50
vcal cal_src 0 0
rcal cal_src cal 50
vforce force_src 0 0
rforce force_src force 50

* comparator inputs for the decisions 0 0 0 1 0 0 0 1 1 0 at the rising edges, each set 5 ns after
* the edge before, so that the dac follows the comparator as in conversion
vcmp cmp_src 0 pwl(0 0.725 355n 0.725 356n 0.675 480n 0.675 481n 0.725 855n 0.725 856n 0.675 1105n 0.675 1106n 0.725)
rcmp cmp_src cmp 100k
ccmp cmp 0 50f
vref ref_src 0 pwl(0 0.675 355n 0.675 356n 0.725 480n 0.725 481n 0.675 855n 0.675 856n 0.725 1105n 0.725 1106n 0.675)
rref ref_src ref 100k
cref ref 0 50f
vy1 y1_src 0 0.4
ry1 y1_src y1 1k
vvcal vcal_src 0 0.4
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

* switch gate wires, as in the modulator
cw_s1 s1 0 10f
cw_s1b s1b 0 10f
cw_s2 s2 0 10f
cw_s2b s2b 0 10f
cw_s3 s3 0 10f
cw_s3b s3b 0 10f

* The default charge tolerance of 10 fC lets the step control cross a switching edge in 50 ps
* steps, which misplaces tens of aC per edge. A tolerance of 1 aC agrees with 2 ps steps.
.option chgtol=1e-18

* The operating point leaves the sr latch balanced, and its first decision then kicks the bias
* lines, which at slow recover for about 1 us. Start the latch in the state of that decision.
.ic v(xquantizer.xcore.decision)=0 v(xquantizer.xcore.decision_b)={vdd}

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save i(vsum1) v(iref)
tran 50p 1.6u

* windows run from falling edge to falling edge, 10 ns early so no window edge meets a dac edge
meas tran charge_isolated integ i(vsum1) from=402.5n to=902.5n
meas tran charge_run integ i(vsum1) from=902.5n to=1402.5n
meas tran pin_voltage find v(iref) at=1.5u

* errors against the pin current times one period, the bench source losing v(iref)/10 Mohm
* an isolated one holds one pulse and one period, the run one pulse and two periods
let pin_current = 1u - pin_voltage/10meg
let isolated_ps = 1e12*(charge_isolated/pin_current - 125n)
let run_ps = 1e12*(charge_run/(2*pin_current) - 125n)
let isi_ps = abs(isolated_ps - run_ps)
let one_error_ps = 2*run_ps - isolated_ps
let pulse_error_ps = isolated_ps - one_error_ps
echo "isolated_ps = $&isolated_ps"
echo "run_ps = $&run_ps"
echo "isi_ps = $&isi_ps"
echo "pulse_error_ps = $&pulse_error_ps"
echo "one_error_ps = $&one_error_ps"
.endc
.end
