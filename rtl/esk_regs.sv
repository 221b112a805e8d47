// ----------------------------------------------------------------------
// esk_regs.sv    APB3 register file of the loop
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_regs #(
    parameter logic [6:0]  CTRL_RESET = 7'b1000100,
    parameter logic [6:0]  BAND_RESET = 7'd64,
    parameter logic [6:0]  FINE_RESET = 7'd32,
    parameter logic [3:0]  TAIL_RESET = 4'd10,
    parameter logic [15:0] GAIN_RESET = 16'h0AA4,
    parameter logic [5:0]  TRIM_RESET = 6'd8
) (
    input  logic               ref_clk,
    input  logic               rst_n,

    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [7:0]         paddr,
    // The write bus is wider than any register, so its top half is not read.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]        pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    output logic               bias_en,
    output logic               dco_en,
    output logic               div_hold,
    output logic               loop_en,
    output logic               dither_en,
    output logic               mon_en,
    output logic               seq_en,
    output logic               restart,
    output logic [6:0]         band,
    output logic [6:0]         fine_preset,
    output logic [3:0]         tail,
    output logic [15:0]        gain,
    output logic [5:0]         trim,
    output logic [6:0]         duty_code,
    output logic               duty_int,
    output logic               duty_chop,

    input  logic               lock,
    input  logic               lost,
    input  logic               code_saturated,
    input  logic               fine_at_rail,
    input  logic [6:0]         fine_code,
    input  logic signed [11:0] error,
    input  logic               duty_cmp,

    input  logic [3:0]         seq_step,
    input  logic [6:0]         coarse,
    input  logic [6:0]         step_units,
    input  logic               flag_outside,
    input  logic               flag_gap,
    input  logic               flag_norm,
    input  logic               calibrated,
    input  logic [10:0]        slope_sum,
    input  logic [15:0]        norm_gain,
    input  logic               trim_load,
    input  logic [5:0]         trim_value
);

    // ------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------
    localparam logic [7:0] ADDR_CTRL      = 8'h00;
    localparam logic [7:0] ADDR_BAND      = 8'h04;
    localparam logic [7:0] ADDR_FINE      = 8'h08;
    localparam logic [7:0] ADDR_TAIL      = 8'h0C;
    localparam logic [7:0] ADDR_GAIN      = 8'h10;
    localparam logic [7:0] ADDR_STATUS    = 8'h14;
    localparam logic [7:0] ADDR_FINE_CODE = 8'h18;
    localparam logic [7:0] ADDR_DUTY      = 8'h1C;
    localparam logic [7:0] ADDR_TRIM      = 8'h20;
    localparam logic [7:0] ADDR_SEQ       = 8'h24;
    localparam logic [7:0] ADDR_NORM      = 8'h28;

    localparam logic [6:0] FINE_TOP = 7'd64;

    logic [6:0]  ctrl;
    logic        lost_flag;
    logic        setup, write;
    logic        mapped, writable;
    logic [31:0] read_value;
    logic        error_flag;

    assign setup = psel & ~penable;
    assign write = psel & penable & pwrite & ~error_flag;

    // Decode
    always_comb begin
        mapped   = 1'b1;
        writable = 1'b1;
        case (paddr)
            ADDR_CTRL, ADDR_BAND, ADDR_FINE, ADDR_TAIL, ADDR_GAIN, ADDR_STATUS, ADDR_DUTY,
            ADDR_TRIM, ADDR_SEQ: ;
            ADDR_FINE_CODE, ADDR_NORM: writable = 1'b0;
            default:        mapped   = 1'b0;
        endcase
    end

    // Read mux
    always_comb begin
        read_value = '0;
        case (paddr)
            ADDR_CTRL:      read_value[6:0]  = ctrl;
            ADDR_BAND:      read_value[6:0]  = band;
            ADDR_FINE:      read_value[6:0]  = fine_preset;
            ADDR_TAIL:      read_value[3:0]  = tail;
            ADDR_GAIN:      read_value[15:0] = gain;
            ADDR_STATUS:    read_value[7:0]  = {calibrated, flag_norm, flag_gap, flag_outside,
                                                fine_at_rail, code_saturated, lost_flag, lock};
            ADDR_FINE_CODE: read_value[23:0] = {16'(error), 1'b0, fine_code};
            ADDR_DUTY:      read_value[9:0]  = {duty_cmp, duty_chop, duty_int, duty_code};
            ADDR_TRIM:      read_value[5:0]  = trim;
            ADDR_SEQ:       read_value[22:0] = {step_units, 1'b0, coarse, 4'd0, seq_step};
            ADDR_NORM:      read_value[26:0] = {slope_sum, norm_gain};
            default:        ;
        endcase
    end

    // Setup phase
    // Read data and the error flag are registered in the setup phase and
    // held through the access phase, which is always one cycle (pready high).
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata     <= '0;
            error_flag <= 1'b0;
        end else if (setup) begin
            prdata     <= read_value;
            error_flag <= !mapped || (pwrite && !writable);
        end
    end

    assign pready  = 1'b1;
    assign pslverr = psel & penable & error_flag;

    // Registers
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl        <= CTRL_RESET;
            band        <= BAND_RESET;
            fine_preset <= FINE_RESET;
            tail        <= TAIL_RESET;
            gain        <= GAIN_RESET;
            trim        <= TRIM_RESET;
            duty_code   <= '0;
            duty_int    <= 1'b0;
            duty_chop   <= 1'b0;
        end else if (write) begin
            case (paddr)
                ADDR_CTRL: ctrl        <= pwdata[6:0];
                ADDR_BAND: band        <= pwdata[6:0];
                ADDR_FINE: fine_preset <= pwdata[6:0] > FINE_TOP ? FINE_TOP : pwdata[6:0];
                ADDR_TAIL: tail        <= pwdata[3:0];
                ADDR_GAIN: gain        <= pwdata[15:0];
                ADDR_DUTY: {duty_chop, duty_int, duty_code} <= pwdata[8:0];
                ADDR_TRIM: trim        <= pwdata[5:0];
                default:   ;
            endcase
        end else if (trim_load)
            trim <= trim_value;
    end

    // Calibration restart, one cycle
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            restart <= 1'b0;
        else
            restart <= write && paddr == ADDR_SEQ && pwdata[0];
    end

    // Sticky loss of lock
    // A loss in the same cycle as the clearing write wins.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lost_flag <= 1'b0;
        else if (lost)
            lost_flag <= 1'b1;
        else if (write && paddr == ADDR_STATUS && pwdata[1])
            lost_flag <= 1'b0;
    end

    assign {seq_en, mon_en, dither_en, loop_en, div_hold, dco_en, bias_en} = ctrl;

endmodule
