* ==============================================================================
* dual_convert_trim.inc   Load trim on a channel of porci_dual
* ==============================================================================
* The load sits on channel 1, whose header is the one each domain has. The
* bench script sets lload and iload, and porci_trim.inc follows.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.include porci_load.spice
.param vth        = 0.6
.param test_level = 0

* KLU, as in the conversion runs
.option klu

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XTOP   VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP VRAMP VRAMP
+      porci_dual_core
VLOAD  VMON1 VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Both channels and the shared blocks stay in off mode, as the trim asks.
VDD    VDD  0 PWL(0 0 1u {vdd})
VDD1   VDD1 0 PWL(0 0 1u {vdd})
VDD2   VDD2 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
RTEST1 TEST1 0 100
RTEST2 TEST2 0 100
RCHOP  CHOP 0 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0
