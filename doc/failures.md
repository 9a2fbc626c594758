# Design failures

Each failure met while designing Furca, with its cause and its fix. All were seen in schematic
simulations.

## OTA and integrators

**Integrator output railed in the stability benches.** A capacitive integrator has no DC feedback, so
the operating point sent y1 to 1.64 V and the loop gain was measured at the wrong point. The benches
now hold the operating point with a 1 GH inductor from the output to the summing node, which is open
above a few hertz.

**Off trim units loaded the summing node.** Returning unused units to vcm added up to 0.9 pF to the
summing node at code 0, which gave a feedback factor of 0.4 and a 10 MHz crossover. Unused units are
now shorted onto the summing node, so they add only their bottom-plate parasitic.

**Low OTA gain.** The lvt input pair at L = 0.5 um had an output conductance of 6.6 uS, so the first
stage gave only 25 dB and the total was 60.4 dB at fast. A W/L = 40/1 pair gives 67 to 70 dB.

**Low phase margin of the resonator inverter.** The 250 kOhm resistors and the gate capacitance at the
inverting input formed a feedback pole near crossover, which left 63 degrees. 50 fF MIM capacitors
across both resistors cancel it.

**Integrator 1 phase margin of 54 degrees in reset at fast.** A low-resistance reset switch put the
photodiode's 2 pF directly on the OTA output. The reset switch is now a few kOhm (nfet w = 0.5 um, lvt
pfet w = 1 um) and the nulling resistor was raised from 1.9 to 3.5 kOhm, which gives 65.6 degrees.

**Power-down leakage of 314 nA at fast and 85 C.** The minimum-length pfets of the trim-bit inverters
leaked 52 nA each with their input high. Every control inverter now has L = 0.5 um, which leaves
0.38 nA.

**OTA tail near triode at slow.** With the bias mirror at W/L = 8/1 the tail's Vdsat was 0.168 V
against 0.194 V of Vsd. The bias diode and tail widths were doubled. A shorter output pfet (L = 0.5 um)
drew 121 uA instead of 80 uA, so it stays at L = 1 um.

**Calibration chose code 6 at slow, where 2 was right.** The calibration step allows one period of
reset between ramps, and the weak reset switch left y1 36 mV short of vcm after a 0.35 V ramp, so the
next ramp crossed the threshold early and the search kept bits it should have cleared (k1 9.4% off).
A strong reset switch now acts only while rst and cal are both high, when the photodiode is parked
and the summing node is light, and the search lands on code 2 (k1 0.7% off).

## Bias and divider

**Bias current three times too high.** The first cut with the source resistor at l = 20 um gave
30 uA at tt. The current of a constant-gm bias goes as 1/R^2, so l = 38 um gives 10.1 uA.

**Regular PMOS mirror without headroom.** A pfet_01v8 4/2 mirror needed 1.40 V of Vsg at tt and
1.45 V at slow for 10 uA. The mirror is now pfet_01v8_lvt 32/4.

**Bias current followed the supply.** With L = 2 um in the PMOS mirror the current moved 7% from
1.62 to 1.98 V. L = 4 um brings it to 4.8%.

**Mirror currents crept in transient.** With trapezoidal integration the mirror currents rose from
9.6 to 10.3 uA over 14 us while every node voltage stayed fixed. The start-up bench uses Gear
integration, with which the current is flat.

**Divider settled too slowly.** Decoupling sized for 0.2 us per tap gave a vcm settling to 0.1% of
2.09 us at tt and 2.59 us at slow, longer than the 16-cycle bias phase, because the two taps' time
constants interact through the middle leg. About 0.11 us per tap gives 1.15 and 1.43 us.

## Logic

**d_cosim output count.** An output vector declared one bit short gave "mismatched XSPICE/co-simulator
output counts: 24/23". The vector is now [23:0], and the benches treat that warning as an error.

**force is a Verilog keyword.** The logic's port is force_dac, which the cosimulation include maps to
the net force.

## Benches

**Coefficient bench linked the cosimulation image without end.** The rewritten sim_args path matched
the pattern that found it, so the link was made again inside itself. The pattern now takes absolute
paths only, and a test checks that one link is made.
