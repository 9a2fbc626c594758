Design review
=============

The plan of Furca was reviewed before design by readers who had no part in it, each working concrete
cases through it. The table keeps every finding that held, with the fix taken and the test or run that
covers it. A run marked "not built yet" is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 10 20 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Resonator sign
     - Both integrators invert, so a resistor from y2 into integrator 1 realises (sT)^2 - g, about 65 dB
       at -6 dBFS against 74 dB with the intended sign.
     - blocks sndr_model
     - Unity-gain inverting stage on y2 ahead of the T-network.
     - ``stb3`` (resonator_stability), ``resonance`` (peak frequency row), ``model`` (sndr_model, with g
       from the resonance peak).
   * - 2
     - PMOS input pairs without headroom
     - A regular pfet_01v8 pair at ss and -20 C conducts 47 nA at Vsg = 0.9 V, while vdd - vcm is 0.92 V.
     - blocks every row at slow
     - pfet_01v8_lvt input pairs in the OTAs and the StrongARM, regular VT for tails and switches.
     - ``stb1``, ``stb2``, ``stb3`` print tail_vsd_v at every corner; ``wake`` and ``edge`` at slow.
   * - 3
     - T-network turns OTA1 offset into input current
     - A 650 kOhm leg carries Vos1 / 650 kOhm, 0.77% of full scale at 5 mV.
     - blocks gain_500n_mismatch
     - Leg into the summing node of at least 2.5 MOhm.
     - gain_500n_mismatch and k1_trimmed_mismatch (``wake`` and ``coefficient`` over 5 samples).
   * - 4
     - SAR truncates, and the range is short
     - With the threshold at the target the kept code leaves up to one step, and at fast the ideal code
       is 14.8 of 15.
     - blocks k1_trimmed
     - Threshold half a step inside the target (vcal = 0.305 V), codes span -16.8% to +19.2%.
     - k1_trimmed at three corners and over mismatch (``coefficient``), and logic_bench (``logic``), whose
       plants put the ideal code at 0, 7, 8 and 15 and between codes.
   * - 5
     - DAC follows the comparator between forced ramps
     - A decision of "too large" at edge 10 turns the DAC on at 10.5, so the ramp lasts 8.5 periods and
       the search ends at code 12 instead of 9.
     - blocks k1_trimmed
     - In calibration the DAC latch takes force alone, DAC2 and the direct DAC dump, and the logic reads
       its own retiming latch.
     - ``coefficient`` (k1_trimmed), and logic_bench (``logic``), which times each step's DAC pulse at
       eight periods from falling edge to falling edge.
   * - 6
     - Calibration step is 11 cycles
     - The decision at edge 10 is retimed at the falling edge and sampled at edge 11.
     - wake time
     - 11-cycle steps, 79 cycles from enable to valid.
     - ``wake`` (wake_time).
   * - 7
     - Integrator 1 keeps the last ramp
     - Released without a reset, y1 starts 0.4 V below vcm and the first words at 125 nA are off by 3.25%.
     - blocks function_tt
     - Both integrators are reset for one cycle after the last decision and released together.
     - ``transfer`` (function_tt at 125 nA).
   * - 8
     - First word after valid holds calibration bits
     - A free-running decimator gives a first word that is 7% to 30% off at 500 nA.
     - blocks gain_500n
     - The decimator is held clear until release and its first word covers the 128 cycles after valid.
     - ``wake`` and ``transfer`` read that word.
   * - 9
     - DAC mirror wakes slowly
     - The PMOS gate line recovers from vdd through 1 uA in 2.3 to 5.3 us, so the MSB ramp runs short.
     - blocks k1_trimmed at fast
     - The mirror settles to 0.2% within the 16-cycle bias phase.
     - ``dacsettle`` (dac_settle row) and k1_trimmed at every corner.
   * - 10
     - Integrator 2 in reset with the parked photodiode
     - 2.3 pF on the summing node with C2 across the reset switch drops the phase margin to 41 to 50 degrees.
     - blocks int2_stability
     - The photodiode is parked through about 30 kOhm.
     - ``stb2`` in reset with the photodiode parked.
   * - 11
     - SNDR margin at one corner only
     - A 20 MHz OTA and the res_high_po spread give 66 to 70 dB at fast.
     - costs margin
     - OTA bandwidth of at least 50 MHz, nominal c chosen for all three corners.
     - ``stb1`` to ``stb3`` print ugf_mhz, which the model bench takes as the closed-loop poles.
       ``model`` prints SNDR at slow in CI, and ``make model CORNER=tt`` or ``fast`` at the others.
   * - 12
     - Main DAC dump at a rail
     - The switches' common node sits about 0.15 V apart between dumping to vss and steering into 0.7 V,
       so about 450 aC is lost once per run of ones, a pattern-dependent error that limits SNDR near 60 dB
       while the DC rows pass.
     - blocks sndr_model
     - Every DAC dumps into vcmb, a 0.7 V node buffered by its own OTA.
     - ``dacq`` (dac_pattern row, isolated ones against a run of ones at every corner), and ``model``,
       which carries the per-pulse and per-one charge.
   * - 13
     - T-network shunt has no return node
     - Returned to the unbuffered vcm tap, the shunt moves vcm by -0.022 y2, which feeds back positively
       into integrator 2, moves the NTF zeros off the unit circle and costs about 5 dB.
     - blocks sndr_model
     - The shunt returns to vcmb, the buffered copy of vcm.
     - ``stb3`` (follower configuration), and ``wake``, whose vcm_ripple row bounds the divider tap's ripple
       while converting.
   * - 14
     - Power-down needs a clock
     - With enable synchronised by two plain flops, lowering enable while stopping the clock leaves the
       analog on at about 0.6 mW, and at power-on with no clock en may start high.
     - blocks powerdown_current in use
     - Enable low resets the logic and the synchroniser asynchronously and powers the analog down; only
       the release is synchronised.
     - ``powerdown`` (rows for the clock stopped high, stopped low and never started), and ``logic``
       (logic_bench and logic_reset, with enable falling while the clock is stopped).
   * - 15
     - SNDR margin at slow used up by k2
     - After trim T/(R2 C2) is 3.5% low at tt and 11.4% low at slow, because R2 follows res_high_po and
       the shared code trims only the MIM capacitors, which costs about 1 dB at slow.
     - costs the margin of sndr_model
     - R2 and R3 centred so that slow and fast err in opposite directions. The corner spread of R2 stays,
       so T/(R2 C2) is 9.8% off at slow and at fast, and the 7% of the budget needs a resistor trim.
     - ``coefficient`` (k2_trimmed, and c at every corner), k2_spread in ``signoff/pending``.
   * - 16
     - CI over its CPU budget
     - 144 CPU minutes now, and the model, the agreement, the logic, the flow and the faults add about
       75 more, while a two-core machine stops CI at 120 minutes.
     - breaks CI on a two-core machine
     - Whole-modulator runs end at their last figure, each bench bounds its run time, and ``.ci/run``
       prints its CPU time. A 5 ns step lost DAC charge and was rejected, while 2 ns keeps the wake and
       transfer words and the calibration's code. The agreement bench takes k1 from its run's first
       calibration ramp instead of separate ramps. Every deck asks ngspice for one thread.
     - ``.ci/run`` (its CPU time line): 231.2 CPU minutes on a clean clone at 6e6a311, over the
       budget and listed in ``signoff/pending``.
   * - 17
     - DAC pulse of ones short at tt
     - The charge bench gives 39.7 to 39.9 ps with its windows swapped or moved 2 us later, so each
       pulse of ones delivers about 80 ps less than its length at tt. A behavioural loop loses 2.4 dB
       at -6 dBFS for 80 ps a pulse.
     - costs SNDR margin at tt
     - Charge per pulse of ones within 10 ps at every corner, measured with the pattern made through
       the comparator. The per-pulse and per-one figures go to the real-number model.
     - ``dacq`` (dac_pulse and dac_pattern rows, pulse_error_ps and one_error_ps printed), and ``model``,
       which carries both.
   * - 18
     - Calibration offset far above its budget
     - Five mismatch samples land on codes 5 to 10 against 7 at tt and k1 ends up 5.8% off, while the
       budget allows 8 mV at 3 sigma. Measured in the calibration configuration the comparator's offset
       was -14.5 mV in the nominal draw and 35 mV sigma over five samples.
     - blocks k1_trimmed_mismatch
     - A calibration preamplifier in the front end, on only while cal is high, takes y1 and vcal, so
       the StrongARM's kick lands on matched loads and the StrongARM decides near 0.6 V.
     - ``caltrip`` (calibration_offset at every corner and over five samples), ``coefficient``
       (k1_trimmed_mismatch), and the 30-sample calibration of ``make calibration`` in
       ``doc/calibration.md``.
   * - 19
     - Edge spread can leave out the 10 uV inputs
     - After a 100 mV decision of the other sign a 10 uV input did not flip the comparator at tt and
       fast. The trip point moved 14.5 uV towards the last decision on the schematic, because the
       SR latch's NAND stacks loaded set_b and reset_b by the stored state. The drawn core adds about
       0.3 mV of offset and, with the first comparator clock, 10 uV of hysteresis from the closing
       latches' kick.
     - makes dac_edge easier than specified
     - set_b and reset_b drive the bottom of each NAND stack, the comparator clock starts about half a
       nanosecond later, and the edge bench applies its inputs about the trip point that it finds by
       bisection in the same run. spread_ps is printed only when all ten cases resolve.
     - ``edge`` (dac_edge_extracted, edge_resolved and comparator_hysteresis) in the drawn core's
       configuration, on the extracted core. The slow corner's memory, which came from the
       StrongARM's slow regeneration at ss and -20 C, is row 25.
   * - 20
     - DAC settling margin
     - The main DAC settled to 0.2% in 1.9 us at slow against the 2 us bias phase, on the nominal
       sample only.
     - costs wake margin
     - Shorter reference units on iref, which recovers faster from the turnaround's kick at enable.
     - ``dacsettle`` (dac_settle within 1.6 us at every corner and over five samples), and the
       crossings in ``doc/crossings.md``.
   * - 21
     - Power-down current with the clock running
     - 1.26 uA at fast and 85 C against 19 nA with the clock stopped, so nearly all of it was the clock
       toggling the clock buffer and the core's clock path.
     - costs the power-down budget of 1 uA
     - The clock is gated with en at the modulator's input.
     - ``powerdown`` (powerdown_current and the three clock-stopped rows).
   * - 22
     - Agreement does not test the SNDR parameters
     - The first word at a constant input depends on the DAC ratio and hardly on k2, g, c or the delay
       table, so a model with k2 at nominal would still agree within 1.5%.
     - sndr_model rests on unchecked parameters
     - The model takes the code that the transistor calibration chose and coefficients measured at that
       code, and the agreement bench compares the swings of y1 and y2 too.
     - ``agree`` (model_agreement, and agree_swing on the peak-to-peak swings of y1 and y2 over the first
       word's 128 periods, at 300 nA, which no other bench converts).
   * - 23
     - Planted model fault cannot move the model
     - A patch to the schematic of the drawn leaf leaves its extracted netlist unchanged.
     - the fault is not caught
     - The model fault goes into a schematic block whose parameter the model bench measures.
     - tests/faults/int2_r2_double_length.patch, caught by sndr_model (64.6 dB at slow).
   * - 24
     - Third-order distortion in the transistor loop
     - A -6 dBFS sine over 4096 periods at tt showed the third harmonic near -71 dBc, which a
       behavioural loop reproduces with an 80 ps deficit per pulse of ones.
     - costs SNDR
     - The DAC charge per pulse is held within 10 ps at every corner (finding 17), and the model is to
       carry the measured per-pulse and per-one charges.
     - ``dacq`` (dac_pulse), ``model`` with the measured charges, and the long transistor sine run
       (``make sine``, doc/sine.md), which gives a third harmonic of -87.3 dBc and 75.66 dB at tt.
   * - 25
     - StrongARM latch below threshold at slow
     - At ss, 1.62 V and -20 C with the inputs at 0.7 V the outputs rested near 0.69 V with 0.24 uA a
       side, where the regular-VT cross-coupled pfets (Vsg 0.93 V against 1.01 V) and nfets conduct
       below threshold. The latch regenerated with a time constant of 1.8 to 2.7 ns, the drawn core kept
       24 uV of memory, and 2 of the 10 edge cases did not resolve.
     - blocks dac_edge_extracted at slow
     - Cross-coupled pfets as pfet_01v8_lvt, w = 2 and l = 0.35 um, in the netlist and the layout
       script. The fast corner then kept 6 uV, from the kick of the closing logic and balance latches on
       result and result_b, whose wiring couples unequally to the StrongARM's halves. The comparator
       clock's second inverter is now L = 0.5 um, so that the kick decays before the evaluation.
     - ``edge`` on the extracted core (comparator_hysteresis, edge_resolved, dac_edge_extracted), which
       also prints the decision time at 10 uV and the regeneration time constant (7.8 ns and 0.25 ns
       at slow).
   * - 26
     - CI's savings do not reach the budget
     - Running the edge bench once and merging DAC units brought 231 CPU minutes to about 184, which
       needs at least 92 minutes on two cores, before the model's records and the agreement's new runs.
     - blocks the two-core CI
     - KLU in every transient deck, as a netlist card in the decks that reset. The edge bench in the
       drawn core's configuration only. One device of several fingers for the DAC's cascodes, its second
       DAC and its direct DAC with the sink. The calibration trip search in 1 ns steps. A table of
       measured CPU per bench in the README.
     - The clean-clone run of ``.ci/run`` under ``taskset -c 0,1`` with its printed CPU time, and
       ci_cpu_budget in ``signoff/pending`` while it exceeds 150 minutes.
   * - 27
     - The k1 budget does not close at 3 sigma
     - Over 30 samples the k1 error after trim had a mean of +0.40% and a sigma of 1.63%, 5.3% at mean
       plus 3 sigma against 5%, and a threshold error of about 5.8 mV (1 sigma) against the 2.7 mV
       budgeted.
     - a yield loss that CI's five samples do not show
     - The coefficient bench measures the calibration threshold's terms per sample (OTA1's offset, the
       reset's charge, the tap error and the comparator's trip offset), and the budget is restated from
       them in doc/calibration.md.
     - ``make calibration`` on the changed core, recorded in doc/calibration.md.
   * - 28
     - Hysteresis row inside the bench's numerical spread
     - The trip search gave 5 to 10 uV at fast from run to run, and 21 against 25 uV at slow between
       reltol 1e-5 and the default, so the 5 uV row could flip on an unrelated change.
     - makes comparator_hysteresis unreliable
     - ``make edge-convergence`` runs the edge bench at each corner and its trip search again at half
       the step with reltol 1e-5, and needs the two figures within 1 uV.
     - ``make edge-convergence`` on commit 2753232: 0 and 0 uV at tt, 1 and 1 uV at slow, 3 and 3 uV at
       fast, at the bench's step and at half of it.
