* Porci settle bench
* ==============================================================================
* settle.spice   Copy settling after a 20% load step, both directions
* ==============================================================================
* The load steps from 20 uA to 24 uA at 20 us and back at 40 us. VRAMP is held
* at 0.3 V so the copied current is seen without the ramp's ripple, and the
* waveform goes to the post script, which gives the slower of the two edges.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param iload      = 20u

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
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
* VTH rises with the supply. Held above a supply still ramping, it let the
* oscillator's one-shot fire again and again at slow (design notes 2.34).
VTHS   VTHS 0 PWL(0 0 1u {vth})
RVTH   VTHS VTH 10k
VSTEPS STEPS 0 PWL(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
RSTEP  STEPS STEP 100

.include porci_trim.inc

.control
set num_threads=1
save i(vhold) i(vload)
tran 2n 60u 0 10n
meas tran iddq   avg i(vload) from=18u to=20u
meas tran istep  avg i(vload) from=38u to=40u
let iddq_ua  = 1e6*iddq
let step_pct = 100*(istep/iddq - 1)
print iddq_ua step_pct

* the post script reads the waveform only when the load is within 3%
if abs(iddq/itarget - 1) lt 0.03
  set filetype=binary
  write settle.raw i(vhold) i(vload)
end
.endc
.end
