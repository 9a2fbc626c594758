Furca comparator trip point after a decision of each sign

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
vy1 y1_src 0 0.4
ry1 y1_src y1 1k
vvcal vcal_src 0 0.4
rvcal vcal_src vcal 1k

* The comparator decides 100 mV of each sign at the first and third rising edges and a test input
* at the second and fourth, so one run gives a decision after each sign.
.param test_high=0 test_low=0
vcmp cmp_src 0 pwl(0 0.75 105n 0.75 106n {0.7 + test_high/2} 230n {0.7 + test_high/2}
+ 231n 0.65 355n 0.65 356n {0.7 + test_low/2})
vref ref_src 0 pwl(0 0.65 105n 0.65 106n {0.7 - test_high/2} 230n {0.7 - test_high/2}
+ 231n 0.75 355n 0.75 356n {0.7 - test_low/2})
* both inputs see 100 kohm, as in the edge bench
rcmp cmp_src cmp 100k
ccmp cmp 0 50f
rref ref_src ref 100k
cref ref 0 50f

.include $ROOT/spice/furca_quantizer.spice
xquantizer vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_quantizer

* switch lines loaded as by the dac gates
cs1 s1 0 10f
cs1b s1b 0 10f
cs2 s2 0 10f
cs2b s2b 0 10f
cs3 s3 0 10f
cs3b s3b 0 10f
cbit bit 0 20f
cdec dec 0 10f

.control
save v(xquantizer.xcore.decision) v(vdd)

* bisection over +-64 uV to 1 uV, where a decision of 1 means the input lies below the trip point
let high_below = -64e-6
let high_above = 64e-6
let low_below = -64e-6
let low_above = 64e-6
let step = 0
while step < 7
  let test_high_value = (high_below + high_above)/2
  let test_low_value = (low_below + low_above)/2
  alterparam test_high = $&test_high_value
  alterparam test_low = $&test_low_value
  reset
  tran 50p 540n
  meas tran supply find v(vdd) at=10n
  meas tran setup_high find v(xquantizer.xcore.decision) at=200n
  meas tran after_high find v(xquantizer.xcore.decision) at=325n
  meas tran setup_low find v(xquantizer.xcore.decision) at=450n
  meas tran after_low find v(xquantizer.xcore.decision) at=535n
  let half = supply/2
  if (setup_high gt half) or (setup_low lt half)
    echo "error: a 100 mV setup decision came out wrong"
    quit 1
  end
  if after_high gt half
    let high_below = test_high_value
  else
    let high_above = test_high_value
  end
  if after_low gt half
    let low_below = test_low_value
  else
    let low_above = test_low_value
  end
  let step = step + 1
end

* a trip point at the end of the range was not found, so the run fails
let trip_after_high_uv = 1e6*(high_below + high_above)/2
let trip_after_low_uv = 1e6*(low_below + low_above)/2
if (abs(trip_after_high_uv) gt 63) or (abs(trip_after_low_uv) gt 63)
  echo "error: trip point outside the search range of +-64 uV"
  quit 1
end
let hysteresis_uv = abs(trip_after_low_uv - trip_after_high_uv)
echo "trip_after_high_uv = $&trip_after_high_uv"
echo "trip_after_low_uv = $&trip_after_low_uv"
echo "hysteresis_uv = $&hysteresis_uv"
.endc
.end
