* Porci dual copy bench
* ==============================================================================
* dual_copy.spice   Selected channel's copy, other domain stepped
* ==============================================================================
* Channel 1 is selected with its domain at vddk, and channel 2 is deselected
* with its block at 50 uA. VRAMP is held by a source at the oscillator's
* threshold of 0.6 V with porci_osc attached and its switch off (VTH raised
* to 1.0 V), so the source takes the copy together with every leakage into
* the ramp, the deselected channel's too. VDD2 steps through both ends of its
* range and 0 V in one transient, three cases.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.include porci_load.spice

* KLU took 23% less time than the default sparse solver on the dual_copy
* deck and 17% less on dual_isolation, with the same figures to five digits
* (tt, 5 uA).
.option klu

.param vddk       = {vdd}
.param vlow       = 1.08
.param vhigh      = 1.32
.param iload1     = {iload}
.param iload2     = 50u
.param vth        = 1.0
.param vhold      = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* The ramp is held at the top of its swing, where the select switch's drop,
* MK's headroom and every leakage into the ramp are worst. A held case at
* 0.1 V read lower than every case at 0.6 V in all twelve runs of the row
* (dual_copy bench, three corners, 5 and 50 uA, vddk 1.08 and 1.32 V), and
* the single porci's copy bench holds that end for the same channel.
* The copy overshoots while its loop starts and then settles with about
* 1.1 us at slow, where it was still 46 nA off 8 us after TEST rose with the
* selected domain at 1.32 V, so the first case ends 12 us after TEST. Each
* case is measured in the last microsecond of its span, and each VDD2 step,
* which moves only the deselected channel and its block, is given 3 us.
*   case   VDD2     span end
*   0      1.08 V   14 us
*   1      1.32 V   17 us
*   2      0 V      20 us

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP1 VRAMP2 VRAMP
+      porci_dual_core
VMETER1 VRAMP1 VRAMP 0
VMETER2 VRAMP2 VRAMP 0
* The hold follows TEST, since in off mode the reset switch grounds the ramp.
RHOLD  VRAMP HOLD 1
VHOLD  HOLD 0 PWL(0 0 2u 0 2.1u {test_level*vhold})
VLOAD1 VMON1 VLOAD1 0
XLOAD1 VLOAD1 0 STEP  porci_domain_load length={lload1}
VLOAD2 VMON2 VLOAD2 0
XLOAD2 VLOAD2 0 STEP  porci_domain_load length={lload2}
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* TEST rises 1 us after the supplies are up. On entering test mode the
* oscillator's one-shot can free-run until the comparator's bias arrives,
* which took 2,500 to 4,000 time points. It did so with TEST raised during
* the supply ramp at slow and at 0.9 or 1.1 us at tt, and at none of five
* corners and crossings with TEST at 1.5, 2 or 3 us.
VDD    VDD  0 PWL(0 0 1u {vdd})
VDD1   VDD1 0 PWL(0 0 1u {vddk})
VDD2   VDD2 0 PWL(0 0 1u {vlow} 14u {vlow} 14.5u {vhigh} 17u {vhigh} 17.5u 0)
VTESTS TESTS 0 PWL(0 0 2u 0 2.001u {test_level*vdd})
RTEST  TESTS TEST 100
RTEST1 TESTS TEST1 100
VTEST2 TEST2S 0 0
RTEST2 TEST2S TEST2 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.csparam vhold_s = {vhold}
.csparam vlow_s  = {vlow}
.csparam vhigh_s = {vhigh}

.include porci_dual_trim.inc

.control
set num_threads=1

save i(vhold) i(vload1) i(vload2) i(vmeter2) v(xcore.xch1.vgate) v(vdd2) v(vramp)
tran 20n 20u

* ------------------------------------------------------------------------------
* Each case
* ------------------------------------------------------------------------------
let cases     = 3
let ends      = vector(cases)
let ends[0]   = 14e-6
let ends[1]   = 17e-6
let ends[2]   = 20e-6
let domain    = vector(cases)
let domain[0] = vlow_s
let domain[1] = vhigh_s
let domain[2] = 0
let iddq_all  = vector(cases)
let error_all = vector(cases)
let other_all = vector(cases)
let leak_all  = vector(cases)
let vgate_all = vector(cases)
let ramp_all  = vector(cases)
let vdd2_all  = vector(cases)
let k = 0
while k lt cases
  let tto   = ends[$&k]
  let tfrom = tto - 1e-6
  meas tran iddq_case  avg i(vload1)            from=$&tfrom to=$&tto
  meas tran icopy_case avg i(vhold)             from=$&tfrom to=$&tto
  meas tran other_case avg i(vload2)            from=$&tfrom to=$&tto
  meas tran leak_case  avg i(vmeter2)           from=$&tfrom to=$&tto
  meas tran vgate_case avg v(xcore.xch1.vgate)  from=$&tfrom to=$&tto
  meas tran ramp_case  avg v(vramp)             from=$&tfrom to=$&tto
  meas tran vdd2_case  avg v(vdd2)              from=$&tfrom to=$&tto
  let iddq_all[$&k]  = iddq_case
  let error_all[$&k] = icopy_case - iddq_case
  let other_all[$&k] = other_case
  let leak_all[$&k]  = leak_case
  let vgate_all[$&k] = vgate_case
  let ramp_all[$&k]  = ramp_case
  let vdd2_all[$&k]  = vdd2_case
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Both figures need VRAMP and VDD2 within 1 mV of their settings in every
* case, and the deselected block running while its domain is up, within 10%
* of 50 uA since its current follows the supply by 3.5% at slow, and below 1%
* of that while the domain is down. The copy's figure needs the selected
* load within 3% of iload in every case as well.
let held = 1
let valid  = 1
let k = 0
while k lt cases
  let iddq  = iddq_all[$&k]
  let other = other_all[$&k]
  if abs(ramp_all[$&k] - vhold_s) gt 1e-3
    let held = 0
  end
  if abs(vdd2_all[$&k] - domain[$&k]) gt 1e-3
    let held = 0
  end
  let down  = k eq 2
  if down gt 0
    if abs(other/itarget2) gt 0.01
      let held = 0
    end
  else
    if abs(other/itarget2 - 1) gt 0.1
      let held = 0
    end
  end
  if abs(iddq/itarget1 - 1) gt 0.03
    let valid = 0
  end
  let k = k + 1
end
let valid = valid*held

* ------------------------------------------------------------------------------
* Worst case
* ------------------------------------------------------------------------------
let worst = -1
let k = 0
while k lt cases
  let iddq  = iddq_all[$&k]
  let error = error_all[$&k]
  let other = other_all[$&k]
  let leak  = leak_all[$&k]
  let vgate = vgate_all[$&k]
  let rel   = abs(error)/(0.01*iddq + 0.25e-6)
  echo case $&k iddq $&iddq error $&error other $&other leak $&leak vgate $&vgate rel $&rel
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
* Positive leakage runs from the deselected channel into VRAMP.
let iddq_ua  = 1e6*iddq_w
let other_ua = 1e6*other_all[0]
print iddq_ua other_ua held
if held gt 0
  let desel_na = 1e9*vecmax(abs(leak_all))
  print desel_na
end
if valid gt 0
  let err_rel = worst
  let err_pct = signed
  let vota_v  = vgate_w
  print err_rel err_pct vota_v
end
.endc
.end
