* ==============================================================================
* porci_ota.spice   Folded two-stage Miller OTA for the copy loop
* ==============================================================================

.subckt porci_ota VDD VSS INP INN OUT IBIAS EN ENB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMNB1  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit, 1 uA each
XMNB2  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit
XMNT1  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit, 4 uA in all
XMNT2  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT3  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT4  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNR   PC     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ replica sink unit, 1 uA
XMNL   PL     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ load bias sink unit, 1 uA

* Replica of a fold node at two thirds of the cascode current: the resistor drops
* 0.2 V and two cascode units set PC so that both fold nodes sit at VDD - 0.2 V.
XRR    VDD    SR     VSS          rppd          w=0.5u  l=385u  b=0    $ 200 kohm, 0.2 V at 1 uA
XMPR1  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode, 0.5 uA
XMPR2  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit as diode
XMPL   PL     PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit as diode, 1 uA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Wide and moderately long so that 2 uA keeps the pair near weak inversion
XM1A   F1     INP    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ four units give 360 um2 per side, 0.30 mV offset
XM1B   F1     INP    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INP unit
XM1C   F1     INP    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INP unit
XM1D   F1     INP    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INP unit
XM2A   F2     INN    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INN unit
XM2B   F2     INN    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INN unit
XM2C   F2     INN    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INN unit
XM2D   F2     INN    TAIL   VSS   sg13_lv_nmos  w=15u   l=6u    ng=1   $ INN unit

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The fold resistor shunts part of the signal current, so the cascodes run at
* 1.5 uA, wide for weak inversion, so that most of it reaches the cascodes.
XRF1   VDD    F1     VSS          rppd          w=1u    l=220u  b=0    $ 57 kohm, 0.2 V at 3.5 uA, 220 um2 for 0.1% match
XRF2   VDD    F2     VSS          rppd          w=1u    l=220u  b=0    $ as RF1
XM3A   X      PC     F1     VDD   sg13_lv_pmos  w=8u    l=1u    ng=1   $ cascode unit, weak inversion, three for 1.5 uA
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
XM7    OUT    X      VSS    VSS   sg13_lv_nmos  w=2.3u  l=4u    ng=1   $ 6 uA with its gate near the mirror's, for low systematic offset
XM8A   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit, six for 6 uA
XM8B   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8C   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8D   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8E   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8F   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XRZ    X      CZ     VSS          rppd          w=1u    l=154u  b=0    $ 40 kohm nulling resistor, left-half-plane zero near 9 MHz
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
