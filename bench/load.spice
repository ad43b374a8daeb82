* Porci load bench
* ==============================================================================
* load.spice   Bench load trim and start-up at one combination
* ==============================================================================
* The load is trimmed through the real header in test mode, with VRAMP held
* and the oscillator idle. On the trimmed length the step switch closes 6 us
* after a 1 us supply ramp. The load is then started again from a 1 ms supply
* ramp and from the zero-current state with the supply up, and each start must
* end at the current of the 1 us ramp.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param tramp      = 1u
.param vstart     = 0
.param icmon      = 0
.param tstep      = 1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VRAMP VRAMP CHOP  porci_core
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
VHOLD  VRAMP 0 0.3
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 {vstart} {tramp} {vdd})
VTESTS TESTS 0 PWL(0 {vstart} {tramp} {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEPS STEPS 0 PWL(0 0 {tstep} 0 {tstep + 1n} {vdd})
RSTEP  STEPS STEP 100

* Zero-current state of the load, with its start-up also released. All
* values are zero for the supply ramps, whose operating point is at 0 V.
.ic v(xload.a)=0 v(xload.b)=0 v(xload.c)={icmon} v(xload.run)={icmon}

.csparam vsupply = {vdd}

.include porci_trim.inc

.control
set num_threads=1

* kept in the const plot across analyses
setplot const
let iddq    = 0
let isettle = 0
let istep   = 0
let iramp   = 0
let izero   = 0

* 1 us ramp, the trim's own window, later, and after the step
alterparam tstep = 6u
reset
tran 1n 10u 0 20n
meas tran itrim    avg i(vload) from=3u to=4u
meas tran ilate    avg i(vload) from=5u to=6u
meas tran istepped avg i(vload) from=9u to=10u
let iddq    = itrim
let isettle = ilate
let istep   = istepped
alterparam tstep = 1

* 1 ms ramp
alterparam tramp = 1m
reset
tran 10n 1.01m 0 1u
meas tran islow avg i(vload) from=1.009m to=1.01m
let iramp = islow

* zero-current state with the supply up
alterparam tramp  = 1n
alterparam vstart = $&vsupply
alterparam icmon  = $&vsupply
reset
tran 1n 10u 0 20n
meas tran istart avg i(vload) from=9u to=10u
let izero = istart

let iddq_ua   = 1e6*isettle
let lload_um  = 1e6*lbest
let err_pct   = 100*(isettle/itarget - 1)
let drift_pct = 100*(isettle/iddq - 1)
let step_pct  = 100*(istep/isettle - 1)
let ramp_pct  = 100*(iramp/isettle - 1)
let zero_pct  = 100*(izero/isettle - 1)
print iddq_ua lload_um err_pct drift_pct step_pct ramp_pct zero_pct
.endc
.end
