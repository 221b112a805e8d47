// ----------------------------------------------------------------------
// tb_lock.sv    Testbench of the lock detector
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_lock;

    logic               ref_clk   = 1'b0;
    logic               rst_n     = 1'b0;
    logic               arm       = 1'b0;
    logic               smooth    = 1'b0;
    logic               blank     = 1'b0;
    logic signed [11:0] error     = '0;
    logic [5:0]         code      = 6'd16;
    logic [6:0]         fine_code = 7'd32;
    logic               lock, lost, code_saturated, fine_at_rail;
    int                 passed, failed, losses;

    esk_lock dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .arm            (arm),
        .smooth         (smooth),
        .blank          (blank),
        .error          (error),
        .code           (code),
        .fine_code      (fine_code),
        .lock           (lock),
        .lost           (lost),
        .code_saturated (code_saturated),
        .fine_at_rail   (fine_at_rail)
    );

    always #5 ref_clk = ~ref_clk;

    always @(negedge ref_clk)
        if (lost)
            losses++;

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: lock %b losses %0d", name, $time, lock, losses);
        end
    endtask

    // Hold one sample for a number of edges, then step past the falling edge.
    // The error is in 1/64 step.
    task automatic feed(input int phase, input int tdc, input int fine, input int cycles);
        error     = 12'(phase);
        code      = 6'(tdc);
        fine_code = 7'(fine);
        repeat (cycles) @(posedge ref_clk);
        #6;
    endtask

    initial begin
        passed = 0;
        failed = 0;
        losses = 0;

        #22 rst_n = 1'b1;
        feed(0, 16, 32, 2);

        // Acquire
        arm = 1'b1;
        feed(0, 16, 32, 127);
        check("no lock after 127 good samples", !lock);
        feed(0, 16, 32, 1);
        check("lock after 128 good samples", lock);

        // Window edges
        arm = 1'b0;
        feed(0, 16, 32, 1);
        check("disarm clears lock", !lock);
        arm = 1'b1;
        feed(64, 17, 32, 64);
        feed(-64, 15, 32, 63);
        feed(-65, 15, 32, 1);
        feed(0, 16, 32, 127);
        check("error of -65/64 step restarts the count", !lock);
        feed(0, 16, 32, 1);
        check("error of one step either way counts as good", lock);

        // Saturated code
        feed(1024, 32, 32, 15);
        feed(0, 16, 32, 1);
        check("15 saturated samples keep lock", lock && losses == 0);
        feed(-1024, 0, 32, 15);
        check("code 0 counts as saturated", code_saturated && lock);
        feed(-1024, 0, 32, 1);
        check("lock lost after 16 saturated samples", !lock && losses == 1);
        feed(0, 16, 32, 3);
        check("loss reported for one cycle", losses == 1);

        // Fine code at a rail
        feed(0, 16, 32, 128);
        check("relock", lock);
        feed(0, 16, 64, 255);
        feed(0, 16, 63, 1);
        check("255 cycles at the top rail keep lock", lock && losses == 1);
        feed(0, 16, 0, 255);
        check("fine code 0 counts as a rail", fine_at_rail && lock);
        feed(0, 16, 0, 1);
        check("lock lost after 256 cycles at a rail", !lock && losses == 2);

        // Unlocked
        feed(1024, 32, 64, 300);
        check("no loss reported while unlocked", losses == 2 && !lock);

        // Mean of eight
        // Samples of +-1.5 codes in turn never lock on single samples, but
        // their mean is zero.
        arm    = 1'b0;
        smooth = 1'b1;
        feed(0, 16, 32, 2);
        arm = 1'b1;
        for (int n = 0; n < 200; n++)
            feed(n % 2 ? 96 : -96, 16, 32, 1);
        check("alternating 1.5-code samples lock on their mean", lock);
        feed(0, 16, 32, 1);
        arm = 1'b0;
        smooth = 1'b0;
        feed(0, 16, 32, 1);
        arm = 1'b1;
        for (int n = 0; n < 200; n++)
            feed(n % 2 ? 96 : -96, 16, 32, 1);
        check("the same samples never lock one at a time", !lock);

        // One wide sample in sixteen
        arm    = 1'b0;
        smooth = 1'b1;
        feed(0, 16, 32, 1);
        arm = 1'b1;
        for (int n = 0; n < 200; n++)
            feed(n % 16 == 5 ? 400 : 8, 16, 32, 1);
        check("isolated samples of 6 codes do not hold off lock", lock);

        // Mean just over a code
        arm = 1'b0;
        feed(0, 16, 32, 1);
        arm = 1'b1;
        feed(66, 17, 32, 300);
        check("a mean of 66/64 code never locks", !lock);
        feed(62, 17, 32, 140);
        check("a mean of 62/64 code locks", lock);

        // Blanking
        blank = 1'b1;
        feed(-1024, 0, 32, 40);
        check("saturation is ignored while blanked", lock && losses == 2);
        blank = 1'b0;
        feed(-1024, 0, 32, 16);
        check("saturation counts again after the blanking", !lock && losses == 3);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
