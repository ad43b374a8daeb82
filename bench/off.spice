* Porci off-mode bench
* ==============================================================================
* off.spice   Supply current of the closed top in off mode
* ==============================================================================
* TEST stays low, so the monitored block runs through MB and the monitor is
* off. The ramp is left free, because a source on VRAMP would fight the reset
* switch, which holds the ramp at ground in off mode. The macro's own current
* is the supply current less the load's.

.include ../netlist/porci.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XTOP   VDD 0 VMON TEST VTH OSC CHOP  porci
VLOAD  VMON LOAD 0
RLOAD  LOAD 0 60k
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 0
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 0.6
RVTH   VTHS VTH 10k

.csparam vcorner = {vdd}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Idle current
* ------------------------------------------------------------------------------
* Two windows at the end of the run show that the current has settled.
tran 10n 20u
meas tran isupply_a avg i(vdd)   from=10u to=15u
meas tran iload_a   avg i(vload) from=10u to=15u
meas tran isupply_b avg i(vdd)   from=15u to=20u
meas tran iload_b   avg i(vload) from=15u to=20u
meas tran vsup      avg v(vdd)   from=15u to=20u
meas tran vramp     max v(xtop.vramp) from=15u to=20u
meas tran vosc      max v(osc)   from=15u to=20u

let own_a    = -isupply_a - iload_a
let own_b    = -isupply_b - iload_b
let load_ua  = 1e6*iload_b
let drift_na = 1e9*abs(own_b - own_a)
print load_ua drift_na vsup vramp vosc

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* no figure unless the supply is at the corner's vdd, the ramp and OSC are
* parked low and the current has stopped drifting
let valid = 1
if abs(vsup - vcorner) gt 1e-3
  let valid = 0
end
if vramp gt 0.05
  let valid = 0
end
if vosc gt 0.1*vcorner
  let valid = 0
end
if drift_na gt 1 + 0.05*abs(1e9*own_b)
  let valid = 0
end
if valid gt 0
  let i_ua = 1e6*own_b
  print i_ua
end
.endc
.end
