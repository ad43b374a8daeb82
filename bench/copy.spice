* Porci copy bench
* ==============================================================================
* copy.spice   Copy error with the ramp held and the oscillator attached
* ==============================================================================
* VRAMP is held by a source at 0.1 V and at 0.6 V while porci_osc stays
* attached with its switch off (VTH raised to 1.0 V), so reset-switch and
* comparator leakage count as copy error.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 1.0
.param trim_tmax = 20n
.param vhold = 0.1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VRAMP VRAMP  porci_core
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
VHOLD  VRAMP 0 {vhold}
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

* kept in the const plot across analyses
setplot const
let worst   = -1
let signed  = 0
let iddq_w  = 0
let vgate_w = 0
foreach hold 0.1 0.6
  alterparam vhold = $hold
  reset
  tran 20n 12u
  meas tran iddq  avg i(vload) from=11u to=12u
  meas tran icopy avg i(vhold) from=11u to=12u
  meas tran vgate avg v(vgate) from=11u to=12u
  let rel = abs(icopy - iddq)/(0.01*iddq + 0.25e-6)
  echo hold $hold iddq $&iddq icopy $&icopy vgate $&vgate rel $&rel
  if rel gt worst
    let worst   = rel
    let signed  = 100*(icopy - iddq)/iddq
    let iddq_w  = iddq
    let vgate_w = vgate
  end
end

* no figure unless the load is within 3% of iload
let iddq_ua = 1e6*iddq_w
print iddq_ua
if abs(iddq_w/itarget - 1) lt 0.03
  let err_rel     = worst
  let err_pct     = signed
  let abs_err_pct = abs(signed)
  let vota_v      = vgate_w
  print err_rel err_pct abs_err_pct vota_v
end
.endc
.end
