* ==============================================================================
* porci_osc.spice   Relaxation oscillator, ramp capacitor and reset
* ==============================================================================

.subckt porci_osc VDD VSS VRAMP VTH OSC IBIAS EN ENB

* ------------------------------------------------------------------------------
* Ramp capacitor and threshold filter
* ------------------------------------------------------------------------------

XCR1   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit, eight make Cramp
XCR2   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR3   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR4   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR5   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR6   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR7   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit
XCR8   VRAMP VSS cap_cmim w=36.5u l=36.5u     $ 2 pF unit

* VTH arrives through 10 kohm, so this 1 pF holds it against the pair's kickback
XCTH   VTH   VSS cap_cmim w=25.8u l=25.8u     $ 1 pF, 10 ns with the source

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

XMB    IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u   l=1u    ng=1   $ 2 uA diode, L as tail
XMBOFF IBIAS ENB   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ cuts tail current when off
XMT    TAIL  IBIAS VSS   VSS sg13_lv_nmos w=16u  l=1u    ng=8   $ eight diode units, 16 uA
XCB    IBIAS VSS   cap_cmim w=11.5u l=11.5u                     $ 200 fF, holds the tail gate through resets

* ------------------------------------------------------------------------------
* Comparator first stage
* ------------------------------------------------------------------------------

XM1    XA    VRAMP TAIL  VSS sg13_lv_nmos w=8u   l=1u    ng=2   $ long pair, low Vt for VTH 0.6 V
XM2    XB    VTH   TAIL  VSS sg13_lv_nmos w=8u   l=1u    ng=2   $ equal to XM1
XMLA   XA    XA    VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ diode load, gain below 1, pole near 0.6 GHz
XMLB   XB    XB    VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ equal to XMLA

* ------------------------------------------------------------------------------
* Comparator second stage
* ------------------------------------------------------------------------------

* The loads' currents are mirrored twice their size into X, which swings rail to
* rail. XA's side carries no current for most of the ramp, so the mirrors only
* draw current near the decision.
XMPA   NN    XA    VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ twice XMLA
XMPB   X     XB    VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ twice XMLB
XMNN   NN    NN    VSS   VSS sg13_lv_nmos w=1u   l=0.5u  ng=1   $ diode, L for output resistance at X
XMNX   X     NN    VSS   VSS sg13_lv_nmos w=1u   l=0.5u  ng=1   $ equal to XMNN
XMXON  X     EN    VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ parks X high when off

* The set inverter reads X in its slow region. L of 0.2 um lowers Vt, which gives
* it more current at its threshold when cold and took 0.3 ns off the slow dead time.
XMP4   SET   X     VDD   VDD sg13_lv_pmos w=2u   l=0.2u  ng=1   $ strong, trips early on falling X, drives SET's wiring
XMN4   SET   X     VSS   VSS sg13_lv_nmos w=0.2u l=0.2u  ng=1   $ weak, light load on X

* ------------------------------------------------------------------------------
* One-shot latch
* ------------------------------------------------------------------------------

* Reset-dominant NOR latch: SET starts the pulse, CLEAR ends it after the RC delay
XMP5A  Q5    CLEAR VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR Q, series pair
XMP5B  Q     QB    Q5    VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR Q, series pair
XMN5A  Q     CLEAR VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ NOR Q
XMN5B  Q     QB    VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ NOR Q
XMP6A  Q6    SET   VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR QB, series pair
XMP6B  QB    Q     Q6    VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR QB, series pair
XMN6A  QB    SET   VSS   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ NOR QB, light load on SET
XMN6B  QB    Q     VSS   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ NOR QB

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------

* The delay capacitor is an NMOS gate rather than cap_cmim. With cap_cmim, whose
* corner moves with rppd's, the pulse ran 1.8 times longer at slow than at
* fast_low, where the switch needs nearly the same time. The gate oxide follows the
* MOS corner instead and brings the ratio down to 1.5.
XMP8   DRIVE Q     VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ re-arms the timer
XMN8   DRIVE Q     VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1   $ few 100 ohm, small beside R
XRT    DRIVE DELAY VSS   rppd w=0.5u l=18u b=0                  $ about 10 kohm
XMCT   VSS   DELAY VSS   VSS sg13_lv_nmos w=4u   l=2u    ng=1   $ about 100 fF, inverted above Vt

XMP9A  CLEAR DELAY VDD   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ NAND, clear when DELAY low
XMP9B  CLEAR EN    VDD   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ NAND, clear held when off
XMN9A  CLEAR DELAY N9    VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ NAND series pair
XMN9B  N9    EN    VSS   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ NAND series pair

* ------------------------------------------------------------------------------
* Reset switch and driver
* ------------------------------------------------------------------------------

XMP10A GATE1 QB    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ NAND, switch on for QB low or off
XMP10B GATE1 EN    VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1   $ NAND
XMN10A GATE1 QB    N10   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ NAND series pair
XMN10B N10   EN    VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ NAND series pair
XMP11  GATE2 GATE1 VDD   VDD sg13_lv_pmos w=6u   l=0.13u ng=1   $ taper
XMN11  GATE2 GATE1 VSS   VSS sg13_lv_nmos w=3u   l=0.13u ng=1   $ taper
XMP12  GATE  GATE2 VDD   VDD sg13_lv_pmos w=32u  l=0.13u ng=8   $ drives 288 um of switch gate
XMN12  GATE  GATE2 VSS   VSS sg13_lv_nmos w=16u  l=0.13u ng=4   $ fast switch turn-off

* Two in series, the middle node clamped near 0.3 V while the switch is off: the upper
* device then sees a negative gate-source voltage, which cuts VRAMP leakage. Only
* the upper device leaks into VRAMP and injects its channel charge there, so the
* lower one is twice as wide, which shortens the discharge by a quarter.
XMS1   VRAMP GATE  MID   VSS sg13_lv_nmos w=96u  l=0.13u ng=16  $ 6.7 ohm, sets leakage and injection
XMS2   MID   GATE  VSS   VSS sg13_lv_nmos w=192u l=0.13u ng=32  $ 3.3 ohm, 10 ohm stack
XMPU   MID   ENB   VDD   VDD sg13_lv_pmos w=0.15u l=5u   ng=1   $ about 1 uA, refills MID in 50 ns
XMCL   MID   MID   VSS   VSS sg13_lv_nmos w=0.3u l=1u    ng=1   $ clamp, 0.26 to 0.47 V over corners

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

XMP13A O13   GATE2 VDD   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR, OSC high while GATE2 low
XMP13B OSC   ENB   O13   VDD sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR series pair, 20 fF load
XMN13A OSC   GATE2 VSS   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NOR
XMN13B OSC   ENB   VSS   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NOR, OSC low when off

.ends porci_osc
