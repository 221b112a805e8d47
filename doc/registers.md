# Loop logic and registers

## 1. Design

The loop logic (esk_ctrl) runs in the ref_clk domain at 100 MHz. It decodes the TDC word, subtracts the dither trim, filters the phase error with a proportional-integral filter and turns the result into the 64-unit fine code with a first-order sigma-delta modulator. Registers on an APB3 port hold the presets, the gain and the status.

After reset a start-up sequencer enables the bias and the DCO, searches the coarse band by counting fb_clk, locks, measures the loop gain and the dither trim step, scales the filter gains and then supervises lock. Clearing CTRL[6] selects manual mode, in which the registers drive the analog pins directly and the presets are set by hand or by the reset parameters. The monitor is not built in this release.

The pins of esk_ctrl are listed below.

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, 100 MHz |
| rst_n | in | 1 | Reset, asserted asynchronously, released on the second rising edge of ref_clk |
| tdc_q | in | 32 | TDC thermometer word |
| fb_clk | in | 1 | Feedback clock from div16, about 100 MHz, counted in its own domain |
| psel, penable, pwrite | in | 1 each | APB3 control |
| paddr | in | 8 | APB3 address |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data |
| pready | out | 1 | Tied high |
| pslverr | out | 1 | APB3 error response |
| fine | out | 64 | Fine code, thermometer, fine[c-1:0] high for code c |
| coarse | out | 7 | Coarse band |
| tail | out | 4 | Tail current code |
| dco_en, bias_en, div_hold, mon_en | out | 1 each | Enables and divider hold |
| dither | out | 3 | TDC reference trim |
| duty_code | out | 7 | Duty detector ratio |
| duty_int, duty_chop | out | 1 each | Duty detector integrate and chop |
| duty_cmp | in | 1 | Duty detector comparator, synchronized inside |
| lock | out | 1 | Lock detected |

## 2. Register map

Every transfer completes in its access phase. Read data and the error response are registered in the setup phase. pslverr is asserted for an address outside the map, an address that is not a multiple of 4 and a write to FINE_CODE or NORM, and such a write changes nothing. Bits that are not listed read as 0. STATUS[7:4] are cleared by a restart of calibration and by reset, and writes do not change them. The SEQ restart bit reads as 0.

The registers and their reset values in the product are listed below.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x44 | [0] bias_en, [1] dco_en, [2] div_hold, [3] loop_en, [4] dither_en, [5] mon_en, [6] seq_en |
| 0x04 | BAND | RW | 64 | [6:0] coarse band |
| 0x08 | FINE | RW | 32 | [6:0] fine preset, 0 to 64 (a larger value is stored as 64) |
| 0x0C | TAIL | RW | 10 | [3:0] tail code |
| 0x10 | GAIN | RW | 0x0AA4 | [15:0] fine units per TDC code, UQ8.8 |
| 0x14 | STATUS | R, W1C | 0 | [0] lock, [1] lock lost (sticky, cleared by writing 1), [2] code at 0 or 32 now, [3] fine code at 0 or 64 now, [4] target outside every band, [5] gap between the final bands, [6] loop gain outside the normalization window, a normalization step at a rail or no lock in first lock or re-centring (section 6.4), [7] calibrated |
| 0x18 | FINE_CODE | R | 0x20 | [6:0] integer fine code, [23:8] phase error e (signed, 1/64 code) |
| 0x1C | DUTY | RW | 0 | [6:0] duty_code, [7] duty_int, [8] duty_chop, [9] duty_cmp (read only) |
| 0x20 | TRIM | RW | 8 | [5:0] trim subtracted per dither code, 1/64 code (8 is 1/8 code) |
| 0x24 | SEQ | RW | 0x2B4000 | Read: [3:0] sequencer step, [14:8] coarse band on the pins, [22:16] one band step in fine units. Write: [0] restarts calibration |
| 0x28 | NORM | R | 0 | [15:0] normalized gain, UQ8.8, [26:16] slope sum |

In manual mode CTRL, BAND, TAIL and DUTY drive their pins straight from flops clocked on the rising edge of ref_clk, and the release of div_hold always falls on a reference edge. In sequencer mode the sequencer drives bias_en, dco_en, div_hold, coarse, the fine preset, loop closing and the gain from its own flops, and div_hold is again released on a reference edge. The dither runs whenever the sequencer has the loop closed. TAIL, DUTY and mon_en stay with the registers in both modes, and CTRL[5:0], BAND and FINE are ignored in sequencer mode. Clearing CTRL[6] stops the sequencer at once, and setting it starts the sequencer from its first step.

The sequencer steps read in SEQ[3:0] are listed below.

| Code | Step |
|---|---|
| 0 | Off (manual mode) |
| 1 | Bias start |
| 2 | DCO start |
| 3 | Band search |
| 4 | First lock |
| 5 | Re-centring |
| 6 | Normalization |
| 7 | Acquisition |
| 8 | Lock |
| 9 | Divider restart after a saturated code |
| 10 | Band step after the integral held a rail |
| 11 | Band hand-over in lock |
| 12 | Calibration failed |

## 3. Loop operation

In manual mode, with loop_en low the fine code follows FINE, registered on the next rising edge. Setting loop_en closes the loop, and the filter starts from the FINE preset with the integral and the sigma-delta residue at zero. FINE is read only while the loop is open. A GAIN or TRIM write takes effect on the third rising edge after it, with the proportional and integral gains and the trim changing in the same cycle.

The TDC word of the conversion started by reference edge n is captured on the following falling edge, together with the dither trim that the conversion used. The fine code it produces is registered on edge n + 1, and the DCO phase that this code moves is sampled at edge n + 2. The loop delay is therefore z^-2, 1.5 cycles from the capture. The filter constants are designed for that delay by model/loop_filter_design.py (ALPHA_P = 0.0994, ALPHA_I = 0.000618, 2.01 MHz and 0.42 dB at the nominal loop gain of 0.0344 codes per unit).

The dither comes in blocks of eight conversions, each of which uses every trim value once. Within a block the value is the bit-reversed count (0, 4, 2, 6, 1, 5, 3, 7) XORed with a mask that holds three bits of an LFSR at the block's first cycle. The LFSR is x^15 + x^14 + 1 in Fibonacci form with seed 0x0001, stepping as {lfsr[13:0], lfsr[14] ^ lfsr[13]}, and the mask takes the bits that reach places 14, 9 and 4. Any 64 consecutive conversions from reset hold each trim value 7 to 9 times. The sequence steps on the rising edge and the dither pins take it on the falling edge, so the trim never changes near a conversion edge. With dither_en low the pins are held at 0.

## 4. Arithmetic

The TDC word is filtered by a majority of three over neighbouring bits (padded with a 1 below bit 0 and a 0 above bit 31), and the code is found by a binary search on the filtered word. For a clean or single-bubble word this is the position of the 1 to 0 transition. Any other word still maps to exactly one code from 0 to 32.

Each sample is processed with the quantities below, where P is the FINE preset, G is the raw GAIN register value (256 for a gain of 1.0) and all sums are exact.

| Quantity | Format | Value |
|---|---|---|
| e | signed, 12 bits, 1/64 code | 64 (code - 16) - dither x TRIM |
| kt | unsigned, 10 bits, 2^-11 unit per e LSB | round(G x 104872 / 2^23), that is (ALPHA_P + ALPHA_I) x GAIN |
| ki | unsigned, 11 bits, 2^-19 unit per e LSB | round(G x 648 / 2^15), that is ALPHA_I x GAIN |
| Z | unsigned Q7.19, 0 to 64 | integrator held as P + I |
| r | unsigned, 11 bits, 2^-11 unit | sigma-delta residue |
| x | signed, 23 bits, 2^-11 unit | floor(Z x 2^11) + r + kt x e |
| fine code | 0 to 64 | floor(x / 2048), clamped |

After each sample the residue becomes x mod 2048 and Z becomes Z + ki x e x 2^-19, clamped to 0 to 64, so the integral can never push the fine code beyond its range. The filter output is u = (Kp + Ki) e[n] + I[n-1], which equals Kp e[n] + I[n] with I[n] = I[n-1] + Ki e[n]. kt and ki are within 0.3% of their exact values at the reset and nominal GAIN, and within 2% for any GAIN of 7.8 or more.

## 5. Lock detection

In sequencer mode a sample is good when the sum of the last eight values of e lies within -512 to 512, that is when their mean is within one code, and lock is asserted after 128 consecutive good samples. Single wide codes therefore do not restart the count. In manual mode a sample is good when |e| is 64 or less.

While locked, 16 consecutive samples with the code at 0 or 32, or 256 consecutive cycles with the fine code at 0 or 64, clear lock and set STATUS[1]. Saturated codes are not counted for 256 cycles after a band step. Clearing loop_en in manual mode clears lock and restarts the count. The lock pin follows the sequencer in sequencer mode and is high only in steps 8 and 11.

## 6. Start-up sequencer

### 6.1 Steps

The sequencer starts on the first edge after reset release. Its steps and their budgets at 100 MHz are listed below.

| Step | Action | Length |
|---|---|---|
| Bias and DCO start | bias_en, 500 cycles, then dco_en, 1000 cycles, with div_hold high | 15 us |
| Band search | Successive approximation over the 7 coarse bits at fine code 32, one count window per decision (section 6.2) | 73 to 197 us |
| First lock | Divider restart (8 cycles of div_hold), loop closed from fine code 32 at the GAIN register's gain. The integral L is read at lock, but no sooner than 1000 cycles after the loop last closed, or 2000 cycles after the step began (section 6.4) | 10 to 20 us |
| Re-centring | Once, if L lies outside 8 to 56. The band steps towards the centre, the filter is preset to L shifted by one band step, the divider restarts and the loop relocks as in first lock. If the loop does not lock, or the new code is farther from 32 than L or at a rail, the first band is locked again | 10 to 40 us |
| Normalization | 24 pairs of fine steps with both filter paths held (section 6.3) | 24 us |
| Acquisition | Loop closed with the normalized gain and the measured TRIM, lock detector restarted | about 1.3 us |
| Lock | Supervision of lock (section 6.4) | |

One band step in fine units is first taken from the counts of the two final bands (SEQ[22:16]). It is replaced by the measured difference of the locked codes after re-centring.

### 6.2 Band search

A higher coarse code gives a lower frequency. Each decision holds div_hold for 16 cycles at the trial band, releases it on a reference edge R and takes the difference of the synchronized fb_clk count between edge R and edge R + 1024. The count is Gray coded in the fb_clk domain and passes two flops into ref_clk. A count within 2 of 1024 is measured again over 4096 cycles after another restart. A count C is kept as V = 2C + 1 for a 4096-cycle window and V = 8C + 4 for a 1024-cycle window, which restores half a count of truncation and puts both on one scale with the target at 8192. A trial bit is kept when V is above 8192.

The search ends on the last band c above the target, and the last rejected trial is band c + 1. Band c + 1 is chosen when the two values sum to more than 16384, which is the comparison of the sum of both counts plus one with twice the target. Code 0 is measured on its own when every bit was rejected. When the search ends on band 0 or 127 with the target more than 10 half counts (about 35 fine units of 110 kHz) beyond its centre, STATUS[4] is set.

### 6.3 Normalization

Each pair opens the loop with the fine code at L + 4 for 32 cycles and at L - 4 for 32 cycles, where L is the integral rounded to a whole unit. It then presets L for one cycle and closes the loop for 32 cycles, of which the last 0 to 7 (the pair number plus one, modulo 8) hold L - 4 with the loop open to vary the starting phase. While the loop is open the dither pins are forced to 0, 7, 7, 0 in groups of four conversions.

With ca, cb and cc the codes of the conversions at the start, at the turn and at the end of a pair, the slope sum is the total of ca + cc - 2cb over the 24 pairs, 6144 Kg for a loop gain Kg in codes per fine unit. The trim sum is the total over all groups of the two codes at dither 7 less the two at dither 0, 5376 times the trim step in codes. The results are listed below.

| Result | Value |
|---|---|
| NORM[26:16] slope sum | 6144 Kg, 211 at Kg = 0.0344 |
| NORM[15:0] normalized gain | round(1572864 / slope sum), UQ8.8, so that gain x Kg = 1 |
| TRIM | round(trim sum / 84), in 1/64 code, written when normalization ends |
| STATUS[6] | slope sum outside 120 to 690 (Kg outside 0.0195 to 0.112), or a step of L +/- 4 that would pass code 0 or 64 |

Both divisions are done one quotient bit a cycle after the last pair. When STATUS[6] is set the gain and TRIM are left unchanged. A step cut short at a rail would read a wrong gain without leaving the window, which is why it sets STATUS[6] as well.

### 6.4 Lock supervision and failures

While locked, an integral that leaves 4 to 60 hands the band over without a loss of lock. The filter is preset to the integral less one band step (or plus one band step) in the same cycle as the coarse code moves, and saturation is blanked for 256 cycles. A loss of lock by a saturated code restarts the divider in the same band with the filter preset to the integral. A loss of lock with the integral at 0 or 64 steps the band away from that rail instead, with the filter preset as in a hand-over, a divider restart and the same blanking. In acquisition, 16 saturated samples also restart the divider, so that a frequency error beyond the TDC range drives the integral to a rail, and an integral held at a rail for 256 cycles steps the band in the same way.

In first lock and re-centring, a code of 0 straight after a code of 32, or 32 straight after 0, shows that the feedback phase has slipped past half a reference period. The divider then restarts with the integral kept, so that a frequency error beyond the loop's pull-in drives the integral to the rail that it calls for. The comparison starts with the third sample after the loop closes, because the conversion at the release edge has no feedback edge. A read without lock is never taken as a locked code. With the integral at 0 or 64 it counts as a rail, and first lock then steps the band as it does for a code outside 8 to 56. With the integral anywhere else calibration fails.

The flags are listed below. Each ends calibration in step 12, where the loop stays closed at the GAIN register's gain and lock is never reported.

| STATUS bit | Set when |
|---|---|
| 4, target outside every band | The band search ends beyond an end band by more than its reach, or first lock holds the integral at a rail in an end band |
| 5, gap between the final bands | First lock ends with the integral at one rail, and re-centring ends with it at the opposite rail |
| 6, normalization window | Section 6.3, a first-lock or re-centring read without lock and with the integral off the rails, or a return to the first band that does not lock |

### 6.5 Control from a testbench

Calibration starts by itself after reset release. Writing 1 to SEQ[0] restarts it from the band search while the bias and the DCO stay on. Calibration is complete when SEQ[3:0] reads 8 (lock, STATUS[0] and STATUS[7] set) or 12 (failed, with the cause in STATUS[6:4]). The band is then read in SEQ[14:8], the measured loop gain and the gain in NORM and the trim step in TRIM.

## 7. Reset parameters

The reset values are parameters of esk_ctrl, listed below. A loop testbench can clear seq_en and set loop_en and dither_en in CTRL_RESET so that the presets hold from reset release.

| Parameter | Product value | Register |
|---|---|---|
| CTRL_RESET | 7'b1000100 (sequencer mode, div_hold) | CTRL |
| BAND_RESET | 64 | BAND |
| FINE_RESET | 32 | FINE, and the fine code and integrator in reset |
| TAIL_RESET | 10 | TAIL |
| GAIN_RESET | 16'h0AA4 (10.64) | GAIN |
| TRIM_RESET | 6'd8 (1/8 code) | TRIM |
