// =============================================================================
// porci_clock_gate.sv   Latch-based clock gate
// =============================================================================

`timescale 1ns/1ps

// The enable is latched while clk is low, so the gated clock never glitches.
// Synthesis takes the kit's integrated gate, which the platform keeps out of
// its own mapping, and simulation a latch and an AND of the same function.
module porci_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gated = clk & enable_latched;
`endif

endmodule
