// ----------------------------------------------------------------------
// loop_logic.sv    Loop testbench logic around esk_ctrl
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module loop_logic #(
    parameter int  BAND        = 64,
    parameter int  FINE        = 32,
    parameter int  TAIL        = 10,
    parameter int  GAIN        = 16'h1D12,
    parameter bit  LOOP        = 1,
    parameter bit  DITHER      = 1,
    parameter bit  BEHAVIOURAL = 0,
    parameter real FIRST_EDGE  = 0.0,
    parameter real F0          = 3.2e9,
    parameter real F16         = 3.2e9,
    parameter real F32         = 3.2e9,
    parameter real F48         = 3.2e9,
    parameter real F64         = 3.2e9
) (
    input  logic [1:0]  reset_clock,
    input  logic [31:0] tdc_q,
    output logic [19:0] control,
    output logic [31:0] fine_high,
    output logic [31:0] fine_low
);

    // ports of at most 32 bits
    // The Icarus interface of d_cosim keeps one 32-bit word a port, so wider
    // ports are split. ngspice lists the bits port by port, MSB first.
    logic rst_n, ref_clk;
    assign {rst_n, ref_clk} = reset_clock;

    logic [63:0] fine;
    logic [6:0]  coarse;
    logic [3:0]  tail;
    logic [2:0]  dither;
    logic        dco_en, bias_en, div_hold, mon_en, lock;
    logic        fb_model;
    logic        hold_start;

    assign control   = {fb_model, lock, div_hold | hold_start, dco_en, bias_en, mon_en,
                        tail, coarse, dither};
    assign fine_high = fine[63:32];
    assign fine_low  = fine[31:0];

    // manual presets from reset
    // CTRL[6] low keeps the sequencer off, so the registers drive the pins.
    localparam logic [6:0] CTRL = {1'b0, 1'b0, DITHER, LOOP, 1'b0, 1'b1, 1'b1};

    esk_ctrl #(
        .CTRL_RESET (CTRL),
        .BAND_RESET (BAND),
        .FINE_RESET (FINE),
        .TAIL_RESET (TAIL),
        .GAIN_RESET (GAIN)
    ) logic_top (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .fb_clk    (1'b0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (8'd0),
        .pwdata    (32'd0),
        .prdata    (),
        .pready    (),
        .pslverr   (),
        .fine      (fine),
        .coarse    (coarse),
        .tail      (tail),
        .dco_en    (dco_en),
        .bias_en   (bias_en),
        .div_hold  (div_hold),
        .mon_en    (mon_en),
        .dither    (dither),
        .duty_code (),
        .duty_int  (),
        .duty_chop (),
        .duty_cmp  (1'b0),
        .lock      (lock)
    );

    // divider restart on the first reference edge
    // In manual mode div_hold is low from reset, so the testbench holds the
    // dividers until the first reference edge and releases them there.
    initial hold_start = 1'b1;
    always @(posedge ref_clk) hold_start <= 1'b0;

    // behavioural oscillator and dividers
    function automatic real frequency(input int code);
        real table_hz [0:4];
        int  segment;
        real fraction;
        table_hz = '{F0, F16, F32, F48, F64};
        segment  = (code >= 64) ? 3 : code / 16;
        fraction = (code - 16 * segment) / 16.0;
        return table_hz[segment] + fraction * (table_hz[segment + 1] - table_hz[segment]);
    endfunction

    function automatic int ones(input logic [63:0] word);
        int count = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            count += word[bit_index];
        return count;
    endfunction

    // An unknown fine code before reset gives a zero delay, which would hang the
    // simulation, so the period falls back to the mid-code one.
    real period_ns;

    initial begin
        fb_model = 1'b0;
        if (BEHAVIOURAL) begin
            #(FIRST_EDGE);
            forever begin
                for (int cycle = 0; cycle < 32; cycle++) begin
                    fb_model  = (cycle < 16);
                    period_ns = 1.0e9 / frequency(ones(fine));
                    if (!(period_ns > 0.1 && period_ns < 1.0))
                        period_ns = 1.0e9 / F32;
                    #(period_ns);
                end
            end
        end
    end

endmodule
