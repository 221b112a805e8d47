// ----------------------------------------------------------------------
// esk_band_search.sv    Coarse band search over the feedback count
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_band_search (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [13:0] count,
    output logic        done,
    output logic        div_hold,
    output logic [6:0]  coarse,
    output logic [6:0]  band,
    output logic        outside,
    output logic [6:0]  step_units
);

    // ------------------------------------------------------------------
    // Windows and constants
    // ------------------------------------------------------------------
    localparam int SHORT_WINDOW = 1024;
    localparam int LONG_WINDOW  = 4096;
    localparam int HOLD_CYCLES  = 16;
    localparam int NEAR_COUNTS  = 2;

    // Counts are kept as V, in half counts of the long window with the
    // truncation bias of half a count added back: 2C + 1 for a long window,
    // 8C + 4 for a short one. The target is 2 x 4096 half counts.
    localparam logic [16:0] TARGET = 17'd8192;

    // One half count of the long window is 390.6 kHz at the DCO, and the
    // design fine step is 110 kHz, so a band step in fine units is
    // dV x 227/64. The default is the design's 4.7 MHz step.
    localparam logic [9:0] UNITS_PER_HALF_COUNT = 10'd227;
    localparam logic [6:0] DEFAULT_STEP         = 7'd43;

    // A target more than 10 half counts (35 design fine units) beyond the
    // centre of an end band lies outside every band.
    localparam logic [16:0] REACH = 17'd10;

    typedef enum logic [1:0] {
        IDLE,
        HOLD,
        COUNT,
        DECIDE
    } search_state_t;

    search_state_t state;
    logic [12:0]   timer;
    logic [13:0]   start_count, measured;
    logic          long_window, zero_trial;
    logic [2:0]    position;
    logic [6:0]    code, trial;
    logic [16:0]   kept_value, rejected_value, value;
    logic          kept_valid;
    logic          near, above;

    assign coarse = trial;

    // ------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------
    assign value = long_window ? {2'b00, measured, 1'b1} : {measured, 3'b100};
    assign near  = !long_window
                && measured >= 14'(SHORT_WINDOW - NEAR_COUNTS)
                && measured <= 14'(SHORT_WINDOW + NEAR_COUNTS);
    assign above = value > TARGET;

    function automatic logic [6:0] units(input logic [16:0] higher, input logic [16:0] lower);
        logic [26:0] scaled;
        scaled = 27'(higher - lower) * 27'(UNITS_PER_HALF_COUNT) + 27'd32;
        if (higher <= lower)
            units = DEFAULT_STEP;
        else
            units = (scaled >> 6) > 27'd64 ? 7'd64 : 7'(scaled >> 6);
    endfunction

    // ------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------
    // Higher codes give lower frequencies. A bit is kept while the band
    // still runs at or above the target, so the search ends on the last
    // band above the target, and the last rejected trial is the band below
    // it. Code 0 is never a trial, so it is measured on its own when every
    // bit was rejected.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            start_count    <= '0;
            measured       <= '0;
            long_window    <= 1'b0;
            zero_trial     <= 1'b0;
            position       <= '0;
            code           <= '0;
            trial          <= 7'd64;
            kept_value     <= '0;
            rejected_value <= '0;
            kept_valid     <= 1'b0;
            div_hold       <= 1'b1;
            done           <= 1'b0;
            band           <= 7'd64;
            outside        <= 1'b0;
            step_units     <= DEFAULT_STEP;
        end else if (stop) begin
            state    <= IDLE;
            div_hold <= 1'b1;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state       <= HOLD;
                        timer       <= '0;
                        long_window <= 1'b0;
                        zero_trial  <= 1'b0;
                        position    <= 3'd6;
                        code        <= '0;
                        trial       <= 7'd64;
                        kept_valid  <= 1'b0;
                        div_hold    <= 1'b1;
                        outside     <= 1'b0;
                    end
                end

                HOLD: begin
                    timer <= timer + 13'd1;
                    if (timer == 13'(HOLD_CYCLES - 1)) begin
                        start_count <= count;
                        div_hold    <= 1'b0;
                        timer       <= '0;
                        state       <= COUNT;
                    end
                end

                // The count of edge R + N reaches the sync output two edges
                // later, so with the hold released on edge R it is read when
                // the timer shows N + 1.
                COUNT: begin
                    timer <= timer + 13'd1;
                    if (timer == (long_window ? 13'(LONG_WINDOW + 1) : 13'(SHORT_WINDOW + 1))) begin
                        measured <= count - start_count;
                        div_hold <= 1'b1;
                        state    <= DECIDE;
                    end
                end

                DECIDE: begin
                    timer <= '0;
                    state <= HOLD;
                    if (near)
                        long_window <= 1'b1;
                    else begin
                        long_window <= 1'b0;
                        if (zero_trial) begin
                            if (above) begin
                                kept_value <= value;
                                band       <= rejected_value + value > 2 * TARGET ? 7'd1 : 7'd0;
                                step_units <= units(value, rejected_value);
                            end else begin
                                band       <= 7'd0;
                                outside    <= TARGET - value > REACH;
                                step_units <= DEFAULT_STEP;
                            end
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            if (above) begin
                                code       <= trial;
                                kept_value <= value;
                                kept_valid <= 1'b1;
                            end else
                                rejected_value <= value;

                            if (position != 3'd0) begin
                                position <= position - 3'd1;
                                trial    <= (above ? trial : code) | (7'd1 << (position - 3'd1));
                            end else if (above && trial == 7'd127) begin
                                band       <= 7'd127;
                                outside    <= value - TARGET > REACH;
                                step_units <= DEFAULT_STEP;
                                state      <= IDLE;
                                done       <= 1'b1;
                            end else if (!above && !kept_valid) begin
                                zero_trial <= 1'b1;
                                trial      <= 7'd0;
                            end else begin
                                // Final choice by the sum of both counts
                                if (above) begin
                                    band       <= rejected_value + value > 2 * TARGET ? trial + 7'd1 : trial;
                                    step_units <= units(value, rejected_value);
                                end else begin
                                    band       <= kept_value + value > 2 * TARGET ? code + 7'd1 : code;
                                    step_units <= units(kept_value, value);
                                end
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
