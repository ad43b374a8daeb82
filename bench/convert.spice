* Porci convert bench
* ==============================================================================
* convert.spice   Whole circuit with porci_conv, 64-cycle window
* ==============================================================================
* rst_n is released at 11 us, ten microseconds after TEST rises, and start
* follows one clk cycle later, so the first conversion after reset is the one
* judged. The post script counts OSC edges in the window from the waveform.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 1.0
.param tclk  = 125n

* ------------------------------------------------------------------------------
* Analog part
* ------------------------------------------------------------------------------
XTOP   VDD 0 VMON TEST VTH OSC  porci
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0
VCLKS  CLKS 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK   CLKS CLK 100
CCLK   CLK 0 20f
VRSTS  RSTS 0 PWL(0 0 11u 0 11.001u {vdd})
RRST   RSTS RST 100
CRST   RST 0 20f
VSTRS  STRS 0 PWL(0 0 11.1u 0 11.101u {vdd})
RSTR   STRS START 100
CSTR   START 0 20f
VHIGH  HIGH 0 {vdd}

* ------------------------------------------------------------------------------
* Conversion logic in Icarus
* ------------------------------------------------------------------------------
* A single bridge threshold keeps the inputs out of the unknown state, which
* Icarus would take as a second rising edge.
ABRIDGE [CLK OSC RST START HIGH 0] [dclk dosc drst dstart dhigh dlow] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* din = {clk, osc, rst_n, start, short_win, limit}, limit = 30
ACONV  [dclk dosc drst dstart dhigh dlow dlow dlow dlow dlow dhigh dhigh dhigh dhigh dlow]
+      [ddone dflag dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] porci_conv_cosim
.model porci_conv_cosim d_cosim simulation="ivlng" delay=0.1n
+      sim_args=["$ROOT/build/cosim/porci_conv_cosim.vvp"]

ADAC   [ddone dflag dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      [DONE FLAG C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

.include porci_trim.inc

.control
set num_threads=1

* oscillator running for the measured run
alterparam vth = 0.6
reset
save v(osc) v(clk) v(start) v(done) v(flag) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vload)
tran 1n 21u
meas tran iddq avg i(vload) from=11u to=19u
let iddq_ua = 1e6*iddq
print iddq_ua

* the post script reads the waveform only when the load is within 3%
if abs(iddq/itarget - 1) lt 0.03
  set filetype=binary
  write convert.raw v(osc) v(clk) v(start) v(done) v(flag) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vload)
end
.endc
.end
