// =============================================================================
// porci_conv_tb.sv   Self-checking conversion bench around the model
// =============================================================================

`timescale 1ns/1ps

module porci_conv_tb;

    import porci_plusargs::*;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------
    localparam int  WINDOW_LONG  = 1024;
    localparam int  WINDOW_SHORT = 64;
    localparam int  CODE_MAX     = 1023;
    localparam int  SYNC_CYCLES  = 2;
    localparam int  LATE_CYCLES  = 16;
    localparam int  HISTORY      = 4096;
    localparam real SETTLE_TAUS  = 10.0;
    localparam real WATCHDOG_NS  = 20e6;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    // +suite names the cases and +chop_en the mode they convert in. The
    // transfer checked against is read from the model's own parameters.
    string suite;
    logic  chop_mode;

    // -------------------------------------------------------------------------
    // Model and converter
    // -------------------------------------------------------------------------
    logic       clk       = 1'b0;
    logic       rst_n     = 1'b1;
    logic       start     = 1'b0;
    logic       short_win = 1'b1;
    logic       chop_en   = 1'b0;
    logic [9:0] limit     = '0;
    logic       test      = 1'b1;
    real        iddq      = 0.0;
    real        icopy;
    real        vramp;
    logic       osc;
    logic [9:0] code;
    logic       flag;
    logic       done;
    logic       chop;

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
        .osc       (osc),
        .limit     (limit),
        .code      (code),
        .flag      (flag),
        .done      (done),
        .chop      (chop)
    );

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    real period_ns = 125.0;

    always #(period_ns / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // OSC edges and CHOP at each clk edge
    // -------------------------------------------------------------------------
    // The OSC count is updated as a nonblocking assignment, so an OSC edge at
    // the very time of a clk edge is recorded after it, as the converter's
    // first synchroniser flop samples it. CHOP is recorded as it stood before
    // the edge, and every change of it is counted, so a pulse shorter than a
    // cycle shows as well.
    int   osc_count   = 0;
    int   clk_count   = 0;
    int   done_edge   = -1;
    int   chop_toggle = 0;
    int   osc_at    [HISTORY];
    real  time_at   [HISTORY];
    logic chop_at   [HISTORY];
    int   toggle_at [HISTORY];

    always @(posedge osc) osc_count <= osc_count + 1;

    always @(chop) chop_toggle = chop_toggle + 1;

    always @(posedge clk) begin
        clk_count                      = clk_count + 1;
        osc_at[clk_count % HISTORY]    = osc_count;
        time_at[clk_count % HISTORY]   = $realtime;
        chop_at[clk_count % HISTORY]   = chop;
        toggle_at[clk_count % HISTORY] = chop_toggle;
    end

    always @(posedge done) done_edge = clk_count;

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "porci_conv_tb: watchdog at %0.0f ns", WATCHDOG_NS);
    end

    // -------------------------------------------------------------------------
    // Case bookkeeping
    // -------------------------------------------------------------------------
    string case_name;
    int    case_misses;
    int    cases    = 0;
    int    failures = 0;

    task automatic begin_case(input string name);
        case_name   = name;
        case_misses = 0;
        cases       = cases + 1;
    endtask

    task automatic miss(input string reason);
        $display("miss %s: %s", case_name, reason);
        case_misses = case_misses + 1;
        failures    = failures + 1;
    endtask

    task automatic end_case();
        $display("case %-32s %s", case_name, (case_misses == 0) ? "pass" : "miss");
    endtask

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic real saturated(input real count);
        return (count > CODE_MAX) ? CODE_MAX : count;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Inputs change a quarter period after a rising clk edge
    task automatic step();
        @(posedge clk);
        #(period_ns / 4.0);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) step();
    endtask

    task automatic set_clock(input real mhz);
        step();
        period_ns = 1e3 / mhz;
        wait_cycles(4);
    endtask

    task automatic set_load(input real current, input logic mode);
        step();
        iddq = current;
        test = mode;
        wait_cycles(int'($ceil(SETTLE_TAUS * model.tau * 1e9 / period_ns)) + 2);
    endtask

    task automatic set_inputs(input int window, input int limit_value);
        step();
        short_win = (window == WINDOW_SHORT);
        chop_en   = chop_mode;
        limit     = limit_value;
    endtask

    // -------------------------------------------------------------------------
    // Conversion checks
    // -------------------------------------------------------------------------
    int   first_edge;
    logic chopped;
    int   code_read;
    logic flag_read;

    // Settled copy in CHOP state 0 or 1, from the model's own parameters
    function automatic real settled_copy(input logic state);
        real value;
        value = model.gain * (iddq - model.leakage) + model.offset
              + (state ? -model.offset_chop : model.offset_chop);
        return (test && value > 0.0) ? value : 0.0;
    endfunction

    function automatic real frequency(input logic state);
        real current;
        current = settled_copy(state);
        return current / (model.charge + current * model.dead_time);
    endfunction

    // Start sampled high first at the next clk edge, which opens the window.
    // chop_en is taken with it.
    task automatic raise_start();
        step();
        start      = 1'b1;
        first_edge = clk_count + 1;
        chopped    = chop_en;
    endtask

    // chop must rise at the clk edge a quarter of the window after it opened
    // and fall at the edge three quarters after it, with no other change from
    // the opening to done, and stay low with chop_en low. Cycle n of the
    // window follows its edge n, and chop_at holds the level before an edge.
    task automatic check_chop(input int window);
        int rise;
        int fall;
        int toggles;
        int wanted;

        rise    = first_edge + window / 4;
        fall    = first_edge + 3 * window / 4;
        wanted  = chopped ? 2 : 0;
        toggles = chop_toggle - toggle_at[first_edge % HISTORY];
        if (toggles != wanted)
            miss($sformatf("chop changed %0d times from the opening to done, %0d expected",
                           toggles, wanted));
        for (int edge_at = first_edge; edge_at <= done_edge; edge_at++) begin
            if (chop_at[edge_at % HISTORY] !== (chopped && edge_at > rise && edge_at <= fall)) begin
                if (chopped)
                    miss($sformatf("chop %b in cycle %0d of the window, high in cycles %0d to %0d expected",
                                   chop_at[edge_at % HISTORY], edge_at - first_edge - 1,
                                   window / 4, 3 * window / 4 - 1));
                else
                    miss($sformatf("chop %b in cycle %0d of the window with chop_en low",
                                   chop_at[edge_at % HISTORY], edge_at - first_edge - 1));
                return;
            end
        end
    endtask

    // Start is taken two edges after the window opens, and done, code and
    // flag of the conversion come SYNC_CYCLES after the window closes.
    task automatic check_conversion(input int window);
        int  due;
        int  edges;
        int  first;
        int  last;
        real span_s;
        real current;
        real expected;

        due = first_edge + window + SYNC_CYCLES;

        // outputs cleared when the start is taken
        if (clk_count <= first_edge + SYNC_CYCLES) begin
            while (clk_count < first_edge + SYNC_CYCLES)
                step();
            if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0)
                miss($sformatf("code %0d, flag %b, done %b, chop %b when the start was taken",
                               code, flag, done, chop));
        end

        // done
        while (done_edge < first_edge && clk_count < due + LATE_CYCLES)
            step();
        if (done_edge < first_edge) begin
            miss($sformatf("done never rose within %0d cycles of the start",
                           window + SYNC_CYCLES + LATE_CYCLES));
            code_read = code;
            flag_read = flag;
            return;
        end
        if (done_edge != due)
            miss($sformatf("done rose %0d cycles after the window opened, %0d expected",
                           done_edge - first_edge, window + SYNC_CYCLES));
        while (clk_count < done_edge)
            step();
        // Icarus 13 takes the branch of if ($isunknown(...)) even when it
        // returns 0, so unknown bits are found by the reduction instead.
        if (^{code, flag} === 1'bx)
            miss($sformatf("code %b and flag %b unknown at done", code, flag));
        code_read = code;
        flag_read = flag;

        check_chop(window);

        // OSC edges and the transfer over the intended window, half of it in
        // each CHOP state when chopped
        first    = first_edge % HISTORY;
        last     = (first_edge + window) % HISTORY;
        edges    = osc_at[last] - osc_at[first];
        span_s   = 1e-9 * (time_at[last] - time_at[first]);
        current  = chopped ? 0.5 * (settled_copy(0) + settled_copy(1)) : settled_copy(0);
        expected = chopped ? 0.5 * span_s * (frequency(0) + frequency(1)) : span_s * frequency(0);

        if (distance(code_read, saturated(edges)) > 1.0)
            miss($sformatf("code %0d against %0d OSC edges in the window", code_read, edges));
        if (distance(code_read, saturated(expected)) > 1.0)
            miss($sformatf("code %0d against %.2f from the transfer", code_read, expected));
        if (edges > CODE_MAX + 1 && code_read != CODE_MAX)
            miss($sformatf("code %0d with %0d OSC edges, %0d expected", code_read, edges, CODE_MAX));
        if (flag_read !== (code_read > limit))
            miss($sformatf("flag %b with code %0d and limit %0d", flag_read, code_read, limit));
        $display("conversion %s: window %0d, clk %.3f MHz, chop_en %b, copy %.3f uA, code %0d, edges %0d, transfer %.2f, limit %0d, flag %b",
                 case_name, window, 1e-6 * window / span_s, chopped, 1e6 * current, code_read, edges,
                 expected, limit, flag_read);
    endtask

    // done, code and flag must hold, and chop stay low, until the next start is taken
    task automatic hold(input int count);
        for (int i = 0; i < count; i++) begin
            step();
            if (done !== 1'b1 || code !== code_read || flag !== flag_read || chop !== 1'b0) begin
                miss($sformatf("code %0d, flag %b, done %b, chop %b %0d cycles after done, no start taken",
                               code, flag, done, chop, clk_count - done_edge));
                return;
            end
        end
    endtask

    // One conversion from a start held for two cycles, or held on with hold_start
    task automatic convert(input int window, input int limit_value, input logic hold_start = 1'b0);
        set_inputs(window, limit_value);
        raise_start();
        if (!hold_start) begin
            wait_cycles(2);
            start = 1'b0;
        end
        check_conversion(window);
    endtask

    task automatic reset_pulse(input int count);
        step();
        rst_n = 1'b0;
        #1;
        if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0)
            miss($sformatf("code %0d, flag %b, done %b, chop %b 1 ns after rst_n fell",
                           code, flag, done, chop));
        for (int i = 0; i < count; i++) begin
            step();
            if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0)
                miss($sformatf("code %0d, flag %b, done %b, chop %b during reset", code, flag, done, chop));
        end
        rst_n = 1'b1;
    endtask

    // Nothing may change while no conversion runs
    task automatic idle(input int count);
        for (int i = 0; i < count; i++) begin
            step();
            if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0) begin
                miss($sformatf("code %0d, flag %b, done %b, chop %b %0d cycles after reset, no start given",
                               code, flag, done, chop, i + 1));
                return;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases at the nominal transfer
    // -------------------------------------------------------------------------
    task automatic window_case(input string name, input real current, input int window,
                               input int limit_value);
        begin_case(name);
        set_load(current, 1'b1);
        convert(window, limit_value);
        end_case();
    endtask

    task automatic start_after_reset(input string name, input real mhz, input real current);
        begin_case(name);
        set_clock(mhz);
        set_load(current, 1'b1);
        set_inputs(WINDOW_SHORT, 30);
        reset_pulse(4);
        step();
        start      = 1'b1;
        first_edge = clk_count + 1;
        chopped    = chop_en;
        wait_cycles(2);
        start = 1'b0;
        check_conversion(WINDOW_SHORT);
        end_case();
    endtask

    // The limit is set from the code of the conversion before, so the code
    // meets the wanted distance from it after a few conversions at most.
    task automatic flag_case(input string name, input int distance_wanted);
        int limit_value;
        int attempt;
        begin_case(name);
        set_load(20e-6, 1'b1);
        limit_value = code_read - distance_wanted;
        for (attempt = 0; attempt < 8; attempt++) begin
            convert(WINDOW_SHORT, limit_value);
            if (code_read - limit_value == distance_wanted)
                break;
            limit_value = code_read - distance_wanted;
        end
        if (attempt == 8)
            miss($sformatf("no code %0d from the limit in 8 conversions", distance_wanted));
        end_case();
    endtask

    // chop_en is taken with the start, so a change inside the window moves
    // nothing until the next start
    task automatic chop_en_case(input string name, input real current, input int window);
        begin_case(name);
        set_load(current, 1'b1);
        set_inputs(window, 400);
        raise_start();
        wait_cycles(2);
        start = 1'b0;
        wait_cycles(SYNC_CYCLES + 2);
        chop_en = ~chop_en;
        check_conversion(window);
        chop_en = chop_mode;
        end_case();
    endtask

    task automatic nominal_cases();
        int opened;

        // both windows at 8 MHz
        window_case("short_window_5ua",  5e-6,  WINDOW_SHORT, 30);
        window_case("short_window_20ua", 20e-6, WINDOW_SHORT, 30);
        window_case("short_window_50ua", 50e-6, WINDOW_SHORT, 30);
        window_case("long_window_5ua",   5e-6,  WINDOW_LONG,  400);
        window_case("long_window_20ua",  20e-6, WINDOW_LONG,  400);
        window_case("long_window_50ua",  50e-6, WINDOW_LONG,  400);

        chop_en_case("chop_en_taken_at_start_short", 20e-6, WINDOW_SHORT);
        chop_en_case("chop_en_taken_at_start_long",  20e-6, WINDOW_LONG);

        // a start pulse inside the window and a start raised and held there
        begin_case("start_during_conversion");
        set_load(20e-6, 1'b1);
        set_inputs(WINDOW_SHORT, 30);
        raise_start();
        opened = first_edge;
        wait_cycles(2);
        start = 1'b0;
        while (clk_count < opened + 20)
            step();
        start = 1'b1;
        wait_cycles(2);
        start = 1'b0;
        while (clk_count < opened + 40)
            step();
        start = 1'b1;
        first_edge = opened;
        check_conversion(WINDOW_SHORT);
        hold(WINDOW_SHORT + LATE_CYCLES);
        start = 1'b0;
        hold(8);
        end_case();

        begin_case("start_held_past_done");
        set_load(20e-6, 1'b1);
        convert(WINDOW_SHORT, 30, 1'b1);
        hold(2 * WINDOW_SHORT);
        start = 1'b0;
        hold(8);
        end_case();

        start_after_reset("start_after_reset_5ua", 8.0, 5e-6);

        // reset in the middle of a long window, then after a flagged conversion
        begin_case("reset_mid_window");
        set_load(20e-6, 1'b1);
        set_inputs(WINDOW_LONG, 400);
        raise_start();
        wait_cycles(2);
        start = 1'b0;
        while (clk_count < first_edge + WINDOW_LONG / 2)
            step();
        if (code == 10'd0)
            miss("code 0 in the middle of the window");
        reset_pulse(4);
        idle(WINDOW_LONG + LATE_CYCLES);
        convert(WINDOW_LONG, 400);
        end_case();

        begin_case("reset_after_flag");
        set_load(50e-6, 1'b1);
        convert(WINDOW_SHORT, 30);
        if (flag_read !== 1'b1)
            miss("flag low at 50 uA with limit 30");
        reset_pulse(4);
        idle(8);
        convert(WINDOW_SHORT, 30);
        end_case();

        // stopped oscillator
        begin_case("stopped_test_low");
        set_load(20e-6, 1'b0);
        convert(WINDOW_SHORT, 0);
        convert(WINDOW_LONG, 0);
        end_case();

        begin_case("stopped_zero_current");
        set_load(0.0, 1'b1);
        convert(WINDOW_SHORT, 0);
        convert(WINDOW_LONG, 0);
        end_case();

        // flag at the limit and one code either side
        flag_case("flag_code_at_limit",        0);
        flag_case("flag_code_one_above_limit", 1);
        flag_case("flag_code_one_below_limit", -1);

        // shorted load at the lowest clock
        set_clock(1.0);
        begin_case("short_300ua_1mhz");
        set_load(300e-6, 1'b1);
        convert(WINDOW_SHORT, 500);
        if (code_read != CODE_MAX || flag_read !== 1'b1)
            miss($sformatf("code %0d, flag %b, 1023 and 1 expected", code_read, flag_read));
        end_case();

        begin_case("short_300ua_1mhz_long_window");
        convert(WINDOW_LONG, 500);
        if (code_read != CODE_MAX || flag_read !== 1'b1)
            miss($sformatf("code %0d, flag %b, 1023 and 1 expected", code_read, flag_read));
        end_case();

        // oscillator far from clk
        window_case("osc_15_times_clk", 150e-6, WINDOW_SHORT, 500);

        set_clock(10.0);
        begin_case("osc_one_hundredth_of_clk");
        set_load(1e-6, 1'b1);
        convert(WINDOW_LONG, 5);
        convert(WINDOW_SHORT, 0);
        end_case();

        start_after_reset("start_after_reset_50ua_1mhz", 1.0, 50e-6);
    endtask

    // -------------------------------------------------------------------------
    // Cases at the fast corner's transfer
    // -------------------------------------------------------------------------
    task automatic fast_cases();
        set_clock(1.0);
        window_case("fast_50ua_1mhz_short_window", 50e-6, WINDOW_SHORT, 300);

        set_clock(6.0);
        window_case("fast_50ua_6mhz_long_window", 50e-6, WINDOW_LONG, 900);

        set_clock(1.0);
        begin_case("fast_50ua_1mhz_long_window");
        set_load(50e-6, 1'b1);
        convert(WINDOW_LONG, 900);
        if (code_read != CODE_MAX)
            miss($sformatf("code %0d, 1023 expected", code_read));
        end_case();
    endtask

    // -------------------------------------------------------------------------
    // Cases with a chopped copy offset
    // -------------------------------------------------------------------------
    // The model's chopped offset makes the two CHOP states copy differently,
    // so each code shows which states the window held and for how long.
    task automatic offset_cases();
        window_case("offset_short_window_5ua",  5e-6,  WINDOW_SHORT, 30);
        window_case("offset_short_window_50ua", 50e-6, WINDOW_SHORT, 30);
        window_case("offset_long_window_5ua",   5e-6,  WINDOW_LONG,  400);
        window_case("offset_long_window_20ua",  20e-6, WINDOW_LONG,  400);
        window_case("offset_long_window_50ua",  50e-6, WINDOW_LONG,  400);
        chop_en_case("offset_chop_en_taken_at_start", 20e-6, WINDOW_LONG);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        suite = text_plusarg("porci_conv_tb", "suite");
        case (int_plusarg("porci_conv_tb", "chop_en"))
            0:       chop_mode = 1'b0;
            1:       chop_mode = 1'b1;
            default: $fatal(1, "porci_conv_tb: +chop_en must be 0 or 1");
        endcase

        // The async resets act on an edge of rst_n, so it falls after time 0
        #1;
        rst_n = 1'b0;
        wait_cycles(8);
        rst_n = 1'b1;
        wait_cycles(4);

        if (suite == "nominal")
            nominal_cases();
        else if (suite == "fast")
            fast_cases();
        else if (suite == "offset")
            offset_cases();
        else
            $fatal(1, "porci_conv_tb: no suite %s", suite);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
