* Porci power bench
* ==============================================================================
* power.spice   Analog power in test mode, oscillator running
* ==============================================================================
* VCHARGE and VRAMP are joined through a zero-volt source so the copied
* current can be taken out of the supply current exactly.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 0.6
.param trim_tmax = 1n

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP  porci_core
VCOPY  VCHARGE VRAMP 0
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_trim.inc

.control
set num_threads=1

tran 1n 30u 0 1n
meas tran isupply avg i(vdd)   from=10u to=30u
meas tran iddq    avg i(vload) from=10u to=30u
meas tran icopy   avg i(vcopy) from=10u to=30u
meas tran vsup    avg v(vdd)   from=10u to=30u
let iddq_ua  = 1e6*iddq
let icopy_ua = 1e6*icopy
print iddq_ua icopy_ua
if abs(iddq/itarget - 1) lt 0.03
  let p_uw = 1e6*vsup*(-isupply - iddq - icopy)
  print p_uw
end
.endc
.end
