* Porci power bench
* ==============================================================================
* power.spice   Analog power in test mode, oscillator running
* ==============================================================================
* VCHARGE and VRAMP are joined through a zero-volt source so the copied
* current can be taken out of the supply current exactly. The power of each
* block is the bench power_split.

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

.endc
.end
