ramp bench: porci_osc charge and dead time from two currents
* ==============================================================================
* ramp.spice   Oscillator charge and dead time, short
* ==============================================================================
* The osc bench's transfer at 27.5 and 50 uA alone, whose periods give Q and
* td exactly. It is the drawn oscillator's short check, about a sixth of the
* osc bench's run, because 5 uA alone takes more than half of that.

.param iramp  = 27.5u
.param vthres = 0.6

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

IRAMP  0      VRAMP   {iramp}

* Counter input, wire and the input stage of the kit's sg13g2_buf_1
COSC   OSC    0       20f
XLOADP OSCB   OSC     VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XLOADN OSCB   OSC     0   0   sg13_lv_nmos w=0.55u l=0.13u ng=1

XOSC   VDDOSC 0 VRAMP VTH OSC IBIAS EN ENB porci_osc

.control
set num_threads=1
let valid = 1

* periods live in the constant plot, made before the first run
let period  = vector(2)
let current = vector(2)
let current[0] = 27.5e-6
let current[1] = 50e-6

* ------------------------------------------------------------------------------
* Period at each current
* ------------------------------------------------------------------------------

let k = 0
foreach ival 27.5e-6 50e-6
  alterparam iramp=$ival
  reset
  let testimate = 16.5e-12 * 0.6 / $ival + 5e-9
  let tstop = 50e-9 + 9.5 * testimate
  tran 1n $&tstop
  let half = v(vdd)[0] / 2

  * edges 3 to 8, after start-up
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
  let period[k] = (tlast - tfirst) / 5
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* T = Q / I + td at both currents
let charge = (period[0] - period[1]) / (1/current[0] - 1/current[1])
let dead   = period[0] - charge / current[0]

if valid gt 0
  let q_pc  = charge * 1e12
  let td_ns = dead * 1e9
  print q_pc td_ns
else
  echo "ramp bench: a measurement failed, no figures printed"
end
.endc
.end
