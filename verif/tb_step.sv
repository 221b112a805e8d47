// ----------------------------------------------------------------------
// tb_step.sv    Phase-step response of the logic around a cycle model
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_step #(
    parameter logic [15:0] GAIN       = 16'h1D12,
    parameter real         PLANT_GAIN = 0.0344,
    parameter real         STEP       = 12.0,
    parameter int          REST       = 40,
    parameter int          CYCLES     = 200
);

    import esk_tb_pkg::*;

    // ------------------------------------------------------------------
    // Cycle model
    // ------------------------------------------------------------------
    // Phase is in TDC codes, positive when fb_clk is early (DCO fast). One
    // fine unit moves the phase by PLANT_GAIN codes per reference cycle, and
    // the DCO is exactly on frequency at the preset fine code 32, so the loop
    // rests at zero phase until the step. The TDC gives
    // floor(16 + phase + dither/8 + 1/2), clamped to 0..32, 2 ns after the
    // reference edge.
    localparam logic [6:0] LOCK_FINE = 7'd32;
    localparam real        BOUND     = 16.0;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [31:0] tdc_q   = 32'h0000_FFFF;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [63:0] fine;
    logic [6:0]  coarse;
    logic [3:0]  tail;
    logic        dco_en, bias_en, div_hold, mon_en;
    logic [2:0]  dither;
    logic [6:0]  duty_code;
    logic        duty_int, duty_chop;
    logic        lock;

    real phase;
    int  cycle, passed, failed;
    bit  at_rest;

    always #5 ref_clk = ~ref_clk;

    // Dither is held off so that the loop rests at exactly zero before the step.
    esk_ctrl #(
        .CTRL_RESET (6'b001011),
        .FINE_RESET (LOCK_FINE),
        .GAIN_RESET (GAIN)
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .fb_clk    (1'b0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (8'h00),
        .pwdata    (32'h0),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .fine      (fine),
        .coarse    (coarse),
        .tail      (tail),
        .dco_en    (dco_en),
        .bias_en   (bias_en),
        .div_hold  (div_hold),
        .mon_en    (mon_en),
        .dither    (dither),
        .duty_code (duty_code),
        .duty_int  (duty_int),
        .duty_chop (duty_chop),
        .duty_cmp  (1'b0),
        .lock      (lock)
    );

    function automatic int tdc(input real at, input logic [2:0] trim);
        int code;
        code = int'($floor(16.0 + at + real'(trim) / 8.0 + 0.5));
        return code < 0 ? 0 : code > 32 ? 32 : code;
    endfunction

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // Plant
    // The fine code read on an edge is the one that was in force during the
    // cycle that this edge ends. The step lands on edge REST, whose
    // conversion is step cycle 0.
    always @(posedge ref_clk) begin
        if (!rst_n) begin
            phase   = 0.0;
            cycle   = 0;
            at_rest = 1'b1;
        end else begin
            phase = phase + PLANT_GAIN * (real'(LOCK_FINE) - real'(ones(fine)));
            if (cycle < REST && (phase != 0.0 || ones(fine) != int'(LOCK_FINE)))
                at_rest = 1'b0;
            if (cycle == REST)
                phase = phase + STEP;
            if (cycle >= REST)
                $display("step: %0d %.6f %0d %0d", cycle - REST, phase, tdc(phase, dither),
                         ones(fine));
            cycle++;
        end
        tdc_q <= #2 thermometer(tdc(phase, dither));
    end

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        passed = 0;
        failed = 0;
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (REST + CYCLES) @(posedge ref_clk);
        #1;
        $display("step: gain 0x%04h, plant %.5f codes per unit, step %+.2f codes",
                 GAIN, PLANT_GAIN, STEP);
        check("loop at rest before the step", at_rest);
        check("step inside the TDC range", STEP > -BOUND && STEP < BOUND);
        check("dither held off", dither == 3'd0);
        check("no unknown fine bits", !$isunknown(fine));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
