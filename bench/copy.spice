* Porci copy bench
* ==============================================================================
* copy.spice   Copy error with the ramp held and with it running
* ==============================================================================
* VRAMP is first held by a source at 0.1 V and at 0.6 V while porci_osc stays
* attached with its switch off (VTH raised to 1.0 V), so reset-switch and
* comparator leakage count as copy error. The source is then let go and the
* oscillator runs at VTH = 0.6 V, and MK's drain current is averaged over
* whole periods, so the reset kicks and the ramp's coupling count as well.
* copy_error takes the worst of the three cases.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 1.0
.param trim_tmax = 20n
.param vhold = 0.1
.param rhold = 1m

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
RHOLD  VRAMP HOLD {rhold}
VHOLD  HOLD 0 {vhold}
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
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
let valid   = 1

* ------------------------------------------------------------------------------
* Ramp held
* ------------------------------------------------------------------------------
foreach hold 0.1 0.6
  alterparam vhold = $hold
  reset
  tran 20n 12u
  meas tran iddq  avg i(vload) from=11u to=12u
  meas tran icopy avg i(vhold) from=11u to=12u
  meas tran vgate avg v(vgate) from=11u to=12u
  let rel = abs(icopy - iddq)/(0.01*iddq + 0.25e-6)
  echo hold $hold iddq $&iddq icopy $&icopy vgate $&vgate rel $&rel
  if abs(iddq/itarget - 1) gt 0.03
    let valid = 0
  end
  if rel gt worst
    let worst   = rel
    let signed  = 100*(icopy - iddq)/iddq
    let iddq_w  = iddq
    let vgate_w = vgate
  end
end

* ------------------------------------------------------------------------------
* Ramp running
* ------------------------------------------------------------------------------
* The source is let go and VTH set to the oscillator's 0.6 V. Whole periods
* are taken from the first OSC edge after 12 us, past start-up, to the last.
alterparam rhold = 1e12
alterparam vth   = 0.6
reset
let tstop = 12e-6 + 6*1.1e-11/itarget
tran 1n $&tstop 0 1n
let half = v(vdd)[length(time) - 1]/2
meas tran tfirst when v(osc)=$&half rise=1 from=12u
meas tran tlast  when v(osc)=$&half rise=last
meas tran iddq   avg i(vload)  from=$&tfirst to=$&tlast
meas tran icopy  avg i(vmeter) from=$&tfirst to=$&tlast
meas tran vgate  avg v(vgate)  from=$&tfirst to=$&tlast

* periods in the span, against those that Q of about 16.5 pF times VTH gives
let high    = v(osc) gt half
let points  = length(high)
let last    = points - 1
let before  = points - 2
let rising  = (high[1,$&last] - high[0,$&before]) gt 0
let inside  = (time gt tfirst + 1n)*(time lt tlast + 1n)
let periods = mean(rising*inside[1,$&last])*(points - 1)
let expect  = (tlast - tfirst)*icopy/(16.5e-12*0.6)
let rel     = abs(icopy - iddq)/(0.01*iddq + 0.25e-6)
echo running periods $&periods expected $&expect iddq $&iddq icopy $&icopy vgate $&vgate rel $&rel
if periods lt 4
  let valid = 0
end
if abs(periods/expect - 1) gt 0.15
  let valid = 0
end
if abs(iddq/itarget - 1) gt 0.03
  let valid = 0
end
if rel gt worst
  let worst   = rel
  let signed  = 100*(icopy - iddq)/iddq
  let iddq_w  = iddq
  let vgate_w = vgate
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* no figure unless the load is within 3% of iload and the oscillator ran
let iddq_ua = 1e6*iddq_w
let run_periods = periods
print iddq_ua run_periods
if valid gt 0
  let err_rel     = worst
  let err_pct     = signed
  let abs_err_pct = abs(signed)
  let vota_v      = vgate_w
  print err_rel err_pct abs_err_pct vota_v
end
.endc
.end
