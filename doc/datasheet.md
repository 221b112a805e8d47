# eskstepclock datasheet

## 1. Design

eskstepclock is an integer-N all-digital PLL on SKY130. A 100 MHz reference and a feedback ratio of 32 hold
a complementary LC DCO at 3.2 GHz, and an output divide-by-two drives the 1.6 GHz clock spine of a
many-core accelerator. It runs from 1.71 to 1.89 V and -40 to 125 C.

The fine tuning rests on the switched step capacitor. Each of the 64 fine units is a pair of
inversion-mode nfet_01v8 varactors on the tank nodes, whose sources and drains are driven rail to rail.
A unit that is on adds its capacitance step only where the tank swing lies above its switching voltage,
so its period shift depends on the amplitude. Period calculation pieces the tank waveform from sine
segments joined at the switching voltage and predicts that shift (Tang Zhangwen, He Jie, Min Hao, "An LC
voltage-controlled oscillator tuned by switched step capacitors, Part 1: analysis of tuning
characteristics", Chinese Journal of Semiconductors, 2005, sections 2 and 3). The unit was sized with it.

A vernier TDC compares the buffered reference with the feedback clock. Its reference path has an offset
delay that sets lock at code 16 and a 3-bit trim, driven by an LFSR in the logic and subtracted from the
phase error, so the TDC quantization error is white. A proportional-integral filter at 100 MHz, designed
in the z-domain for the loop's latency of 1.5 reference cycles, drives the fine code through a
first-order sigma-delta modulator. The registers and the logic are described in the document "Loop logic
and registers".

## 2. Pins and operating conditions

The macro is the analog top (cell eskstepclock with the coil) and the loop logic (esk_ctrl). The table
gives the pins that the integrator connects, with the clock domain of each. The nets between the two
halves (tdc_q, fine, coarse, tail, the enables, dither and the duty detector's controls) stay inside
the macro.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| ref_in | input | | 100 MHz reference, rail-to-rail CMOS on avdd (section 2.5) |
| clk_out | output | | 1.6 GHz core clock in lock, drives a 200 fF spine input. It is not gated before lock (section 2.2) |
| mon_clk | output | clk_out | clk_out divided by 16 (100 MHz in lock) while CTRL[5] (mon_en) is set, and held low while it is clear. Drives 10 fF. No block of the logic counts it yet |
| rst_n | input | asynchronous | Reset, active low. Asserted asynchronously and released on the second rising edge of ref_clk |
| psel, penable, pwrite | input | ref_clk | Register port (APB3) controls |
| paddr[7:0], pwdata[31:0] | input | ref_clk | Register address and write data |
| prdata[31:0], pready, pslverr | output | ref_clk | Register read data, ready (tied high) and error |
| lock | output | ref_clk | Loop in lock |
| avdd, avss | supply | | Analog supply and ground of every analog cell |
| VDD, VSS | supply | | Supply and ground of the logic's standard cells, the nets of the flow's power grid |

ref_clk is the reference after the reference buffer and the logic's clock tree. It is no pin, so the
register port is timed from ref_in (section 2.1). The table gives the conditions over which every
figure of this datasheet is specified.

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply avdd | 1.71 | 1.8 | 1.89 | V |
| Supply VDD (logic) | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 100 | | MHz |
| Load on clk_out | | 200 | | fF |
| Coil, differential (pi model, Q of 11 at 3.2 GHz and 27 C) | | 1.0 | | nH |

The nets between the halves carry no level shifter, so VDD must be held at the level of avdd. The loop
and model benches drive the logic's outputs at the analog supply. The flow times the logic at 1.60 V and
100 C (slow) and at 1.95 V and -40 C (fast), which bracket this range.

### 2.1 Register port and control timing

The logic samples the register port and drives lock on the rising edge of ref_clk. The flow's
constraints (flow/esk_ctrl.sdc) budget these pins against that edge at the logic's register nearest the
clock tree's mean arrival, for a period of 10 ns. The table gives the budgets and what they mean at the
pins.

| Pins | Constraint | At the pin, against the rising edge of ref_clk |
|---|---|---|
| psel, penable, pwrite, paddr, pwdata | Input delay 3.0 ns max, 0.5 ns min | May change only between 0.5 and 3.0 ns after an edge (7.0 ns of setup, 0.5 ns of hold) |
| prdata, pready, pslverr | Output delay 3.0 ns max, 0 ns min | Valid 7.0 ns after the edge at the latest, held until the next edge |
| lock | Output delay 2.0 ns max, 0 ns min | Valid 8.0 ns after the edge at the latest, held until the next edge |
| rst_n | 5.0 ns max to the first synchronizer flop, no hold check | Asynchronous. The release is taken by two flops |

ref_clk at the logic's registers follows ref_in by the reference buffer's delay and the mean latency of
the logic's clock tree. The ref_buffer bench (schematic, at 20ca951, from a 50 ohm source with 300 ps
edges, with the TDC and 30 fF as load) puts the buffer's delay at 196.8 ps at tt, 248.8 ps at ss_hot and
151.8 ps at ff_cold. The tree's latency comes from the flow, which has not closed timing (pending
flow_setup_slow), so a host clocked from ref_in must add both to the budgets above. The budgets are the
flow's constraints, not yet figures of routed logic.

### 2.2 Start-up and lock

rst_n must stay asserted until avdd and VDD are up and ref_in runs, because the logic is clocked by
ref_clk and takes the release on its second edge. In reset the bias cell and the DCO are off (section
2.4). After the release the sequencer (document "Loop logic and registers", section 6) enables the bias,
starts the DCO 5 us later and searches the coarse band from 15 us on. It then locks, re-centres if
needed, normalizes the loop gain and asserts lock. In the model bench's cold starts on the plants
measured at the three corners, the phase error settled 203.3 to 244.7 us after the release (CI at
7080647, model), within the specification's 400 us, and lock was asserted about 2 us later.

clk_out is not gated. From the DCO's start it runs at half the frequency of every band that the search
tries, so it can reach any frequency between half the DCO's lowest and highest. At the reset tail code
of 10 that is 1.46 to 1.75 GHz at tt, 1.35 to 1.66 GHz at ss_hot and 1.55 to 1.84 GHz at ff_cold (dco
bench at 9f9e788, schematic). The cores must therefore be held in reset until lock is asserted.

In the model bench's cold starts, clk_out passes through the frequencies below from the DCO's start to
the first lock, one row for each band held (model bench in the CI run at 7080647, RTL around the plant
measured on the schematic). Times count from the release of rst_n, and the tail code stays at its
reset value of 10. In the last row the loop is tracking, and lock is asserted at its end, about 2 us
after the phase error has settled within one TDC step (the lock time of section 7).

| Corner | From (us) | To (us) | Band | Fine code | clk_out (GHz) |
|---|---|---|---|---|---|
| tt | 5.0 | 25.5 | 64 | 32 | 1.5852 |
| tt | 25.5 | 35.9 | 32 | 32 | 1.6624 |
| tt | 35.9 | 46.3 | 48 | 32 | 1.6228 |
| tt | 46.3 | 97.9 | 56 | 32 | 1.6040 |
| tt | 97.9 | 108.3 | 60 | 32 | 1.5948 |
| tt | 108.3 | 159.9 | 58 | 32 | 1.5994 |
| tt | 159.9 | 211.5 | 57 | 32 | 1.6017 |
| tt | 211.5 | 246.7 | 58 | 19 to 32 | 1.5994 to 1.6002 |
| ss_hot | 5.0 | 25.5 | 64 | 32 | 1.4868 |
| ss_hot | 25.5 | 35.9 | 32 | 32 | 1.5677 |
| ss_hot | 35.9 | 46.3 | 16 | 32 | 1.6128 |
| ss_hot | 46.3 | 56.8 | 24 | 32 | 1.5901 |
| ss_hot | 56.8 | 108.3 | 20 | 32 | 1.6013 |
| ss_hot | 108.3 | 118.8 | 22 | 32 | 1.5957 |
| ss_hot | 118.8 | 170.4 | 21 | 32 | 1.5985 |
| ss_hot | 170.4 | 205.5 | 20 | 28 to 57 | 1.5997 to 1.6016 |
| ff_cold | 5.0 | 25.5 | 64 | 32 | 1.6750 |
| ff_cold | 25.5 | 35.9 | 96 | 32 | 1.6090 |
| ff_cold | 35.9 | 46.3 | 112 | 32 | 1.5788 |
| ff_cold | 46.3 | 56.8 | 104 | 32 | 1.5937 |
| ff_cold | 56.8 | 108.3 | 100 | 32 | 1.6013 |
| ff_cold | 108.3 | 159.9 | 102 | 32 | 1.5975 |
| ff_cold | 159.9 | 246.7 | 101 | 18 to 32 | 1.5994 to 1.6003 |

If calibration fails, the sequencer stops in step 12 with the cause in STATUS[6:4], and lock is never
asserted. When lock is lost, lock falls and STATUS[1] is set, and the sequencer restarts the divider or
steps the band while clk_out keeps running. A band hand-over in lock keeps lock asserted.

### 2.3 Power

The table gives the supply power of each analog block at tt from the power bench (make power at 9f9e788,
schematic), which make blocks at 20ca951 repeated with the same figures. The bench wires the cells as in
the analog top, each from a supply of its own, and runs them with the loop open at fixed codes (band 58,
fine code 32 and tail code 10, as in lock at tt), with the reference running, the monitor off and the
duty detector idle. The power is averaged over two reference cycles from 25 ns on.

| Block | Power (mW) |
|---|---|
| dco (core, tail DAC and banks) | 8.07 |
| dco_fine_driver (static codes) | 0.00 |
| dco_buffer | 1.10 |
| div2_tspc | 0.19 |
| div16 | 0.22 |
| out_div2 (divider and spine driver, monitor off) | 2.66 |
| ref_buffer | 0.05 |
| tdc | 0.60 |
| bias (with the 194 uA of ibias and 10 uA of iduty it sources) | 0.66 |
| duty_detector (idle) | 1.24 |
| Total | 14.79 |

The total agrees with the 14.8 mW that the loop bench's whole transistor deck drew in lock at tt (CI at
947f19e), against the specification's 90 mW. The logic's power is not estimated yet, because the flow
has not closed.

### 2.4 Power-down

In reset the logic holds bias_en and dco_en low, both dividers held and the monitor off, with band 64,
fine code 32 and tail code 10 on the analog pins. The table gives the current that each analog block then
draws from its supply, from the power_down bench (make power_down at 20ca951, schematic, tt). The bench
wires the cells as in the analog top, each from a supply of its own, and averages each current from 50 to
100 ns, once with the reference running and once with ref_in held low.

| Block | Reference running (uA) | Reference stopped (uA) |
|---|---|---|
| dco (core, tail DAC and banks) | 90.0 | 90.0 |
| dco_fine_driver | 0.00 | 0.00 |
| dco_buffer | 435.5 | 435.5 |
| div2_tspc | 0.01 | 0.01 |
| div16 | 0.01 | 0.01 |
| out_div2 (monitor off) | 51.1 | 51.1 |
| ref_buffer | 25.9 | 0.00 |
| tdc | 78.7 | 76.2 |
| bias | 0.00 | 0.00 |
| duty_detector (idle) | 279.8 | 280.3 |
| Total from avdd | 961.1 | 933.1 |

The analog top therefore draws about 0.96 mA (1.7 mW) in reset. Three quarters of it flow in the
dco_buffer and the duty detector, and neither cell has an enable. With the DCO off, the dco_buffer's
input inverters rest at their trip point and its outputs at 0.73 to 0.99 V, and out_div2 toggles on their
small difference while the tank's dc level settles after the supply ramp. In the run with the reference
running, clk_out made 18 rising edges with a period growing from 2 to 5 ns, the last at 51 ns, and then
stayed low to the end at 100 ns, which the bench prints as one rising edge from 50 ns on (waveforms
written from the bench's own deck at 20ca951). clk_out is therefore not held quiet by the circuit in
reset, which is a further reason to hold the cores in reset until lock. The logic's current on VDD in
reset is not estimated yet, because the flow has not closed.

### 2.5 Reference

The benches drive ref_in from a 50 ohm source, rail to rail, with 300 ps edges and a 50% duty cycle, and
every figure of this datasheet assumes such a reference. The DCO's range at every corner (3.12 to 3.28
GHz) corresponds to a reference of 97.5 to 102.5 MHz, but the loop is specified at 100 MHz only.

The TDC word is captured on the falling edge of ref_clk. The flow's constraints budget the word up to
4.0 ns after the rising edge and capture it at 5.0 ns, and the TDC bench puts the latest bit at 2.17 to
3.34 ns (CI at 947f19e, schematic). A duty cycle other than 50% takes 100 ps a percent from that margin.

The jitter estimate (section 7) takes the reference as noiseless. Its sources are the DCO, the TDC's own
timing noise with the reference buffer's, and the TDC and fine-step quantization. The loop passes the
reference's phase to clk_out through its closed-loop response, a low-pass of about 2 MHz, with the same
time error at the output as at the input. A reference's own jitter, integrated through that response
from 10 kHz to 50 MHz, therefore adds in quadrature to the estimate. To keep the 1.5 ps limit, that
filtered jitter must stay below 0.91 ps rms, which is the room left at ff_cold, where the estimate is
1.19 ps (0.84 ps at tt and 0.72 ps at ss_hot, model bench in the CI run at 7080647).

## 3. Blocks

Every block is a hand-written SPICE subcircuit on the kit's devices. The table gives each cell, its
MOSFET instances as counted through the hierarchy by make devices at 9cdecd1 (sim/device_count.py, and no
netlist has changed since), and its main figures from its own bench on the schematic. The analog top
eskstepclock holds 1743 MOSFET instances, 106 kit capacitors and 44 kit resistors.

| Cell | Contents | MOSFET instances | Main figures (schematic) | Run |
|---|---|---|---|---|
| dco | Complementary LVT core, 4-bit tail DAC from ibias, 7-bit binary MIM coarse bank, 64 fine varactor pairs | 186, of which 128 are fine varactors | 4.50 mA and 1.25 V differential peak at tail code 10 near 3.28 GHz, and 4.15 to 4.28 mA and 1.04 to 1.29 V over the bands at tail code 8, tt | make dco at c03291f, as at 9f9e788 |
| dco_fine_driver | 64 inverters | 128 | 46.3 ps delay and 46.0 ps slew (20 to 80%) into a fine unit, worst edge, tt | make blocks at 20ca951 |
| dco_buffer | AC-coupled self-biased inverters, feedback and output pairs | 16 | 9.4 fF and 12.0 kohm per side on the tank, 87.9 ps from the tank crossing, 51.0% duty, 1.09 mW, tt | make blocks at 20ca951 |
| div2_tspc | TSPC divide-by-two with synchronous clear | 18 | 32 DCO cycles from the release of div_hold to the first fb_clk edge, 78 ps from the clock to d2, 0.19 mW, tt | make blocks at 20ca951 |
| div16 | Ripple divide-by-16 with a retiming flop | 122 | fb_clk 16 d2 cycles after release, 186 ps after the last d2 edge, 30 ps rise, tt | make blocks at 20ca951 |
| out_div2 | Master-slave divide-by-two, four-stage spine driver, /16 monitor prescaler | 114 | Duty 49.36 to 50.55% over three corners and ten mismatch samples each (section 5) | outdiv bench at 20ca951 |
| ref_buffer | Reference input buffer, four tapered inverters | 8 | 196.8 ps delay, 41.9 ps rise, 50.06% duty, tt | make blocks at 20ca951 |
| tdc | Vernier TDC, 32 NMOS-starved stages a line, 32 sense-amplifier flops, offset delay with 3-bit trim | 960 | 7.22 ps mean step, tt (section 6) | tdc bench, CI at 947f19e |
| bias | Beta multiplier with start-up, filtered DCO tail reference, resistor-referenced TDC starving bias | 25 | 193.6 uA ibias (90% within 4.43 us of bias_en) and 9.76 uA iduty, tt | make blocks at 20ca951 |
| duty_detector | Switched-current integrator on MIM, 7-bit ratio DAC, chopped StrongARM | 166 | Chopped reading 0.30 and 0.44 points off at 47% and 53% duty, tt | make blocks at 20ca951 |

The block benches at the other corners were run one at a time at 20ca951 and c03291f, which hold the same
netlists and benches, on the schematic. The reference buffer's delay is 248.8 ps at ss_hot and 151.8 ps
at ff_cold. The duty detector's chopped reading is -0.62 and -0.41 points off at ss_hot and 0.62 and 0.63
points off at ff_cold, at 47% and 53%, so it stays within 0.63 points at the three corners on nominal
devices. With div16 behind it, div2_tspc divides the tank-like source by 32 at up to 3.6 GHz at ss_hot
and at 3.7 GHz at ff_cold, above the DCO's highest frequency at each corner (3.32 and 3.66 GHz, section
4). At 3.8 and 4 GHz at ss_hot div2_tspc still halves the clock, but div16 stops after the release and
gives no fb_clk edge (div2_tspc bench with the source frequency set, at 20ca951 and c03291f).

The coil is a pi model outside every cell: 1.0 nH differential, 1.828 ohm at 27 C with aluminium's
temperature coefficient of 0.39%/K, so Q is 11 at 3.2 GHz and 27 C and about 8 at 125 C, with 15 fF pads.

## 4. Oscillator

The table below gives the DCO figures of the dco bench (make dco at tt, ss_hot and ff_cold at 9f9e788, on
the schematic, with the fine driver and the dco_buffer as load). The CI run at 947f19e gave the same
band, step and stress figures, and make dco at tt at c03291f gave every tt figure again. The band limits
are taken at coarse 127 and fine 64 (lowest) and at coarse 0 and fine 0 (highest), and they are the worst
of tail codes 8, 10 and 15. The bands are swept at tail codes 8 and 15, which bound every band figure,
and the overlap is the worst of those two, taken over the seven binary carries at both fine ends. The
fine step near the top of the used range is taken by toggling one unit at each end of the band at the
reset tail code.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dco.low_ghz | 3.12 max | 2.916 | 2.710 | 3.104 |
| dco.high_ghz | 3.28 min | 3.496 | 3.320 | 3.659 |
| dco.overlap_pct | 20 min | 40.0 | 28.3 | 50.3 |
| dco.fine_step_khz | 150 max | 137.9 | 137.2 | 138.5 |
| dco.stress_v | 1.95 max | 1.83 | 1.76 | 1.93 |
| Period calculation's fine step (kHz) | | 142.8 | 142.6 | 141.3 |
| DCO current at tail code 10, near 3.28 GHz (mA) | | 4.50 | 4.54 | 4.64 |
| Differential peak amplitude there (V) | | 1.25 | 0.97 | 1.52 |
| DCO and fine driver power (mW) | | 8.10 | 7.76 | 8.76 |
| Pushing by tail current (MHz/mA) | | -13.2 | -7.1 | -23.2 |
| Pushing by supply (MHz/V) | | -2.5 | +5.3 | -14.6 |

At slow devices, 1.71 V and -40 C, a crossing that the three corners do not cover, the least band
overlap is below 20% at tail codes 10 and 15, so dco.overlap_pct fails there.

Period calculation, fed with the unit's switching voltage and capacitances from a C-V run and the tank's
simulated dc level and amplitude, reads 2.0 to 3.9% above the measured step. The former bench read the
step 2 to 4% low during the start's settling (failure notes, section 8). On the ideal single-ended
tank of the pcalc bench (L = 10 nH, Cmax = 4 pF, Cmin = 1 pF, Amin = 0.5 V) it matches ngspice within
0.0088% at 39 switching voltages.

Every bench runs the DCO with a maximum time step of 6.25 ps, about 50 points a cycle, and trapezoidal
integration reads an LC tank slow at that step. The table below gives the bias, measured at the loop's
band of each corner with fine code 32 and tail code 10 against a run at half the step (make dco-step-bias
at afca8e0, schematic, trtol 1 as in the whole deck). Because the error goes with the square of the step,
the whole bias at 6.25 ps is 4/3 of that difference. Every absolute frequency in this datasheet,
the range figures above included, reads low by about that much, while the loop's figures use
differences at one step and carry none of it.

| Corner | Band | At 6.25 ps (GHz) | At 3.125 ps (GHz) | Difference (ppm) | Difference (MHz) | Whole bias (ppm) |
|---|---|---|---|---|---|---|
| tt | 58 | 3.2017 | 3.2048 | -992 | -3.18 | -1322 |
| ss_hot | 20 | 3.2060 | 3.2092 | -998 | -3.20 | -1330 |
| ff_cold | 101 | 3.2024 | 3.2054 | -954 | -3.06 | -1272 |

The trapezoidal rule's own error, (2 pi f h)^2/12, predicts -951 to -990 ppm for the difference, within
1% of the measured figures.

## 5. Dividers and output

The output duty cycle is measured by the outdiv bench at the 200 fF spine input, with dco_buffer driven
from a tank-like 3.2 GHz source, on the schematic. The table gives it on nominal devices and over the
row's ten mismatch samples a corner, with the divider's power on nominal devices. The samples were run at
20ca951 (`signoff sim signoff/eskstepclock.toml outdiv --corner CORNER`) and the nominal runs at c03291f
with `--samples 0`, on the same netlists.

| Corner | Limit | Nominal (%) | Ten samples (%) | out_div2 power, nominal (mW) |
|---|---|---|---|---|
| tt | 48 to 52% | 50.10 | 49.49 to 50.43 | 2.57 |
| ss_hot | 48 to 52% | 50.11 | 49.37 to 50.55 | 2.37 |
| ff_cold | 48 to 52% | 49.83 | 49.36 to 50.09 | 2.78 |

clk_out runs at 1.600 GHz in every run, from the 3.2 GHz source.

## 6. Phase detector

The TDC figures below come from the tdc bench on the schematic, run at each corner on the present circuit, with the bias and
reference buffer cells, the reference through 50 ohm and the feedback clock through a series resistor.
The bench finds the input skew at which each tap's sense amplifier flips from the sweep's own
conversions: where the tap's start edge trails its stop edge by the sense amplifiers' offset, between the
two conversions either side. The offset comes from bisecting single conversions at taps 8, 16 and 24, as
a line over the tap index, and at tap 0 on its own, so every code's width is measured. tdc.step_ps is the widest of codes 2 to 30, and the
spread is the largest difference of codes 12 to 20 from the mean step.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tdc.step_ps (widest code) | 12 max | 7.59 | 7.60 | 6.83 |
| tdc.mean_step_ps | | 7.22 | 7.44 | 6.15 |
| tdc.mid_spread_pct | | 4.4 | 1.3 | 9.8 |
| tdc.dnl_lsb | | 0.06 | 0.05 | 0.11 |
| tdc.offset_ps (skew at code 16) | | -15.4 | -8.7 | -18.2 |
| tdc.range_ps | | 111.3 | 114.7 | 94.6 |
| tdc.latest_bit_ns | | 2.67 | 3.34 | 2.17 |
| tdc.dither_lsb_ps | | 0.79 | 0.83 | 0.61 |

The columns come from the tdc bench in the CI run at 947f19e (schematic). Against every tap bisected in one tt run, the thresholds from crossing times differed
by a common 0.26 ps and by at most 0.34 ps about it. The kickback raises each tap's arrival difference
by up to 2.8 ps near its threshold, so a threshold reads 0 to 0.5 ps late depending on where it falls
between two conversions. At ff_cold, where the 12.5 ps sweep step spans two codes, this makes codes
alternate by up to 0.37 ps, which raises the spread of codes 12 to 20 from 8.2 to 9.8% (failure notes,
section 7).

Every tap is taken from an NMOS-starved falling edge, so the codes follow one corner trend, and codes 12
to 20 lie within 9.8% of the mean at every corner, inside the 20% that the lock rule needs. The TDC draws
358 uA at tt with one conversion every 10 ns (a deck of its own, coincident inputs). The reference buffer
(make blocks at 20ca951, tt, schematic) has 197 ps of delay, a 42 ps rise and a 50.06% duty cycle.

Local mismatch is not yet covered by the TDC's sizing. The table below gives the ten fixed mismatch seeds
at tt (make tdc-mismatch, outside CI, on the TDC of 21c73f7, schematic), with each tap bisected to 1.56
ps. The former circuit had 4 to 10 missing codes a seed and a widest code of 18.8 to 34.4 ps.

| Seed | Missing codes | Bubbles | Widest code (ps) | Mean step (ps) | DNL (LSB) | Codes 12 to 20 from the mean (%) |
|---:|---:|---:|---:|---:|---:|---:|
| 1 | 2 | 1 | 14.06 | 6.80 | 1.46 | 145.9 |
| 2 | run failed, dither trim not monotonic | | | | | |
| 3 | 3 | 1 | 15.63 | 7.41 | 1.21 | 121.1 |
| 4 | 1 | 0 | 14.06 | 6.75 | 1.08 | 76.9 |
| 5 | 0 | 0 | 12.50 | 6.60 | 0.89 | 52.7 |
| 6 | 0 | 0 | 12.50 | 7.01 | 0.78 | 56.1 |
| 7 | 0 | 0 | 12.50 | 7.56 | 0.65 | 65.3 |
| 8 | run failed, dither trim not monotonic | | | | | |
| 9 | 0 | 0 | 12.50 | 7.76 | 0.80 | 40.9 |
| 10 | 0 | 0 | 15.63 | 7.66 | 1.04 | 103.9 |

Three of the eight completed seeds have missing codes, every seed reads a widest code of 12.5 ps or more
(within the 1.56 ps of the bisection) against the 12 ps limit, and codes 12 to 20 spread 41 to 146% from the mean, far beyond the 20% that the lock
rule needs. In two seeds the dither trim does not move the code-16 centre monotonically.

## 7. Loop

The loop bench runs in the two-run form. The whole transistor deck (the analog top of section 3 with the coil,
the logic in d_cosim) costs 4 to 8 s of CPU for each nanosecond simulated with a 6.25 ps maximum step,
depending on the load, so 50 reference cycles would take well over the bench's time-out. The settling
run therefore has a behavioural oscillator and dividers in the logic simulator, fitted at the corner to
DCO runs of the dco, driver, buffer and divider cells, and the reference buffer, bias, TDC and logic as
in the product. Two phase-step runs of 16 reference cycles then run on the whole transistor deck from the
measured presets, once with the feedback early and once late.

The bench takes its band from a band map (band 0 at both fine ends and each coarse bit alone) and
measures the fine tables of that band and of its neighbour toward mid-bank. Each phase-step run is aimed
at 8 TDC steps, or fewer down to 6 where the model's run would come within 2 codes of a bank end, and it
runs in the band whose model run stays inside the bank and whose lock code lies nearer code 32, as
re-centring places the loop. A run whose fine code reaches 0 or 64 inside the judged window fails the
bench. Each run has its own open run of the whole deck at the band's lock code, which gives the deck's
own frequency (from 20 ns on) and feedback skew, and its own GAIN preset. Every deck starts the DCO's
tail node at 0.40 V, near its level in oscillation, because from its resting level it settles over about
20 ns. The block DCO decks run at trtol 1, as the d_cosim devices set it on the whole deck, because
ngspice's default of 7 alone moved the block DCO 0.22 MHz at tt.

The TDC is measured in one 100 MHz deck of the reference buffer, bias and TDC with 45 conversions 6.25 ps
apart, from 170 ps early to 105 ps late. Its fb_clk comes through div16's output flop and stage, driven
as in the whole deck, so that the edge at the TDC pin matches the whole deck's at each corner (table
below). Each tap's threshold comes from the crossing times of its start and stop taps, interpolated between
the conversions within one spacing of it, and the sense amplifiers' offset is a line over the tap index
fitted to the conversions' own words. The conversions lie closer than the tdc bench's 12.5 ps because at
ff_cold, where the codes are about 6 ps wide, one pair of conversions 12.5 ps apart bracketed three taps,
and their estimates of those thresholds lay up to 4.75 ps apart (failure notes, section 6).

The settling runs start with the feedback 6 steps early. The residual is the worst phase error of the
last 20 of 61 cycles, measured from the reference and feedback edges against the centre of code 16 that
the TDC deck finds, in mean TDC steps. The TDC's own reading is given beside it (schematic TDC, with the
oscillator and dividers behavioural as described above).

The table below gives the settling runs' figures from the loop bench in the CI run at 7080647 (schematic).

| Corner | Band | GAIN preset | Mean TDC step (ps) | loop.residual_steps | From the TDC | Static phase offset (ps) | Model against the settling run (%) |
|---|---|---|---|---|---|---|---|
| tt | 58 | 0x1213 | 7.23 | 0.62 | 0.50 | 32.8 | 1.12 |
| ss_hot | 20 | 0x12BA | 7.53 | 0.33 | 0.88 | 31.9 | 2.19 |
| ff_cold | 101 | 0x0ECF | 5.94 | 0.67 | 0.75 | 28.6 | 1.38 |

The model agreement row compares model/loop.py's edge-by-edge model with each phase-step run of the
whole deck. The model starts at the run's first correcting conversion from the run's phase error
measured from the edges, its fine preset and its place in the dither sequence, with the bench's fine
table moved onto the open run's frequency (the anchor) and the bench's own TDC thresholds and trim, so
code 16 is never fitted to the compared run. The figure is the rms difference of the two phase-error
trajectories over the rms of the run's, over ten or more cycles from the first correction, past the
point where the error has fallen to 1/e of its start. The worse of the two runs is
loop.phase_step_error_pct, and it is this anchored figure that meets the row. The bench prints beside it
the anchor shift and the figure of a model on the block runs' fine table alone (unanchored), which the
row does not judge. It also prints the share of conversions in which the model's TDC, fed the run's own
skews, reads the whole deck's code (codes read alike).

The table below gives every phase-step run of the CI run at 7080647 (model and whole transistor deck, schematic).

| Corner | Run | Band | Lock code | GAIN preset | Aimed (steps) | At first correction (steps) | Fine codes in window | Anchored (%) | Unanchored (%) | Anchor shift (MHz) | Codes read alike (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | early | 58 | 14 | 0x1213 | 8 | +8.00 | 14 to 28 | 3.41 | 1.68 | -0.058 | 85 |
| tt | late | 57 | 51 | 0x1209 | 8 | -7.97 | 34 to 50 | 4.46 | 1.83 | -0.069 | 69 |
| ss_hot | early | 21 | 6 | 0x12AE | 8 | +7.91 | 4 to 18 | 9.69 | 30.21 | -0.347 | 100 |
| ss_hot | late | 20 | 51 | 0x12BA | 8 | -8.02 | 32 to 48 | 10.80 | refused (the model moves a cycle before the run) | -0.345 | 92 |
| ff_cold | early | 101 | 20 | 0x0ECF | 8 | +7.91 | 21 to 32 | 5.71 | 12.51 | +0.117 | 69 |
| ff_cold | late | 101 | 20 | 0x0ECF | 8 | -8.10 | 8 to 21 | 1.60 | 7.91 | +0.117 | 92 |

The worse run of each corner gives 4.46% (tt), 10.80% (ss_hot) and 5.71% (ff_cold) against the 20%
limit, and the fine code stays between 4 and 50 in every run's window. The anchor moves the block runs' fine
table by -0.06 MHz (tt), -0.35 MHz (ss_hot) and +0.12 MHz (ff_cold). Unanchored, the model agrees within
1.8% at tt and 12.5% at ff_cold, but at ss_hot the early run scores 30.2% and the late run is refused,
because a table 0.35 MHz off moves the model's first correction a cycle early. The whole deck and the
block decks now run at the same trtol, so the shift at ss_hot does not come from that setting, and its
cause is not found yet.

The model's TDC reads the whole deck's own codes alike in 69 to 100% of the conversions, and under 80%
in one run at tt and one at ff_cold (pending codes_read). The table below gives the rise of
fb_clk at the TDC's input in the TDC deck, where it comes through div16's output stage, and in the whole
deck (loop bench, the CI run at 7080647, schematic).

| Corner | fb_clk rise at the TDC, TDC deck (ps) | fb_clk rise at the TDC, whole deck (ps) |
|---|---|---|
| tt | 30.8 | 30.1 |
| ss_hot | 41.2 | 40.4 |
| ff_cold | 25.1 | 24.6 |

On the whole-deck runs stored in tests/cases (loop bench in the CI run at bb74569, whose runs the CI
run at 7080647 repeated), a model with twice or half the proportional gain scores 24.6 to 57.6% and one
with twice or half the plant's gain 26.4 to 59.2%, in every run (tests/test_phase_step_cases.py). The
integral path, about 1/160 of the proportional one, moves the figure little within the run: twice or
half of it scores 1.7 to 12.6%, under the limit, and those cases are listed misses. The comparison with the
settling run, as the rms difference over the step, is printed beside it as loop.settle_agreement_pct.
Over its 58 cycles doubled gains score only 3.4 to 11.8% (listed misses, tests/test_settling_misses.py).

GAIN is preset from the corner's measured fine step and TDC step (model/gain.py). The two phase-step
runs also give loop.sign_errors, loop.count_error, the divider's restart count and the power. In the CI
run at 7080647 every correction had the right sign and every judged feedback period held exactly 32 DCO
cycles at all three corners, div2_tspc took exactly 32 DCO cycles from the release of div_hold to the
first feedback edge, and the analog blocks drew 14.8 mW at tt, 13.8 mW at ss_hot and 16.2 mW at ff_cold.
The static phase offset of 28.6 to 32.8 ps misses the 20 ps stretch limit.

A frequency step, the same comparison on a whole-deck run started in phase 6 fine codes off the lock
preset, is the make target freq-step, outside CI for its cost. Its one run, at aadb26d at tt (schematic),
gave loop.freq_step_error_pct = 1.54% with a swing of 1.85 steps against the 20% stretch limit.

The model bench measures the corner's plant through the netlist as the loop bench does (the band map,
the fine table of the chosen band, and every TDC threshold and the trim step from the same 100 MHz TDC
deck, the trim from two conversions that differ only in dither code), runs the RTL from reset around it
in cocotb, and takes the bandwidth and peaking of the discrete-time loop at the gain that normalization
left and the loop gain where the loop settles. The thresholds now carry each code's own width, where the
former half-step sweep needed a cubic through them. A cold start that ends with a calibration flag, or
without lock, runs on to 800 us and prints that length as the lock time, a lower bound, with STATUS
beside it, and the rows that need a locked loop get no figure. Its figures are given below (model, on
the schematic plant, from the CI run at 7080647).

| Corner | Lock time (us) | Band | Locked code | Normalized GAIN | Gain against the plant | Bandwidth (MHz) | Peaking (dB) | Jitter (ps rms) | Largest spur (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 244.6 | 58 | 23 | 0x11F7 | -2.7% | 1.93 | 0.44 | 0.84 | -67.6 |
| ss_hot | 203.3 | 20 | 53 | 0x1290 | +3.1% | 2.06 | 0.42 | 0.72 | -66.6 |
| ff_cold | 244.7 | 101 | 22 | 0x0E7E | -3.5% | 1.91 | 0.44 | 1.19 | -63.2 |

The gain against the plant compares the normalized gain with the plant's loop gain at the codes where
the loop sits. The thresholds carry each code's own width (6.01 ps there at ff_cold against a mean
step of 5.94 ps), so the figure holds the code-to-code spread that normalization at the lock point
(pending C1) would remove.

The limits are 400 us, 1.5 to 2.5 MHz, 1 dB and 1.5 ps. The jitter and spur are estimates from simulated
sensitivities and device noise through the edge-by-edge model. The DCO's phase noise comes from its
impulse sensitivity (34 charge kicks on the tank and tail nodes, 10 cycles apart from a measured
steady start, with the first nine repeated at twice the charge to check linearity and fit the
relaxation) and .noise at 16 points of the cycle, and enters the model as white frequency noise sized to
match its L(f) through the loop. The TDC's timing noise comes from .noise of each stage frozen at its
switching point. The DCO's largest source is the low-frequency noise of its tail current, which reaches
the phase through pushing. Most of it came from the beta multiplier, mirrored 470 times, until the gate
of the bias cell's ibias source was filtered (failure notes, section 8). The DCO's L(f) at 1 MHz is now
-104.8, -111.7 and -100.3 dBc/Hz at tt, ss_hot and ff_cold (CI at 947f19e and 7080647), against -91.9 dBc/Hz at tt
before the filter. The former figures of -106.2 and -99.8 dBc/Hz at tt and ff_cold came from kicks that a
fit read as unkicked (failure notes, section 8).

The logic bench (rtl, cocotb around the stepping plant at the three corner plants typed in from the
schematic benches, with the present TDC's mean step, code-16 width and trim) passes all 40 of its cases,
and the reset test finds no unknown output (rtl bench, CI run at c544eba). The DCO drifts by 35.4 MHz at
fixed codes from -40 to 125 C with the bias cell feeding the tail, and by 16.5 MHz with ibias held (make
dco-drift at 20ca951, band 64, fine code 32, tail code 10, tt, schematic). Under the 35.4 MHz, applied
at 500 Hz a cycle to cover the range in a short run, the loop hands over through eight bands with lock
held in every cycle. From reset the sequencer locks in 203.6 us at tt and 244.5 us at ss_hot and
ff_cold, in the band nearest the target, with the normalized gain -0.6, +1.6 and +0.2% from the plant's.
With the target in the middle of a 10 MHz gap, or of a 270 MHz gap wider than coarse bit 6, between
bands 63 and 64 of the tt plant, calibration ends in step 12 with STATUS[5] and never normalizes. The
plant's TDC reads the feedback phase modulo one period, as the sense flops do, so that a slipping loop
sees saturated codes of both signs. Only the manual-mode case with the bank 1% outside the target reads
it unwrapped, because a manual loop has no divider restart.

Normalization at locked codes 2 to 62, reached from above and below, passes all 40 cases of make
norm-sweep at 20ca951 (RTL around the model plant). The normalized gain lies -1.2 to +3.2% from the
plant's on the tt DCO at loop gains of 0.023 and 0.094 codes a unit, -0.7 to +2.0% on the ss_hot plant
and 0.0 to +1.4% on the ff_cold plant, with 1.99 to 2.09 MHz and 0.41 to 0.43 dB. The loop gain of
0.047 codes a unit is covered by the logic bench's own cases, and a normalization step that would pass
a rail sets STATUS[6]. Of 72 cold starts across band overlaps of 20, 30 and 33% (make overlap-sweep at
20ca951, RTL around the tt plant), 70 lock in 203.3 to 244.8 us with the locked code within 8 to 56. The
two others lie 0.8 and 0.9 MHz into the 20% overlap, where the target sits at code 6.8 or 6.0 of band 57
and 58.0 or 57.2 of band 56. They lock at codes 7 and 57, outside 8 to 56. Where the target lies at code
56.4 to 59.5 of band 56, first lock from code 32 holds the fine code at 64 for up to 143 cycles in a
row, short of the 256 that step the band. When the DCO drifts until the fine code reaches
64, lock falls by whichever loss rule acts first. At 5 kHz a cycle the code saturates 112 cycles after
the rail and lock falls 17 samples later, and at 300 Hz a cycle the rail rule ends it after 256 cycles.
Re-centred to code 6, the loop keeps 0.79 MHz of fine range below it, against 5.4 kHz of drift from
normalization to lock at a die slew of 1000 C/s.

## 8. Sign-off cost

Every ngspice run of a command bench and every shard of the logic bench takes one of as many slots as the
machine has cores. A freed slot goes to the waiting run of the highest priority: the tdc, dco, logic
and pcalc benches first, whose work is short, then the loop and model benches, then the make targets
outside the sign-off. The sign-off starts every bench run at once, and the tests run beside it on a pool
of their own, one core wide. Every command bench prints the CPU time of each ngspice run on stderr and
its total as cpu_s. The table below gives those totals in CPU minutes, and the longest wall time of the
bench's runs, from the CI run at 7080647 on a clean clone (8 cores).

| Bench | tt | ss_hot | ff_cold | Total CPU | Longest wall (min) | Time-out (min) |
|---|---|---|---|---|---|---|
| loop | 68.3 | 59.3 | 76.0 | 203.5 | 55.2 | 75 |
| model | 28.8 | 27.0 | 32.9 | 88.7 | 43.4 | 65 |
| tdc | 10.7 | 9.7 | 14.2 | 34.7 | 16.0 | 24 |
| dco | 10.8 | 9.8 | 11.0 | 31.7 | 14.4 | 21 |
| rtl (no corner) | 16.2 | | | 16.2 | 11.4 | 17 |
| pcalc (no corner) | 0.2 | | | 0.2 | 0.7 | |
| fault fine_varactor_long_channel (model bench) | 14.8 | 13.0 | 18.2 | 46.0 | | |
| fault dither_flop_without_reset (reset test) | 0.02 | | | 0.02 | | |

Each time-out is at most half again the longest wall time that the bench took in the CI runs at bb74569
and 7080647. The loop bench's two phase-step runs of the whole deck take 14.5 to 20.3 CPU minutes each,
its settling run 9.3 to 12.5 and its open runs 4.3 to 6.6 together. The outdiv deck bench prints only
its analysis time on the wall clock, because ngspice gives no CPU time of its own.

The whole CI run at 7080647 took 69.3 minutes of wall time and 441 minutes of user CPU, of which the spec
stage took 55.5 minutes of wall time, the faults 13.7 and the tests, beside the sign-off, 5.2. That is
more than the 407 user CPU minutes that CI is held to (pending signoff_time). The same benches took 5
to 11% more CPU than in the CI run at bb74569 an hour earlier on the same machine, with identical
figures, and the fine-varactor fault took 46.0 CPU minutes against 35.6 at 947f19e. In the CI run at c544eba
the dco and tdc benches, which it did not change, took 14 to 46% more CPU than at 7080647. It took
93 minutes of wall time and 571 minutes of user CPU, and the loop bench at tt passed its 75-minute
time-out (failure notes, section 9). The specification's aim of 30 minutes is not met (section 9).

## 9. Open items

Everything that is not met or not built is listed in signoff/pending, which CI prints. The main open
items are the TDC's sizing for mismatch, normalization at the lock point, the sign-off's time, the
monitor, the DCO layout and its extraction, the logic's flow, and the layout's fault entry.
