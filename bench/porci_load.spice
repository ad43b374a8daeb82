* ==============================================================================
* porci_load.spice   Bench load, Vt-referenced reference with step switch
* ==============================================================================
* The monitored block for every bench. Its current is about 2 Vgs(M1) / R, so
* it follows the corner, and each bench trims R through the global parameter
* lload (resistor length in metres) to reach iload.

.subckt porci_load VMON VSS STEP

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Long NMOS keep Vgs near 0.3 V so the two-Vgs stack works from VMON at
* 0.93 V (ss, 1.08 V, 150 mV header drop).
XM1   B    A    VSS   VSS  sg13_lv_nmos w=20u  l=2u  ng=2   ; Vgs sets the current across R
XM2   C    B    A     VSS  sg13_lv_nmos w=20u  l=2u  ng=2   ; holds R at Vgs of M1
XR1   A    VSS  VSS        rhigh        w=1u   l={lload} b=0  ; trimmed by the bench
XM3   C    C    VMON  VMON sg13_lv_pmos w=80u  l=1u  ng=8   ; mirror diode, wide for headroom at 30 uA
XM4   B    C    VMON  VMON sg13_lv_pmos w=80u  l=1u  ng=8   ; feeds M1 the same current as R

* The M1-M2 loop and the mirror ring when a fast edge on VMON excites them, and
* the solver then stops with a collapsing time step. Capacitors on B and C damp
* both.
XCB   B    VSS  cap_cmim w=25.8u l=25.8u                     ; 1 pF compensation
XCC   C    VSS  cap_cmim w=25.8u l=25.8u                     ; 1 pF on the mirror gate

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* M7 copies the mirror current into RUN, so RUN sits near VMON while the
* reference runs. In the zero-current state the long NMOS holds RUN low and MST
* feeds B until the mirror conducts. The pull-down draws 0.16 to 0.53 uA over
* process, supply and temperature, below M7's 2 uA at the 5 uA setting and
* above M7's 60 nA of leakage at ff, 125 C. A stronger one held MST on at
* 1.32 V and -40 C, and the load could not go below 6.5 uA.
XM7   RUN  C    VMON  VMON sg13_lv_pmos w=80u  l=1u  ng=8   ; equal to M3, beats the pull-down
XMSD  RUN  VMON VSS   VSS  sg13_lv_nmos w=0.15u l=80u ng=1  ; weak pull-down, one device so no node floats
XMST  B    RUN  VMON  VMON sg13_lv_pmos w=0.5u l=4u  ng=1   ; start-up feed into B

* ------------------------------------------------------------------------------
* Step load
* ------------------------------------------------------------------------------
* M5 alone had its drain up to 0.6 V above M1's when hot, and the step grew
* from 23% at slow to 31% at fast. With the cascode it is 20 to 23% at 20 uA.
XM5   D    A    VSS   VSS  sg13_lv_nmos w=10u  l=2u  ng=1   ; half of M1
XM5C  E    B    D     VSS  sg13_lv_nmos w=10u  l=2u  ng=1   ; half of M2, holds D at A
XM6   VMON STEP E     VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 ; step switch

.ends porci_load
