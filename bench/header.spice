* Porci header bench
* ==============================================================================
* header.spice   Copy to sense current ratio of the header alone
* ==============================================================================
* A current sink draws iload from VMON in test mode once the supply is up. A
* clamped high-gain controlled source stands in for the OTA and drives MK's
* gate until VCOPY equals VMON,
* so the ratio is the header's own: MS and MC matching, the off bypass
* leakage into VMON and the junctions of MC and MK.

.param again = 1e6
.csparam itarget = {iload}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
XHEADER VDD 0 VMON VCOPY VGATE VRAMP TEST TESTB  porci_header
ILOAD   VMON 0 PWL(0 0 2u 0 3u {iload})
BAMP    VGATE 0 V = max(0, min({vdd}, 0.7 + {again}*(v(vmon) - v(vcopy))))
VHOLD   VRAMP 0 0.3

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD     VDD 0 PWL(0 0 1u {vdd})
VTESTS  TESTS 0 PWL(0 0 1u {vdd})
RTEST   TESTS TEST 100

.control
set num_threads=1
tran 10n 10u
meas tran icopy avg i(vhold)  from=9u to=10u
meas tran vgate avg v(vgate)  from=9u to=10u
let diff = v(vmon) - v(vcopy)
meas tran vdiff avg diff from=9u to=10u

* no figure unless the stand-in amplifier holds the drains within 1 uV
let vdiff_uv = 1e6*vdiff
print vgate vdiff_uv
if abs(vdiff) lt 1e-6
  let ratio_err_pct = 100*(icopy/itarget - 1)
  print ratio_err_pct
end
.endc
.end
