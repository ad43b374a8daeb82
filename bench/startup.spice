* Porci startup bench
* ==============================================================================
* startup.spice   Ready time after power-up and after entering test mode
* ==============================================================================
* The first run ramps VDD in 1 us with TEST high, drops TEST at 30 us and
* raises it again at 50 us. The second ramps VDD in 1 ms with TEST high.
* VRAMP is held at 0.3 V with the oscillator attached, and the post script
* takes the time from each event until the copied current stays within 1% of
* its settled value.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param iload      = 20u
.param tramp      = 1u
.param toff       = 30u
.param ton        = 50u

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
VDD    VDD 0 PWL(0 0 {tramp} {vdd})
VTESTS TESTS 0 PWL(0 0 {tramp} {test_level*vdd} {toff} {test_level*vdd} {toff+1n} 0 {ton} 0 {ton+1n} {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_trim.inc

.control
set num_threads=1
set filetype=binary

* 1 us ramp, then test mode left and entered again
save i(vhold) i(vload) v(vdd) v(test)
tran 2n 70u 0 10n
meas tran iddq avg i(vload) from=25u to=30u
let iddq_ua = 1e6*iddq
print iddq_ua

* each waveform is written only when its load is within 3% of iload
if abs(iddq/itarget - 1) lt 0.03
  write startup.raw i(vhold) i(vload) v(vdd) v(test)
end

* 1 ms ramp with TEST high throughout
alterparam tramp = 1m
alterparam toff  = 2m
alterparam ton   = 3m
reset
save i(vhold) i(vload) v(vdd) v(test)
tran 2n 1.03m 0 50n
meas tran iddq_ramp avg i(vload) from=1.02m to=1.03m
let iddq_ramp_ua = 1e6*iddq_ramp
print iddq_ramp_ua
if abs(iddq_ramp/itarget - 1) lt 0.03
  write startup_ramp.raw i(vhold) i(vload) v(vdd) v(test)
end
.endc
.end
