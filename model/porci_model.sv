// =============================================================================
// porci_model.sv   Real-number model of the copy path and oscillator
// =============================================================================

`timescale 1ns/1ps

module porci_model
    import porci_plusargs::*;
(
    input  real  iddq,
    input  logic test,
    input  logic chop,
    input  logic channel,
    output real  icopy,
    output real  vramp,
    output logic osc
);

    // -------------------------------------------------------------------------
    // Parameters from the block fit
    // -------------------------------------------------------------------------
    // Every parameter must be given as a plusarg, so that a bench never runs on
    // figures that its own fit did not make.
    real charge;        // Q = Cramp (VTH - residue), C
    real dead_time;     // td, comparator lag and reset pulse, s
    real threshold;     // VTH, V
    real residue;       // ramp level left by the reset, V
    real gain;          // copy gain, first channel
    real offset;        // fixed copy offset, first channel, A
    real gain_2;        // copy gain, second channel
    real offset_2;      // fixed copy offset, second channel, A
    real offset_chop;   // copy offset whose sign follows CHOP, A
    real leakage;       // off bypass device current, A
    real tau;           // copy settling time constant, s

    real cramp;         // derived ramp capacitance, F

    initial begin
        charge      = 1e-12 * real_plusarg("porci_model", "q_pc");
        dead_time   = 1e-9  * real_plusarg("porci_model", "td_ns");
        threshold   =         real_plusarg("porci_model", "vth_v");
        residue     = 1e-3  * real_plusarg("porci_model", "residue_mv");
        gain        =         real_plusarg("porci_model", "gain");
        offset      = 1e-9  * real_plusarg("porci_model", "offset_na");
        gain_2      =         real_plusarg("porci_model", "gain_2");
        offset_2    = 1e-9  * real_plusarg("porci_model", "offset_2_na");
        offset_chop = 1e-9  * real_plusarg("porci_model", "offset_chop_na");
        leakage     = 1e-9  * real_plusarg("porci_model", "leak_na");
        tau         = 1e-9  * real_plusarg("porci_model", "tau_ns");
        if (charge <= 0.0 || dead_time <= 0.0 || tau <= 0.0 || threshold <= residue)
            $fatal(1, "porci_model: Q, td, tau and VTH - residue must be positive");
        cramp = charge / (threshold - residue);
    end

    // -------------------------------------------------------------------------
    // Copy path
    // -------------------------------------------------------------------------
    // Settled copy: Icopy = gain (IDDQ - Ileak) + offset +- offset_chop in test
    // mode, none off. The chopped part adds in state 0 and subtracts in state 1.
    // The PMOS cascode can only source current, so the copy never goes negative.
    // Channel 0 is the first channel, with gain and offset, and the single
    // porci's own. Channel 1 is the second, with gain_2 and offset_2. IDDQ is
    // the selected domain's.
    function automatic real settled_copy(input real load, input logic mode, input logic state,
                                         input logic index);
        real value;
        value = index ? gain_2 * (load - leakage) + offset_2 : gain * (load - leakage) + offset;
        value = mode ? value + (state ? -offset_chop : offset_chop) : 0.0;
        return (value > 0.0) ? value : 0.0;
    endfunction

    // First-order settling from i_start towards i_final over s seconds
    function automatic real copy_at(input real i_start, input real i_final, input real s);
        return i_final + (i_start - i_final) * $exp(-s / tau);
    endfunction

    // Charge delivered over s seconds, the integral of copy_at
    function automatic real charge_in(input real i_start, input real i_final, input real s);
        return i_final * s + (i_start - i_final) * tau * (1.0 - $exp(-s / tau));
    endfunction

    // -------------------------------------------------------------------------
    // Next threshold crossing
    // -------------------------------------------------------------------------
    // Time for the ramp to gain the charge needed, or a negative value when the
    // settling current never delivers it. The charge grows with s, so bisection
    // on a bracket always converges.
    localparam int BISECTIONS = 60;

    function automatic real time_to_charge(input real i_start, input real i_final, input real needed);
        real low, high, middle;
        if (needed <= 0.0)
            return 0.0;
        if (i_final <= 0.0) begin
            if ((i_start - i_final) * tau <= needed)
                return -1.0;
            return -tau * $ln(1.0 - needed / ((i_start - i_final) * tau));
        end
        low  = 0.0;
        high = (needed + ((i_start > i_final) ? 0.0 : (i_final - i_start) * tau)) / i_final;
        for (int k = 0; k < BISECTIONS; k++) begin
            middle = 0.5 * (low + high);
            if (charge_in(i_start, i_final, middle) < needed) low = middle;
            else                                            high = middle;
        end
        return high;
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // The copy and ramp are stored at the last event and advanced from there in
    // closed form, so time is never stepped between crossings.
    real  t_state;      // time of the stored state, s
    real  i_state;      // copy at t_state, A
    real  i_target;     // settled copy for the present inputs, A
    real  v_state;      // ramp at t_state, V
    logic mode_state;   // test mode in force since t_state
    logic resetting;    // inside the dead time, ramp held

    function automatic real now_s();
        return 1e-9 * $realtime;
    endfunction

    // Bring the stored state up to the present time. The interval ran in the
    // mode stored with the state, which the present input may already have left.
    task automatic advance();
        real s;
        s = now_s() - t_state;
        if (!resetting && mode_state)
            v_state = v_state + charge_in(i_state, i_target, s) / cramp;
        i_state = copy_at(i_state, i_target, s);
        t_state = now_s();
    endtask

    // Outputs hold the state of the last event
    always @* begin
        icopy = i_state;
        vramp = v_state;
    end

    // -------------------------------------------------------------------------
    // Oscillator
    // -------------------------------------------------------------------------
    // OSC is high through the dead time, one pulse a period, as the transistor
    // oscillator's reset pulse is. Off mode holds the ramp at ground.
    real  wait_s;
    real  t_crossing;
    logic timed_out;

    initial begin
        osc        = 1'b0;
        resetting  = 1'b0;
        t_state    = 0.0;
        t_crossing = 0.0;
        i_state    = 0.0;
        v_state    = 0.0;
        #0;
        i_target   = settled_copy(iddq, test, chop, channel);
        mode_state = test;

        forever begin
            if (resetting)
                wait_s = t_crossing + dead_time - now_s();
            else if (test)
                wait_s = time_to_charge(i_state, i_target, cramp * (threshold - v_state));
            else
                wait_s = -1.0;
            if (resetting && wait_s < 0.0)
                wait_s = 0.0;

            // Whichever comes first, the next event or a change of the inputs
            timed_out = 1'b0;
            fork : wait_event
                begin
                    if (wait_s >= 0.0) begin
                        #(1e9 * wait_s);
                        timed_out = 1'b1;
                        disable wait_event;
                    end else begin
                        @(iddq or test or chop or channel);
                    end
                end
                begin
                    @(iddq or test or chop or channel);
                    disable wait_event;
                end
            join

            advance();
            if (timed_out && resetting) begin
                // dead time over, the ramp restarts from its residue
                resetting = 1'b0;
                osc       = 1'b0;
                v_state   = residue;
            end else if (timed_out) begin
                // threshold reached
                resetting  = 1'b1;
                osc        = 1'b1;
                v_state    = threshold;
                t_crossing = now_s();
            end else begin
                // inputs changed
                i_target   = settled_copy(iddq, test, chop, channel);
                mode_state = test;
                if (!test) begin
                    resetting = 1'b0;
                    osc       = 1'b0;
                    v_state   = 0.0;
                end
            end
        end
    end

endmodule
