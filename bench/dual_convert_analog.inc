* ==============================================================================
* dual_convert_analog.inc   Dual convert bench circuit, loads and sources
* ==============================================================================
* Each domain's load has a trimmed length of its own, so the bench script
* writes a second copy of porci_load whose length is lload_second, and sets
* both lengths. A zero-volt meter on each select cell's ramp end gives that
* channel's current into VRAMP. VDD2, sel and start come from the case's own
* file.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.include porci_load.spice
.param vth  = 0.6
.param tclk = 100n

* KLU took a 10 us oscillator run on porci_dual from 136 to 94 s at tt,
* with the same time points as the default solver
.option klu

* ------------------------------------------------------------------------------
* Analog part
* ------------------------------------------------------------------------------
XTOP    VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP1 VRAMP2 VRAMP
+       porci_dual_core
VMETER1 VRAMP1 VRAMP 0
VMETER2 VRAMP2 VRAMP 0
VLOAD1  VMON1 VLOAD1 0
XLOAD1  VLOAD1 0 STEP  porci_load
VLOAD2  VMON2 VLOAD2 0
XLOAD2  VLOAD2 0 STEP  porci_load_second
COSC    OSC 0 20f

* ------------------------------------------------------------------------------
* Sources through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
* TEST rises with the supplies, as in the single porci's convert bench, and
* the first selection follows at 1.3 us. With TEST rising 0.1 us after the
* supplies instead, the one-shot fired again and again for 130 ns before the
* comparator's bias arrived and held the reset switch on, which took the first
* 5 us of a run from 4,300 to 9,900 time points at tt and from 5,800 to 9,300
* at slow (5 ns step). The copy started the same either way.
VDD    VDD  0 PWL(0 0 1u {vdd})
VDD1   VDD1 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0
VRSTS  RSTS 0 PWL(0 0 1.1u 0 1.101u {vdd})
RRST   RSTS RST 100
CRST   RST 0 20f
VHIGH  HIGH 0 {vdd}
