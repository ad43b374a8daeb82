* ==============================================================================
* porci_header.spice   Sense, bypass and copy PMOS, cascode, test inverter
* ==============================================================================

.subckt porci_header VDD VSS VMON VCOPY VGATE VRAMP TEST TESTB

* ------------------------------------------------------------------------------
* Sense, copy and bypass devices
* ------------------------------------------------------------------------------
* Four equal triode units each, about 1.4 kohm per device at typical. The kit's
* long PMOS is stronger than assumed, so W/L is 10 in total rather than 17.
XMS1  VMON   TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ 71 mV at 50 uA typical, 110 mV at ss, 1.08 V, 125 C
XMS2  VMON   TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MS1
XMS3  VMON   TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MS1
XMS4  VMON   TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MS1
XMC1  VCOPY  TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ equal to MS for a 1:1 copy
XMC2  VCOPY  TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MC1
XMC3  VCOPY  TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MC1
XMC4  VCOPY  TESTB  VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MC1
XMB1  VMON   TEST   VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ equal to MS, same drop in both modes
XMB2  VMON   TEST   VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MB1
XMB3  VMON   TEST   VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MB1
XMB4  VMON   TEST   VDD    VDD    sg13_lv_pmos  w=2.5u  l=1u  ng=1   $ unit as MB1

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------
* Own n-well on VCOPY. The width keeps the gate above 0.3 V at ss, cold and
* 50 uA, and the short length keeps it below VDD - 0.25 V at ff, hot and 5 uA.
XMK   VRAMP  VGATE  VCOPY  VCOPY  sg13_lv_pmos  w=10u   l=0.5u  ng=2   $ VSG 0.66 V at 50 uA ss cold, 0.29 V at 5 uA ff hot

* ------------------------------------------------------------------------------
* Test inverter
* ------------------------------------------------------------------------------
XMIP  TESTB  TEST   VDD    VDD    sg13_lv_pmos  w=4u    l=0.13u ng=2   $ charges the 8 MS and MC gates (0.3 pF) in about 1 ns
XMIN  TESTB  TEST   VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u ng=1   $ turns MS and MC on in about 1 ns

.ends porci_header
