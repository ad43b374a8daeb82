// =============================================================================
// porci_model_tb.sv   Model OSC frequency at one monitored current
// =============================================================================

`timescale 1ns/1ps

module porci_model_tb;

    import porci_plusargs::*;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    // The current comes as +iddq_ua, and the model reads its own plusargs.
    // CHOP stays in state 0 and the channel is the first, the single porci's,
    // as in the chain runs compared with.
    localparam real SETTLE_NS = 20000.0;
    localparam int  PERIODS   = 200;

    real  iddq;
    logic test;
    logic chop = 1'b0;
    real  icopy;
    real  vramp;
    logic osc;

    porci_model model (
        .iddq    (iddq),
        .test    (test),
        .chop    (chop),
        .channel (1'b0),
        .icopy   (icopy),
        .vramp   (vramp),
        .osc     (osc)
    );

    // -------------------------------------------------------------------------
    // Frequency over whole periods once settled
    // -------------------------------------------------------------------------
    real t_first;
    real t_last;

    initial begin
        iddq = 1e-6 * real_plusarg("porci_model_tb", "iddq_ua");
        test = 1'b1;

        #(SETTLE_NS);
        @(posedge osc);
        t_first = $realtime;
        repeat (PERIODS) @(posedge osc);
        t_last = $realtime;

        $display("periods = %0d", PERIODS);
        $display("icopy_ua = %.9g", 1e6 * icopy);
        $display("f_mhz = %.9g", 1e3 * PERIODS / (t_last - t_first));
        $finish;
    end

    // A stopped oscillator ends the run with no frequency
    initial begin
        #(SETTLE_NS + 1e7);
        $fatal(1, "porci_model_tb: fewer than %0d OSC periods in 10 ms", PERIODS);
    end

endmodule
