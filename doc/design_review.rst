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
       First-order sigma-delta on the fine code with 11 fractional bits in the filter.
     - tests/test_loop_model.py (noiseless loop at a 10 ps step: 2.76 ps worst of five positions
       undithered, 0.41 ps dithered with the balanced dither). Model bench on the measured plant: the
       quantizers alone give 0.30 to 0.31 ps at tt over five target positions (estimate).
   * - R2
     - Normalization by a ±16 ramp clips for about a quarter of targets and tends to 1/Kp with the
       proportional path live.
     - Serious
     - Both filter paths held, ±4 units for 32 cycles each way, 24 pairs. Re-centring keeps the
       locked code within 8 to 56.
     - verif/tb_seq.sv (Icarus): normalized gain within 2.0, 2.4 and 3.6% at loop gains of 0.034,
       0.023 and 0.094 codes a unit, and the window flag at 0.012. Logic bench cases norm_gain047_*
       and make norm-sweep (cocotb): the search keeps the band with the target at code 2, 8, 32, 56
       or 62, and first lock reaches it from above and from below. Codes 2 and 62 are re-centred
       before normalization. make norm-sweep at 20ca951 (RTL around the model plant, with the present
       TDC in the corner plants) passes all 40 cases: the gain lies -1.2 to +3.2% from the plant's on
       the tt DCO at 0.023 and 0.094 codes a unit, -0.7 to +2.0% on the ss_hot plant and 0.0 to +1.4%
       on the ff_cold plant, within 1.99 to 2.09 MHz and 0.41 to 0.43 dB. The gain of 0.047 codes a
       unit is in the logic bench. No slope sum reaches the clamp and no open-loop preset reaches a
       rail. A step that would pass code 0 or 64 sets STATUS[6] (case seq_norm_rail_code6_tt).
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
     - verif/tb_band.sv (Icarus): the target swept across the overlap at 33% (0.1 MHz steps) and 20%
       (0.2 MHz steps) chose no wrong band, at most three long windows. make overlap-sweep at 20ca951
       (cocotb, RTL around the tt plant, carry from band 56 at 20, 30 and 33%, 72 cold starts 0.1 MHz
       apart): 70 pass, with lock in 203.3 to 244.8 us, no flag and no band step off a rail. The two
       misses lie 0.8 and 0.9 MHz into the 20% overlap, where the target sits at codes 58.0 and 6.8 or
       57.2 and 6.0 of the two bands, so the kept code is 7 or 57 (C4). Where the target lies at code
       56.4 to 59.5, the slew of first lock from code 32 touches code 64, for up to 143 cycles in a
       row.
   * - R5
     - An uncompensated band step after loss of lock saturates the TDC for 94 to 162 cycles at ff_cold,
       so the loop hunts between bands.
     - Serious
     - Integral preloaded with one coarse step in fine units, saturation blanked after a step.
     - verif/tb_seq.sv (Icarus): an 8 MHz frequency step relocks two bands up in 11.4 us. rtl bench
       case seq_rail_drift_ff_cold: a 6 MHz drift takes the fine code to the rail, exactly one band
       step follows, no saturated sample after the divider release, and the loop relocks at code 46.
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
     - verif/tb_seq.sv (Icarus): a 1 ns phase jump relocks in the same band in 2.6 us. rtl bench case
       seq_phase_jump_tt: lock regained in the same band 287 cycles after the jump, with no saturated
       sample after the divider restart.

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
   * - L1
     - The PMOS-starved stage was the same cell in both vernier lines, so only the NMOS stages carried
       the delay difference, and at ss_hot the codes alternated about 10.4 and 3.6 ps while the slope
       fit printed their 6.9 ps mean. Separate start and stop PMOS stages still left codes 12 to 20
       31.1% from the mean at ff_cold, because the two stage types follow different corner trends.
     - Serious (lock rule, normalization, tdc_step judged by a mean)
     - Every tap is taken from an NMOS-starved falling edge, each starved stage followed by a plain
       inverter common to both lines. Tap buffers twice the size and sense inputs twice as wide
       against mismatch. The tdc bench measures every code by per-tap bisection and prints the widest
       code as tdc.step_ps, with the mean, the DNL and the spread of codes 12 to 20.
     - tdc bench at tt, ss_hot and ff_cold in the CI run at 947f19e, on nominal devices: spread 4.4,
       1.3 and 9.8%, widest code 7.59, 7.60 and 6.83 ps. make tdc-mismatch (ten seeds at tt on the TDC
       of 21c73f7, unchanged since, outside CI): missing codes in three of eight completed seeds,
       widest codes 12.5 to 15.6 ps, codes 12 to 20 up to 146% from the mean, two seeds stopped on a
       non-monotonic trim. Sizing for mismatch is open (pending L1).
   * - L2
     - loop.residual_steps was read through the TDC under test, so a TDC with wide or dead codes
       passes. Measured from the edges, the settled loop sat 1.06 steps (tt) and 1.36 steps (ff_cold)
       from the preset's code-16 point while the TDC read 0.
     - Serious (lock_settle judged by the part it tests)
     - The residual is the worst phase error of the last 20 cycles measured from the reference and
       feedback edges, in mean TDC steps, against the centre of code 16. A fine sweep at a fifth of a
       step finds that centre in a TDC deck whose feedback drive is the settling run's. The TDC's own
       reading is printed beside it. The cause of the offset is in the failure notes.
     - loop bench (loop.residual_steps, loop.residual_tdc_steps, loop.tdc_fine_bubbles),
       tests/test_loop_measure.py (code centre).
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
   * - L4
     - The dco bench measured at tail code 8 while the logic resets the tail register to 10. At ss_hot,
       8 to 10 moved band 0's top by 6.4 MHz and the overlap from 28.2 to 25.3%.
     - Moderate
     - The dco and loop benches read the tail code from the logic's reset parameter (TAIL_RESET). The
       dco bench measures the bands at codes 8, 10 and 15 and reports the worst.
     - tests/test_rtl_params.py, dco bench (make dco at 9f9e788: overlap 28.3% worst at ss_hot, at tail
       code 15, against 30.7% at code 8).
   * - L5
     - An off coarse bit held its plates at VDD with its switch gate at 0 V, and the plates follow the
       tank, so gate to drain reached 2.18 V at ss_hot and 2.63 V at ff_cold on every off unit.
     - Serious (oxide reliability)
     - Each bit's off plates sit at 0.8 to 0.95 V, set by a follower in the bit's pull-up.
     - dco bench (dco.stress_v over every device and bank state, make dco at 9f9e788, schematic: 1.83 V
       tt, 1.76 V ss_hot, 1.93 V ff_cold).
   * - L6
     - The tail DAC ran in triode with the tail node at 0.26 to 0.30 V, about 10 MHz/mA.
     - Serious (drift after band search)
     - Legs of L = 0.5 um stay in saturation down to a 0.2 V tail node, with the switches below the
       mirrors. ibias is about 200 uA into a 16-unit reference, so the mirror gates settle after a band
       change. The tail's noise enters the jitter estimate through charge kicks on the tail node. The
       gate of the ibias source in the bias cell is filtered (110 kohm, about 7 pF), because the beta
       multiplier's noise made 96% of the tail's noise at 1 MHz.
     - dco bench (make dco at 9f9e788: pushing -13.2, -7.1 and -23.2 MHz/mA and -2.5, +5.3 and -14.6
       MHz/V at tt, ss_hot and ff_cold, and a tail node of 0.218 V at the lowest, in band 127 at tail
       code 15 at ss_hot). Model
       bench: with the filter the DCO's L(f) at 1 MHz fell from -91.9 to -104.8 dBc/Hz at tt, and it is
       -111.7 and -100.3 dBc/Hz at ss_hot and ff_cold, with jitter estimates of 0.81, 0.72 and 1.22 ps
       (CI at 947f19e, estimates from simulated sensitivities and device noise).
   * - L7
     - GAIN 0x1D12 was set for a 10 ps TDC step and a 110 kHz fine step. At the schematic plant of the
       three corners the model puts the loop at 4.05 to 6.53 MHz against 1.5 to 2.5 MHz.
     - Serious (bandwidth)
     - The loop bench presets GAIN from the corner's mean TDC step and the fine step of the table
       segment that holds the preset, so that GAIN times the plant's loop gain is 1. The model gives
       2.02 MHz and 0.42 dB at each corner's plant. Normalization in the logic replaces the preset.
     - tests/test_gain.py, tests/test_step_response.py (the RTL in verif/tb_step.sv against the
       edge-by-edge model on a 12-code phase step, 1/e cycle and overshoot within 15% at the three
       corners' gains; a doubled kt, ki or plant fails), loop bench (loop.gain_preset).
   * - L8
     - The capture-to-fine path was estimated to miss by 3.2 to 3.7 ns at the slow corner.
     - Serious (flow_setup_slow)
     - Open. The kit's flow (flow/, slow ss_100C_1v60 and fast ff_n40C_1v95 with a 5% derate) gave a
       worst setup slack of -2.52 ns on the committed logic after the clock tree, with hold met at both
       corners. Four copies of the capture and state registers brought the half-cycle path from -2.45
       to -2.27 ns only, and the full-cycle state path and the trim products of L9 now set the worst
       slack, -3.43 ns after global routing. Neither run reached the end of detailed routing. The next
       step is a pipelined filter with the latency and z-domain gains redesigned together.
     - OpenSTA on the flow's databases (figures in the failure notes). Flow rows pending.
   * - L9
     - The logic subtracted exactly 1/8 code per dither code while the TDC's trim is 0.126 to 0.167 of
       a step.
     - Moderate (C1, jitter)
     - TRIM register in 1/64 code, subtracted as dither times TRIM, and the phase error carried in
       1/64 code. Normalization is to write the measured trim.
     - verif/tb_ctrl.sv (4,782 cycles against a reference model with random TRIM writes, a directed
       case at TRIM = 11), tests/test_loop_model.py (the model subtracts the same trim code).
   * - L10
     - The LFSR started from 0x0001, and in a 61-cycle run its three bits took only 0, 1, 2 and 4 (0 on
       34 cycles).
     - Moderate (jitter, residual)
     - Each block of eight conversions uses every trim value once, in bit-reversed order scrambled by
       three LFSR bits, so any 64 conversions from reset hold each value 7 to 9 times. A plain LFSR
       cannot meet that in every window.
     - verif/tb_dither.sv (8,192 windows of 64 from reset), tests/test_loop_model.py (the model's
       sequence matches the logic).
   * - L11
     - An ideal 5 mA, 100 ps current pulse across the tank started the DCO, tdc_q was unloaded on the
       bridge inputs, and the early and late runs started +3.1 and -4.9 steps from lock because the
       reference shift came from the open run at the table's preset.
     - Moderate
     - The loop decks start the tank from an initial condition 0.2 V apart about mid-supply, and the
       dco bench from one 20 mV apart. Each tdc_q bit carries
       2 fF, the D pin of the capture flop (sky130_fd_sc_hd__dfrtn_1). A second open run at the preset
       in use gives the shift, and the starting error is printed from the edges.
     - loop bench (loop.start_error_early_steps and loop.start_error_late_steps, 4.01 and -3.99 steps
       at tt).

3. Findings on the calibration plan
===================================

The plan's calibration was worked through with the plant that the benches measured before any of it was
built. The table gives each finding with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - Normalization by a 4-unit, 32-cycle step averages the code widths over about ten codes, while
       in lock the loop sees only the trim span. The local gain is 0.77 to 1.69 of the mean, which
       puts the loop at up to 3.9 MHz with no flag.
     - Serious (bandwidth)
     - Gain measured at the lock point with the loop closed and the dither running, over no wider a
       span than the loop uses in lock. The model gets per-code thresholds and the measured trim.
     - Not built (pending C1). Normalization still uses the 4-unit step of R2. It measures the trim
       step and writes TRIM (L9). In the model bench's cold starts in the CI run at 947f19e, whose
       thresholds carry each code's own width, the normalized gain lies +1.9% (tt), -2.2% (ss_hot)
       and -6.9% (ff_cold) from the plant's loop gain at the codes where the loop sits. On nominal
       devices the tdc bench in the same run puts codes 12 to 20 within 4.4, 1.3 and 9.8% of the mean,
       which bounds the local gain against the mean, but under mismatch they spread up to 146% (make
       tdc-mismatch, see L1). The 19.2% seen before came from numerical timing noise in the sweep
       decks (failure notes, section 6).
   * - C2
     - The tail mirrored ibias, which rises from 32.9 to 49.5 uA from -40 to 125 C at ss and 1.71 V,
       and at about 10 MHz/mA the DCO moved about 16.6 MHz against a fine range of 8.6 MHz.
     - Serious (loss of lock over temperature)
     - Drift budgeted at fixed codes (make dco-drift at 20ca951, band 64, tt, schematic): 35.4 MHz
       from -40 to 125 C with the bias cell, 16.5 MHz with ibias held, so a flat current alone cannot
       close it. Band hand-over in lock is the fix.
     - dco_drift bench (outside CI). verif/tb_seq.sv (Icarus): a 3.5 MHz drift in 20 us is handed over
       to the next band with lock held. Logic bench case seq_full_temperature_tt (cocotb, tt plant): the
       35.4 MHz at 500 Hz a cycle is handed over through eight bands, one up each time, with lock held
       in every cycle and no loss flagged.
   * - C3
     - With codes of 10.4 and 3.6 ps, 5 to 6% of locked samples fall outside one code, and no run of
       128 good samples occurred in 380 us.
     - Serious (lock never declared)
     - Code widths of 12 to 20 within 20% of the mean (L1), and a lock rule of an 8-sample mean within
       one code for 128 cycles.
     - tdc bench (tdc.mid_spread_pct, 9.8% at worst, at ff_cold in the CI run at 947f19e) on nominal
       devices only. Under mismatch the spread reaches 146% (make tdc-mismatch, see L1). The lock rule
       is in the logic and covered by verif/tb_lock.sv.
   * - C4
     - At 20% overlap a coarse step is 51.2 fine units, so a target between two bands sits at code 6.4
       in one and 57.6 in the other, and re-centring to 8 to 56 hunts.
     - Moderate
     - Re-centre once, to the band whose code is nearer 32, and check normalization and the drift
       margin down to code 6.
     - verif/tb_seq.sv (Icarus): re-centring keeps the band whose locked code is nearer 32, in both
       directions. Logic bench case seq_recentre_code6_tt (tt, carry narrowed to 16%, target at codes
       59.7 and 6.0 of bands 56 and 57): band 57 is kept and normalized at code 6, -1.6% from the
       plant's gain. The fine range leaves 0.79 MHz below code 6 and 7.65 MHz above it, against the
       5.4 kHz that a die slew of 1000 C/s adds in the 2509 cycles from normalization to lock, when no
       hand-over runs (G3). With a drift of 500 Hz a cycle going downward the normalization steps reached code 0 and the logic locked with a GAIN about
       80% high and no flag. Such a step now sets STATUS[6] (case seq_norm_rail_code6_tt).

3a. Findings of the second review
=================================

The landed calibration, model bench and benches were read again with short ngspice runs and new logic
sequences. The findings that are fixed so far are below. The others stand in signoff/pending under
their own names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - G3
     - Both listed misses of the logic bench were bench artefacts. The rail case expected the 256-cycle
       rail rule when the 16-sample saturated-code rule acts first at 5 kHz a cycle, and the code-6
       drift margin took 500 Hz a cycle, about 230,000 C/s, so rtl.failures could never reach 0.
     - Moderate (logic_bench never met)
     - The rail case accepts whichever loss rule acts first, each within its own count. The drift
       margin takes the DCO's 35.4 MHz from -40 to 125 C at a die slew of 1000 C/s. 500 Hz a cycle
       stays only in the ramp cases that cover a range in a short run.
     - Logic bench cases fine_rail_tt (saturated rule, 17 samples after the code saturated),
       fine_rail_slow_tt (rail rule, 256 cycles) and seq_recentre_code6_tt (5.4 kHz against 0.79 MHz).
       tests/test_rtl_bench.py checks the rule selection on counts that match neither rule.
   * - G2
     - A 10 or 270 MHz bank gap ended with STATUS[6], because a slipping phase's time-out read
       counted as locked.
     - Moderate
     - Divider restart on a wrapped saturated code. Reads without lock count only as rails.
     - Cases seq_gap_10mhz_tt and seq_gap_msb_tt.
   * - Minor
     - The datasheet's and design review's device counts differed from the netlists (dco 58 MOSFET
       instances besides the fine varactors, whole deck 1743).
     - Minor (records)
     - make devices counts every cell's kit devices through the hierarchy from spice/, and the datasheet
       gives the counts once, in section 3, with the commit they were counted at.
     - tests/test_device_count.py: a small hierarchy with m= at two levels, a missing subcircuit and an
       unclosed one, and the top's count equal to the sum of its cells.
   * - P1
     - The whole sign-off took 89 minutes on 8 cores, 109 at 3392be3, against a landing limit of 120
       and an aim of 30, before the layout, its analog configuration, the flow and the monitor bench.
       The tdc bench spent about 70% of its time bisecting 32 taps five times and took 67 minutes at
       ff_cold inside the sign-off.
     - Serious (landing lost once the rest is added)
     - Every tap's threshold comes from the crossing times of the start and stop taps in the sweep's
       own conversions, interpolated between the two either side, plus the sense amplifiers' offset. The
       offset is a line over the tap index from a five-read bisection at taps 8, 16 and 24, with tap 0
       on its own, because each decision kicks the comparator reference down a little. Every threshold
       must lie in its sweep bracket and nearby conversions must agree within 3.5 ps, or the bench fails.
     - tdc bench at the three corners (CI at 947f19e): widest code 7.59, 7.60 and 6.83 ps. tests/test_tdc_crossing.py and
       tests/test_tdc_bench.py check the arithmetic, the bracket, the agreement and the offset line.
   * - P2
     - The model bench swept the loop's TDC deck four ways at every corner (about 1440 ns, 3150 CPU s at
       tt beside other runs) and repeated the loop bench's DCO runs to find its band.
     - Serious (cost)
     - The loop and model benches run one 100 MHz deck of 30 conversions 12.5 ps apart, a warm-up and a
       conversion at the top dither code, and take every threshold from crossing times. The offset
       line is fitted to the deck's own words, because the comparator reference sits lower at one
       conversion every 10 ns than after an operating point, and a bisection in the tdc bench's deck put
       code 16 two codes off (failure notes, section 6). The trim step comes from the two conversions
       that differ only in dither code, and the band from the bench's own band map (band 0 at both
       fine ends and each coarse bit alone, then the chosen band's fine table).
     - Loop and model benches at tt, ss_hot and ff_cold in the CI run at 947f19e, whose TDC deck gave
       mean steps of 7.21, 7.55 and 6.14 ps. tests/test_loop_measure.py checks the offset line from
       words, its slope in both signs and its refusals.
   * - P3
     - The loop bench's critical path held two open whole-deck runs in series before the early and late
       runs.
     - Moderate (cost)
     - One open run at the band map's fine code measures the whole deck's frequency and feedback skew.
       The preset is taken from the fine table moved onto that frequency, and the skew at the preset
       from the open run's, moved by the change of DCO period over the cycles that lead to that edge.
     - Loop bench in the CI run at 947f19e: the early and late runs started 7.97 to 8.09 steps off against
       an aim of 8 at tt, ss_hot and ff_cold.
   * - P4
     - Command benches started up to five ngspice processes each while the sign-off ran every bench and
       corner side by side, over 30 processes on 8 cores, and bench time-outs had been raised to 75 and
       100 minutes to absorb it.
     - Serious (cost)
     - Every ngspice run of every command bench takes a slot of one machine-wide pool, as many slots as
       cores, and a freed slot goes to the waiting run of the highest priority: the tdc, dco, logic and
       pcalc benches, whose work is short, then the loop and model benches, then the make targets
       outside the sign-off. The logic bench runs
       its cases in four shards, which take slots too, and the sign-off starts every bench run at once.
       The tests run beside it on a pool of their own, one core wide. Every bench prints each run's CPU
       time and its total (cpu_s). The DCO's noise runs and the dco bench were cut to about half their
       CPU (failure notes, sections 6 and 8).
     - Not met. The CI run at 947f19e took 73 minutes on 8 cores, and the loop and model benches keep
       75-minute time-outs and the dco bench 40 (pending signoff_time). CPU per bench in the datasheet,
       section 8.
   * - Q1
     - The tdc bench counted a sense-amplifier read that had not decided by its stop time, but still
       took a half of the bisection from its sign, so a threshold could land up to 6 ps off.
     - Moderate (tdc.step_ps)
     - Every read is printed and decided in Python. An undecided read runs again to the time the
       decision is held, and the bench fails if it is still undecided.
     - tests/test_tdc_crossing.py: a read that never decides fails, one that decides on its second stop
       passes.
   * - M1
     - loop.phase_step_error_pct was the rms difference over 58 settling cycles as a share of the step.
       The step has decayed by cycle 20, so a model with twice or half the proportional or plant gain
       scored 13 to 19% against the 20% limit.
     - Serious (row blind to gain)
     - The figure is the rms difference over the rms of the transistors' phase error, from the first
       correction to the end of a run that must fall past 1/e of its step. Over 12 cycles, about what
       the loop bench's runs hold from their first correction, a factor of 2 in the proportional or plant gain now scores 34 to 52%, and 10%
       of either 1 to 9%. The integral gain, about 1/160 of the proportional path, moves it little
       within so short a run (twice or half of it scores about 2%).
     - tests/test_model_agreement.py at the limit in both directions, early and late, and the window's
       refusals.
   * - M2
     - The model agreement compared the model with the settling run, whose oscillator and dividers
       are interpolated from the same table the model is given.
     - Serious (agreement blind to gain)
     - The loop bench's whole-deck runs are the phase-step runs: 16 reference cycles from reset with the
       feedback 8 steps early and 8 late, which keep count_error, sign_errors, the restart count and
       power. The model starts from each run's measured state (phase error from the edges, fine preset,
       dither position) with the bench's own fine table and TDC thresholds, and code 16 where those
       thresholds put it. The settling-run comparison stays as loop.settle_agreement_pct. At 14 cycles
       the runs held only 9 cycles from the first correction (CI at 8d1b764), so they are 16.
     - Loop bench in the CI run at 947f19e: loop.phase_step_error_pct 1.93% (tt),
       8.97% (ss_hot) and 4.46% (ff_cold) against the 20% limit.
   * - M3
     - loop.freq_step_error_pct, the stretch row freq_step_agreement, was printed by no bench.
     - Minor (stretch row)
     - A whole-deck run started in phase 6 fine codes off the preset, compared the same way, is the
       make target freq-step, outside CI for its cost.
     - make freq-step at aadb26d, tt: 1.54% with the run started 6 codes off (a swing of 1.85 steps).
       ss_hot and ff_cold have not been run (pending freq_step_agreement).
   * - M4
     - At tt the DCO block runs' fine table sits about 0.45 MHz below the whole deck at the same code,
       so a model on that table alone sees an extra frequency step and misses a phase step by about 20%
       of the step.
     - Serious (agreement)
     - The model's fine table is moved, slope kept, onto the open run's frequency at its code. Part of
       the offset came from the DCO's tail node, which started every deck away from its level in
       oscillation and settled over about 20 ns, so the block runs read their table early in that
       settling. Every deck now starts the tail at 0.40 V, and the open run reads its frequency from 20
       ns on, after the logic's nets have switched the DCO to the preset.
     - tests/test_model_agreement.py (a table 0.45 MHz low, anchored, agrees within 0.01%; unanchored, the
       model moves a cycle early and is refused). Loop bench in the CI run at 947f19e: the table moved
       +0.17 (tt), -0.27 (ss_hot) and +0.45 MHz (ff_cold) onto the open run.

4. Loop cost
============

The whole transistor deck is the analog top with the coil and the logic in d_cosim. Its device
counts are in the datasheet, section 3 (make devices). This section once gave 1581 MOSFET
instances, which differs from the present count of 1743 by 135 in the TDC, 19 in the DCO and 8 in the
buffers and bias. A 34 ns open-loop run of it at tt, trap with a 6.25 ps maximum step and KLU, took
171 s of CPU, and a 124 ns closed-loop run 531 s, about 5 s for each nanosecond. Fifty reference cycles
would take about 40 minutes a corner against the 25 minutes allowed, so the loop bench uses the two-run
form. The settling run, with the TDC, bias and reference buffer on transistors and a 20 ps maximum step,
took 421 s for 61 cycles.

The loop and model benches' TDC deck of 30 conversions, run on its own outside CI on the sign-off's
netlists at 0a2347b with the final single-deck code, placed code 16 at -31.9, -33.7 and -28.2 ps of skew
with mean steps of 7.21, 7.52 and 6.03 ps and trim steps of 0.74, 0.68 and 0.63 ps a dither code at tt,
ss_hot and ff_cold, with every word within 0.32 ps of its offset line. The two phase-step runs of 16
cycles take 17.8 to 23.4 CPU minutes each (CI at 947f19e).


5. Findings of the third review
===============================

The third review broke the measurement code with single edits, recomputed the phase-step comparison
from the CI run's waveforms, profiled the whole transistor deck and read the documents against the CI
run at c05600d. Its findings and their fixes are below. The figures of the loop and model benches come
from the CI run at 7080647.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - pytest.approx keeps an absolute tolerance of 1e-12 beside any relative one, so a test of a
       figure below about 1 ps in SI units passed a factor of 2 or a sign. Twelve edits to the noise and
       jitter chain, and read_spectrum without its square, passed every test.
     - Serious (the jitter row rested on it)
     - Every approx of a quantity below 1e-6 in SI units has an explicit abs, or the test compares in
       ps, fs or dB. The noise and jitter functions are tested with known answers worked by hand, and
       read_spectrum with a written spectrum and a resistor's 4kT/R from ngspice.
     - Table 5.1, rows of T1.
   * - T2
     - Worst picks were tested one way. residual_steps taking abs(min), the dco bench's worst of the tail
       codes with min for max, and the TDC bench's range and mid spread on min or on the wide codes only
       passed every test.
     - Moderate (a row could read its best case)
     - The picks live in functions (residual_steps, the DCO range picks in each row's sense, the TDC
       range and spread), and their tests use unequal values in both orders. Fine steps are checked
       positive.
     - Table 5.1, rows of T2.
   * - T3
     - run_spice's failure check had no test, and ngspice 45 exits 0 on a failed meas and on wrdata of a
       missing vector. tdc_bench.sweep read sweepN.txt and ditherN.txt without removing earlier ones.
     - Moderate (a failed run could read as a figure)
     - run_spice is tested on small RC decks: clean, an unmet meas, a missing vector, warnings only and a
       non-zero exit. Every reader removes its output files before its run.
     - Table 5.1, rows of T3.
   * - T4
     - The strict xfails that showed the settling-run figure blind to doubled gains had been deleted,
       the phase-step figure's blindness to ki was listed nowhere, and tests typed in the bandwidth,
       peaking and agreement limits.
     - Minor (records)
     - The three settling cases are listed misses again with their figures (kp 11.4%, ki 3.4%, plant
       11.8%). ki x2 and x0.5 on the phase-step figure are listed misses. Tests read every limit they
       need from the limits file.
     - tests/test_settling_misses.py (three strict xfails with their figures), tests/test_phase_step_cases.py
       (ki x2 and x0.5 on the stored runs), tests/test_gain.py and tests/test_pcalc.py (limits from the
       limits file through tests/spec_rows.py).
   * - M5
     - In one phase-step run a corner the fine code reached the bank's end inside the window (tt late run
       at code 0, ss_hot early run at 62 to 64). There a doubled proportional gain scored 19.3% (tt) and
       17.2% (ss_hot), under the row's 20%.
     - Serious (agreement)
     - The loop bench presets the band whose lock code lies nearest mid-bank, as re-centring does, and
       sizes the aimed step to the headroom, 6 TDC steps or more. A run whose fine code reaches 0 or 64
       inside the window fails the bench.
     - Loop bench in the CI run at 7080647: fine code 4 to 50 in every window, aimed 8 steps in every run;
       tests/test_phase_step_cases.py on the stored runs of the CI run at bb74569 (kp and plant x2 and
       x0.5 score 24.6 to 59.2% in each run).
   * - M6
     - The model met the row only when anchored on the open whole-deck run. The block DCO decks ran at
       ngspice's trtol of 7 while the d_cosim devices force 1 on the whole deck, which alone moved the
       block DCO 0.22 MHz at tt. Unanchored the figure was 23.1 and 24.6% at ss_hot.
     - Serious (agreement)
     - The block DCO decks run at trtol 1. The bench prints the anchor shift and the unanchored figure
       beside the anchored one at every corner.
     - Loop bench in the CI run at 7080647: anchored 4.46, 10.80 and 5.71%, unanchored 1.83, 30.2 (the
       late run refused) and 12.5%, shift -0.07, -0.35 and +0.12 MHz (tt, ss_hot, ff_cold). The shift at
       ss_hot stays at trtol 1, and its cause is open.
   * - M7
     - The TDC deck drove fb_clk through a 50 ps ramp and 1.2 kohm, a 31 ps rise at every corner,
       where the whole deck's div16 gives 20, 26 and 16 ps. At ff_cold the model's TDC read the whole
       deck's codes alike in only 46 and 54% of conversions, and nothing judged it.
     - Moderate (agreement)
     - The TDC deck's fb_clk comes through div16's output flop and stage. Each run prints its share of
       codes read alike (loop.codes_read_pct).
     - Loop bench in the CI run at 7080647: rise at the TDC 30.8, 41.2 and 25.1 ps in the TDC deck against
       30.1, 40.4 and 24.6 ps in the whole deck. Codes read alike 69 to 100%, under 80% in one run at tt
       and one at ff_cold (pending codes_read).
   * - M8
     - The row said "until settled", but the runs end 1.66 to 2.33 steps off, ten cycles from the
       first correction.
     - Minor (row text)
     - The locked row states the window that its figure uses and that its runs stay inside the bank.
       A longer run adds no sensitivity to ki (24 cycles scored 19.2 and 9.2% for ki x2 and x0.5).
     - Limits file, row model_agreement.
   * - F1
     - The whole deck costs 6.1 to 6.7 CPU s per simulated ns, and no ngspice setting that keeps the
       figures cuts it much. The logic fault reran the 38-case logic bench (14 CPU minutes) for its reset
       row, and six long runs held 2.1 to 2.3 GB each.
     - Moderate (landing time)
     - No setting changes for cost. The logic fault runs the reset test alone (sim/rtl_bench.py --reset,
       make rtl-reset). The long decks save only the vectors they write. The sign-off's time stays pending
       against the specification's 30 minutes, with the floor and the earlier attempts in the failure
       notes, section 9.
     - Logic fault at 7080647: the reset test alone, 0.9 CPU s, caught (faults 3 of 3). The CI run at
       7080647 took 69.3 minutes of wall time and 441 user CPU minutes, over the 407 held to, and the
       sign-off's time stays pending (signoff_time). Failure notes, section 9.
   * - F2
     - The 6.25 ps maximum time step runs the DCO about 0.09% slow, so every absolute frequency of the
       benches carries that bias.
     - Minor (records)
     - The bias is measured at each corner with a halved step (make dco-step-bias) and given in the
       datasheet, section 4, beside the range figures.
     - make dco-step-bias at afca8e0: -992 (tt), -998 (ss_hot) and -954 ppm (ff_cold) against the
       halved step, -1272 to -1330 ppm extrapolated to zero step.
   * - D1
     - README marked the TDC rows met on nominal devices, while the ten-seed mismatch run gives widest
       codes of 12.5 to 15.6 ps and missing codes in 3 of 8 seeds.
     - Minor (records)
     - README gives both side by side, and L1 stays pending.
     - README, results table.
   * - D2
     - Stale or unnamed figures: the DCO's current and amplitude, the unit step in the DCO netlist, the
       datasheet's sections 3 and 5, the drift and sweep results and the covering runs of C1, L1, C3, L4,
       L6 and P2.
     - Minor (records)
     - Regenerated from make targets at a named commit.
     - make blocks, outdiv at the three corners, make dco-drift, make norm-sweep and make overlap-sweep
       at 20ca951, and make dco at 9f9e788 and c03291f (datasheet sections 2 to 5 and 7, the netlist's
       comments, and the covering runs of C1 to C3, L1, L4 to L6, P2, R2 and R4).
   * - D3
     - The pending list omitted the frequency monitor, quoted the time aim as 35 minutes and cited
       attempts recorded nowhere else.
     - Minor (records)
     - The pending list has a key frequency_monitor, quotes 30 minutes with the measured floor, and the
       attempts are in the failure notes, section 9.
     - signoff/pending, keys frequency_monitor and signoff_time.
   * - D4
     - An integrator could not use the datasheet: no I/O timing of the register port, clk_out ungated
       through band search with nothing saying to hold the cores, no power by block, no power-down current,
       no reference requirement, and mon_clk and the logic supply missing from the pins.
     - Moderate (integration)
     - The datasheet gives the pins with their domains and the logic supply, the register port's and
       control pins' timing against ref_in, clk_out from reset to lock with the frequencies of band
       search at each corner, the instruction to hold the cores in reset until lock, power by block at
       tt, the power-down current and the reference that the jitter figure assumes.
     - Datasheet, sections 2.1 to 2.5.
   * - D5
     - README's set-up installed only Python packages and named none of the tools, and make loop took
       every core.
     - Minor (records)
     - README has a prerequisites table with the versions in use and PDK_ROOT, and the bench pool's core
       limit (ESKSTEPCLOCK_CORES).
     - README, prerequisites.

5.1 Mutations and the tests that catch them
-------------------------------------------

Each mutation that T1 to T3 list was applied by hand to a scratch copy of the project at t1's head
(2a28baa and later), and every test except the logic bench's was run against it. All of them now fail
the test named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 40

   * - Finding
     - Mutation
     - Where
     - Failing test
   * - T1
     - white_drive without the cross densities
     - sim/dco_noise.py, white_drive
     - test_dco_noise.py::test_differential_source_counts_both_nodes_together
   * - T1
     - flicker_fit returning white and flicker swapped
     - sim/dco_noise.py, flicker_fit
     - test_dco_noise.py::test_flicker_corner_follows_the_mean_of_the_sensitivity
   * - T1
     - Tank resistor noise 2kT/R
     - sim/dco_noise.py, tank_phase_noise
     - test_dco_noise.py::test_ideal_tank_phase_noise_matches_leeson
   * - T1
     - Edge timing noise S·T instead of S·T/2
     - sim/dco_noise.py, edge_timing_noise
     - test_dco_noise.py::test_edge_timing_noise_of_an_integrated_current
   * - T1
     - timing_noise doubled
     - sim/dco_noise.py, timing_noise
     - test_dco_noise.py::test_timing_noise_is_voltage_over_slope
   * - T1
     - density_at interpolated linearly
     - sim/dco_noise.py, density_at
     - test_dco_noise.py::test_low_frequency_noise_goes_through_the_mean_sensitivity
   * - T1
     - Cmin and Cmax swapped
     - sim/dco.py, unit_step_parameters
     - test_dco_measure.py::test_step_parameters_of_an_ideal_step
   * - T1
     - integrated_jitter times √2
     - model/jitter.py, integrated_jitter
     - test_jitter.py::test_tone_inside_band and six others
   * - T1
     - sampled_jitter divided by √2
     - sim/model_jitter.py, sampled_jitter
     - test_model_jitter.py::test_first_order_low_pass_of_sampled_white_noise
   * - T1
     - Phase-noise jitter without its factor 2
     - sim/model_jitter.py, phase_noise_jitter
     - test_model_jitter.py::test_white_phase_noise_over_the_band
   * - T1
     - fine_step_sigma doubled
     - sim/model_jitter.py, fine_step_sigma
     - test_model_jitter.py::test_fine_step_sigma
   * - T1
     - TDC offset taken at either end of its bracket
     - sim/tdc_crossing.py, offsets
     - test_tdc_crossing.py::test_offset_is_the_middle_of_its_reads
   * - T1
     - read_spectrum without its square
     - sim/dco_noise.py, read_spectrum
     - test_dco_noise.py::test_spectrum_file_reads_as_a_power_density
   * - T2
     - residual_steps taking abs(min)
     - sim/loop_measure.py, residual_steps
     - test_loop_measure.py::test_residual_is_the_largest_error_of_either_sign_in_both_orders
   * - T2
     - Worst low, high, overlap, fine step or stress of the tail codes picked the wrong way
     - sim/dco.py, range_figures and worst_stress
     - test_dco_measure.py::test_range_figures_take_the_worst_of_unequal_codes_in_both_orders
   * - T2
     - TDC range taken as the larger end, or at one end only
     - sim/tdc_bench.py, place_figures
     - test_tdc_bench.py::test_range_is_the_nearer_end_with_uneven_codes_in_both_orders
   * - T2
     - Mid spread taken as a minimum, or over the wide or narrow codes only
     - sim/tdc_bench.py, width_figures
     - test_tdc_bench.py::test_mid_spread_is_the_largest_departure_of_either_sign
   * - T3
     - run_spice without its log scan
     - sim/spice_run.py, run_spice
     - test_spice_run.py::test_a_failed_meas_fails_although_ngspice_exits_0 and
       test_wrdata_of_a_missing_vector_fails_although_ngspice_exits_0
   * - T3
     - run_spice without its exit-code check
     - sim/spice_run.py, run_spice
     - test_spice_run.py::test_a_non_zero_exit_fails
   * - T3
     - TDC sweep reading files of an earlier run (all, or the dither files only)
     - sim/tdc_bench.py, sweep
     - test_tdc_bench.py::test_a_sweep_never_reads_the_files_of_an_earlier_run

About 80 further mutations of the same kinds (factors of 2, swapped signs and edges, worst taken as
best) were run the same way. 13 of them first passed every test, and each now fails the test added for
it, as the table below gives (one row where one test catches several). The rest were caught by tests
that existed already.

.. list-table::
   :header-rows: 1
   :widths: 34 24 42

   * - Mutation
     - Where
     - Failing test
   * - Amplitude or differential swing without its half, or tank_n read for tank_p
     - sim/dco.py, window_figures
     - test_dco_measure.py::test_window_figures_of_a_known_tank_swing
   * - Drift sign swapped
     - sim/dco.py, window_figures
     - test_dco_measure.py::test_window_drift_has_the_sign_of_the_frequency_change
   * - Largest drift of one sign only
     - sim/dco.py, largest_drift
     - test_dco_measure.py::test_largest_drift_is_the_largest_of_either_sign_in_both_orders
   * - Dither edge falling, or not the first after the reference
     - sim/tdc_bench.py, read_dither
     - test_tdc_bench.py::test_dither_delay_is_the_first_rising_cf0_after_the_reference
   * - Bisection centre with the reference as a maximum and the clocks as a minimum
     - sim/tdc_bench.py, centre
     - test_tdc_bench.py::test_bisection_centre_takes_the_earliest_reference_and_latest_clocks_in_both_orders
   * - Latest settling taken as a minimum
     - sim/tdc_bench.py, latest_settling
     - test_tdc_bench.py::test_latest_bit_counts_from_each_conversion_own_reference_in_both_orders
   * - Dither trim divided by 8 instead of 7, its sign swapped, or its monotonic check dropped
     - sim/tdc_bench.py, dither_trim
     - tests/test_tdc_bench.py, dither_trim tests
   * - Worst phase step taken as the better run
     - sim/loop_measure.py, worst_phase_step
     - test_loop_measure.py::test_worst_phase_step_of_unequal_runs_in_both_orders
   * - Static phase offset without its magnitude
     - sim/loop_measure.py, static_phase_offset
     - test_loop_measure.py::test_static_phase_offset_is_the_size_of_the_last_mean_skew
   * - Fractional loop latency dropped
     - model/loop.py, closed_loop_transfer
     - test_loop_model.py::test_closed_loop_transfer_at_a_quarter_of_the_reference_rate
