* ==============================================================================
* porci_bias.spice   Beta-multiplier bias reference with start-up
* ==============================================================================
* Weak-inversion beta multiplier. The branch current is n Ut ln(8) / R, about
* 1 uA at typical, and rises with absolute temperature because R is rppd.

.subckt porci_bias VDD VSS EN ENB SEL1 SEL2 IOTA1 IOTA2 IOSC

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* Channels of 2 um keep |Vt| low enough for the PMOS diode plus NMOS diode
* stack under 1.08 V at ss and -40 C. Units of 4 um2 keep the gate charge small,
* so the core settles within 0.3 us of TEST rising at slow.
XM1   NG   NG   VSS   VSS  sg13_lv_nmos w=2u  l=2u  ng=1   ; unit diode, weak inversion at 1 uA
XM2a  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1   ; eight units give ln(8) of delta Vgs
XM2b  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2c  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2d  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2e  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2f  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2g  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XM2h  ND   NG   NR    VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XR1   NR   VSS  VSS        rppd         w=0.5u l=170u b=0  ; about 90 kohm sets 1 uA, rppd for a low TC
XM3   ND   ND   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1   ; mirror diode
XM4   NG   ND   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1   ; mirror output into the NMOS diode

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Each channel's OTA output has a gate line of its own, G1 or G2, which
* follows ND while the channel is selected and sits at VDD otherwise.
XM5a  IOTA1 G1   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1   ; two units give 2 uA to channel 1's OTA
XM5b  IOTA1 G1   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1
XM7a  IOTA2 G2   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1   ; two units give 2 uA to channel 2's OTA
XM7b  IOTA2 G2   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1
XM6a  IOSC  ND   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1   ; two units give 2 uA to the oscillator
XM6b  IOSC  ND   VDD   VDD  sg13_lv_pmos w=2u  l=2u  ng=1

* ------------------------------------------------------------------------------
* Output select
* ------------------------------------------------------------------------------
* A disabled OTA grounds its bias line, so a deselected output is turned off
* at its gate rather than left to pour 2 uA into it. The gate lines carry no
* DC current, so the transmission gates are narrow, and the PMOS of each
* gate and the pull-ups are long, because their leakage at fast, 125 C
* enters ND and moves the mirror.
XMI1P  SELB1 SEL1  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; select inverter
XMI1N  SELB1 SEL1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT1N  G1    SEL1  ND   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; passes ND at slow, where it sits near 0.56 V
XMT1P  G1    SELB1 ND   VDD  sg13_lv_pmos w=0.5u l=1u    ng=1   ; passes ND at fast, where it sits near 0.88 V
XMU1   G1    SEL1  VDD  VDD  sg13_lv_pmos w=0.5u l=1u    ng=1   ; holds G1 at VDD while deselected
XMI2P  SELB2 SEL2  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1   ; as channel 1
XMI2N  SELB2 SEL2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT2N  G2    SEL2  ND   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT2P  G2    SELB2 ND   VDD  sg13_lv_pmos w=0.5u l=1u    ng=1
XMU2   G2    SEL2  VDD  VDD  sg13_lv_pmos w=0.5u l=1u    ng=1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* SU sits high while NG is at ground and MST draws the PMOS gates down. Once
* NG rises, MSD wins over the 0.5 um wide, 40 um long pull-up and MST turns off.
XMSP  SU   ENB  VDD   VDD  sg13_lv_pmos w=0.5u l=40u ng=1  ; weak pull-up, tens of nA
XMSD  SU   NG   VSS   VSS  sg13_lv_nmos w=8u   l=2u  ng=1  ; strong pull-down once NG is up
XMST  ND   SU   NG    VSS  sg13_lv_nmos w=1u   l=1u  ng=1  ; injects current from ND into NG

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMEP  ND   EN   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  ; off mode pulls PMOS gates to VDD
XMEN  NG   ENB  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  ; off mode grounds NMOS gates
XMES  SU   ENB  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  ; off mode keeps MST off

.ends porci_bias
