* Porci bias bench
* ==============================================================================
* bias.spice   Bias reference output currents and start-up time
* ==============================================================================
* The supply rises in 1 us with EN low, and EN rises at 10 us. IOTA drives
* two diode units as the OTA's bias input does, and IOSC one diode as the
* oscillator's. The start-up time runs from EN rising until both output
* currents stay within 1% of their values at the end of the run.

.param ten = 10u
.csparam ten_s = {ten}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XBIAS  VDD 0 EN ENB IOTA IOSC  porci_bias
VIOTA  IOTA NOTA 0
XMNB1  NOTA NOTA 0 0 sg13_lv_nmos w=1u l=4u ng=1
XMNB2  NOTA NOTA 0 0 sg13_lv_nmos w=1u l=4u ng=1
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

.control
set num_threads=1
set filetype=binary
save i(viota) i(viosc) i(vdd) v(xbias.ng) v(xbias.nd)
tran 2n 30u
write bias.raw i(viota) i(viosc) v(xbias.ng) v(xbias.nd)

* ------------------------------------------------------------------------------
* Settled and off-mode values
* ------------------------------------------------------------------------------
meas tran iota_a   avg i(viota) from=25u  to=27.5u
meas tran iota_b   avg i(viota) from=27.5u to=30u
meas tran iosc_a   avg i(viosc) from=25u  to=27.5u
meas tran iosc_b   avg i(viosc) from=27.5u to=30u
meas tran isupply  avg i(vdd)   from=27.5u to=30u
meas tran isupply_off avg i(vdd) from=8u  to=10u
meas tran vng      avg v(xbias.ng) from=27.5u to=30u
let iota_end = iota_b
let iosc_end = iosc_b

* ------------------------------------------------------------------------------
* Start-up time
* ------------------------------------------------------------------------------
* The last crossing of the 1% band, with a start value that a failed measure
* would leave behind.
let band_ota = abs(i(viota)/iota_end - 1)
let band_osc = abs(i(viosc)/iosc_end - 1)
let t_ota = -1
let t_osc = -1
meas tran t_ota when band_ota=0.01 cross=last
meas tran t_osc when band_osc=0.01 cross=last

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* No figure unless the reference has started, both windows agree within
* 0.1% and both crossings fall after EN rises.
let drift_ota = abs(iota_a/iota_b - 1)
let drift_osc = abs(iosc_a/iosc_b - 1)
print drift_ota drift_osc t_ota t_osc
let good = 1
if iota_end lt 2e-7
  let good = 0
end
if iosc_end lt 2e-7
  let good = 0
end
if drift_ota gt 1e-3
  let good = 0
end
if drift_osc gt 1e-3
  let good = 0
end
if t_ota lt ten_s
  let good = 0
end
if t_osc lt ten_s
  let good = 0
end
if good = 1
  let t_last = t_ota
  if t_osc gt t_ota
    let t_last = t_osc
  end
  let t_start_us = 1e6*(t_last - ten_s)
  let iota_ua    = 1e6*iota_end
  let iosc_ua    = 1e6*iosc_end
  let idd_ua     = -1e6*isupply
  let ioff_na    = -1e9*isupply_off
  print iota_ua iosc_ua idd_ua ioff_na t_start_us
end
.endc
.end
