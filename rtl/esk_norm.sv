// ----------------------------------------------------------------------
// esk_norm.sv    Loop gain and trim step measurement
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_norm (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [6:0]  integral,
    input  logic [5:0]  sample_code,
    output logic        done,
    output logic        loop_en,
    output logic [6:0]  preset,
    output logic        dither_hold,
    output logic [2:0]  dither_value,
    output logic [10:0] slope_sum,
    output logic [15:0] gain,
    output logic [5:0]  trim,
    output logic        outside_window
);

    // ------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------
    // Cycle 0 opens the loop with the fine code 4 units above the locked
    // code L, cycle 32 moves it 4 below, cycle 64 presets L and cycle 65
    // closes the loop until the next pair. The conversion of edge k0 + i + 1
    // reaches sample_code for the read at cycle i + 2.
    localparam int PAIRS      = 24;
    localparam int STEP       = 4;
    localparam int HALF       = 32;
    localparam int CLOSED     = 32;
    localparam int PAIR_CYCLE = 2 * HALF + 1 + CLOSED;
    localparam int LATENCY    = 2;

    // ------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------
    // One pair moves the code by 32 x 8 x Kg, so the 24 pairs give
    // slope_sum = 6144 Kg codes and GAIN = 256/Kg = 1572864/slope_sum.
    // Each dither group (0, 7, 7, 0) gives 14 trim steps t, the 384 groups
    // 5376 t, and TRIM = 64 t = trim_sum/84. The window holds loop gains
    // of 0.0195 to 0.112 codes a unit (slope_sum 120 to 690).
    localparam logic [21:0] GAIN_DIVIDEND = 22'd1572864;
    localparam logic [10:0] TRIM_DIVISOR  = 11'd84;
    localparam logic [2:0]  TRIM_CODE     = 3'd7;

    localparam logic signed [12:0] SLOPE_LOW  = 13'sd120;
    localparam logic signed [12:0] SLOPE_HIGH = 13'sd690;

    typedef enum logic [2:0] {
        IDLE,
        PAIR,
        GAIN_DIVIDE,
        TRIM_DIVIDE,
        FINISH
    } norm_state_t;

    norm_state_t        state;
    logic [4:0]         pair;
    logic [6:0]         cycle;
    logic [6:0]         locked_code;
    logic               clamped;
    logic [5:0]         code_a, code_b;
    logic signed [12:0] slope_total;
    logic signed [15:0] trim_total;
    logic [6:0]         next_cycle;

    // Divider
    logic               divide_start, divide_done;
    logic [21:0]        dividend;
    logic [10:0]        divisor;
    logic [15:0]        quotient;

    assign next_cycle = cycle == 7'(PAIR_CYCLE - 1) ? 7'd0 : cycle + 7'd1;

    // Start phase
    // A noiseless plant would repeat the same trajectory in every pair, so
    // the codes would sample the same fractions of a step each time and bias
    // both results. The last 0 to 7 cycles before each pair therefore hold
    // the fine code 4 below L with the loop open, which starts the pairs
    // at different phases.
    logic [2:0] shift;
    logic [6:0] shift_start;

    assign shift       = 3'(pair + 5'd1);
    assign shift_start = 7'(PAIR_CYCLE) - 7'(shift);

    // Trim pattern of conversion k0 + i + 1, set at cycle i
    function automatic logic high_code(input logic [6:0] i);
        high_code = i < 7'(2 * HALF) && (i[1] ^ i[0]);
    endfunction

    function automatic logic [10:0] clamp_slope(input logic signed [12:0] total);
        clamp_slope = total < 0 ? 11'd0 : total > 13'sd2047 ? 11'd2047 : 11'(total);
    endfunction

    function automatic logic clamps(input logic [6:0] base, input logic up);
        clamps = up ? base > 7'(64 - STEP) : base < 7'(STEP);
    endfunction
    function automatic logic [6:0] offset_code(input logic [6:0] base, input logic up);
        if (up)
            offset_code = base > 7'(64 - STEP) ? 7'd64 : base + 7'(STEP);
        else
            offset_code = base < 7'(STEP) ? 7'd0 : base - 7'(STEP);
    endfunction

    // ------------------------------------------------------------------
    // Pairs
    // ------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            pair         <= '0;
            cycle        <= '0;
            locked_code  <= 7'd32;
            clamped      <= 1'b0;
            code_a       <= '0;
            code_b       <= '0;
            slope_total  <= '0;
            trim_total   <= '0;
            loop_en      <= 1'b1;
            preset       <= 7'd32;
            dither_hold  <= 1'b0;
            dither_value <= '0;
            divide_start <= 1'b0;
            dividend     <= '0;
            divisor      <= 11'd1;
            slope_sum    <= '0;
            gain         <= '0;
            trim         <= '0;
            outside_window <= 1'b0;
            done           <= 1'b0;
        end else if (stop) begin
            state        <= IDLE;
            loop_en      <= 1'b1;
            dither_hold  <= 1'b0;
            done         <= 1'b0;
            divide_start <= 1'b0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;
            case (state)
                IDLE: begin
                    loop_en     <= 1'b1;
                    dither_hold <= 1'b0;
                    if (start) begin
                        state        <= PAIR;
                        pair         <= '0;
                        cycle        <= '0;
                        locked_code  <= integral;
                        clamped      <= clamps(integral, 1'b1);
                        slope_total  <= '0;
                        trim_total   <= '0;
                        loop_en      <= 1'b0;
                        preset       <= offset_code(integral, 1'b1);
                        dither_hold  <= 1'b1;
                        dither_value <= '0;
                    end
                end

                PAIR: begin
                    cycle <= next_cycle;

                    // Fine code and dither for the next cycle
                    loop_en      <= next_cycle > 7'(2 * HALF) && next_cycle < shift_start;
                    dither_hold  <= next_cycle <= 7'(2 * HALF);
                    dither_value <= high_code(next_cycle) ? TRIM_CODE : 3'd0;
                    if (next_cycle == 7'd0) begin
                        preset  <= offset_code(shift == 3'd0 ? integral : locked_code, 1'b1);
                        clamped <= clamped || clamps(shift == 3'd0 ? integral : locked_code, 1'b1);
                    end else if (next_cycle == 7'(HALF)) begin
                        preset  <= offset_code(locked_code, 1'b0);
                        clamped <= clamped || clamps(locked_code, 1'b0);
                    end else if (next_cycle == 7'(2 * HALF))
                        preset <= locked_code;
                    else if (next_cycle == shift_start) begin
                        preset  <= offset_code(integral, 1'b0);
                        clamped <= clamped || clamps(integral, 1'b0);
                    end
                    if (next_cycle == shift_start || (next_cycle == 7'd0 && shift == 3'd0))
                        locked_code <= integral;

                    // Samples
                    if (cycle >= 7'(LATENCY) && cycle < 7'(2 * HALF + LATENCY))
                        trim_total <= high_code(cycle - 7'(LATENCY))
                                    ? trim_total + 16'(sample_code) : trim_total - 16'(sample_code);
                    if (cycle == 7'(LATENCY))
                        code_a <= sample_code;
                    if (cycle == 7'(HALF + LATENCY))
                        code_b <= sample_code;
                    if (cycle == 7'(2 * HALF + LATENCY))
                        slope_total <= slope_total + 13'(code_a) + 13'(sample_code) - 13'({code_b, 1'b0});

                    if (next_cycle == 7'd0) begin
                        if (pair == 5'(PAIRS - 1)) begin
                            state          <= GAIN_DIVIDE;
                            loop_en        <= 1'b1;
                            dither_hold    <= 1'b0;
                            slope_sum      <= clamp_slope(slope_total);
                            // A step cut short at a rail reads a wrong gain, so it is
                            // flagged with the window.
                            outside_window <= slope_total < SLOPE_LOW || slope_total > SLOPE_HIGH || clamped;
                            dividend       <= GAIN_DIVIDEND;
                            divisor        <= slope_total < 13'sd1 ? 11'd1 : clamp_slope(slope_total);
                            divide_start   <= 1'b1;
                        end else
                            pair <= pair + 5'd1;
                    end
                end

                GAIN_DIVIDE: begin
                    if (divide_done) begin
                        gain         <= quotient;
                        dividend     <= trim_total < 0 ? 22'd0 : 22'(trim_total);
                        divisor      <= TRIM_DIVISOR;
                        divide_start <= 1'b1;
                        state        <= TRIM_DIVIDE;
                    end
                end

                TRIM_DIVIDE: begin
                    if (divide_done) begin
                        trim  <= quotient > 16'd63 ? 6'd63 : 6'(quotient);
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------
    // Restoring division of dividend + divisor/2, one quotient bit a cycle,
    // saturated to 16 bits.
    logic [4:0]  divide_bit;
    logic        dividing;
    logic [21:0] remainder_bits;
    logic [10:0] partial;
    logic [20:0] quotient_bits;
    logic [11:0] difference;

    assign difference = {partial[10:0], remainder_bits[21]} - {1'b0, divisor};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            dividing       <= 1'b0;
            divide_done    <= 1'b0;
            divide_bit     <= '0;
            remainder_bits <= '0;
            partial        <= '0;
            quotient_bits  <= '0;
            quotient       <= '0;
        end else begin
            divide_done <= 1'b0;
            if (divide_start) begin
                dividing       <= 1'b1;
                divide_bit     <= 5'd21;
                remainder_bits <= dividend + 22'(divisor >> 1);
                partial        <= '0;
                quotient_bits  <= '0;
            end else if (dividing) begin
                remainder_bits <= remainder_bits << 1;
                if (!difference[11]) begin
                    partial       <= difference[10:0];
                    quotient_bits <= {quotient_bits[19:0], 1'b1};
                end else begin
                    partial       <= {partial[9:0], remainder_bits[21]};
                    quotient_bits <= {quotient_bits[19:0], 1'b0};
                end
                if (divide_bit == 5'd0) begin
                    dividing    <= 1'b0;
                    divide_done <= 1'b1;
                end else
                    divide_bit <= divide_bit - 5'd1;
            end
            if (dividing && divide_bit == 5'd0)
                quotient <= (|quotient_bits[20:15]) ? 16'hFFFF
                          : {quotient_bits[14:0], !difference[11]};
        end
    end

endmodule
