// ----------------------------------------------------------------------
// tb_dither.sv    Testbench of the dither generator
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_dither;

    import esk_tb_pkg::*;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        enable  = 1'b1;
    logic [2:0]  dither, next_dither;
    int          passed, failed;

    esk_dither dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .dither      (dither),
        .next_dither (next_dither)
    );

    always #5 ref_clk = ~ref_clk;

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: dither %0d next %0d", name, $time, dither, next_dither);
        end
    endtask

    initial begin
        logic [14:0] model;
        logic [2:0]  held, promised;
        int          errors, moved, period;
        int          counts [8];
        passed = 0;
        failed = 0;
        for (int k = 0; k < 8; k++)
            counts[k] = 0;

        // Reset
        #12;
        check("pins low in reset", dither == 3'd0);
        @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Sequence on the pins
        // Conversion n sees the bits of the seed stepped n times. Each value
        // is promised on next_dither before the falling edge that shows it.
        model  = 15'h0001;
        errors = 0;
        moved  = 0;
        for (int n = 0; n < 2000; n++) begin
            @(posedge ref_clk);
            #1;
            if (int'(dither) != dither_bits(model))
                errors++;
            if (n > 0 && dither != held)
                moved++;
            model    = lfsr_step(model);
            promised = next_dither;
            @(negedge ref_clk);
            #1;
            if (dither != promised)
                errors++;
            held = dither;
        end
        check("pins follow x^15 + x^14 + 1 from 0x0001", errors == 0);
        check("pins never move on the rising edge", moved == 0);

        // Period
        // Over one period every trim value appears 4096 times, except zero,
        // which appears 4095 times because the all-zero state is excluded.
        period = 0;
        do begin
            @(posedge ref_clk);
            #1;
            counts[dither]++;
            period++;
        end while (dut.lfsr != 15'h0001 && period < 40000);
        check("maximal length, period 32767", (period + 2000) % 32767 == 0 && period < 32767);

        for (int k = 0; k < 8; k++)
            counts[k] = 0;
        for (int n = 0; n < 32767; n++) begin
            @(posedge ref_clk);
            #1;
            counts[dither]++;
        end
        errors = 0;
        for (int k = 0; k < 8; k++)
            if (counts[k] != (k == 0 ? 4095 : 4096))
                errors++;
        check("every trim value used evenly over a period", errors == 0);

        // Disabled
        enable = 1'b0;
        #1;
        check("next value zero when disabled", next_dither == 3'd0);
        errors = 0;
        for (int n = 0; n < 100; n++) begin
            @(negedge ref_clk);
            #1;
            if (dither != 3'd0)
                errors++;
        end
        check("pins held at zero when disabled", errors == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
