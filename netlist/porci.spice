* ==============================================================================
* porci.spice   Analog top with estimated wire loads
* ==============================================================================
* porci_core brings out the loop's break point (VOTA, VGATE) and both ends of
* the ramp connection (VCHARGE, VRAMP) so that the benches can open the loop
* or measure the copied current. porci closes both.

.subckt porci_core VDD VSS VMON TEST VTH OSC VOTA VGATE VCHARGE VRAMP CHOP

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XHEADER  VDD VSS VMON VCOPY VGATE VCHARGE TEST TESTB        porci_header
XOTA     VDD VSS VMON VCOPY VOTA IOTA TEST TESTB CHOP       porci_ota
XBIAS    VDD VSS TEST TESTB TEST VSS IOTA VSS IOSC          porci_bias
XOSC     VDD VSS VRAMP VTH OSC IOSC TEST TESTB              porci_osc

* The bias's first OTA output follows TEST, and the second, which serves a
* second channel in porci_dual, stays off with its line grounded as a
* disabled OTA's would be.

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Placement puts the OTA beside the header and the oscillator beside the
* ramp capacitor, so the sense lines are short and VRAMP is the long run.
CWMON    VMON    VSS  200f   ; rail to the monitored block
CWCOPY   VCOPY   VSS  50f    ; header to OTA input
CWOTA    VOTA    VSS  30f    ; OTA output to MK gate
CWGATE   VGATE   VSS  30f
CWCHARGE VCHARGE VSS  60f    ; MK drain to the oscillator
CWRAMP   VRAMP   VSS  60f
CWTESTB  TESTB   VSS  80f    ; enable runs to every block
CWIOTA   IOTA    VSS  20f    ; bias lines
CWIOSC   IOSC    VSS  40f
CWOSC    OSC     VSS  30f    ; to the logic
CWCHOP   CHOP    VSS  30f    ; from the logic

.ends porci_core

* ------------------------------------------------------------------------------
* Closed top
* ------------------------------------------------------------------------------
.subckt porci VDD VSS VMON TEST VTH OSC CHOP
XCORE    VDD VSS VMON TEST VTH OSC VGATE VGATE VRAMP VRAMP CHOP  porci_core
.ends porci
