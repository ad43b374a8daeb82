* ==============================================================================
* dual_convert_logic.inc   porci_conv in d_cosim selecting a domain
* ==============================================================================
* The Icarus image is linked into the run folder by the bench script, because
* vvp opens it relative to ngspice's working folder.

* ------------------------------------------------------------------------------
* Clock through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
* clk reaches only the logic's bridge, so it carries no load capacitor. With
* 20 fF on it, the 2 ps time constant cost about 17 time points at each edge
* (5 ns step). An event clock (d_osc) was tried as well, but the analog step
* that reached one of its edges was at times rejected after Icarus had run to
* it, which d_cosim cannot take back ('time reversal in Icarus Shim VPI').
VCLKS  CLKS 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK   CLKS CLK 100

* ------------------------------------------------------------------------------
* Conversion logic in Icarus
* ------------------------------------------------------------------------------
* A single bridge threshold keeps the inputs out of the unknown state, which
* Icarus would take as a second rising edge.
ABRIDGE [CLK OSC RST START TEST SEL0 HIGH 0] [dclk dosc drst dstart dtest dsel0 dhigh dlow]
+       bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* din = {clk, osc, rst_n, start, short_win, chop_en, test, sel, limit}, limit = 16.
* The tester's test is the TEST pin, and sel[1] stays low.
ACONV  [dclk dosc drst dstart dhigh dhigh dtest dlow dsel0
+       dlow dlow dlow dlow dlow dhigh dlow dlow dlow dlow]
+      [dtest3 dtest2 dtest1 dtest0 dchop ddone dflag dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      porci_conv_cosim
.model porci_conv_cosim d_cosim simulation="ivlng" delay=0.1n
+      sim_args=["porci_conv_cosim.vvp"]

* Code, flag and done stay events, which each run dumps with eprvcd, so the
* code bits, which change every second cycle of a window, set no analog time
* points.

* ------------------------------------------------------------------------------
* TEST1, TEST2 and CHOP through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
ADRIVE [dtest0 dtest1 dchop] [TEST1S TEST2S CHOPS] bridge_drive
.model bridge_drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
RTEST1 TEST1S TEST1 100
RTEST2 TEST2S TEST2 100
RCHOP  CHOPS  CHOP  100
