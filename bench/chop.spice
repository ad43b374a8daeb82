* Porci chop bench
* ==============================================================================
* chop.spice   Chopped copy error over one 0110 window
* ==============================================================================
* VRAMP is held at 0.3 V, half the threshold, through a zero-volt meter on MK's
* drain, with porci_osc attached and VTH raised to 1.0 V so that its
* comparator idles. The copy settles from start-up in state 0, and MK's drain
* current is then integrated over one 64-cycle window of a 10 MHz clock, with
* CHOP high for the middle half. The toggles' charge and settling lag count,
* which a mean of two DC states would hide.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1

* ------------------------------------------------------------------------------
* Window of 64 cycles at 10 MHz
* ------------------------------------------------------------------------------
* The copy's start-up tail at 5 uA falls with about 1 us at slow, and moves
* the copy by 4 nA after 8 us, so the window opens at 12 us.
.param tstart = 12u
.param tcycle = 100n
.param cycles = 64
.param tstop  = {tstart + cycles*tcycle}
.param trise  = {tstart + cycles*tcycle/4}
.param tfall  = {tstart + 3*cycles*tcycle/4}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0                     ; MK's drain current
RHOLD  VRAMP HOLD 1m                       ; 20 nV at 20 uA, VRAMP stays held
VHOLD  HOLD 0 0.3                          ; half the threshold
VLOAD  VMON VLOAD 0                        ; IDDQ
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f                           ; logic input on OSC

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100                      ; logic output impedance
* The averages below need time points at the ends of their spans, so the
* window's ends and the start of the DC span are corners of CHOP's PWL too.
VCHOPS CHOPS 0 PWL(0 0 {tstart - 1u} 0 {tstart} 0 {trise} 0 {trise + 1n} {vdd}
+                  {tfall} {vdd} {tfall + 1n} 0 {tstop} 0)
RCHOP  CHOPS CHOP 100                      ; logic output impedance
* VTH rises with the supply. Held above a supply still ramping, it let the
* oscillator's one-shot fire again and again at slow (design notes 2.34).
VTHS   VTHS 0 PWL(0 0 1u {vth})
RVTH   VTHS VTH 10k                       ; reference output impedance
VSTEP  STEP 0 0

.csparam wstart  = {tstart}
.csparam wstop   = {tstop}
.csparam wrise   = {trise + 0.5n}
.csparam wfall   = {tfall + 0.5n}
.csparam vddrun  = {vdd}

.include porci_trim.inc

.control
set num_threads=1

save i(vmeter) i(vload) v(chop) v(vdd)
let trun = wstop + 100n
tran 1n $&trun 0 20n

* ------------------------------------------------------------------------------
* Averages over the window and the DC span before it
* ------------------------------------------------------------------------------
* ngspice's avg measure neither interpolates at its bounds nor weighs the
* steps evenly, so the averages are trapezoid sums over whole steps. Both
* spans' ends are time points, and each span's length is checked below.
let points = length(time)
let last   = points - 1
let before = points - 2
let tleft  = time[0,$&before]
let step   = time[1,$&last] - tleft
let tright = tleft + step
let inwin  = (tleft gt wstart - 1p)*(tright lt wstop + 1p)
let indc   = (tleft gt wstart - 1u - 1p)*(tright lt wstart + 1p)

* Seven digits of each current would blur a 0.01% error, so the difference
* of the two currents is averaged directly.
let error  = i(vmeter) - i(vload)
let emid   = (error[0,$&before] + error[1,$&last])/2
let imid   = (i(vload)[0,$&before] + i(vload)[1,$&last])/2
let vmid   = (v(vdd)[0,$&before] + v(vdd)[1,$&last])/2

let wspan     = mean(inwin*step)*(points - 1)
let dcspan    = mean(indc*step)*(points - 1)
let iddq      = mean(inwin*step*imid)*(points - 1)/wspan
let ierror    = mean(inwin*step*emid)*(points - 1)/wspan
let vsupply   = mean(inwin*step*vmid)*(points - 1)/wspan
let dc_iddq   = mean(indc*step*imid)*(points - 1)/dcspan
let dc_ierror = mean(indc*step*emid)*(points - 1)/dcspan

* CHOP's edges, each kept at zero when its measure finds no crossing
let half  = vddrun/2
let tup   = 0
let tdown = 0
meas tran tup   when v(chop)=$&half rise=1
meas tran tdown when v(chop)=$&half fall=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Each span must be covered whole, the load must be within 3% of iload, VDD
* at the corner's supply, and CHOP must cross mid-supply within 2 ns of each
* quarter mark.
let valid = 1
if abs(wspan - (wstop - wstart)) gt 1p
  let valid = 0
end
if abs(dcspan - 1u) gt 1p
  let valid = 0
end
if abs(iddq/itarget - 1) gt 0.03
  let valid = 0
end
if abs(dc_iddq/itarget - 1) gt 0.03
  let valid = 0
end
if abs(vsupply - vddrun) gt 1m
  let valid = 0
end
if abs(tup - wrise) gt 2n
  let valid = 0
end
if abs(tdown - wfall) gt 2n
  let valid = 0
end

let iddq_ua      = 1e6*iddq
let window_us    = 1e6*wspan
let chop_up_us   = 1e6*tup
let chop_down_us = 1e6*tdown
print iddq_ua window_us chop_up_us chop_down_us valid

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if valid gt 0
  let err_rel    = abs(ierror)/(0.01*iddq + 0.25e-6)
  let err_pct    = 100*ierror/iddq
  let dc_err_rel = abs(dc_ierror)/(0.01*dc_iddq + 0.25e-6)
  let dc_err_pct = 100*dc_ierror/dc_iddq
  print err_rel err_pct dc_err_rel dc_err_pct
end
.endc
.end
