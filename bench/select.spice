* Porci select switch bench
* ==============================================================================
* select.spice   Select switch drop, leakage and ramp capacitance
* ==============================================================================
* Three cells run side by side. XON is selected and carries 50 uA from a
* source standing in for MK into VRAMP held at VTH, then at 0 V, and then
* ramped back to VTH. XPATH is selected and carries 5 uA into VRAMP at 0.3 V,
* so the current that its junctions add to the copy shows. XOFF is
* deselected, with CHARGE at VDDK and then at 0 V, its domain down, while
* VRAMP steps through 0, 0.35 and 0.7 V and is then ramped to VTH.

.param ion   = 50u
.param ipath = 5u
.param vth   = 0.6
.csparam ion_s   = {ion}
.csparam ipath_s = {ipath}
.csparam vth_s   = {vth}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XON    VDD 0 SELON  CHARGEON  RAMPON   porci_select
XPATH  VDD 0 SELON  CHARGEPT  RAMPPT   porci_select
XOFF   VDD 0 SELOFF CHARGEOFF RAMPOFF  porci_select

ION    0 CHARGEON PWL(0 0 2u 0 2.1u {ion})
VRON   RAMPON 0   PWL(0 {vth} 5u {vth} 5.1u 0 7u 0 7.6u {vth})
IPATH  0 CHARGEPT PWL(0 0 2u 0 2.1u {ipath})
VRPT   RAMPPT 0   0.3
VCOFF  CHARGEOFF 0 PWL(0 0 1u {vddk} 5u {vddk} 5.1u 0)
VROFF  RAMPOFF 0  PWL(0 0 3u 0 3.1u 0.35 4u 0.35 4.1u 0.7 7u 0.7 7.1u 0.35 8u 0.35 8.1u 0 9u 0 9.6u {vth})

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VSELON SELONS 0 PWL(0 0 1u {vdd})
RSELON SELONS SELON 100
VSELOF SELOFFS 0 0
RSELOF SELOFFS SELOFF 100

.control
set num_threads=1
set filetype=binary
save v(chargeon) v(rampon) i(vron) i(vrpt) i(vroff) v(xoff.mid) v(xon.gate)
tran 1n 10u 0 20n
write select.raw v(chargeon) v(rampon) i(vron) i(vrpt) i(vroff) v(xoff.mid) v(xon.gate)

* ------------------------------------------------------------------------------
* Selected, drop at VTH and CHARGE with VRAMP at 0 V
* ------------------------------------------------------------------------------
meas tran charge_vth  avg v(chargeon) from=4.5u to=5u
meas tran charge_zero avg v(chargeon) from=6.5u to=7u
meas tran ion_vth     avg i(vron)     from=4.5u to=5u
meas tran ipath_out   avg i(vrpt)     from=4.5u to=5u

* ------------------------------------------------------------------------------
* Deselected, current into VRAMP
* ------------------------------------------------------------------------------
* Positive is current from the cell into VRAMP.
meas tran leak_a avg i(vroff) from=2.8u to=3u
meas tran leak_b avg i(vroff) from=3.8u to=4u
meas tran leak_c avg i(vroff) from=4.8u to=5u
meas tran leak_d avg i(vroff) from=6.8u to=7u
meas tran leak_e avg i(vroff) from=7.8u to=8u
meas tran leak_f avg i(vroff) from=8.8u to=9u
meas tran mid_off max v(xoff.mid) from=2.5u to=9u

* ------------------------------------------------------------------------------
* Charge taken by the cell over a ramp from 0 V to VTH
* ------------------------------------------------------------------------------
* The selected cell's charge is what its source delivers less what reaches
* VRAMP. Junction leakage at fast shifts each current by a few nA, several
* fC over the span, so the mean of the steady values at 0 V and at VTH is
* taken off.
let taken_on = ion_s - i(vron)
meas tran charge_on  integ taken_on from=6.9u to=7.7u
meas tran base_on_lo avg   taken_on from=6.5u to=6.9u
meas tran base_on_hi avg   taken_on from=8u   to=10u
let taken_off = -i(vroff)
meas tran charge_off  integ taken_off from=8.9u to=9.7u
meas tran base_off_lo avg   taken_off from=8.5u to=8.9u
meas tran base_off_hi avg   taken_off from=9.8u to=10u
let span = 0.8e-6
let charge_on_net  = charge_on  - span*(base_on_lo  + base_on_hi)/2
let charge_off_net = charge_off - span*(base_off_lo + base_off_hi)/2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* No figure unless the selected cells carry their source currents into VRAMP
* within 1% and the deselected cell holds MID at ground.
let good = 1
if abs(ion_vth/ion_s - 1) gt 0.01
  let good = 0
end
if abs(ipath_out/ipath_s - 1) gt 0.01
  let good = 0
end
if mid_off gt 0.05
  let good = 0
end
print charge_vth charge_zero ion_vth ipath_out mid_off
if good = 1
  let leaks = vector(6)
  let leaks[0] = abs(leak_a)
  let leaks[1] = abs(leak_b)
  let leaks[2] = abs(leak_c)
  let leaks[3] = abs(leak_d)
  let leaks[4] = abs(leak_e)
  let leaks[5] = abs(leak_f)
  let drop_mv      = 1e3*(charge_vth - vth_s)
  let charge_zero_v = charge_zero
  let leak_na      = 1e9*vecmax(leaks)
  let path_na      = 1e9*(ipath_out - ipath_s)
  let cap_on_ff    = 1e15*charge_on_net/vth_s
  let cap_off_ff   = 1e15*charge_off_net/vth_s
  let cap_ff       = cap_on_ff
  if cap_off_ff gt cap_on_ff
    let cap_ff = cap_off_ff
  end
  print drop_mv charge_zero_v leak_na path_na cap_on_ff cap_off_ff cap_ff
end
.endc
.end
