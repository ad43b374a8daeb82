* Porci startup bench
* ==============================================================================
* startup.spice   Ready time after power-up and after entering test mode
* ==============================================================================
* VDD ramps in 1 us with TEST high, TEST falls at 30 us and rises again at
* 50 us. VRAMP is held at 0.3 V with the oscillator attached, and the post
* script takes the time from each event until the copied current stays within
* 1% of its settled value.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload = 50u
.param vth   = 1.0
.param trim_tmax = 20n
.param iload = 20u

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VRAMP VRAMP  porci_core
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
VHOLD  VRAMP 0 0.3
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd})
RTEST  TESTS TEST 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_trim.inc

.control
set num_threads=1
save i(vhold) i(vload) v(vdd) v(test)
tran 2n 70u
meas tran iddq avg i(vload) from=25u to=30u
let iddq_ua = 1e6*iddq
print iddq_ua
if abs(iddq/itarget - 1) lt 0.03
  set filetype=binary
  write startup.raw i(vhold) v(vdd) v(test)
end
.endc
.end
