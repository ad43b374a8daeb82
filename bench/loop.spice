* Porci loop bench
* ==============================================================================
* loop.spice   Copy loop phase margin by Tian's method
* ==============================================================================
* The loop is opened between the OTA output (VOTA) and MK's gate (VGATE) by a
* series voltage source and a shunt current source, so the loading on both
* sides stays in place. VRAMP is held at 0.3 V, mid-ramp, because the AC run
* needs a still operating point. The operating point is steered with .nodeset
* from the end of a transient and is used only when the bias and load
* currents agree with that transient within 10%. Both CHOP states are run in
* turn, each from its own power-up, and pm_deg is the worse of the two.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param acv        = 1
.param aci        = 0
.param chop_on    = 0
.param ns_vmon = 1.1  ns_vcopy = 1.1  ns_vgate = 0.6  ns_testb = 0
.param ns_bnd  = 0.7  ns_bng   = 0.25 ns_lb    = 0.5  ns_lc    = 0.7  ns_la = 0.2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VOTA VGATE VRAMP VRAMP CHOP  porci_core
VPROBE VGATE VOTA DC 0 AC {acv}
IPROBE 0 VOTA DC 0 AC {aci}
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
VHOLD  VRAMP 0 0.3
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VTESTS TESTS 0 DC {test_level*vdd} PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 DC {chop_on*vdd} PWL(0 0 1u {chop_on*vdd})
RCHOP  CHOPS CHOP 100
* VTH rises with the supply. Held above a supply still ramping, it let the
* oscillator's one-shot fire again and again at slow (design notes 2.34).
VTHS   VTHS 0 DC {vth} PWL(0 0 1u {vth})
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0

.nodeset v(vmon)={ns_vmon} v(xcore.vcopy)={ns_vcopy} v(vgate)={ns_vgate}
+ v(xcore.testb)={ns_testb} v(xcore.xbias.nd)={ns_bnd} v(xcore.xbias.ng)={ns_bng}
+ v(xload.b)={ns_lb} v(xload.c)={ns_lc} v(xload.a)={ns_la}

.include porci_trim.inc

.control
set num_threads=1

* kept in the const plot across analyses
setplot const
let good     = 1
let iddq     = 0
let vbias    = 0
let state    = 0
let pm0_deg  = 0
let pm1_deg  = 0
let ugf0_mhz = 0
let ugf1_mhz = 0
let gain0_db = 0
let gain1_db = 0

while state lt 2
  alterparam chop_on = $&state
  alterparam acv = 1
  alterparam aci = 0
  reset

  * transient operating point
  tran 20n 12u
  meas tran iddq_tran  avg i(vload)          from=11u to=12u
  meas tran vbias_tran avg v(xcore.xbias.nr) from=11u to=12u
  let iddq  = iddq_tran
  let vbias = vbias_tran
  set nodes  = ( vmon xcore.vcopy vgate xcore.testb xcore.xbias.nd xcore.xbias.ng xload.b xload.c xload.a )
  set params = ( ns_vmon ns_vcopy ns_vgate ns_testb ns_bnd ns_bng ns_lb ns_lc ns_la )
  let k = 1
  repeat 9
    let x = v($nodes[$&k])[length(time) - 1]
    alterparam $params[$&k] = $&x
    let k = k + 1
  end
  reset

  * operating point check
  op
  let iddq_op  = i(vload)
  let vbias_op = v(xcore.xbias.nr)
  let iddq_ua  = 1e6*iddq
  let chop_v   = v(chop)
  print state chop_v iddq_ua iddq_op vbias vbias_op
  if abs(iddq_op/iddq - 1) gt 0.1
    let good = 0
  end
  if abs(vbias_op/vbias - 1) gt 0.1
    let good = 0
  end
  if abs(iddq/itarget - 1) gt 0.03
    let good = 0
  end

  * voltage injection
  ac dec 20 1k 1g
  let tv = -v(vota)/v(vgate)
  set vplot = $curplot

  * current injection
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 20 1k 1g
  let iv = i(vprobe)
  let ti = -(iv + 1)/iv
  let tv = {$vplot}.tv
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db  = db(gain)
  let phase    = 180*cph(gain)/pi
  meas ac ugf  when gain_db=0 fall=1
  meas ac pdeg find phase at=ugf
  if state = 0
    let pm0_deg  = 180 + pdeg
    let ugf0_mhz = ugf/1e6
    let gain0_db = gain_db[0]
  else
    let pm1_deg  = 180 + pdeg
    let ugf1_mhz = ugf/1e6
    let gain1_db = gain_db[0]
  end
  let state = state + 1
end

* figures, the worse state's margin
setplot const
let dc_gain_db = min(gain0_db, gain1_db)
let ugf_mhz    = max(ugf0_mhz, ugf1_mhz)
print dc_gain_db ugf_mhz ugf0_mhz ugf1_mhz
if good = 1
  let pm_deg = min(pm0_deg, pm1_deg)
  print pm0_deg pm1_deg pm_deg
end
.endc
.end
