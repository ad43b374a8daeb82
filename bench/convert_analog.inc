* ==============================================================================
* convert_analog.inc   Convert bench circuit, sources and load
* ==============================================================================
* rst_n is released at 6 us, five microseconds after TEST rises and so
* earlier than the datasheet asks, and start follows one clk cycle later. The
* first conversion after reset is the one judged. The bench script sets lload.
* A zero-volt meter between MK's drain and the ramp gives the copied current.
* CHOP is driven by the logic in the conversion run and held low in the trim.

.include ../netlist/porci.spice
.include porci_load.spice
.param vth        = 0.6
.param test_level = 1
.param tclk       = 125n

* ------------------------------------------------------------------------------
* Analog part
* ------------------------------------------------------------------------------
XTOP   VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0
VCLKS  CLKS 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK   CLKS CLK 100
CCLK   CLK 0 20f
VRSTS  RSTS 0 PWL(0 0 6u 0 6.001u {vdd})
RRST   RSTS RST 100
CRST   RST 0 20f
VSTRS  STRS 0 PWL(0 0 6.1u 0 6.101u {vdd})
RSTR   STRS START 100
CSTR   START 0 20f
VHIGH  HIGH 0 {vdd}
