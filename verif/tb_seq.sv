// ----------------------------------------------------------------------
// tb_seq.sv    Start-up sequencer around a behavioural DCO and TDC
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module tb_seq;

    import esk_tb_pkg::*;

    // ------------------------------------------------------------------
    // Bench
    // ------------------------------------------------------------------
    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] GAIN   = 8'h10;
    localparam logic [7:0] STATUS = 8'h14;
    localparam logic [7:0] TRIM   = 8'h20;
    localparam logic [7:0] SEQ    = 8'h24;
    localparam logic [7:0] NORM   = 8'h28;

    localparam real TARGET_HZ = 3.2e9;
    localparam real REF_NS    = 10.0;

    // Sequencer steps as read from SEQ[3:0]
    localparam int STEP_SEARCH = 3;
    localparam int STEP_FIRST  = 4;
    localparam int STEP_NORM   = 6;
    localparam int STEP_LOCKED = 8;
    localparam int STEP_FAIL   = 12;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [31:0] tdc_q   = 32'h0000_FFFF;
    logic        fb_clk  = 1'b0;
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
    logic        lock;

    int          passed, failed;

    esk_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .fb_clk    (fb_clk),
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
        .duty_cmp  (1'b0),
        .lock      (lock)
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
    // APB master
    // ------------------------------------------------------------------
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read);
        @(posedge ref_clk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        #7 read = prdata;
        @(posedge ref_clk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] read;
        apb(1'b1, address, data, read);
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        apb(1'b0, address, '0, data);
    endtask

    // ------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------
    // The DCO runs at base_hz - coarse x coarse_hz - (fine - 32) x fine_hz,
    // with gap_hz more between bands gap_band and gap_band + 1, plus a drift
    // that a case can ramp. fb_clk is the DCO over 32: it stops low while
    // div_hold is high and its first rising edge comes one period after the
    // release. The TDC code is 16 plus the time from the nearest feedback
    // edge to the reference edge in steps of step_ps, plus trim_step per
    // dither code, and it is applied 2 ns after the reference edge.
    real base_hz, coarse_hz, fine_hz, gap_hz, drift_hz, step_ps, trim_step;
    int  gap_band;
    real last_edge, next_edge, jump_ns;
    bit  running;

    function automatic real dco_hz(input int band, input int code);
        return base_hz - band * coarse_hz - (band > gap_band ? gap_hz : 0.0)
             - (code - 32) * fine_hz + drift_hz;
    endfunction

    function automatic real fb_period_ns();
        return 32.0e9 / dco_hz(int'(coarse), ones(fine));
    endfunction

    initial begin
        running = 1'b0;
        jump_ns = 0.0;
        forever begin
            fb_clk  = 1'b0;
            running = 1'b0;
            wait (rst_n && !div_hold && dco_en);
            next_edge = $realtime + fb_period_ns();
            last_edge = next_edge - 1.0e3;
            running   = 1'b1;
            while (!div_hold && dco_en) begin
                real period;
                #(next_edge - $realtime);
                if (jump_ns != 0.0) begin
                    next_edge = next_edge + jump_ns;
                    jump_ns   = 0.0;
                    #(next_edge - $realtime);
                end
                if (div_hold || !dco_en)
                    break;
                fb_clk    = 1'b1;
                last_edge = $realtime;
                period    = fb_period_ns();
                next_edge = last_edge + period;
                #(period / 2.0) fb_clk = 1'b0;
            end
        end
    end

    // Phase, positive when the feedback edge is early
    // The band search never reads the TDC, so the word is held at 16 there,
    // which keeps the filter's candidate logic quiet in the simulator.
    real phase_codes;

    always @(posedge ref_clk) begin
        real now, early, late;
        int  code;
        now = $realtime;
        if (int'(dut.sequencer.step) == STEP_SEARCH)
            code = 16;
        else if (!running)
            code = 0;
        else begin
            early = now - last_edge;
            late  = next_edge - now;
            phase_codes = (early < late ? early : -late) * 1.0e3 / step_ps;
            code = int'($floor(16.0 + phase_codes + trim_step * int'(dither) + 0.5));
            code = code < 0 ? 0 : code > 32 ? 32 : code;
        end
        tdc_q <= #2 thermometer(code);
    end

    // Cycles from the start of acquisition to lock, re-centring seen, and
    // open-loop normalization cycles with the fine code at a clamp
    localparam int STEP_HOP     = 5;
    localparam int STEP_ACQUIRE = 7;

    int acquire_cycles, acquired, clamped;
    bit hopped;

    always @(posedge ref_clk) begin
        if (int'(dut.sequencer.step) == STEP_HOP)
            hopped = 1'b1;
        if (int'(dut.sequencer.step) == STEP_NORM && !dut.loop_en
            && (dut.fine_preset == 7'd0 || dut.fine_preset == 7'd64))
            clamped++;
        if (int'(dut.sequencer.step) == STEP_ACQUIRE)
            acquire_cycles++;
        else begin
            if (acquire_cycles > 0 && int'(dut.sequencer.step) == STEP_LOCKED)
                acquired = acquire_cycles;
            acquire_cycles = 0;
        end
    end

    // Loop gain of the plant in codes a fine unit
    function automatic real plant_gain();
        return fine_hz / TARGET_HZ * REF_NS * 1.0e3 / step_ps;
    endfunction

    // Band with its fine-32 frequency nearest the target
    function automatic int nearest_band();
        real best, offset;
        int  found;
        found = 0;
        best  = 1.0e12;
        for (int band = 0; band < 128; band++) begin
            offset = dco_hz(band, 32) - TARGET_HZ;
            offset = offset < 0.0 ? -offset : offset;
            if (offset < best) begin
                best  = offset;
                found = band;
            end
        end
        return found;
    endfunction

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    // Nominal plant: 4.7 MHz bands, 110 kHz fine units (33% overlap), a
    // 10 ps TDC step and a trim of 0.14 step a dither code. The target
    // sits a fraction of a band step above the centre of band centre_band.
    task automatic plant(input int centre_band, input real fraction, input real step);
        coarse_hz = 4.7e6;
        fine_hz   = 110.0e3;
        gap_hz    = 0.0;
        gap_band  = 127;
        drift_hz  = 0.0;
        step_ps   = step;
        trim_step = 0.14;
        base_hz   = TARGET_HZ + (centre_band + fraction) * coarse_hz;
    endtask

    task automatic power_up();
        rst_n = 1'b0;
        #(3 * REF_NS);
        @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_step(input int step_code, input int limit, output int cycles);
        cycles = 0;
        while (int'(dut.sequencer.step) < step_code && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    function automatic real cycles_us(input int cycles);
        return cycles * REF_NS / 1.0e3;
    endfunction

    // Whole calibration to lock
    task automatic calibrate_case(input string name, input real step, input real fraction,
                                  input bit expect_flag);
        logic [31:0] status, progress, norm, trim;
        int          cycles, good, band, searched;
        real         gain_error, ideal_trim;

        plant(60, fraction, step);
        acquired = 0;
        clamped  = 0;
        power_up();
        wait_step(STEP_FIRST, 40000, searched);
        check({"band search picks the nearest band, ", name}, int'(coarse) == nearest_band());
        check({"band search within 205 us of its start, ", name}, searched <= 1500 + 20500);
        wait_step(STEP_LOCKED, 40000, cycles);
        cycles += searched;
        read_register(STATUS, status);
        read_register(SEQ, progress);
        read_register(NORM, norm);
        read_register(TRIM, trim);
        band       = int'(progress[14:8]);
        gain_error = real'(norm[15:0]) / 256.0 * plant_gain() - 1.0;
        ideal_trim = 64.0 * trim_step;
        $display("calibrate %s: Kg %.4f, step %0d, band %0d, slope %0d, gain 0x%04h (%.1f%% off), trim %0d (%.2f), status 0x%02h, done %.1f us after reset, %0d cycles of acquisition",
                 name, plant_gain(), progress[3:0], band, norm[26:16], norm[15:0], 100.0 * gain_error,
                 trim[5:0], ideal_trim, status[7:0], cycles_us(cycles), acquired);
        if (expect_flag) begin
            check({"normalization flags the loop gain, ", name}, status[6] && progress[3:0] == 4'(STEP_FAIL));
            repeat (500) @(posedge ref_clk);
            check({"no lock after a flag, ", name}, !lock);
        end else begin
            check({"calibration reaches lock, ", name}, lock && status[0] && status[7] && status[6:4] == 3'b000);
            check({"lock within 305 us of reset, ", name}, cycles <= 30500);
            check({"normalized gain within 10%, ", name}, gain_error < 0.1 && gain_error > -0.1);
            check({"trim step measured within 1/64 code, ", name},
                  real'(trim[5:0]) > ideal_trim - 1.0 && real'(trim[5:0]) < ideal_trim + 1.0);
            check({"lock declared no sooner than 128 samples into acquisition, ", name},
                  acquired >= 128);
            check({"normalization never reaches the clamp, ", name}, clamped == 0);
            check({"locked fine code within 8 to 56, ", name},
                  dut.integral >= 7'd8 && dut.integral <= 7'd56);

            // Lock is held
            good = 0;
            repeat (500) begin
                @(posedge ref_clk);
                good += int'(lock);
            end
            check({"lock held for 5 us, ", name}, good == 500);
        end
    endtask

    // Re-centring
    // Bands 5.63 MHz apart overlap by 20%. With the target just past the
    // midpoint the search keeps the upper band and first lock lands above
    // 56, so the loop must try the band below and keep whichever locked
    // code is nearer 32.
    task automatic recentre_case(input string name, input real fraction, input int expected,
                                 input bit keep);
        logic [31:0] progress;
        int          cycles;
        plant(60, fraction, 10.0);
        coarse_hz = 64.0 * fine_hz * 0.8;
        base_hz   = TARGET_HZ + (60 + fraction) * coarse_hz;
        hopped    = 1'b0;
        clamped   = 0;
        power_up();
        wait_step(STEP_NORM, 40000, cycles);
        read_register(SEQ, progress);
        $display("recentre %s: band %0d, locked code %0d, band step %0d units (%.1f), re-centred %b",
                 name, progress[14:8], dut.sequencer.norm.locked_code, progress[22:16],
                 coarse_hz / fine_hz, hopped);
        check({"first lock tries the neighbouring band, ", name}, hopped);
        check({"the band whose code is nearer 32 is kept, ", name}, int'(progress[14:8]) == expected);
        if (keep)
            check({"band step measured within 2 units, ", name},
                  real'(progress[22:16]) > coarse_hz / fine_hz - 2.0
                  && real'(progress[22:16]) < coarse_hz / fine_hz + 2.0);
        wait_lock(5000, cycles);
        check({"lock after re-centring, ", name}, lock);
        check({"normalization never reaches the clamp, ", name}, clamped == 0);
    endtask

    // Calibration that must end in a flag
    task automatic flag_case(input string name, input int flag_bit);
        logic [31:0] status, progress;
        int          cycles;
        power_up();
        wait_step(STEP_FAIL, 40000, cycles);
        read_register(STATUS, status);
        read_register(SEQ, progress);
        $display("flag %s: step %0d, band %0d, status 0x%02h, %.1f us", name, progress[3:0],
                 progress[14:8], status[7:0], cycles_us(cycles));
        check({"calibration flags, ", name}, status[flag_bit] && progress[3:0] == 4'(STEP_FAIL));
        check({"exactly one flag, ", name}, status[6:4] == 3'(1 << (flag_bit - 4)));
        repeat (500) @(posedge ref_clk);
        check({"no lock after the flag, ", name}, !lock && !status[0]);
    endtask

    // Lock supervision after a calibration
    // A drift of 3.5 MHz in 20 us moves the fine code out of its window,
    // which must hand the band over without a loss of lock. A 1 ns jump of
    // the feedback edge must cost lock and relock in the same band. A step
    // of 8 MHz, more than a band, must end in lock in another band.
    task automatic supervision_case();
        logic [31:0] status;
        int          band, drops, cycles;

        band  = int'(coarse);
        drops = 0;
        for (int n = 0; n < 2000; n++) begin
            @(posedge ref_clk);
            drift_hz = drift_hz + 1.75e3;
            drops += int'(!lock);
        end
        repeat (300) begin
            @(posedge ref_clk);
            drops += int'(!lock);
        end
        read_register(STATUS, status);
        $display("drift: band %0d to %0d, fine code %0d, %0d cycles without lock, status 0x%02h",
                 band, coarse, dut.integral, drops, status[7:0]);
        check("drift hands the band over in lock", int'(coarse) == band + 1 && drops == 0
              && !status[1] && lock);
        check("fine code back inside 4 to 60 after the hand-over",
              dut.integral >= 7'd4 && dut.integral <= 7'd60);

        band = int'(coarse);
        jump_ns = 1.0;
        cycles = 0;
        while (lock && cycles < 500) begin
            @(posedge ref_clk);
            cycles++;
        end
        check("1 ns jump costs lock", !lock);
        wait_lock(5000, cycles);
        read_register(STATUS, status);
        $display("jump: relock after %.1f us in band %0d, status 0x%02h", cycles_us(cycles), coarse,
                 status[7:0]);
        check("jump relocks in the same band", lock && int'(coarse) == band && status[1]);
        write_register(STATUS, 32'h2);

        drift_hz = drift_hz + 8.0e6;
        cycles = 0;
        while (lock && cycles < 500) begin
            @(posedge ref_clk);
            cycles++;
        end
        wait_lock(20000, cycles);
        read_register(STATUS, status);
        $display("step: relock after %.1f us in band %0d, fine code %0d, status 0x%02h", cycles_us(cycles),
                 coarse, dut.integral, status[7:0]);
        check("8 MHz step relocks in a higher band", lock && int'(coarse) > band
              && status[7] && status[6:4] == 3'b000);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    initial begin
        passed = 0;
        failed = 0;

        calibrate_case("Kg 0.034", 10.0, 0.4, 1'b0);
        supervision_case();
        calibrate_case("Kg 0.023", 14.95, 0.6, 1'b0);
        calibrate_case("Kg 0.094", 3.66, 0.1, 1'b0);
        calibrate_case("Kg 0.012", 28.65, 0.2, 1'b1);
        recentre_case("target 0.54 of a band past band 60", 0.54, 61, 1'b1);
        recentre_case("target 0.49 of a band past band 60", 0.49, 60, 1'b0);

        plant(60, 0.0, 10.0);
        base_hz = TARGET_HZ - 20.0e6;
        flag_case("target above every band", 4);

        plant(60, 0.0, 10.0);
        base_hz  = TARGET_HZ + 60 * coarse_hz + 5.0e6;
        gap_band = 60;
        gap_hz   = 5.3e6;
        flag_case("gap between the final bands", 5);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
