* Porci copy bench with the ramp running
* ==============================================================================
* copy_run.spice   Copy error averaged over whole ramp periods
* ==============================================================================
* The ramp runs free with VTH at the oscillator's 0.6 V, and MK's drain current
* is averaged over whole periods, so the reset kicks and the ramp's coupling
* count as copy error. The held cases are the bench copy, which the mismatch
* samples run.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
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

* ------------------------------------------------------------------------------
* Ramp running
* ------------------------------------------------------------------------------
* Whole periods are taken from the first OSC edge after tstart to the last.
* The copy settles more slowly at low current, so the 5 uA run counts from
* 9 us and the others from 7 us, 5 us past the power-up ready time at slow.
* A 10 ns step limit reads the error within 0.002 of the limit of a 1 ns
* one, in half the time (design notes 2.31).
let tstart = 7e-6
if itarget lt 10e-6
  let tstart = 9e-6
end
let tstop = tstart + 6*1.1e-11/itarget
set counted = $&tstart
tran 2n $&tstop 0 10n
let half = v(vdd)[length(time) - 1]/2
meas tran tfirst    when v(osc)=$&half rise=1 from=$counted
meas tran tlast     when v(osc)=$&half rise=last
meas tran iddq_run  avg i(vload)  from=$&tfirst to=$&tlast
meas tran icopy_run avg i(vmeter) from=$&tfirst to=$&tlast
meas tran vgate_run avg v(vgate)  from=$&tfirst to=$&tlast
let error_run = icopy_run - iddq_run

* periods in the span, against those that Q of about 16.5 pF times VTH gives
let high    = v(osc) gt half
let points  = length(high)
let last    = points - 1
let before  = points - 2
let rising  = (high[1,$&last] - high[0,$&before]) gt 0
let inside  = (time gt tfirst + 1n)*(time lt tlast + 1n)
let periods = mean(rising*inside[1,$&last])*(points - 1)
let expect  = (tlast - tfirst)*icopy_run/(16.5e-12*0.6)
echo running periods $&periods expected $&expect

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* no figure unless the load is within 3% of iload and the oscillator ran
let valid = 1
if periods lt 4
  let valid = 0
end
if abs(periods/expect - 1) gt 0.15
  let valid = 0
end
if abs(iddq_run/itarget - 1) gt 0.03
  let valid = 0
end
let iddq_ua     = 1e6*iddq_run
let run_periods = periods
print iddq_ua run_periods
if valid gt 0
  let err_rel = abs(error_run)/(0.01*iddq_run + 0.25e-6)
  let err_pct = 100*error_run/iddq_run
  let vota_v  = vgate_run
  print err_rel err_pct vota_v
end
.endc
.end
