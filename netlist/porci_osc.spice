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
XMT    TAIL  IBIAS VSS   VSS sg13_lv_nmos w=12u  l=1u    ng=6   $ six diode units, 12 uA
XCB    IBIAS VSS   cap_cmim w=11.5u l=11.5u                     $ 200 fF, holds the tail gate through resets

* ------------------------------------------------------------------------------
* Comparator first stage
* ------------------------------------------------------------------------------

XM1    MIRROR VRAMP TAIL VSS sg13_lv_nmos w=8u   l=1u    ng=2   $ long pair, low Vt for VTH 0.6 V
XM2    X      VTH   TAIL VSS sg13_lv_nmos w=8u   l=1u    ng=2   $ equal to XM1
XMP1   MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u   l=0.25u ng=1   $ short mirror, pole near 1 GHz
XMP2   X      MIRROR VDD VDD sg13_lv_pmos w=2u   l=0.25u ng=1   $ equal to XMP1

* The diode-connected inverter on X holds the first-stage gain near 4, which keeps
* the X pole short and bounds its swing, so the lag stays constant with slope.
XMPH   HEAD   ENB   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1   $ wide enable header, few mV drop
XMPL   X      X     HEAD VDD  sg13_lv_pmos w=0.3u l=1u    ng=1   $ load, weak for gain near 4
XMNL   X      X     VSS  VSS  sg13_lv_nmos w=0.15u l=1u   ng=1   $ load, threshold near 0.5 V
XMXOFF X      ENB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ parks X low when off

* ------------------------------------------------------------------------------
* Comparator inverters
* ------------------------------------------------------------------------------

XMP3   Y      X     VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ small, light load on X
XMN3   Y      X     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small, light load on X
XMP4   SET    Y     VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ SET buffer
XMN4   SET    Y     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ SET buffer

* ------------------------------------------------------------------------------
* One-shot latch
* ------------------------------------------------------------------------------

* Reset-dominant NOR latch: SET starts the pulse, CLEAR ends it after the RC delay
XMP5A  Q5     CLEAR VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NOR Q, series pair
XMP5B  Q      QB    Q5   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NOR Q, series pair
XMN5A  Q      CLEAR VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR Q
XMN5B  Q      QB    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR Q
XMP6A  Q6     SET   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NOR QB, series pair
XMP6B  QB     Q     Q6   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NOR QB, series pair
XMN6A  QB     SET   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR QB
XMN6B  QB     Q     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR QB

* ------------------------------------------------------------------------------
* Pulse timer
* ------------------------------------------------------------------------------

* rppd and cap_cmim set the pulse because the switch resistance barely moves over
* corners while gate delays double, so an inverter chain would not track it.
XMP8   DRIVE  Q     VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ re-arms the timer
XMN8   DRIVE  Q     VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1   $ few 100 ohm, small beside R
XRT    DRIVE  DELAY VSS  rppd w=0.5u l=28u b=0                     $ about 15 kohm
XCT    DELAY  VSS   cap_cmim w=8.2u l=8.2u                          $ 100 fF, pulse about 1.8 ns

XMP9A  CLEAR  DELAY VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ NAND, clear when DELAY low
XMP9B  CLEAR  EN    VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ NAND, clear held when off
XMN9A  CLEAR  DELAY N9   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NAND series pair
XMN9B  N9     EN    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NAND series pair

* ------------------------------------------------------------------------------
* Reset switch and driver
* ------------------------------------------------------------------------------

XMP10A GATE1  QB    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NAND, switch on for QB low or off
XMP10B GATE1  EN    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1   $ NAND
XMN10A GATE1  QB    N10  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1   $ NAND series pair
XMN10B N10    EN    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1   $ NAND series pair
XMP11  GATE2  GATE1 VDD  VDD  sg13_lv_pmos w=3u   l=0.13u ng=1   $ taper, fanout about 4
XMN11  GATE2  GATE1 VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ taper
XMP12  GATE   GATE2 VDD  VDD  sg13_lv_pmos w=12u  l=0.13u ng=4   $ drives 192 um of switch gate
XMN12  GATE   GATE2 VSS  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2   $ fast switch turn-off

* Two in series, the middle node clamped near 0.3 V while the switch is off: the upper
* device then sees a negative gate-source voltage, which cuts VRAMP leakage.
XMS1   VRAMP  GATE  MID  VSS  sg13_lv_nmos w=96u  l=0.13u ng=16  $ 13 ohm stack, 4.6 tau near 1 ns
XMS2   MID    GATE  VSS  VSS  sg13_lv_nmos w=96u  l=0.13u ng=16  $ equal to XMS1
XMPU   MID    ENB   VDD  VDD  sg13_lv_pmos w=0.15u l=5u   ng=1   $ about 1 uA, refills MID in 50 ns
XMCL   MID    MID   VSS  VSS  sg13_lv_nmos w=0.3u l=1u    ng=1   $ clamp, 0.26 to 0.47 V over corners

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

XMP13A O13    QB    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR, OSC high while QB low
XMP13B OSC    ENB   O13  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1   $ NOR series pair, 20 fF load
XMN13A OSC    QB    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NOR
XMN13B OSC    ENB   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ NOR, OSC low when off

.ends porci_osc
