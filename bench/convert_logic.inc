* ==============================================================================
* convert_logic.inc   porci_conv in d_cosim with bridges
* ==============================================================================
* The Icarus image is linked into the run folder by the bench script, because
* vvp opens it relative to ngspice's working folder.

* ------------------------------------------------------------------------------
* Conversion logic in Icarus
* ------------------------------------------------------------------------------
* A single bridge threshold keeps the inputs out of the unknown state, which
* Icarus would take as a second rising edge.
ABRIDGE [CLK OSC RST START HIGH 0] [dclk dosc drst dstart dhigh dlow] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* din = {clk, osc, rst_n, start, short_win, chop_en, test, sel, limit}, limit = 30.
* The single porci holds test low and sel at zero, and its TEST stays a pin.
ACONV  [dclk dosc drst dstart dhigh dhigh dlow dlow dlow
+       dlow dlow dlow dlow dlow dhigh dhigh dhigh dhigh dlow]
+      [dtest3 dtest2 dtest1 dtest0 dchop ddone dflag dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      porci_conv_cosim
.model porci_conv_cosim d_cosim simulation="ivlng" delay=0.1n
+      sim_args=["porci_conv_cosim.vvp"]

ADAC   [ddone dflag dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      [DONE FLAG C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* ------------------------------------------------------------------------------
* CHOP through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
ACHOP  [dchop] [CHOPS] bridge_chop
.model bridge_chop dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
RCHOP  CHOPS CHOP 100
