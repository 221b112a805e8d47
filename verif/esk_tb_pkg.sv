// ----------------------------------------------------------------------
// esk_tb_pkg.sv    Reference model shared by the logic testbenches
// ----------------------------------------------------------------------
`timescale 1ns/1ps

package esk_tb_pkg;

    // ------------------------------------------------------------------
    // Loop constants
    // ------------------------------------------------------------------
    localparam int ALPHA_P_Q16 = 6514;
    localparam int ALPHA_I_Q20 = 648;
    localparam int STATE_TOP   = 64 << 19;
    localparam int TRIM_RESET  = 8;

    // ------------------------------------------------------------------
    // TDC word
    // ------------------------------------------------------------------
    function automatic logic [31:0] thermometer(input int code);
        thermometer = '0;
        for (int k = 0; k < 32; k++)
            thermometer[k] = k < code;
    endfunction

    // Majority of three, then a binary search over the filtered word
    function automatic logic [31:0] majority(input logic [31:0] word);
        logic [33:0] padded;
        padded = {1'b0, word, 1'b1};
        for (int k = 0; k < 32; k++)
            majority[k] = (padded[k] + padded[k + 1] + padded[k + 2]) >= 2;
    endfunction

    function automatic int decode(input logic [31:0] word);
        logic [31:0] filtered;
        int          low, high, middle;
        filtered = majority(word);
        low  = 0;
        high = 31;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (filtered[middle - 1])
                low = middle;
            else
                high = middle - 1;
        end
        return (low == 31 && filtered[31]) ? 32 : low;
    endfunction

    // ------------------------------------------------------------------
    // Dither
    // ------------------------------------------------------------------
    function automatic logic [14:0] lfsr_step(input logic [14:0] lfsr);
        return {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    endfunction

    function automatic int dither_bits(input logic [14:0] lfsr);
        return int'({lfsr[14], lfsr[9], lfsr[4]});
    endfunction

    // Conversion n of a block of eight takes the LFSR's bits at the block's
    // first cycle XOR n bit-reversed
    function automatic int dither_code(input int n, input logic [14:0] block_lfsr);
        logic [2:0] count;
        count = 3'(n);
        return dither_bits(block_lfsr) ^ int'({count[0], count[1], count[2]});
    endfunction

    // ------------------------------------------------------------------
    // Filter
    // ------------------------------------------------------------------
    // Straight arithmetic of the filter: u = kt*e + I, with e in 1/64 step,
    // the sum in 2^-11 fine units and the integrator held as the fine target
    // P + I in 2^-19 units.
    function automatic int gain_kt(input int gain);
        longint product;
        product = longint'(gain) * longint'(16 * ALPHA_P_Q16 + ALPHA_I_Q20) + (64'd1 << 22);
        return int'(product >>> 23);
    endfunction

    function automatic int gain_ki(input int gain);
        longint product;
        product = longint'(gain) * longint'(ALPHA_I_Q20) + (64'd1 << 14);
        return int'(product >>> 15);
    endfunction

    typedef struct packed {
        int state;
        int residue;
        int level;
    } filter_t;

    function automatic filter_t filter_preset(input int preset);
        filter_t f;
        f.state   = preset << 19;
        f.residue = 0;
        f.level   = preset;
        return f;
    endfunction

    function automatic int phase_error(input int code, input int dither, input int trim);
        return 64 * (code - 16) - dither * trim;
    endfunction

    function automatic filter_t filter_step(input filter_t f, input int code, input int dither,
                                            input int trim, input int gain);
        filter_t next;
        int      error, target, integral;
        error    = phase_error(code, dither, trim);
        target   = (f.state >>> 8) + f.residue + gain_kt(gain) * error;
        integral = f.state + gain_ki(gain) * error;
        next.level   = target < 0 ? 0 : (target >>> 11) > 64 ? 64 : target >>> 11;
        next.residue = target & 2047;
        next.state   = integral < 0 ? 0 : integral > STATE_TOP ? STATE_TOP : integral;
        return next;
    endfunction

    function automatic int ones(input logic [63:0] word);
        ones = 0;
        for (int k = 0; k < 64; k++)
            ones += int'(word[k]);
    endfunction

endpackage
