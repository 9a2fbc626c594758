Furca comparator trip point in calibration, inside the whole modulator
.include $ROOT/benches/modulator.inc

.param trimmed_0=1 trimmed_1=1 trimmed_2=1 trimmed_3=0

iphoto iin 0 0
vclock clock_source 0 pulse(0 {vdd} 100n 200p 200p 62.3n 125n)

ven en_source 0 {vdd}
vcal cal_source 0 {vdd}
vrst2 rst2_source 0 {vdd}
vrst1 rst1_source 0 {vdd}
vforce force_source 0 0
vt0 t0_source 0 {trimmed_0*vdd}
vt1 t1_source 0 {trimmed_1*vdd}
vt2 t2_source 0 {trimmed_2*vdd}
vt3 t3_source 0 {trimmed_3*vdd}
ren en_source en 50
rcal cal_source cal 50
rrst2 rst2_source rst2 50
rrst1 rst1_source rst1 50
rforce force_source force 50
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

* y1 held at the test level. The source overrides integrator 1's OTA, which is in reset, so the
* preamplifier sees the level itself. It comes after the modulator in the deck, so every kit device
* keeps the draw that it has in the calibration and ramp decks.
.param test=0.305
vy1 xfurca.y1 0 {test}

* KLU as a card, because the control block's option is lost at each reset
.option klu

.control
* one thread a run
set num_threads=1
save v(xfurca.xquantizer.xcore.decision) v(xfurca.vcal) v(vdd)

* bisection of y1 over 0.305 V +-32 mV to 0.25 mV, after two decisions at the same level; a decision
* of 1 means y1 lies below the trip point
let below = 0.273
let above = 0.337
let step = 0
while step < 8
  let level = (below + above)/2
  alterparam test = $&level
  reset
  tran 1n 440n 0 1n
  meas tran supply find v(vdd) at=10n
  meas tran decided find v(xfurca.xquantizer.xcore.decision) at=430n
  meas tran vcal_at_edge find v(xfurca.vcal) at=349n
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
let trip_offset_mv = 1e3*(trip_v - vcal_at_edge)
echo "trip_offset_mv = $&trip_offset_mv"
.endc
