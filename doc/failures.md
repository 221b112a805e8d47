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
the operating point, the beta multiplier stayed at ibias = 0.13 V and the DCO never oscillated. After a
supply ramp the core starts on its own, but the resistor-referenced starving branch stays off with the
TDC as its load (vbn = 0.08 V). The loop decks now hold bias_en and dco_en high from the operating point,
as presets. The bias start-up stays open.

**Reference buffer delay left out.** The behavioural feedback's first edge was placed from the TDC's
lock skew alone, so it arrived 254 ps early and saturated the TDC for 14 cycles. The reference buffer's
delay, measured in the TDC preset run, and the 130 ps of the logic's output bridge are now added.

**TDC codes bimodal in continuous operation.** In the settling run the TDC gave codes of 13 to 17 or 28
to 32, alternating from cycle to cycle, at skews of -120 to -26 ps where the preset sweep gives a linear
code with a 6.6 ps step. The thermometer words are clean. A TDC run with the settling run's feedback
waveform replayed gives the same codes, so the logic and d_cosim are not the cause. A TDC run with a fixed
skew of -122 ps for 12 cycles and then -82 ps reads 32 and then 27, 26, 24, 21, 20, 29, 20, 16, 32, 15,
so the conversions drift after the skew changes while vbn falls from 0.84 to 0.74 V. A 1.8 pF MIM on vbn
and on vbp slows the drift but does not stop it. The cause is not found yet, and the loop rows stay
pending.
