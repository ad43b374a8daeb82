<!-- ========================================================================
     README.md   Porci supply-current monitor macro
     ======================================================================== -->

# Porci

Porci is a supply-current monitor macro for a 1.2 V microcontroller on IHP
SG13G2. It sits in the supply path of an analog bias block, copies the block's
quiescent current (IDDQ) with a drain-equalised triode PMOS pair, converts the
copy to a frequency with a relaxation oscillator, and counts that frequency
into a 10-bit code with a pass/fail flag for production IDDQ screening. The
copy error target is 1% of reading plus 0.25 uA from 5 to 50 uA, at 1.08 to
1.32 V and -40 to 125 C.

## 1. Block diagram

The sense PMOS MS carries IDDQ in test mode and the bypass MB in off mode, so
the monitored block sees the same drop in both. The OTA holds the copy PMOS MC
at the drain voltage of MS through the cascode MK, whose drain charges the ramp
capacitor of the oscillator.

```
 VDD ──┬─────────────┬──────────────┐
       │ MB (TEST)   │ MS (TESTB)   │ MC (TESTB)
       └─────┬───────┘              │
            VMON ──► monitored    VCOPY
             │        block         │
             │     ┌─────────┐      │
             └────►│  OTA    │────► MK gate
       VCOPY ─────►│ (Miller)│      │
                   └─────────┘    VRAMP ── 16 pF ── reset switch
          porci_bias ─┘             │
                                    └──► comparator (VTH) ──► OSC ──► porci_conv ──► code[9:0], flag, done
```

The table lists the blocks. All four analog blocks are drawn from the kit's
PCells by the scripts named, and every bench simulates them extracted
(capacitance only). The wiring between the blocks is still schematic, since
the analog top netlist/porci.spice joins them with estimated wire loads
until the top is drawn.

| Block | File | Contents | Layout |
|---|---|---|---|
| porci_header | netlist/porci_header.spice | MS, MC, MB (four units each), MK, test inverter | layout/porci_header.py, 494 um2 |
| porci_ota | netlist/porci_ota.spice | folded two-stage Miller OTA, NMOS input pair, 2.4 pF Miller capacitor, input and mirror chopper switches | layout/porci_ota.py, 37,017 um2 |
| porci_bias | netlist/porci_bias.spice | beta-multiplier reference, start-up, enable, one switched OTA output per channel | layout/porci_bias.py, 5,234 um2 |
| porci_osc | netlist/porci_osc.spice | 16 pF ramp, two-stage comparator, one-shot, stacked reset switch | layout/porci_osc.py, 33,176 um2 |
| porci | netlist/porci.spice | analog top with estimated wire loads between blocks | schematic |
| porci_conv | rtl/porci_conv.sv | Gray counter, windows, code, flag, done and the chop sequence | RTL |

## 2. Results

The table gives the results of the whole run `signoff run signoff/porci.toml`
that `.ci/run` made on a clean clone, at the three locked corners (tt 1.2 V
27 C, slow ss 1.08 V -40 C, fast ff 1.32 V 125 C), with the four analog
blocks extracted and joined by estimated wire loads, the logic in Icarus and
through the OpenROAD flow. The last line of the run is SIGNOFF PASS.
doc/datasheet.rst gives every row at each corner. The locked rows run with
CHOP held low, the plain copy, except the phase margin, which is the worse
of the two states, and the whole circuit, which converts chopped.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| copy_error, copy error over (1% + 0.25 uA), ramp held at 0.1 and 0.6 V, CHOP low | at most 1 | 0.137 | fast, 5 uA | met |
| copy_sigma, copy error sigma at 20 uA, 30 samples, CHOP low | at most 2% | 1.38% | tt | met |
| mode_change, monitored current change between modes | at most 0.5% | 0.0004% | fast, 5 uA | met |
| header_drop, at -40 and 125 C | at most 150 mV | 108 mV | slow, 50 uA, 125 C | met |
| settling, 20% step from 20 uA | at most 5 us | 2.42 us | slow | met |
| phase_margin, at 5 and 50 uA, worse CHOP state | at least 55 deg | 67.3 deg | fast, 50 uA | met |
| osc_nonlinearity, end-point fit, 5 to 50 uA | at most 1% | 0.47% | slow | met |
| power, analog part | at most 100 uW | 57.9 uW | tt, 50 uA | met |
| startup, copy within 1% at 20 uA after power-up (1 us and 1 ms ramps) or entering test mode | at most 5 us | 3.65 us | slow | met |
| function, wrong code or flag, 64-cycle window, chopped | 0 | 0 | every corner and load | met |
| function_tt, code against nominal gain, chopped | at most 3 LSB | 0.19 LSB | tt, 20 uA | met |
| model_agreement, model against transistors at 5, 20 and 50 uA | at most 2% | 0.12% | tt | met |
| logic_bench, failed checks of the logic bench | 0 | 0 | 90 cases, both chop modes | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | met |
| flow_violations, routing and antenna | 0 | 0 | | met |
| setup_slack, slow and fast, 5% derate | at least 0 ns | 17.60 ns | slow | met |
| hold_slack, slow and fast, 5% derate | at least 0 ns | 0.112 ns | fast | met |
| logic_power, flow estimate at 8 MHz | none | 38.2 uW | tt | measured (stretch) |
| copy_error_stretch, copy error at 50 uA | at most 0.3% | 0.032% | tt | met (stretch) |
| settling_stretch | at most 2 us | 2.42 us | slow | missed (stretch) |
| monitor_power_uw goal, power plus logic_power | at most 100 uW | 96.1 uW | tt | met |

The project holds five rows of its own on the single porci in the same run,
beside the dual's of section 7, with limits of its
own choosing.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| off_current, supply current in off mode over the load's | at most 3 uA | 1.76 uA | fast | met |
| copy_running, copy error with the ramp running over whole periods, CHOP low | at most 1 | 0.124 | fast, 5 uA | met |
| chop_error, chopped copy error over one 0110 window, over (1% + 0.25 uA) | at most 1 | 0.114 | fast, 20 uA | met |
| chop_yield, the same in each of 30 samples at 5, 20 and 50 uA | at most 1 | 0.358 | tt, 50 uA | met |
| chop_sigma, chopped copy error sigma at 20 uA, 30 samples | at most 0.5% | 0.25% | tt | met |

The drawn blocks have configurations of their own, which run the kit's DRC,
signoff's LVS and their rows on the extracted block alone. All four pass
DRC with no violation and match their schematics. The oscillator's run
ends SIGNOFF OPEN, because its dead-time row is missed and listed.

| Configuration | Row | Limit | Worst | Status |
|---|---|---|---|---|
| signoff/porci_header.toml | copy_ratio, copy to sense ratio error at 5 uA, drains held equal | -0.2 to 0.2% | -0.022%, fast | met |
| signoff/porci_ota.toml | ota_gain, open-loop DC gain with MK's gate as load, worse CHOP state | at least 72 dB | 78.2 dB, fast | met |
| signoff/porci_ota.toml | ota_leakage, off devices' current into X and into Y, worse CHOP state | at most 1 nA | 0.107 nA, fast | met |
| signoff/porci_bias.toml | bias_current, IOTA into the OTA's bias diodes | 1.2 to 3.7 uA | 1.32 uA, slow, and 3.31 uA, fast | met |
| signoff/porci_bias.toml | bias_current_2, the second channel's IOTA | 1.2 to 3.7 uA | 1.32 uA, slow, and 3.31 uA, fast | met |
| signoff/porci_bias.toml | bias_deselected, a deselected channel's IOTA | at most 20 nA | 2.14 nA, fast | met |
| signoff/porci_bias.toml | bias_start, start-up after EN rises | at most 2 us | 0.78 us, slow | met |
| signoff/porci_osc.toml | osc_dead_time, dead time of the transfer fit | at most 5.0 ns | 6.16 ns, slow | missed, listed |
| signoff/porci_osc.toml | osc_charge, charge per period from the transfer at 27.5 and 50 uA | 8.2 to 11.3 pC | 8.66 pC, fast | met |

`signoff/pending`, which CI prints, lists the stretch settling row, lost
when the Miller capacitor grew to keep the loop's margin with the drawn
wiring (design notes 3.2), and the oscillator's dead-time row, missed after
three recorded attempts (design notes 3.6 and 3.8), with the open items of
section 7. Eight planted faults, four in circuits, two in the drawings of
the header and the oscillator and two in the logic, are each caught by
their row. The circuit slips in drawn
blocks sit in the schematic and the drawing alike, so the extracted block
holds them. `make crossings` runs each block's shortest bench at the corner
crossings on the extracted blocks and writes doc/crossings.rst, where no
row is missed.

## 3. Set-up

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with d_cosim and the IHP SG13G2 kit under `PDK_ROOT`,
Magic and Netgen (which signoff's LVS uses), Icarus Verilog 13, GNU make and
Python 3.11, and OpenROAD with Yosys and the OpenROAD flow scripts under
`FLOW_HOME` for the logic flow. Every make target that needs them first
makes a virtual environment under `build/` with numpy, scipy, pytest,
psutil, matplotlib and the klayout module, which runs the kit's PCells for
the layout scripts, and builds the layout and the Icarus image that it
uses. An empty HOME works.

Two commands serve a fresh clone. The first runs the main job, the whole
circuit converting at typical. The second passes the tests, and is the
command that CI runs through `.ci/run`.

```
make convert
make test
```

| Command | What it does |
|---|---|
| `make convert` | the whole circuit converts 5, 20 and 50 uA at typical and prints the codes |
| `make logic` | the logic bench and reset test in Icarus, porci_conv around the real-number model |
| `make flow` | porci_conv through the stock OpenROAD flow into build/flow, with its slack, violations and power |
| `make venv` | the virtual environment with the Python packages of requirements.txt |
| `make layout` | draws the four analog blocks into build/layout/ |
| `make rules` | the project's own LU.b and wide-line spacing measures on the drawn blocks |
| `make test` | pytest, the rule measures, then `signoff run` on each configuration in `signoff/`, then the open items |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI, into doc/crossings.rst |
| `make load-sweep` | the bench load trimmed at 5 to 60 uA over 20 combinations of process, supply and temperature, outside CI |
| `make transfer` | 0 to 60 uA through the model at each corner's fit, both windows and five clocks, outside CI, into doc/transfer.rst |
| `make noise` | the code repeatability estimate from .noise, outside CI, into doc/noise.rst |
| `make mismatch` | the plain and the chopped copy error in 30 mismatch samples at 5, 20 and 50 uA, outside CI, into doc/mismatch.rst |
| `make power-split` | the analog power of each block at 5 and 50 uA, outside CI |
| `make plots` | the datasheet plots and doc/characteristics.rst from the last whole run and `make transfer` |
| `make layout-plots` | the layout pictures in doc/ |

Only a run whose last line is SIGNOFF PASS is signed off. The last
clean-clone run of `.ci/run`, with an empty HOME on eight cores, took
32.5 minutes with all four blocks drawn and the dual's rows, over the
30 minutes aimed at. An earlier run of the same circuits and benches took
29.6 minutes (design notes 2.41 and 2.46), and signoff/pending lists the
CI time.

## 4. Conversion

The nominal transfer is f = I / (Q + I td), with Q = 9.80 pC and
td = 4.38 ns from the model bench's fit at typical with the four blocks
extracted (`make transfer`), so the 64-cycle window at 8 MHz reads about
4.1, 16.2 and 39.9 at 5, 20 and 50 uA, and the 1024-cycle window about 65,
259 and 639. The convert bench fits the model at its own
corner and expects the code of that fit. It releases rst_n 5 us after TEST
rises and raises start one clk cycle later. A rising edge of start, sampled
on clk while idle, begins one conversion. Start is ignored while busy, a
start held through reset starts nothing, and done stays high until the next
accepted edge.

The 1024-cycle window is specified for a clk of 6 to 10 MHz, where 50 uA stays
below the 1023 saturation. Slower clocks, down to 1 MHz, may use the 64-cycle
window only. doc/datasheet.rst gives the timing, the model and the transfer.

## 5. Waveforms

The convert bench's raw file of the clean-clone run at tt, 20 uA (header and
OTA extracted, bias and oscillator schematic, chop_en high) was read once
more by hand. The 64-cycle window at 8 MHz runs from 6.19 to 14.19 us. CHOP
rises to 1.20 V 16.00 cycles into it and falls 48.00 cycles into it. MK's
drain current averages 20.009 uA over the window against 20.012 uA of IDDQ.
It averages 19.992 uA over the first quarter, 20.045 uA over the middle
half and 19.953 uA over the last quarter, so the two states' offsets and
the toggles' lags cancel in the mean. OSC gives 17 rising edges in the
window, one every 0.492 us, and the code reads 17 against 16.28 from the
fit, which is the count's own quantisation. An earlier run of the
unchopped design, with its internal nodes saved, found VMON - VCOPY kicked
to 1.75 mV by each reset with a time average of -0.013 mV against a 27.9 mV
drop. That run was not repeated for the chopped OTA.

## 6. Layout

The four analog blocks are drawn by `make layout` from the kit's PCells,
and each picture below is made by the same script. The header holds MS and
MC as four 2.5u/1u units each in one common-centroid row (ABBABAAB) between
two dummies, MB beside them, MK below in its own well on VCOPY, and the test
inverter at the end. VMON and VCOPY are straps of Metal2 and Metal3 with
their pins at the units' common centroid, so that the load or copy current
and the OTA's input leave each pin in a star. The wire that the OTA's input
shares with the load current is 0.24 ohm on VMON and 0.03 ohm on VCOPY
(sheet solve of the drawing, design notes 3.9), a drop that no row sees,
since extraction is capacitance only. The OTA holds its input pair in two rows that mirror
each other, the mirror in half units across two rows, the fold cascodes
ABBAAB, the fold resistors interleaved segment by segment, the nulling
resistor and the Miller capacitor. Each chopper switch set fills a row of
its own, drawn mirror-symmetric about the row's centre, so the switches
that one state closes are the mirror images of those that the other state
closes, and the phase gates have two rows away from the switch sets.

The bias holds its unit diode at the centre of a five by five array of the
multiplier units and dummies, its PMOS mirror and outputs in one row
symmetric about the diode pair, and its rppd resistor in ten segments. The
oscillator holds the eight ramp units as one array with VRAMP as a wide bus
along one edge, the comparator pair BAAB between dummies, the stacked reset
switch with wide straps, and the second stage and latch in two tight rows,
since their wiring sets the dead time.

Every N+ area lies within 1.6 um (header), 16.5 um (OTA), 16.6 um (bias)
and 13.9 um (oscillator) of a substrate tie, and no wide-line spacing is
under the kit's rule (`make rules`).

![Header layout](doc/porci_header_layout.png)

![OTA layout](doc/porci_ota_layout.png)

![Bias layout](doc/porci_bias_layout.png)

![Oscillator layout](doc/porci_osc_layout.png)

## 7. Dual variant

porci_dual reads two supply domains through one converter. Each domain
keeps a sense channel beside its branch, on its own supply VDD1 or VDD2,
and a select cell on VDD passes the channel's copied current to the shared
ramp. The bias, the oscillator and the logic serve both. porci_conv selects
a channel with test and sel, and waits 64 clk cycles after a change before
the window opens.

```
 VDD1 ── porci_channel 1 ── VCHARGE1 ── porci_select 1 (VDD) ──┐
          header, OTA, two shifters        TEST1               │
 VDD2 ── porci_channel 2 ── VCHARGE2 ── porci_select 2 (VDD) ──┤
          header, OTA, two shifters        TEST2               │
                                                             VRAMP ── porci_osc ── OSC ── porci_conv
          porci_bias (VDD) ── IOTA1, IOTA2, IOSC                                  test_out[1:0] ── TEST1, TEST2
```

The table gives the dual's rows, all of the project's own, from the same
clean-clone run of `.ci/run` as section 2, with the four drawn blocks
extracted and the shifters and select cells from their schematics. The
selected domain's supply VDDk is taken at 1.08 and 1.32 V against each
corner's VDD.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dual_function, wrong code or flag: domain 1 at 5 uA, domain 2 at 50 uA, domain 1 again, each start with its sel | 0 | 0 | every corner | met |
| dual_ramp, wrong code or flag while VDD2 ramps up in 1 us and at the rate of a 1 ms ramp, domain 1 at 5 uA | 0 | 0 | every corner | met |
| dual_copy, selected channel's copy error over (1% + 0.25 uA), other domain at 50 uA on 1.08, 1.32 and 0 V | at most 1 | 0.230 | fast, 5 uA, VDDk 1.08 V | met |
| dual_leakage, deselected channel's current into VRAMP, its domain at 1.08, 1.32 and 0 V | at most 5 nA | 2.80 nA | fast | met |
| dual_isolation, deselected domain's current change while the other channel converts | at most 0.5% | 0.0002% | fast, 5 uA | met |
| dual_power, analog power with one channel selected | at most 100 uW | 57.9 uW | tt, 50 uA | met |
| dual_monitor_power_uw goal, dual_power plus logic_power | at most 100 uW | 96.1 uW | tt | met |
| shift_delay, level shifter delay, worse edge | at most 5 ns | 1.30 ns | slow, VDDk 1.08 V | met |
| shift_static, level shifter supply current, either state | at most 20 nA | 13.3 nA | fast, VDDk 1.32 V | met |
| shift_supply_down, header drop at 50 uA with VDD down | at most 150 mV | 92.6 mV | fast, VDDk 1.08 V | met |
| select_drop, select switch drop at 50 uA, VRAMP at VTH | at most 50 mV | 39.1 mV | slow | met |
| select_leakage, deselected select cell into VRAMP | at most 5 nA | 3.28 nA | fast | met |
| select_capacitance, select cell's load on VRAMP | at most 100 fF | 77.7 fF | fast | met |

The select cell departs from the plan's single PMOS with its well on VDD,
which could not meet the drop and the leakage together (design notes 1.25
and 1.26). Two items of the dual stand open in signoff/pending: the
selected copy settles within 1% in 7.9 us at slow, 5 uA, with its domain
at 1.32 V, against the plan's 5 us for a domain switch, and the
oscillator's one-shot rings on entering test mode before its bias
arrives. The dual's conversion bench at slow is the longest single run of
CI (design notes 2.41).
