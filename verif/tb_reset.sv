// ----------------------------------------------------------------------
// tb_reset.sv    Reset test of the loop logic outputs
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    import esk_tb_pkg::*;

    localparam logic [5:0]  LOOP_PRESET  = 6'b011011;
    localparam logic [15:0] GAIN_NOMINAL = 16'h1D12;
    localparam int          OUTPUTS      = 15;

    logic        ref_clk  = 1'b0;
    logic        rst_n    = 1'b1;
    logic [31:0] tdc_q    = 32'h0000_FFFF;
    logic        duty_cmp = 1'b0;
    logic        fb_clk   = 1'b0;

    int          passed, failed, unknowns, samples;

    always #5 ref_clk = ~ref_clk;

    // Feedback clock unrelated to the reference
    always #5.013 fb_clk = ~fb_clk;

    // ------------------------------------------------------------------
    // Product defaults and loop presets
    // ------------------------------------------------------------------
    for (genvar v = 0; v < 2; v++) begin : variant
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

        esk_ctrl #(
            .CTRL_RESET (v == 0 ? 7'b1000100 : {1'b0, LOOP_PRESET}),
            .GAIN_RESET (v == 0 ? 16'h0AA4 : GAIN_NOMINAL)
        ) dut (
            .ref_clk   (ref_clk),
            .rst_n     (rst_n),
            .tdc_q     (tdc_q),
            .fb_clk    (fb_clk),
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
            .duty_cmp  (duty_cmp),
            .lock      (lock)
        );

        // Unknown outputs, counted one port at a time
        function automatic int count_unknown();
            count_unknown = 0;
            count_unknown += int'($isunknown(prdata));
            count_unknown += int'($isunknown(pready));
            count_unknown += int'($isunknown(pslverr));
            count_unknown += int'($isunknown(fine));
            count_unknown += int'($isunknown(coarse));
            count_unknown += int'($isunknown(tail));
            count_unknown += int'($isunknown(dco_en));
            count_unknown += int'($isunknown(bias_en));
            count_unknown += int'($isunknown(div_hold));
            count_unknown += int'($isunknown(mon_en));
            count_unknown += int'($isunknown(dither));
            count_unknown += int'($isunknown(duty_code));
            count_unknown += int'($isunknown(duty_int));
            count_unknown += int'($isunknown(duty_chop));
            count_unknown += int'($isunknown(lock));
        endfunction

        function automatic bit at_reset_values();
            at_reset_values = prdata == '0 && pready && !pslverr && fine == thermometer64(32) && coarse == 7'd64 && tail == 4'd10
                           && dither == 3'd0 && duty_code == 7'd0 && !duty_int && !duty_chop
                           && !lock && mon_en == 1'b0
                           && {dco_en, bias_en, div_hold} == (v == 0 ? 3'b001 : 3'b110);
        endfunction
    end

    function automatic logic [63:0] thermometer64(input int code);
        return 64'((65'd1 << code) - 1);
    endfunction

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    task automatic sample();
        unknowns += variant[0].count_unknown() + variant[1].count_unknown();
        samples  += 2 * OUTPUTS;
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        passed   = 0;
        failed   = 0;
        unknowns = 0;
        samples  = 0;

        // Power-up reset
        #1 rst_n = 1'b0;
        #1;
        sample();
        check("outputs known as soon as reset is asserted", unknowns == 0);
        check("reset values on every output, product defaults", variant[0].at_reset_values());
        check("reset values on every output, loop presets", variant[1].at_reset_values());

        repeat (5) begin
            @(negedge ref_clk);
            #1 sample();
            @(posedge ref_clk);
            #1 sample();
        end
        check("outputs known through reset", unknowns == 0);

        // Release
        #2 rst_n = 1'b1;
        repeat (300) begin
            @(negedge ref_clk);
            #1 sample();
            @(posedge ref_clk);
            #1 sample();
        end
        check("outputs known for 300 cycles after release", unknowns == 0);
        check("loop presets hold from reset release", variant[1].dco_en && variant[1].bias_en
              && !variant[1].div_hold && variant[1].coarse == 7'd64
              && ones(variant[1].fine) >= 24 && ones(variant[1].fine) <= 40);
        check("product defaults keep the divider held", variant[0].div_hold && !variant[0].dco_en);
        check("product defaults start the sequencer with the bias", variant[0].bias_en
              && variant[0].dut.sequencer.step == 4'd1);

        // Reset in mid cycle
        #3.3 rst_n = 1'b0;
        #0.2;
        sample();
        check("asynchronous reset clears outputs before any edge",
              variant[0].at_reset_values() && variant[1].at_reset_values());
        #20 rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1 sample();

        // Counter self-check
        // A forced unknown on one output must be counted exactly once.
        force variant[0].dut.lock = 1'bx;
        #1 check("a forced unknown output is counted",
                 variant[0].count_unknown() == 1 && variant[1].count_unknown() == 0);
        release variant[0].dut.lock;
        #1;

        $display("reset: %0d unknown of %0d output samples", unknowns, samples);
        check("no unknown output", unknowns == 0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
