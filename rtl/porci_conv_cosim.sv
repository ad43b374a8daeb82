// =============================================================================
// porci_conv_cosim.sv   porci_conv packed into vectors for d_cosim
// =============================================================================

`timescale 1ns/1ps

// d_cosim maps the first node of each bracket list to the vector's top bit.
//   din  = {clk, osc, rst_n, start, short_win, chop_en, test, sel[1:0], limit[9:0]}
//   dout = {test_out[3:0], chop, done, flag, code[9:0]}

module porci_conv_cosim (
    input  logic [18:0] din,
    output logic [16:0] dout
);

    porci_conv conv (
        .clk       (din[18]),
        .osc       (din[17]),
        .rst_n     (din[16]),
        .start     (din[15]),
        .short_win (din[14]),
        .chop_en   (din[13]),
        .test      (din[12]),
        .sel       (din[11:10]),
        .limit     (din[9:0]),
        .code      (dout[9:0]),
        .flag      (dout[10]),
        .done      (dout[11]),
        .chop      (dout[12]),
        .test_out  (dout[16:13])
    );

endmodule
