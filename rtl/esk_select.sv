// ----------------------------------------------------------------------
// esk_select.sv    Candidate select tree steered by the TDC word
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_select #(
    parameter int WIDTH = 54
) (
    input  logic [31:0]            steer,
    input  logic [32:0][WIDTH-1:0] candidate,
    output logic [WIDTH-1:0]       chosen
);

    // Binary search tree
    // Node j of level l covers codes j*2^l to (j+1)*2^l - 1 and takes its
    // upper half when steer bit j*2^l + 2^(l-1) - 1 is set. Code 32 shares
    // the leaf of 31. A 2:1 mux always passes exactly one input, so a
    // garbled word can only pick a legal candidate.
    function automatic logic [WIDTH-1:0] search(input logic [31:0]         bits,
                                                input logic [33*WIDTH-1:0] options);
        logic [32*WIDTH-1:0] node;

        node = options[32*WIDTH-1:0];
        if (bits[31])
            node[31*WIDTH +: WIDTH] = options[32*WIDTH +: WIDTH];

        for (int l = 1; l <= 5; l++)
            for (int j = 0; j < (32 >> l); j++)
                node[j*WIDTH +: WIDTH] = bits[j * (1 << l) + (1 << (l - 1)) - 1]
                                       ? node[(2*j + 1)*WIDTH +: WIDTH] : node[2*j*WIDTH +: WIDTH];

        search = node[WIDTH-1:0];
    endfunction

    assign chosen = search(steer, candidate);

endmodule
