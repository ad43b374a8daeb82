// =============================================================================
// porci_transfer_tb.sv   Model and porci_conv over a current sweep
// =============================================================================

// The testbench runs at femtosecond precision, so that a 6 MHz clock is not
// rounded to the picosecond, which would stretch a 1024-cycle window by 0.7 ns.
`timescale 1ns/1fs

module porci_transfer_tb;

    import porci_plusargs::*;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    // +window (1024 or 64), +clock_mhz and +from_ua, +to_ua, +step_ua set the
    // sweep, and the model reads its own plusargs.
    localparam real SETTLE_NS = 20000.0;

    int  window;
    real clock_mhz;
    real from_ua;
    real to_ua;
    real step_ua;
    real half_ns;

    initial begin
        window    = int_plusarg("porci_transfer_tb", "window");
        clock_mhz = real_plusarg("porci_transfer_tb", "clock_mhz");
        from_ua   = real_plusarg("porci_transfer_tb", "from_ua");
        to_ua     = real_plusarg("porci_transfer_tb", "to_ua");
        step_ua   = real_plusarg("porci_transfer_tb", "step_ua");
        if (window != 1024 && window != 64)
            $fatal(1, "porci_transfer_tb: +window must be 1024 or 64");
        if (clock_mhz <= 0.0 || step_ua <= 0.0 || to_ua < from_ua)
            $fatal(1, "porci_transfer_tb: clock, step or sweep out of order");
        half_ns = 500.0 / clock_mhz;
    end

    // -------------------------------------------------------------------------
    // Model and conversion logic
    // -------------------------------------------------------------------------
    real        iddq;
    logic       test;
    logic       chop;
    real        icopy;
    real        vramp;
    logic       osc;
    logic       clk;
    logic       rst_n;
    logic       start;
    logic [9:0] code;
    logic       flag;
    logic       done;

    porci_model model (
        .iddq    (iddq),
        .test    (test),
        .chop    (chop),
        .channel (1'b0),
        .icopy   (icopy),
        .vramp   (vramp),
        .osc     (osc)
    );

    porci_conv conv (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .short_win (window == 64),
        .chop_en   (1'b1),
        .test      (1'b0),
        .sel       (2'b00),
        .osc       (osc),
        .limit     (10'd1023),
        .code      (code),
        .flag      (flag),
        .done      (done),
        .chop      (chop),
        .test_out  ()
    );

    initial begin
        clk = 1'b0;
        #1;
        forever #(half_ns) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------
    // Start is held for four clk cycles, past the two-flop synchroniser, and
    // the copy settles for 20 us at each current before its conversion. Every
    // conversion is chopped, with CHOP driven by porci_conv.
    int points;

    initial begin
        iddq  = 0.0;
        test  = 1'b1;
        rst_n = 1'b0;
        start = 1'b0;
        #100;
        rst_n = 1'b1;

        $display("window = %0d", window);
        $display("clock_ns = %.9f", 2.0 * half_ns);
        points = $rtoi((to_ua - from_ua) / step_ua + 0.5) + 1;
        for (int k = 0; k < points; k++) begin
            iddq = 1e-6 * (from_ua + k * step_ua);
            #(SETTLE_NS);
            @(negedge clk) start = 1'b1;
            repeat (4) @(negedge clk);
            start = 1'b0;
            @(posedge done);
            $display("conversion %.6f %0d", 1e6 * iddq, code);
        end
        $display("points = %0d", points);
        $finish;
    end

endmodule
