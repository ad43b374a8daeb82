* ==============================================================================
* fit_osc.inc   Model fit circuit, oscillator at a set ramp current
* ==============================================================================

.param iramp  = 10u
.param vthres = 0.6

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------

VDD    VDD    0       {vdd}
IBIAS  VDD    IBIAS   2u

VTHSRC THSRC  0       {vthres}
RTH    THSRC  VTH     10k

VEN    ENSRC  0       PULSE(0 {vdd} 50n 1n 1n 1 2)
VENB   ENBSRC 0       PULSE({vdd} 0 50n 1n 1n 1 2)
REN    ENSRC  EN      100
RENB   ENBSRC ENB     100

IRAMP  0      VRAMP   {iramp}

* The ramp's wire load in the analog top (CWCHARGE and CWRAMP of porci.spice)
* is part of Q as the oscillator is placed, and the model is fitted to that.
CWRAMP VRAMP  0       120f

* Counter input, wire and the input stage of the kit's sg13g2_buf_1
COSC   OSC    0       20f
XLOADP OSCB   OSC     VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XLOADN OSCB   OSC     0   0   sg13_lv_nmos w=0.55u l=0.13u ng=1

XOSC   VDD 0 VRAMP VTH OSC IBIAS EN ENB porci_osc
