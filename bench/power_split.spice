* Porci power split bench
* ==============================================================================
* power_split.spice   Analog power of each block, outside CI
* ==============================================================================
* The power bench beside a second copy of the top, wired as porci_core but
* with a meter in each block's supply. It runs from 'make power-split' for
* the datasheet and holds no row, since it doubles the power bench's time.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VCOPY  VCHARGE VRAMP 0
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

* ------------------------------------------------------------------------------
* Metered copy of the top
* ------------------------------------------------------------------------------
* The blocks and wire loads of porci_core, each block on its own supply
* meter. Its total must agree with the top's within 1%, or no split prints.
.subckt porci_core_metered VDD VSS VMON TEST VTH OSC VOTA VGATE VCHARGE VRAMP CHOP
VMHEADER VDD VDDHEADER 0
VMOTA    VDD VDDOTA    0
VMBIAS   VDD VDDBIAS   0
VMOSC    VDD VDDOSC    0
XHEADER  VDDHEADER VSS VMON VCOPY VGATE VCHARGE TEST TESTB  porci_header
XOTA     VDDOTA    VSS VMON VCOPY VOTA IOTA TEST TESTB CHOP porci_ota
XBIAS    VDDBIAS   VSS TEST TESTB TEST VSS IOTA VSS IOSC    porci_bias
XOSC     VDDOSC    VSS VRAMP VTH OSC IOSC TEST TESTB        porci_osc
CWMON    VMON    VSS  200f
CWCOPY   VCOPY   VSS  50f
CWOTA    VOTA    VSS  30f
CWGATE   VGATE   VSS  30f
CWCHARGE VCHARGE VSS  60f
CWRAMP   VRAMP   VSS  60f
CWTESTB  TESTB   VSS  80f
CWIOTA   IOTA    VSS  20f
CWIOSC   IOSC    VSS  40f
CWOSC    OSC     VSS  30f
CWCHOP   CHOP    VSS  30f
.ends porci_core_metered

XSPLIT  VDD2 0 VMON2 TEST VTH2 OSC2 VGATE2 VGATE2 VCHARGE2 VRAMP2 CHOP  porci_core_metered
VDD2    VDD2 0 PWL(0 0 1u {vdd})
VCOPY2  VCHARGE2 VRAMP2 0
VLOAD2  VMON2 VLOAD2 0
XLOAD2  VLOAD2 0 STEP  porci_load
COSC2   OSC2 0 20f
VTHS2   VTHS2 0 {vth}
RVTH2   VTHS2 VTH2 10k

.include porci_trim.inc

.control
set num_threads=1

* A 10 ns step limit reads the power within 0.03% of a 1 ns one
tran 2n 30u 0 10n
meas tran isupply avg i(vdd)   from=10u to=30u
meas tran iddq    avg i(vload) from=10u to=30u
meas tran icopy   avg i(vcopy) from=10u to=30u
meas tran vsup    avg v(vdd)   from=10u to=30u
let iddq_ua  = 1e6*iddq
let icopy_ua = 1e6*icopy

* OSC periods in the window, against those that Q of about 16.5 pF times VTH gives
let half    = vsup/2
let high    = v(osc) gt half
let points  = length(high)
let last    = points - 1
let before  = points - 2
let rising  = (high[1,$&last] - high[0,$&before]) gt 0
let inside  = (time gt 10u)*(time lt 30u)
let periods = mean(rising*inside[1,$&last])*(points - 1)
let expect  = 20e-6*icopy/(16.5e-12*0.6)
print iddq_ua icopy_ua periods expect

* no figure unless the load is within 3% of iload, the oscillator ran at its
* threshold and the copy is within 3% of the load
let valid = 1
if abs(iddq/itarget - 1) gt 0.03
  let valid = 0
end
if abs(periods/expect - 1) gt 0.15
  let valid = 0
end
if abs(icopy/iddq - 1) gt 0.03
  let valid = 0
end
if valid gt 0
  let p_uw = 1e6*vsup*(-isupply - iddq - icopy)
  print p_uw
end

* ------------------------------------------------------------------------------
* Power by block
* ------------------------------------------------------------------------------
* The header's meter carries the monitored and copied currents as well.
meas tran isupply2 avg i(vdd2)     from=10u to=30u
meas tran iddq2    avg i(vload2)   from=10u to=30u
meas tran icopy2   avg i(vcopy2)   from=10u to=30u
meas tran iheader  avg i(v.xsplit.vmheader) from=10u to=30u
meas tran iota     avg i(v.xsplit.vmota)    from=10u to=30u
meas tran ibias    avg i(v.xsplit.vmbias)   from=10u to=30u
meas tran iosc     avg i(v.xsplit.vmosc)    from=10u to=30u
let total2 = 1e6*vsup*(-isupply2 - iddq2 - icopy2)
print total2
if valid gt 0
  if abs(total2/p_uw - 1) lt 0.01
    let p_header_uw = 1e6*vsup*(iheader - iddq2 - icopy2)
    let p_ota_uw    = 1e6*vsup*iota
    let p_bias_uw   = 1e6*vsup*ibias
    let p_osc_uw    = 1e6*vsup*iosc
    print p_header_uw p_ota_uw p_bias_uw p_osc_uw
  end
end
.endc
.end
