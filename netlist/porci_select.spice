* ==============================================================================
* porci_select.spice   Channel select switch into the shared ramp
* ==============================================================================

.subckt porci_select VDD VSS SEL CHARGE VRAMP

* ------------------------------------------------------------------------------
* Gate inverter
* ------------------------------------------------------------------------------
XMIP  GATE   SEL  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u ng=1   $ switches the gate line in under 2 ns at slow
XMIN  GATE   SEL  VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ as XMIP

* ------------------------------------------------------------------------------
* Series switch
* ------------------------------------------------------------------------------
* A lone PMOS with its well on VDD fails both ends. It leaks about 100 nA
* through its channel from CHARGE at 1.32 V at fast, 125 C, and its VRAMP
* junction leaks 0.16 nA per um of width, which caps it at 31 um, where it
* already drops 50 mV at slow. So MA blocks CHARGE, MD grounds MID while
* deselected, and MB, whose gate then sits at least 0.6 V above VRAMP, joins
* MID to VRAMP. Each PMOS sits in an n-well of its own on its outer node, so
* its junctions there have no bias and it runs without body effect. An MA of
* 80 um with its well on VDD put 17 nA into the copy at fast and took the
* ramp capacitance to 103 fF. No kit model carries the two wells'
* capacitance to the substrate.
XMA   CHARGE GATE MID    CHARGE sg13_lv_pmos  w=50u   l=0.13u ng=10  $ 16 mV at 50 uA, slow and cold, minimum length for the least gate charge
XMB   MID    GATE VRAMP  VRAMP  sg13_lv_pmos  w=40u   l=0.13u ng=8   $ 24 mV, width bounded by its MID junction's leakage from VRAMP at fast
XMD   MID    GATE VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ holds MID at ground against MA's leakage, minimum length leaks least

.ends porci_select
