// ----------------------------------------------------------------------
// esk_tdc_decode.sv    TDC thermometer filter and binary code
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module esk_tdc_decode (
    input  logic [31:0] word,
    output logic [31:0] filtered,
    output logic [5:0]  code
);

    // Majority of three
    // A sense-amplifier flop near the transition can resolve late and leave a
    // single bubble. The word is padded with a one below and a zero above.
    function automatic logic [31:0] majority(input logic [31:0] bits);
        logic [33:0] padded;

        padded = {1'b0, bits, 1'b1};
        for (int k = 0; k < 32; k++)
            majority[k] = (padded[k] & padded[k + 1]) | (padded[k] & padded[k + 2])
                        | (padded[k + 1] & padded[k + 2]);
    endfunction

    // Binary search
    // The same tests as the candidate select tree, so any word maps to one
    // code and the code names the candidate that the filter took.
    function automatic logic [5:0] search(input logic [31:0] bits);
        logic [32*6-1:0] node;

        for (int j = 0; j < 32; j++)
            node[j*6 +: 6] = 6'(j);
        if (bits[31])
            node[31*6 +: 6] = 6'd32;

        for (int l = 1; l <= 5; l++)
            for (int j = 0; j < (32 >> l); j++)
                node[j*6 +: 6] = bits[j * (1 << l) + (1 << (l - 1)) - 1]
                               ? node[(2*j + 1)*6 +: 6] : node[2*j*6 +: 6];

        search = node[5:0];
    endfunction

    assign filtered = majority(word);
    assign code     = search(filtered);

endmodule
