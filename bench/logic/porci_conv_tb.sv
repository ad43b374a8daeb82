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
    localparam int  SETTLE       = 64;
    localparam int  LATE_CYCLES  = 16;
    localparam int  HISTORY      = 4096;
    localparam real SETTLE_TAUS  = 10.0;
    localparam real WATCHDOG_NS  = 20e6;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    // +suite names the cases and +chop_en the mode they convert in. The
    // transfer checked against is read from the model's own parameters.
    // With dual set, as in the select suite, the model stands for porci_dual,
    // whose first and second channels take their TEST from test_out[0] and
    // test_out[1], and test_out[2] and test_out[3] have no channel.
    string suite;
    logic  chop_mode;
    logic  dual = 1'b0;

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
    logic       select    = 1'b0;
    logic [1:0] sel       = 2'b00;
    real        iddq      = 0.0;
    real        icopy;
    real        vramp;
    logic       osc;
    logic [9:0] code;
    logic       flag;
    logic       done;
    logic       chop;
    logic [3:0] test_out;
    logic       model_test;
    logic       model_channel;

    // test is the single porci's own TEST pin, and select drives porci_conv's test
    assign model_test    = dual ? (test_out[0] | test_out[1]) : test;
    assign model_channel = dual & test_out[1];

    porci_model model (
        .iddq    (iddq),
        .test    (model_test),
        .chop    (chop),
        .channel (model_channel),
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
        .osc       (osc),
        .limit     (limit),
        .code      (code),
        .flag      (flag),
        .done      (done),
        .chop      (chop),
        .test_out  (test_out)
    );

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    real period_ns = 125.0;

    always #(period_ns / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // OSC edges, CHOP and test_out at each clk edge
    // -------------------------------------------------------------------------
    // The OSC count is updated as a nonblocking assignment, so an OSC edge at
    // the very time of a clk edge is recorded after it, as the converter's
    // first synchroniser flop samples it. CHOP and test_out are recorded as
    // they stood before the edge, and every change of them is counted, so a
    // pulse shorter than a cycle shows as well.
    int         osc_count      = 0;
    int         clk_count      = 0;
    int         done_edge      = -1;
    int         chop_toggle    = 0;
    int         select_changes = 0;
    logic [3:0] done_select;
    int         osc_at        [HISTORY];
    real        time_at       [HISTORY];
    logic       chop_at       [HISTORY];
    int         toggle_at     [HISTORY];
    logic [3:0] select_at     [HISTORY];
    int         changes_at    [HISTORY];

    always @(posedge osc) osc_count <= osc_count + 1;

    always @(chop) chop_toggle = chop_toggle + 1;

    always @(test_out) select_changes = select_changes + 1;

    always @(posedge clk) begin
        clk_count                       = clk_count + 1;
        osc_at[clk_count % HISTORY]     = osc_count;
        time_at[clk_count % HISTORY]    = $realtime;
        chop_at[clk_count % HISTORY]    = chop;
        toggle_at[clk_count % HISTORY]  = chop_toggle;
        select_at[clk_count % HISTORY]  = test_out;
        changes_at[clk_count % HISTORY] = select_changes;
    end

    // test_out cannot change at the edge that raises done
    always @(posedge done) begin
        done_edge   = clk_count;
        done_select = test_out;
    end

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
    // started is the edge that first samples start, and first_edge the edge
    // that opens the counted window, SETTLE + SYNC_CYCLES later when the start
    // runs a settle phase. changes_seen counts the test_out changes up to the
    // last window, so a change after it makes the next start settle.
    int         started;
    int         first_edge;
    logic       chopped;
    logic       settling;
    logic [3:0] start_select;
    int         changes_seen;
    int         code_read;
    logic       flag_read;

    function automatic logic [3:0] domain_decode(input logic enable, input logic [1:0] index);
        return enable ? 4'b0001 << index : 4'b0000;
    endfunction

    // Settled copy in CHOP state 0 or 1, from the model's own parameters, on
    // the channel that test_out selected at done in the select suite
    function automatic real settled_copy(input logic state);
        real  value;
        logic on;
        logic second;
        on     = dual ? (done_select[0] | done_select[1]) : test;
        second = dual & done_select[1];
        value  = second ? model.gain_2 * (iddq - model.leakage) + model.offset_2
                        : model.gain * (iddq - model.leakage) + model.offset;
        value  = value + (state ? -model.offset_chop : model.offset_chop);
        return (on && value > 0.0) ? value : 0.0;
    endfunction

    function automatic real frequency(input logic state);
        real current;
        current = settled_copy(state);
        return current / (model.charge + current * model.dead_time);
    endfunction

    // Start sampled high first at the next clk edge, which opens the window
    // unless the start settles first. chop_en, test and sel are taken with it.
    task automatic mark_start();
        start        = 1'b1;
        started      = clk_count + 1;
        chopped      = chop_en;
        start_select = domain_decode(select, sel);
        settling     = (select_changes != changes_seen) || (start_select !== test_out);
        first_edge   = started + (settling ? SETTLE + SYNC_CYCLES : 0);
    endtask

    task automatic raise_start();
        step();
        mark_start();
    endtask

    // A start raised together with a new select
    task automatic raise_start_selecting(input logic enable, input logic [1:0] index);
        step();
        select = enable;
        sel    = index;
        mark_start();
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
        toggles = chop_toggle - toggle_at[started % HISTORY];
        if (toggles != wanted)
            miss($sformatf("chop changed %0d times from the start to done, %0d expected",
                           toggles, wanted));
        for (int edge_at = started; edge_at <= done_edge; edge_at++) begin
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

    // test_out must take the select given with the start by the edge that
    // takes the start, and hold it to done
    task automatic check_select();
        int taken;
        taken = started + SYNC_CYCLES;
        if (done_select !== start_select)
            miss($sformatf("test_out %b at done, %b selected with the start", done_select, start_select));
        for (int edge_at = taken + 1; edge_at <= done_edge; edge_at++) begin
            if (select_at[edge_at % HISTORY] !== done_select) begin
                miss($sformatf("test_out %b %0d cycles after the start was taken, %b at done",
                               select_at[edge_at % HISTORY], edge_at - taken, done_select));
                return;
            end
        end
        if (changes_at[done_edge % HISTORY] != changes_at[(taken + 1) % HISTORY])
            miss("test_out changed between the start and done");
        changes_seen = changes_at[done_edge % HISTORY];
    endtask

    // Start is taken two edges after it is first sampled, which opens the
    // window unless a settle phase comes first, and done, code and flag of
    // the conversion come SYNC_CYCLES after the window closes.
    task automatic check_conversion(input int window);
        int  due;
        int  edges;
        int  first;
        int  last;
        real span_s;
        real current;
        real expected;

        due = first_edge + window + SYNC_CYCLES;

        // outputs cleared when the start is taken, and through a settle phase
        if (clk_count <= first_edge + SYNC_CYCLES) begin
            while (clk_count < first_edge + SYNC_CYCLES) begin
                step();
                if (clk_count >= started + SYNC_CYCLES
                        && (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0)) begin
                    miss($sformatf("code %0d, flag %b, done %b, chop %b %0d cycles after the start was taken",
                                   code, flag, done, chop, clk_count - started - SYNC_CYCLES));
                    break;
                end
            end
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
            miss($sformatf("done rose %0d cycles after the start was first sampled, %0d expected",
                           done_edge - started, due - started));
        while (clk_count < done_edge)
            step();
        // Icarus 13 takes the branch of if ($isunknown(...)) even when it
        // returns 0, so unknown bits are found by the reduction instead.
        if (^{code, flag} === 1'bx)
            miss($sformatf("code %b and flag %b unknown at done", code, flag));
        code_read = code;
        flag_read = flag;

        check_chop(window);
        check_select();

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
        $display("conversion %s: window %0d, clk %.3f MHz, chop_en %b, test_out %b, settle %0d, copy %.3f uA, code %0d, edges %0d, transfer %.2f, limit %0d, flag %b",
                 case_name, window, 1e-6 * window / span_s, chopped, done_select,
                 settling ? SETTLE : 0, 1e6 * current, code_read, edges, expected, limit, flag_read);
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

    // One conversion from a start raised together with test and sel
    task automatic convert_selecting(input int window, input int limit_value, input logic enable,
                                     input logic [1:0] index);
        set_inputs(window, limit_value);
        raise_start_selecting(enable, index);
        wait_cycles(2);
        start = 1'b0;
        check_conversion(window);
    endtask

    // Reset clears the settle mark with test_out, so only changes after the
    // release count
    task automatic reset_pulse(input int count);
        step();
        rst_n = 1'b0;
        #1;
        if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0 || test_out !== 4'b0000)
            miss($sformatf("code %0d, flag %b, done %b, chop %b, test_out %b 1 ns after rst_n fell",
                           code, flag, done, chop, test_out));
        for (int i = 0; i < count; i++) begin
            step();
            if (code !== 10'd0 || flag !== 1'b0 || done !== 1'b0 || chop !== 1'b0 || test_out !== 4'b0000)
                miss($sformatf("code %0d, flag %b, done %b, chop %b, test_out %b during reset",
                               code, flag, done, chop, test_out));
        end
        rst_n        = 1'b1;
        changes_seen = select_changes;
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
        raise_start();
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
    // Cases of the domain select
    // -------------------------------------------------------------------------
    // The second channel copies with a gain and offset of its own, so a window
    // on the wrong channel, or across both, misses the transfer. test_out
    // follows test and sel one cycle after the two synchroniser flops, while
    // idle or from done when they changed inside a conversion, and two cycles
    // later after reset, whose release is synchronised too.
    localparam int FOLLOW = SYNC_CYCLES + 1;

    task automatic expect_select(input logic [3:0] wanted, input int cycles, input string cause);
        int waited;
        for (waited = 0; waited < cycles && test_out !== wanted; waited++)
            step();
        if (test_out !== wanted)
            miss($sformatf("test_out %b, not %b, %0d cycles after %s", test_out, wanted, cycles, cause));
    endtask

    task automatic follow_select(input logic enable, input logic [1:0] index);
        step();
        select = enable;
        sel    = index;
        expect_select(domain_decode(enable, index), FOLLOW, "test and sel were set");
    endtask

    task automatic expect_settle(input logic wanted);
        if (settling != wanted)
            miss($sformatf("the case's start %s, against its purpose",
                           settling ? "settled" : "did not settle"));
    endtask

    task automatic select_cases();
        int changes;
        dual = 1'b1;

        // selected while idle, then again with the same select
        begin_case("select_first_domain_while_idle");
        set_load(20e-6, 1'b1);
        follow_select(1'b1, 2'd0);
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b1);
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b0);
        end_case();

        // start raised together with a new sel, both ways, both windows
        begin_case("select_start_with_new_sel");
        convert_selecting(WINDOW_SHORT, 30, 1'b1, 2'd1);
        expect_settle(1'b1);
        convert_selecting(WINDOW_LONG, 400, 1'b1, 2'd0);
        expect_settle(1'b1);
        convert_selecting(WINDOW_LONG, 400, 1'b1, 2'd1);
        expect_settle(1'b1);
        convert_selecting(WINDOW_SHORT, 30, 1'b1, 2'd1);
        expect_settle(1'b0);
        end_case();

        // The select is read from the pins when the start is taken, so a sel
        // that the synchroniser has not passed yet is still taken with it.
        begin_case("select_sel_one_cycle_after_start");
        set_inputs(WINDOW_SHORT, 30);
        raise_start();
        step();
        sel          = 2'd0;
        start_select = domain_decode(select, sel);
        settling     = 1'b1;
        first_edge   = started + SETTLE + SYNC_CYCLES;
        step();
        start = 1'b0;
        check_conversion(WINDOW_SHORT);
        end_case();

        begin_case("select_start_with_new_sel_50ua");
        set_load(50e-6, 1'b1);
        convert_selecting(WINDOW_SHORT, 30, 1'b1, 2'd1);
        expect_settle(1'b1);
        convert_selecting(WINDOW_SHORT, 30, 1'b1, 2'd0);
        expect_settle(1'b1);
        end_case();

        // a change long before the start still settles it
        begin_case("select_changed_long_before_start");
        set_load(20e-6, 1'b1);
        follow_select(1'b1, 2'd1);
        wait_cycles(4 * SETTLE);
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b1);
        end_case();

        // sel changed inside a window acts only after done
        begin_case("select_sel_change_during_window");
        set_inputs(WINDOW_LONG, 400);
        raise_start();
        wait_cycles(2);
        start = 1'b0;
        while (clk_count < first_edge + WINDOW_LONG / 4)
            step();
        sel = 2'd0;
        check_conversion(WINDOW_LONG);
        expect_settle(1'b0);
        expect_select(4'b0001, FOLLOW, "done");
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b1);
        end_case();

        // and inside a settle phase
        begin_case("select_sel_change_during_settle");
        set_inputs(WINDOW_SHORT, 30);
        raise_start_selecting(1'b1, 2'd1);
        wait_cycles(2);
        start = 1'b0;
        wait_cycles(SETTLE / 2);
        sel = 2'd0;
        check_conversion(WINDOW_SHORT);
        expect_settle(1'b1);
        expect_select(4'b0001, FOLLOW, "done");
        end_case();

        // test changed inside a window acts only after done
        begin_case("select_test_change_during_window");
        set_inputs(WINDOW_SHORT, 30);
        raise_start();
        wait_cycles(2);
        start = 1'b0;
        while (clk_count < first_edge + WINDOW_SHORT / 2)
            step();
        select = 1'b0;
        check_conversion(WINDOW_SHORT);
        expect_select(4'b0000, FOLLOW, "done");
        convert(WINDOW_SHORT, 0);
        expect_settle(1'b1);
        end_case();

        // test low keeps every test_out low, whatever sel
        begin_case("select_test_low");
        follow_select(1'b1, 2'd1);
        follow_select(1'b0, 2'd1);
        changes = select_changes;
        for (int index = 0; index < 4; index++) begin
            follow_select(1'b0, 2'(index));
            convert_selecting(WINDOW_SHORT, 0, 1'b0, 2'(3 - index));
        end
        if (select_changes != changes)
            miss($sformatf("test_out changed %0d times with test low", select_changes - changes));
        end_case();

        // the two domains that porci_dual does not build convert no channel
        begin_case("select_unbuilt_domains");
        convert_selecting(WINDOW_SHORT, 0, 1'b1, 2'd2);
        expect_settle(1'b1);
        convert_selecting(WINDOW_SHORT, 0, 1'b1, 2'd3);
        expect_settle(1'b1);
        end_case();

        // reset clears test_out, in a settle phase or with a domain selected,
        // and the first start after it settles again
        begin_case("select_reset_clears");
        follow_select(1'b1, 2'd1);
        set_inputs(WINDOW_SHORT, 30);
        raise_start_selecting(1'b1, 2'd0);
        wait_cycles(2);
        start = 1'b0;
        wait_cycles(SETTLE / 2);
        reset_pulse(4);
        expect_select(4'b0001, SYNC_CYCLES + FOLLOW, "the release of rst_n");
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b1);
        follow_select(1'b1, 2'd1);
        reset_pulse(4);
        expect_select(4'b0010, SYNC_CYCLES + FOLLOW, "the release of rst_n");
        convert(WINDOW_SHORT, 30);
        expect_settle(1'b1);
        end_case();

        // settle phase at both ends of the clock range
        set_clock(10.0);
        begin_case("select_start_with_new_sel_10mhz");
        convert_selecting(WINDOW_LONG, 400, 1'b1, 2'd0);
        expect_settle(1'b1);
        end_case();

        set_clock(1.0);
        begin_case("select_start_with_new_sel_1mhz");
        convert_selecting(WINDOW_SHORT, 30, 1'b1, 2'd1);
        expect_settle(1'b1);
        end_case();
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
        rst_n        = 1'b1;
        changes_seen = select_changes;
        wait_cycles(4);

        if (suite == "nominal")
            nominal_cases();
        else if (suite == "fast")
            fast_cases();
        else if (suite == "offset")
            offset_cases();
        else if (suite == "select")
            select_cases();
        else
            $fatal(1, "porci_conv_tb: no suite %s", suite);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
