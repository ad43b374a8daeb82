* Porci mode bench
* ==============================================================================
* mode.spice   Monitored current and header drop in both modes
* ==============================================================================
* The load is trimmed in off mode, TEST rises at 10 us, and both modes are
* measured on the same trimmed load. VRAMP is held at 0.3 V with the
* oscillator attached. The dip of VMON on entering test mode is printed for
* the datasheet.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VRAMP VRAMP CHOP  porci_core
VHOLD  VRAMP 0 0.3
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 10u 0 10.001u {test_level*vdd})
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

tran 5n 24u
meas tran ioff  avg i(vload)         from=8u  to=10u
meas tran ion   avg i(vload)         from=20u to=24u
meas tran voff  avg v(vmon)          from=8u  to=10u
meas tran von   avg v(vmon)          from=20u to=24u
meas tran vdip  min v(vmon)          from=10u to=14u
meas tran vsup  avg v(vdd)           from=20u to=24u

* A measure keeps seven digits, and the two modes differ by less, so the
* differences are measured on residuals from the off-mode values.
let iresidual = i(vload) - ioff
let vresidual = v(vmon) - voff
meas tran ioff_res avg iresidual     from=8u  to=10u
meas tran ion_res  avg iresidual     from=20u to=24u
meas tran voff_res avg vresidual     from=8u  to=10u
meas tran von_res  avg vresidual     from=20u to=24u

let iddq_ua  = 1e6*ion
let dip_mv   = 1e3*(voff - vdip)
print iddq_ua dip_mv

* no figure unless the load is within 3% of iload
if abs(ion/itarget - 1) lt 0.03
  let delta_pct = 100*abs(ion_res - ioff_res)/ioff
  let vlow = voff
  if von lt voff
    let vlow = von
  end
  let drop_mv   = 1e3*(vsup - vlow)
  let vmon_delta_mv = 1e3*abs(von_res - voff_res)
  print delta_pct drop_mv vmon_delta_mv
end
.endc
.end
