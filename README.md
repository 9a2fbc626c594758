# Furca

Furca digitises the photocurrent of an ambient-light and proximity sensor on SKY130. It is a
second-order, single-bit continuous-time delta-sigma modulator with a full scale of 1 uA, clocked at
8 MHz with an oversampling ratio of 64, so its signal band is 62.5 kHz. It wakes from power-down,
trims its first integrator's coefficient against a reference ramp and raises a valid flag within
12 us, so that the chip can duty-cycle it between frames.

The comparator is a StrongARM latch that decides at the rising clock edge. A latch that is
transparent while the clock is low passes the decision to the DAC switch drivers at the falling edge,
half a period later, so the edge of the NRZ feedback DAC follows the clock and never the comparator's
input-dependent regeneration time. A direct DAC path into the comparator's input node compensates the
added half period of loop delay. During calibration a resistor-loaded preamplifier with a gain of
about 10 sits between y1, vcal and the StrongARM, so that the StrongARM's kick does not reach the two
inputs and its own offset is divided by that gain.

The comparator core (StrongARM, SR latch, calibration mux, retiming latches and DAC switch drivers) is
drawn in Magic, and every bench simulates its extracted netlist. The input mux, the calibration
preamplifier, the clock gate and the comparator's clock stay schematic in furca_front.

```
              resonator (inverter, T-network, 125 MOhm)
        +----------------------<--------------------------+
        |                                                 |
 iin -->+-- integrator 1 --y1-- R2 --+-- integrator 2 --y2-+-- R3 --+-- cmp --> comparator --> retiming --> bit
 (photo-  C1 bank, 2.5 pF            |   C2 bank, 1 pF              |         (rising edge)    (falling edge)
 diode)   ^                          ^                              ^                               |
          | main DAC 1 uA            | DAC2 +-0.8 uA                | direct DAC +-0.5 uA           |
          +--------------------------+------------------------------+------------<------------------+
```

The control logic (SystemVerilog) synchronises enable, waits for the bias, runs a 4-bit successive
approximation of the shared trim code of both capacitor banks, releases the integrators and decimates
the bit stream with a sinc-squared filter by 64 into a 13-bit word.

## Ports

The analog top is `furca_modulator` (spice/) and the logic top is `furca_logic` (rtl/).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 8 MHz, 50% duty cycle |
| enable | input | asynchronous, its low level powers the analog down and resets the logic at once |
| iin | analog | photodiode cathode, where the photocurrent leaves the IP |
| iref | analog | reference current, 1 uA into the pin |
| vref | analog | reference voltage, 1.2 V |
| bit | output | retimed modulator bit |
| data[12:0] | output | sinc-squared word, 4096 at full scale |
| data_strobe | output | one clock period high with each new word, every 64 periods |
| valid | output | calibration done and 16 settling periods passed |
| trim[3:0] | output | calibration code of both capacitor banks |

The logic's force_dac and rst1 outputs change on the rising clock edge on which the modulator's DAC
retiming latch closes, and that latch's clock lags clk, so they must reach the modulator after the
latch has closed. The logic and the modulator take clk from one net, so that the logic's own
clock-to-output delay gives that margin. The flow's constraints do not time it. force_dac enters
furca_modulator at its pin force.

## Results

Every figure below comes from the clean-clone `.ci/run` at commit d70234a under `taskset -c 0,1`,
which ran `signoff run signoff/furca.toml` and `signoff run signoff/furca_core.toml`, unless a row says
otherwise. doc/datasheet.md holds every row of that run. The benches simulate in ngspice with the
kit's models at the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high)
and fast (ff, 1.98 V, 85 C, low), and at five fixed-seed mismatch samples at tt where the row asks for
them. The comparator core is the extracted netlist of its layout (wiring capacitance) in every bench
that uses it, and every other block is its schematic, so a row is marked extracted where its bench
holds the core and schematic where it does not. Each row gives
the worst figure, where it occurred, the limit and the margin to it.

| Row | Bench | Netlist | Worst | Where | Limit | Margin |
|---|---|---|---|---|---|---|
| sinc2 word at 500 nA, error from half of full scale | wake | extracted core | 0.34% | slow | 2% | 1.66% |
| the same over mismatch | wake | extracted core | 0.51% | tt, sample 4 | 2% | 1.49% |
| sinc2 words at 125 nA and 875 nA, error | transfer | extracted core | 0.15% | tt | 2% | 1.85% |
| enable to valid | wake | extracted core | 9.88 us | every corner | 12 us | 2.12 us |
| k1 after trim, error | coefficient | extracted core | 0.39% | slow | 5% | 4.61% |
| the same over mismatch | coefficient | extracted core | 2.85% | tt, sample 5 | 5% | 2.15% |
| k1 at code 7, error (reported) | coefficient | extracted core | 13.9% | fast | none | |
| T/(R2 C2) after trim, error (reported) | coefficient | extracted core | 9.8% | slow and fast | none | |
| DAC edge movement, 10 uV to 100 mV | edge | extracted core | 0.5 ps | slow | 20 ps | 19.5 ps |
| active power | wake | extracted core | 0.85 mW | tt | 1.6 mW | 0.75 mW |
| power-down current, clock running, 85 C | powerdown | extracted core | 0.020 uA | fast | 2 uA | 1.98 uA |
| integrator 1 phase margin | stb1 | schematic | 65.5 deg | fast | 55 deg | 10.5 deg |
| integrator 2 phase margin | stb2 | schematic | 81.9 deg | fast | 55 deg | 26.9 deg |
| resonator inverter phase margin | stb3 | schematic | 72.2 deg | fast | 55 deg | 17.2 deg |
| bias start-up | startup | schematic | 0.17 us | slow | 2 us | 1.83 us |
| input-referred noise, estimated from .noise (stretch) | noise | schematic | 0.65 pA/rtHz | fast | 1 pA/rtHz | 0.35 pA/rtHz |

The edge rows now come from the drawn core's configuration (see Comparator core layout). The direct path's
coefficient c is 1.10 at slow, 1.00 at tt and 0.90 at fast, and the peak of the two integrators with
the resonator closed lies at 29.4 kHz at slow, 35.7 kHz at tt and 44.4 kHz at fast.

The project adds rows of its own for the cases of its design review.

| Row | Bench | Netlist | Worst | Where | Limit | Margin |
|---|---|---|---|---|---|---|
| power-down current, clock never started, 85 C | powerdown | extracted core | 0.019 uA | fast | 2 uA | 1.98 uA |
| power-down current, clock stopped high, 85 C | powerdown | extracted core | 0.021 uA | fast | 2 uA | 1.98 uA |
| power-down current, clock stopped low, 85 C | powerdown | extracted core | 0.021 uA | fast | 2 uA | 1.98 uA |
| DAC charge per one, isolated against a run (dac_pattern) | dacq | extracted core | 14.2 ps | slow | 20 ps | 5.8 ps |
| DAC charge per pulse of ones (dac_pulse) | dacq | extracted core | -28.4 ps (missed) | slow | -10 to 10 ps | |
| DAC edge, rising against falling | edge | extracted core | 7.02 ps | slow | 20 ps | 12.98 ps |
| edge cases that do not resolve, of 10 | edge | extracted core | 0 | every corner | 0 | 0 |
| comparator hysteresis | edge | extracted core | 3 uV | fast | 5 uV | 2 uV |
| comparator offset in calibration | caltrip | extracted core | 1.67 mV | fast | 8 mV | 6.33 mV |
| the same over mismatch | caltrip | extracted core | 4.65 mV | tt, sample 5 | 8 mV | 3.35 mV |
| DAC settling after enable | dacsettle | extracted core | 0.9 us | every corner | 1.6 us | 0.7 us |
| the same over mismatch | dacsettle | extracted core | 0.9 us | every sample | 1.6 us | 0.7 us |
| ripple of the divider's vcm tap while converting | wake | extracted core | 1.64 mV | fast | 2 mV | 0.36 mV |

The charge bench makes its pattern through the comparator and prints the charge gained per pulse of
ones (-10.8 ps at tt, -28.4 ps at slow, -3.9 ps at fast) and per one against the pin current (-9.3,
-405 and 474 ps), in time at full-scale current, for the real-number model. With the schematic core
the pulse figures were -3.3, 6.8 and -4.6 ps, so the drawn drivers move them. The edge bench finds the
comparator's trip point after a 100 mV decision of each sign by bisection to 1 uV, and applies its ten
cases about that point. Its figures on the extracted core are in the comparator section below.
`signoff/pending` lists every row that is not met, with its figure and reason, and every part that is
not built yet.

## Calibration over mismatch

`make calibration` runs the coefficient bench with its threshold terms on 30 fixed-seed mismatch
samples at tt and writes doc/calibration.md. In the record on the core with the longer comparator
clock, the k1 error after trim has a mean of +0.64% and a sample standard deviation of 1.45%, so the
mean and three standard deviations reach 4.995% against 5%, and the largest is 4.14%. OTA1's offset,
4.83 mV at one sigma, is the largest term of the calibration threshold's 5.2 mV against the 2.7 mV
that the plan budgets. The calibration trip bench (caltrip) measures the comparator's own offset in
the calibration configuration, y1 against the divider's vcal tap.

## Real-number model and agreement

The real-number model (model/, doc/model.md) steps the loop's equations in Icarus with the product's
own logic and decimator. Its parameters come from block runs that its bench makes at the same corner
on the transistors, with the comparator core extracted: the calibration's trim code, k1, T/(R2 C2),
b and c at that code, g from the resonance peak, the OTA crossovers, the comparator's DAC edge delay
against its input and the main DAC's charge per pulse and per one. The SNDR is measured by a Hann
windowed spectrum over the 62.5 kHz band of 16384 periods at -6 dBFS (scripts/sndr.tcl), thermal noise
excluded. The agreement bench (agree) converts 300 nA on the transistors and on the model with that
corner's parameters, and compares the first word after valid and the swings of y1 and y2 over its 128
periods. It takes k1 from the first calibration ramp of its own transistor run, at code 8, and scales
it to the trim code by the bank's nominal 2.4% a step, which is 1.6% off at slow.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| model SNDR at -6 dBFS (model) | 74.48 dB (ffaf1e2) | 72.89 dB (CI at d70234a) | 73.77 dB (ffaf1e2) | 72 dB at slow (76 dB stretch) |
| model against transistors, first word at 300 nA | 0.098% | 0.122% | 0.024% | 1.5% |
| model against transistors, swing of y1 and y2 | 8.8% | 12.2% (missed) | 8.4% | 10% (own row) |
| trim code, transistors and model | 7 and 7 | 2 and 2 | 13 and 13 | |
| model transfer error, 50 nA to 950 nA (model) | -0.32% | +0.30% | -0.66% | |

The SNDR at tt and fast, the trim codes and the transfer error come from the runs of
`make model-transfer` on commit ffaf1e2 (doc/model_transfer.md), on older netlists. The SNDR at slow,
where the limit binds, and the agreement come from the clean-clone CI run at d70234a on the present
netlists, which ran the model bench at slow only. The planted
circuit fault tests/faults/int2_r2_double_length.patch draws R2 at twice its length. The model gave
64.6 dB at slow with it in an earlier `signoff sim` of the model bench on a patched copy, and the CI
runs at bf60a3c, 6e6a311 and d70234a caught it. `make model` runs the model bench at one corner
(CORNER, slow by default) and prints its SNDR, trim codes and first words. `make model-transfer`
sweeps the model's input from 0 to 1 uA at every corner into doc/model_transfer.md.

## Logic bench

The self-checking logic bench (verification/furca_logic_bench.sv, doc/logic.md) drives the model's top
through every wake, each calibration step, plants whose ideal code is 0, 7, 8, 15 and four between
codes, an overload, and enable falling in a step and with the clock stopped, and checks every word
against the bit stream. The reset test drops enable from power-up and from every state and counts
unknown outputs. `tclsh scripts/logic.tcl` gave 0 failures of 50870 checks and 0 unknown outputs of
372905 samples, and the planted fault tests/faults/sar_inverted_decision.patch gives 732 failures.

## Logic flow

`flow/run.sh` takes furca_logic with furca_ctrl and furca_sinc2 through the kit's stock
OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) from synthesis to a routed layout in
`build/flow`. `flow/config.mk` and `flow/constraint.sdc` hold the design's settings. The clock is
8 MHz with 0.25 ns of uncertainty and a 5% derate on every delay. dec is timed from the falling edge,
because the comparator core's retiming latch is transparent while the clock is low, and enable is not
timed, because every register waits for its two-stage synchroniser. The flow repairs the design at
three Liberty corners in one session (ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95). After it, the
routed design is timed again at ss_100C_1v60 and at ff_n40C_1v95, one corner at a time.

The bench flow (`scripts/flow.tcl`) runs the script and reads its reports. It prints the worst
setup and hold slack of the two timed corners, the routing violations of the router's final DRC
report (which must agree with the last count in its log) plus the nets that fail the last antenna
check, and the leakage of the ff_100C_1v95 corner from the flow's final power report.

| Figure | Result | Corner |
|---|---|---|
| setup slack | 23.34 ns | ss_100C_1v60 |
| hold slack | 0.200 ns | ff_n40C_1v95 |
| routing and antenna violations | 0 | |
| leakage | 8.18 uW | ff_100C_1v95 |
| cells after synthesis | 509 (5435 um2) | |
| die | 118.6 x 118.6 um, 55% utilisation after hold repair | |

These figures come from `signoff sim signoff/furca.toml flow` on this tree, which took 2.9 CPU
minutes.

## Datasheet

`make datasheet` writes doc/datasheet.md from the tables that the last `signoff run` of each
configuration leaves in `build/signoff/furca/spec` and `build/signoff/furca_core/spec`, and names
that run. The page gives every row with its typical figure, its worst figure and corner, its limit and
its source. signoff's models kind calls every transistor figure schematic, so the generator reads the
cells.spice of each bench's runs and marks a figure extracted where the comparator core in it is the
netlist that Magic extracted. Figures of the model bench are marked model and those of the flow routed
layout. The page shows the plots in doc/ that exist, the wake waveforms from `make wake_plot` and the
model's spectrum and transfer error from `make model_plots`.

## Crossings

The block benches also run at the crossings of the supply, temperature and passive ranges with the
schematic core (`make crossings`, outside CI), and doc/crossings.md holds the figures of the last such
run. Every row holds there. The DAC edge movement, which was 29.5 ps at slow and -20 C with the
passives low before the edge deck turned the decision over twice ahead of its cases, is now at most
0.5 ps at every crossing.

## Sine run

`make sine` simulates the whole modulator on transistors at tt with a -6 dBFS sine over 4096 periods
after valid (about two and a half CPU hours, outside CI), and doc/sine.md records it. That run gave
75.66 dB of SNDR and a third harmonic of -87.3 dBc at trim code 7, against 74.48 dB from the model at
tt.

## Comparator core layout

The leaf furca_core (StrongARM, SR latch, calibration mux, retiming latches and DAC switch drivers) is
drawn in Magic by `layout/furca_core.tcl` with the kit's own device generators. furca_front and
furca_dac stay schematic. Every bench that uses the core, in `signoff/furca.toml` as well, simulates
the extracted netlist with wiring capacitance (no wire resistance).

![furca_core layout](doc/furca_core_layout.png)

The devices stand in five stages, from the bottom up: the StrongARM, the SR latch with its buffers,
the mode inverters with the calibration mux and the bit buffers, the retiming latches, and the DAC
switch drivers. Each stage has an nfet row and a pfet row with their taps, and channels of metal2
tracks between the rows. Metal1 stubs join each contact to its net's track, and metal3 spines join a
net's tracks across channels. The supplies run on spines at both edges.

Every stage is a mirror image about the vertical axis, with the two nets of each pair (out_p and out_n,
set_b and reset_b, decision and decision_b, result_b and result, dac_db and dac_d, bit_on and bit_off,
s1 and s1b, s2 and s2b, s3b and s3) at mirrored places. The input pair is interdigitated (inp, inn,
inp, inn about the axis, from the left) with the tail switch on the axis and a dummy on each side of
every finger pair. A net of the StrongARM or the SR latch that crosses the axis is drawn as two halves,
each the mirror image of the other net's opposite half, and its halves meet on a metal4 bridge. The
bridges of the StrongARM are stacked over the input pair with each pair's two at mirrored places in
the stack. The extracted capacitances of the pairs of the StrongARM and the SR latch agree within
0.1 fF. Those of the later pairs agree within 0.6 fF, because the mode nets (cal, calb, force and
force_b) are not mirrored.

The figures below come from `signoff run signoff/furca_core.toml` in the clean-clone `.ci/run` at
d70234a, on the extracted core with furca_front and furca_dac as schematics.

| Check | Result |
|---|---|
| area | 3641 um2 (43.8 x 83.1 um) |
| wiring capacitance | 425.9 fF |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | 120 devices and 17 ports match |
| planted layout fault (an inp finger drawn over an inn finger) | caught by LVS |

The comparator figures come from `make edge-convergence` on commit 2753232, which runs `signoff sim
signoff/furca_core.toml edge` at each corner on the extracted core and then the bench's trip search
again at half its 50 ps step with reltol 1e-5.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| DAC edge movement (spread_ps) | 0.3 ps | 0.5 ps | 0.4 ps | 20 ps |
| rising against falling edge (asymmetry_ps) | 2.04 ps | 7.02 ps | 1.1 ps | 20 ps |
| edge cases that do not resolve, of 10 | 0 | 0 | 0 | 0 |
| hysteresis | 0 uV | 1 uV | 3 uV | 5 uV |
| hysteresis at half the step with reltol 1e-5 | 0 uV | 1 uV | 3 uV | within 1 uV of the above |
| offset of the trip point (reported) | 521.5 uV | 214 uV | 1047 uV | none |
| decision time at 10 uV from the rising clock edge (decision_ns) | 3.60 ns | 7.82 ns | 2.78 ns | none |
| regeneration time constant at the trip point (regeneration_ns) | 0.106 ns | 0.253 ns | 0.081 ns | none |

The regeneration time constant is the time that |out_p - out_n| takes to grow from 10 mV to 100 mV,
divided by ln 10, the slower of the two 10 uV decisions. The bench checks that the growth is
exponential, so that the two halves of that interval agree within 25%. Mismatch was not simulated on
the extracted core.

Device sizes are kept in one table at the top of the script, in the netlist's terms (total w, l, nf),
and a finger of a multi-finger device is drawn as its own device. A change of w needs only that
table. The script also writes `build/layout/furca_core.wires` (wire length of each matched net by
layer) and `build/layout/furca_core.tracks` (the tracks of every channel).

The planted circuit fault `tests/faults/ota_miller_to_vss.patch` returns the OTA's Miller capacitor to
vss instead of the output. With it applied to a copy, int2_stability reads 23.1 deg at tt, 25.1 deg
at slow and 18.7 deg at fast, against 55 deg.

## Tools

The project needs `signoff`, the sign-off command of this machine, which runs the benches at every
corner and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Tcl, Magic,
Netgen, KLayout and the sky130A kit under `PDK_ROOT`. The logic's flow needs OpenROAD-flow-scripts
under `FLOW_HOME`, and the plots need matplotlib, which `make test` installs in its venv.

## Use

Simulate the whole modulator converting 125 nA and 875 nA at the typical corner:

    make sim

Run the tests of the project's own measurement scripts:

    make test

| Target | What it does |
|---|---|
| `make logic` | compiles the control logic for ngspice's d_cosim (`build/furca_logic`) |
| `make logic-bench` | the logic bench around the model, the reset test and the lint of the RTL (bench `logic`, doc/logic.md) |
| `make layout` | draws the comparator core in Magic (`build/layout/furca_core.gds`) |
| `make core` | the layout, then `signoff run signoff/furca_core.toml`: DRC, LVS, extraction and the edge bench on the extracted core |
| `make edge-convergence` | the edge bench at every corner and its trip search at half the step with reltol 1e-5, which took 37 minutes of three cores on a loaded machine |
| `make png` | the picture of the layout in `doc/furca_core_layout.png` |
| `make sim` | the whole modulator on transistors, converting 125 nA and 875 nA (bench `transfer`) |
| `make wake` | pulses enable and converts 500 nA to the first word (bench `wake`) |
| `make model` | block runs and the real-number model at -6 dBFS at slow, or at `CORNER` (bench `model`) |
| `make model-transfer` | the model's transfer from 0 to 1 uA at every corner, writing doc/model_transfer.md |
| `make test` | pytest on the measurement scripts |
| `make signoff` | `signoff run signoff/furca.toml`, every bench at every corner |
| `make crossings` | the block benches at the crossings of the ranges, writing doc/crossings.md |
| `make calibration` | the coefficient bench on 30 mismatch samples at tt, writing doc/calibration.md |
| `make flow` | the logic through the OpenROAD flow (`build/flow`) |
| `make datasheet` | doc/datasheet.md from the tables of the last `signoff run` of both configurations |
| `make wake_plot` | the wake bench at tt, then its waveforms in `doc/wake.png` |
| `make model_plots` | the model's spectrum and transfer error from its records, in `doc/` |

`CORNER=slow make wake` runs a bench at another corner.

CI runs `.ci/run`, which installs what it needs, builds the logic and the layout, runs `make test` and
`signoff run` on each configuration in `signoff/`, prints `signoff/pending` and ends with its own CPU
time. Neither the crossings nor the 30-sample calibration runs in CI.

The clean-clone run at d70234a under `taskset -c 0,1` ended green after 164 minutes and printed 305.5
CPU minutes. Another ngspice run used a third core during its first 16 minutes, and nothing else ran.
The table sums the CPU time of each bench's ngspice and vvp runs in that run, as a wrapper around
both tools outside the project recorded it.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| wake | 8 | 100.0 | 13.9 |
| agree | 3 | 55.1 | 18.6 |
| coefficient | 8 | 41.4 | 5.8 |
| edge (drawn core) | 3 | 31.7 | 10.7 |
| transfer | 1 | 20.8 | 20.8 |
| model | 1 | 10.7 | 10.7 |
| powerdown | 3 | 10.6 | 3.8 |
| planted R2 fault, model bench at slow | 1 | 9.5 | 9.5 |
| dacq | 3 | 7.4 | 2.6 |
| dacsettle | 8 | 4.5 | 0.7 |
| caltrip | 8 | 2.6 | 0.4 |
| stb1, stb2, stb3, resonance, startup, noise and the planted OTA fault | 21 | 0.6 | under 0.1 |
| vvp runs of the logic bench and the planted logic fault, and ngspice runs of `make test` | 36 | 1.9 | 0.4 |
| total | | 296.8 | |

The run is beyond both 100 minutes and the budget of 150 CPU minutes. The transfer run, each agree
run and six of the eight wake runs take more than 12 minutes, and the model bench takes more than the
8 minutes that it is allowed. The wake, agree and transfer benches, whose decks simulate the whole modulator, take 176 of its
CPU minutes. The calibration trip search in 1 ns steps took the caltrip bench to 2.6 CPU minutes,
against 28.8 in a `signoff sim` of the bench with 50 ps steps. Looser truncation control, Gear
integration and a 5 ns maximum step in the wake deck were tried and not kept (doc/failures.md). Both
figures stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block |
| `layout/` | the Magic script that draws the comparator core |
| `rtl/` | control logic and decimator, and the wrapper for d_cosim |
| `model/` | the real-number model, its top with the logic, and its sine bench |
| `verification/` | the logic bench around the model and the reset test of the logic |
| `flow/` | the OpenROAD flow script of the logic, its settings and constraints |
| `benches/` | ngspice decks, one per bench |
| `scripts/` | the coefficient bench, its ngspice runner, the crossings and calibration pages and the layout picture |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `doc/` | design review, design failures, the logic verification, the crossings and calibration records and the layout picture |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
