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
    input  logic [5:0]  trim,
    input  logic [2:0]  next_dither,
    input  logic [3:0][31:0] filtered,
    output logic [5:0]  row_trim,
    output logic [63:0] fine,
    output logic [6:0]  fine_code,
    output logic [6:0]  integral_units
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
    localparam int WIDTH   = 7 + 16 + 11 + 26;
    localparam int COPIES  = 4;
    localparam int SLICE   = WIDTH / COPIES;

    localparam logic signed [26:0] STATE_TOP = 27'sd64 <<< 19;

    // ------------------------------------------------------------------
    // Gains
    // ------------------------------------------------------------------
    // kt is Kp + Ki in 2^-11 fine units and ki is Ki in 2^-19 fine units,
    // both per error LSB of 1/64 step and rounded to nearest. The trim
    // products come a cycle after kt and ki, so the rows take delayed copies
    // and TRIM follows the same two stages.
    logic [9:0]  kt, row_kt;
    logic [10:0] ki, row_ki;
    logic [5:0]  gain_trim;
    logic [15:0] kt_trim;
    logic [16:0] ki_trim;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kt        <= '0;
            ki        <= '0;
            gain_trim <= '0;
            row_kt    <= '0;
            row_ki    <= '0;
            row_trim  <= '0;
            kt_trim   <= '0;
            ki_trim   <= '0;
        end else begin
            kt        <= 10'((34'(gain) * 34'(ALPHA_T_Q20) + (34'd1 << 22)) >> 23);
            ki        <= 11'((28'(gain) * 28'(ALPHA_I_Q20) + (28'd1 << 14)) >> 15);
            gain_trim <= trim;
            row_kt    <= kt;
            row_ki    <= ki;
            row_trim  <= gain_trim;
            kt_trim   <= 16'(kt) * 16'(gain_trim);
            ki_trim   <= 17'(ki) * 17'(gain_trim);
        end
    end

    // Partial products
    // The code is split as c = 4a + b. Row a holds 256a times the gain less
    // the gain times (1024 + dither * TRIM) of the coming conversion, and
    // column b holds 64b times the gain, so row a plus column b is the gain
    // times the error.
    logic [22:0]              x_offset;
    logic [23:0]              z_offset;
    logic [ROWS-1:0][22:0]    x_row;
    logic [ROWS-1:0][23:0]    z_row;
    logic [COLUMNS-1:0][17:0] x_column;
    logic [COLUMNS-1:0][18:0] z_column;

    assign x_offset = (23'(row_kt) << 10) + 23'(next_dither) * 23'(kt_trim);
    assign z_offset = (24'(row_ki) << 10) + 24'(next_dither) * 24'(ki_trim);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            x_row    <= '0;
            z_row    <= '0;
            x_column <= '0;
            z_column <= '0;
        end else begin
            for (int a = 0; a < ROWS; a++) begin
                x_row[a] <= 23'(row_kt) * 23'(256 * a) - x_offset;
                z_row[a] <= 24'(row_ki) * 24'(256 * a) - z_offset;
            end
            for (int b = 0; b < COLUMNS; b++) begin
                x_column[b] <= 18'(row_kt) * 18'(64 * b);
                z_column[b] <= 19'(row_ki) * 19'(64 * b);
            end
        end
    end

    // ------------------------------------------------------------------
    // Candidates
    // ------------------------------------------------------------------
    // Every code 0..32 gets its next state during the cycle before its
    // capture, so the half cycle from the falling-edge capture to the fine
    // register holds only the select tree. Sums are carry-save, so each
    // candidate has a single carry-propagate adder. State and residue are
    // held in four copies, one for each column of codes, to keep their
    // fanout low.
    logic [COPIES-1:0][25:0]     state_copy;
    logic [COPIES-1:0][10:0]     residue_copy;
    logic [CODES-1:0][WIDTH-1:0] candidate;

    function automatic logic [53:0] csa27(input logic [26:0] a, input logic [26:0] b,
                                          input logic [26:0] c);
        csa27[53:27] = a ^ b ^ c;
        csa27[26:0]  = ((a & b) | (a & c) | (b & c)) << 1;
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
        input logic [COPIES*26-1:0]  states,
        input logic [COPIES*11-1:0]  residues,
        input logic [ROWS*23-1:0]    rows_x,
        input logic [ROWS*24-1:0]    rows_z,
        input logic [COLUMNS*18-1:0] columns_x,
        input logic [COLUMNS*19-1:0] columns_z
    );
        logic [25:0]        now_state;
        logic [10:0]        now_residue;
        logic [53:0]        x_sum, z_sum;
        logic [26:0]        x_step, z_step;
        logic [22:0]        target;
        logic [26:0]        integral;
        logic [6:0]         level;
        logic [25:0]        held;

        for (int c = 0; c < CODES; c++) begin
            now_state   = states[c % COPIES * 26 +: 26];
            now_residue = residues[c % COPIES * 11 +: 11];
            x_step      = 27'($signed(rows_x[c / COLUMNS * 23 +: 23]));
            z_step      = 27'($signed(rows_z[c / COLUMNS * 24 +: 24]));
            x_sum = csa27({9'd0, now_state[25:8]}, {16'd0, now_residue}, x_step);
            if (c % COLUMNS == 0)
                z_sum = {1'b0, now_state, z_step};
            else begin
                x_sum = csa27(x_sum[53:27], x_sum[26:0], 27'(columns_x[c % COLUMNS * 18 +: 18]));
                z_sum = csa27({1'b0, now_state}, z_step, 27'(columns_z[c % COLUMNS * 19 +: 19]));
            end
            target   = 23'(x_sum[53:27] + x_sum[26:0]);
            integral = z_sum[53:27] + z_sum[26:0];

            // Sigma-delta quantizer, level = target >> 11 clamped to 0..64
            if (target[22])
                level = 7'd0;
            else if (|target[21:18] || (target[17] && |target[16:11]))
                level = 7'd64;
            else
                level = target[17:11];

            // Integrator clamp to 0..64 << 19
            if (integral[26])
                held = 26'd0;
            else if (integral[25] && |integral[24:0])
                held = STATE_TOP[25:0];
            else
                held = integral[25:0];

            build[c * WIDTH +: WIDTH] = {level, groups(level), target[10:0], held};
        end
    endfunction

    assign candidate = build(state_copy, residue_copy, x_row, z_row, x_column, z_column);

    // ------------------------------------------------------------------
    // Select
    // ------------------------------------------------------------------
    // Each quarter of the candidate word has its own copy of the filtered
    // word, so a steer bit drives 15 muxes. With the loop open every steer
    // bit is low and leaf 0 carries the preset.
    logic [CODES-1:0][WIDTH-1:0] leaf;
    logic [WIDTH-1:0]            chosen;

    assign leaf[0]         = loop_en ? candidate[0] : {preset, groups(preset), 11'd0, preset, 19'd0};
    assign leaf[CODES-1:1] = candidate[CODES-1:1];

    function automatic logic [CODES*SLICE-1:0] quarter(input logic [CODES*WIDTH-1:0] words,
                                                      input int which);
        for (int c = 0; c < CODES; c++)
            quarter[c * SLICE +: SLICE] = words[c * WIDTH + which * SLICE +: SLICE];
    endfunction

    for (genvar q = 0; q < COPIES; q++) begin : slice
        logic [31:0]            steer;
        logic [CODES*SLICE-1:0] part;

        assign steer = filtered[q] & {32{loop_en}};
        assign part  = quarter(leaf, q);

        esk_select #(
            .WIDTH (SLICE)
        ) select (
            .steer     (steer),
            .candidate (part),
            .chosen    (chosen[q * SLICE +: SLICE])
        );
    end

    // Integral rounded to a whole fine unit, at most 64
    assign integral_units = 7'((state_copy[0] + 26'(1 << 18)) >> 19);

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------
    logic [6:0]  next_level;
    logic [7:0]  next_full, next_part;
    logic [10:0] next_residue;
    logic [25:0] next_state;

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
            fine_code <= 7'(FINE_RESET);
            for (int j = 0; j < 64; j++)
                fine[j] <= j < FINE_RESET;
        end else begin
            fine_code <= next_level;
            fine      <= expand(next_full, next_part);
        end
    end

    // State copies
    // keep stops synthesis from merging the copies back into one register.
    for (genvar k = 0; k < COPIES; k++) begin : copy
        (* keep *)
        always_ff @(posedge ref_clk or negedge rst_n) begin
            if (!rst_n) begin
                state_copy[k]   <= 26'(FINE_RESET) << 19;
                residue_copy[k] <= '0;
            end else begin
                state_copy[k]   <= next_state;
                residue_copy[k] <= next_residue;
            end
        end
    end

endmodule
