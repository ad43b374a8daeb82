osc bench: porci_osc transfer, dead time and VRAMP leakage
* ==============================================================================
* osc.spice   Oscillator transfer, dead time and leakage
* ==============================================================================

.param iramp  = 5u
.param vthres = 0.6
.param vhold  = 0.6
.param rhold  = 1e12

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------

VDD    VDD    0       {vdd}
VSENSE VDD    VDDOSC  0
IBIAS  VDD    IBIAS   2u

VTHSRC THSRC  0       {vthres}
RTH    THSRC  VTH     10k

VEN    ENSRC  0       PULSE(0 {vdd} 50n 1n 1n 1 2)
VENB   ENBSRC 0       PULSE({vdd} 0 50n 1n 1n 1 2)
REN    ENSRC  EN      100
RENB   ENBSRC ENB     100

* Ramp current, and the hold source that replaces it for the leakage runs
IRAMP  0      VRAMP   {iramp}
VHOLD  HOLD   0       {vhold}
RHOLD  HOLD   VRAMP   {rhold}

* Counter input, wire and the input stage of the kit's sg13g2_buf_1
COSC   OSC    0       20f
XLOADP OSCB   OSC     VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XLOADN OSCB   OSC     0   0   sg13_lv_nmos w=0.55u l=0.13u ng=1

XOSC   VDDOSC 0 VRAMP VTH OSC IBIAS EN ENB porci_osc

.control
set num_threads=1
let valid = 1

* results live in the constant plot, made before the first run
let leak    = vector(2)
let residue = vector(5)
let supply  = vector(5)
let kick    = vector(5)

* ------------------------------------------------------------------------------
* VRAMP leakage, switch off
* ------------------------------------------------------------------------------

* VTH is raised to 1.0 V so that the comparator never fires while a source
* holds VRAMP, and the current is read after the middle node has settled.
let k = 0
alterparam iramp=0
alterparam vthres=1.0
alterparam rhold=1
foreach level 0.6 0.1
  alterparam vhold=$level
  reset
  tran 1n 3u
  let ileak = 1
  meas tran ileak avg i(VHOLD) from=2.8u to=3u
  if ileak eq 1
    let valid = 0
  end
  let leak[k] = -ileak
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Transfer at five currents
* ------------------------------------------------------------------------------

alterparam vthres=0.6
alterparam rhold=1e12
alterparam vhold=0
let k = 0
foreach ival 5e-6 16.25e-6 27.5e-6 38.75e-6 50e-6
  alterparam iramp=$ival
  reset
  let testimate = 16.5e-12 * 0.6 / $ival + 5e-9
  let tstop = 50e-9 + 9.5 * testimate
  tran 1n $&tstop
  let half = v(vdd)[0] / 2

  * period from edges 3 to 8, after start-up
  let tfirst = -1
  let tlast  = -1
  meas tran tfirst when v(osc)=$&half rise=3
  meas tran tlast  when v(osc)=$&half rise=8
  if tfirst lt 0
    let valid = 0
  end
  if tlast lt 0
    let valid = 0
  end

  * residue at switch opening, on the third pulse
  let topen = -1
  meas tran topen when v(xosc.gate)=$&half fall=3
  if topen lt 0
    let valid = 0
  end
  let vopen = 1
  meas tran vopen find v(vramp) at=$&topen
  if vopen eq 1
    let valid = 0
  end
  let residue[k] = vopen

  * threshold the pair sees when the switch closes on the third pulse
  let tclose = -1
  meas tran tclose when v(xosc.gate)=$&half rise=3
  if tclose lt 0
    let valid = 0
  end
  let vdecide = 0
  meas tran vdecide find v(vth) at=$&tclose
  let kick[k] = vdecide - 0.6

  let iavg = -1
  meas tran iavg avg i(VSENSE) from=$&tfirst to=$&tlast
  if iavg lt 0
    let valid = 0
  end
  let supply[k] = iavg

  * waveform for the post script, which measures the transfer
  set filetype=binary
  write osc_{$&k}.raw v(osc) v(vdd)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let resworst  = vecmax(abs(residue))
let leakworst = vecmax(abs(leak))
let kickworst = vecmax(abs(kick))

* a threshold pulled 10 mV off by kickback is not the operating point claimed
if kickworst gt 0.01
  let valid = 0
end

if valid gt 0
  let reset_residue_mv = resworst * 1e3
  let leak_na          = leakworst * 1e9
  let vth_kick_mv      = kickworst * 1e3
  let idd5_ua          = supply[0] * 1e6
  let idd50_ua         = supply[4] * 1e6
  print reset_residue_mv leak_na vth_kick_mv
  print idd5_ua idd50_ua
else
  echo "osc bench: a measurement failed, no figures printed"
  shell rm -f osc_*.raw
end
.endc
.end
