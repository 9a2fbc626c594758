* regeneration time constant of the comparator, from the growth of |out_p - out_n| after two clock edges
.control
if regeneration_wanted
* levels well inside the exponential growth
  let regeneration_lower = 10m
  let regeneration_upper = 100m
  let regeneration_middle = sqrt(regeneration_lower*regeneration_upper)

* A failed meas keeps the old value, so each time is set to -1 first.
  let first_lower = -1
  let first_middle = -1
  let first_upper = -1
  let second_lower = -1
  let second_middle = -1
  let second_upper = -1
  meas tran first_lower when regeneration_signal=$&regeneration_lower td=$&regeneration_first rise=1
  meas tran first_middle when regeneration_signal=$&regeneration_middle td=$&regeneration_first rise=1
  meas tran first_upper when regeneration_signal=$&regeneration_upper td=$&regeneration_first rise=1
  meas tran second_lower when regeneration_signal=$&regeneration_lower td=$&regeneration_second rise=1
  meas tran second_middle when regeneration_signal=$&regeneration_middle td=$&regeneration_second rise=1
  meas tran second_upper when regeneration_signal=$&regeneration_upper td=$&regeneration_second rise=1
  if (first_lower lt regeneration_first) or (second_lower lt regeneration_second) or (first_upper lt first_middle) or (second_upper lt second_middle)
    echo "error: the differential output did not grow through the regeneration levels"
    quit 1
  end

* an exponential takes as long from the lower level to the middle one as from there to the upper one
  let first_halves = (first_upper - first_middle)/(first_middle - first_lower + 1e-18)
  let second_halves = (second_upper - second_middle)/(second_middle - second_lower + 1e-18)
  if (abs(first_halves - 1) gt 0.25) or (abs(second_halves - 1) gt 0.25)
    echo "error: the differential output does not grow exponentially between the regeneration levels"
    quit 1
  end

  let regeneration_ns = 1e9*max(first_upper - first_lower, second_upper - second_lower)/ln(regeneration_upper/regeneration_lower)
end
.endc
