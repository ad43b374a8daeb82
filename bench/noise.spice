* Porci noise bench
* ==============================================================================
* noise.spice   Copy-loop and comparator noise for the code repeatability
* ==============================================================================
* ngspice's devices are silent in a transient, so the repeatability is an
* estimate from two .noise runs around still operating points. The copy runs
* with VRAMP held at 0.3 V, mid-ramp, and its noise current is read through a
* unit transresistance. The comparator runs with VRAMP held at VTH, so that
* its pair is balanced. The one-shot behind it has no still state there and
* settles mid-rail, but the held ramp keeps its switch away from the pair, and
* only the pair's output noise is read. Each operating point is steered with
* .nodeset from the end of a transient, as in the loop bench.

.include ../netlist/porci.spice
.include porci_load.spice
.param lload      = 50u
.param vth        = 1.0
.param test_level = 1
.param vhold      = 0.3
.param ns_vmon = 1.1  ns_vcopy = 1.1  ns_vgate = 0.6  ns_testb = 0
.param ns_bnd  = 0.7  ns_bng   = 0.25 ns_lb    = 0.5  ns_lc    = 0.7  ns_la = 0.2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XCORE  VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
VHOLD  VRAMP 0 DC {vhold} AC 1
HCOPY  NCOPY 0 VMETER 1
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load
COSC   OSC 0 20f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VTESTS TESTS 0 DC {test_level*vdd} PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 DC {vth} AC 0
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
let good = 1
let iddq = 0
let icopy = 0

* ------------------------------------------------------------------------------
* Copy loop
* ------------------------------------------------------------------------------
tran 20n 12u
meas tran iddq_tran  avg i(vload)  from=11u to=12u
meas tran icopy_tran avg i(vmeter) from=11u to=12u
let iddq  = iddq_tran
let icopy = icopy_tran
set nodes  = ( vmon xcore.vcopy vgate xcore.testb xcore.xbias.nd xcore.xbias.ng xload.b xload.c xload.a )
set params = ( ns_vmon ns_vcopy ns_vgate ns_testb ns_bnd ns_bng ns_lb ns_lc ns_la )
let k = 1
repeat 9
  let x = v($nodes[$&k])[length(time) - 1]
  alterparam $params[$&k] = $&x
  let k = k + 1
end
reset

op
let iddq_op  = i(vload)
let icopy_op = i(vmeter)
let iddq_ua  = 1e6*iddq
print iddq_ua iddq_op icopy_op
if abs(iddq_op/iddq - 1) gt 0.03
  let good = 0
end
if abs(icopy_op/iddq_op - 1) gt 0.03
  let good = 0
end
if abs(iddq/itarget - 1) gt 0.03
  let good = 0
end

* spectra are in the plot before the integrated one
noise v(ncopy) VTHS dec 20 10 100meg
setplot previous
set filetype=binary
write noise_copy.raw onoise_spectrum

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
alterparam vth   = 0.6
alterparam vhold = 0.6
reset
op
let xa_op = v(xcore.xosc.xa)
let xb_op = v(xcore.xosc.xb)
print xa_op xb_op
if abs(xa_op - xb_op) gt 0.01
  let good = 0
end

ac dec 10 1k 10meg
let gain = mag(v(xcore.xosc.xa) - v(xcore.xosc.xb))
set acplot = $curplot
setplot const
let comp_gain = {$acplot}.gain[0]

* pair output referred to the input by its low-frequency gain
noise v(xcore.xosc.xa, xcore.xosc.xb) VHOLD dec 20 1k 1g
setplot previous
let inoise_pair = onoise_spectrum/const.comp_gain
write noise_comp.raw inoise_pair

setplot const
if good = 1
  print comp_gain
else
  echo "noise bench: an operating point missed, no figures printed"
  shell rm -f noise_copy.raw noise_comp.raw
end
.endc
.end
