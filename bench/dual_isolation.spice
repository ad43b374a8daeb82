* Porci dual isolation bench
* ==============================================================================
* dual_isolation.spice   Deselected domain's current while the other converts
* ==============================================================================
* Domain 2 carries iload and stays deselected. TEST rises at 2 us while
* neither channel is selected, and TEST1 rises at 4 us, so channel 1 copies
* its 5 uA block into the running ramp. Domain 2's current is averaged over
* a window that opens as TEST1 rises and lasts 16 cycles of a 10 MHz clock,
* with CHOP high for its middle half, and compared with its current in the
* microsecond before. The window thus holds the entry into test mode, the
* ramp's first resets and a rise and fall of CHOP, packed closer than in any
* conversion, which settles for 64 cycles after a selection and holds its
* CHOP edges 32 cycles apart.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.include porci_load.spice

* KLU took 23% less time than the default sparse solver on the dual_copy
* deck and 17% less on dual_isolation, with the same figures to five digits
* (tt, 5 uA).
.option klu

.param vddk       = {vdd}
.param iload1     = 5u
.param iload2     = {iload}
.param vth        = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Spans
* ------------------------------------------------------------------------------
.param tquiet = 3u
.param tstart = 4u
.param tcycle = 100n
.param cycles = 16
.param tstop  = {tstart + cycles*tcycle}
.param trise  = {tstart + cycles*tcycle/4}
.param tfall  = {tstart + 3*cycles*tcycle/4}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP1 VRAMP2 VRAMP
+      porci_dual_core
VMETER1 VRAMP1 VRAMP 0
VMETER2 VRAMP2 VRAMP 0
VLOAD1 VMON1 VLOAD1 0
XLOAD1 VLOAD1 0 STEP  porci_domain_load length={lload1}
VLOAD2 VMON2 VLOAD2 0
XLOAD2 VLOAD2 0 STEP  porci_domain_load length={lload2}
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* TEST rises 1 us after the supplies are up. On entering test mode the
* oscillator's one-shot can free-run until the comparator's bias arrives,
* which took 2,500 to 4,000 time points. It did so with TEST raised during
* the supply ramp at slow and at 0.9 or 1.1 us at tt, and at none of five
* corners and crossings with TEST at 1.5, 2 or 3 us.
VDD    VDD  0 PWL(0 0 1u {vdd})
VDD1   VDD1 0 PWL(0 0 1u {vddk})
VDD2   VDD2 0 PWL(0 0 1u {vddk})
VTESTS TESTS 0 PWL(0 0 2u 0 2.001u {test_level*vdd})
RTEST  TESTS TEST 100
VTEST1 TEST1S 0 PWL(0 0 {tquiet} 0 {tstart} 0 {tstart + 1n} {test_level*vdd})
RTEST1 TEST1S TEST1 100
VTEST2 TEST2S 0 0
RTEST2 TEST2S TEST2 100
VCHOPS CHOPS 0 PWL(0 0 {tstart} 0 {trise} 0 {trise + 1n} {vdd} {tfall} {vdd} {tfall + 1n} 0 {tstop} 0)
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.csparam wquiet = {tquiet}
.csparam wstart = {tstart}
.csparam wstop  = {tstop}

.include porci_dual_trim.inc

.control
set num_threads=1

save i(vload1) i(vload2) v(osc) v(chop) v(vdd2)

* The step is held to 2 ns while the ramp runs. With 20 ns the run stopped
* with 'timestep too small' at channel 1's TESTB at slow, and with 5 ns it
* did so once at slow, 50 uA, as the comparator decided.
tran 1n $&wstop 0 2n

* ------------------------------------------------------------------------------
* Averages over the quiet span and the window
* ------------------------------------------------------------------------------
* Trapezoid sums over whole steps, since ngspice's avg measure does not
* interpolate at its bounds. Both spans' ends are corners of a PWL source.
* Seven digits of a current would blur the change, so domain 2's current is
* taken as a residual from its value at the start of the quiet span.
let points = length(time)
let last   = points - 1
let before = points - 2
let tleft  = time[0,$&before]
let step   = time[1,$&last] - tleft
let tright = tleft + step
let inquiet = (tleft gt wquiet - 1p)*(tright lt wstart + 1p)
let inwin   = (tleft gt wstart - 1p)*(tright lt wstop + 1p)

meas tran iquiet find i(vload2) at=$&wquiet
let residual = i(vload2) - iquiet
let rmid  = (residual[0,$&before] + residual[1,$&last])/2
let imid  = (i(vload1)[0,$&before] + i(vload1)[1,$&last])/2
let vmid  = (v(vdd2)[0,$&before] + v(vdd2)[1,$&last])/2

let qspan    = mean(inquiet*step)*(points - 1)
let wspan    = mean(inwin*step)*(points - 1)
let quiet    = mean(inquiet*step*rmid)*(points - 1)/qspan
let busy     = mean(inwin*step*rmid)*(points - 1)/wspan
let selected = mean(inwin*step*imid)*(points - 1)/wspan
let vdomain  = mean(inwin*step*vmid)*(points - 1)/wspan
let deselected = iquiet + quiet

* ------------------------------------------------------------------------------
* Activity in the window
* ------------------------------------------------------------------------------
let half    = vdomain/2
let high    = v(osc) gt half
let rising  = (high[1,$&last] - high[0,$&before]) gt 0
let periods = mean(rising*inwin)*(points - 1)
let tup   = 0
let tdown = 0
meas tran tup   when v(chop)=$&half rise=1
meas tran tdown when v(chop)=$&half fall=1

let iddq_ua     = 1e6*deselected
let selected_ua = 1e6*selected
let osc_periods = periods
let chop_up_us   = 1e6*tup
let chop_down_us = 1e6*tdown
print iddq_ua selected_ua osc_periods chop_up_us chop_down_us

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
* No figure unless both spans are covered whole, both loads are within 3% of
* their targets, OSC runs in the window and CHOP toggles inside it.
let valid = 1
if abs(qspan - (wstart - wquiet)) gt 1p
  let valid = 0
end
if abs(wspan - (wstop - wstart)) gt 1p
  let valid = 0
end
if abs(deselected/itarget2 - 1) gt 0.03
  let valid = 0
end
if abs(selected/itarget1 - 1) gt 0.03
  let valid = 0
end
if periods lt 2
  let valid = 0
end
if tup lt wstart
  let valid = 0
end
if tdown gt wstop
  let valid = 0
end
if tdown lt tup
  let valid = 0
end
if valid gt 0
  let delta_pct = 100*abs(busy - quiet)/deselected
  print delta_pct
end
.endc
.end
