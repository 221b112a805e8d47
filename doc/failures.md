# eskstepclock design failures

Each note gives a failure met while designing, its cause and its fix.

## 1. Logic

**Filter too slow for the half-cycle path.** The first filter decoded, multiplied, added and ran the
sigma-delta between the falling-edge capture of tdc_q and the rising-edge fine register. That took about
30 ns at the slow library corner against a 5 ns half cycle. All 33 next states are now computed in the
cycle before the capture, so the half cycle holds only a select tree. A pre-layout estimate outside the
project flow still misses by 3.17 ns at the slow corner, so the flow slack rows stay pending.

**Garbled TDC words.** A one-hot AND-OR select would merge two candidates on a word with bubbles and could
throw the integrator to a rail. A binary mux tree steered by the filtered TDC bits always picks exactly one
legal candidate.

**Slack in the kit's flow.** The first run of the flow on the logic failed global routing with congestion
too high at 40% utilization, because of the 33 candidate sums and their select tree. At 25% utilization
and 0.50 placement density it routes globally. The platform's adder map built ripple-carry chains of full
adders that put the candidate sums alone at about 18.8 ns at the slow corner, so adders are left to yosys
and abc. After the clock tree the worst setup slack at the slow corner was -2.52 ns (half-cycle path
-2.45 ns, full-cycle state path -2.52 ns, tdc_q to the capture flop -0.68 ns), with hold met at both
corners. Four copies of the capture and state registers, kept apart with a keep attribute because
synthesis merged them, gained only 0.18 ns once placed, and the trim products of the new TRIM register
sit in the row-register path. The worst slack after global routing is now -3.43 ns. These figures come
from OpenSTA on the flow's databases with placement-estimated parasitics, since neither run reached the
end of detailed routing. The filter is still open.

**Logic fault no longer caught.** The planted off-by-one in the select tree's steering made 8 of the
logic bench's 14 cases fail, which took the passed count under its floor of 8. Once the sequencer's 11
cases came, 10 of 25 still passed, so the fault no longer failed its row. The logic's planted fault is now
a dither flop without its asynchronous reset, which the bench's reset test finds as 2 unknown outputs.

**Unbalanced dither.** From seed 0x0001 the trim took only the values 0, 1, 2 and 4, and 0 on 34 of 61
cycles. Each block of eight conversions now uses every trim value once, scrambled by LFSR bits. In the
model the quantization-only jitter of a noiseless loop fell from 0.60 to 0.63 ps to 0.39 to 0.41 ps over
five target positions.

**Normalized gain 17.6% low on the measured plant.** On the corner plants typed in from the benches,
normalization left the gain within 7% of the plant's. On the plant that the model bench measures at
ss_hot, with every TDC threshold, it left the gain 17.6% low and the bandwidth at 1.63 MHz. The 4-unit
steps move the phase across codes of 5 to 10 ps and average them, while the locked loop sits on codes of
about 8.6 ps. With the TDC's uniform codes the gain is still 19.2% low at ss_hot (bandwidth 1.58 MHz),
and 2.8% and 8.0% low at tt and ff_cold, because the sweep that gives the model its thresholds still finds
codes of 8.9 ps where the loop settles, against a mean of 7.4 ps. Measuring the gain at the lock point over the span the loop uses is the fix that the design
review gives (C1), and it is not built yet.

**Circuit fault left the model's row without a figure.** A planted fault drew the fine varactors at
L = 0.5 um, so the fine step grew about 2.8 times. The model bench's cold start then ended with STATUS[6]
(loop gain outside the normalization window), and the bench stopped without printing lock_time_us. The
sign-off counts a row with no figure as an error, not as the fail that a fault must cause (CI at e163159),
so the entry was withdrawn. An earlier attempt, the varactors' terminals swapped, stopped at the bench's
own check that the fine bank lowers the frequency. The cold start now runs on to 800 us when
calibration ends flagged or without lock, checks that lock never rose, and prints that length as the
lock time, a lower bound. With the same fault the model bench at tt printed lock_time_us = 800 and
calibration_status = 64 (STATUS[6]) in 10 minutes, and the entry is back.

**Normalization cut short at a rail.** With the plant drifting down at 500 Hz a cycle from a locked code
of 6, normalization's L - 4 steps reached code 0 and the preset sat there for 618 open-loop cycles. The
slope sum read 198 where the undisturbed case reads 356, still inside the window, so the logic locked
with a GAIN about 80% high and no flag. A step that would pass code 0 or 64 now sets STATUS[6], and
calibration ends in step 12 (logic bench case seq_norm_rail_code6_tt, which fails on the former logic).

**Wide bank gap flagged as a loop-gain fault.** With the target in a 10 MHz gap between bands 63 and 64
of the tt plant, first lock closed in band 64 and timed out without lock at a code of 18, which the
sequencer took as a locked code and normalized. Calibration ended in step 12 with STATUS 0x4C (bit 6)
and bit 5 clear. A 270 MHz gap, wider than coarse bit 6, ended the same way with 0x44 from a code of 31.
The plant's TDC read the phase unwrapped, so a slipping loop stayed saturated on one side and the
benches never showed it. Read modulo the feedback period, as the sense flops read fb_clk's level, the
saturated codes alternate in sign as the phase slips, and the integral wanders instead of railing. In
first lock and re-centring the divider now restarts on a saturated code of the other sign straight after
a saturated one, with the integral kept, and a read without lock counts only as a rail. Both gaps now
end with STATUS[5] and no normalization (logic bench cases seq_gap_10mhz_tt and seq_gap_msb_tt, whose
first runs on the former logic gave the figures above). The plant's TDC now wraps by default. On it
every sequencer-mode case gives the figures of the unwrapped plant, but for STATUS[3] after a failed
calibration. The manual-mode case target_missed_tt keeps the unwrapped TDC, because a manual loop has no
divider restart and its fine code wanders off the rail once the phase slips 1% a cycle.

**Corner plants of the logic bench behind the TDC.** The logic bench's corner plants still carried the
former TDC, whose ss_hot centre code was 6.0 ps against a 7.57 ps mean, so normalization cases on that
plant read the gain 8 to 12% high. The plants now carry the present TDC's mean step, code-16 width and
trim from the tdc and model benches, and the same cases lie within -0.7 to +2.0%.

## 2. Loop testbench

**d_cosim hung on wide ports.** The loop logic hung ngspice at time zero once its ports were 34 and 84
bits wide. The Icarus interface of d_cosim keeps one 32-bit word a port, so every port of the testbench
logic is now 32 bits or narrower.

**d_cosim output delay.** d_cosim delays every output by 1 ns unless told otherwise. The loop decks set
delay=100p, close to a flip-flop's clock-to-output delay.

## 3. Period calculation

**Step capacitor stopped the timestep.** The first ideal-tank deck held 39 tanks in one transient with a
2 mV step at reltol 1e-7, and ngspice stopped with a timestep too small. One tank a transient, with the
switching voltage changed by alter and reltol 1e-6, runs cleanly.

## 4. Dividers and buffer

**Output duty at 45.3%.** The first output divider had a three-stage spine driver whose skew added to the
divider's own 53% duty, with about 10 ps of out_p to out_n skew on top. The driver now has four stages of
similar fan-out, the buffer drivers are balanced against the input inverters, and the last stage's P to N
ratio is 1.9. The spread over corners fell to about 0.4 points.

**Mismatch spread of one point.** Threshold mismatch of sky130 devices grows about 3.3 times at
W = 0.57 um and L = 0.15 um. The divider and the first driver stages are now 1.2 um wide or more, and sigma
fell to 0.25 to 0.38 points.

**div16 delay longer than its input period.** The ripple counter took 660 ps at tt against a 625 ps d2
period, so the restart delay was ambiguous. A retiming flop clocked by d2 brought it to 194 ps at tt and
259 ps at ss_hot.

**Slow self-bias.** With a 147 kohm feedback resistor the buffer bias settled in about 9 ns and moved the
short duty window by 0.35 points at ss and -40 C. It is now 44 kohm, which costs about 1% of tank Q.

**Operating point stalled.** The self-biased buffer holds both divider clocks at mid-rail at DC, so the
toggle loops have no clean DC solution, and one ff_cold mismatch sample spent 14 minutes in the transient
operating point. The divider benches ramp the supply from 0 V after t = 0.

## 5. Duty detector

**Edges read differently by a single-ended amplifier.** With the chop on the comparator alone, the first
cut read +0.16 points at tt, +5.2 at ss_hot and -2.3 at ff_cold. The first stage's tail is pulled up
through its input device but discharged only by the tail current, so the two clock edges leave different
transients that the steering pair integrates. duty_chop now inverts the clock at the input, swaps the DAC
destinations and inverts the output sense, so every error after the input changes sign between the two
SAR runs and cancels in their mean.

**Memory at the steering tail.** The 640-unit source hung directly on the steering tail with about 80 fF
of junction, which could not follow its gates within half a cycle. A small cascode at the source fixed it.

**DAC gain error from drain voltage.** Weak-inversion units change their current strongly with drain
voltage, which gave a 4 to 6% gain error. The units are now l = 8 um with their switch gates at the
cascode level, so every unit drain sits between 0.29 and 0.46 V.

**Shared chop inverter.** Both chop states first went through one inverter, whose distortion then did not
cancel. Chop 0 now passes a transmission gate and chop 1 one inverter, so half that distortion remains.

**Bench passed a dead comparator.** The output latch powered up in the expected state. Each latch now
starts opposite to the expected decision.

## 6. Loop bench

**Bias did not start in the whole deck.** With bias_en driven by the logic, whose outputs are unknown at
the operating point, the first bias cell stayed at ibias = 0.13 V and the DCO never oscillated. After a
supply ramp its starving branch stayed off with the TDC as load. The loop decks now hold bias_en and
dco_en high from the operating point, as presets. The bias cell with the new start-up (section 7) starts
both after a supply ramp and when bias_en rises 2 ns after power-up, with the TDC as load.

**DCO presets from a half-started bias.** The DCO preset runs started from a supply ramp, in which the
bias had not settled, so their frequencies were 1.2% above the whole deck's and the transistor runs began
at the fine rail. The preset runs now start from the operating point like the whole deck, and the whole
deck then lands within 2 MHz of the table.

**Reference buffer delay left out.** The behavioural feedback's first edge was placed from the TDC's
lock skew alone, so it arrived 254 ps early and saturated the TDC for 14 cycles. The reference buffer's
delay, measured in the TDC preset run, and the 130 ps of the logic's output bridge are now added.

**TDC codes bimodal in continuous operation.** With the first bias cell, the settling run's TDC gave
codes of 13 to 17 or 28 to 32, alternating from cycle to cycle, at skews where the preset sweep was
linear. A TDC run with a fixed skew of -122 ps and then -82 ps reproduced it while vbn fell from 0.84 to
0.74 V. The cause was the oscillating follower loop of the starving bias (section 7). With the bias
fixed, the settling run holds the TDC's phase error within half a step.

**Count errors from the edge put out while held.** loop.count_error was 2 at tt and ss_hot although every
feedback period held 32 DCO cycles. div16's output flop is set while the divider is held, so fb_clk rises
once at about 0.44 ns, and the count paired that edge with the first real feedback edge 58 DCO cycles
later, once in each transistor run. Only feedback edges inside the judged reference windows are paired
now. The loop bench also writes div_hold and d2, and counts the DCO cycles that div2_tspc takes from the
release to the first feedback edge, which must be 32. Counting tank crossings from the div_hold crossing
gave 31 at tt, because the release is asynchronous to the DCO and the first edge that the divider counted
came 37 ps before the crossing. The count now starts at the divider's own first d2 transition.

**Settled loop one step from the lock point.** Measured from the edges, the settling run sat 1.06 steps
(tt) from the code-16 point of the TDC preset run while the TDC read code 16. Two offsets in the preset
were found. The preset deck drove fb_clk with a 30 ps edge through 200 ohm, while the settling run drives
it from the logic's bridge with a 50 ps edge through 1.2 kohm, and the TDC resolves a slower edge later.
A straight-line fit over codes 6 to 25 also put code 16 where the alternating code widths do not. At tt
the fitted point moved from -6.8 to -9.4 ps with the drive, and the centre of code 16 from a fine sweep
lies at -11.3 ps. The preset deck now drives fb_clk as the settling run does, and a fine sweep at a fifth
of a step finds the centre of code 16. In the first run with both changes (and GAIN set from the plant)
the settled loop sat 0.09 steps from it at tt. The rest of the 1.06 steps was not separated from the
change of gain in the same run.

**Loop bandwidth of 4 to 6.5 MHz.** GAIN 0x1D12 was set for a 10 ps TDC step and a 110 kHz fine step, a
loop gain of 0.0344 codes a unit and cycle. The schematic plant has 0.0596 to 0.0803, mostly because the
TDC step is smaller, and the model gives 4.05 to 6.53 MHz over the corners. The loop bench now presets
GAIN from the corner's measured steps, which gives 2.02 MHz and 0.42 dB at each corner (model).

**Starting errors of +3.1 and -4.9 steps.** The early and late runs were aimed at 4 steps each side of
lock with the feedback skew of an open run at the table's fine preset, while they ran at the corrected
preset. A second open run at the preset in use now gives the skew, and the runs started at 4.01 and -3.99
steps at tt.

**Fine TDC sweep placed off code 16 at ss_hot and ff_cold.** In CI the loop bench stopped at both corners
because the fine sweep held codes 27 to 21 (ss_hot) and 12 to 6 (ff_cold), never code 16. The coarse fit
gives code 16 in measured skew, but the fine sweep was placed in requested skew, and the two differ by
the reference buffer's delay against its 0.3 ns guess and by the feedback drive. The difference was
-58.5 ps at ss_hot and +38.8 ps at ff_cold. At tt, the only corner run before CI, the fine sweep still
held code 16. The fine sweep is now shifted by the median difference seen in the coarse sweep, and the sweeps
then centred code 16 at both corners.

**Whole-deck run hung at ff_cold.** With the new TDC, the open-loop table run of the whole top cell
failed every operating-point method at ff_cold (gmin stepping, then source stepping, singular at the
buffer's AC-coupled input). ngspice then fell back to its transient operating point, which never settles
while the DCO oscillates, and the run sat for 50 minutes until the sign-off time-out. The tt and ss_hot
runs converged by gmin stepping. The whole-deck runs now carry 1 Gohm from every node to ground, under 2 nA
a node, and gmin stepping converges at ff_cold.

**Model plant with ragged TDC codes.** The model bench's thresholds, swept at a third of a step, gave
code widths of 2.5 to 11.7 ps at tt and a zero-width code at ff_cold, while the tdc bench bisects every
code to within 2.8 to 8.2% of the mean. The cold start at ss_hot then sat on codes of 8.9 ps, and
normalization left the gain 19.2% low. Two causes were found in the TDC decks. The first conversion after
the operating point read about two codes high, so every deck now starts with a warm-up conversion. The
decks also ran at ngspice's default trtol of 7, while the d_cosim devices of the settling run bring it
down to 1 (see the next note). At 7 the same 25 skews about code 16 at ss_hot read codes 15 and 16 as 9
and 7 points wide, and as 8 points each at a 5 ps maximum step. The model takes a cubic through the swept
thresholds, whose rms residual the bench prints, and the cold start at ss_hot then leaves the gain 1.0%
low (2.01 MHz, before the trtol change).

**Settling residual of 1.47 steps at ff_cold.** The first ff_cold run with the new TDC settled 1.1 to 1.5
steps from the code-16 centre that the fine sweep found, in every window of the run, while its own TDC
read within 0.63 steps. The settling run holds d_cosim devices, for which ngspice lowers trtol to 1, and
the sweep decks held none. The same sweep at ff_cold put the centre at -24.2 ps with trtol 7, -28.0 ps
with trtol 1 and -29.2 ps with a 5 ps maximum step, and the settling run's conversions put it at
-29.2 ps. The TDC decks now set trtol to 1, at 1.2 to 1.9 times their CPU (ff_cold).

**Sense offset carried from the tdc bench's deck.** The loop and model benches first took the sense
amplifiers' offset from a short bisection in the tdc bench's single-conversion deck and applied it to the
edge times of their own 100 MHz conversions. At tt the thresholds then placed code 16 at -22.0 ps while the
conversions' own words put it near -32 ps, two codes off. The comparator reference recovers over about
68 ns, so at one conversion every 10 ns it sits lower than after an operating point, and the offset that
the edge times need differs between the two decks by about 10 ps. The loop and model benches now fit the
offset line to their own conversions' words (every high tap bounds it from below, every low tap from
above). At tt the words fit the line within 0.32 ps, and code 16 lands at -31.9 ps against the former
fine sweep's -32.2 ps.

**Thresholds from conversions 20 ps apart.** With the loop's TDC conversions 20 ps apart, the estimate of a
threshold from a conversion 15 ps or more below it ran up to 2.3 ps high, because the neighbouring taps'
decisions kick the lines, and the agreement check stopped the bench at tap 0. The conversions are now 12.5
ps apart, as in the tdc bench's sweep, and each threshold is interpolated between the two either side.

**Loop bench over its 30 minutes.** The first phase-step runs ran 21 reference cycles from reset. Beside
the model bench and other runs, the whole deck cost about 8 CPU s a nanosecond, and the two runs had not
finished when the bench's 30 minutes ran out. A CI run at 17 cycles came within a minute of it at tt,
because the three corners' TDC and DCO runs waited for slots behind the other benches. The runs were cut
to 14 cycles, which proved two cycles short (see below). The open run, one cycle long, measures the
frequency from 10 ns on, and the
dither position is placed among the first 32 of the sequence, since every run starts from reset, so 12
codes suffice where 16 were needed.

**TDC conversions short of code 0 at ss_hot, and split over decks.** In CI the 23 conversions from -165
to +110 ps did not reach code 0 at ss_hot, where the reference buffer is slower, and the bench stopped at
tap 0. The conversions now run from -215 to +147.5 ps. The earliest start taps then rise before the
reference crosses mid-supply, and reading edges from the reference crossing on took the next cycle's,
10 ns off, so the edges are read from 2 ns before it. Split over three decks side by side to save time,
the words misfit every offset line by 1.07 ps at tt, because each deck's comparator reference starts
from its own state, so the 30 conversions run in one deck again. Run on their own at tt, ss_hot and
ff_cold, the words fit the line within 0.32 ps.

**Thresholds near zero skew at ff_cold.** With fb_clk driven through div16's output stage, the loop
bench at ff_cold (61f338c) stopped at the TDC, because the two conversions either side of taps 9 to 11,
12.4 ps apart at 2.1 and 14.5 ps of skew, estimated those thresholds up to 4.75 ps apart against a limit
of 3.5 ps. The codes there are 6 ps wide, so one pair of conversions bracketed three taps, and each
estimate lay 6 to 12 ps from its threshold. The conversions now run from -170 to +105 ps, 6.25 ps apart,
and a threshold is judged by those within that spacing. Run on its own at ff_cold, the sweep's widest
spread is 2.75 ps, at 680 CPU s against 503 s.

**Phase-step runs two cycles short.** The clean-clone CI at 8d1b764 printed no model_agreement figure at
any corner, because its 14-cycle runs held only 9 cycles from the first correction, where the comparison
needs 10. The fine code first moves after the fourth conversion and the correction shows two cycles
later, so five cycles come before the window. The runs are now 16 cycles.

**DCO tables read while the tail settled.** Every deck with the DCO started from an operating point
without oscillation, where the tail node rests away from its level in oscillation. It took about 20 ns
to settle, and the frequency rose by about 0.9 MHz on the way (tt, band 58), so the block runs' fine
table, read from 10 to 20 ns, sat up to 0.4 MHz low. The whole deck's open run read about 0.3 MHz below
its settled frequency, which moved the phase-step runs' anchor by two to three fine codes. Every deck now
starts the tail node at 0.40 V. The whole deck also held the logic's coarse, tail and fine nets at their
presets at first, since the bridges put out 0 V at the operating point, but at ff_cold every stepping
method then failed again and ngspice's transient operating point ran on without end, so those nets are
left to the bridges.

**pcalc starved of a slot.** In a clean-clone CI run of e79551f the pcalc bench's single run, 11 CPU s,
had not started after its 30 minutes, because a bench that set no priority ranked last and a run of the
last rank waits while any other run waits. Every sign-off bench now ranks short unless it says otherwise,
and only the make targets outside the sign-off rank last.

**Tests waited behind the sign-off.** In the CI at c8952bc two logic-bench tests ran past their 300 s,
because their single case waited for one of the machine's slots while the sign-off's runs held them. The
tests now run on a pool of their own, one core wide.

## 7. TDC and bias

**Unequal line loads.** Stop taps drove the flop clocks while start taps drove only data inputs, so the
two lines followed different corner trends and the step ranged from 1 to 8.4 ps. Every tap of both
lines now drives an identical buffer.

**Mixed flop types.** PMOS StrongARMs on the rising taps decided about 30 ps later than the NMOS ones,
which gave alternating bubbles. Rising taps now get non-inverting buffers, so every flop is an NMOS
StrongARM.

**Step growth at cold.** Starving from the beta-multiplier current made the line delay follow mu R^2, and
the step was 1.57 times its tt value at ss and -40 C. The starving current is now a replica gate voltage
forced across a poly resistor, and the spread over corners and crossings is 1.37 to 1.

**Bias start-up stuck at ss, 1.71 V, -40 C.** The kick device clamped vp to n1 and its sense device never
turned on, so ibias settled at 2.5 uA in transient although the operating point gave 32.9 uA. The kick now
pulls vp to VSS and the sense device is LVT.

**vbn oscillation.** The follower loop oscillated with vbn swinging 0.71 to 0.89 V, because the replica's
2 pF of gate put a pole below the loop's unity gain. The replica is now L = 1 um with a quarter of the
area, and nb carries a 0.85 pF MOS capacitor.

**Offset drift.** The code-16 point moved from +29 to -20 ps over corners, because the flop decision time
follows unstarved gates while the offset follows the starved lines. Unstarved inverters in the start
path and a longer starved offset cut it to -8.6 to +24.6 ps.

**Alternating code widths.** With one PMOS-starved cell shared by both lines only the NMOS stages
carried the vernier difference, and at ss_hot the codes alternated about 10.4 and 3.6 ps. Separate start
and stop PMOS stages evened them at tt and ss_hot, but at ff_cold the codes still alternated about 6.1 and
3.9 ps (codes 12 to 20 up to 31.1% from the mean), because PMOS-starved and NMOS-starved stages follow
different corner trends. Every tap now comes from an NMOS-starved falling edge, each starved stage
followed by a plain inverter that both lines share. With the former tail widths the step grew to about
10.9 ps at tt and the last stop tap came 3.5 ns after the reference at ss_hot, so the starved tails were
widened to 11.8 and 14.4 um. Codes 12 to 20 now lie within 2.8, 4.9 and 8.2% of the mean at tt, ss_hot and
ff_cold (tdc bench, schematic).

**Code 16 drifting with corner after the line change.** The new lines keep code 16 within 2 ps over
corners, while the old alternating lines drifted by -19 ps and had been cancelling the sense flop's own
drift of +32 to +40 ps. Code 16 then sat 50 ps from its tt place at ss_hot, and the bench's sweep no longer
took tap 0 from high to low there. A slower flop input at l = 0.3 made it worse. One pair of unstarved
inverters in the start path, an offset stage tail of 3.0 um and the flop input back at l = 0.15 hold the
offset at -18 to -9 ps over the three corners.

**Mismatch of taps and flops.** The ten-seed run gave 4 to 10 missing codes a seed. In short decks with
ideal ramps and tt mismatch models, the spread of one code's decision point was 2.65 to 2.93 ps with the
former sizes, 2.38 ps with tap buffers of twice the size, and 1.63 ps with the final sizes (tap buffers
twice the size, sense inputs 2 um wide). Tap buffers at l = 0.3 gave 1.89 ps, worse than at twice the
width. Repeated on the present circuit (make tdc-mismatch, taps bisected to 1.56 ps), the ten-seed run
gives 1 to 3 missing codes in three of the eight seeds that completed, widest codes of 12.5 to 15.6 ps,
and codes 12 to 20 up to 146% from the mean. That fits a decision-point spread of 1.63 ps against a 7 ps
code. Two seeds stopped because the dither trim did not move the code-16 centre monotonically. Sizing the
TDC for mismatch is open. Halving the spread needs about four times the area of the sense inputs and tap
buffers.

**Code widths from tap edges disagreed with bisection.** To cut the tdc bench's 160 bisection runs, each
tap's threshold was taken from its start and stop edge times in the sweep's own conversions, placed by
bisecting three taps. On the buffered tap outputs the sense amplifiers' kickback moved the edges by up to
3 ps in the conversions near each tap's decision. On the line nodes ahead of the tap buffers the edges were
clean, but the three bisected taps placed the thresholds at 23.6, 26.1 and 28.6 ps for taps 4, 16 and 28,
so one offset for every tap read every width about 0.2 ps (3%) away from the decisions (tt). The cause is
the comparator reference at 2/3 of the supply: each decision kicks it down, 67 mV over one conversion at tt
against its 68 ns recovery, so every tap decides at a slightly lower reference than the one before. The
bench now takes the offset as a line over the tap index through taps 8, 16 and 24, 0.22 ps a tap at tt,
with tap 0 on its own offset, 0.6 ps below the line, because it decides before any kick. On the buffered
taps the kickback bump rises by up to 2.8 ps near each threshold and lies in both conversions either
side, so interpolating between them holds. Against every tap bisected in the same run, the thresholds
differed by a common 0.26 ps and by at most 0.34 ps (0.17 ps rms) about it. Against a bisection to 0.05
ps at taps 8 to 12 and 14 to 17, the edge times and the former five-pass bisection both erred by 0.13 ps
rms about their means. The bump is steeper below a threshold than above it, so the interpolation reads a
threshold up to 0.5 ps late, by where it falls between the two conversions. At ff_cold,
where the 12.5 ps sweep spans two codes, that splits even from odd taps: against a bisection to 0.05 ps
at taps 12 to 17, taps 12 and 14 read 0.54 ps late and taps 13 and 15 0.17 ps, so codes 13 to 16
alternate by up to 0.37 ps about their widths, and one threshold (tap 29) fell 0.07 ps past its sweep
bracket. Thresholds up to 0.5 ps past their bracket are moved onto its end; farther fails.

**Undecided reads steered the bisection.** A bisection read whose sense amplifier had not decided by the
run's stop was counted, but its sign still chose the half. Such a read now runs again to the time the
decision is held, and the bench fails if it is still undecided. Every read is printed and decided in
Python.

## 8. Oscillator

**Off coarse switches overstressed.** An off coarse bit held its plates at VDD with its switch gate at 0
V. The plates follow the tank at about 0.84 of its swing, so gate to drain reached 2.18 V at ss_hot and
2.63 V at ff_cold. The off plates now sit at 0.8 to 0.95 V, set by a follower in each bit's pull-up, and
the largest device voltage over every bank state is 1.76 V at ss_hot and 1.93 V at ff_cold.

**Shared plate rail sagged.** The first cut fed the off plates from one follower rail near 1 V. A change
from band 127 to band 0 draws about 4 pC of plate charge, so the rail fell from 0.82 to 0.6 V and the
pull-ups lost their drive, and 20 ns later the band tops at ss_hot were still rising 2 MHz a window.
Each bit now has its own follower, gated from one bias node, so the plate charge comes from VDD.

**Bleed on the mirror gate line.** The follower bleed was first biased from the tail mirror's gate line.
The 0 to 0.7 V step of a bit's control coupled onto that line and moved the tail current by about 15% for
60 ns. The bleed is now a diode on the bit's own control node.

**Slow tail mirror gates.** The saturated legs put about 10 pF on the mirror gate line, which a 50 uA
reference took over 50 ns to settle, so the tail current fell from 5.8 to 4.95 mA across the windows
after a band change. ibias is now about 200 uA into a 16-unit reference, and the windows drift by less
than 40 kHz.

**dco_en carried the tail ripple.** With the leg switches above the mirrors, the base leg's switch gate
on the dco_en pin picked up the tail ripple through the 1 kohm source and reached 1.94 V at ff_cold. The
switches now sit below the mirrors, and a local inverter drives the base leg.

**Temperature-flat ibias raised the ff_cold stress.** Mixing the beta-multiplier and resistor-referenced
branches 4 to 3 held ibias within 0.5% from -40 to 125 C at tt, but it also raised ibias at ff_cold 39%
above ss_hot, and the fine varactors then saw 1.947 V. ibias is back to the beta multiplier alone, whose
corner values match (196 uA at ss_hot, 201 uA at ff_cold), and the DAC step is 0.15 mA. The DCO's drift
over temperature stays open.

**Band windows read while settling.** After band changes that turn off many units, the first windows read
up to 360 kHz low, which cut the measured ss_hot overlap to 22%. Changes that turn off 15 or more units now
get 30 ns to settle.

**Beta-multiplier noise in the tail.** The model bench estimated 1.81 ps of jitter at tt and 2.69 ps at
ff_cold against 1.5 ps, almost all from the DCO, whose L(f) of -92 dBc/Hz at 1 MHz came from
low-frequency noise of the tail current. A .noise run of the tail held at its bias put 96% of that noise
at 1 MHz in the beta multiplier's devices, which reach the tail through mirror ratios of 20 and 23.5, 3%
in the DCO's reference device and 0.2% in the tail legs. The gate of the 200 uA ibias source is now fed
through 110 kohm with about 7 pF, which takes the tail's noise at 1 MHz down by 12.9 dB. The filter sits
in the bias cell because the DCO's mirror gates must stay stiff through band changes. It settles within
0.1 mV 11 us after bias_en, before the band search starts at 15 us. In the CI run at e163159 the model
bench gave -106.2, -111.5 and -99.8 dBc/Hz at 1 MHz and 0.73, 0.72 and 1.20 ps of jitter at tt, ss_hot
and ff_cold.

**Fine step read while the start settled.** The dco bench read the fine step 2 to 4% low at tt and
ff_cold, because its first on-off-on windows came while the frequency still curved after the start from
the operating point, and its two outer windows disagreed by about 20 kHz. Its band 0 also read up to one
overlap point low, 30 ns after all 127 coarse units turned off at once. The tail node now starts at its
level in oscillation, taken from the bench's own sweeps, the sweep runs down from band 127 with a settle
that grows with the log of the units switched (twice that when units only turn off), and the outer
windows of each step agree within 1 kHz. The band sweeps run at tail codes 8 and 15 only, which bound
every band figure, and the reset code's range ends and fine step come from the step run.

**Kick pulse read as unkicked.** The DCO noise estimate timed its kicks from the 3.2 GHz target, so at tt
and ff_cold, where the DCO ran 0.1% fast, one kick's pulse began just before the zero crossing that the
relaxation fit took as the last unkicked one. That crossing had already moved, which left a delay misfit
of 0.8 to 1.4 fs, fit residuals of 8 to 38%, and L(f) at 1 MHz 1.5 dB optimistic at tt (-106.2 against
-104.7 dBc/Hz). A kick now counts from the first crossing after its pulse starts, and the kicks are timed
from a measured period.

**Noise runs over budget.** The three kick runs took 1350 to 1500 CPU s a corner, most of it in a 20 ns
ring-up at 200 steps a cycle and 16 cycles between kicks. A ring-up at 50 steps a cycle now measures the
tail's mean, the tank's common mode and the coil's peak current, and the kick runs start from that state
with 3 ns of warm-up. The kicks are 10 cycles apart, which alone cannot tell the slow relaxation from a
step (at ss_hot the fit fell to a ratio of 0.99), so the doubled run repeats only the first nine kicks and
then runs 32 quiet cycles, on which the relaxation ratios are fitted. The three runs hold 44% of the
former time points.

**Kick linearity read from ill-conditioned fits.** The DCO's noise estimate checked linearity by one
doubled kick a node against the single-kick fit at its phase. At ss_hot that ratio read 2.23, 2.43 and
1.50 in three runs. The doubled kick's phase drifts with the run, and in one run it landed near a zero of
the sensitivity. Away from a zero the ratio missed as well, because a slow relaxation (0.99 a cycle) is
nearly collinear with a kick's step over its few cycles, so the fit turns femtoseconds of numerical
noise into a large error in one kick's shift. A second run now repeats every kick at twice the charge,
and the check takes the least-squares ratio of each node's delay increments between kicks, which needs
no fit. Recomputed from the waveforms of an ss_hot dco_noise run, it reads 1.99 for both tank nodes and
2.19 for the tail, whose response is slightly above linear there, against the 1.8 to 2.2 bounds. The kicks are 16 cycles apart instead of 10,
which brought the fit's delay misfit at ss_hot from 2.1 to 0.013 fs, and the tail kick is 10 fC instead
of 25 fC.

## 9. Sign-off time

The specification aims at 30 minutes for CI. Every run below is a CI run on a clean clone with 8 cores.

**68.7 minutes with one slot pool (CI at 8d1b764).** From a461822 on, every bench's ngspice runs took one
of as many slots as cores, the logic bench ran in four shards, the sign-off started every bench run at
once, and the TDC thresholds came from crossing times in place of a bisection of every tap. CI took 68.7
minutes, against 109 at 3392be3. It printed no model agreement figure, because the phase-step runs were
two cycles short (section 6).

**67.6 minutes at landing (CI at c8952bc).** Since 8d1b764 only a helper of the loop and frequency-step
benches had changed, and CI took 67.6 minutes. Two logic-bench tests ran past their 300 s while their
cases waited for slots behind the sign-off, so the tests now run on a pool of their own, one core wide
(04c2e30).

**72.9 minutes with priorities (CI at 947f19e).** Freed slots went to the short benches first and then to
the loop and model benches (3e4dbbf, 947f19e), and the DCO noise runs and the dco bench were cut to about
half their CPU (34a56ce, c6216a2). The phase-step runs grew from 14 to 16 cycles to give the comparison
its window (0b87990). CI took 72.9 minutes and 463 CPU minutes, of which the loop bench took 213 and the
logic fault 15.8 (datasheet, section 8). The fault reran the whole 38-case logic bench for its reset row.
It now runs the reset test alone (fa07656), which took 1.0 CPU s on a clean copy and 1.3 CPU s on the
fault's patch, where it read 2 unknown outputs and failed.

**Settings that moved figures (profile at c05600d).** The third design review (F1) profiled the whole
transistor deck on one core with ngspice's own counters. It costs 6.1 to 6.7 CPU s per simulated ns, at
188 to 214 time points a ns and 3.8 Newton iterations a point, and device evaluation takes 77% of it, of
which the TDC takes 57%. The CI run at c05600d took 67.6 minutes and 407 minutes of user CPU. The
settings in the table below were tried on the whole deck, and none is used for cost.

| Setting | CPU | Figures |
|---|---|---|
| .options bypass=1 | 15 to 22% less | DCO frequency 1.3% and first feedback edge 8.5 ns off at ff_cold |
| Sparse in place of KLU | 51% more | not recorded |
| set xtrtol=7 | about 30 CPU minutes less over the sign-off | TDC edges moved by 1.4 ps |
| save list of the written vectors | unchanged | unchanged, with 0.2 to 0.3 GB less memory a long run |

Six long runs held 2.1 to 2.3 GB each during that CI run. Inside each bench no run repeats another. The
model bench repeats the loop bench's plant decks (57 CPU minutes), because benches share no results.

**441 CPU minutes at 7080647.** After the logic fault was cut to the reset test alone, CI was expected
to fall under the 407 user CPU minutes of the review's run at c05600d. The CI run at bb74569, which
ended SIGNOFF FAIL at a stale fault patch (below), took 367 minutes without the fine-varactor fault. The
run at 7080647, with figures identical to it, took 441. Its benches took 5 to 11% more CPU for the same
work, and the fine-varactor fault's model bench took 46.0 CPU minutes against 35.6 at 947f19e. The loop
and model benches also grew by the TDC deck's 45 conversions in place of 30, and the loop bench by an
open run in each band that the phase-step runs use. The figure stays in the pending list (signoff_time).

**Loop bench past its time-out with every bench slower (CI at c544eba).** The CI run at c544eba, whose
changes touched only the logic, its bench and the documents, took 93 minutes of wall time and 571
minutes of user CPU, and ended SIGNOFF FAIL because the loop bench at tt passed its 75-minute time-out.
Benches that the change did not touch took 14 to 46% more CPU than at 7080647 (dco 739 to 918 CPU s a
corner, tdc 846 to 1121 s). The late phase step's open run at tt waited 14 minutes for a slot, so its
phase step started at 56 minutes. Two changes of the run order were tried, a level for the measurement
runs above the long runs (046ceb6) and the open runs beside the TDC deck (efc4ba4). Neither could be
judged. In the run at 046ceb6 the machine ran about 10% slower again, the model benches had printed no
figure at 67 minutes, past their 65-minute time-out, and the run was stopped at 70 minutes. In the run
at efc4ba4 the dco bench passed its time-out with tail-code runs of 544 to 640 CPU s against 308 to 388
s at c544eba, and the run was stopped at 32 minutes. One DCO deck then took 56 CPU s alone on the idle
machine, where the run at c544eba had taken 37 s with every core busy. Both changes are withdrawn
(9430bf3), and the cost stays in the pending list (signoff_time).

**Fault patch stale after a comment edit (CI at bb74569).** The comment beside the fine unit's varactors
in the DCO netlist was corrected to the measured step, and the fine-varactor fault's patch still carried
the old comment as context. The patch no longer applied, so the fault stopped before it simulated
anything and the sign-off ended SIGNOFF FAIL. The patch was written again against the present netlist,
and tests/test_fault_patches.py now applies every fault patch to a copy of its files, with no fuzz, so
such a change fails the tests before the sign-off runs.
