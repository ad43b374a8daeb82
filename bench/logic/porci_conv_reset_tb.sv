// =============================================================================
// porci_conv_reset_tb.sv   Unknown inputs through reset, known outputs after
// =============================================================================

`timescale 1ns/1ps

module porci_conv_reset_tb;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam int  EPISODES     = 10;
    localparam int  RUN_MIN      = 400;
    localparam int  RUN_SPAN     = 2600;
    localparam int  RESET_MIN    = 2;
    localparam int  RESET_SPAN   = 12;
    localparam int  START_SPAN   = 500;
    localparam real UNKNOWN_NS   = 300.0;
    localparam real WATCHDOG_NS  = 200e6;

    // -------------------------------------------------------------------------
    // Model and converter
    // -------------------------------------------------------------------------
    logic       clk       = 1'bx;
    logic       rst_n     = 1'bx;
    logic       start     = 1'bx;
    logic       short_win = 1'bx;
    logic       chop_en   = 1'bx;
    logic       select    = 1'bx;
    logic [1:0] sel       = 'x;
    logic       osc_pin   = 1'bx;
    logic [9:0] limit     = 'x;
    logic       test      = 1'b1;
    real        iddq      = 20e-6;
    real        icopy;
    real        vramp;
    logic       osc;
    logic [9:0] code;
    logic       flag;
    logic       done;
    logic       chop;
    logic [3:0] test_out;

    // The model is the single porci, with its own TEST and the first channel
    porci_model model (
        .iddq    (iddq),
        .test    (test),
        .chop    (chop),
        .channel (1'b0),
        .icopy   (icopy),
        .vramp   (vramp),
        .osc     (osc)
    );

    porci_conv dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .short_win (short_win),
        .chop_en   (chop_en),
        .test      (select),
        .sel       (sel),
        .osc       (osc_pin),
        .limit     (limit),
        .code      (code),
        .flag      (flag),
        .done      (done),
        .chop      (chop),
        .test_out  (test_out)
    );

    // -------------------------------------------------------------------------
    // Random draws
    // -------------------------------------------------------------------------
    int unsigned seed = 32'd20240611;

    function automatic int unsigned draw(input int unsigned span);
        return $urandom(seed) % span;
    endfunction

    // A bit that is unknown one time in two, else random
    function automatic logic unknown_or_random();
        return draw(2) ? 1'bx : logic'(draw(2));
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Unknown at first, then 1 to 10 MHz, a new period at each reset
    real period_ns = 125.0;

    initial begin
        #(UNKNOWN_NS / 2.0);
        clk = 1'b0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------
    logic checking          = 1'b0;
    int   unknown_outputs   = 0;
    int   edges_checked     = 0;
    int   conversions_short   = 0;
    int   conversions_long    = 0;
    int   conversions_chopped = 0;
    int   conversions_settled = 0;
    int   select_changes      = 0;
    logic settled             = 1'b0;

    always @(clk) begin
        if (checking) begin
            edges_checked = edges_checked + 1;
            foreach (code[i])
                if (code[i] !== 1'b0 && code[i] !== 1'b1)
                    unknown_outputs = unknown_outputs + 1;
            if (flag !== 1'b0 && flag !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
            if (done !== 1'b0 && done !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
            if (chop !== 1'b0 && chop !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
            foreach (test_out[i])
                if (test_out[i] !== 1'b0 && test_out[i] !== 1'b1)
                    unknown_outputs = unknown_outputs + 1;
        end
    end

    // A settle phase that ends opens a window, which a reset may still cut
    always @(negedge dut.settle) if (rst_n === 1'b1 && dut.busy === 1'b1) settled = 1'b1;

    always @(negedge rst_n) settled = 1'b0;

    always @(test_out) if (checking && rst_n === 1'b1) select_changes = select_changes + 1;

    always @(posedge done) begin
        if (dut.window_short) conversions_short = conversions_short + 1;
        else                  conversions_long  = conversions_long  + 1;
        if (dut.window_chop)  conversions_chopped = conversions_chopped + 1;
        if (settled)          conversions_settled = conversions_settled + 1;
        settled = 1'b0;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "porci_conv_reset_tb: watchdog at %0.0f ns", WATCHDOG_NS);
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    logic valid = 1'b0;

    // Inputs held in reset: unknown or random, changed every quarter period
    always begin
        #(period_ns / 4.0);
        if (!valid) begin
            start     = unknown_or_random();
            short_win = unknown_or_random();
            chop_en   = unknown_or_random();
            select    = unknown_or_random();
            sel       = {unknown_or_random(), unknown_or_random()};
            osc_pin   = unknown_or_random();
            foreach (limit[i])
                limit[i] = unknown_or_random();
        end
    end

    // OSC from the model once the inputs are valid
    always @(osc) if (valid) osc_pin = osc;

    // Valid inputs: start toggled at random, window, mode and limit at random,
    // and half the starts raised together with a new select
    always begin
        #(period_ns * (1 + draw(START_SPAN)) + period_ns / 4.0);
        if (valid) begin
            start = ~start;
            if (!start) begin
                short_win = draw(2);
                chop_en   = draw(2);
                limit     = draw(1024);
            end else if (draw(2)) begin
                select = draw(4) != 0;
                sel    = draw(4);
            end
        end
    end

    // Select changed at random times as well, inside windows too
    always begin
        #(period_ns * (1 + draw(2 * START_SPAN)) + period_ns * draw(100) / 100.0);
        if (valid) begin
            select = draw(4) != 0;
            sel    = draw(4);
        end
    end

    // Load moved at random within 0 to 60 uA, shorted or stopped now and then
    always begin
        #(period_ns * (1 + draw(4 * START_SPAN)));
        iddq = draw(8) ? 1e-6 * draw(61) : 300e-6;
        test = draw(8) != 0;
    end

    initial begin
        #(UNKNOWN_NS);

        // first reset assertion starts the check
        for (int episode = 0; episode < EPISODES; episode++) begin
            #(period_ns * draw(100) / 100.0);
            valid     = 1'b0;
            rst_n     = 1'b0;
            checking  = 1'b1;
            period_ns = 100.0 + 10.0 * draw(91);
            #(period_ns * (RESET_MIN + draw(RESET_SPAN)) + period_ns * draw(100) / 100.0);

            // release at a random phase of clk, with valid inputs
            start     = draw(2);
            short_win = draw(2);
            chop_en   = draw(2);
            select    = draw(2);
            sel       = draw(4);
            limit     = draw(1024);
            osc_pin   = osc;
            valid     = 1'b1;
            rst_n     = 1'b1;
            #(period_ns * (RUN_MIN + draw(RUN_SPAN)));
        end

        $display("edges_checked = %0d", edges_checked);
        $display("conversions_short = %0d", conversions_short);
        $display("conversions_long = %0d", conversions_long);
        $display("conversions_chopped = %0d", conversions_chopped);
        $display("conversions_settled = %0d", conversions_settled);
        $display("select_changes = %0d", select_changes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
