* Porci OTA leakage bench
* ==============================================================================
* leak.spice   Off-device leakage into X and Y at the copy loop's point
* ==============================================================================
* The OTA first closes a copy loop at 5 uA with the header and bias, the
* ramp held at 0.6 V, which gives X, Y, D1, D2 and OUT. Each later run holds
* X with the cascode drain that the on switch joins to it, Y with the other,
* and OUT, all at those voltages. The on switches then carry nothing, so the
* X and Y sources take every other current at their nodes, the gate current
* of M7 and of the mirror included.
*
* A guarded run per node drives the far end of each off device at that node
* (the open mirror switch, the power-down stack and its twin) to the node's
* own voltage. Their channels then carry nothing, and the off devices'
* leakage is the plain reading less the guarded one. Their junction current
* flows in both runs and is not counted. An off device added at X or Y
* counts only once its far end is guarded here. Guarding a far end that is
* a cascode drain spoils the other node's reading, so X and Y are guarded
* in separate runs.

.include ../netlist/porci_header.spice
.include ../netlist/porci_bias.spice
.param iload   = 5u
.param vhold   = 0.6
.param chop_on = 0

* Held voltages, and series resistors that are 1 ohm when a source holds its
* node and 1 Pohm when it is released.
.param vx  = 0.5   vy  = 0.5   vd1 = 0.5   vd2 = 0.5   vout = 1
.param rx  = 1e15  ry  = 1e15  rd1 = 1e15  rd2 = 1e15  rout = 1e15
.param rgx = 1e15  rgy = 1e15

* ------------------------------------------------------------------------------
* Copy loop
* ------------------------------------------------------------------------------
XOTA    VDD 0 VMON VCOPY VGATE IOTA TEST TESTB CHOP  porci_ota
XHEADER VDD 0 VMON VCOPY VGATE VRAMP TEST TESTB      porci_header
XBIAS   VDD 0 TEST TESTB TEST 0 IOTA 0 IOSC          porci_bias
XDIODE  IOSC IOSC 0 0 sg13_lv_nmos w=2u l=1u ng=1
ILOAD   VMON 0 {iload}    ; monitored block
VRAMP   VRAMP 0 {vhold}

* ------------------------------------------------------------------------------
* Holding sources
* ------------------------------------------------------------------------------
* Each ramps with the supply, so no junction is driven forward at power-up.
* The Miller capacitor's node settles through RZ in about 4 us, so the held
* runs are read from 5 to 6 us.
VHX     HX   0 PWL(0 0 1u {vx})
RHX     HX   XOTA.X   {rx}
VHY     HY   0 PWL(0 0 1u {vy})
RHY     HY   XOTA.Y   {ry}
VHD1    HD1  0 PWL(0 0 1u {vd1})
RHD1    HD1  XOTA.D1  {rd1}
VHD2    HD2  0 PWL(0 0 1u {vd2})
RHD2    HD2  XOTA.D2  {rd2}
VHOUT   HOUT 0 PWL(0 0 1u {vout})
RHOUT   HOUT VGATE    {rout}

* guards of the power-down stack and twin
VGX     GX   0 PWL(0 0 1u {vx})
RGX1    GX   XOTA.NOX {rgx}
RGX2    GX   XOTA.NDX {rgx}
VGY     GY   0 PWL(0 0 1u {vy})
RGY1    GY   XOTA.NOY {rgy}
RGY2    GY   XOTA.NDY {rgy}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD     VDD 0 PWL(0 0 1u {vdd})
VTESTS  TESTS 0 PWL(0 0 1u {vdd})
RTEST   TESTS TEST 100
VCHOPS  CHOPS 0 PWL(0 0 1u {chop_on*vdd})
RCHOP   CHOPS CHOP 100

.control
set num_threads=1

* kept in the const plot across analyses
setplot const
let state   = 0
let good    = 1
let loop_x  = 0
let loop_y  = 0
let loop_o  = 0
let node_x  = 0
let node_y  = 0
let guard_x = 0
let off_x0  = 0
let off_y0  = 0
let off_x1  = 0
let off_y1  = 0
let node_x0 = 0
let node_y0 = 0
let node_x1 = 0
let node_y1 = 0

while state lt 2
  alterparam chop_on = $&state

  * ----------------------------------------------------------------------------
  * Copy loop, nothing held
  * ----------------------------------------------------------------------------
  alterparam rx   = 1e15
  alterparam ry   = 1e15
  alterparam rd1  = 1e15
  alterparam rd2  = 1e15
  alterparam rout = 1e15
  alterparam rgx  = 1e15
  alterparam rgy  = 1e15
  reset
  tran 20n 10u
  meas tran x_v     avg v(xota.x)  from=9u to=10u
  meas tran y_v     avg v(xota.y)  from=9u to=10u
  meas tran d1_v    avg v(xota.d1) from=9u to=10u
  meas tran d2_v    avg v(xota.d2) from=9u to=10u
  meas tran out_v   avg v(vgate)   from=9u to=10u
  meas tran out_v_a avg v(vgate)   from=8u to=9u
  meas tran vmon_v  avg v(vmon)    from=9u to=10u
  meas tran vcopy_v avg v(vcopy)   from=9u to=10u
  let loop_x = x_v
  let loop_y = y_v
  let loop_o = out_v
  echo state $&state x $&x_v y $&y_v d1 $&d1_v d2 $&d2_v out $&out_v
  if abs(out_v - out_v_a) gt 1e-4
    echo loop not settled, OUT from $&out_v_a to $&out_v
    let good = 0
  end
  if abs(vmon_v - vcopy_v) gt 1e-3
    echo loop not closed, VMON $&vmon_v VCOPY $&vcopy_v
    let good = 0
  end

  * ----------------------------------------------------------------------------
  * Plain held run
  * ----------------------------------------------------------------------------
  * X and its joined drain at X's voltage, Y and the other drain at Y's
  alterparam vx   = $&loop_x
  alterparam vy   = $&loop_y
  alterparam vout = $&loop_o
  if state = 0
    alterparam vd1 = $&loop_x
    alterparam vd2 = $&loop_y
  else
    alterparam vd1 = $&loop_y
    alterparam vd2 = $&loop_x
  end
  alterparam rx   = 1
  alterparam ry   = 1
  alterparam rd1  = 1
  alterparam rd2  = 1
  alterparam rout = 1
  reset
  tran 20n 6u
  meas tran x_i avg i(vhx) from=5u to=6u
  meas tran y_i avg i(vhy) from=5u to=6u
  let node_x = x_i
  let node_y = y_i

  * ----------------------------------------------------------------------------
  * X guarded
  * ----------------------------------------------------------------------------
  * Both drains at X's voltage reach the open mirror switch at X in either state.
  alterparam vd1 = $&loop_x
  alterparam vd2 = $&loop_x
  alterparam rgx = 1
  reset
  tran 20n 6u
  meas tran x_i avg i(vhx) from=5u to=6u
  let guard_x = x_i
  alterparam rgx = 1e15

  * ----------------------------------------------------------------------------
  * Y guarded
  * ----------------------------------------------------------------------------
  * Both drains at Y's voltage reach the open mirror switch at Y in either state.
  alterparam vd1 = $&loop_y
  alterparam vd2 = $&loop_y
  alterparam rgy = 1
  reset
  tran 20n 6u
  meas tran y_i avg i(vhy) from=5u to=6u

  * nA, positive into the node
  if state = 0
    let off_x0  = 1e9*(node_x - guard_x)
    let off_y0  = 1e9*(node_y - y_i)
    let node_x0 = 1e9*node_x
    let node_y0 = 1e9*node_y
  else
    let off_x1  = 1e9*(node_x - guard_x)
    let off_y1  = 1e9*(node_y - y_i)
    let node_x1 = 1e9*node_x
    let node_y1 = 1e9*node_y
  end
  let state = state + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* off_na is the row's figure. The node currents add the gate current of M7
* and of the mirror, and their difference is what reaches the copy.
setplot const
if good = 1
  let off_x0_na  = off_x0
  let off_y0_na  = off_y0
  let off_x1_na  = off_x1
  let off_y1_na  = off_y1
  let node_x0_na = node_x0
  let node_y0_na = node_y0
  let node_x1_na = node_x1
  let node_y1_na = node_y1
  print off_x0_na off_y0_na off_x1_na off_y1_na
  print node_x0_na node_y0_na node_x1_na node_y1_na

  * worse node and state
  let offs    = vector(4)
  let offs[0] = abs(off_x0)
  let offs[1] = abs(off_y0)
  let offs[2] = abs(off_x1)
  let offs[3] = abs(off_y1)
  let off_na  = vecmax(offs)
  let imbalance_na = node_x0 - node_y0
  if abs(node_x1 - node_y1) gt abs(imbalance_na)
    let imbalance_na = node_x1 - node_y1
  end
  print off_na imbalance_na
end
.endc
.end
