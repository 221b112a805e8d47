# eskstepclock

eskstepclock is an integer-N all-digital PLL IP on SKY130 that clocks the cores of a many-core
accelerator. A 100 MHz reference and a feedback ratio of 32 hold an LC DCO at 3.2 GHz, and an output
divide-by-two drives the 1.6 GHz clock spine. Fine tuning uses switched step capacitors: each fine unit is
a pair of inversion-mode nfet_01v8 varactors driven rail to rail, and its period shift at the tank's real
amplitude is predicted by period calculation. A vernier TDC compares the buffered reference with the
feedback clock, and a proportional-integral filter in SystemVerilog closes the loop at 100 MHz. The IP runs
from 1.71 to 1.89 V and -40 to 125 C.

```
 ref_in ─► ref_buffer ──ref_clk──────────────┬──────────────► logic (ref_clk domain)
                                             ▼                    │
                                      tdc (vernier) ──tdc_q[31:0]─┤
                                             ▲                    │ fine[63:0] coarse[6:0] tail[3:0]
                fb_clk ◄── div16 ◄── div2_tspc ◄─┐                ▼
                                                 │   dco_fine_driver ─► dco (core, tail DAC,
 clk_out ◄── out_div2 (with mon_clk /16) ◄── dco_buffer ◄──────────────  coarse and fine banks) ◄─ coil_pi
                 │                                                ▲
                 └──► duty_detector (StrongARM) ──duty_cmp────────┘ logic     bias ─► dco, tdc, duty_detector
```

## 1. Results

The table below gives the main figures so far. Every figure comes from the schematic (no layout is
extracted yet) or from the model, as stated, and names the bench that made it. Rows that are not met or
not built stand in signoff/pending.

| Figure | Limit | Value | Run | Met |
|---|---|---|---|---|
| DCO lowest frequency, worst of tail codes 8, 10 and 15 | 3.12 GHz max | 2.916 (tt), 2.710 (ss_hot), 3.104 GHz (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | yes |
| DCO highest frequency, worst of tail codes 8, 10 and 15 | 3.28 GHz min | 3.496 (tt), 3.320 (ss_hot), 3.659 GHz (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | yes |
| Least coarse band overlap, worst of tail codes 8 and 15 | 20% min | 40.0 (tt), 28.3 (ss_hot), 50.3% (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | yes at tt, ss_hot and ff_cold; fails at ss, 1.71 V, -40 C |
| Largest fine step | 150 kHz max | 137.9 (tt), 137.2 (ss_hot), 138.5 kHz (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | yes |
| Fine step by period calculation | | 142.8 (tt), 142.6 (ss_hot), 141.3 kHz (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, model on simulated amplitude | no row |
| Largest DCO device voltage, every bank state | 1.95 V max | 1.83 (tt), 1.76 (ss_hot), 1.93 V (ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | yes |
| DCO pushing by tail current and by supply | | -13.2, -7.1, -23.2 MHz/mA and -2.5, +5.3, -14.6 MHz/V (tt, ss_hot, ff_cold) | make dco at 9f9e788 and dco bench in CI at 947f19e, schematic | no row |
| Period calculation against ngspice, ideal tank | 1% max | 0.0088% | pcalc bench in CI at 947f19e, model | yes |
| Output duty cycle, 10 mismatch samples | 48 to 52% | 49.36 to 50.55% over three corners | outdiv bench in CI at 947f19e and at 20ca951, schematic | yes |
| TDC step, widest of codes 2 to 30, nominal devices | 12 ps max | 7.59 (tt), 7.60 (ss_hot), 6.83 ps (ff_cold) | tdc bench in CI at 947f19e, schematic | yes on nominal devices, no under mismatch (pending L1) |
| TDC step under mismatch, ten fixed seeds at tt | 12 ps max | widest code 12.5 to 15.6 ps over the 8 completed seeds, missing codes in 3 of them, two seeds stopped on a non-monotonic trim | make tdc-mismatch on the TDC of 21c73f7 (unchanged since), schematic | no, pending L1 |
| TDC mean step and spread of codes 12 to 20 about it, nominal devices | 20% max (design review, C3) | 7.22 and 4.4% (tt), 7.44 and 1.3% (ss_hot), 6.15 ps and 9.8% (ff_cold) | tdc bench in CI at 947f19e, schematic | yes on nominal devices, no under mismatch (pending L1) |
| Spread of codes 12 to 20 under mismatch, ten fixed seeds at tt | 20% max (design review, C3) | 41 to 146% over the 8 completed seeds | make tdc-mismatch on the TDC of 21c73f7, schematic | no, pending L1 |
| Quantization jitter of a noiseless loop at a 10 ps step, no device noise | | 2.76 ps undithered, 0.41 ps dithered, worst of five positions (estimate) | tests/test_loop_model.py, model | no row |
| Settling run residual, from the edges | 1 step max | 0.62 (tt), 0.33 (ss_hot), 0.67 step (ff_cold) | loop bench settling run in CI at 7080647, schematic TDC with behavioural oscillator | yes |
| Transistor runs: sign errors | 0 | 0 (tt, ss_hot, ff_cold) | loop bench in CI at 7080647, whole transistor deck, schematic | yes |
| Transistor runs: count errors | 0 | 0 (tt, ss_hot, ff_cold) | loop bench in CI at 7080647, whole transistor deck, schematic | yes |
| Divider restart, DCO cycles from release to first feedback edge | 32 | 32 in every run (tt, ss_hot, ff_cold) | loop bench in CI at 7080647, whole transistor deck, schematic | no row |
| Power in lock, analog blocks | 90 mW max | 14.8 mW (tt) | loop bench in CI at 7080647, whole transistor deck, schematic | yes |
| Static phase offset, printed as loop.spo_ps, the magnitude of the mean skew from ref_clk to fb_clk at the TDC over the last 20 settling cycles (fb_clk leads) | 20 ps max (stretch) | 32.8 (tt), 31.9 (ss_hot), 28.6 ps (ff_cold) | loop bench settling run in CI at 7080647, schematic TDC | no, pending (stretch) |
| Logic bench cases around the corner plants, manual and sequencer mode | 0 failed | 40 of 40 pass, 0 unknown outputs after reset | rtl bench in CI at c544eba, RTL and model | yes |
| Cold start to lock on the typed corner plants | 400 us max | 203.6 (tt), 244.5 (ss_hot), 244.5 us (ff_cold) | rtl bench in CI at 947f19e, RTL and model | no row |
| Cold start to lock on the measured plant | 400 us max | 244.6 (tt), 203.3 (ss_hot), 244.7 us (ff_cold) | model bench in CI at 7080647, RTL around the plant measured on the schematic | yes |
| Bandwidth and peaking after normalization | 1.5 to 2.5 MHz, 1 dB | 1.93 and 0.44 (tt), 2.06 and 0.42 (ss_hot), 1.91 MHz and 0.44 dB (ff_cold) | model bench in CI at 7080647, model on the measured plant | yes |
| Model against the settling run, rms difference as a share of the step (loop.settle_agreement_pct) | | 1.12 (tt), 2.19 (ss_hot), 1.38% (ff_cold) | loop bench in CI at 7080647, model and schematic TDC | no row |
| Model against the whole transistor deck on a phase step, worse of early and late, model's fine table anchored on the open run (the figure the row judges) | 20% max | 4.46 (tt), 10.80 (ss_hot), 5.71% (ff_cold) | loop bench in CI at 7080647, model and whole transistor deck | yes |
| The same unanchored, on the block runs' fine table alone, with the anchor's shift | | 1.83 (tt), 30.2 and one run refused (ss_hot), 12.5% (ff_cold); shift -0.07, -0.35 and +0.12 MHz | loop bench in CI at 7080647, model and whole transistor deck | no row |
| Share of conversions that the model's TDC reads alike with the whole deck, early and late runs | 80% min (aim) | 85 and 69 (tt), 100 and 92 (ss_hot), 69 and 92% (ff_cold) | loop bench in CI at 7080647, model and whole transistor deck | no, pending codes_read |
| Model against the whole transistor deck on a frequency step | 20% max (stretch) | 1.54% (tt) | make freq-step at aadb26d, model and whole transistor deck | no, pending (stretch) |
| Integrated jitter, 10 kHz to 50 MHz | 1.5 ps max | 0.84 (tt), 0.72 (ss_hot), 1.19 ps (ff_cold) | model bench in CI at 7080647, estimate from simulated sensitivities and device noise through the model | yes |
| Largest reference spur | -45 dBc max (stretch) | -67.6 (tt), -66.6 (ss_hot), -63.2 dBc (ff_cold) | model bench in CI at 7080647, model | yes (stretch) |

## 2. Use

The benches and tests need the tools below on the PATH. The versions are those in use on the design
machines. `make setup` installs only the Python packages of requirements.txt, so every other tool must
be installed beforehand.

| Tool | Version in use | Needed by |
|---|---|---|
| ngspice with KLU and the XSPICE code models, including d_cosim (digital.cm) and its Icarus interface (ivlng.vpi and ivlng.so in /usr/local/lib/ngspice) | 45 | every bench (the loop and model benches with the logic in d_cosim) |
| Icarus Verilog (iverilog, vvp) | 13.0 (stable) | logic bench, loop and model benches, Icarus testbenches in verif/ |
| Verilator | 5.046 | lint test of the logic |
| Yosys | 0.69 | synthesis test of the logic, and the flow |
| sky130A PDK under PDK_ROOT, built by open_pdks | open_pdks 1.0.493, sky130_fd_pr afc63d2, sky130_fd_sc_hd 2a8fc29 | every transistor bench, the flow |
| signoff, the sign-off command | 1.6c | every bench and the sign-off |
| OpenROAD and the OpenROAD flow scripts under FLOW_HOME | OpenROAD 26Q2 | `make flow` only |
| Python with the packages of requirements.txt | 3.11.7 (numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0, cocotb 2.1.0, gdstk 1.0.3) | model, benches and tests |

`signoff` judges every bench against the specification's limits, and only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The loop bench at the typical corner is the main job. On a fresh machine it is run with

    make setup loop

and the tests with

    make setup test

Every ngspice run of a bench and every shard of the logic bench takes one slot of a pool that holds as
many slots as the machine has cores, so `make loop` takes every core it is given. ESKSTEPCLOCK_CORES
limits the pool, for example `ESKSTEPCLOCK_CORES=4 make loop`. The slots are lock files in
/tmp/eskstepclock-ngspice-UID, shared by every bench and checkout of the same user, and
ESKSTEPCLOCK_SLOTS moves them to another folder. A freed slot goes to the waiting run of the highest
priority: the tdc, dco, logic and pcalc benches first, whose work is short, then the loop and model benches, then the make targets outside the sign-off.

The loop bench takes about 30 to 45 minutes a corner on its own. Most of it goes into the two phase-step
runs of the whole transistor deck, 16 reference cycles each, which run side by side with the settling run
once the TDC deck, the DCO runs and a two-cycle open run in each band that the phase-step runs use have
given the presets. Its progress can be followed in
build/signoff/eskstepclock.sim.loop/spec/loop/CORNER/command.log, to which every ngspice run writes its
CPU time, with the presets and phase errors, as the bench goes. Inside the whole sign-off the same log is
build/signoff/eskstepclock/spec/loop/CORNER/command.log, and the bench prints its total as loop.cpu_s.
There the loop bench waits for slots behind the shorter benches at first, and it took 46 to 55 minutes a
corner in the CI run at 7080647. The TDC bench takes 11 to 16 minutes a corner and the model bench about
43 minutes inside the sign-off, and both log their runs the same way.

The model bench is the loop bench's script run with --model. It measures the corner's plant through the
netlist (band map, TDC thresholds, trim step) and writes it to plant.json in its run folder, runs the
RTL's cold start around it, and then the noise runs of the jitter estimate. The logic bench (`rtl`,
cocotb around the stepping plant in Icarus, with the reset test) runs its cases in four shards and has no
corner. The sign-off starts every bench run at once. The CI run at 7080647 took 69 minutes of wall time
and 441 minutes of user CPU on a clean clone with 8 cores, against the specification's aim of 30 minutes
(datasheet, section 8). Each bench's time-out is at most half again its longest wall time in CI: 17
minutes for the logic bench, 21 for dco, 24 for tdc, 65 for model and 75 for loop.

`make CORNER=ss_hot dco` runs one bench at another corner, `make blocks` runs the short block benches at
tt (about 15 minutes, most of it in the duty_detector, power and power_down benches), `make devices`
counts the kit devices of every cell, and `make signoff` runs the whole sign-off. CI (.ci/run) installs
what it uses, runs the tests and the whole sign-off, and prints signoff/pending.

Longer sweeps are make targets outside CI, and the datasheet records their results. They are listed
below with their time on a loaded 8-core machine.

| Target | Run | Time | Progress |
|---|---|---|---|
| tdc-mismatch | TDC code widths over ten mismatch seeds at tt, two seeds at a time | about 100 minutes | stderr, and build/tdc_mismatch/seedN |
| dco-drift | DCO frequency at fixed codes from -40 to 125 C | about 4 minutes on 2 cores (7 CPU minutes) | build/dco_drift |
| dco-step-bias | DCO frequency at the 6.25 ps maximum step against a 3.125 ps step, at trtol 7 and 1, at tt, ss_hot and ff_cold one after another | about 10 minutes on 2 cores (15 CPU minutes), and longer beside other benches, whose runs go first | build/dco_step_bias/CORNER/spec/dco_step_bias/CORNER/command.log |
| overlap-sweep | 72 cold starts of the logic across band overlaps of 20, 30 and 33% | about 12 minutes with 2 workers | stderr, table in build/overlap_sweep/table.md |
| norm-sweep | Normalization at locked codes 2 to 62 and loop gains of 0.023 to 0.094 | about 8 minutes with 2 workers | stderr, table in build/norm_sweep/table.md |
| freq-step | The model against a whole-deck run started in phase 6 fine codes off the preset | about 26 minutes at tt, within its 30-minute time-out | build/signoff/eskstepclock.sim.freq_step/spec/freq_step/CORNER/command.log |

## 3. Files

The table below lists the folders.

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a cell, the coil model and the analog top eskstepclock.sp |
| rtl/ | SystemVerilog logic |
| sim/ | Benches: ngspice decks, the command benches (pll_bench.py is the loop and model bench, rtl_bench.py the logic bench) and their measurements |
| model/ | Period calculation, the stepping plant and edge-by-edge loop model, jitter, filter design, GAIN preset, step response |
| verif/ | Icarus testbenches of the logic, and the cocotb harness and cases of the logic bench |
| flow/ | OpenROAD flow settings, SDC and run script of the logic (run by `make flow`, outside CI) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, registers, design review, failure notes |
| tests/ | pytest tests, with their inputs in cases/ and the planted faults in faults/ |
