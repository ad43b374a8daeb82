* ==============================================================================
* dual_convert_fit.inc   Oscillator transfer of porci_dual at a set ramp current
* ==============================================================================
* Both channels are attached and deselected, and their select cells' leakage,
* metered at each ramp end, adds to the source's current. A selected channel
* adds its MK drain, select switch and route to the ramp, which the fit
* leaves out. The function runs' periods at 5 and 50 uA agreed with the fit
* within 0.16% at tt and slow, 0.05 LSB at 50 uA. A fit with channel 1
* selected and unloaded was tried first, but its copy still fell from 7.5 to
* 0.4 uA over the spans as the loop shut MK off, and the periods spread.
* The bench script sets ilow, ihigh, tstart and tswap.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.param vth = 0.6

* KLU, as in the conversion runs
.option klu

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XTOP    VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP1 VRAMP2 VRAMP
+       porci_dual_core
VMETER1 VRAMP1 VRAMP 0
VMETER2 VRAMP2 VRAMP 0
IRAMP   0 VRAMP PWL(0 0 {tstart} 0 {tstart + 1n} {ilow} {tswap} {ilow} {tswap + 1n} {ihigh})
COSC    OSC 0 20f

* ------------------------------------------------------------------------------
* Sources through 100 ohm, 1 ns edges
* ------------------------------------------------------------------------------
* TEST rises with the supplies, as in the conversion runs, and the ramp
* source starts once the bias is up. With TEST 0.1 us after the supplies,
* 5,800 of 9,600 time points went to the one-shot firing while the
* comparator's bias started (10 us at tt, 5 ns step), and the periods agreed
* within 5 ps of 993 ns either way.
VDD     VDD  0 PWL(0 0 1u {vdd})
VDD1    VDD1 0 PWL(0 0 1u {vdd})
VDD2    VDD2 0 PWL(0 0 1u {vdd})
VTESTS  TESTS 0 PWL(0 0 1u {vdd})
RTEST   TESTS TEST 100
RTEST1  TEST1 0 100
RTEST2  TEST2 0 100
RCHOP   CHOP  0 100
VTHS    VTHS 0 {vth}
RVTH    VTHS VTH 10k
