* ==============================================================================
* porci_ota.spice   Folded two-stage Miller OTA for the copy loop
* ==============================================================================

.subckt porci_ota VDD VSS INP INN OUT IBIAS EN ENB CHOP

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
XMNRA  PC     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ replica sink, 1.1 uA settles PC's 160 um2 of gate in 0.3 us
XMNL   PL     IBIAS  VSS    VSS   sg13_lv_nmos  w=1u    l=4u    ng=1   $ load bias sink unit, 1 uA

* Replica of a fold node: four cascode units at the fold's current density set PC.
XRR    VDD    SR     VSS          rppd          w=1u    l=385u  b=0    $ 100 kohm, 0.11 V at 1.1 uA
XMPR1  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit as diode, 0.28 uA
XMPR2  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit as diode
XMPR3  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit as diode
XMPR4  SR     PC     PC     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit as diode
XMPL   PL     PL     VDD    VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ load unit as diode, 1 uA

* ------------------------------------------------------------------------------
* Chopper phases
* ------------------------------------------------------------------------------
* P0 is high in state 0 and P1 in state 1. EN low forces state 0, so off mode
* and the entry into test mode see the unchopped circuit. The cross-coupled
* NOR pair lets one phase rise only after the other has fallen and passed two
* inverters, and EQ is high in that gap. Both phases leave equal NOR gates
* with equal loads, so the two toggles of a window see the same edges.
XMCA   NG     CHOP   NCH    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ NAND of CHOP and EN, minimum length for speed
XMCB   NCH    EN     VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ lower half of the NAND stack
XMCC   NG     CHOP   VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.13u ng=1   $ NAND pull-up
XMCD   NG     EN     VDD    VDD   sg13_lv_pmos  w=0.5u  l=0.13u ng=1   $ NAND pull-up
XMCE   CG     NG     VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ inverter, CHOP gated by EN
XMCF   CG     NG     VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ inverter pull-up
XMQA   P1     NG     VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ P1 NOR, pull-down on NG
XMQB   P1     P0D    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ P1 NOR, pull-down on delayed P0
XMQC   NQ1    P0D    VDD    VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ P1 NOR stack, twice the width for the series pair
XMQD   P1     NG     NQ1    VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ P1 NOR stack
XMQE   P0     CG     VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ P0 NOR, as the P1 NOR
XMQF   P0     P1D    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ P0 NOR, pull-down on delayed P1
XMQG   NQ0    P1D    VDD    VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ P0 NOR stack
XMQH   P0     CG     NQ0    VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ P0 NOR stack
XMDA   P0B    P0     VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ P0 delay, small load on the phase
XMDB   P0B    P0     VDD    VDD   sg13_lv_pmos  w=0.6u  l=0.13u ng=1   $ P0 delay
XMDC   P0D    P0B    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ P0 delay, second stage
XMDD   P0D    P0B    VDD    VDD   sg13_lv_pmos  w=0.6u  l=0.13u ng=1   $ P0 delay
XMDE   P1B    P1     VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ P1 delay, as P0's
XMDF   P1B    P1     VDD    VDD   sg13_lv_pmos  w=0.6u  l=0.13u ng=1   $ P1 delay
XMDG   P1D    P1B    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ P1 delay, second stage
XMDH   P1D    P1B    VDD    VDD   sg13_lv_pmos  w=0.6u  l=0.13u ng=1   $ P1 delay
XMEA   EQ     P0     VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ NOR of both phases, high in the gap
XMEB   EQ     P1     VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ EQ NOR pull-down
XMEC   NQE    P0     VDD    VDD   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ EQ NOR stack
XMED   EQ     P1     NQE    VDD   sg13_lv_pmos  w=1u    l=0.13u ng=1   $ EQ NOR stack

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* State 0 puts INP (VMON) on G1 and INN (VCOPY) on G2, state 1 exchanges
* them. Each input node sees one switch opening as the other closes, so the
* channel charges of a toggle largely cancel. In the gap between the phases
* all four conduct, which joins VMON and VCOPY for a fraction of a
* nanosecond while they differ by the offset only. The inputs sit 5 to 150 mV
* below VDD, where PMOS alone passes.
XSA1   INP    P1     G1     VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ 1.4 kohm at slow, pole with the pair's gates 30 times the loop's
XSA2   INN    P1     G2     VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ as SA1
XSB1   INN    P0     G1     VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ as SA1
XSB2   INP    P0     G2     VDD   sg13_lv_pmos  w=2u    l=0.13u ng=1   $ as SA1

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The inputs sit near VDD, so the pair's VGS must exceed the fold drop or the
* pair falls into triode at ff and 125 C. Long units at a moderate density
* keep VGS up, and the pair carries four times the cascode current so that
* the mirror and cascode offsets are divided by a large transconductance.
XM1A   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ ten units give 900 um2 per side
XM1B   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1C   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1D   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1E   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1F   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1G   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1H   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1J   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM1K   F1     G1     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G1 unit
XM2A   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2B   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2C   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2D   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2E   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2F   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2G   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2H   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2J   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit
XM2K   F2     G2     TAIL   VSS   sg13_lv_nmos  w=6u    l=15u   ng=1   $ G2 unit

* ------------------------------------------------------------------------------
* Fold
* ------------------------------------------------------------------------------
* The fold resistor shunts part of the signal current, so the cascodes run
* in weak inversion to take most of it. The drop scales with the bias.
XRF1   VDD    F1     VSS          rppd          w=2u    l=203u  b=0    $ 26 kohm, 0.11 V at 4.3 uA, 406 um2 for matching
XRF2   VDD    F2     VSS          rppd          w=2u    l=203u  b=0    $ as RF1
XM3A   D1     PC     F1     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit, three for 0.84 uA, narrow for a small D1
XM3B   D1     PC     F1     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit
XM3C   D1     PC     F1     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit
XM4A   D2     PC     F2     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit
XM4B   D2     PC     F2     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit
XM4C   D2     PC     F2     VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ cascode unit

* ------------------------------------------------------------------------------
* Mirror and its switches
* ------------------------------------------------------------------------------
* The mirror and the second stage share one unit at one current density, so X
* rests on Y at every corner. The 25 um length trades the mirror's offset
* against its pole and the second stage's, which set the loop's phase margin.
* Each side of the mirror is two half units, drawn ABBA in common centroid.
XM5A   D2     Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ M2-side half, strong inversion for a low gm
XM5B   D2     Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M5A
XM6A   D1     Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ M1-side half, as M5A
XM6B   D1     Y      VSS    VSS   sg13_lv_nmos  w=1u    l=25u   ng=1   $ as M6A

* State 0 makes the M2 side the diode and lets the M1 side drive X, state 1
* the reverse, so the loop keeps its polarity while the pair, fold and mirror
* offsets change sign. The switches move only the gate line Y and X between
* D1 and D2 and carry no DC current. An open switch sits between nodes a few
* millivolts apart with its gate 0.4 V below both ends, so it leaks almost
* nothing into X even hot. D1 and D2 rest near 0.45 V, where only NMOS
* conducts at 1.08 V, and 0.3 um has a lower threshold than minimum length.
XSX1   D1     P0     X      VSS   sg13_lv_nmos  w=1u    l=0.3u  ng=1   $ X on the M1 side, 4.8 kohm at slow against M7's 1.5 pF
XSY2   D2     P0     Y      VSS   sg13_lv_nmos  w=1u    l=0.3u  ng=1   $ M2 side as diode, as SX1 so the charges of a toggle cancel
XSY1   D1     P1     Y      VSS   sg13_lv_nmos  w=1u    l=0.3u  ng=1   $ M1 side as diode, as SX1
XSX2   D2     P1     X      VSS   sg13_lv_nmos  w=1u    l=0.3u  ng=1   $ X on the M2 side, as SX1

* The cascode drain that joins X arrives at Y's voltage and the one that
* leaves arrives at Y with X's, and X takes both charges through the mirror.
* Joining D1 and D2 in the gap halves that charge, which the second stage's
* few millivolts of X against Y would otherwise raise in the copy tenfold.
XSEQ   D1     EQ     D2     VSS   sg13_lv_nmos  w=1u    l=0.3u  ng=1   $ D1 to D2 in the gap, as SX1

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
XM8A   OUT    PL     VDD    VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ load unit, three for 3.4 uA, wide to stay saturated with OUT high
XM8B   OUT    PL     VDD    VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ load unit
XM8C   OUT    PL     VDD    VDD   sg13_lv_pmos  w=8u    l=2u    ng=1   $ load unit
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

* X and Y each carry one PMOS and one NMOS stack, one switching and one held
* off, so their leakage at 125 C is equal and cancels through the mirror
* instead of offsetting the input. A PMOS leaks less when longer, while the
* kit's NMOS leaks least at minimum length and more when narrower, so the
* PMOS stacks are long and the NMOS stacks take a third device.
XMOX1  X      EN     NOX    VDD   sg13_lv_pmos  w=0.3u  l=1u    ng=1   $ X to VDD, 1 um long for 0.17 nA at fast, 1.52 nA at 0.13 um
XMOX2  NOX    EN     VDD    VDD   sg13_lv_pmos  w=0.3u  l=1u    ng=1   $ upper half of the stack
XMDX1  X      VSS    NDX    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ leakage twin of the Y switch, always off
XMDX2  NDX    VSS    NDX2   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ middle of the twin
XMDX3  NDX2   VSS    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ bottom of the twin
XMOY1  Y      ENB    NOY    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ Y to VSS, mirror off, three short devices for 0.28 nA at fast, 0.45 nA with two
XMOY2  NOY    ENB    NOY2   VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ middle of the stack
XMOY3  NOY2   ENB    VSS    VSS   sg13_lv_nmos  w=0.3u  l=0.13u ng=1   $ bottom of the stack
XMDY1  Y      VDD    NDY    VDD   sg13_lv_pmos  w=0.3u  l=1u    ng=1   $ leakage twin of the X switch, always off
XMDY2  NDY    VDD    VDD    VDD   sg13_lv_pmos  w=0.3u  l=1u    ng=1   $ upper half of the twin

.ends porci_ota
