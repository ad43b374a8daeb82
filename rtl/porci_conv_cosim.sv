// =============================================================================
// porci_conv_cosim.sv   porci_conv packed into vectors for d_cosim
// =============================================================================

`timescale 1ns/1ps

// d_cosim maps the first node of each bracket list to the vector's top bit.
//   din  = {clk, osc, rst_n, start, short_win, chop_en, limit[9:0]}
//   dout = {chop, done, flag, code[9:0]}

module porci_conv_cosim (
    input  logic [15:0] din,
    output logic [12:0] dout
);

    porci_conv conv (
        .clk       (din[15]),
        .osc       (din[14]),
        .rst_n     (din[13]),
        .start     (din[12]),
        .short_win (din[11]),
        .chop_en   (din[10]),
        .limit     (din[9:0]),
        .code      (dout[9:0]),
        .flag      (dout[10]),
        .done      (dout[11]),
        .chop      (dout[12])
    );

endmodule
