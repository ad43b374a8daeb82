* Porci copy bench
* ==============================================================================
* copy.spice   Copy error with the ramp held and with it running
* ==============================================================================
* VRAMP is first held by a source at 0.1 V and then at 0.6 V in one transient,
* while porci_osc stays attached with its switch off (VTH at 1.0 V), so
* reset-switch and comparator leakage count as copy error. A second run lets
* the ramp go with VTH at the oscillator's 0.6 V, and MK's drain current is
* averaged over whole periods, so the reset kicks and the ramp's coupling
* count as well. copy_error takes the worst of the three cases.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload     = 50u
.param vth       = 1.0
.param trim_tmax = 20n
.param rhold     = 1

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

* ------------------------------------------------------------------------------
* Ramp held at 0.1 V and at 0.6 V
* ------------------------------------------------------------------------------
* Nothing switches while the ramp is held, so the step may grow to 20 ns.
* Each case's figures pass to the running case's plot as variables, and the
* error is taken as a difference here because a variable keeps six digits.
tran 20n 17u
meas tran iddq_low   avg i(vload) from=11u to=12u
meas tran icopy_low  avg i(vhold) from=11u to=12u
meas tran vgate_low  avg v(vgate) from=11u to=12u
meas tran iddq_high  avg i(vload) from=16u to=17u
meas tran icopy_high avg i(vhold) from=16u to=17u
meas tran vgate_high avg v(vgate) from=16u to=17u
let error_low  = icopy_low - iddq_low
let error_high = icopy_high - iddq_high
set iddq0  = $&iddq_low
set error0 = $&error_low
set vgate0 = $&vgate_low
set iddq1  = $&iddq_high
set error1 = $&error_high
set vgate1 = $&vgate_high

* ------------------------------------------------------------------------------
* Ramp running
* ------------------------------------------------------------------------------
* The source is let go and VTH set to the oscillator's 0.6 V. Whole periods
* are taken from the first OSC edge after 9 us, past start-up, to the last.
* This run starts afresh with its step held to 1 ns. Released from the held
* state in the same transient, it stopped with 'timestep too small' at TESTB
* with a free step and with breakpoints every nanosecond.
alterparam rhold = 1e12
alterparam vth   = 0.6
reset
let tstop = 9e-6 + 6*1.1e-11/itarget
tran 1n $&tstop 0 1n
let half = v(vdd)[length(time) - 1]/2
meas tran tfirst    when v(osc)=$&half rise=1 from=9u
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
let valid = 1
if periods lt 4
  let valid = 0
end
if abs(periods/expect - 1) gt 0.15
  let valid = 0
end

* ------------------------------------------------------------------------------
* Worst case
* ------------------------------------------------------------------------------
let iddq_all     = vector(3)
let error_all    = vector(3)
let vgate_all    = vector(3)
let iddq_all[0]  = $iddq0
let iddq_all[1]  = $iddq1
let iddq_all[2]  = iddq_run
let error_all[0] = $error0
let error_all[1] = $error1
let error_all[2] = error_run
let vgate_all[0] = $vgate0
let vgate_all[1] = $vgate1
let vgate_all[2] = vgate_run
let worst = -1
let k = 0
while k lt 3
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
