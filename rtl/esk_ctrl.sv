// ----------------------------------------------------------------------
// esk_ctrl.sv    Top of the eskstepclock loop logic
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_ctrl #(
    parameter logic [6:0]  CTRL_RESET = 7'b1000100,
    parameter logic [6:0]  BAND_RESET = 7'd64,
    parameter logic [6:0]  FINE_RESET = 7'd32,
    parameter logic [3:0]  TAIL_RESET = 4'd10,
    parameter logic [15:0] GAIN_RESET = 16'h0AA4,
    parameter logic [5:0]  TRIM_RESET = 6'd8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [31:0] tdc_q,
    input  logic        fb_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [63:0] fine,
    output logic [6:0]  coarse,
    output logic [3:0]  tail,
    output logic        dco_en,
    output logic        bias_en,
    output logic        div_hold,
    output logic        mon_en,
    output logic [2:0]  dither,
    output logic [6:0]  duty_code,
    output logic        duty_int,
    output logic        duty_chop,
    input  logic        duty_cmp,
    output logic        lock
);

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------
    logic               manual_bias, manual_dco, manual_hold, manual_loop;
    logic               loop_en, dither_en, seq_en, restart;
    logic [6:0]         manual_band, manual_preset, fine_preset;
    logic [15:0]        manual_gain, gain;
    logic [5:0]         trim;
    logic               lost, code_saturated, fine_at_rail;
    logic [6:0]         fine_code;
    logic signed [11:0] error;
    logic [1:0]         duty_sync;

    // Sequencer
    logic [13:0] fb_count;
    logic [6:0]  integral, seq_coarse, seq_preset, step_units;
    logic [15:0] seq_gain, norm_gain;
    logic [3:0]  seq_step;
    logic [10:0] slope_sum;
    logic [5:0]  trim_value;
    logic [2:0]  held_dither;
    logic        seq_bias, seq_dco, seq_hold, seq_loop, seq_locked, hold_dither;
    logic        lock_arm, lock_blank, detected;
    logic        flag_outside, flag_gap, flag_norm, calibrated, trim_load;

    // Comparator sync
    // duty_cmp comes from a comparator with no relation to ref_clk.
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            duty_sync <= 2'b00;
        else
            duty_sync <= {duty_sync[0], duty_cmp};
    end

    esk_regs #(
        .CTRL_RESET (CTRL_RESET),
        .BAND_RESET (BAND_RESET),
        .FINE_RESET (FINE_RESET),
        .TAIL_RESET (TAIL_RESET),
        .GAIN_RESET (GAIN_RESET),
        .TRIM_RESET (TRIM_RESET)
    ) regs (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .bias_en        (manual_bias),
        .dco_en         (manual_dco),
        .div_hold       (manual_hold),
        .loop_en        (manual_loop),
        .dither_en      (dither_en),
        .mon_en         (mon_en),
        .seq_en         (seq_en),
        .restart        (restart),
        .band           (manual_band),
        .fine_preset    (manual_preset),
        .tail           (tail),
        .gain           (manual_gain),
        .trim           (trim),
        .duty_code      (duty_code),
        .duty_int       (duty_int),
        .duty_chop      (duty_chop),
        .lock           (lock),
        .lost           (lost),
        .code_saturated (code_saturated),
        .fine_at_rail   (fine_at_rail),
        .fine_code      (fine_code),
        .error          (error),
        .duty_cmp       (duty_sync[1]),
        .seq_step       (seq_step),
        .coarse         (coarse),
        .step_units     (step_units),
        .flag_outside   (flag_outside),
        .flag_gap       (flag_gap),
        .flag_norm      (flag_norm),
        .calibrated     (calibrated),
        .slope_sum      (slope_sum),
        .norm_gain      (norm_gain),
        .trim_load      (trim_load),
        .trim_value     (trim_value)
    );

    // ------------------------------------------------------------------
    // Phase detection
    // ------------------------------------------------------------------
    logic [2:0]       next_dither;
    logic [5:0]       row_trim;
    logic [8:0]       next_offset, offset;
    logic [3:0][31:0] word, filtered;
    logic [8:0]       word_offset;
    logic [5:0]       code;

    esk_dither dither_source (
        .ref_clk     (ref_clk),
        .rst_n       (rst_sync_n),
        .enable      (seq_en ? seq_loop : dither_en),
        .hold        (hold_dither),
        .held_value  (held_dither),
        .dither      (dither),
        .next_dither (next_dither)
    );

    // Trim offset
    // The offset that a conversion subtracts, dither times TRIM in 1/64
    // step, moves with the trim pins and uses the TRIM of the filter rows.
    assign next_offset = 9'(next_dither) * 9'(row_trim);

    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            offset <= '0;
        else
            offset <= next_offset;
    end

    // Capture
    // The TDC settles within 4 ns of the reference edge, so its word is taken
    // on the falling edge together with the offset that the conversion used.
    // Four copies of the word steer a quarter of the select tree each, and
    // keep stops synthesis from merging them.
    for (genvar k = 0; k < 4; k++) begin : capture
        (* keep *)
        always_ff @(negedge ref_clk or negedge rst_sync_n) begin
            if (!rst_sync_n)
                word[k] <= '0;
            else
                word[k] <= tdc_q;
        end
    end

    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            word_offset <= '0;
        else
            word_offset <= offset;
    end

    esk_tdc_decode decode (
        .word     (word[0]),
        .filtered (filtered[0]),
        .code     (code)
    );

    // The other copies are filtered alike, and their codes are not used.
    for (genvar k = 1; k < 4; k++) begin : copy
        /* verilator lint_off UNUSEDSIGNAL */
        logic [5:0] unused_code;
        /* verilator lint_on UNUSEDSIGNAL */

        esk_tdc_decode decode (
            .word     (word[k]),
            .filtered (filtered[k]),
            .code     (unused_code)
        );
    end

    // Phase error in 1/64 step
    logic [5:0] sample_code;
    logic [8:0] sample_offset;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            sample_code   <= 6'd16;
            sample_offset <= '0;
        end else begin
            sample_code   <= code;
            sample_offset <= word_offset;
        end
    end

    assign error = 12'($signed({1'b0, sample_code, 6'd0}) - 13'sd1024 - $signed({4'd0, sample_offset}));

    // ------------------------------------------------------------------
    // Loop filter
    // ------------------------------------------------------------------
    esk_pi #(
        .FINE_RESET (int'(FINE_RESET))
    ) filter (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync_n),
        .loop_en        (loop_en),
        .preset         (fine_preset),
        .gain           (gain),
        .trim           (trim),
        .next_dither    (next_dither),
        .filtered       (filtered),
        .row_trim       (row_trim),
        .fine           (fine),
        .fine_code      (fine_code),
        .integral_units (integral)
    );

    // ------------------------------------------------------------------
    // Lock
    // ------------------------------------------------------------------
    esk_lock lock_detect (
        .ref_clk        (ref_clk),
        .rst_n          (rst_sync_n),
        .arm            (seq_en ? lock_arm : manual_loop),
        .smooth         (seq_en),
        .blank          (seq_en & lock_blank),
        .error          (error),
        .code           (sample_code),
        .fine_code      (fine_code),
        .lock           (detected),
        .lost           (lost),
        .code_saturated (code_saturated),
        .fine_at_rail   (fine_at_rail)
    );

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    esk_fb_count feedback_count (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync_n),
        .fb_clk  (fb_clk),
        .count   (fb_count)
    );

    esk_seq sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_sync_n),
        .enable       (seq_en),
        .restart      (restart),
        .count        (fb_count),
        .integral     (integral),
        .sample_code  (sample_code),
        .lock_detect  (detected),
        .lost         (lost),
        .gain_default (manual_gain),
        .bias_en      (seq_bias),
        .dco_en       (seq_dco),
        .div_hold     (seq_hold),
        .coarse       (seq_coarse),
        .loop_en      (seq_loop),
        .preset       (seq_preset),
        .gain         (seq_gain),
        .dither_hold  (hold_dither),
        .dither_value (held_dither),
        .lock_arm     (lock_arm),
        .lock_blank   (lock_blank),
        .locked       (seq_locked),
        .flag_outside (flag_outside),
        .flag_gap     (flag_gap),
        .flag_norm    (flag_norm),
        .calibrated   (calibrated),
        .step         (seq_step),
        .step_units   (step_units),
        .slope_sum    (slope_sum),
        .norm_gain    (norm_gain),
        .trim_load    (trim_load),
        .trim_value   (trim_value)
    );

    // Mode select
    // seq_en only moves on a register write, so these muxes are static in
    // operation and the manual pins keep their direct flop timing.
    assign bias_en     = seq_en ? seq_bias   : manual_bias;
    assign dco_en      = seq_en ? seq_dco    : manual_dco;
    assign div_hold    = seq_en ? seq_hold   : manual_hold;
    assign coarse      = seq_en ? seq_coarse : manual_band;
    assign loop_en     = seq_en ? seq_loop   : manual_loop;
    assign fine_preset = seq_en ? seq_preset : manual_preset;
    assign gain        = seq_en ? seq_gain   : manual_gain;
    assign lock        = seq_en ? seq_locked : detected;

endmodule
