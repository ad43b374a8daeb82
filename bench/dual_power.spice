* Porci dual power bench
* ==============================================================================
* dual_power.spice   Analog power with one channel selected, ramp running
* ==============================================================================
* Channel 1 is selected and converts iload, and channel 2 is deselected with
* its block at 50 uA. The power is that of VDD and of both domain supplies,
* less each monitored block's current and the copied current, taken over
* whole OSC periods. The deselected domain's share is its leakage.

.include ../netlist/porci_channel.spice
.include ../netlist/porci_dual.spice
.include porci_load.spice

* KLU took 23% less time than the default sparse solver on the dual_copy
* deck and 17% less on dual_isolation, with the same figures to five digits
* (tt, 5 uA).
.option klu

.param vddk       = {vdd}
.param iload1     = {iload}
.param iload2     = 50u
.param vth        = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD VDD1 VDD2 0 VMON1 VMON2 TEST TEST1 TEST2 VTH OSC CHOP VRAMP1 VRAMP2 VRAMP
+      porci_dual_core
VCOPY1 VRAMP1 VRAMP 0
VCOPY2 VRAMP2 VRAMP 0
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
RTEST1 TESTS TEST1 100
VTEST2 TEST2S 0 0
RTEST2 TEST2S TEST2 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.include porci_dual_trim.inc

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Ramp running
* ------------------------------------------------------------------------------
* Four whole periods are taken from the first OSC edge 1.8 us after TEST
* rises, for a ramp whose charge is about 16.5 pF times VTH. The power of
* their first and second halves must agree, which shows that the bias and
* the selected OTA have settled.
let tstart = 3.8e-6
let tstop  = tstart + 5*1.1e-11/itarget1
set counted = $&tstart
save i(vdd) i(vdd1) i(vdd2) i(vload1) i(vload2) i(vcopy1) i(vcopy2) v(osc) v(vdd) v(vdd1) v(vdd2)

* The step is held to 2 ns while the ramp runs, as in dual_isolation.
tran 1n $&tstop 0 2n

let half = v(vdd)[length(time) - 1]/2
meas tran tfirst when v(osc)=$&half rise=1 from=$counted
meas tran tmid   when v(osc)=$&half rise=3 from=$counted
meas tran tlast  when v(osc)=$&half rise=5 from=$counted

* ------------------------------------------------------------------------------
* Power of each supply
* ------------------------------------------------------------------------------
* The copied current leaves VDD1 through MK and the select switch, and the
* deselected channel's leakage into the ramp leaves VDD2.
let p_vdd  = v(vdd)*(-i(vdd))
let p_vdd1 = v(vdd1)*(-i(vdd1) - i(vload1) - i(vcopy1))
let p_vdd2 = v(vdd2)*(-i(vdd2) - i(vload2) - i(vcopy2))
let p_all  = p_vdd + p_vdd1 + p_vdd2
meas tran pvdd   avg p_vdd     from=$&tfirst to=$&tlast
meas tran pvdd1  avg p_vdd1    from=$&tfirst to=$&tlast
meas tran pvdd2  avg p_vdd2    from=$&tfirst to=$&tlast
meas tran power  avg p_all     from=$&tfirst to=$&tlast
meas tran pfirst avg p_all     from=$&tfirst to=$&tmid
meas tran psecond avg p_all    from=$&tmid   to=$&tlast
meas tran iddq1  avg i(vload1) from=$&tfirst to=$&tlast
meas tran iddq2  avg i(vload2) from=$&tfirst to=$&tlast
meas tran icopy1 avg i(vcopy1) from=$&tfirst to=$&tlast
let expect    = (tlast - tfirst)*icopy1/(16.5e-12*0.6)
let p_vdd_uw  = 1e6*pvdd
let p_vdd1_uw = 1e6*pvdd1
let p_vdd2_uw = 1e6*pvdd2
let drift_pct = 100*(psecond - pfirst)/power
let iddq_ua   = 1e6*iddq1
let other_ua  = 1e6*iddq2
let icopy_ua  = 1e6*icopy1
print iddq_ua other_ua icopy_ua expect p_vdd_uw p_vdd1_uw p_vdd2_uw drift_pct

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
* No figure unless both loads are within 3% of their targets, the four
* periods take the time that the copy and Q give within 15%, the copy is
* within 3% of its load and the two halves agree within 0.2%.
let valid = 1
if abs(iddq1/itarget1 - 1) gt 0.03
  let valid = 0
end
if abs(iddq2/itarget2 - 1) gt 0.03
  let valid = 0
end
if abs(expect/4 - 1) gt 0.15
  let valid = 0
end
if abs(icopy1/iddq1 - 1) gt 0.03
  let valid = 0
end
if abs(drift_pct) gt 0.2
  let valid = 0
end
if valid gt 0
  let p_uw = 1e6*power
  print p_uw
end
.endc
.end
