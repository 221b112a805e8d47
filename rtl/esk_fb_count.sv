// ----------------------------------------------------------------------
// esk_fb_count.sv    Feedback clock edge count for the band search
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_fb_count (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    output logic [13:0] count
);

    // ------------------------------------------------------------------
    // fb_clk domain
    // ------------------------------------------------------------------
    // The reset is released without a synchronizer, because div_hold is
    // high from reset and fb_clk is stopped when it is released. A release
    // synchronizer would also swallow the first two edges of the first band
    // search window. Only differences of counts taken inside one window are
    // used, so a count disturbed at reset could do no harm.
    logic [13:0] binary, gray;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 14'd1;
            gray   <= (binary + 14'd1) ^ ((binary + 14'd1) >> 1);
        end
    end

    // ------------------------------------------------------------------
    // ref_clk domain
    // ------------------------------------------------------------------
    // Only one Gray bit moves per fb_clk edge, so a sample taken while it
    // moves is the count before or after that edge.
    logic [13:0] gray_meta, gray_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb
        for (int k = 0; k < 14; k++)
            count[k] = ^(gray_sync >> k);

endmodule
