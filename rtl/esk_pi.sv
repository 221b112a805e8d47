// ----------------------------------------------------------------------
// esk_pi.sv    PI filter and sigma-delta to the fine code
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_pi #(
    parameter int FINE_RESET = 32
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        loop_en,
    input  logic [6:0]  preset,
    input  logic [15:0] gain,
    input  logic [2:0]  next_dither,
    input  logic [31:0] filtered,
    output logic [63:0] fine,
    output logic [6:0]  fine_code
);

    // ------------------------------------------------------------------
    // Loop constants
    // ------------------------------------------------------------------
    // ALPHA_P = 0.0994 and ALPHA_I = 0.000618, from model/loop_filter_design.py
    localparam int unsigned ALPHA_P_Q16 = 6514;
    localparam int unsigned ALPHA_I_Q20 = 648;
    localparam int unsigned ALPHA_T_Q20 = 16 * ALPHA_P_Q16 + ALPHA_I_Q20;

    localparam int CODES   = 33;
    localparam int ROWS    = 9;
    localparam int COLUMNS = 4;
    localparam int WIDTH   = 7 + 16 + 8 + 23;

    localparam logic signed [24:0] STATE_TOP = 25'sd64 <<< 16;

    // ------------------------------------------------------------------
    // Gains
    // ------------------------------------------------------------------
    // kt is Kp + Ki in 2^-8 fine units per e3 LSB and ki is Ki in 2^-16
    // fine units per e3 LSB, both rounded to nearest.
    logic [9:0]  kt;
    logic [10:0] ki;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kt <= '0;
            ki <= '0;
        end else begin
            kt <= 10'((34'(gain) * 34'(ALPHA_T_Q20) + (34'd1 << 22)) >> 23);
            ki <= 11'((28'(gain) * 28'(ALPHA_I_Q20) + (28'd1 << 14)) >> 15);
        end
    end

    // Partial products
    // The code is split as c = 4a + b. Row a holds 32a times the gain less
    // the gain times (128 + dither) of the coming conversion, and column b
    // holds 8b times the gain, so row a plus column b is the gain times e3.
    // Rows and columns come from the same kt and ki, so a GAIN write never
    // pairs a new gain with an old offset.
    logic [ROWS-1:0][19:0]    x_row, z_row;
    logic [COLUMNS-1:0][14:0] x_column;
    logic [COLUMNS-1:0][15:0] z_column;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            x_row    <= '0;
            z_row    <= '0;
            x_column <= '0;
            z_column <= '0;
        end else begin
            for (int a = 0; a < ROWS; a++) begin
                x_row[a] <= 20'(kt) * 20'(32 * a) - 20'(kt) * (20'd128 + 20'(next_dither));
                z_row[a] <= 20'(ki) * 20'(32 * a) - 20'(ki) * (20'd128 + 20'(next_dither));
            end
            for (int b = 0; b < COLUMNS; b++) begin
                x_column[b] <= 15'(kt) * 15'(8 * b);
                z_column[b] <= 16'(ki) * 16'(8 * b);
            end
        end
    end

    // ------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------
    // Every code 0..32 gets its next state during the cycle before its
    // capture, so the half cycle from the falling-edge capture to the fine
    // register holds only the select tree. Sums are carry-save, so each
    // candidate has a single carry-propagate adder.
    logic [22:0]                 state;
    logic [7:0]                  residue;
    logic [CODES-1:0][WIDTH-1:0] candidate;

    function automatic logic [39:0] csa20(input logic [19:0] a, input logic [19:0] b,
                                          input logic [19:0] c);
        csa20[39:20] = a ^ b ^ c;
        csa20[19:0]  = ((a & b) | (a & c) | (b & c)) << 1;
    endfunction

    function automatic logic [49:0] csa25(input logic [24:0] a, input logic [24:0] b,
                                          input logic [24:0] c);
        csa25[49:25] = a ^ b ^ c;
        csa25[24:0]  = ((a & b) | (a & c) | (b & c)) << 1;
    endfunction

    // Thermometer in groups of eight, {full groups, part of the next}
    function automatic logic [15:0] groups(input logic [6:0] level);
        for (int g = 0; g < 8; g++)
            groups[8 + g] = level >= 7'(8 * (g + 1));
        for (int k = 0; k < 8; k++)
            groups[k] = 4'(level[2:0]) > 4'(k);
    endfunction

    // Candidate word, {level, groups, residue, state}
    function automatic logic [CODES*WIDTH-1:0] build(
        input logic [22:0]           now_state,
        input logic [7:0]            now_residue,
        input logic [ROWS*20-1:0]    rows_x,
        input logic [ROWS*20-1:0]    rows_z,
        input logic [COLUMNS*15-1:0] columns_x,
        input logic [COLUMNS*16-1:0] columns_z
    );
        logic [39:0]        x_sum;
        logic [49:0]        z_sum;
        logic [24:0]        z_step;
        logic signed [19:0] target;
        logic signed [24:0] integral;
        logic signed [11:0] whole;
        logic [6:0]         level;
        logic [22:0]        held;

        for (int c = 0; c < CODES; c++) begin
            x_sum  = csa20({5'd0, now_state[22:8]}, {12'd0, now_residue}, rows_x[c / COLUMNS * 20 +: 20]);
            z_step = 25'($signed(rows_z[c / COLUMNS * 20 +: 20]));
            if (c % COLUMNS == 0)
                z_sum = {2'd0, now_state, z_step};
            else begin
                x_sum = csa20(x_sum[39:20], x_sum[19:0], 20'(columns_x[c % COLUMNS * 15 +: 15]));
                z_sum = csa25({2'd0, now_state}, z_step, 25'(columns_z[c % COLUMNS * 16 +: 16]));
            end
            target   = $signed(x_sum[39:20] + x_sum[19:0]);
            integral = $signed(z_sum[49:25] + z_sum[24:0]);

            // Sigma-delta quantizer
            whole = target[19:8];
            level = whole < 0 ? 7'd0 : whole > 12'sd64 ? 7'd64 : whole[6:0];

            // Integrator clamp
            held = integral < 0 ? 23'd0 : integral > STATE_TOP ? STATE_TOP[22:0]
                 : integral[22:0];

            build[c * WIDTH +: WIDTH] = {level, groups(level), target[7:0], held};
        end
    endfunction

    assign candidate = build(state, residue, x_row, z_row, x_column, z_column);

    // ------------------------------------------------------------------
    // Select
    // ------------------------------------------------------------------
    // With the loop open every steer bit is low and leaf 0 carries the preset.
    logic [31:0]                 steer;
    logic [CODES-1:0][WIDTH-1:0] leaf;
    logic [WIDTH-1:0]            chosen;

    assign steer           = filtered & {32{loop_en}};
    assign leaf[0]         = loop_en ? candidate[0] : {preset, groups(preset), 8'd0, preset, 16'd0};
    assign leaf[CODES-1:1] = candidate[CODES-1:1];

    esk_select #(
        .WIDTH (WIDTH)
    ) select (
        .steer     (steer),
        .candidate (leaf),
        .chosen    (chosen)
    );

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------
    logic [6:0]  next_level;
    logic [7:0]  next_full, next_part, next_residue;
    logic [22:0] next_state;

    assign {next_level, next_full, next_part, next_residue, next_state} = chosen;

    // Thermometer out
    function automatic logic [63:0] expand(input logic [7:0] full, input logic [7:0] part);
        for (int j = 0; j < 8; j++)
            expand[j] = full[0] | part[j];
        for (int j = 8; j < 64; j++)
            expand[j] = full[j / 8] | (full[j / 8 - 1] & part[j % 8]);
    endfunction

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= 23'(FINE_RESET) << 16;
            residue   <= '0;
            fine_code <= 7'(FINE_RESET);
            for (int j = 0; j < 64; j++)
                fine[j] <= j < FINE_RESET;
        end else begin
            state     <= next_state;
            residue   <= next_residue;
            fine_code <= next_level;
            fine      <= expand(next_full, next_part);
        end
    end

endmodule
