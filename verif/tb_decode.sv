// ----------------------------------------------------------------------
// tb_decode.sv    Testbench of the TDC decoder
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module tb_decode;

    import esk_tb_pkg::*;

    logic [31:0] word;
    logic [31:0] filtered;
    logic [5:0]  code;
    int          passed, failed;

    esk_tdc_decode dut (
        .word     (word),
        .filtered (filtered),
        .code     (code)
    );

    task automatic check(input string name, input bit condition);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: word %h code %0d", name, word, code);
        end
    endtask

    initial begin
        int errors, expected;
        passed = 0;
        failed = 0;

        // Clean words
        errors = 0;
        for (int c = 0; c <= 32; c++) begin
            word = thermometer(c);
            #1;
            if (code != 6'(c) || filtered != word)
                errors++;
        end
        check("clean words decode to their ones count", errors == 0);

        // Single bubbles
        // A flip two or more places from the transition is removed, and one
        // next to it moves the code by one at most.
        errors = 0;
        for (int c = 0; c <= 32; c++) begin
            for (int k = 0; k < 32; k++) begin
                word = thermometer(c) ^ (32'd1 << k);
                #1;
                expected = (k >= c + 2 || k <= c - 3) ? c : decode(word);
                if (int'(code) != expected || int'(code) < c - 1 || int'(code) > c + 1
                    || filtered != thermometer(int'(code)))
                    errors++;
            end
        end
        check("single bubbles corrected", errors == 0);

        // Known words
        word = 32'h0000_04FF;  #1;  check("bubble above, 0x4FF", code == 6'd8);
        word = 32'h0000_02FF;  #1;  check("bubble next to the edge, 0x2FF", code == 6'd9);
        word = 32'h0000_0FBF;  #1;  check("bubble below, 0xFBF", code == 6'd12);
        word = 32'h0000_0000;  #1;  check("all zeros", code == 6'd0);
        word = 32'h7FFF_FFFF;  #1;  check("31 ones", code == 6'd31);
        word = 32'hFFFF_FFFF;  #1;  check("all ones", code == 6'd32);

        // Garbled words
        // Any word must map to one code in range, the one the model finds.
        errors = 0;
        for (int n = 0; n < 5000; n++) begin
            word = $urandom;
            #1;
            if (int'(code) != decode(word) || code > 6'd32)
                errors++;
        end
        check("random words give the model's code", errors == 0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
