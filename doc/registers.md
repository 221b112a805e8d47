# Loop logic and registers

## 1. Design

The loop logic (esk_ctrl) runs in the ref_clk domain at 100 MHz. It decodes the TDC word, subtracts the dither trim, filters the phase error with a proportional-integral filter and turns the result into the 64-unit fine code with a first-order sigma-delta modulator. Registers on an APB3 port hold the presets, the gain and the status. This release has no start-up sequencer, band search, loop-gain normalization or monitor, so the registers drive the analog pins directly and the presets are set by hand or by the reset parameters.

The pins of esk_ctrl are listed below.

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, 100 MHz |
| rst_n | in | 1 | Reset, asserted asynchronously, released on the second rising edge of ref_clk |
| tdc_q | in | 32 | TDC thermometer word |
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

Every transfer completes in its access phase. Read data and the error response are registered in the setup phase. pslverr is asserted for an address outside the map, an address that is not a multiple of 4 and a write to FINE_CODE, and such a write changes nothing. Bits that are not listed read as 0.

The registers and their reset values in the product are listed below.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0x04 | [0] bias_en, [1] dco_en, [2] div_hold, [3] loop_en, [4] dither_en, [5] mon_en |
| 0x04 | BAND | RW | 64 | [6:0] coarse band |
| 0x08 | FINE | RW | 32 | [6:0] fine preset, 0 to 64 (a larger value is stored as 64) |
| 0x0C | TAIL | RW | 10 | [3:0] tail code |
| 0x10 | GAIN | RW | 0x0AA4 | [15:0] fine units per TDC code, UQ8.8 |
| 0x14 | STATUS | R, W1C | 0 | [0] lock, [1] lock lost (sticky, cleared by writing 1), [2] code at 0 or 32 now, [3] fine code at 0 or 64 now |
| 0x18 | FINE_CODE | R | 0x20 | [6:0] integer fine code, [23:8] phase error e (signed, 1/64 code) |
| 0x1C | DUTY | RW | 0 | [6:0] duty_code, [7] duty_int, [8] duty_chop, [9] duty_cmp (read only) |
| 0x20 | TRIM | RW | 8 | [5:0] trim subtracted per dither code, 1/64 code (8 is 1/8 code) |

CTRL, BAND, TAIL and DUTY drive their pins straight from flops clocked on the rising edge of ref_clk. The release of div_hold therefore always falls on a reference edge.

## 3. Loop operation

With loop_en low the fine code follows FINE, registered on the next rising edge. Setting loop_en closes the loop, and the filter starts from the FINE preset with the integral and the sigma-delta residue at zero. FINE is read only while the loop is open. A GAIN or TRIM write takes effect on the third rising edge after it, with the proportional and integral gains and the trim changing in the same cycle.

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

Lock is asserted after 128 consecutive samples with |e| of 64 or less. While locked, 16 consecutive samples with the code at 0 or 32, or 256 consecutive cycles with the fine code at 0 or 64, clear lock and set STATUS[1]. Clearing loop_en clears lock and restarts the count.

## 6. Reset parameters

The reset values are parameters of esk_ctrl, listed below. A loop testbench can set loop_en and dither_en in CTRL_RESET so that the presets hold from reset release.

| Parameter | Product value | Register |
|---|---|---|
| CTRL_RESET | 6'b000100 (div_hold only) | CTRL |
| BAND_RESET | 64 | BAND |
| FINE_RESET | 32 | FINE, and the fine code and integrator in reset |
| TAIL_RESET | 10 | TAIL |
| GAIN_RESET | 16'h0AA4 (10.64) | GAIN |
| TRIM_RESET | 6'd8 (1/8 code) | TRIM |
