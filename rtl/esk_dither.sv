// ----------------------------------------------------------------------
// esk_dither.sv    Dither sequence for the TDC reference trim
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_dither (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic [2:0] held_value,
    output logic [2:0] dither,
    output logic [2:0] next_dither
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [14:0] lfsr;
    logic [2:0]  count, mask;

    // LFSR, x^15 + x^14 + 1
    // The state steps on the rising edge, half a cycle before the pins take
    // its bits, so the filter can prepare each correction a cycle ahead.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= SEED;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // Blocks of eight
    // Every block of eight conversions uses each trim value once, in
    // bit-reversed count order and scrambled by a mask that holds the LFSR's
    // three bits at the block's first cycle. The trim then averages out
    // within a block instead of over the LFSR's period. The mask loads the
    // bits that the next shift moves into places 14, 9 and 4.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 3'd0;
            mask  <= {SEED[14], SEED[9], SEED[4]};
        end else begin
            count <= count + 3'd1;
            if (count == 3'd7)
                mask <= {lfsr[13], lfsr[8], lfsr[3]};
        end
    end

    // A held value overrides the sequence, which keeps running underneath.
    assign next_dither = hold ? held_value : enable ? mask ^ {count[0], count[1], count[2]} : 3'd0;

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
