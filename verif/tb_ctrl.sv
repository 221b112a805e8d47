// ----------------------------------------------------------------------
// tb_ctrl.sv    Testbench of the loop logic top
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_ctrl;

    import esk_tb_pkg::*;

    // ------------------------------------------------------------------
    // Bench
    // ------------------------------------------------------------------
    localparam logic [7:0] CTRL      = 8'h00;
    localparam logic [7:0] BAND      = 8'h04;
    localparam logic [7:0] FINE      = 8'h08;
    localparam logic [7:0] TAIL      = 8'h0C;
    localparam logic [7:0] GAIN      = 8'h10;
    localparam logic [7:0] STATUS    = 8'h14;
    localparam logic [7:0] FINE_CODE = 8'h18;
    localparam logic [7:0] DUTY      = 8'h1C;
    localparam logic [7:0] TRIM      = 8'h20;

    localparam int LOOP_ON      = 32'h0B;
    localparam int DITHER_ON    = 32'h1B;
    localparam int GAIN_NOMINAL = 16'h1D12;

    typedef enum int {
        CONSTANT,
        FOLLOW_DITHER,
        RANDOM
    } source_t;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [31:0] tdc_q   = 32'h0000_FFFF;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [63:0] fine;
    logic [6:0]  coarse;
    logic [3:0]  tail;
    logic        dco_en, bias_en, div_hold, mon_en;
    logic [2:0]  dither;
    logic [6:0]  duty_code;
    logic        duty_int, duty_chop;
    logic        duty_cmp = 1'b0;
    logic        lock;

    int          passed, failed;

    esk_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .fb_clk    (1'b0),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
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

    always #5 ref_clk = ~ref_clk;

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // ------------------------------------------------------------------
    // APB master
    // ------------------------------------------------------------------
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(posedge ref_clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        #7;
        read  = prdata;
        error = pslverr | ~pready;
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] read;
        logic        error;
        apb(1'b1, address, data, read, error);
        if (error)
            $display("note: write to %h answered with an error", address);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, '0, data, error);
    endtask

    // ------------------------------------------------------------------
    // TDC source
    // ------------------------------------------------------------------
    // The word of the conversion that starts on an edge is applied 2 ns
    // after it, inside the 4 ns the TDC is allowed.
    source_t     source = CONSTANT;
    int          source_code = 16;
    int          random_walk = 16;
    realtime     source_delay = 2.0;
    logic [31:0] word_now;

    always @(posedge ref_clk) begin
        int code;
        case (source)
            CONSTANT:      code = source_code;
            FOLLOW_DITHER: code = 16 + int'(dither >= 3'd4);
            default: begin
                random_walk = random_walk + $signed($urandom_range(4)) - 2;
                random_walk = random_walk < 4 ? 4 : random_walk > 28 ? 28 : random_walk;
                code = ($urandom_range(49) == 0) ? 32 * $urandom_range(1) : random_walk;
            end
        endcase
        word_now = thermometer(code);
        if (source == RANDOM && $urandom_range(4) == 0)
            word_now = word_now ^ (32'd1 << $urandom_range(31));
        tdc_q <= #(source_delay) word_now;
    end

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    // The model follows every conversion with the straight arithmetic of the
    // filter and compares each fine code, level and phase error with the
    // logic. GAIN and TRIM reach the filter rows three edges after a write.
    filter_t model;
    int      gain_history [4];
    int      trim_history [4];
    int      expected_error;
    bit      expect_valid   = 1'b0;
    bit      compare_enable = 1'b1;
    int      mismatches     = 0;
    int      compared       = 0;

    always @(posedge ref_clk) begin
        int code, code_dither;
        #1;
        if (!rst_n) begin
            expect_valid = 1'b0;
        end else begin
            if (expect_valid && compare_enable) begin
                compared++;
                if (fine != 64'((65'd1 << model.level) - 1) || int'(dut.fine_code) != model.level
                    || int'(dut.error) != expected_error) begin
                    mismatches++;
                    if (mismatches <= 5)
                        $display("mismatch at %0t: fine %0d model %0d, error %0d model %0d", $time,
                                 ones(fine), model.level, dut.error, expected_error);
                end
            end

            for (int k = 3; k > 0; k--) begin
                gain_history[k] = gain_history[k - 1];
                trim_history[k] = trim_history[k - 1];
            end
            gain_history[0] = int'(dut.gain);
            trim_history[0] = int'(dut.trim);

            code = decode(word_now);
            code_dither = int'(dither);
            expected_error = phase_error(code, code_dither, trim_history[3]);
            if (dut.loop_en) begin
                model = filter_step(model, code, code_dither, trim_history[3], gain_history[3]);
            end else
                model = filter_preset(int'(dut.fine_preset));
            expect_valid = 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
        #3;
    endtask

    // Open the loop, load presets and close it again on a steady code 16
    task automatic restart(input int preset, input int gain, input int ctrl);
        source      = CONSTANT;
        source_code = 16;
        write_register(CTRL, 32'h03);
        write_register(FINE, preset);
        write_register(GAIN, gain);
        cycles(4);
        write_register(CTRL, ctrl);
    endtask

    task automatic register_map();
        logic [31:0] value;
        logic        error;

        read_register(CTRL, value);       check("CTRL resets to the sequencer and div_hold", value == 32'h44);
        read_register(BAND, value);       check("BAND resets to 64", value == 32'd64);
        read_register(FINE, value);       check("FINE resets to 32", value == 32'd32);
        read_register(TAIL, value);       check("TAIL resets to 10", value == 32'd10);
        read_register(GAIN, value);       check("GAIN resets to 0x0AA4", value == 32'h0AA4);
        read_register(DUTY, value);       check("DUTY resets to 0", value == 32'd0);
        read_register(TRIM, value);       check("TRIM resets to 8 (1/8 step)", value == 32'd8);
        check("sequencer starts with the bias", coarse == 7'd64 && tail == 4'd10 && div_hold
              && !dco_en && bias_en && !mon_en && dither == 3'd0 && ones(fine) == 32);

        write_register(BAND, 32'h5A);
        write_register(TAIL, 32'h3);
        write_register(DUTY, 32'h1C5);
        write_register(CTRL, 32'h23);
        read_register(BAND, value);       check("BAND write and read", value == 32'h5A);
        read_register(DUTY, value);       check("DUTY write and read", value == 32'h1C5);
        write_register(TRIM, 32'hFFFF_FFCB);
        read_register(TRIM, value);       check("TRIM keeps six bits", value == 32'h0B);
        write_register(TRIM, 32'd8);
        check("pins follow writes", coarse == 7'h5A && tail == 4'd3 && duty_code == 7'h45
              && duty_int && duty_chop && bias_en && dco_en && mon_en && !div_hold);

        write_register(FINE, 32'd100);
        read_register(FINE, value);       check("FINE clamps to 64", value == 32'd64);
        cycles(3);
        check("open loop fine code follows FINE", ones(fine) == 64);

        apb(1'b1, FINE_CODE, 32'h0, value, error);  check("FINE_CODE is read only", error);
        apb(1'b1, 8'h28, 32'h0, value, error);      check("NORM is read only", error);
        apb(1'b0, 8'h2C, 32'h0, value, error);      check("unmapped read errors", error);
        apb(1'b1, 8'h05, 32'h0, value, error);      check("misaligned write errors", error);
        apb(1'b0, STATUS, 32'h0, value, error);     check("STATUS reads without error", !error);

        duty_cmp = 1'b1;
        cycles(3);
        read_register(DUTY, value);       check("comparator readable in DUTY[9]", value[9]);
        duty_cmp = 1'b0;

        // Hold release
        // div_hold comes straight from a flop, so it must not move while the
        // access phase is open and must move on the rising edge that ends it.
        write_register(CTRL, 32'h07);
        @(posedge ref_clk);
        #1;
        psel = 1'b1; pwrite = 1'b1; paddr = CTRL; pwdata = 32'h03;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        #8.9 check("div_hold held through the access phase", div_hold);
        @(posedge ref_clk);
        #0.1 check("div_hold released on the rising edge", !div_hold);
        #0.9;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        write_register(CTRL, 32'h04);
    endtask

    task automatic latency();
        realtime start, capture, change;

        restart(32, GAIN_NOMINAL, LOOP_ON);
        source_code = 16;
        cycles(10);
        check("steady at the preset", ones(fine) == 32);

        // Word inside the conversion window
        @(negedge ref_clk);
        source_code = 20;
        @(posedge ref_clk);
        start = $realtime;
        #1 source_code = 16;
        @(negedge ref_clk);
        capture = $realtime;
        #0.5 check("fine code not moved by the capture edge", ones(fine) == 32);
        @(fine);
        change = $realtime;
        $display("latency: reference edge to capture %.1f cycles, capture to fine code %.1f cycles",
                 (capture - start) / 10.0, (change - capture) / 10.0);
        check("fine code moves on the first rising edge after the capture",
              change - start >= 10.0 && change - start < 10.1);
        check("fine code moved up by kt*32/256", ones(fine) == 32 + (gain_kt(GAIN_NOMINAL) * 32) / 256);

        // Word after the falling edge
        // The model cannot follow a word that misses its capture, so the
        // comparison pauses until the next restart.
        compare_enable = 1'b0;
        restart(32, GAIN_NOMINAL, LOOP_ON);
        cycles(10);
        @(negedge ref_clk);
        source_delay = 6.0;
        source_code  = 12;
        @(posedge ref_clk);
        start = $realtime;
        #1 source_code = 16;
        @(fine);
        change = $realtime;
        source_delay = 2.0;
        $display("latency: late word, edge to fine code %.1f ns", change - start);
        check("word after the falling edge waits one more cycle",
              change - start >= 20.0 && change - start < 20.1);
        $display("latency: fine code at edge + 1.0, phase seen at edge + 2.0, so 1.5 cycles"
                 , " from the falling-edge capture to the phase that the correction sets");
        restart(32, GAIN_NOMINAL, LOOP_ON);
        compare_enable = 1'b1;
    endtask

    task automatic sign();
        restart(32, GAIN_NOMINAL, LOOP_ON);
        source_code = 16;
        cycles(6);
        source_code = 18;
        cycles(2);
        check("code above 16 raises the fine code", ones(fine) > 32);
        restart(32, GAIN_NOMINAL, LOOP_ON);
        source_code = 16;
        cycles(6);
        source_code = 14;
        cycles(2);
        check("code below 16 lowers the fine code", ones(fine) < 32);
    endtask

    task automatic sigma_delta();
        int sum, lowest, highest, state, expected;

        // Fraction from the integrator
        // With GAIN = 1.0 and no dither each code-17 sample adds 64*ki to the
        // integrator. The code then returns to 16, so the quantizer sees a
        // constant P + I.
        restart(20, 16'h0100, LOOP_ON);
        source_code = 16;
        cycles(4);
        source_code = 17;
        cycles(400);
        source_code = 16;
        cycles(4);
        state = (20 << 19) + 400 * 64 * gain_ki(16'h0100);
        $display("sigma-delta: integrator %0d, expected %0d", dut.filter.state_copy[0], state);
        check("integrator holds P + 400 steps of 64*ki", int'(dut.filter.state_copy[0]) == state);

        sum = 0;
        lowest = 64;
        highest = 0;
        for (int n = 0; n < 256; n++) begin
            @(posedge ref_clk);
            #1;
            sum += ones(fine);
            lowest  = ones(fine) < lowest  ? ones(fine) : lowest;
            highest = ones(fine) > highest ? ones(fine) : highest;
        end
        expected = state >> 11;
        $display("sigma-delta: 256 cycles sum %0d, expected %0d (P + I = %.4f)",
                 sum, expected, real'(state) / 524288.0);
        check("mean over 256 cycles within 1/256 of P + I", sum >= expected - 1 && sum <= expected + 1);
        check("output toggles between two adjacent codes", lowest == 20 && highest == 21);

        // Clamp at the top
        // GAIN = 64 moves the integrator 0.63 units a sample at a full-scale
        // code, so it reaches either rail within about 100 samples.
        restart(32, 16'h4000, LOOP_ON);
        source_code = 32;
        cycles(150);
        check("fine code clamps at 64", ones(fine) == 64 && dut.fine_code == 7'd64);
        check("integrator clamps at 64", dut.filter.state_copy[0] == 26'd64 << 19);
        source_code = 15;
        cycles(2);
        check("leaves the top rail on the next sample", ones(fine) < 64);

        // Clamp at the bottom
        source_code = 0;
        cycles(150);
        check("fine code clamps at 0", ones(fine) == 0 && dut.fine_code == 7'd0);
        check("integrator clamps at 0", dut.filter.state_copy[0] == 26'd0);
        source_code = 17;
        cycles(2);
        check("leaves the bottom rail on the next sample", ones(fine) > 0);
    endtask

    task automatic dither_subtraction();
        int worst, lowest, highest, sum;

        restart(32, GAIN_NOMINAL, DITHER_ON);
        source = FOLLOW_DITHER;
        cycles(4);
        worst = 0;
        lowest = 64;
        highest = 0;
        sum = 0;
        for (int n = 0; n < 512; n++) begin
            @(posedge ref_clk);
            #1;
            worst   = dut.error > worst ? dut.error : -dut.error > worst ? -dut.error : worst;
            sum    += dut.error;
            lowest  = ones(fine) < lowest  ? ones(fine) : lowest;
            highest = ones(fine) > highest ? ones(fine) : highest;
        end
        source = CONSTANT;
        $display("dither: worst |error| %0d/64, mean error %.3f/64, fine code %0d to %0d",
                 worst, real'(sum) / 512.0, lowest, highest);
        check("trim subtracted, |error| at most half a code", worst <= 32);
        check("mean phase error within 1/8 code", sum >= 0 && sum <= 512 * 8);
        check("fine code stays within 3 of the preset", lowest >= 29 && highest <= 35);
        check("dither pins exercised", dut.dither_source.lfsr != 15'h0001);
    endtask

    // Trim register
    // With the code held at 16 every error is the offset that the logic
    // subtracts, so it must be TRIM times the dither of its conversion.
    task automatic trim_subtraction();
        int seen [8];
        int wrong, missing;

        for (int k = 0; k < 8; k++)
            seen[k] = 0;
        wrong = 0;
        write_register(TRIM, 32'd11);
        restart(32, 16'h0000, DITHER_ON);
        cycles(4);
        for (int n = 0; n < 256; n++) begin
            @(posedge ref_clk);
            #1;
            if (dut.error > 0 || -dut.error % 11 != 0 || -dut.error > 77)
                wrong++;
            else
                seen[-dut.error / 11]++;
        end
        missing = 0;
        for (int k = 0; k < 8; k++)
            missing += int'(seen[k] < 31 || seen[k] > 33);
        $display("trim: TRIM 11, %0d errors off the 11/64 grid, %0d dither codes outside 31 to 33",
                 wrong, missing);
        check("error is minus TRIM times the dither code", wrong == 0);
        check("every dither code 31 to 33 times in 256 cycles", missing == 0);
        write_register(TRIM, 32'd8);
    endtask

    task automatic lock_status();
        logic [31:0] value;
        int edges;

        restart(32, GAIN_NOMINAL, LOOP_ON);
        source_code = 16;
        edges = 0;
        while (!lock && edges < 300) begin
            @(posedge ref_clk);
            #1 edges++;
        end
        $display("lock: %0d edges from loop_en to lock", edges);
        check("lock 128 edges after loop_en (128 good samples)", edges == 128);

        // The first saturated word belongs to the conversion of the next
        // edge, and a sample reaches the detector two edges after its
        // conversion starts, so the 16th one clears lock 18 edges later.
        source_code = 32;
        edges = 0;
        while (lock && edges < 100) begin
            @(posedge ref_clk);
            #1 edges++;
        end
        $display("lock: %0d edges from the first saturated word to loss", edges);
        check("lock lost on the 16th saturated sample", edges == 18);
        read_register(STATUS, value);
        check("STATUS shows loss, saturation and rail", value[3:0] == 4'b1110);
        write_register(STATUS, 32'h0);
        read_register(STATUS, value);
        check("writing zero keeps the loss flag", value[1]);
        write_register(STATUS, 32'h2);
        read_register(STATUS, value);
        check("writing one clears the loss flag", !value[1]);
        read_register(FINE_CODE, value);
        check("FINE_CODE reads level and error", value[6:0] == 7'd64 && value[23:8] == 16'd1024);
        source_code = 16;
    endtask

    task automatic random_run();
        int gains [5] = '{16'h0AA4, GAIN_NOMINAL, 16'h0100, 16'hFFFF, 16'h2B80};
        int earlier;

        earlier = mismatches;
        for (int k = 0; k < 5; k++) begin
            restart($urandom_range(64), gains[k], k % 2 ? DITHER_ON : LOOP_ON);
            source = RANDOM;
            cycles(300);
            write_register(GAIN, gains[(k + 1) % 5]);
            write_register(TRIM, $urandom_range(63));
            write_register(FINE, $urandom_range(64));
            cycles(200);
            source = CONSTANT;
        end
        check("random codes and bubbles match the model", mismatches == earlier);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        passed = 0;
        failed = 0;
        #23 rst_n = 1'b1;
        cycles(4);

        register_map();
        latency();
        sign();
        sigma_delta();
        dither_subtraction();
        trim_subtraction();
        lock_status();
        random_run();

        $display("model: %0d cycles compared, %0d mismatches", compared, mismatches);
        check("every cycle matches the model", mismatches == 0 && compared > 4000);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
