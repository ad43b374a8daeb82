* Porci copy bench
* ==============================================================================
* copy.spice   Copy error with the ramp held at both ends
* ==============================================================================
* VRAMP is held by a source at 0.1 V and then at 0.6 V in one transient, while
* porci_osc stays attached with its switch off (VTH at 1.0 V), so reset-switch
* and comparator leakage count as copy error. copy_error takes the worse of
* the two cases. The copy with the ramp running is the bench copy_run.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param rhold      = 1

* The copy settles with a time constant of about 1 us at slow, so each held
* case is measured at least 4 us after start-up or the ramp's step.
.param tstep = 12u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
RHOLD  VRAMP HOLD {rhold}
VHOLD  HOLD 0 PWL(0 0.1 {tstep} 0.1 {tstep + 100n} 0.6)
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
* VTH rises with the supply. Held above a supply still ramping, it let the
* oscillator's one-shot fire again and again at slow (design notes 2.34).
VTHS   VTHS 0 PWL(0 0 1u {vth})
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_trim.inc

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Ramp held at 0.1 V and at 0.6 V
* ------------------------------------------------------------------------------
* Nothing switches while the ramp is held, so the step may grow to 20 ns.
tran 20n 17u
meas tran iddq_low   avg i(vload) from=11u to=12u
meas tran icopy_low  avg i(vhold) from=11u to=12u
meas tran vgate_low  avg v(vgate) from=11u to=12u
meas tran iddq_high  avg i(vload) from=16u to=17u
meas tran icopy_high avg i(vhold) from=16u to=17u
meas tran vgate_high avg v(vgate) from=16u to=17u
let error_low  = icopy_low - iddq_low
let error_high = icopy_high - iddq_high

* ------------------------------------------------------------------------------
* Worst case
* ------------------------------------------------------------------------------
let iddq_all     = vector(2)
let error_all    = vector(2)
let vgate_all    = vector(2)
let iddq_all[0]  = iddq_low
let iddq_all[1]  = iddq_high
let error_all[0] = error_low
let error_all[1] = error_high
let vgate_all[0] = vgate_low
let vgate_all[1] = vgate_high
let valid = 1
let worst = -1
let k = 0
while k lt 2
  let iddq  = iddq_all[$&k]
  let error = error_all[$&k]
  let vgate = vgate_all[$&k]
  let rel   = abs(error)/(0.01*iddq + 0.25e-6)
  echo case $&k iddq $&iddq error $&error vgate $&vgate rel $&rel
  if abs(iddq/itarget - 1) gt 0.03
    let valid = 0
  end
  if rel gt worst
    let worst   = rel
    let signed  = 100*error/iddq
    let iddq_w  = iddq
    let vgate_w = vgate
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* no figure unless the load is within 3% of iload
let iddq_ua = 1e6*iddq_w
print iddq_ua
if valid gt 0
  let err_rel     = worst
  let err_pct     = signed
  let abs_err_pct = abs(signed)
  let vota_v      = vgate_w
  print err_rel err_pct abs_err_pct vota_v
end
.endc
.end
