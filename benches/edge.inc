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

* differential input, stepped 5 ns after each rising edge
* Each amplitude (10 uV, 100 uV, 1 mV, 10 mV, 100 mV) is applied with both signs about the comparator's
* own trip point, each time after 100 mV of the other sign. The first and second inputs are set apart
* because the trip point is searched with them before the cases run.
.param offset=0 first=0 second=0 lead=0 warm=0
vcmp cmp_set 0 pwl(0n {0.7 + (offset + 0.1)/2} {lead+105n} {0.7 + (offset + 0.1)/2} {lead+106n} {0.7 + first/2}
+ {lead+230n} {0.7 + first/2} {lead+231n} {0.7 + (offset - 0.1)/2} {lead+355n} {0.7 + (offset - 0.1)/2}
+ {lead+356n} {0.7 + second/2} {lead+480n} {0.7 + second/2} {lead+481n} {0.7 + (offset + 0.1)/2}
+ {lead+605n} {0.7 + (offset + 0.1)/2} {lead+606n} {0.7 + (offset - 100e-6)/2}
+ {lead+730n} {0.7 + (offset - 100e-6)/2} {lead+731n} {0.7 + (offset - 0.1)/2}
+ {lead+855n} {0.7 + (offset - 0.1)/2} {lead+856n} {0.7 + (offset + 100e-6)/2}
+ {lead+980n} {0.7 + (offset + 100e-6)/2} {lead+981n} {0.7 + (offset + 0.1)/2}
+ {lead+1105n} {0.7 + (offset + 0.1)/2} {lead+1106n} {0.7 + (offset - 1e-3)/2}
+ {lead+1230n} {0.7 + (offset - 1e-3)/2} {lead+1231n} {0.7 + (offset - 0.1)/2}
+ {lead+1355n} {0.7 + (offset - 0.1)/2} {lead+1356n} {0.7 + (offset + 1e-3)/2}
+ {lead+1480n} {0.7 + (offset + 1e-3)/2} {lead+1481n} {0.7 + (offset + 0.1)/2}
+ {lead+1605n} {0.7 + (offset + 0.1)/2} {lead+1606n} {0.7 + (offset - 10e-3)/2}
+ {lead+1730n} {0.7 + (offset - 10e-3)/2} {lead+1731n} {0.7 + (offset - 0.1)/2}
+ {lead+1855n} {0.7 + (offset - 0.1)/2} {lead+1856n} {0.7 + (offset + 10e-3)/2}
+ {lead+1980n} {0.7 + (offset + 10e-3)/2} {lead+1981n} {0.7 + (offset + 0.1)/2}
+ {lead+2105n} {0.7 + (offset + 0.1)/2} {lead+2106n} {0.7 + (offset - 0.1)/2}
+ {lead+2355n} {0.7 + (offset - 0.1)/2} {lead+2356n} {0.7 + (offset + 0.1)/2})
* The cases wait for lead while the decision turns over twice, so that the first case does not
* follow the operating point's long static bit, which at slow steers its DAC edge 30 ps early.
vwarm cmp_src cmp_set pwl(0 0 105n 0 106n {-0.2*warm} 230n {-0.2*warm} 231n 0)
* both inputs see 100 kohm, so the strongarm kick stays common mode
rcmp cmp_src cmp 100k
ccmp cmp 0 50f
vref ref_src 0 pwl(0n {0.7 - (offset + 0.1)/2} {lead+105n} {0.7 - (offset + 0.1)/2} {lead+106n} {0.7 - first/2}
+ {lead+230n} {0.7 - first/2} {lead+231n} {0.7 - (offset - 0.1)/2} {lead+355n} {0.7 - (offset - 0.1)/2}
+ {lead+356n} {0.7 - second/2} {lead+480n} {0.7 - second/2} {lead+481n} {0.7 - (offset + 0.1)/2}
+ {lead+605n} {0.7 - (offset + 0.1)/2} {lead+606n} {0.7 - (offset - 100e-6)/2}
+ {lead+730n} {0.7 - (offset - 100e-6)/2} {lead+731n} {0.7 - (offset - 0.1)/2}
+ {lead+855n} {0.7 - (offset - 0.1)/2} {lead+856n} {0.7 - (offset + 100e-6)/2}
+ {lead+980n} {0.7 - (offset + 100e-6)/2} {lead+981n} {0.7 - (offset + 0.1)/2}
+ {lead+1105n} {0.7 - (offset + 0.1)/2} {lead+1106n} {0.7 - (offset - 1e-3)/2}
+ {lead+1230n} {0.7 - (offset - 1e-3)/2} {lead+1231n} {0.7 - (offset - 0.1)/2}
+ {lead+1355n} {0.7 - (offset - 0.1)/2} {lead+1356n} {0.7 - (offset + 1e-3)/2}
+ {lead+1480n} {0.7 - (offset + 1e-3)/2} {lead+1481n} {0.7 - (offset + 0.1)/2}
+ {lead+1605n} {0.7 - (offset + 0.1)/2} {lead+1606n} {0.7 - (offset - 10e-3)/2}
+ {lead+1730n} {0.7 - (offset - 10e-3)/2} {lead+1731n} {0.7 - (offset - 0.1)/2}
+ {lead+1855n} {0.7 - (offset - 0.1)/2} {lead+1856n} {0.7 - (offset + 10e-3)/2}
+ {lead+1980n} {0.7 - (offset + 10e-3)/2} {lead+1981n} {0.7 - (offset + 0.1)/2}
+ {lead+2105n} {0.7 - (offset + 0.1)/2} {lead+2106n} {0.7 - (offset - 0.1)/2}
+ {lead+2355n} {0.7 - (offset - 0.1)/2} {lead+2356n} {0.7 - (offset + 0.1)/2})
rref ref_src ref 100k
cref ref 0 50f
* y1 and vcal at one level, because the off mux gates otherwise unbalance the inputs by tens of uV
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

