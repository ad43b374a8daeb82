* ==============================================================================
* porci_shift.spice   Level shifter from VDD to a domain supply
* ==============================================================================

.subckt porci_shift VDD VDDK VSS IN OUT

* ------------------------------------------------------------------------------
* Input inverter on VDD
* ------------------------------------------------------------------------------
XMIP  INB   IN    VDD   VDD   sg13_lv_pmos  w=0.4u  l=0.13u ng=1   $ drives one pull-down gate
XMIN  INB   IN    VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ as XMIP

* ------------------------------------------------------------------------------
* Cross-coupled latch on VDDK
* ------------------------------------------------------------------------------
* Only the pull-downs see VDD, through their gates, so neither state draws
* current. With VDD down both pull-downs are off and the latch keeps OUT at a
* rail of VDDK, which keeps MB or MS of the header on.
XMN1  NA    IN    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ overpowers XMP1 with VDD at 1.08 V and VDDK at 1.32 V, slow and cold
XMN2  NB    INB   VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ as XMN1
XMP1  NA    NB    VDDK  VDDK  sg13_lv_pmos  w=0.3u  l=0.3u  ng=1   $ weak pull-up, long for a fifth of the leakage at fast
XMP2  NB    NA    VDDK  VDDK  sg13_lv_pmos  w=0.3u  l=0.3u  ng=1   $ as XMP1

* ------------------------------------------------------------------------------
* Output inverter on VDDK
* ------------------------------------------------------------------------------
XMOP  OUT   NA    VDDK  VDDK  sg13_lv_pmos  w=2u    l=0.2u  ng=1   $ header test inverter, OTA enable and 50 fF in about 1 ns, 0.2 um halves its leakage
XMON  OUT   NA    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u ng=1   $ as XMOP

.ends porci_shift
