* ==============================================================================
* porci_dual.spice   Two supply domains read through one converter
* ==============================================================================
* Each channel sits at its domain's branch, and the bias, the oscillator and
* the logic sit together on VDD. TEST enables the shared blocks, and TEST1
* and TEST2 from the logic select one channel at a time.

* porci_dual_core brings out each select cell's ramp end (VRAMP1, VRAMP2)
* beside the oscillator's, so that a bench can meter one channel's current.
* porci_dual joins the three.

.subckt porci_dual_core VDD VDD1 VDD2 VSS VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP
+                       VRAMP1 VRAMP2 VRAMP

* ------------------------------------------------------------------------------
* Channels and select cells
* ------------------------------------------------------------------------------
XCH1     VDD1 VDD VSS VMON1 TEST1 CHOP IOTA1 VCHARGE1   porci_channel
XCH2     VDD2 VDD VSS VMON2 TEST2 CHOP IOTA2 VCHARGE2   porci_channel
XSEL1    VDD  VSS TEST1 VCHARGE1 VRAMP1                 porci_select
XSEL2    VDD  VSS TEST2 VCHARGE2 VRAMP2                 porci_select

* ------------------------------------------------------------------------------
* Shared blocks
* ------------------------------------------------------------------------------
XBIAS    VDD VSS TEST TESTB TEST1 TEST2 IOTA1 IOTA2 IOSC  porci_bias
XOSC     VDD VSS VRAMP VTH OSC IOSC TEST TESTB            porci_osc

* In porci the header's inverter makes TESTB. Here the headers sit on their
* domains, so the shared blocks get an inverter of their own on VDD.
XMIP     TESTB TEST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; drives the bias and oscillator enables, about 40 fF
XMIN     TESTB TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; as the header's, half its width for half the load

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* A channel may sit a few hundred um from the converter. The select cell
* puts up to 78 fF on VRAMP (select bench, fast), so each channel's run
* takes 60 fF, about 300 um of upper metal, inside the ramp's 160 fF a
* channel.
CWRAMP   VRAMP    VSS  60f
CWRAMP1  VCHARGE1 VSS  20f   ; channel to its select cell, side by side
CWRAMP2  VCHARGE2 VSS  20f
CWRUN1   VRAMP1   VSS  60f   ; select cell 1 to the oscillator
CWRUN2   VRAMP2   VSS  60f   ; select cell 2 to the oscillator
CWIOTA1  IOTA1    VSS  100f  ; bias lines, one a channel
CWIOTA2  IOTA2    VSS  100f
CWIOSC   IOSC     VSS  40f
CWTEST1  TEST1    VSS  100f  ; logic to each channel
CWTEST2  TEST2    VSS  100f
CWCHOP   CHOP     VSS  200f  ; from the logic to both channels
CWTESTB  TESTB    VSS  40f
CWOSC    OSC      VSS  30f   ; to the logic

.ends porci_dual_core

* ------------------------------------------------------------------------------
* Closed top
* ------------------------------------------------------------------------------
.subckt porci_dual VDD VDD1 VDD2 VSS VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP
XCORE    VDD VDD1 VDD2 VSS VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP VRAMP VRAMP
+        porci_dual_core
.ends porci_dual
