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
added half period of loop delay.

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

## Results

Every figure below comes from `signoff run signoff/furca.toml`, which simulates the schematic netlists
in ngspice with the kit's models at the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, low), and at five fixed-seed mismatch samples at tt where
the row asks for them. These figures were taken before the comparator core was drawn, so they come from
the schematic netlists. The drawn core's own figures are under Comparator core layout, and the
real-number model is not built yet. Each row gives the worst figure and where it occurred.

| Row | Bench | Worst (schematic) | Where | Limit |
|---|---|---|---|---|
| sinc2 word at 500 nA, error from half of full scale (r) | wake | 0.49% | slow | 2% |
| the same over mismatch | wake | 0.61% | tt, sample 1 | 2% |
| sinc2 words at 125 nA and 875 nA, error (r) | transfer | 0.17% | tt | 2% |
| enable to valid (r) | wake | 9.88 us | all corners | 12 us |
| k1 after trim, error (r) | coefficient | 0.25% | tt | 5% |
| the same over mismatch (r) | coefficient | 7.1% (missed) | tt, sample 3 | 5% |
| k1 at code 7, error, reported (r) | coefficient | 13.8% | fast | none |
| k2 after trim, error, reported (r) | coefficient | 9.8% | slow and fast | none |
| DAC edge movement, 10 uV to 100 mV | edge | 5.7 ps | slow | 20 ps |
| active power (r) | wake | 0.84 mW | tt | 1.6 mW |
| power-down current, clock running, 85 C (r) | powerdown | 0.020 uA | fast | 2 uA |
| integrator 1 phase margin | stb1 | 65.5 deg | fast | 55 deg |
| integrator 2 phase margin (r) | stb2 | 81.9 deg | fast | 55 deg |
| resonator inverter phase margin | stb3 | 72.2 deg | fast | 55 deg |
| bias start-up | startup | 0.17 us | slow | 2 us |
| input-referred noise, estimated from .noise (stretch) | noise | 0.58 pA/rtHz | fast | 1 pA/rtHz |

After trim T/(R2 C2) is 9.8% low at slow, 1.8% low at tt and 9.8% high at fast. The direct path's
coefficient c, half the direct DAC's step at the comparator node in units of the nominal k1, is 1.10
at slow, 1.00 at tt and 0.90 at fast. The peak of the two integrators with the resonator closed lies
at 29.4 kHz at slow, 35.7 kHz at tt and 44.4 kHz at fast.

The project adds rows of its own for the cases of its design review: the power-down current with the
clock stopped high, stopped low and never started (at most 21 nA at fast and 85 C), the main DAC's
pattern-dependent charge, the edge bench's unresolved 10 uV cases (2 of 10 at tt and fast, missed),
the DAC settling after enable and the ripple of the divider's vcm tap (1.5 mV at fast, against
2 mV). `signoff/pending` lists every row that is not met, with its figure and reason, and every part
that is not built yet.

The DAC rows were met after that run, in `signoff sim` runs of each bench at the three corners
(schematic). The charge bench makes its pattern through the comparator and prints the charge lost or
gained per pulse of ones and per one, in ps of full-scale current, for the real-number model.

| Row | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| charge per one, isolated against a run (dac_pattern) | dacq | 1.6 ps | 3.4 ps | 2.3 ps | 20 ps |
| charge per pulse of ones (dac_pulse) | dacq | -3.3 ps | 6.8 ps | -4.6 ps | -10 to 10 ps |
| charge per one, against the pin current (reported) | dacq | -10.7 ps | -460 ps | 493 ps | none |
| settling after enable (dac_settle) | dacsettle | 0.9 us | 0.9 us | 0.9 us | 1.6 us |
| the same over five mismatch samples (dac_settle_mismatch) | dacsettle | 0.9 us | 0.9 us | 0.9 us | 1.6 us |

The shorter reference units of the DAC widen its mismatch. After the change, a `signoff sim` of
wake at tt gives a 500 nA error of 0.15% on the nominal sample and at most 0.98% over five samples
(sample 1), against 2%.

The block benches also run once at the crossings of the supply, temperature and passive ranges
(`make crossings`, outside CI), and doc/crossings.md holds that run's figures.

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

The figures below come from `signoff run signoff/furca_core.toml` on the extracted core, against the
same edge bench on the schematic core (`signoff sim signoff/furca_core.toml edge --schematic` at slow
and fast, and `signoff sim signoff/furca.toml edge` at tt before the core was drawn).

| Check | Result |
|---|---|
| area | 3641 um2 (43.8 x 83.1 um) |
| wiring capacitance | 426.1 fF |
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and Netgen | 120 devices and 17 ports match |
| planted layout fault (an inp finger drawn over an inn finger) | caught by LVS |

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| DAC edge movement, extracted (spread_ps) | 2.2 ps | 0.4 ps | 0.1 ps | 20 ps |
| the same, schematic | 0.3 ps | 3.9 ps | 0.6 ps | |
| rising against falling edge, extracted (asymmetry_ps) | 1.5 ps | 7.2 ps | 2.0 ps | 20 ps |
| the same, schematic | 0.08 ps | 0.22 ps | 4.2 ps | |
| unresolved edge cases of 10, extracted | 2 (missed) | 2 (missed) | 2 (missed) | 0 |
| the same, schematic | 2 | 0 | 2 | |

On the schematic the unresolved cases at tt and fast are the two 10 uV inputs. On the extracted core
they are the positive 10 uV and 100 uV inputs at every corner, which points to an offset of 0.1 to
1 mV that the wiring still adds. The spread is taken over the cases that resolve. Mismatch was not
simulated on the extracted core.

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
SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog, Tcl, Magic,
Netgen, KLayout and the sky130A kit under `PDK_ROOT`.

## Use

Simulate the whole modulator converting 125 nA and 875 nA at the typical corner:

    make sim

Run the tests of the project's own measurement scripts:

    make test

| Target | What it does |
|---|---|
| `make logic` | compiles the control logic for ngspice's d_cosim (`build/furca_logic`) |
| `make layout` | draws the comparator core in Magic (`build/layout/furca_core.gds`) |
| `make core` | the layout, then `signoff run signoff/furca_core.toml`: DRC, LVS, extraction and the edge bench on the extracted core |
| `make png` | the picture of the layout in `doc/furca_core_layout.png` |
| `make sim` | the whole modulator on transistors, converting 125 nA and 875 nA (bench `transfer`) |
| `make wake` | pulses enable and converts 500 nA to the first word (bench `wake`) |
| `make test` | pytest on the measurement scripts |
| `make signoff` | `signoff run signoff/furca.toml`, every bench at every corner |
| `make crossings` | the block benches at the crossings of the ranges, writing doc/crossings.md |

`CORNER=slow make wake` runs a bench at another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block |
| `layout/` | the Magic script that draws the comparator core |
| `rtl/` | control logic and decimator, and the wrapper for d_cosim |
| `benches/` | ngspice decks, one per bench |
| `scripts/` | the coefficient bench, its ngspice runner and the layout picture |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, which CI does not run |
| `doc/` | design review and design failures |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
