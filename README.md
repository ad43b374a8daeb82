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

| Block | File | Contents |
|---|---|---|
| porci_header | netlist/porci_header.spice | MS, MC, MB (four units each), MK, test inverter |
| porci_ota | netlist/porci_ota.spice | folded two-stage Miller OTA, NMOS input pair |
| porci_bias | netlist/porci_bias.spice | beta-multiplier reference, start-up, enable |
| porci_osc | netlist/porci_osc.spice | 16 pF ramp, comparator, one-shot, stacked reset switch |
| porci | netlist/porci.spice | analog top with estimated wire loads |
| porci_conv | rtl/porci_conv.sv | Gray counter, windows, code, flag and done |

## 2. Results

The table gives the schematic results of the whole run `signoff run
signoff/porci.toml` at the three locked corners (tt 1.2 V 27 C, slow ss
1.08 V -40 C, fast ff 1.32 V 125 C). No block is drawn yet, so every figure
is from the schematic with estimated wire loads.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| copy_error, copy error over (1% + 0.25 uA) | at most 1 | 0.164 | fast, 5 uA | met |
| copy_sigma, copy error sigma at 20 uA, 30 samples | at most 2% | 1.85% | tt | met |
| mode_change, monitored current change between modes | at most 0.5% | 0.00004% | slow, 5 uA | met |
| header_drop, at -40 and 125 C | at most 150 mV | 108 mV | slow, 50 uA, 125 C | met |
| settling, 20% step from 20 uA | at most 5 us | 1.61 us | slow | met |
| phase_margin, at 5 and 50 uA | at least 55 deg | 64.3 deg | fast, 50 uA | met |
| osc_nonlinearity, end-point fit, 5 to 50 uA | at most 1% | 0.93% | slow | met |
| power, analog part | at most 100 uW | 39.8 uW | tt, 50 uA | met |
| startup, after power-up or entering test mode | at most 5 us | 6.26 us | slow | missed, pending |
| function, wrong code or flag, 64-cycle window | 0 | 0 | every corner and load | met |
| function_tt, code against nominal gain | at most 3 LSB | 1.06 LSB | tt, 50 uA | met |
| copy_error_stretch, copy error at 50 uA | at most 0.3% | 0.025% | tt | met (stretch) |
| settling_stretch | at most 2 us | 1.61 us | slow | met (stretch) |
| model_agreement, logic_bench, logic_reset, flow rows | | | | not built, pending |

Rows that are missed or not built yet are listed with their reasons in
`signoff/pending`, which CI prints.

## 3. Set-up

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with d_cosim and the IHP SG13G2 kit under `PDK_ROOT`,
Icarus Verilog 13, GNU make and Python 3.11. `.ci/run` makes a virtual
environment under `build/` with numpy, scipy and pytest.

| Command | What it does |
|---|---|
| `make convert` | the whole circuit converts 5, 20 and 50 uA at typical and prints the codes |
| `make test` | pytest on the measurement package, then `signoff run` on each configuration in `signoff/`, then the open items |

Only a run whose last line is SIGNOFF PASS is signed off.

## 4. Conversion

The nominal transfer is f = I / (Q + I td). The osc bench of the whole run
gives Q = 10.19 pC and td = 7.02 ns at typical (schematic), so the 64-cycle window at 8 MHz reads
about 3.9, 15.5 and 37.9 at 5, 20 and 50 uA. The convert bench releases rst_n
5 us after TEST rises and raises start one clk cycle later. A rising edge of
start, sampled on clk while idle, begins one conversion. Start is ignored
while busy, a start held through reset starts nothing, and done stays high
until the next accepted edge.

The 1024-cycle window is specified for a clk of 6 to 10 MHz, where 50 uA stays
below the 1023 saturation. Slower clocks, down to 1 MHz, may use the 64-cycle
window only.

## 5. Waveforms

The conversion deck of the convert bench was run once more at tt, 20 uA,
saving the internal nodes (schematic). VRAMP ramps from 0 to 0.626 V at
1.22 V/us, the reset pulls it to -7 mV, and OSC gives a 2.75 ns pulse every
0.52 us, which matches the nominal transfer. The OTA output holds MK's gate
at 0.664 V. VMON - VCOPY is kicked to 3.5 mV by each reset, falls through
zero a quarter of the way into the period, and drifts to -0.6 mV as the ramp
rises, so it never settles within a period and averages 0.43 mV against a
28 mV drop. The copy bench holds VRAMP still and does not see this dynamic
error (see the design notes). After power-up the ramp
overshoots to 1.15 V before the comparator's bias is up, and the first
periods are short while the loop settles. The window starts 5 us later.
