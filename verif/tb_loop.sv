// ----------------------------------------------------------------------
// tb_loop.sv    Closed loop of the logic around a cycle model
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_loop;

    import esk_tb_pkg::*;

    // ------------------------------------------------------------------
    // Cycle model
    // ------------------------------------------------------------------
    // Phase is in TDC codes, positive when fb_clk is early (DCO fast). One
    // fine unit moves the phase by KG codes per reference cycle, and the DCO
    // sits exactly on frequency at the fine code LOCK_FINE. The TDC gives
    // floor(16 + phase + dither/8 + 1/2), clamped to 0..32, 2 ns after the
    // reference edge.
    localparam real         KG           = 0.0344;
    localparam logic [15:0] GAIN_NOMINAL = 16'h1D12;
    localparam int          CASES        = 5;
    localparam int          CYCLES       = 300;
    localparam int          SETTLE_LIMIT = 100;

    logic ref_clk = 1'b0;
    logic rst_n   = 1'b0;
    real  gain_scale, start_phase, lock_fine;
    int   passed, failed;

    always #5 ref_clk = ~ref_clk;

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // Without and with dither
    for (genvar v = 0; v < 2; v++) begin : variant
        logic [31:0] tdc_q;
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

        real phase, worst;
        int  cycle, last_outside;

        esk_ctrl #(
            .CTRL_RESET (v == 0 ? 6'b001011 : 6'b011011),
            .GAIN_RESET (GAIN_NOMINAL)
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

        // The fine code read on an edge is the one that was in force during
        // the cycle that this edge ends.
        always @(posedge ref_clk) begin
            if (!rst_n) begin
                phase        = start_phase;
                worst        = 0.0;
                cycle        = 0;
                last_outside = 0;
            end else begin
                phase = phase + KG * gain_scale * (lock_fine - real'(ones(fine)));
                cycle++;
                if (phase > 1.0 || phase < -1.0)
                    last_outside = cycle;
                if (cycle > CYCLES - 100)
                    worst = (phase > worst) ? phase : (-phase > worst) ? -phase : worst;
            end
            tdc_q <= #2 thermometer(tdc(phase, dither));
        end
    end

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    task automatic run(input real scale, input real phase, input real on_frequency);
        rst_n       = 1'b0;
        gain_scale  = scale;
        start_phase = phase;
        lock_fine   = on_frequency;
        repeat (4) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);
        #1;
        for (int v = 0; v < 2; v++) begin
            int  settle;
            bit  locked;
            real worst;
            case (v)
                0: begin
                    settle = variant[0].last_outside;
                    locked = variant[0].lock;
                    worst  = variant[0].worst;
                end
                default: begin
                    settle = variant[1].last_outside;
                    locked = variant[1].lock;
                    worst  = variant[1].worst;
                end
            endcase
            $display("loop: gain x%.2f, start %+.1f codes, on frequency at %.1f, dither %s:"
                     , scale, phase, on_frequency, v ? "on " : "off"
                     , " inside one code from cycle %0d, worst %.2f codes over the last 100, lock %b"
                     , settle, worst, locked);
            check($sformatf("settles inside one code in under %0d cycles", SETTLE_LIMIT),
                  settle < SETTLE_LIMIT);
            check("lock asserted", locked);

            // An undithered loop limit-cycles across one TDC step, and the
            // dither must bring the wander under half a step.
            if (v == 0)
                check("undithered wander inside one code", worst <= 1.0);
            else
                check("dithered wander inside half a code and below the undithered one",
                      worst <= 0.5 && worst < variant[0].worst);
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;
        run(1.00, +6.0, 32.0);
        run(1.00, -6.0, 32.0);
        run(1.00, +6.0, 34.3);
        run(0.75, -6.0, 30.8);
        run(1.25, +6.0, 33.2);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
