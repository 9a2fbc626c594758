# Control logic verification

The control logic is `furca_logic` (rtl/), which holds the wake sequencer and successive-approximation
register `furca_ctrl` and the sinc-squared decimator `furca_sinc2`. Its sequence is checked in Icarus
around the real-number model of the analog, and its behaviour in power-down by a reset test on the RTL
alone. Both run in the command bench `logic` (scripts/logic.tcl), which also lints the RTL with
Verilator.

## Sequence

Edges are the rising clock edges after enable rises. Each calibration step starts at its edge 0, and
its edge 11 is edge 0 of the next step.

| Phase | Edges | Outputs |
|---|---|---|
| synchronisation | 1 and 2 | en rises at edge 2 |
| bias | 3 to 18 | rst1 and rst2 high, trim 7, cal rises at edge 18 |
| calibration step | 0 to 10 of each of four steps | trial code and rst1 high at edge 0, rst1 low and force_dac high at edge 1, force_dac low at edge 9 |
| final code | 62 | decision of step 4 read, final code set, cal low, rst1 high |
| release | 63 | rst1 and rst2 low together |
| settling | 64 to 79 | valid rises at edge 79 |
| conversion | from 80 | first word at edge 207, then one every 64 edges |

Enable low resets every register at once, without a clock edge, and powers the analog down.

## Logic bench

verification/furca_logic_bench.sv instantiates `furca_model_top` and follows every wake edge by edge.
Each output of the logic is sampled 10 ns after every rising edge and compared with the sequence above.

| Check | How |
|---|---|
| enable synchroniser | en low at the first edge after enable rises and high at the second, with enable rising 1 ns, 30 ns, half a period and 1 ns short of a period after an edge |
| bias wait | cal rises 16 edges after en, with rst1, rst2 and trim held |
| DAC pulse of each step | one pulse of the model's bit_out a step, starting within 2 ns after the falling edge that follows edge 1 and lasting eight periods within 1 ps |
| decision | the model's decision at edge 11 against the ramp that the bench computes from the plant's k1 and the 0.395 V threshold |
| code kept or cleared | the trim code after each decision against the rule applied to the decision that the logic read at edge 11 |
| final code and release | final code against the plant's ideal code, rst1 high for one edge, rst1 and rst2 released at the same edge |
| valid | 16 edges after release, and at most 12 us after enable |
| words | every word against the triangle-weighted sum of the last 127 bits of bit_out recorded by the bench, the first 128 edges after valid and every later one 64 edges after the last, no strobe in between |
| conversion | settled words within 2% of full scale of the input, for inputs within full scale |
| power-down | every output at its reset value 1 ns after enable falls, and three edges later |

The scenarios set the plant's k1 at code 7 so that its ideal code is 0, 7, 8 and 15, and between codes
at 3.25, 5.6, 11.75 and 12.4. Enable is also dropped while force_dac is high in step 2, followed by a
whole wake, and the photocurrent steps from 0 to 0.9 uA in step 2 with the code unchanged. The input is
overloaded at 1.5 uA for 140 words, so that the decimator's integrators wrap, and then returns to
0.5 uA. Enable falls with the clock stopped high and stopped low, and for part of a period while
converting.

Every word is checked against the bit stream. From the third word of the overload each word must lie
within 8 codes of full scale, and from the third word after it within 8 codes of 2048, which holds
because the model's integrators stop at the OTAs' output swing.

The bench prints `checks = N` and `failures = N`, and a line for each of the first 40 failures.

## Reset test

verification/furca_reset_test.sv instantiates `furca_logic` alone. Enable is low from power-up, first
with the clock stopped. Enable is then raised and dropped after each of the first 300 edges, which
covers synchronisation, bias, every edge of every calibration step, the final code, release, settling
and the first words. Each drop is made at the rising edge, with the clock high, with the clock low and
with the clock stopped. The decision input is unknown whenever en is low. Every output is sampled 1 ns
after every clock and enable edge, and the test prints `samples = N` and `unknown_outputs = N`, the
count of outputs found unknown or floating over all samples.

## Command bench

`tclsh scripts/logic.tcl` compiles both with `iverilog -g2012`, runs them with vvp and lints
`furca_logic` with `verilator --lint-only -Wall`. It prints these figures.

| Figure | Row | Meaning |
|---|---|---|
| failures | logic_bench, max 0 | failed checks of the logic bench |
| unknown_outputs | logic_reset, max 0 | unknown or floating outputs in the reset test |
| checks | | checks made by the logic bench |
| reset_samples | | output samples of the reset test |

A compile error, a simulation that exits with an error, a summary line that is missing, repeated or not
a count, a bench with no checks, a reset test with no samples and any Verilator warning end the command
with a non-zero status and no figures. tests/test_logic.py checks this parsing on the logs in
tests/cases/logic/.

## Results

These figures come from the run `tclsh scripts/logic.tcl`, the logic bench's command, on the RTL and the real-number
model with its nominal parameters. The bench, the reset test and the lint took 11.4 s of CPU time
together.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| checks | 50870 | |
| reset_samples | 372905 | |

A trace of the same bench run shows that every wake reached valid 79 edges after enable rose, between 9.75 and 9.87 us depending on the phase
of enable, and every plant's calibration ended on its ideal code. The settled words of the model were
within 8 of the input's share of 4096 at 0.125, 0.5, 0.875 and 0.9 uA.

## Planted fault

tests/faults/sar_inverted_decision.patch keeps the trial bit when the ramp stays below the threshold
and clears it when the ramp passes. Its [[fault]] entry expects logic_bench to fail. Applied to a copy
of the project, it gave 732 failures, the first at the decision of step 0 with the ideal code at 7.
