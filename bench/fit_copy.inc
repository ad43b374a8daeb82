* ==============================================================================
* fit_copy.inc   Model fit circuit, copy path with the ramp held
* ==============================================================================
* VRAMP is held at half the threshold through a zero-volt meter on MK's drain,
* and VTH is raised to 1.0 V so that the comparator stays idle. The bench
* script sets lload, the time of the load step and the CHOP state.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload     = 30u
.param tstep     = 1
.param chopstate = 0

* ------------------------------------------------------------------------------
* Copy path and load
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
RHOLD  VRAMP HOLD 1m
VHOLD  HOLD 0 0.3
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Off bypass current
* ------------------------------------------------------------------------------
* A second header in off mode has its VCOPY held at VMON's voltage, so its MC
* sees the gate, source and drain that MB sees in test mode. MC's four units
* are drawn like MB's, so the meter reads MB's off current at the running
* drop. MK's drain is tied to its source and well, so MK adds nothing.
XOFF   VDD 0 VMONOFF VCOPYOFF VDD VCOPYOFF 0 TESTBOFF  porci_header
VOFF   VCOPYOFF HELD 0
EOFF   HELD 0 VMON 0 1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 PWL(0 0 1u {chopstate * vdd})
RCHOP  CHOPS CHOP 100
* VTH rises with the supply. Held above a supply still ramping, it let the
* oscillator's one-shot fire again and again at slow (design notes 2.34).
VTHS   VTHS 0 PWL(0 0 1u 1.0)
RVTH   VTHS VTH 10k
VSTEPS STEPS 0 PWL(0 0 {tstep} 0 {tstep + 1n} {vdd})
RSTEP  STEPS STEP 100
