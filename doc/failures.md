# Design failures

Each failure met while designing Furca, with its cause and its fix. All were seen in schematic
simulations, except those of the drawn comparator core, which were seen on its extracted netlist.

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

**Integrator 2 coefficient 11.4% low at slow after trim.** R2 was drawn for 62.5 kOhm at tt and
follows res_high_po, while the shared trim code corrects only the MIM capacitors, so T/(R2 C2) after
trim was 3.5% low at tt and 11.4% low at slow. R2 is now 61.4 kOhm and R3 101.6 kOhm, so that slow
and fast err by about the same amount in opposite directions. Centring cannot remove the spread
itself. The sheet resistance runs from 277 to 370 Ohm/sq across the corners, and its temperature
coefficient narrows the ratio of R2 at slow to R2 at fast only to about 1.22, so T/(R2 C2) stays
9.8% off at slow and at fast. Holding it within 7% needs a trim that corrects the resistors too.

## Comparator core

**Power-down leakage of 0.88 uA at fast and 85 C.** Minimum-length logic pfets leaked about 52 nA per
um. Logic pfets and the StrongARM tail moved to L = 0.25 um and the gate-line pull-up to L = 0.5 um,
which leaves 8.6 nA with the clock stopped.

**StrongARM reset kicked the inputs before the next decision.** Resetting at the falling edge kicked
the 100 kOhm inputs 62 ns before the next decision and left a decision-dependent residue of about
60 uV. An RC window now resets the latch 15 to 25 ns after the rising edge, and the SR latch holds the
decision.

**Unequal loads on the SR latch.** The SR outputs drove the calibration mux, the logic latch and the
bit latch, which moved the threshold by more than 10 uV. Buffers, a balance latch and a balance
inverter now load both sides alike.

**StrongARM tail floated below -2 V.** In reset the tail node was left floating and the drains' reset
pushed it below -2 V, a level that overstresses its junctions and that differed from one cycle to the
next. A reset switch now holds the tail at vss.

**Comparator keeps its last decision for 10 uV.** After a 100 mV decision of the other sign, a 10 uV
input did not flip the comparator at tt and fast. A bisection of the trip point after a decision of
each sign, on the schematic at tt, put it 14.5 uV to the side of the last decision, so the circuit
remembered. Every StrongARM node was equal to a few nanovolts at the next edge for either history,
but the SR latch's set_b and reset_b drove the top of each NAND stack, whose middle node followed
the stored decision by more than 1 V. Their load, and the kick that they returned through the set
and reset inverters onto out_p and out_n, therefore differed with the last decision. They now drive
the bottom of each stack, which leaves 1 uV, the search's resolution, at the default tolerances and
at reltol 1e-6 alike. The edge bench now makes this search before its cases.

**Calibration comparisons are offset under mismatch.** Over five mismatch samples at tt the search
landed on codes 5 to 10 where the nominal sample lands on 7, and k1 ended up 5.8% off at worst. The
calibration trip bench measured the comparator's offset in the calibration configuration, y1 held by
1 kOhm against the divider's vcal tap, as -14.5 mV in the nominal draw and -62 to +20 mV (sigma
35 mV) over five samples, while vcm minus vcal stayed within 0.5 mV of 395 mV. The StrongARM's
evaluation and reset kick its gates by +170 and -450 mV, and at 0.3 V the two inputs' unequal
sources turned that kick into offset. With vcal from a source of the same 1 kOhm the worst sample
fell from -62 to -19 mV. A calibration preamplifier in the front end now takes y1 and vcal. It is a
resistor-loaded lvt pair with a gain of about 10, on only while cal is high, which takes the kick on
matched loads and holds the StrongARM near 0.6 V. With 80 um2 a device and 110 kOhm loads it gave a
gain of only 6.6, and the StrongARM's own offset still reached 6 mV at the input in the worst sample.
160 um2 a device and 150 kOhm loads leave -0.08 mV in the nominal draw and -2.7 to +4.9 mV over the
five samples (calibration trip bench, schematic, tt).

**Extracted core coupled the clock and the switch drives unequally.** The first drawn core took its
tracks in order of need and gave each net one spine. Extracted at tt (`signoff sim
signoff/furca_core.toml edge`), 4 of the 10 edge cases did not resolve and the DAC edge moved 25.7 ps
between rising and falling. The inp track ran beside the comparator clock's, which coupled 0.72 fF to
inp against 0.18 fF to inn, and bit_on's spine ran 0.3 um from cal's over 30 um, which loaded bit_on
with 1.6 fF more than bit_off. The comparator's channels now take their tracks from a table, spines
keep one free place on each side and those of a pair two, and the supplies run at the edges. The next
run gave 2.5 ps of asymmetry.

**Offset of more than 1 mV from wiring that crosses the axis.** With the pair totals balanced within
0.3 fF, the extracted core still failed to flip for inputs up to 1 mV of one sign. A net that crosses
the axis on one track cannot be the mirror image of its partner, and drain_p had 1.5 fF more
coupling to the tail than drain_n, because the common-centroid input pair put drain_p's contacts
between tail contacts. The input pair is now interdigitated, so that the mirror maps inp onto inn,
and every net of the StrongARM and the SR latch that crosses the axis is drawn as two halves joined
by a metal4 bridge, each half the mirror image of the partner's other half. The bridges are stacked
over the input pair with each pair's two at mirrored places, and the tail reset turns its drain
against the tail switch's, which leaves every StrongARM pair within 0.1 fF. The extracted core now
misses the 10 uV and 100 uV cases of one sign at every corner, where the schematic misses both 10 uV
cases, so a residual offset of 0.1 to 1 mV remains. Two ngspice runs at tt on edited copies of the
extracted netlist, made before the StrongARM's spines were placed by hand, place it in the
StrongARM's own wiring. With only the
capacitors that touch inp, inn, tail, drain_p, drain_n, out_p and out_n kept, the same two cases
fail, and with just those removed the two 10 uV cases fail, as on the schematic. Which of those
capacitors sets it is not found. The edge bench now finds the trip point by bisection before its
cases and applies them about it, and finds 314 uV at tt, 148 uV at slow and 638 uV at fast on the
extracted core. Such an offset is harmless in the loop, but no drawn comparator can resolve 10 uV
about zero with it.

**Hysteresis of the extracted core.** With the SR latch stacks turned over, the extracted core still
kept 10 uV of hysteresis at tt, against under 1 uV on the schematic. Two more inverters of L = 1 um
in the comparator clock, which let the kick of the closing retiming latches decay before the
evaluation, brought it to 1 uV at tt but 25 uV at slow, and four of them 574 uV at slow, because their
slow edge into the nand stretched the StrongARM's clock edge. One long inverter followed by a short
one gives 2 uV at tt and 5 uV at fast in the trip search alone, and 24 uV at slow in the edge bench,
where the DAC switches load the drivers. The node that carries the memory at slow is not found, so
the slow corner misses comparator_hysteresis, edge_resolved and, through them, the DAC edge rows.

**Hysteresis at slow traced to the StrongARM's slow regeneration.** The search part of the edge
deck was run at slow on edited copies of the extracted netlist from `signoff sim
signoff/furca_core.toml edge --corner slow` (21 uV unedited, one ngspice thread). With the 100 mV
setups in the other order the trip point still follows the last decision, so it is memory and not a
drift since the operating point. The gate voltages at the start of each evaluation agree within
0.2 uV after either decision, so the input source has settled. At the trip point the StrongARM's
outputs hover near 0.68 V, where the cross-coupled nfets barely conduct at ss and -20 C, and resolve
about 18 ns after the edge with a regeneration time constant of about 1.8 ns. Sub-microvolt
differences that the last decision leaves anywhere then set the outcome.

| Edited copy of the extracted core | Hysteresis |
|---|---|
| all wiring capacitors removed | 1 uV |
| capacitors among the StrongARM's nodes and to the supplies removed | 1 uV |
| capacitors from the StrongARM's nodes to its inputs removed | 5 uV |
| capacitors from the StrongARM to every other net removed | 25 uV |
| that, with the comparator clock chain driven by an ideal source | 21 uV |
| two inverters between the SR latch and its set and reset inverters | 21 uV |
| evaluation window 1.5 or 2 times longer | 20 or 21 uV |
| input sources of 10 kOhm instead of 100 kOhm | 87 uV |
| cross-coupled nfets as nfet_01v8_lvt, w = 1, 2, 3 and 4 um | 12, 8, 6 and 5 uV |

No single coupling path carries the memory, so no wiring change can remove it. A stronger
regeneration at slow does. Lvt cross-coupled nfets gave 5 uV only at four times the width, so the
cross-coupled pfets, which sat below threshold (Vsg 0.93 V against 1.01 V), are drawn as
pfet_01v8_lvt at w = 2 and l = 0.35 um instead. The edge bench on the extracted core then gives
1 uV of hysteresis at slow with every case resolved, 0.5 ps of spread and a regeneration time constant
of 0.25 ns (`make edge-convergence` on commit 2753232).

**Hysteresis at fast traced to the wiring of result and result_b.** With the lvt cross-coupled
pfets drawn, the edge bench on the extracted core gave 6 uV of hysteresis at fast against 5 uV. The
input nodes settle within 0.1 uV before each evaluation, and the StrongARM regenerates with a time
constant of 81 ps, so the memory is neither the input source nor slow regeneration. The search part
of the deck was run at fast on edited copies of the extracted netlist from `signoff sim
signoff/furca_core.toml edge --corner fast` (6 uV unedited, one ngspice thread).

| Edited copy of the extracted core at fast | Hysteresis | Trip point |
|---|---|---|
| none | 6 uV | 1048.5 uV |
| capacitors from the StrongARM's nodes to the SR latch and its buffers removed | 0 uV | 853.5 uV |
| only those to decision and decision_b removed | 7 uV | 966 uV |
| only those to set_b and reset_b removed | 5 uV | 1002 uV |
| only those to result and result_b removed | 1 uV | 1006 uV |
| cross-coupled nfets as nfet_01v8_lvt | 9 uV | 1072 uV |
| second inverter of the comparator clock at L = 1 um, as the third | 1 uV | 1064 uV |
| first and second inverters at L = 1 um | 3 uV | 1047 uV |

result and result_b each couple more to the StrongARM half on their own side (0.091 against 0.073 fF
to the outputs, 0.045 fF to one drain only). The logic and balance latches that they feed close at
the same edge that starts the comparator, and their kick leaves the high one of the pair about 2 mV
above vdd and decaying through the evaluation, while the low one moves less. Which of the two is high
is the last decision, so the StrongARM sees a differential kick that follows it. The comparator
clock's second inverter is now L = 0.5 um, which starts the evaluation later, after more of the kick
has decayed, and the short fourth inverter keeps the edge sharp. The delay must stay short of
what the slow corner tolerates. With the second inverter at L = 1 um, `signoff run
signoff/furca_core.toml` gave 1 uV at fast and tt but 17 uV at slow, where the evaluation then starts
while the kick swings back through vdd, and with the first and second long an edited copy gave 69 uV at
slow. At L = 0.5 um the edge bench gives 0 uV at tt, 1 uV at slow and 3 uV at fast (`make
edge-convergence` on commit 2753232). Inverters twice as wide on result and result_b, tried only in an
edited copy and not drawn, gave 1 uV at slow and 2 uV at fast with the first comparator clock.

**KLU dropped at each reset.** ngspice's `option klu` in a control block holds only until the next
`reset`, so the edge, caltrip and model edge decks, which reset between runs, went on with the
default solver. They set it with an `.option klu` card in the netlist, which a reset keeps.

**A coarser trip search moved the trip point.** The edge bench's trip search at a maximum step of
100 ps instead of 50 ps took a third less time, but at fast it found the trip point at 598.5 uV
against 623.5 and 633.5 uV at 50 ps, and a 10 uV case about it did not resolve. The search keeps
50 ps. The same deck at 50 ps gives 10 uV of hysteresis at fast, and a run at slow with reltol 1e-5
gives 21 uV against 25 uV at the default tolerance, so the slow figure belongs to the circuit.

**DAC edge asymmetry of up to 12 ps on the extracted core.** With the mirrored halves the edge's
rising and falling delays differed by 9.7 to 12 ps at tt, against 0.08 ps on the schematic, while the
capacitances of bit_on and bit_off and of each switch-drive pair agree within 0.25 fF. Wiring the
switch drives as mirrored halves balanced them within 0.06 fF and left 12 ps. A vss shield between
the main DAC's drives and the second DAC's in the drivers' gate channel halved their coupling and
gave 9.7 ps. The drives of the second and direct DACs come from a NOR on one side and a NAND on the
other, so their edges, and what they couple into s1 and s1b, differ between the two directions. In
the same two edited runs the asymmetry is 2.9 ps with only the StrongARM's capacitors and 9.0 ps
without them, so it comes from the wiring of the latches and drivers. Placing the StrongARM's half
spines by hand next to their contacts also moved the later stages' spines and gave 1.5 ps at tt,
7.2 ps at slow and 2.0 ps at fast. The cause is not confirmed.

**DAC charge per pulse of ones on the extracted core.** The charge bench gives -10.7 ps at tt,
-27.0 ps at slow and -3.6 ps at fast with the extracted core, against -3.3, 6.8 and -4.6 ps with the
schematic core, so the drawn drivers' edges reach the main DAC's charge. Probed at slow, the whole
driver chain is about 0.6 ns slower than on the schematic, because bit_on and bit_off each carry
15.5 fF of wiring, and s1 and s1b overlap for 630 ps instead of 400 ps. Split between its two edges,
the charge of a pulse shows its start delayed about 40 ps more than its end, where the schematic
delays both alike. Three changes were tried at slow on edited copies of the extracted netlist
(`signoff sim signoff/furca.toml dacq --corner slow`, then ngspice in the run folder):

| Change | Pulse error at slow | At tt |
|---|---|---|
| none | -23.9 ps | -10.7 ps |
| coupling of s1 and s1b to the second and direct DACs' drives moved to vss | -16.8 ps | not run |
| the retiming latch's output nfets doubled, so bit_on and bit_off fall as fast as they rise | -24.0 ps | not run |
| the main driver's nor gates 1.4 times wider | +9.9 ps | -9.2 ps |
| the main driver's nor gates twice as wide | +34.8 ps | not run |

The unedited copy gives -23.9 ps where the bench gives -27.0 ps, because saving the probed nodes
changes the time steps, so the figure carries about 3 ps of numerical spread. The pulse error moves
by about 60 ps for a factor of two in the nor gates' width at slow and hardly at tt, so the width that
meets 10 ps at both corners leaves no margin and was not drawn. The coupling to the other drives
accounts for about 7 ps, and the rest follows the edge rate of the switch drives. The cause is the
charge that the main switches' channels and gates exchange with main_common and out1 while both
conduct, which depends on the edge rates, and no drawn fix is found. dac_pulse misses at tt and slow.

**DAC edge spread at the slow crossings.** At slow and -20 C with the passives low the edge bench
gave 29.5 ps of spread on the schematic core, and 14.9 ps at slow and 85 C, with every case
resolved. The four later rising cases agreed within 0.1 ps, and only the first case, at the run's
first falling edge, steered early. The model bench's delay table showed the same at slow with the
extracted core, where the -10 uV case steered 31 ps before every other case of its sign and cost the
model 2 to 3 dB (72.18 dB against 74.10 dB without that line). Starting the cases 1 us later kept the
31 ps, so it is not the DAC's settling. The first case is the only one whose bit follows the
operating point's static level instead of a decision one period earlier, so the drivers' history
and not the input set its edge. Both edge decks now hold the cases back by two periods, in which the
decision turns over twice. The model bench's table then gives -10 uV within 0.4 ps of the other
cases and 74.10 dB at slow (`signoff sim signoff/furca.toml model --corner slow`). The crossings run
again with the warm-up (`make crossings`) gave at most 0.5 ps of spread at every crossing.

## DAC

**Ratios built with nf.** The models scale a corner's threshold shift with an instance's total width,
so a w=100 nf=50 diode against a w=10 nf=5 cell was off by 0.5 to 1% at ss and ff. Mirrors are built
from repeated identical unit instances.

**Plain NMOS mirror error.** A drain voltage of 0.65 V on the diode against 0.9 to 1.2 V on the mirror
gave 0.7 to 1.1% of error. Self-cascode units with the upper device at 16 times the lower W/L fix most
of it.

**Turnaround of 10 uA settled slowly.** Switching the turnaround on kicked iref up by 85 mV, which
decayed with the 300 ns C/gm of the 1 uA diode, so settling took 2.3 to 2.5 us. A 4 uA turnaround with
smaller upper devices settles in 0.9 us.

**Main DAC current spread of sigma 3.1% at tt.** Both mirrors ran in weak inversion with gm/Id of 15 to
23, so the kit's threshold mismatch (10.9 mV um for the lvt pfet) went straight into the current.
Source resistors of res_high_po with 0.15 V (NMOS) and 0.25 V (PMOS) on the precise path bring sigma
to 0.53% and the systematic error at fast from +1.97% to +0.47%.

**Direct DAC sink cannot take degeneration.** A resistor drop would lose saturation with cmp at
0.23 V, so the sink mirrors from its own undegenerated diode, fed by a degenerated PMOS copy.

**Slow settling of 2.4 us after degeneration.** The NMOS turnaround had only 0.34 V at slow. The
turnaround's gate-line resistor was cut from 62 to 41 kOhm, which gives 1.9 us.

**Settling of 1.9 us at slow, after the iref kick.** In power-down the turnaround's lower units sit
at vds = 0 in strong inversion. When the turnaround switches on, their drains and sources rise and
release channel charge onto iref, which rose by 0.37 V at slow and decayed with about 0.4 us through
the degenerated reference diode and 290 um2 of gate. The last 0.2% took until 1.9 us. Moving the
enable switch to the bottom of the turnaround turned the kick to -0.14 V (1.65 us), and holding the
turnaround's source at the reference's in power-down left +0.15 V (1.53 us). The units on iref are
now w/l = 0.5/4 at 0.2 uA instead of 0.5/8 at 0.1 uA, which leaves 116 um2 of gate and settles in
0.9 us at slow. The threshold mismatch of each mirror doubles, and the main DAC's mirror error now has a
sigma of 0.84% over five samples at tt, against the 0.53% noted above for the longer units.

**Pattern-dependent charge of 40 aC at tt.** The main DAC delivered 40 aC (40 ps at 1 uA) more per
one in a run of ones than per isolated one at tt, while slow and fast stayed within 4 ps. Solved
from the two windows, each pulse of ones lost about 80 ps of full-scale current. Four causes added
up, and each was probed on main_common, s1, s1b and the summing-node current at both edges.

- The bench took 50 ps steps through the switching edges, which the default charge tolerance of
  10 fC allows. That misplaced about 30 aC a pulse at tt and 5 aC at slow, which made tt stand out
  further. The bench now sets chgtol to 1 aC, which agrees with 2 ps steps within 0.3 ps.
- In calibration mode, with force driving the DAC latch, the switch drivers began the falling edge
  of a pulse 27 ps (tt) to 37 ps (slow) sooner after its clock edge than the rising edge. Driven by
  the comparator, as in conversion, the two edges follow their clock edges within 1 ps, so the bench
  now makes its pattern through the comparator.
- The switch gates kick main_common at both edges, while both switches conduct, and the charge is
  shared between out1 and dump differently at the rising and the falling edge. It scales with the
  gate area, so the switches went from w = 1 to the minimum w = 0.42, which took the figure at tt
  from 49 to about 19 ps a pulse in calibration mode.
- The operating point leaves the SR latch balanced. Its first decision kicked the bias lines, which
  at slow recovered into the first window and gave 43 ps a pulse. The bench starts the latch in the
  state of that decision.

Driven through the comparator, the pulse error is now -3.3 ps at tt, and the dac_pulse row holds it
within 10 ps at every corner.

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

## Modulator top

**Power-down current of 1.26 uA at fast and 85 C with the clock running.** While enable was low the
clock buffer and the core's clock path still toggled at 8 MHz, and the same bench gave 19 nA with the
clock stopped. A kit and2 cell in place of the clock buffer now holds the analog clock low while en
is low, which gives 20 nA with the clock running.

## Model

**Model integrators wound up in an overload.** At 1.5 uA the model's y2 reached -122 V and, back at
0.5 uA, its words swung between 616 and 4038, because the integrators had no output limit. Both now
stop at the OTAs' swing (-0.55 to +0.95 V about vcm), and the logic bench checks the words' level
through the overload.

## Logic

**d_cosim output count.** An output vector declared one bit short gave "mismatched XSPICE/co-simulator
output counts: 24/23". The vector is now [23:0], and the benches treat that warning as an error.

**force is a Verilog keyword.** The logic's port is force_dac, which the cosimulation include maps to
the net force.

## Benches

**Whole-modulator runs past their time limit under load.** In the clean-clone CI run at 4fb4396 the
transfer and agree benches at tt ran past their 20 minutes, because three model runs and the sine run
shared the eight cores. Alone they take 10.8 and about 11 minutes. CI must run on an otherwise idle
machine.

**CI over its CPU budget on an idle machine.** The clean-clone CI run at bf60a3c, alone on eight
cores, took 276.8 CPU minutes against 200, with every bench inside its time limit. ngspice starts two
OpenMP threads by default, and with eight runs sharing the cores the second thread adds about half
again to each run's CPU time. Every deck now sets one thread before it simulates. On the edge deck's
trip check at slow this took 18 s of CPU against 27 s with two threads, and 18 s of wall time against
15 s, with the same figures. The next clean-clone run, at 6e6a311, gave the same 106 figures in 231.2
CPU minutes, still over the budget. Its runs' wall times, which on eight busy cores stand close to
their CPU times, add up to 71 minutes for the wake bench's eight runs, 39 for agree, 36 for the edge
bench in both configurations and 30 for coefficient.

**Edge bench inputs kept a residue.** With 100 kOhm and about 110 fF on each input, a 100 mV step
applied 60 ns before the edge left about 0.4 mV. The inputs now step 5 ns after a rising edge, and
each case follows a 100 mV setup of the other sign.

**Edge bench unbalanced by the idle mux inputs.** y1 at 0.4 V and vcal at 0.305 V on the off mux
switches unbalanced the comparator's inputs by tens of uV, so the edge bench holds both at one level.

**Integrator 2 coefficient bench left its OTA off.** Its enable was written as a resistor to ground
instead of a source, so y2 sat near 0 V and k2 read 0.0065. The enable is now a source through 50 ohm.

**Edge bench probes lost on the extracted core.** signoff rewrites a probe of a drawn cell's inner
net into the flat netlist's name, and with the quantizer and the core inside it both named xcore it
turned v(xcore.xcore.decision) into v(xcore.xcore_decision), which does not exist. The bench names
the quantizer xquantizer, as the modulator does, and the core labels decision and decision_b.

**Coefficient bench linked the cosimulation image without end.** The rewritten sim_args path matched
the pattern that found it, so the link was made again inside itself. The pattern now takes absolute
paths only, and a test checks that one link is made.

**A looser time step lost DAC charge in the calibration.** With a maximum step of 5 ns instead of
1 ns, the wake bench at tt lost part of the main DAC's charge at each clock edge, so the calibration
ramps ended about 40 mV short, the search chose code 10 instead of 7, vcm rippled by 6.6 mV and y2
ran to 1.5 V after release. A maximum step of 2 ns gives the same trim code, valid time and first
word at tt as 1 ns (wake, and transfer at 125 and 875 nA) in three quarters of the time, and vcm's
ripple reads 0.52 instead of 0.59 mV because the peaks are sampled more coarsely. The wake and transfer
decks take 2 ns, and the calibration and ramp decks of the coefficient bench, which measure k1 to a
tenth of a percent, keep 1 ns.

**CI beyond two cores.** The clean-clone `.ci/run` at 7bc785c under `taskset -c 0,1` took 14.4 CPU
minutes for the wake run at tt while three calibration runs used other cores, about twice its time on
an idle machine, so the whole run would have taken near 170 minutes and was stopped. On cores 0 to 5
the wake runs took 14 to 18 CPU minutes each, the model bench at slow and the powerdown bench at fast
ran past their time-outs, and the benches' finished ngspice runs added up to 355 CPU minutes. The
whole-modulator transients of wake, agree and transfer take most of it. The time-outs of the model
and powerdown benches are now 30 and 15 minutes, and no saving reached the budget. The clean-clone run at 5a82d53 on cores 0 and 1 of an otherwise idle
machine took 16 to 19 CPU minutes for each wake run, and it was stopped after 129 minutes with about
half of its runs done. Side by side runs do not explain it. A 4 us cut of the wake deck took 101 CPU
seconds alone on core 0, 92 and 110 seconds as a pair on cores 0 and 1, and 102 to 108 seconds as
four. The clean-clone run of d70234a on cores 0 and 1, with nothing beside it after its first 16
minutes, took 11.2 to 13.9 CPU minutes for each wake run, so the wake deck costs that much on the
present netlist. The run of a6e2c00, with up to four copies of the wake deck on other cores, took
12.8 to 17.0 CPU minutes for its first six.

**Agreement of the swings at slow.** In the clean-clone run at 7bc785c agree_swing read 12.19% at
slow against 10%, with y2 swinging 261.9 mV in the model and 233.5 mV on the transistors at trim
code 2 in both, where it had read 6.5%. Agree runs at slow on copies separated the two changes. With
the comparator clock's earlier inverter, y1's waveform on the transistors matches the present one to
within 2 mV until one decision near the trip point at 18.8 us goes the other way, after which y1
swings 69.7 mV instead of 60.8 mV and y2 268.7 mV instead of 233.5 mV, and the row reads 10.07%.
With the DAC's earlier unit devices the transistors' y2 swings 273.6 mV and the model's 248.7 mV,
and the row reads 11.39% the other way. The peak-to-peak swing over 128 periods at a constant input
is set by a few decisions near the trip point, so it moves by about 10% with any change to either
side, and the row cannot resolve its own limit. The DAC edge delays that the model takes at slow are
the same with either comparator clock, since the DAC edge is retimed. The row stays in
`signoff/pending` until the agreement compares the loop filter's response to a forced bit pattern,
which no decision can reorder.

**Truncation tolerance with the logic in d_cosim.** ngspice cuts trtol from 7 to 1 in any deck that
holds an XSPICE device, so the whole-modulator decks take about twice the time points of an analog
deck. `set xtrtol=7` in the wake deck at tt cut the wake run from 439 CPU seconds alone to 329
beside three other runs, with the same word, trim code, k1 and power. The agreement bench on the
same change swung the transistors' y2 by 460.8 mV at tt, 299.3 mV at slow and 458.4 mV at fast,
against 295.3, 233.5 and 352.6 mV at trtol 1 and 269.3, 261.9 and 323.1 mV in the model, so the
coarser steps change the swings that the agreement compares. The decks keep the simulator's trtol of
1.

**Step control of the whole-modulator decks.** The wake deck at tt was run beside the clean-clone run
of a6e2c00, whose own wake run at tt took 771 CPU seconds, each copy on a core of its own. `set
xtrtol=2` gave the same word, code, k1, power and swings in 861 seconds. `set xtrtol=4` took 692
seconds, and its calibration chose code 2 instead of 7: at the end of the second step y1 stood
34.3 mV below vcal in both runs, equal to 0.1 mV, yet the decision that reached the logic at the
step's last edge was the other one, so the regenerating latch went the wrong way inside the coarser
steps. `set xtrtol=7` took 534 seconds with code 7, but is open to the same error.
Gear integration at trtol 1 was stopped after 1190 seconds. A 5 ns maximum step instead of 2 ns gave the
same word, code, k1 and power in 711 seconds, 8% less, and was not kept for so little. The decks keep
trtol 1 and trapezoidal integration.

**Calibration trip search in 50 ps steps.** The caltrip bench's eight runs took 28.8 CPU minutes,
nearly all of it in 50 ps maximum steps over each bisection step's 440 ns. A 1 ns maximum step, which
the coefficient bench's trip search already takes, gave every corner and sample within one 0.25 mV
step of the search of its 50 ps figure (1.670 against 1.420 mV at fast, 4.651 against 4.401 mV at tt
sample 5) in 4.5 CPU minutes, and the bench now takes it.

