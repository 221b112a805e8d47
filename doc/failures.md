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
