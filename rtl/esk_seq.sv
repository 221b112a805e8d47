// ----------------------------------------------------------------------
// esk_seq.sv    Start-up sequencer and lock supervision
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_seq (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [13:0] count,
    input  logic [6:0]  integral,
    input  logic [5:0]  sample_code,
    input  logic        lock_detect,
    input  logic        lost,
    input  logic [15:0] gain_default,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_hold,
    output logic [6:0]  coarse,
    output logic        loop_en,
    output logic [6:0]  preset,
    output logic [15:0] gain,
    output logic        dither_hold,
    output logic [2:0]  dither_value,
    output logic        lock_arm,
    output logic        lock_blank,
    output logic        locked,
    output logic        flag_outside,
    output logic        flag_gap,
    output logic        flag_norm,
    output logic        calibrated,
    output logic [3:0]  step,
    output logic [6:0]  step_units,
    output logic [10:0] slope_sum,
    output logic [15:0] norm_gain,
    output logic        trim_load,
    output logic [5:0]  trim_value
);

    // ------------------------------------------------------------------
    // Budgets in reference cycles
    // ------------------------------------------------------------------
    localparam int BIAS_WAIT    = 500;
    localparam int DCO_WAIT     = 1000;
    localparam int HOLD_CYCLES  = 8;
    localparam int LOCK_TIMEOUT = 2000;
    localparam int SETTLE_MIN   = 1000;
    localparam int BLANK_CYCLES = 256;
    localparam int RAIL_CYCLES  = 256;
    localparam int SAT_CYCLES   = 16;
    localparam int SLIP_GUARD   = 2;

    // Fine code windows
    localparam logic [6:0] CENTRE_LOW   = 7'd8;
    localparam logic [6:0] CENTRE_HIGH  = 7'd56;
    localparam logic [6:0] HANDOVER_LOW = 7'd4;
    localparam logic [6:0] HANDOVER_TOP = 7'd60;
    localparam logic [6:0] FINE_MIDDLE  = 7'd32;
    localparam logic [6:0] FINE_TOP     = 7'd64;

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        BIAS     = 4'd1,
        DCO      = 4'd2,
        SEARCH   = 4'd3,
        FIRST    = 4'd4,
        HOP      = 4'd5,
        NORM     = 4'd6,
        ACQUIRE  = 4'd7,
        LOCKED   = 4'd8,
        RESTART  = 4'd9,
        STEP     = 4'd10,
        HANDOVER = 4'd11,
        FAIL     = 4'd12
    } seq_state_t;

    typedef enum logic [1:0] {
        HOLDING,
        RELEASED,
        CLOSED
    } relock_t;

    seq_state_t  state;
    relock_t     phase;
    logic [10:0] timer, wait_timer;
    logic [8:0]  blank_timer;
    logic [7:0]  rail_timer;
    logic [3:0]  sat_timer;
    logic        saturated, was_low, was_high, wrapped;
    logic        enabled;
    logic        own_hold, own_loop, normalized, returned;
    logic [6:0]  own_coarse, own_preset, first_code, first_band;
    logic        step_up, stop;

    // Band search and normalization
    logic        search_start, search_done, search_hold, search_outside;
    logic [6:0]  search_coarse, search_band, search_step;
    logic        norm_start, norm_done, norm_loop, norm_dither, norm_outside;
    logic [6:0]  norm_preset;
    logic [2:0]  norm_value;
    logic [5:0]  norm_trim;

    esk_band_search search (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (search_start),
        .stop       (stop),
        .count      (count),
        .done       (search_done),
        .div_hold   (search_hold),
        .coarse     (search_coarse),
        .band       (search_band),
        .outside    (search_outside),
        .step_units (search_step)
    );

    esk_norm norm (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .start          (norm_start),
        .stop           (stop),
        .integral       (integral),
        .sample_code    (sample_code),
        .done           (norm_done),
        .loop_en        (norm_loop),
        .preset         (norm_preset),
        .dither_hold    (norm_dither),
        .dither_value   (norm_value),
        .slope_sum      (slope_sum),
        .gain           (norm_gain),
        .trim           (norm_trim),
        .outside_window (norm_outside)
    );

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    // search_hold stays high whenever the search is not counting and
    // own_hold stays high through the search, so div_hold follows one flop
    // at a time and cannot pulse low when control passes between them.
    assign div_hold     = own_hold & search_hold;
    assign coarse       = state == SEARCH ? search_coarse : own_coarse;
    assign loop_en      = state == NORM ? norm_loop : own_loop;
    assign preset       = state == NORM ? norm_preset : own_preset;
    assign dither_hold  = state == NORM && norm_dither;
    assign dither_value = norm_value;
    assign gain         = normalized ? norm_gain : gain_default;
    assign locked       = state == LOCKED || state == HANDOVER;
    assign lock_blank   = blank_timer != '0;
    assign step         = state;
    assign trim_value   = norm_trim;
    assign stop         = !enable || restart;
    assign saturated    = (sample_code == 6'd0 || sample_code == 6'd32) && !lock_blank;

    // A saturated code straight after one of the other sign means that the
    // feedback phase has slipped past half a period.
    assign wrapped = (sample_code == 6'd0 && was_high) || (sample_code == 6'd32 && was_low);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            was_low  <= 1'b0;
            was_high <= 1'b0;
        end else begin
            was_low  <= sample_code == 6'd0;
            was_high <= sample_code == 6'd32;
        end
    end

    // Fine code windows and band steps
    function automatic logic [6:0] distance(input logic [6:0] code);
        distance = code > FINE_MIDDLE ? code - FINE_MIDDLE : FINE_MIDDLE - code;
    endfunction

    function automatic logic [6:0] shifted(input logic [6:0] code, input logic up,
                                           input logic [6:0] units);
        if (up)
            shifted = code > units ? code - units : 7'd0;
        else
            shifted = 8'(code) + 8'(units) > 8'(FINE_TOP) ? FINE_TOP : code + units;
    endfunction

    function automatic logic at_rail(input logic [6:0] code);
        at_rail = code == 7'd0 || code == FINE_TOP;
    endfunction

    function automatic logic can_step(input logic [6:0] band, input logic up);
        can_step = up ? band != 7'd127 : band != 7'd0;
    endfunction

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= HOLDING;
            timer        <= '0;
            wait_timer   <= '0;
            blank_timer  <= '0;
            rail_timer   <= '0;
            sat_timer    <= '0;
            enabled      <= 1'b0;
            bias_en      <= 1'b0;
            dco_en       <= 1'b0;
            own_hold     <= 1'b1;
            own_loop     <= 1'b0;
            own_coarse   <= 7'd64;
            own_preset   <= FINE_MIDDLE;
            normalized   <= 1'b0;
            returned     <= 1'b0;
            first_code   <= FINE_MIDDLE;
            first_band   <= 7'd64;
            step_up      <= 1'b0;
            step_units   <= 7'd43;
            lock_arm     <= 1'b0;
            flag_outside <= 1'b0;
            flag_gap     <= 1'b0;
            flag_norm    <= 1'b0;
            calibrated   <= 1'b0;
            search_start <= 1'b0;
            norm_start   <= 1'b0;
            trim_load    <= 1'b0;
        end else begin
            enabled      <= enable;
            search_start <= 1'b0;
            norm_start   <= 1'b0;
            trim_load    <= 1'b0;
            if (blank_timer != '0)
                blank_timer <= blank_timer - 9'd1;

            if (!enable) begin
                state      <= IDLE;
                bias_en    <= 1'b0;
                dco_en     <= 1'b0;
                own_hold   <= 1'b1;
                own_loop   <= 1'b0;
                lock_arm   <= 1'b0;
                normalized <= 1'b0;
            end else if ((enable && !enabled) || restart) begin
                // Bias and DCO stay on through a restart
                state        <= seq_state_t'(bias_en && dco_en ? SEARCH : BIAS);
                search_start <= bias_en && dco_en;
                timer        <= '0;
                bias_en      <= 1'b1;
                own_hold     <= 1'b1;
                own_loop     <= 1'b0;
                own_preset   <= FINE_MIDDLE;
                lock_arm     <= 1'b0;
                normalized   <= 1'b0;
                calibrated   <= 1'b0;
                flag_outside <= 1'b0;
                flag_gap     <= 1'b0;
                flag_norm    <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        timer <= timer + 11'd1;
                        if (timer == 11'(BIAS_WAIT - 1)) begin
                            dco_en <= 1'b1;
                            timer  <= '0;
                            state  <= DCO;
                        end
                    end

                    DCO: begin
                        timer <= timer + 11'd1;
                        if (timer == 11'(DCO_WAIT - 1)) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (search_done && search_outside) begin
                            own_coarse   <= search_band;
                            flag_outside <= 1'b1;
                            state        <= FAIL;
                        end else if (search_done) begin
                            own_coarse <= search_band;
                            own_preset <= FINE_MIDDLE;
                            step_units <= search_step;
                            returned   <= 1'b0;
                            phase      <= HOLDING;
                            timer      <= '0;
                            wait_timer <= '0;
                            state      <= FIRST;
                        end
                    end

                    // Divider restart, then the loop closes and waits for lock
                    FIRST, HOP, RESTART, STEP: begin
                        timer <= timer + 11'd1;
                        if (wait_timer != 11'(LOCK_TIMEOUT - 1))
                            wait_timer <= wait_timer + 11'd1;
                        case (phase)
                            HOLDING: begin
                                own_hold <= 1'b1;
                                own_loop <= 1'b0;
                                lock_arm <= 1'b0;
                                if (timer == 11'(HOLD_CYCLES - 1)) begin
                                    own_hold <= 1'b0;
                                    phase    <= RELEASED;
                                end
                            end

                            RELEASED: begin
                                own_loop <= 1'b1;
                                lock_arm <= 1'b1;
                                timer    <= '0;
                                phase    <= CLOSED;
                                if (state == RESTART || state == STEP)
                                    state <= ACQUIRE;
                            end

                            // The integral settles well after the phase, so the
                            // locked code is read no sooner than 10 us. A read
                            // without lock is a rail or a failure, never a code.
                            default: begin
                                own_preset <= integral;
                                if ((lock_detect && timer >= 11'(SETTLE_MIN - 1))
                                    || wait_timer == 11'(LOCK_TIMEOUT - 1)) begin
                                    phase      <= HOLDING;
                                    timer      <= '0;
                                    wait_timer <= '0;
                                    if (state == FIRST) begin
                                        first_code <= integral;
                                        first_band <= own_coarse;
                                        step_up    <= integral > CENTRE_HIGH;
                                        if (!lock_detect && !at_rail(integral)) begin
                                            flag_norm <= 1'b1;
                                            state     <= FAIL;
                                        end else if (integral >= CENTRE_LOW && integral <= CENTRE_HIGH) begin
                                            norm_start <= 1'b1;
                                            state      <= NORM;
                                        end else if (!can_step(own_coarse, integral > CENTRE_HIGH)) begin
                                            if (at_rail(integral)) begin
                                                flag_outside <= 1'b1;
                                                state        <= FAIL;
                                            end else begin
                                                norm_start <= 1'b1;
                                                state      <= NORM;
                                            end
                                        end else begin
                                            // Re-centre once, with the integral preloaded
                                            own_coarse <= integral > CENTRE_HIGH ? own_coarse + 7'd1
                                                                                 : own_coarse - 7'd1;
                                            own_preset <= shifted(integral, integral > CENTRE_HIGH, step_units);
                                            state      <= HOP;
                                        end
                                    end else if (returned) begin
                                        if (lock_detect) begin
                                            norm_start <= 1'b1;
                                            state      <= NORM;
                                        end else begin
                                            flag_norm <= 1'b1;
                                            state     <= FAIL;
                                        end
                                    end else if (at_rail(integral) && at_rail(first_code)
                                                 && (integral == 7'd0) == step_up) begin
                                        // Rails on opposite sides of the two final bands
                                        flag_gap <= 1'b1;
                                        state    <= FAIL;
                                    end else if (!lock_detect || at_rail(integral)
                                                 || distance(integral) > distance(first_code)) begin
                                        // Back to the band whose code is nearer 32
                                        own_coarse <= first_band;
                                        own_preset <= first_code;
                                        returned   <= 1'b1;
                                    end else begin
                                        if (!at_rail(first_code))
                                            step_units <= integral > first_code ? integral - first_code
                                                                                : first_code - integral;
                                        norm_start <= 1'b1;
                                        state      <= NORM;
                                    end
                                end else if (wrapped && timer >= 11'(SLIP_GUARD)) begin
                                    // Divider restart with the integral kept, so that the
                                    // integral goes to the rail that the error calls for.
                                    // The release edge's conversion has no feedback edge,
                                    // so a wrap counts from the third sample after closing.
                                    phase <= HOLDING;
                                    timer <= '0;
                                end
                            end
                        endcase
                    end

                    NORM: begin
                        lock_arm   <= 1'b0;
                        own_loop   <= 1'b1;
                        own_preset <= integral;
                        if (norm_done) begin
                            if (norm_outside) begin
                                flag_norm <= 1'b1;
                                state     <= FAIL;
                            end else begin
                                normalized <= 1'b1;
                                trim_load  <= 1'b1;
                                lock_arm   <= 1'b0;
                                state      <= ACQUIRE;
                            end
                        end
                    end

                    // A saturated code restarts the divider with the integral kept, so
                    // that a frequency error beyond the TDC range drives the integral
                    // one way instead of wrapping the phase. An integral held at a
                    // rail steps the band away from it.
                    ACQUIRE: begin
                        lock_arm   <= 1'b1;
                        own_preset <= integral;
                        rail_timer <= at_rail(integral) ? rail_timer + 8'd1 : 8'd0;
                        sat_timer  <= saturated ? sat_timer + 4'd1 : 4'd0;
                        if (lock_detect && lock_arm) begin
                            calibrated <= 1'b1;
                            rail_timer <= '0;
                            sat_timer  <= '0;
                            state      <= LOCKED;
                        end else if (rail_timer == 8'(RAIL_CYCLES - 1)
                                     && can_step(own_coarse, integral == FINE_TOP)) begin
                            own_coarse  <= integral == FINE_TOP ? own_coarse + 7'd1 : own_coarse - 7'd1;
                            own_preset  <= shifted(integral, integral == FINE_TOP, step_units);
                            blank_timer <= 9'(BLANK_CYCLES - 1);
                            rail_timer  <= '0;
                            sat_timer   <= '0;
                            phase       <= HOLDING;
                            timer       <= '0;
                            state       <= STEP;
                        end else if (sat_timer == 4'(SAT_CYCLES - 1) && saturated) begin
                            sat_timer <= '0;
                            phase     <= HOLDING;
                            timer     <= '0;
                            state     <= RESTART;
                        end
                    end

                    // Loss of lock and band hand-over
                    LOCKED: begin
                        own_preset <= integral;
                        if (lost) begin
                            phase <= HOLDING;
                            timer <= '0;
                            if (at_rail(integral) && can_step(own_coarse, integral == FINE_TOP)) begin
                                own_coarse  <= integral == FINE_TOP ? own_coarse + 7'd1 : own_coarse - 7'd1;
                                own_preset  <= shifted(integral, integral == FINE_TOP, step_units);
                                blank_timer <= 9'(BLANK_CYCLES - 1);
                                state       <= STEP;
                            end else
                                state <= RESTART;
                        end else if (integral > HANDOVER_TOP && can_step(own_coarse, 1'b1)) begin
                            step_up    <= 1'b1;
                            own_loop   <= 1'b0;
                            own_preset <= shifted(integral, 1'b1, step_units);
                            state      <= HANDOVER;
                        end else if (integral < HANDOVER_LOW && can_step(own_coarse, 1'b0)) begin
                            step_up    <= 1'b0;
                            own_loop   <= 1'b0;
                            own_preset <= shifted(integral, 1'b0, step_units);
                            state      <= HANDOVER;
                        end
                    end

                    // The preset reaches the fine code one edge after it is
                    // loaded, so the band moves on that edge too.
                    HANDOVER: begin
                        own_coarse  <= step_up ? own_coarse + 7'd1 : own_coarse - 7'd1;
                        own_loop    <= 1'b1;
                        blank_timer <= 9'(BLANK_CYCLES - 1);
                        state       <= LOCKED;
                    end

                    FAIL: begin
                        own_hold <= 1'b0;
                        own_loop <= 1'b1;
                        lock_arm <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
