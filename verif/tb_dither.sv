// ----------------------------------------------------------------------
// tb_dither.sv    Testbench of the dither generator
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_dither;

    import esk_tb_pkg::*;

    localparam int WINDOW   = 64;
    localparam int SLIDES   = 8192;
    localparam int PERIOD   = 8 * 32767;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        enable  = 1'b1;
    logic [2:0]  dither, next_dither;
    int          passed, failed;

    esk_dither dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .hold        (1'b0),
        .held_value  (3'd0),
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
        logic [14:0] model, block;
        logic [2:0]  held, promised;
        int          errors, moved, period, fewest, most, uneven;
        int          counts [8];
        int          history [SLIDES + WINDOW];
        passed = 0;
        failed = 0;

        // Reset
        #12;
        check("pins low in reset", dither == 3'd0);
        @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Sequence on the pins
        // Conversion n sees the LFSR's bits at the first cycle of its block
        // XOR n bit-reversed, the LFSR stepping from 0x0001 every cycle. Each
        // value is promised on next_dither before the falling edge that
        // shows it.
        model  = 15'h0001;
        block  = model;
        errors = 0;
        moved  = 0;
        for (int n = 0; n < SLIDES + WINDOW; n++) begin
            @(posedge ref_clk);
            #1;
            if (n % 8 == 0)
                block = model;
            if (int'(dither) != dither_code(n, block))
                errors++;
            if (n > 0 && dither != held)
                moved++;
            history[n] = int'(dither);
            model    = lfsr_step(model);
            promised = next_dither;
            @(negedge ref_clk);
            #1;
            if (dither != promised)
                errors++;
            held = dither;
        end
        check("pins follow the block sequence on x^15 + x^14 + 1 from 0x0001", errors == 0);
        check("pins never move on the rising edge", moved == 0);

        // Short windows
        // Every run of 64 conversions from reset on holds each trim value 7 to
        // 9 times, and exactly 8 times when it starts on a block of eight.
        fewest = WINDOW;
        most   = 0;
        uneven = 0;
        for (int start = 0; start < SLIDES; start++) begin
            for (int k = 0; k < 8; k++)
                counts[k] = 0;
            for (int n = start; n < start + WINDOW; n++)
                counts[history[n]]++;
            for (int k = 0; k < 8; k++) begin
                fewest = counts[k] < fewest ? counts[k] : fewest;
                most   = counts[k] > most ? counts[k] : most;
                if (start % 8 == 0 && counts[k] != WINDOW / 8)
                    uneven++;
            end
        end
        $display("dither: %0d windows of %0d from reset, each value %0d to %0d times",
                 SLIDES, WINDOW, fewest, most);
        check("every value 8 +- 1 times in any 64 cycles", fewest >= 7 && most <= 9);
        check("every value exactly 8 times in 64 cycles from a block start", uneven == 0);

        // Period
        // The LFSR repeats after 32767 cycles and the sequence after eight
        // of those, over which every trim value appears 32767 times.
        period = 0;
        do begin
            @(posedge ref_clk);
            #1;
            period++;
        end while (dut.lfsr != 15'h0001 && period < 40000);
        check("maximal length, period 32767",
              (period + SLIDES + WINDOW) % 32767 == 0 && period < 32767);

        for (int k = 0; k < 8; k++)
            counts[k] = 0;
        for (int n = 0; n < PERIOD; n++) begin
            @(posedge ref_clk);
            #1;
            counts[dither]++;
        end
        errors = 0;
        for (int k = 0; k < 8; k++)
            if (counts[k] != 32767)
                errors++;
        check("every trim value 32767 times over the sequence's period", errors == 0);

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
