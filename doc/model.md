# Real-number model

The real-number model (`model/furca_model.sv`) steps Furca's loop in Icarus at 32 sub-steps a clock
period, from the integrators' equations in volts about vcm. The logic that drives it is the product's
own `furca_logic`, so its calibration, its decimator and its words are those of the chip. The model's
top `furca_model_top` joins the two, and every model bench instantiates that top.

## Loop

Integrator 1 and integrator 2 are ideal states x1 and x2, and each OTA output follows its state
through a first-order lag at the OTA's closed-loop pole. With the photocurrent iin, the main DAC's
current i_main, the bit v and T = 125 ns, the states obey

    dx1/dt = k1 / (C1 T / C1,7) * (iin - i_main) / 1 uA  +  g / (k2 T) * y3
    dx2/dt = -(k2 / T) * y1  +  (b / T) * (v - 1/2)
    cmp    = y2 + c * 50 mV * (2 v - 1)

where y1, y2 and y3 are the lagged outputs of integrator 1, integrator 2 and the resonator's inverter
(whose sign is folded into g). Both capacitor banks scale as 1 + 0.024 (n - 7) of their code-7 value
at trim code n, so k1, k2, b and g are given at code 7 and divided by that factor (g by its square
through k2 and C1).

The comparator decides 1 at the rising edge when cmp lies below its trip point. The retiming latches
pass the decision at the falling edge, to the logic as dec at once and to the three DACs after the
delay that the delay table gives for the input at the rising edge. The delay is interpolated in
log |input| between the lines of the input's sign and held beyond them. The main DAC delivers
1 uA (1 + one_error / T) while on, and one_error plus pulse_error of full-scale charge more with each
pulse of ones, so a pulse of n ones carries 1 uA (n (T + one_error) + pulse_error). Since the ramp that
measures k1 carries the same errors, the model divides them out of k1.

## Calibration and reset

While cal is high the main DAC takes force_dac alone, DAC2 and the direct DAC stay at their dumps,
the photocurrent is parked and integrator 2 is held in reset. The comparator then compares y1 with
vcm minus the calibration threshold plus the comparator's offset in calibration. The model therefore
chooses its own trim code, and the model bench prints it beside the transistors' code. A high rst1 or
rst2 holds its integrator's state and output at vcm, and a low en holds both and turns every DAC off.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | clock |
| en, rst1, rst2, cal, force_dac, trim[3:0] | input | controls from furca_logic |
| iin | input, real | photocurrent leaving the summing node, in A |
| dec | output | decision from the logic's retiming latch |
| bit_out | output | retimed bit at the DACs |
| y1, y2 | output, real | integrator outputs about vcm, in V |

`furca_model_top` has the ports clk, enable, iin (real), bit_out, valid, data[12:0], data_strobe and
trim[3:0]. Its instances are `model` and `logic_top`, so a bench reaches a parameter as
`dut.model.k1_mv`.

## Parameter file

The parameters are real variables of furca_model with the nominal values below. The task
`load_parameters(path)` reads a text file of `name value` lines. Blank lines and lines that start with
# are skipped, and an unknown name or a line that does not parse stops the simulation with $fatal.
The delay table is given as repeated lines `delay INPUT_UV DELAY_PS` in rising order of input, with
at least one line of each sign. A file's first delay line replaces the nominal table.

| Name | Unit | Nominal | Meaning | Measured by |
|---|---|---|---|---|
| k1_mv | mV | 50 | integrator 1's step per period of main DAC current at code 7 | coefficient_ramp.sp |
| k2 | | 2 | T/(R2 C2) at code 7 | coefficient_k2.sp |
| b_mv | mV | 200 | integrator 2's step per period between DAC2 bits of 1 and 0, at code 7 | coefficient_b.sp |
| c | | 1.0 | half the direct DAC's step at the comparator node, in units of 50 mV | coefficient_direct.sp |
| g | | 8e-4 | resonator, (2 pi f T)^2 from the resonance peak at code 7 | resonance.sp |
| pole1_mhz, pole2_mhz | MHz | 40 | integrators' closed-loop poles, the loop crossover at the trim code | stb1.sp, stb2.sp |
| pole3_mhz | MHz | 40 | resonator inverter's closed-loop pole | stb3.sp |
| pulse_error_ps, one_error_ps | ps | 0 | main DAC charge per pulse and per one, as time at 1 uA | dacq.sp |
| swing_low_mv, swing_high_mv | mV | -550, 950 | limits of both integrators' outputs about vcm, 0.15 V inside the rails at 1.8 V | not measured |
| delay | uV, ps | 600 ps flat | DAC edge after the falling clock edge against the comparator input | model_edge.sp |
| offset_uv | uV | 0 | comparator trip point in conversion | |
| calibration_threshold_mv | mV | 395 | vcm minus vcal | |
| calibration_offset_mv | mV | 0 | comparator trip point in calibration, from vcal | |
| period, full_scale | s, A | 125e-9, 1e-6 | clock period and full-scale current | |

The closed-loop poles do not follow the trim code inside the model. The model bench leaves the
offsets and the calibration threshold at their nominal values, because their trip searches would
take longer than every other block run together. The edge and caltrip benches hold them to their own
rows.

## Model bench

The command bench `model` (`scripts/model.tcl`) runs at one corner through signoff's header and
netlist, with the comparator core extracted and every other block schematic. It runs the calibration
on the whole modulator for the trim code, then each deck of the table above at that code, and writes
`furca_model.parameters` in its run folder. It then runs the model with a sine of 0.25 uA on 0.5 uA
(-6 dBFS), 23 cycles in 16384 periods after valid, and measures the SNDR of the decisions over the
62.5 kHz band with `scripts/sndr.tcl`. The measurement takes a Hann window and counts the signal bin
with two bins each side as signal, and every other bin from the fourth up to the band edge as noise
and distortion. It prints sndr_db, both trim codes, every parameter, the delay table, the count of
edge cases that did not resolve, and the model's first four words.

The row sndr_model holds the SNDR at the slow corner to at least 72 dB, and sndr_model_stretch prints
it against 76 dB.

| Command | What it does |
|---|---|
| `make model` | the model bench at slow, or at `CORNER`, printing the SNDR, both trim codes and the first words |
| `make model-transfer` | the model bench at tt, slow and fast, then a sweep of the model's constant input from 0 to 1 uA, written to `build/model_transfer.csv` and `doc/model_transfer.md` |

## Results

Every figure below comes from the model, with block parameters from `signoff sim signoff/furca.toml
model` at the corner named (extracted comparator core, other blocks schematic), run for `make
model-transfer` on commit ffaf1e2. The fault run applied `tests/faults/int2_r2_double_length.patch` to
a copy in an earlier run.

| Run | Trim code, transistors and model | k2 at code 7 | c | sndr_db |
|---|---|---|---|---|
| tt | 7 and 7 | 1.963 | 1.004 | 74.48 dB |
| slow | 2 and 2 | 1.588 | 1.102 | 74.10 dB |
| fast | 13 and 13 | 2.512 | 0.900 | 73.77 dB |
| slow, R2 at twice its length | 2 and 2 | 0.811 | 1.102 | 64.58 dB |

The parameter file holds k2, the product T/(R2 C2), at code 7, and the model scales it to the trim
code. There it stands 9.8% low at slow and 9.8% high at fast against its nominal of 2, because the
trim code corrects C2 but not R2. The delay table's -10 uV case, the first case of the
edge run, once steered 31 ps early and cost the model 2 dB at slow. The edge deck now turns the
decision over twice before its cases, and every case then agrees within 0.4 ps.

The transfer error across the range, the first sinc2 word after valid against the input's share of
4096, is recorded in `doc/model_transfer.md` and plotted in `doc/model_transfer.png`. It is at most
0.66% of full scale from 50 nA to 950 nA, at fast, where the main DAC's charge per one stands
491 ps above the pin current's period charge.
