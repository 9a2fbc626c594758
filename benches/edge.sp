Furca comparator core and DAC edge timing across inputs
.include $ROOT/benches/edge.inc
* KLU as a card, because the control block's option is lost at each reset
.option klu

.control
* one thread a run
set num_threads=1
save v(vdd) v(clk) v(s1) v(s1b) v(xquantizer.xcore.out_p) v(xquantizer.xcore.out_n) v(xquantizer.xcore.decision) v(xquantizer.xcore.decision_b) v(xquantizer.gclk) v(xquantizer.gclk_b)

* trip point after a 100 mV decision of each sign, by bisection over +-2.048 mV to 1 uV in the first
* four periods, where a decision of 1 means the input lies below the trip point
let high_below = -2.048e-3
let high_above = 2.048e-3
let low_below = -2.048e-3
let low_above = 2.048e-3
let step = 0
while step < 12
  let first_value = (high_below + high_above)/2
  let second_value = (low_below + low_above)/2
  alterparam first = $&first_value
  alterparam second = $&second_value
  reset
  tran 50p 540n
  meas tran search_supply find v(vdd) at=10n
  meas tran setup_high find v(xquantizer.xcore.decision) at=200n
  meas tran after_high find v(xquantizer.xcore.decision) at=325n
  meas tran setup_low find v(xquantizer.xcore.decision) at=450n
  meas tran after_low find v(xquantizer.xcore.decision) at=535n
  let search_half = search_supply/2
  if (setup_high gt search_half) or (setup_low lt search_half)
    echo "error: a 100 mV setup decision came out wrong"
    quit 1
  end
  if after_high gt search_half
    let high_below = first_value
  else
    let high_above = first_value
  end
  if after_low gt search_half
    let low_below = second_value
  else
    let low_above = second_value
  end
  let step = step + 1
end
let trip_after_high = (high_below + high_above)/2
let trip_after_low = (low_below + low_above)/2
if (abs(trip_after_high) gt 2.047e-3) or (abs(trip_after_low) gt 2.047e-3)
  echo "error: trip point outside the search range of +-2.048 mV"
  quit 1
end
let trip_offset = (trip_after_high + trip_after_low)/2
let trip_after_high_uv = 1e6*trip_after_high
let trip_after_low_uv = 1e6*trip_after_low
let hysteresis_uv = abs(trip_after_low_uv - trip_after_high_uv)
let offset_uv = 1e6*trip_offset
echo "trip_after_high_uv = $&trip_after_high_uv"
echo "trip_after_low_uv = $&trip_after_low_uv"
echo "hysteresis_uv = $&hysteresis_uv"
echo "offset_uv = $&offset_uv"

* the ten cases about the trip point
let first_case = trip_offset - 10e-6
let second_case = trip_offset + 10e-6
alterparam offset = $&trip_offset
alterparam first = $&first_case
alterparam second = $&second_case
alterparam lead = 250e-9
alterparam warm = 1
reset
tran 50p 3.075u
meas tran supply find v(vdd) at=10n
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* dac steering edge after the falling clock edge of each test case, odd cases switch on
* a case whose bit did not change finds a later edge, more than 100 ns after its clock, and is counted as unresolved
meas tran clock_fall1 when v(clk)=$&half fall=4
let start1 = clock_fall1 - 2n
meas tran steer1 when v(s1)=v(s1b) td=$&start1 cross=1
meas tran clock_fall2 when v(clk)=$&half fall=6
let start2 = clock_fall2 - 2n
meas tran steer2 when v(s1)=v(s1b) td=$&start2 cross=1
meas tran clock_fall3 when v(clk)=$&half fall=8
let start3 = clock_fall3 - 2n
meas tran steer3 when v(s1)=v(s1b) td=$&start3 cross=1
meas tran clock_fall4 when v(clk)=$&half fall=10
let start4 = clock_fall4 - 2n
meas tran steer4 when v(s1)=v(s1b) td=$&start4 cross=1
meas tran clock_fall5 when v(clk)=$&half fall=12
let start5 = clock_fall5 - 2n
meas tran steer5 when v(s1)=v(s1b) td=$&start5 cross=1
meas tran clock_fall6 when v(clk)=$&half fall=14
let start6 = clock_fall6 - 2n
meas tran steer6 when v(s1)=v(s1b) td=$&start6 cross=1
meas tran clock_fall7 when v(clk)=$&half fall=16
let start7 = clock_fall7 - 2n
meas tran steer7 when v(s1)=v(s1b) td=$&start7 cross=1
meas tran clock_fall8 when v(clk)=$&half fall=18
let start8 = clock_fall8 - 2n
meas tran steer8 when v(s1)=v(s1b) td=$&start8 cross=1
meas tran clock_fall9 when v(clk)=$&half fall=20
let start9 = clock_fall9 - 2n
meas tran steer9 when v(s1)=v(s1b) td=$&start9 cross=1
meas tran clock_fall10 when v(clk)=$&half fall=22
let start10 = clock_fall10 - 2n
meas tran steer10 when v(s1)=v(s1b) td=$&start10 cross=1
let delays = vector(10)
let delays[0] = steer1 - clock_fall1
let delays[1] = steer2 - clock_fall2
let delays[2] = steer3 - clock_fall3
let delays[3] = steer4 - clock_fall4
let delays[4] = steer5 - clock_fall5
let delays[5] = steer6 - clock_fall6
let delays[6] = steer7 - clock_fall7
let delays[7] = steer8 - clock_fall8
let delays[8] = steer9 - clock_fall9
let delays[9] = steer10 - clock_fall10

let rise_min = 1
let rise_max = -1
let fall_min = 1
let fall_max = -1
let rise_sum = 0
let fall_sum = 0
let rise_count = 0
let fall_count = 0
let unresolved_cases = 0
let k = 0
while k < 10
  let delay = delays[k]
  if delay gt 100n
    let unresolved_cases = unresolved_cases + 1
  else
    if k % 2 eq 0
      let rise_min = min(rise_min, delay)
      let rise_max = max(rise_max, delay)
      let rise_sum = rise_sum + delay
      let rise_count = rise_count + 1
    else
      let fall_min = min(fall_min, delay)
      let fall_max = max(fall_max, delay)
      let fall_sum = fall_sum + delay
      let fall_count = fall_count + 1
    end
  end
  let k = k + 1
end
let spread_ps = 1e12*max(rise_max - rise_min, fall_max - fall_min)
let asymmetry_ps = 1e12*abs(rise_sum/rise_count - fall_sum/fall_count)

* comparator decision time at 10 uV, from the rising clock edge
meas tran edge1 when v(clk)=$&half rise=4
meas tran edge2 when v(clk)=$&half rise=6
meas tran decided1 when v(xquantizer.xcore.decision)=$&half td=$&edge1 cross=1
meas tran decided2 when v(xquantizer.xcore.decision_b)=$&half td=$&edge2 cross=1
let decision_ns = 1e9*max(decided1 - edge1, decided2 - edge2)
let decision_resolved = decision_ns lt 62.5

* hold race at 100 mV, the latches count as closed once gclk is high and gclk_b low
meas tran edge9 when v(clk)=$&half rise=20
meas tran edge10 when v(clk)=$&half rise=22
meas tran shut9 when v(xquantizer.gclk)=$&high td=$&edge9 rise=1
meas tran shut9b when v(xquantizer.gclk_b)=$&low td=$&edge9 fall=1
meas tran shut10 when v(xquantizer.gclk)=$&high td=$&edge10 rise=1
meas tran shut10b when v(xquantizer.gclk_b)=$&low td=$&edge10 fall=1
meas tran change9 when v(xquantizer.xcore.decision)=$&half td=$&edge9 cross=1
meas tran change10 when v(xquantizer.xcore.decision_b)=$&half td=$&edge10 cross=1
let margin9 = change9 - max(shut9, shut9b)
let margin10 = change10 - max(shut10, shut10b)
let hold_margin_ps = 1e12*min(margin9, margin10)

* regeneration time constant of the two 10 uV decisions, in the next control block
let regeneration_wanted = decision_resolved
let regeneration_signal = abs(v(xquantizer.xcore.out_p) - v(xquantizer.xcore.out_n))
let regeneration_first = edge1
let regeneration_second = edge2
.endc
.include $ROOT/benches/regeneration.inc

.control
* the spread stands for 10 uV to 100 mV only when every case resolved
if unresolved_cases eq 0
  echo "spread_ps = $&spread_ps"
end
echo "asymmetry_ps = $&asymmetry_ps"
echo "unresolved_cases = $&unresolved_cases"
* printed only when both 10 uV decisions came at their own edge
if decision_resolved
  echo "decision_ns = $&decision_ns"
  echo "regeneration_ns = $&regeneration_ns"
end
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
