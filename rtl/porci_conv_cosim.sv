// =============================================================================
// porci_conv_cosim.sv   porci_conv packed into vectors for d_cosim
// =============================================================================

`timescale 1ns/1ps

// d_cosim maps the first node of each bracket list to the vector's top bit.
//   din  = {clk, osc, rst_n, start, short_win, limit[9:0]}
//   dout = {done, flag, code[9:0]}

module porci_conv_cosim (
    input  logic [14:0] din,
    output logic [11:0] dout
);

    porci_conv conv (
        .clk       (din[14]),
        .osc       (din[13]),
        .rst_n     (din[12]),
        .start     (din[11]),
        .short_win (din[10]),
        .limit     (din[9:0]),
        .code      (dout[9:0]),
        .flag      (dout[10]),
        .done      (dout[11])
    );

endmodule
