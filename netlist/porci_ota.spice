* ==============================================================================
* porci_ota.spice   Folded two-stage Miller OTA for the copy loop
* ==============================================================================

.subckt porci_ota VDD VSS INP INN OUT IBIAS EN ENB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMNB1  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit, 1 uA each
XMNB2  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit
XMNT1  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit, 2 uA in all
XMNT2  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNR   PC     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ replica sink unit, 1 uA
XMNL   PL     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ load bias sink unit, 1 uA

* Replica of a fold node: four cascode units at the fold's current density set PC.
XRR    VDD    SR     VSS          rppd          w=0.5u  l=192.5u b=0   $ 100 kohm, 0.1 V at 1 uA
XMPR1  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode, 0.25 uA
XMPR2  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode
XMPR3  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode
XMPR4  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode
XMPL   PL     PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit as diode, 1 uA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The inputs sit near VDD, so the pair's VGS must exceed the fold drop or the
* pair falls into triode at ff and 125 C, where the bias runs near 4 uA.
XM1A   F1     INP    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ four units give 360 um2 per side, low W/L raises VGS
XM1B   F1     INP    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INP unit
XM1C   F1     INP    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INP unit
XM1D   F1     INP    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INP unit
XM2A   F2     INN    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INN unit
XM2B   F2     INN    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INN unit
XM2C   F2     INN    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INN unit
XM2D   F2     INN    TAIL   VSS   sg13_lv_nmos  w=7.5u  l=12u   ng=1   $ INN unit

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The fold resistor shunts part of the signal current, so the cascodes run
* wide in weak inversion to take most of it. The drop scales with the bias.
XRF1   VDD    F1     VSS          rppd          w=1u    l=220u  b=0    $ 57 kohm, 0.1 V at 1.75 uA, 220 um2 for 0.1% match
XRF2   VDD    F2     VSS          rppd          w=1u    l=220u  b=0    $ as RF1
XM3A   X      PC     F1     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit, weak inversion, three for 0.75 uA
XM3B   X      PC     F1     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit
XM3C   X      PC     F1     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit
XM4A   Y      PC     F2     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit
XM4B   Y      PC     F2     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit
XM4C   Y      PC     F2     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit
XM5    Y      Y      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ mirror diode, high overdrive and 50 um2 for 0.22 mV offset
XM6    X      Y      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ mirror output, as M5

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
XM7A   OUT    X      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ unit of M5 at its current, four for 3 uA, offset tracks the bias
XM7B   OUT    X      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ as M7A
XM7C   OUT    X      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ as M7A
XM7D   OUT    X      VSS    VSS   sg13_lv_nmos  w=2.5u  l=20u   ng=1   $ as M7A
XM8A   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit, three for 3 uA
XM8B   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8C   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XRZ    X      CZ     VSS          rppd          w=1u    l=308u  b=0    $ 80 kohm nulling resistor, zero near 2 MHz lifts the loop phase
XCC    CZ     OUT                 cap_cmim      w=28.3u l=28.3u        $ 1.2 pF Miller capacitor

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMOB   IBIAS  ENB    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   $ bias off
* The switches on X and Y are equal two-device stacks, so their leakage at
* 125 C cancels through the mirror instead of offsetting the input.
XMOX1  X      ENB    NOX    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ short for a high threshold, stacked for low leakage
XMOX2  NOX    ENB    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ lower half of the stack
XMOY1  Y      ENB    NOY    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ leakage twin of the X switch
XMOY2  NOY    ENB    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ lower half of the stack
XMOC   PC     EN     VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.5u  ng=1   $ cascodes off, no path through the fold resistors
XMOL   PL     EN     VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.5u  ng=1   $ load off
XMOO   OUT    EN     VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ OUT to VDD, MK off

.ends porci_ota
