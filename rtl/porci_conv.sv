// =============================================================================
// porci_conv.sv   Oscillator period counter, window, flag and domain select
// =============================================================================

// -----------------------------------------------------------------------------
// Clock-domain crossings
// -----------------------------------------------------------------------------
//   CDC-GRAY   osc_gray[7:0]       OSC -> clk    two-flop synchroniser, Gray coded, released by rst_n
//   CDC-START  start               pin -> clk    two-flop synchroniser, edge detect after it,
//                                                 reset straight from rst_n
//   CDC-RST    rst_n               pin -> clk    async assert, two-flop synchronised release
//   CDC-ORST   rst_n               pin -> OSC    async assert and release, no synchroniser
//   STATIC     limit, short_win,   pin -> clk    held steady by the tester during a conversion,
//              chop_en                           short_win and chop_en taken at the start
//   CDC-SELECT test, sel[1:0]      pin -> clk    two-flop synchroniser on a clock gated off
//                                                 through a settle phase and a window
//   STATIC     test, sel[1:0]      pin -> clk    taken straight from the pins at a start, so they
//                                                 must not change from start's rise until it is taken
//   CDC-TEST   test_out[3:0]       clk -> VDDk   straight from flops, level shifted in each channel
//   CDC-CHOP   chop                clk -> OTA    straight from a flop, so the chopper's switches
//                                                 never see a glitch

`timescale 1ns/1ps

module porci_conv (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       short_win,
    input  logic       chop_en,
    input  logic       test,
    input  logic [1:0] sel,
    input  logic       osc,
    input  logic [9:0] limit,
    output logic [9:0] code,
    output logic       flag,
    output logic       done,
    output logic       chop,
    output logic [3:0] test_out
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    localparam int         COUNT_BITS   = 8;
    localparam int         SUM_BITS     = 11;
    localparam int         WINDOW_LONG  = 1024;
    localparam int         WINDOW_SHORT = 64;
    localparam int         SYNC_STAGES  = 2;
    localparam int         SETTLE       = 64;
    localparam logic [9:0] CODE_MAX     = 10'd1023;

    // -------------------------------------------------------------------------
    // Gray code helpers
    // -------------------------------------------------------------------------
    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // -------------------------------------------------------------------------
    // OSC domain: Gray counter
    // -------------------------------------------------------------------------
    // CDC-ORST: the reset is released straight from rst_n. The first OSC edge
    // after reset moves bit 0 alone, so an edge close to the release leaves
    // 0 or 1 and never a wrong count.
    logic [COUNT_BITS-1:0] osc_gray;
    logic [COUNT_BITS-1:0] osc_binary_next;

    assign osc_binary_next = gray_to_binary(osc_gray) + 1'b1;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) osc_gray <= '0;
        else        osc_gray <= osc_binary_next ^ (osc_binary_next >> 1);
    end

    // -------------------------------------------------------------------------
    // clk domain: reset synchroniser (CDC-RST)
    // -------------------------------------------------------------------------
    (* async_reg = "true" *) logic [1:0] sync_rst;
    logic rst_clk_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync_rst <= 2'b00;
        else        sync_rst <= {sync_rst[0], 1'b1};
    end

    assign rst_clk_n = sync_rst[1];

    // -------------------------------------------------------------------------
    // clk domain: input synchronisers (CDC-GRAY, CDC-START)
    // -------------------------------------------------------------------------
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] sync_gray_meta;
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] sync_gray;
    (* async_reg = "true" *) logic [1:0]            sync_start;
    logic                                           start_last;

    // The Gray synchronisers are released by rst_n, as the OSC counter is, so
    // that they follow it from the first clk edge. A release two cycles later
    // would hold zero while the counter runs, and the first window after
    // reset would add those edges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_gray_meta <= '0;
            sync_gray      <= '0;
        end else begin
            sync_gray_meta <= osc_gray;
            sync_gray      <= sync_gray_meta;
        end
    end

    // The start path is released by rst_n itself, not by the synchronised
    // reset, so a start raised one clk cycle after rst_n is still seen. It
    // resets high, so a start held through reset is no edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_start <= 2'b11;
            start_last <= 1'b1;
        end else begin
            sync_start <= {sync_start[0], start};
            start_last <= sync_start[1];
        end
    end

    // -------------------------------------------------------------------------
    // Gray to binary and per-step difference
    // -------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] sample;
    logic [COUNT_BITS-1:0] sample_last;
    logic [COUNT_BITS-1:0] delta;

    assign sample = gray_to_binary(sync_gray);

    // The difference wraps modulo 256 on purpose. A shorted load, whose copy
    // MC limits near 250 uA, gives about 27 OSC edges in one cycle of a 1 MHz
    // clk, so about 54 in a step of two cycles, far fewer than 256, and the
    // wrap never aliases.
    assign delta = sample - sample_last;

    // -------------------------------------------------------------------------
    // Saturating accumulation
    // -------------------------------------------------------------------------
    logic [SUM_BITS-1:0] sum;
    logic [9:0]          code_next;

    // One step's difference on top of a full code still fits in SUM_BITS
    assign sum       = SUM_BITS'(code) + SUM_BITS'(delta);
    assign code_next = (sum > SUM_BITS'(CODE_MAX)) ? CODE_MAX : sum[9:0];

    // -------------------------------------------------------------------------
    // Chop toggles
    // -------------------------------------------------------------------------
    // The counted window opens at the clk edge where the synchronisers first
    // sample start and the OSC count, SYNC_STAGES edges before busy rises, so
    // each toggle is decoded that much earlier in cycle. chop then rises a
    // quarter and falls three quarters of the window after it opened, and
    // holds each state for half the counted window.
    function automatic logic [9:0] toggle_cycle(input int window, input int quarters);
        return 10'(quarters * window / 4 - SYNC_STAGES - 1);
    endfunction

    localparam logic [9:0] RISE_SHORT = toggle_cycle(WINDOW_SHORT, 1);
    localparam logic [9:0] FALL_SHORT = toggle_cycle(WINDOW_SHORT, 3);
    localparam logic [9:0] RISE_LONG  = toggle_cycle(WINDOW_LONG,  1);
    localparam logic [9:0] FALL_LONG  = toggle_cycle(WINDOW_LONG,  3);

    // -------------------------------------------------------------------------
    // Settle phase
    // -------------------------------------------------------------------------
    // A start taken after test_out changed, at that start or at any time since
    // the last window, first runs a settle phase on the cycle counter. The
    // phase ends SYNC_STAGES cycles after SETTLE, where the next window's
    // reference sample is taken, so that the counted window opens exactly
    // SETTLE cycles after the change.
    localparam logic [9:0] SETTLE_END = 10'(SETTLE + SYNC_STAGES - 1);

    // -------------------------------------------------------------------------
    // Window decode
    // -------------------------------------------------------------------------
    logic       start_edge;
    logic       busy;
    logic       settle;
    logic       window_short;
    logic       window_chop;
    logic       cycle_odd;
    logic [8:0] cycle_pairs;
    logic [9:0] cycle;
    logic       settle_end;
    logic       window_end;
    logic       chop_rise;
    logic       chop_fall;

    assign start_edge = sync_start[1] & ~start_last;
    assign cycle      = {cycle_pairs, cycle_odd};
    assign settle_end = settle & (cycle == SETTLE_END);
    assign window_end = ~settle & (window_short ? (cycle == 10'(WINDOW_SHORT - 1))
                                                : (cycle == 10'(WINDOW_LONG - 1)));
    assign chop_rise  = ~settle & window_chop & (cycle == (window_short ? RISE_SHORT : RISE_LONG));
    assign chop_fall  = ~settle & (cycle == (window_short ? FALL_SHORT : FALL_LONG));

    // -------------------------------------------------------------------------
    // Domain decode
    // -------------------------------------------------------------------------
    function automatic logic [3:0] domain_decode(input logic enable, input logic [1:0] index);
        return enable ? 4'b0001 << index : 4'b0000;
    endfunction

    (* async_reg = "true" *) logic [2:0] sync_select_meta;
    (* async_reg = "true" *) logic [2:0] sync_select;
    logic [3:0]                          select_pins;
    logic [3:0]                          select_synced;
    logic                                select_moved;

    // A start reads test and sel straight from the pins. A select raised
    // together with start may reach the end of its synchroniser a cycle after
    // the start is taken, but by then the pins have been steady for two cycles.
    assign select_pins   = domain_decode(test, sel);
    assign select_synced = domain_decode(sync_select[2], sync_select[1:0]);
    assign select_moved  = select_synced != test_out;

    // -------------------------------------------------------------------------
    // Clock gates
    // -------------------------------------------------------------------------
    // Inside a window the code takes one difference every second cycle, on
    // the step clock, and the control registers change only at the end of a
    // settle phase, the chop toggles and the end, on the event clock. While
    // idle the step clock runs every cycle, so the reference sample is fresh
    // when a window opens, and so does the select clock of the select
    // synchroniser, whose output moves test_out on the event clock.
    // The gates took the flow's power reading at 8 MHz from 40.7 to 37.0 uW.
    logic step_enable;
    logic event_enable;
    logic clk_step;
    logic clk_event;
    logic clk_select;

    assign step_enable  = ~busy | cycle_odd;
    assign event_enable = busy ? (settle_end | window_end | chop_rise | chop_fall)
                               : (start_edge | select_moved);

    porci_clock_gate step_gate (
        .clk    (clk),
        .enable (step_enable),
        .gated  (clk_step)
    );

    porci_clock_gate event_gate (
        .clk    (clk),
        .enable (event_enable),
        .gated  (clk_event)
    );

    porci_clock_gate select_gate (
        .clk    (clk),
        .enable (~busy),
        .gated  (clk_select)
    );

    // -------------------------------------------------------------------------
    // Cycle parity, every cycle
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n)      cycle_odd <= 1'b0;
        else if (busy)       cycle_odd <= ~cycle_odd;
        else if (start_edge) cycle_odd <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Accumulation, every second cycle of a window
    // -------------------------------------------------------------------------
    // The reference sample follows every step, so a new window adds no earlier
    // counts. Each step adds the OSC edges of its two cycles, and the last
    // step closes the window, since both windows hold an even number of cycles.
    // The code stays at zero through a settle phase, whose last step is odd
    // and opens the window.
    always_ff @(posedge clk_step or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            sample_last <= '0;
            cycle_pairs <= '0;
            code        <= '0;
        end else begin
            sample_last <= sample;
            if (!busy) begin
                if (start_edge) begin
                    cycle_pairs <= '0;
                    code        <= '0;
                end
            end else if (cycle_odd) begin
                cycle_pairs <= settle_end ? '0 : cycle_pairs + 1'b1;
                code        <= settle ? '0 : code_next;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Select synchroniser (CDC-SELECT), while idle
    // -------------------------------------------------------------------------
    // The stages hold through a settle phase and a window, so that test_out
    // takes no value that the pins held inside one.
    always_ff @(posedge clk_select or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            sync_select_meta <= '0;
            sync_select      <= '0;
        end else begin
            sync_select_meta <= {test, sel};
            sync_select      <= sync_select_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Select, window, flag and chop, while idle and at the events of a window
    // -------------------------------------------------------------------------
    // settle marks a change of test_out while idle and runs the settle phase
    // once the next start is taken.
    always_ff @(posedge clk_event or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            busy         <= 1'b0;
            settle       <= 1'b0;
            window_short <= 1'b0;
            window_chop  <= 1'b0;
            flag         <= 1'b0;
            done         <= 1'b0;
            chop         <= 1'b0;
            test_out     <= '0;
        end else if (!busy) begin
            if (start_edge) begin
                busy         <= 1'b1;
                settle       <= settle | (select_pins != test_out);
                window_short <= short_win;
                window_chop  <= chop_en;
                flag         <= 1'b0;
                done         <= 1'b0;
                test_out     <= select_pins;
            end else if (select_moved) begin
                settle       <= 1'b1;
                test_out     <= select_synced;
            end
        end else begin
            if (settle_end)     settle <= 1'b0;
            if (chop_rise)      chop <= 1'b1;
            else if (chop_fall) chop <= 1'b0;
            if (window_end) begin
                busy <= 1'b0;
                done <= 1'b1;
                flag <= (code_next > limit);
            end
        end
    end

endmodule
