Furca comparator trip point in the calibration configuration

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
vclk clk_src 0 pulse(0 {vdd} 100n 100p 100p 62.4n 125n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50
vcal_mode cal_src 0 {vdd}
rcal_mode cal_src cal 50
vforce force_src 0 0
rforce force_src force 50

* the divider's vcal tap, from the bench reference through its source impedance
vreference vref_source 0 1.2
rreference vref_source vref 100
xdivider vdd vss vref vcm vcal en furca_refdiv
cw_vcm vcm 0 40f
cw_vcal vcal 0 20f

* y1 held by integrator 1's OTA, whose closed-loop output impedance is about 1 kOhm at the
* comparator's kick
.param test=0.305
vy1 y1_src 0 {test}
ry1 y1_src y1 1k
cw_y1 y1 0 40f

* idle loop inputs
vcmp cmp_src 0 0.7
rcmp cmp_src cmp 100k
ccmp cmp 0 15f
vref_cmp ref 0 0.7

.include $ROOT/spice/furca_quantizer.spice
xquantizer vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_quantizer
cs1 s1 0 10f
cs1b s1b 0 10f
cs2 s2 0 10f
cs2b s2b 0 10f
cs3 s3 0 10f
cs3b s3b 0 10f
cbit bit 0 20f
cdec dec 0 10f
* KLU as a card, because the control block's option is lost at each reset
.option klu

.control
* one thread a run
set num_threads=1
save v(xquantizer.xcore.decision) v(vcal) v(vcm) v(vdd)

* bisection of y1 over 0.305 V +-32 mV to 0.25 mV, after two decisions at the same level; a decision
* of 1 means y1 lies below the trip point
* A 1 ns maximum step, as in the coefficient bench's trip search, moved every trip point by at most
* one 0.25 mV step of the search against 50 ps, in a sixth of the time.
let below = 0.273
let above = 0.337
let step = 0
while step < 8
  let level = (below + above)/2
  alterparam test = $&level
  reset
  tran 50p 440n 0 1n
  meas tran supply find v(vdd) at=10n
  meas tran decided find v(xquantizer.xcore.decision) at=430n
  meas tran vcal_at_edge find v(vcal) at=349n
  meas tran vcm_at_edge find v(vcm) at=349n
  if decided gt supply/2
    let below = level
  else
    let above = level
  end
  let step = step + 1
end

* a trip point at the end of the range was not found, so the run fails
let trip_v = (below + above)/2
if (trip_v lt 0.2735) or (trip_v gt 0.3365)
  echo "error: trip point outside the search range of 0.305 V +-32 mV"
  quit 1
end
let offset_cal_mv = 1e3*(trip_v - vcal_at_edge)
let offset_cal_abs_mv = abs(offset_cal_mv)
let vcm_minus_vcal_mv = 1e3*(vcm_at_edge - vcal_at_edge)
let target_error_pct = 100*abs((vcm_at_edge - trip_v) - 0.395)/0.395
echo "offset_cal_mv = $&offset_cal_mv"
echo "offset_cal_abs_mv = $&offset_cal_abs_mv"
echo "vcm_minus_vcal_mv = $&vcm_minus_vcal_mv"
echo "target_error_pct = $&target_error_pct"
.endc
.end
