// ----------------------------------------------------------------------
// tb_band.sv    Band search swept across the band overlap
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module tb_band;

    localparam real TARGET_HZ = 3.2e9;
    localparam real REF_NS    = 10.0;
    localparam real FINE_HZ   = 110.0e3;
    localparam int  BAND      = 44;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        fb_clk  = 1'b0;
    logic        start   = 1'b0;
    logic [13:0] count;
    logic        done, div_hold;
    logic [6:0]  coarse, band, step_units;
    logic        outside;

    int          passed, failed;

    esk_fb_count feedback_count (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb_clk  (fb_clk),
        .count   (count)
    );

    esk_band_search dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .start      (start),
        .stop       (1'b0),
        .count      (count),
        .done       (done),
        .div_hold   (div_hold),
        .coarse     (coarse),
        .band       (band),
        .outside    (outside),
        .step_units (step_units)
    );

    always #(REF_NS / 2) ref_clk = ~ref_clk;

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // ------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------
    // Band c runs at base_hz - c x coarse_hz at fine code 32. fb_clk is the
    // DCO over 32, stopped low while div_hold is high, with its first
    // rising edge one period after the release.
    real base_hz, coarse_hz;

    function automatic real dco_hz(input int code);
        return base_hz - code * coarse_hz;
    endfunction

    initial forever begin
        real next_edge, period;
        fb_clk = 1'b0;
        wait (rst_n && !div_hold);
        next_edge = $realtime + 32.0e9 / dco_hz(int'(coarse));
        while (!div_hold) begin
            #(next_edge - $realtime);
            if (div_hold)
                break;
            fb_clk    = 1'b1;
            period    = 32.0e9 / dco_hz(int'(coarse));
            next_edge = $realtime + period;
            #(period / 2.0) fb_clk = 1'b0;
        end
    end

    // Decisions that used the long window
    int long_windows;

    always @(posedge ref_clk)
        if (dut.state == 2'd3 && dut.near)
            long_windows++;

    // ------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------
    // The target moves from the centre of BAND to the centre of BAND + 1
    // in steps of 0.1 or 0.2 MHz. A decision within 0.4 MHz of the midpoint
    // may go either way, because each long count is truncated by up to
    // one count (0.78 MHz at the DCO).
    task automatic sweep(input string name, input real overlap, input real resolution);
        int  points, wrong, unsure, slowest, most_long;
        real span, offset, midpoint_distance;
        int  expected, cycles;

        coarse_hz = 64.0 * FINE_HZ * (1.0 - overlap);
        span      = coarse_hz;
        points    = int'(span / resolution);
        wrong     = 0;
        unsure    = 0;
        slowest   = 0;
        most_long = 0;
        for (int point = 0; point <= points; point++) begin
            offset  = span * point / points;
            base_hz = TARGET_HZ + BAND * coarse_hz + offset;
            rst_n   = 1'b0;
            #(2 * REF_NS);
            @(negedge ref_clk) rst_n = 1'b1;
            long_windows = 0;
            @(negedge ref_clk) start = 1'b1;
            @(negedge ref_clk) start = 1'b0;
            cycles = 0;
            while (!done && cycles < 30000) begin
                @(posedge ref_clk);
                cycles++;
            end
            expected          = offset < span / 2.0 ? BAND : BAND + 1;
            midpoint_distance = offset - span / 2.0;
            midpoint_distance = midpoint_distance < 0.0 ? -midpoint_distance : midpoint_distance;
            if (int'(band) != expected) begin
                if (midpoint_distance < 0.4e6 && (int'(band) == BAND || int'(band) == BAND + 1))
                    unsure++;
                else begin
                    wrong++;
                    $display("sweep %s: target %.2f MHz above band %0d picks %0d", name,
                             offset / 1.0e6, BAND, band);
                end
            end
            slowest   = cycles > slowest ? cycles : slowest;
            most_long = long_windows > most_long ? long_windows : most_long;
        end
        $display("sweep %s: %0d points, %0d wrong, %0d near the midpoint went the other way, slowest %.1f us, at most %0d long windows, step %0d units (%.1f)",
                 name, points + 1, wrong, unsure, slowest * REF_NS / 1.0e3, most_long, step_units,
                 coarse_hz / FINE_HZ);
        check({"every target off the midpoint gets the nearer band, ", name}, wrong == 0);
        check({"search within 205 us, ", name}, slowest <= 20500);
        check({"at most three long windows, ", name}, most_long <= 3);
        check({"band step estimate within 8 units, ", name},
              real'(step_units) > coarse_hz / FINE_HZ - 8.0 && real'(step_units) < coarse_hz / FINE_HZ + 8.0);
    endtask

    // Searches beyond either end of the coarse range
    task automatic end_case(input string name, input real above_top, input int expected,
                            input bit beyond);
        int cycles;
        coarse_hz = 4.7e6;
        base_hz   = TARGET_HZ + above_top;
        rst_n     = 1'b0;
        #(2 * REF_NS);
        @(negedge ref_clk) rst_n = 1'b1;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 30000) begin
            @(posedge ref_clk);
            cycles++;
        end
        $display("end %s: band %0d, outside %b after %.1f us", name, band, outside,
                 cycles * REF_NS / 1.0e3);
        check({"search ends on the end band, ", name}, done && int'(band) == expected);
        check({"target outside flagged only beyond reach, ", name}, outside == beyond);
    endtask

    // Count of one window against the plant
    // The hold is released on edge R and the count runs to edge R + 1024,
    // so a DCO at 3.2 GHz x 1024.6/1024 must give exactly 1024.
    task automatic window_case();
        int cycles;
        coarse_hz = 0.0;
        base_hz   = TARGET_HZ * 1024.6 / 1024.0;
        rst_n     = 1'b0;
        #(2 * REF_NS);
        @(negedge ref_clk) rst_n = 1'b1;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        cycles = 0;
        while (dut.state != 2'd3 && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
        end
        $display("window: count %0d for 1024.6 feedback periods", dut.measured);
        check("window holds exactly 1024 reference cycles", dut.measured == 14'd1024);
        base_hz = TARGET_HZ * 1023.4 / 1024.0;
        @(posedge ref_clk);
        while (!(dut.state == 2'd3 && !dut.long_window) && cycles < 9000) begin
            @(posedge ref_clk);
            cycles++;
        end
        $display("window: count %0d for 1023.4 feedback periods", dut.measured);
        check("window count truncates", dut.measured == 14'd1023);
    endtask

    initial begin
        passed = 0;
        failed = 0;

        window_case();
        sweep("33% overlap", 0.33, 0.1e6);
        sweep("20% overlap", 0.20, 0.2e6);
        end_case("target 20 MHz above band 0", -20.0e6, 0, 1'b1);
        end_case("target 2 MHz above band 0", -2.0e6, 0, 1'b0);
        end_case("target 20 MHz below band 127", 127 * 4.7e6 + 20.0e6, 127, 1'b1);
        end_case("target 2 MHz below band 127", 127 * 4.7e6 + 2.0e6, 127, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
