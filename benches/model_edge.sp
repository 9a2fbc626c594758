Furca DAC edge delay of each edge case about the comparator's reference, for the model
.include $ROOT/benches/edge.inc
* KLU as a card, because the control block's option is lost at each reset
.option klu

.control
* one thread a run
set num_threads=1
save v(vdd) v(clk) v(s1) v(s1b)

* The ten cases of the edge bench in one run, about the reference instead of the trip point, so that
* no trip search is needed. A case within the comparator's offset does not resolve and is left out.
alterparam first = -10e-6
alterparam second = 10e-6
alterparam lead = 250e-9
alterparam warm = 1
reset
tran 50p 3.075u
meas tran supply find v(vdd) at=10n
let half = supply/2
let k = 1
while k <= 10
  let fall_index = 2*k + 2
  meas tran clock_fall when v(clk)=$&half fall=$&fall_index
  let start = clock_fall - 2n
  meas tran steer when v(s1)=v(s1b) td=$&start cross=1
  let edge_delay = steer - clock_fall
  let case_index = k - 1
  echo "edge_delay_$&case_index = $&edge_delay"
  let k = k + 1
end
.endc
