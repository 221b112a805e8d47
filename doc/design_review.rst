==========================
eskstepclock design review
==========================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in it, and each finding below
was shown by a worked case. A second reading of the plan added the cases S1 to S4. No limit was eased.
The table gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A finding whose part is not built yet stands in signoff/pending under its own name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - An undithered TDC at a 10 ps step limit-cycles across a whole step, which gives 2 to 3 ps rms
       against the 1.5 ps jitter limit.
     - Serious
     - 3-bit LFSR trim of about step/8 in the reference offset delay, subtracted in the logic.
       First-order sigma-delta on the fine code with 8 fractional bits in the filter.
     - tests/test_loop_model.py (noiseless loop at a 10 ps step: 2.76 ps worst of five positions
       undithered, 0.63 ps dithered). Model bench jitter rows not built.
   * - R2
     - Normalization by a ±16 ramp clips for about a quarter of targets and tends to 1/Kp with the
       proportional path live.
     - Serious
     - Both filter paths held, ±4 units for 32 cycles each way, 24 pairs. Re-centring keeps the
       locked code within 8 to 56.
     - Not built (pending R2).
   * - R3
     - Continuous-time gains with two or three cycles of latency give 2.46 or 2.96 MHz and peaking near
       1 dB.
     - Serious
     - Gains designed in the z-domain with the exact 1.5-cycle latency (capture on the falling edge,
       fine code on the next rising edge), damping about 2.
     - model/loop_filter_design.py, the RTL latency case in tests/test_rtl.py, and the model's
       bandwidth tests (2.01 MHz and 0.42 dB at nominal gain).
   * - R4
     - Truncated band counts bias the final band choice by up to 1.56 MHz, which rails the loop at 20%
       overlap.
     - Serious at 20 to 25% overlap
     - Final choice by the sum of both counts plus one against twice the target, and a band step towards
       the centre after first lock.
     - Not built (pending R4).
   * - R5
     - An uncompensated band step after loss of lock saturates the TDC for 94 to 162 cycles at ff_cold,
       so the loop hunts between bands.
     - Serious
     - Integral preloaded with one coarse step in fine units, saturation blanked after a step.
     - Not built (pending R5).
   * - R6
     - A beta-multiplier current falls at cold, so a current-starved TDC step designed for ss_hot
       exceeds 12 ps at ff_cold and the slow, cold crossing.
     - Serious
     - Starving bias chosen so the step spread stays under 2:1, step held at 10 ps or less.
     - tdc bench at tt, ss_hot and ff_cold (tdc.step_ps, tdc.ibias_ua). Crossing runs outside CI are
       pending.
   * - R7
     - A single 0.8 us run of the whole transistor loop neither fits nor settles, and presets carried
       between decks with different steps are off by tens of units.
     - Serious
     - The whole deck was timed first (section 2), and the two-run form serves. Presets are measured in
       the deck that uses them, with its step settings.
     - loop bench, which logs CPU time and the run behind each figure.
   * - R8
     - CI's CPU total was under-costed.
     - Moderate
     - Form chosen from measured cost, faults aimed at short benches, CPU printed per bench.
     - CI log of the whole sign-off run.
   * - R9
     - A coarse range centred on 3.136 GHz leaves only 10.6% capacitance margin above 3.28 GHz.
     - Moderate
     - Range centred on 3.2 GHz, about 15% margin at each end.
     - dco bench at every corner (dco.high_ghz, dco.low_ghz). Extracted layout is pending.
   * - R10
     - tdc_q captured on the reference edge that starts the next conversion can be mixed or metastable.
     - Moderate
     - Capture on the falling edge of ref_clk, conversion complete within 4 ns at ss_hot.
     - tdc bench (tdc.latest_bit_ns) and the RTL latency case. Flow constraints are pending.
   * - S1
     - In the two-run form, a transistor run started in lock at about 0.5 step never sees an error of 2
       steps, so reversed fine-tuning polarity gives zero sign errors.
     - Serious
     - The transistor run starts 4 steps early and again 4 steps late. The correction is the DCO
       frequency change measured on the tank, judged against the phase error taken from the edges, and
       the figure fails when no cycle qualifies.
     - loop bench (loop.sign_errors), tests/test_loop_measure.py.
   * - S2
     - Counting DCO cycles per reference cycle passes a feedback divider that divides by 34 or drops a
       pulse.
     - Serious
     - DCO cycles are counted between consecutive fb_clk rising edges, which must hold exactly 32, and
       every reference cycle must hold exactly one feedback edge.
     - loop bench (loop.count_error), tests/test_loop_measure.py.
   * - S3
     - A residual taken about the run's own mean passes a loop that is still 3 steps from lock.
     - Serious
     - The residual is the worst phase error of the last 20 cycles, measured from the code-16 lock point
       with the dither removed.
     - loop bench (loop.residual_steps), tests/test_loop_measure.py.
   * - S4
     - A 1 ns reference phase jump saturates the TDC for about 80 cycles, loss of lock steps the band
       away from a correct band, and the loop hunts.
     - Serious
     - On a saturated code the divider restarts and the loop re-acquires in the same band with the
       integral kept. The band steps only when the integral path itself stays at a rail.
     - Not built (pending S4, with the sequencer).

2. Findings from the first loop
===============================

The first closed loop's netlists, waveforms and code were read again after it ran in CI. Each finding
below was shown by a case from those runs, and the table grows as the findings are repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L3
     - loop.count_error was 2 at tt and ss_hot with every feedback period at 32 DCO cycles. div16's
       output flop is set while held, so fb_clk rises once at about 0.44 ns, and the count paired that
       edge with the first real one, 58 DCO cycles later.
     - Serious (lock_count could not be met)
     - Only feedback edges inside the judged reference windows are paired. The loop bench writes
       div_hold and d2, and the DCO cycles that div2_tspc takes from the release to the first feedback
       edge must be 32.
     - tests/test_loop_measure.py (a stray edge before the first window, the restart count), loop bench
       (loop.count_error, loop.restart_cycles_early and loop.restart_cycles_late).

3. Loop cost
============

The whole transistor deck holds 1581 MOSFET instances (TDC 825, fine bank 128 varactors and 128 driver
devices, duty detector 166, DCO core and banks 39, dividers 254, buffers and bias 41), with the coil and
the logic in d_cosim. A 34 ns open-loop run of it at tt, trap with a 6.25 ps maximum step and KLU, took
171 s of CPU, and a 124 ns closed-loop run 531 s, about 5 s for each nanosecond. Fifty reference cycles
would take about 40 minutes a corner against the 25 minutes allowed, so the loop bench uses the two-run
form. The settling run, with the TDC, bias and reference buffer on transistors and a 20 ps maximum step,
took 421 s for 61 cycles.
