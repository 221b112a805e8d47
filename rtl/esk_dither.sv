// ----------------------------------------------------------------------
// esk_dither.sv    LFSR dither for the TDC reference trim
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_dither (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [2:0] dither,
    output logic [2:0] next_dither
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [14:0] lfsr;

    // LFSR, x^15 + x^14 + 1
    // The state steps on the rising edge, half a cycle before the pins take
    // its bits, so the filter can prepare each correction a cycle ahead.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= SEED;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    assign next_dither = enable ? {lfsr[14], lfsr[9], lfsr[4]} : 3'd0;

    // Trim pins
    // They change on the falling edge only, away from the conversion that
    // starts on the rising edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            dither <= 3'd0;
        else
            dither <= next_dither;
    end

endmodule
