* ==============================================================================
* porci_ota.spice   Folded two-stage Miller OTA for the copy loop
* ==============================================================================

.subckt porci_ota VDD VSS INP INN OUT IBIAS EN ENB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMNB1  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit, 1 uA each
XMNB2  IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ diode unit
XMNT1  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit, six for 7 uA
XMNT2  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT3  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT4  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT5  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNT6  TAIL   IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ tail unit
XMNRA  PC     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ replica sink unit, two for 2.2 uA settle PC in 0.5 us
XMNRB  PC     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ replica sink unit
XMNL   PL     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ load bias sink unit, 1 uA

* Replica of a fold node: eight cascode units at the fold's current density set PC.
XRR    VDD    SR     VSS          rppd          w=1u    l=192.5u b=0   $ 50 kohm, 0.11 V at 2.2 uA
XMPR1  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode, 0.28 uA
XMPR2  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR3  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR4  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR5  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR6  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR7  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPR8  SR     PC     PC     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit as diode
XMPL   PL     PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit as diode, 1 uA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The inputs sit near VDD, so the pair's VGS must exceed the fold drop or the
* pair falls into triode at ff and 125 C. Long units at a moderate density
* keep VGS up, and the pair carries four times the cascode current so that
* the mirror and cascode offsets are divided by a large transconductance.
XM1A   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ ten units give 900 um2 per side
XM1B   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1C   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1D   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1E   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1F   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1G   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1H   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1J   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM1K   F1     INP    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INP unit
XM2A   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2B   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2C   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2D   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2E   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2F   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2G   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2H   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2J   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit
XM2K   F2     INN    TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ INN unit

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The fold resistor shunts part of the signal current, so the cascodes run
* wide in weak inversion to take most of it. The drop scales with the bias.
XRF1   VDD    F1     VSS          rppd          w=2u    l=203u  b=0    $ 26 kohm, 0.11 V at 4.3 uA, 406 um2 for matching
XRF2   VDD    F2     VSS          rppd          w=2u    l=203u  b=0    $ as RF1
XM3A   X      PC     F1     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit, weak inversion, three for 0.84 uA
XM3B   X      PC     F1     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit
XM3C   X      PC     F1     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit
XM4A   Y      PC     F2     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit
XM4B   Y      PC     F2     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit
XM4C   Y      PC     F2     VDD   sg13_lv_pmos  w=16u   l=2u    ng=1   $ cascode unit

* The mirror and the second stage share one unit at one current density, so X
* rests on Y at every corner. The 25 um length trades the mirror's offset
* against its pole and the second stage's, which set the loop's phase margin.
* Each side of the mirror is two half units, drawn ABBA in common centroid.
XM5A   Y      Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ mirror diode, strong inversion for a low gm
XM5B   Y      Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M5A
XM6A   X      Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ mirror output, as M5A
XM6B   X      Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M6A

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
XM7A   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ mirror unit at its current, eight for 3.4 uA
XM7B   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7C   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7D   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7E   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7F   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7G   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM7H   OUT    X      S7     VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M7A
XM8A   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit, three for 3.4 uA
XM8B   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XM8C   OUT    PL     VDD    VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   $ load unit
XRZ    X      CZ     VSS          rppd          w=1u    l=462u  b=0    $ 120 kohm, zero near 0.9 MHz lifts the phase at 50 uA
XCC    CZ     OUT                 cap_cmim      w=40u   l=40u          $ 2.4 pF Miller capacitor, keeps 60 deg with the drawn wiring

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Off mode parks X at VDD with M7's source open and OUT at VDD. On entering
* test mode M7 first pulls OUT low, so the loop approaches from the side where
* MK conducts too much and the input error is large. From X at 0 V it crept up
* on a copy error no larger than the header drop and took 6 us at slow.
XMOB   IBIAS  ENB    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.5u  ng=1   $ bias off
XMS7   S7     EN     VSS    VSS   sg13_lv_nmos  w=2u    l=0.13u ng=1   $ M7 source switch, 2 mV at fast
XMOC   PC     EN     VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.5u  ng=1   $ cascodes off, no path through the fold resistors
XMOL   PL     EN     VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.5u  ng=1   $ load off
XMOO   OUT    EN     VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ OUT to VDD, MK off

* X and Y each carry one PMOS and one NMOS two-device stack, one switching and
* one held off, so their leakage at 125 C is equal and cancels through the
* mirror instead of offsetting the input.
XMOX1  X      EN     NOX    VDD   sg13_lv_pmos  w=0.3u  l=0.13u ng=1   $ X to VDD, short for a high threshold
XMOX2  NOX    EN     VDD    VDD   sg13_lv_pmos  w=0.3u  l=0.13u ng=1   $ upper half of the stack
XMDX1  X      VSS    NDX    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ leakage twin of the Y switch, always off
XMDX2  NDX    VSS    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ lower half of the twin
XMOY1  Y      ENB    NOY    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ Y to VSS, mirror off
XMOY2  NOY    ENB    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ lower half of the stack
XMDY1  Y      VDD    NDY    VDD   sg13_lv_pmos  w=0.3u  l=0.13u ng=1   $ leakage twin of the X switch, always off
XMDY2  NDY    VDD    VDD    VDD   sg13_lv_pmos  w=0.3u  l=0.13u ng=1   $ upper half of the twin

.ends porci_ota
