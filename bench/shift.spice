* Porci level shifter bench
* ==============================================================================
* shift.spice   Level shifter delay, static current and supply loss
* ==============================================================================
* Two shifters drive a channel's loads on VDDK, one the header's TEST and the
* OTA's EN, the other the OTA's CHOP, each through 50 fF of wire. VDDK comes
* up before VDD. Both inputs rise at 3 us and fall at 4 us. VDD then falls
* with TEST high, comes back with TEST low and falls again, and the header
* must keep VMON up through each loss.

.param iload = 50u
.csparam vdd_s  = {vdd}
.csparam vddk_s = {vddk}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XTEST   VDDT  VDDKT 0 TESTIN TEST  porci_shift
XCHOP   VDDC  VDDKC 0 CHOPIN CHOP  porci_shift
XHEADER VDDK  0 VMON VCOPY VGATE VRAMP TEST TESTB      porci_header
XOTA    VDDK  0 VMON VCOPY VGATE IBIAS TEST TESTB CHOP porci_ota
CWTEST  TEST  0 50f
CWCHOP  CHOP  0 50f

* Supply meters of each shifter
VMT     VDD   VDDT  0
VMKT    VDDK  VDDKT 0
VMC     VDD   VDDC  0
VMKC    VDDK  VDDKC 0

* Channel load, bias current and held ramp
ILOAD   VMON  0 PWL(0 0 1u 0 1.5u {iload})
IBIAS   0     IBIAS 2u
VHOLD   VRAMP 0 0.3

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The logic on VDD drives both inputs, so they fall with VDD.
VDDK    VDDK  0 PWL(0 0 1u {vddk})
VDD     VDD   0 PWL(0 0 1u 0 2u {vdd} 6u {vdd} 7u 0 9u 0 10u {vdd} 11u {vdd} 12u 0)
VTESTS  TESTS 0 PWL(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 7u 0)
RTEST   TESTS TESTIN 100
VCHOPS  CHOPS 0 PWL(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
RCHOP   CHOPS CHOPIN 100

.control
set num_threads=1
set filetype=binary
save v(testin) v(chopin) v(test) v(chop) v(vmon) i(vmt) i(vmkt) i(vmc) i(vmkc)
tran 0.1n 14u 0 5n
write shift.raw v(testin) v(chopin) v(test) v(chop) v(vmon)

* ------------------------------------------------------------------------------
* Delays, each edge of each shifter
* ------------------------------------------------------------------------------
let half_in  = vdd_s/2
let half_out = vddk_s/2
let t_test_rise = -1
let t_test_fall = -1
let t_chop_rise = -1
let t_chop_fall = -1
meas tran t_test_rise trig v(testin) val=$&half_in rise=1 td=2.9u targ v(test) val=$&half_out rise=1 td=2.9u
meas tran t_test_fall trig v(testin) val=$&half_in fall=1 td=3.9u targ v(test) val=$&half_out fall=1 td=3.9u
meas tran t_chop_rise trig v(chopin) val=$&half_in rise=1 td=2.9u targ v(chop) val=$&half_out rise=1 td=2.9u
meas tran t_chop_fall trig v(chopin) val=$&half_in fall=1 td=3.9u targ v(chop) val=$&half_out fall=1 td=3.9u

* ------------------------------------------------------------------------------
* Static supply current, inputs low and high
* ------------------------------------------------------------------------------
meas tran it_low   avg i(vmt)  from=2.5u to=2.95u
meas tran ikt_low  avg i(vmkt) from=2.5u to=2.95u
meas tran ic_low   avg i(vmc)  from=2.5u to=2.95u
meas tran ikc_low  avg i(vmkc) from=2.5u to=2.95u
meas tran it_high  avg i(vmt)  from=3.5u to=3.95u
meas tran ikt_high avg i(vmkt) from=3.5u to=3.95u
meas tran ic_high  avg i(vmc)  from=3.5u to=3.95u
meas tran ikc_high avg i(vmkc) from=3.5u to=3.95u

* ------------------------------------------------------------------------------
* Levels, and VMON with VDD down
* ------------------------------------------------------------------------------
meas tran test_start avg v(test) from=2.5u  to=2.95u
meas tran chop_start avg v(chop) from=2.5u  to=2.95u
meas tran test_on    avg v(test) from=3.5u  to=3.95u
meas tran chop_on    avg v(chop) from=3.5u  to=3.95u
meas tran test_held  avg v(test) from=8u    to=9u
meas tran test_off   avg v(test) from=10.5u to=11u
meas tran test_low   avg v(test) from=13u   to=14u
meas tran vmon_high  min v(vmon) from=7u    to=9u
meas tran vmon_low   min v(vmon) from=12u   to=14u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* No figure unless every output sat at the rail it should: low after power-up,
* high with its input high, and held through each loss of VDD.
let low_band  = 0.1*vddk_s
let high_band = 0.9*vddk_s
print test_start chop_start test_on chop_on test_held test_off test_low
let good = 1
if test_start gt low_band
  let good = 0
end
if chop_start gt low_band
  let good = 0
end
if test_on lt high_band
  let good = 0
end
if chop_on lt high_band
  let good = 0
end
if test_held lt high_band
  let good = 0
end
if test_off gt low_band
  let good = 0
end
if test_low gt low_band
  let good = 0
end
if t_test_rise le 0
  let good = 0
end
if t_test_fall le 0
  let good = 0
end
if t_chop_rise le 0
  let good = 0
end
if t_chop_fall le 0
  let good = 0
end
if good = 1
  let delays = vector(4)
  let delays[0] = t_test_rise
  let delays[1] = t_test_fall
  let delays[2] = t_chop_rise
  let delays[3] = t_chop_fall
  let delay_ns = 1e9*vecmax(delays)

  let currents = vector(8)
  let currents[0] = abs(it_low)
  let currents[1] = abs(ikt_low)
  let currents[2] = abs(ic_low)
  let currents[3] = abs(ikc_low)
  let currents[4] = abs(it_high)
  let currents[5] = abs(ikt_high)
  let currents[6] = abs(ic_high)
  let currents[7] = abs(ikc_high)
  let static_na = 1e9*vecmax(currents)

  let vmon_worst = vmon_high
  if vmon_low lt vmon_high
    let vmon_worst = vmon_low
  end
  let down_drop_mv = 1e3*(vddk_s - vmon_worst)
  print delay_ns static_na down_drop_mv
end
.endc
.end
