* Porci copy bench
* ==============================================================================
* copy.spice   Copy error with the ramp held and with it running
* ==============================================================================
* One transient takes three cases in turn. VRAMP is first held by a source at
* 0.1 V and then at 0.6 V while porci_osc stays attached with its switch off
* (VTH at 1.0 V), so reset-switch and comparator leakage count as copy error.
* The source is then let go, VTH falls to the oscillator's 0.6 V, and MK's
* drain current is averaged over whole periods, so the reset kicks and the
* ramp's coupling count as well. copy_error takes the worst of the three.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 1.0
.param trim_tmax = 20n

* Case times. The copy settles with a time constant of about 1 us at slow,
* so each held case is measured at least 4 us after start-up or the ramp's
* step, and the running case 2 us after the release.
.param tlow    = 12u
.param thigh   = 17u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* Bench hold of VRAMP, released for the running case
SHOLD  VRAMP HOLD RELEASE 0  hold_switch
VHOLD  HOLD 0 PWL(0 0.1 {tlow} 0.1 {tlow + 100n} 0.6)
VREL   RELEASE 0 PWL(0 1 {thigh} 1 {thigh + 1n} 0)
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 PWL(0 {vth} {thigh} {vth} {thigh + 1n} 0.6)
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_trim.inc

.control
set num_threads=1

* ------------------------------------------------------------------------------
* One transient, three cases
* ------------------------------------------------------------------------------
* Six periods at about 16.5 pF times 0.6 V each follow the release. The
* solver's own step control resolves the OSC pulses of about 1.2 ns, so the
* step is left free up to 20 ns (a 1 ns cap gave the same figures in three
* times the run time).
let tstop = 19e-6 + 6*1.1e-11/itarget
tran 20n $&tstop
let valid = 1

* Ramp held at 0.1 V and at 0.6 V
meas tran iddq_low   avg i(vload) from=11u to=12u
meas tran icopy_low  avg i(vhold) from=11u to=12u
meas tran vgate_low  avg v(vgate) from=11u to=12u
meas tran iddq_high  avg i(vload) from=16u to=17u
meas tran icopy_high avg i(vhold) from=16u to=17u
meas tran vgate_high avg v(vgate) from=16u to=17u

* Ramp running, whole periods from the first OSC edge after settling
let half = v(vdd)[length(time) - 1]/2
meas tran tfirst when v(osc)=$&half rise=1 from=19u
meas tran tlast  when v(osc)=$&half rise=last
meas tran iddq_run  avg i(vload)  from=$&tfirst to=$&tlast
meas tran icopy_run avg i(vmeter) from=$&tfirst to=$&tlast
meas tran vgate_run avg v(vgate)  from=$&tfirst to=$&tlast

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
if periods lt 4
  let valid = 0
end
if abs(periods/expect - 1) gt 0.15
  let valid = 0
end

* ------------------------------------------------------------------------------
* Worst case
* ------------------------------------------------------------------------------
let iddq_all  = vector(3)
let icopy_all = vector(3)
let vgate_all = vector(3)
let iddq_all[0]  = iddq_low
let iddq_all[1]  = iddq_high
let iddq_all[2]  = iddq_run
let icopy_all[0] = icopy_low
let icopy_all[1] = icopy_high
let icopy_all[2] = icopy_run
let vgate_all[0] = vgate_low
let vgate_all[1] = vgate_high
let vgate_all[2] = vgate_run
let worst = -1
let k = 0
while k lt 3
  let iddq  = iddq_all[$&k]
  let icopy = icopy_all[$&k]
  let vgate = vgate_all[$&k]
  let rel   = abs(icopy - iddq)/(0.01*iddq + 0.25e-6)
  echo case $&k iddq $&iddq icopy $&icopy vgate $&vgate rel $&rel
  if abs(iddq/itarget - 1) gt 0.03
    let valid = 0
  end
  if rel gt worst
    let worst   = rel
    let signed  = 100*(icopy - iddq)/iddq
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
