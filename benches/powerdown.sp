Furca power-down supply current with the clock running, stopped high, stopped low and never started
.include $ROOT/benches/system.inc

iphoto iin 0 500n

* The clock is a pulse train gated by run, or held high by high, so that it can stop in either state.
vpulse pulse 0 pulse(0 1 0 200p 200p 62.3n 125n)
vrun run 0 pwl(0 0 3u 0 3.001u 1 6.07u 1 6.071u 0 9.5u 0 9.501u 1 13.0u 1 13.001u 0 16.5u 0 16.501u 1)
vhigh high 0 pwl(0 0 6.07u 0 6.071u 1 9.5u 1 9.501u 0)
bclock clock_source 0 v = {vdd} * (v(pulse) * v(run) + v(high))

* enable falls in the same cycle as the clock stops
venable enable_source 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.1u {vdd} 6.101u 0 10u 0 10.001u {vdd} 13.01u {vdd} 13.011u 0)

.control
* one thread a run, KLU solver
set num_threads=1
option klu
save v(vdd) v(en) i(vsupply)
tran 1n 20u 0 2n
meas tran i_no_clock avg i(vsupply) from=2u to=3u
meas tran i_stopped_high avg i(vsupply) from=8.5u to=9.5u
meas tran i_stopped_low avg i(vsupply) from=15.5u to=16.5u
meas tran i_running avg i(vsupply) from=19u to=20u
meas tran en_stopped_high find v(en) at=8u
meas tran en_stopped_low find v(en) at=15u
let idd_no_clock_ua = -i_no_clock * 1e6
let idd_stopped_high_ua = -i_stopped_high * 1e6
let idd_stopped_low_ua = -i_stopped_low * 1e6
let idd_ua = -i_running * 1e6
echo "idd_no_clock_ua = $&idd_no_clock_ua"
echo "idd_stopped_high_ua = $&idd_stopped_high_ua"
echo "idd_stopped_low_ua = $&idd_stopped_low_ua"
echo "idd_ua = $&idd_ua"
echo "en_stopped_high_v = $&en_stopped_high"
echo "en_stopped_low_v = $&en_stopped_low"
.endc
.end
