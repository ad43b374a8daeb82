* Porci bias bench
* ==============================================================================
* bias.spice   Bias reference output currents and start-up time
* ==============================================================================
* The supply rises in 1 us with EN low, and EN rises at 10 us with SEL1, as
* the single porci ties them. At 30 us SEL1 falls and SEL2 rises. Each IOTA
* output drives two diode units and the pull-down that a disabled OTA's bias
* input has, held on while its channel is deselected, and IOSC one diode as
* the oscillator's. The start-up time runs from EN rising until IOTA1 and
* IOSC stay within 1% of their values before the swap, and the swap time from
* SEL2 rising until IOTA2 does.

.param ten  = 10u
.param swap = 30u
.csparam ten_s  = {ten}
.csparam swap_s = {swap}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XBIAS  VDD 0 EN ENB SEL1 SEL2 IOTA1 IOTA2 IOSC  porci_bias
VIOTA1 IOTA1 NOTA1 0
XMNB11 NOTA1 NOTA1 0 0 sg13_lv_nmos w=1u   l=4u   ng=1
XMNB12 NOTA1 NOTA1 0 0 sg13_lv_nmos w=1u   l=4u   ng=1
XMOB1  NOTA1 OFF1  0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
VIOTA2 IOTA2 NOTA2 0
XMNB21 NOTA2 NOTA2 0 0 sg13_lv_nmos w=1u   l=4u   ng=1
XMNB22 NOTA2 NOTA2 0 0 sg13_lv_nmos w=1u   l=4u   ng=1
XMOB2  NOTA2 OFF2  0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
VIOSC  IOSC NOSC 0
XMB    NOSC NOSC 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VENS   ENS 0 PWL(0 0 {ten} 0 {ten + 1n} {vdd})
REN    ENS EN 100
VENBS  ENBS 0 PWL(0 0 1u {vdd} {ten} {vdd} {ten + 1n} 0)
RENB   ENBS ENB 100
VSEL1S SEL1S 0 PWL(0 0 {ten} 0 {ten + 1n} {vdd} {swap} {vdd} {swap + 1n} 0)
RSEL1  SEL1S SEL1 100
VSEL2S SEL2S 0 PWL(0 0 {swap} 0 {swap + 1n} {vdd})
RSEL2  SEL2S SEL2 100

* Disabled OTAs' pull-downs, on while their channels are deselected
VOFF1  OFF1 0 PWL(0 0 1u {vdd} {ten} {vdd} {ten + 1n} 0 {swap} 0 {swap + 1n} {vdd})
VOFF2  OFF2 0 PWL(0 0 1u {vdd} {swap} {vdd} {swap + 1n} 0)

.control
set num_threads=1
set filetype=binary
save i(viota1) i(viota2) i(viosc) i(vdd) v(xbias.ng) v(xbias.nd)
tran 2n 50u
write bias.raw i(viota1) i(viota2) i(viosc) v(xbias.ng) v(xbias.nd)

* ------------------------------------------------------------------------------
* Settled and off-mode values
* ------------------------------------------------------------------------------
meas tran iota_a   avg i(viota1) from=25u  to=27.5u
meas tran iota_b   avg i(viota1) from=27.5u to=30u
meas tran iosc_a   avg i(viosc)  from=25u  to=27.5u
meas tran iosc_b   avg i(viosc)  from=27.5u to=30u
meas tran isupply  avg i(vdd)    from=27.5u to=30u
meas tran isupply_off avg i(vdd) from=8u  to=10u
meas tran vng      avg v(xbias.ng) from=27.5u to=30u
meas tran vnd      avg v(xbias.nd) from=27.5u to=30u
let iota_end = iota_b
let iosc_end = iosc_b

* Channel 2 selected after the swap, and each output while deselected
meas tran iota2_a  avg i(viota2) from=45u  to=47.5u
meas tran iota2_b  avg i(viota2) from=47.5u to=50u
meas tran ioff2    avg i(viota2) from=25u  to=30u
meas tran ioff1    avg i(viota1) from=45u  to=50u
let iota2_end = iota2_b

* ------------------------------------------------------------------------------
* Start-up and swap times
* ------------------------------------------------------------------------------
* The last crossing of the 1% band, with a start value that a failed measure
* would leave behind.
let band_ota  = abs(i(viota1)/iota_end - 1)
let band_osc  = abs(i(viosc)/iosc_end - 1)
let band_swap = abs(i(viota2)/iota2_end - 1)
let t_ota  = -1
let t_osc  = -1
let t_swap = -1
meas tran t_ota  when band_ota=0.01  cross=last to=29.9u
meas tran t_osc  when band_osc=0.01  cross=last to=29.9u
meas tran t_swap when band_swap=0.01 cross=last

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* No figure unless the reference has started, both windows agree within
* 0.1% and each crossing falls after the edge it is timed from.
let drift_ota  = abs(iota_a/iota_b - 1)
let drift_osc  = abs(iosc_a/iosc_b - 1)
let drift_swap = abs(iota2_a/iota2_b - 1)
print drift_ota drift_osc drift_swap t_ota t_osc t_swap
let good = 1
if iota_end lt 2e-7
  let good = 0
end
if iosc_end lt 2e-7
  let good = 0
end
if iota2_end lt 2e-7
  let good = 0
end
if drift_ota gt 1e-3
  let good = 0
end
if drift_osc gt 1e-3
  let good = 0
end
if drift_swap gt 1e-3
  let good = 0
end
if t_ota lt ten_s
  let good = 0
end
if t_osc lt ten_s
  let good = 0
end
if t_swap lt swap_s
  let good = 0
end
if good = 1
  let t_last = t_ota
  if t_osc gt t_ota
    let t_last = t_osc
  end
  let t_start_us = 1e6*(t_last - ten_s)
  let t_swap_us  = 1e6*(t_swap - swap_s)
  let iota_ua    = 1e6*iota_end
  let iota2_ua   = 1e6*iota2_end
  let iosc_ua    = 1e6*iosc_end
  let idd_ua     = -1e6*isupply
  let ioff_na    = -1e9*isupply_off
  let iota_off_na = 1e9*abs(ioff1)
  if abs(ioff2) gt abs(ioff1)
    let iota_off_na = 1e9*abs(ioff2)
  end
  print iota_ua iota2_ua iosc_ua idd_ua ioff_na iota_off_na t_start_us t_swap_us
end
.endc
.end
