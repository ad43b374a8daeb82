* Porci OTA bench
* ==============================================================================
* ota.spice   OTA open-loop gain with MK's gate as load
* ==============================================================================
* The OTA runs as a follower whose output is shifted down to 0.7 V, MK's gate
* at mid range, by a source in the feedback path. The transient runs with
* the loop closed, then a 1 GH choke and 1 F open it for AC. The bias block feeds IBIAS, and the operating point is
* steered with .nodeset from the end of a transient, because the bias can
* rest at zero current. No figure is printed unless the operating point
* agrees with the transient within 10%. Both CHOP states are run in turn and
* dc_gain_db is the lower of the two.

.include ../netlist/porci_bias.spice
.param vout = 0.7
.param ns_nd = 0.7  ns_ng = 0.25  ns_out = 0.7
.param lopen = 1n   copen = 1f
.param chop_on = 0

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XOTA   VDD 0 INP INN OUT IOTA EN ENB CHOP  porci_ota
XBIAS  VDD 0 EN ENB EN 0 IOTA 0 IOSC  porci_bias
XDIODE IOSC IOSC 0 0 sg13_lv_nmos w=2u l=1u ng=1

* MK and the wires to it
XMK    VRAMP OUT VCOPY VCOPY sg13_lv_pmos w=10u l=0.5u ng=2
CWIRE  OUT 0 60f
VCOPY  VCOPY 0 {vdd - 0.05}
VRAMP  VRAMP 0 0.3

* follower with the level shift, opened for AC
VINP   INP 0 DC {vdd - 0.05} AC 1
VSHIFT SHIFT OUT DC {vdd - 0.05 - vout}
LOPEN  SHIFT INN {lopen}
COPEN  INN 0 {copen}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VENS   ENS 0 DC {vdd} PWL(0 0 1u {vdd})
REN    ENS EN 100
RENB   ENB 0 100
VCHOPS CHOPS 0 DC {chop_on*vdd} PWL(0 0 1u {chop_on*vdd})
RCHOP  CHOPS CHOP 100

.nodeset v(xbias.nd)={ns_nd} v(xbias.ng)={ns_ng} v(out)={ns_out}

.control
set num_threads=1

* kept in the const plot across analyses
setplot const
let vout_keep  = 0
let ibias_keep = 0
let good       = 1
let state      = 0
let gain0_db   = 0
let gain1_db   = 0
let ugf0_mhz   = 0
let ugf1_mhz   = 0

while state lt 2
  alterparam chop_on = $&state
  alterparam lopen   = 1n
  alterparam copen   = 1f
  reset

  * transient operating point
  tran 10n 20u
  let x = v(xbias.nd)[length(time) - 1]
  alterparam ns_nd = $&x
  let x = v(xbias.ng)[length(time) - 1]
  alterparam ns_ng = $&x
  meas tran vout_tran  avg v(out)        from=19u to=20u
  meas tran ibias_tran avg i(vdd)        from=19u to=20u
  alterparam ns_out = $&vout_tran
  alterparam lopen  = 1G
  alterparam copen  = 1
  let vout_keep  = vout_tran
  let ibias_keep = ibias_tran
  reset

  * operating point check
  op
  if abs(v(out)/vout_keep - 1) gt 0.1
    let good = 0
  end
  if abs(i(vdd)/ibias_keep - 1) gt 0.1
    let good = 0
  end
  let isupply_ua = -1e6*i(vdd)
  let chop_v     = v(chop)
  print state chop_v isupply_ua

  * open-loop response
  ac dec 20 10 1g
  let gain_db = db(v(out))
  meas ac ugf when gain_db=0 fall=1
  if state = 0
    let gain0_db = gain_db[0]
    let ugf0_mhz = ugf/1e6
  else
    let gain1_db = gain_db[0]
    let ugf1_mhz = ugf/1e6
  end
  let state = state + 1
end

* figures, the lower state's gain
setplot const
print gain0_db gain1_db ugf0_mhz ugf1_mhz
if good = 1
  let dc_gain_db = min(gain0_db, gain1_db)
  let ugf_mhz    = min(ugf0_mhz, ugf1_mhz)
  print dc_gain_db ugf_mhz
end
.endc
.end
