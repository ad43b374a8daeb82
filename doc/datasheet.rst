.. ============================================================================
.. datasheet.rst   Porci supply-current monitor macro datasheet
.. ============================================================================

==================================
Porci supply-current monitor macro
==================================

1. Description
==============

Porci measures the quiescent supply current (IDDQ) of an analog bias block
in a 1.2 V microcontroller on IHP SG13G2, for production IDDQ screening. It
sits in the block's supply path, copies the current with a drain-equalised
pair of triode PMOS devices, converts the copy to a frequency with a
relaxation oscillator, and counts that frequency over a window of bench
clock cycles into a 10-bit code. A flag is raised when the code exceeds a
threshold given on pins. The copy error is at most 1% of reading plus
0.25 uA from 5 to 50 uA, at 1.08 to 1.32 V and -40 to 125 C, with no trim.

In test mode the sense PMOS MS carries the monitored current and the bypass
PMOS MB is off. In off mode MB carries it and the monitor is powered down.
Both devices are equal and run in triode with their gates at ground when
on, so the monitored block sees the same drop in both modes. The copy PMOS
MC shares gate and source with MS. A two-stage Miller OTA drives the gate
of the cascode MK until MC's drain sits at VMON, so MC carries the same
current as MS. MK's drain charges a 16 pF ramp capacitor, and a comparator
resets it each time it reaches VTH. In a chopped conversion two switch sets
in the OTA reverse the sign of its offset for the middle half of the window,
so the offset averages out of the count (section 8).

.. code-block:: text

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
                                       └──► comparator (VTH) ──► OSC ──► porci_conv ──► code, flag, done

The macro consists of the blocks below.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Contents
   * - porci_header
     - netlist/porci_header.spice
     - MS, MC and MB as four 2.5u/1u units each, MK, test inverter
   * - porci_ota
     - netlist/porci_ota.spice
     - folded two-stage Miller OTA with an NMOS input pair, input and mirror chopper switches
   * - porci_bias
     - netlist/porci_bias.spice
     - beta-multiplier reference with start-up and enable
   * - porci_osc
     - netlist/porci_osc.spice
     - ramp capacitor, comparator, one-shot, stacked reset switch
   * - porci
     - netlist/porci.spice
     - analog top with estimated wire loads
   * - porci_conv
     - rtl/porci_conv.sv
     - Gray counter, synchronisers, windows, code, flag, chop sequence and domain select
   * - porci_model
     - model/porci_model.sv
     - real-number model of the copy path and oscillator

2. Pins
=======

The analog top porci has the pins below. The benches drive every digital
input through 100 ohm with 1 ns edges and VTH through 10 kohm.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     -
   * - VMON
     - output
     - supply of the monitored block
   * - TEST
     - input
     - 1 selects test mode (monitoring), 0 off mode (bypass, monitor powered down)
   * - VTH
     - input
     - oscillator threshold, 0.6 V
   * - OSC
     - output
     - oscillator output, one pulse a period
   * - CHOP
     - input
     - chopper state of the copy loop, 0 the plain copy, from porci_conv's chop, held at 0 inside the OTA in off mode

The conversion logic porci_conv has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - bench clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a rising edge starts a conversion
   * - short_win
     - input
     - 1
     - 1 selects the 64-cycle window, 0 the 1024-cycle window
   * - chop_en
     - input
     - 1
     - 1 selects the chopped conversion, taken with start
   * - test
     - input
     - 1
     - 1 puts the domain that sel selects in test mode
   * - sel
     - input
     - 2
     - domain select, 0 to 3
   * - osc
     - input
     - 1
     - oscillator output, asynchronous to clk
   * - limit
     - input
     - 10
     - flag threshold
   * - code
     - output
     - 10
     - oscillator periods in the window, saturating at 1023
   * - flag
     - output
     - 1
     - code > limit, registered at the end of the conversion
   * - done
     - output
     - 1
     - code and flag valid, cleared when a start is taken
   * - chop
     - output
     - 1
     - drives CHOP, high for the middle half of a chopped window, low otherwise
   * - test_out
     - output
     - 4
     - test_out[k] = test and (sel = k), the TEST of domain k's channel

The single porci holds test low and sel at 0, so test_out stays low, and its
TEST is a pin of its own. In porci_dual, test_out[0] and test_out[1] drive
the TEST of the first and second channel, and test_out[2] and test_out[3]
are left open.

3. Operating conditions
=======================

The macro is specified over the conditions below. The three locked corners
of the sign-off lie at their ends.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Monitored current IDDQ
     - 5
     -
     - 50
     - uA
   * - Threshold VTH
     -
     - 0.6
     -
     - V
   * - clk, 64-cycle window
     - 1
     - 8
     - 10
     - MHz
   * - clk, 1024-cycle window
     - 6
     - 8
     - 10
     - MHz

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
resistors and capacitors) and fast (ff, 1.32 V, 125 C, bcs resistors and
capacitors).

4. Electrical characteristics
=============================

The table gives every row of the specification at the three corners, from
the whole run ``signoff run signoff/porci.toml``. In that run the four
analog blocks are simulated from their extracted layouts (capacitance only),
joined by the estimated wire loads of the analog top, and the logic runs in
Icarus and through the OpenROAD flow. A row that names
several loads or temperatures gives its worst value at each corner.

.. include:: characteristics.rst

The copy bench holds VRAMP by a source at 0.1 V and at 0.6 V, with the
oscillator attached and its switch off, and copy_error and copy_sigma take
the worse of the two. The row copy_running takes MK's drain current over
whole periods with the ramp running, so the reset kicks and the ramp's
coupling count as well. The startup row's figure is the time from power-up
or TEST rising until the copy stays within 1% of its settled value at
20 uA.

The mode bench measures the monitored current in both modes on the same
trimmed load. The bench load's current barely depends on VMON, so the
VMON difference between the modes is given beside the current change.

The table gives both for each corner and load at the corner's own
temperature (mode bench of the whole run, header extracted).

.. include:: mode_change.rst

The copy error against IDDQ and the oscillator transfer are plotted below
from the same run.

.. image:: plot_copy_error.png

.. image:: plot_osc_transfer.png

The copy settles after a 20% load step at the slow corner as plotted below
(settle bench of the same run).

.. image:: plot_settling.png

5. Transfer
===========

The oscillator period is T = Q / Icopy + td, where Q is the charge per
period on the ramp and td the dead time of the comparator and the reset
pulse. The nominal transfer is f = I / (Q + I td) with Q = 9.799 pC and
td = 4.378 ns, which the model bench fitted at tt (``make transfer``, the
four analog blocks extracted). A conversion counts f over a window of
64 or 1024 clk cycles, so the code is window I / (Q + I td). The table gives
the nominal codes at 8 MHz.

.. list-table::
   :header-rows: 1

   * - IDDQ (uA)
     - 64-cycle window
     - 1024-cycle window
   * - 5
     - 4.1
     - 65
   * - 20
     - 16.2
     - 259
   * - 50
     - 39.9
     - 639

The 1024-cycle window is specified for a clk of 6 to 10 MHz, where 50 uA
stays below the 1023 saturation at every corner. Clocks down to 1 MHz may
use the 64-cycle window only. A shorted monitored block never aliases to a
small code. The header limits its current, so its code saturates at 1023 only
where the window holds more than 1023 of its periods, as in the logic bench's
shorted case at 1 MHz. On the 64-cycle window at 8 MHz the code lies above
the specified range but below 1023, and the flag is set for any limit within
that range.

``make transfer`` converted 0 to 60 uA in 0.5 uA steps through the model at
each corner's fit, on the 1024-cycle window at 6, 8 and 10 MHz and on the
64-cycle window at 1 and 8 MHz. Every code lay within 1 LSB of the fitted
count, as doc/transfer.rst records. The plot below gives the typical fit on
the 1024-cycle window at 8 MHz.

.. image:: plot_transfer.png

The code's repeatability from noise is an estimate from .noise runs of the
copy loop and the comparator, integrated over each window, because
ngspice's devices are silent in a transient. It lies far below the count's
own quantisation of 1 LSB.

.. include:: noise.rst

6. Timing
=========

Timing is counted in rising clk edges. Edge k is the first edge at which
start is sampled high while no conversion runs. Start passes a two-flop
synchroniser, so it is taken at edge k + 2, in step with the OSC count,
which reaches the clk domain through two flops as well. Code, flag and done
are cleared and short_win and chop_en are latched there. The window
lasts N cycles, 64 with short_win high and 1024 with it low. Done rises at
edge k + N + 2, where the final code and the flag (code > limit, with limit
read at that edge) are registered. The code counts up during the window and
is valid only while done is high. Code, flag and done hold until the next
start is taken. With chop_en high, chop rises N/4 cycles and falls 3N/4
cycles into the window that the code counts, and is low otherwise. Inside a
window the code and the upper cycle bits are clocked on every second clk
edge through a clock gate, and the code at done is the same.

test_out changes only while no conversion runs, so a window never spans two
domains. While idle, test and sel pass a two-flop synchroniser, and
test_out follows a change at the third clk edge after it. A start reads
test and sel from the pins at edge k + 2, so they may be set together with
start. When test_out changes at that edge, or has changed since the last
conversion, a settle phase of 64 cycles comes first, counted on the
window's cycle counter. The window then opens at edge k + 66, 64 cycles
after the change, and done rises at edge k + N + 68. Code, flag and done
are cleared at edge k + 2, the code stays 0 through the settle phase, and
chop stays low. The settle phase lasts 6.4 us at 10 MHz and 64 us at 1 MHz,
longer than the startup row's figure at 20 uA for a channel entering test
mode. At 5 uA the copy settles later, and a dual channel entering test mode
can still be settling when the window opens at 10 MHz. That is the open item
dual-switch-settle of signoff/pending (section 12.3).

The table gives the behaviour in the special cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Behaviour
   * - start during a conversion
     - ignored, whether a pulse or a level
   * - start held high past done
     - one conversion only
   * - start held high through reset
     - no conversion until start falls and rises again
   * - rst_n falls
     - code, flag, done, test_out and the OSC counter clear at once, without clk
   * - rst_n rises
     - the clk domain leaves reset at the second clk edge, and a start first sampled at that edge or later is taken; test_out follows test and sel from the fifth edge, and the next start settles after a change
   * - oscillator stopped (TEST low or no current)
     - code 0, done rises on time
   * - chop_en changed during a conversion
     - no effect until the next start
   * - test or sel changed during a settle phase or a window
     - test_out holds until done and follows them at the third edge after it, and the next start settles

After TEST rises, the bias starts and, at 20 uA, the copy settles to 1%
within the startup row's figure above. At 5 uA the copy loop is slowest,
since its unity-gain frequency falls with the current (loop bench), and the
copy settles later. A conversion may start 10 us after TEST rises. The copy overshoots
while the loop starts, as the plot below gives (startup bench of the whole
run, tt, 20 uA).

.. image:: plot_startup.png

7. Power
========

The analog part draws the power of the power row above at tt, copied and
monitored currents excluded. The logic's figure is the flow's estimate at
the typical Liberty (1.2 V, 25 C) with clk at 8 MHz and OSC at the nominal
50 uA frequency, during a 1024-cycle conversion. The goal adds the two.

The table gives the figures of the whole run.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (uW)
     - Source
   * - Analog, tt, 50 uA
     - 57.9
     - power bench, four blocks extracted
   * - Logic, 8 MHz, OSC at 4.99 MHz
     - 38.2
     - flow bench, routed layout with extracted parasitics
   * - Monitor (goal monitor_power_uw, at most 100)
     - 96.1
     - sum of the two

The bench power_split runs the power bench beside a copy of the analog top
with a meter in each block's supply, and prints the split when its total
agrees with the top's within 1%. The table gives each block's share at tt
(``make power-split``, header and OTA extracted, bias and oscillator from
their schematics before they were drawn, not run again since). The
oscillator's share grows with the load, because the reset driver switches
once a period.

.. list-table::
   :header-rows: 1

   * - Block
     - 5 uA (uW)
     - 50 uA (uW)
   * - porci_header (test inverter)
     - 0.0006
     - 0.0013
   * - porci_ota
     - 17.24
     - 17.25
   * - porci_bias
     - 8.00
     - 8.00
   * - porci_osc
     - 27.71
     - 32.65
   * - Analog part
     - 52.95
     - 57.90

OpenSTA counts a flop's default clock-pin power group on top of its
state-dependent groups, and adds a clock gate's enable toggles to its
gated clock's rate, so the logic's figure reads high (design notes 4.5 and
4.8). The figure above is the stock reading.

In off mode the macro draws the current of the off_current row over the
monitored block's own, 0.029 uA at tt, 0.002 uA at slow and 1.76 uA at fast
(off bench of the whole run, ramp free, 60 kohm load).

8. Chopped conversion
=====================

A conversion started with chop_en high runs the copy loop chopped. Two
switch sets in the OTA, driven by CHOP, exchange VMON and VCOPY at the input
pair's gates and the diode and output roles of the NMOS mirror halves. The
loop keeps its polarity, while the offsets of the input pair, the fold
resistors, the fold cascodes and the mirror change sign. porci_conv holds
chop low for the first quarter of the window, high for the middle half and
low for the last quarter, counted in clk cycles of the window that the code
counts. Each state then holds for exactly half the window, and the settling
lags of the rising and falling toggles cancel. chop is low while idle, after
reset and with chop_en low, so a window opens on a copy settled in state 0.
In off mode the OTA holds its switches in state 0 whatever CHOP does.

The chop bench measures the chopped copy as a conversion sees it. It
integrates MK's drain current into a held VRAMP over one 64-cycle window at
10 MHz, with CHOP driven through 100 ohm with 1 ns edges, and compares the
mean with IDDQ over the same window. Toggle charge and settling lag count.
The table gives the chopped copy error of the whole run at each corner,
with the four blocks extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - IDDQ (uA)
     - Chopped error (of limit)
     - Chopped error (%)
     - State 0 at DC (%)
   * - tt
     - 5
     - 0.018
     - -0.109
     - -0.162
   * - tt
     - 20
     - 0.034
     - -0.077
     - -0.063
   * - tt
     - 50
     - 0.027
     - -0.040
     - -0.031
   * - slow
     - 5
     - 0.041
     - -0.246
     - -0.279
   * - slow
     - 20
     - 0.050
     - -0.111
     - -0.088
   * - slow
     - 50
     - 0.035
     - -0.052
     - -0.039
   * - fast
     - 5
     - 0.102
     - -0.609
     - -0.730
   * - fast
     - 20
     - 0.112
     - -0.252
     - -0.235
   * - fast
     - 50
     - 0.073
     - -0.110
     - -0.101

The mismatch run ``make mismatch`` takes 30 samples at tt at each load,
with the OTA and header extracted, through the plain copy bench and the
chop bench. The table gives the sigma of each and the samples outside the
copy limit. doc/mismatch.rst lists every sample.

.. list-table::
   :header-rows: 1

   * - IDDQ (uA)
     - Plain sigma (%)
     - Plain outside the copy limit
     - Chopped sigma (%)
     - Chopped outside the copy limit
   * - 5
     - 4.20
     - 4 of 30
     - 0.63
     - 0 of 30
   * - 20
     - 1.09
     - 0 of 30
     - 0.27
     - 0 of 30
   * - 50
     - 0.49
     - 0 of 30
     - 0.23
     - 0 of 30

.. image:: plot_mismatch.png

9. Real-number model
====================

The real-number model (model/porci_model.sv) drives the real
rtl/porci_conv.sv in Icarus. Its copy is Icopy = gain (IDDQ - Ileak) +
offset + chop offset_chop in test mode, with chop = +1 or -1, which settles to a new value with a first-order time
constant tau, and none in off mode. Its ramp charges a capacitance
Cramp = Q / (VTH - residue) from the residue to VTH, where OSC rises, and
after the dead time td the ramp restarts from the residue. The model
computes each crossing from the ramp equation instead of stepping time, so
a 1024-cycle window runs in milliseconds.

Every parameter is a plusarg that the model bench fits at its corner from
block runs. Q and td pass exactly through the oscillator's periods at 10 and
40 uA of ramp current, with the ramp's wire load of the analog top. Gain and
offset come from the copy path at about 10 and 40 uA with VRAMP held at
0.3 V, in both CHOP states, whose mean gives offset and half the difference
offset_chop. tau comes from a 20% load step at the lower load, Ileak from an
off-mode copy device at the upper load's drop, and the residue from the
ramp level where the reset switch opens. The convert bench makes the same
fit in its own run and takes its expected code at each corner from it.

The model's channel input selects the copy of the first channel (gain and
offset) or of porci_dual's second channel (gain_2 and offset_2). Ileak,
offset_chop and tau are shared. The single porci converts the first
channel, and its fit gives the second channel the first channel's gain and
offset.

The table gives the parameters that the model bench of the whole run
fitted at tt, and its OSC frequency against the whole transistor chain
(bench load, header, OTA, bias and oscillator, all four extracted) in the
same run. The model agrees within 0.12% (specification limit 2%).
doc/transfer.rst gives the fits at slow and fast from ``make transfer`` on
the same extracted blocks, which agreed within 0.18% and 0.78%.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Q
     - 9.799 pC
   * - td
     - 4.378 ns
   * - residue
     - -4.18 mV
   * - gain
     - 0.99967
   * - offset
     - -1.87 nA
   * - offset_chop
     - 0.064 nA
   * - Ileak
     - 0.018 nA
   * - tau
     - 543 ns

.. list-table::
   :header-rows: 1

   * - IDDQ (uA)
     - Chain (MHz)
     - Model (MHz)
     - Error (%)
   * - 5.0
     - 0.50822
     - 0.50878
     - 0.11
   * - 20.0
     - 2.0209
     - 2.0233
     - 0.12
   * - 50.0
     - 4.9895
     - 4.9895
     - 0.00

10. Drawn blocks
================

The four analog blocks are drawn by KLayout scripts from the kit's PCells
(``make layout``). Each passes the kit's DRC and signoff's LVS in its own
configuration, and every bench of the whole run simulates it extracted
(capacitance only). The wiring between the blocks is still schematic, with
the estimated wire loads of netlist/porci.spice.

The header holds MS and MC as four 2.5u/1u units each in one
common-centroid row (ABBABAAB) between two dummies, MB beside them, and MK
in its own well on VCOPY. The OTA holds its input pair in two rows that
mirror each other, the mirror in half units over two rows, the fold
cascodes and fold resistors interleaved, the nulling resistor and the
Miller capacitor. Each chopper switch set fills a row drawn
mirror-symmetric about its centre, so the two states see the same wiring.

The bias holds the unit diode at the centre of a five by five array with
the eight multiplier units round it and a ring of dummies, the PMOS mirror
and its four outputs in one row symmetric about the diode pair, and the
170 um rppd resistor in ten segments beside the array. The oscillator holds
the eight 2 pF ramp units as one four by two array on a shared bottom
plate, with VRAMP as a wide bus along its lower edge that no logic wire
crosses, the threshold and tail capacitors beside it, the comparator pair
BAAB between dummies, and the stacked reset switch with wide straps. The
second stage, set inverter and one-shot latch share two tight rows next to
the timer, since their wiring sets the dead time (design notes 3.6).

The table gives each drawn block's own rows, from its configuration's run
in the clean-clone CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Row
     - Limit
     - Worst
   * - porci_header
     - 494
     - copy_ratio, copy to sense ratio at 5 uA, drains held equal
     - -0.2 to 0.2%
     - -0.022%, fast
   * - porci_ota
     - 37,017
     - ota_gain, open-loop DC gain with MK's gate as load
     - at least 72 dB
     - 78.2 dB, fast
   * - porci_ota
     -
     - ota_leakage, off devices' current into X and into Y
     - at most 1 nA
     - 0.107 nA, fast
   * - porci_bias
     - 5,234
     - bias_current and bias_current_2, IOTA1 and IOTA2 into the OTAs' bias diodes
     - 1.2 to 3.7 uA
     - 1.318 uA, slow, and 3.311 uA, fast
   * - porci_bias
     -
     - bias_deselected, a deselected channel's IOTA
     - at most 20 nA
     - 2.14 nA, fast
   * - porci_bias
     -
     - bias_start, start-up after EN rises
     - at most 2 us
     - 0.78 us, slow
   * - porci_osc
     - 33,176
     - osc_dead_time, dead time of the transfer fit
     - at most 5.0 ns
     - 6.16 ns, slow (missed)
   * - porci_osc
     -
     - osc_charge, charge per period from the transfer at 27.5 and 50 uA
     - 8.2 to 11.3 pC
     - 8.66 pC, fast, and 10.81 pC, slow

.. image:: porci_header_layout.png

.. image:: porci_ota_layout.png

.. image:: porci_bias_layout.png

.. image:: porci_osc_layout.png

The conversion logic goes through the stock OpenROAD flow scripts on the
IHP SG13G2 standard cells (``make flow``), with the slow and fast Liberty
corners repaired together.

The table gives the routed block of the whole run. Timing is judged
with one Liberty corner loaded at a time on the routed layout with its
extracted parasitics and a 5% derate. clk is timed at 10 MHz and OSC at
50 MHz, nearly twice the frequency that a shorted monitored block gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, of them sequential
     - 509, 74
   * - Cell area
     - 7,346 um2
   * - Die area
     - 29,077 um2
   * - Routing and antenna violations
     - 0
   * - Worst setup slack, slow (1.08 V, 125 C)
     - 17.60 ns
   * - Worst hold slack, fast (1.32 V, -40 C)
     - 0.112 ns

11. Planted faults
==================

Each fault below is a patch that signoff applies to a copy of the project,
and each must make the named row fail. A circuit slip in a drawn block sits
in its schematic and its drawing alike, a layout slip in its drawing alone,
and the block is drawn again. The clean-clone CI run gives the figure that
each one reached.

The table lists the eight faults.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row
     - Figure reached
   * - tests/faults/switch_refill_gate.patch
     - refill device of the reset switch's middle node gated by EN instead of ENB
     - copy_error
     - 1.140 of limit, fast, 5 uA
   * - tests/faults/ramp_unit_on_vss.patch
     - the top plate of one 2 pF ramp unit on the array's VSS bottom plate instead of VRAMP, which takes an eighth off the charge per period
     - osc_charge (porci_osc)
     - 7.61 pC, fast
   * - tests/faults/chop_switch_phase.patch
     - the input switch that joins VMON to the G2 half in state 1 gated by the state-0 phase
     - chop_error
     - 2.003 of limit, fast, 5 uA
   * - tests/faults/header_copy_drain.patch
     - one copy unit of the drawn header strapped to VMON
     - copy_ratio (porci_header)
     - -40.0%, every corner
   * - tests/faults/osc_pair_source.patch
     - the source of the comparator pair's first VRAMP unit strapped to VSS instead of TAIL in the drawn oscillator
     - osc_charge (porci_osc)
     - 4.41 pC, fast, and outside the band at every corner
   * - tests/faults/conv_flag_at_limit.patch
     - flag on code >= limit instead of code > limit
     - logic_bench
     - 26 checks failed
   * - tests/faults/conv_settle_short.patch
     - settle phase ends without the synchroniser's two cycles, so the window opens 62 cycles after the select changed
     - logic_bench
     - 73 checks failed
   * - tests/faults/select_well_charge.patch
     - the select switch's MB in an n-well on CHARGE instead of VRAMP
     - dual_leakage
     - 372 nA, fast

12. Dual variant
================

12.1 Structure
--------------

porci_dual reads two supply domains through one bias, one oscillator and
one logic block. Each domain keeps a sense channel beside its branch, on
its own supply, and sends the copied current to the shared ramp through a
select cell on VDD. Only a current and the shared ground cross between the
domains, so each domain supply may sit anywhere from 1.08 to 1.32 V, or be
down, while the other is read. The single porci stays the part that the
locked rows judge.

The table lists the parts that the dual adds or changes.

.. list-table::
   :header-rows: 1

   * - Part
     - File
     - Contents
     - Supply
   * - porci_shift
     - netlist/porci_shift.spice
     - level shifter with a cross-coupled latch, no static current
     - VDDk, input on VDD
   * - porci_select
     - netlist/porci_select.spice
     - two series PMOS in wells of their own on CHARGE and VRAMP, middle node grounded while deselected
     - VDD
   * - porci_channel
     - netlist/porci_channel.spice
     - header, OTA and two shifters for TEST and CHOP
     - VDDk
   * - porci_bias
     - netlist/porci_bias.spice
     - one IOTA output per channel, each off while its channel is deselected
     - VDD
   * - porci_dual
     - netlist/porci_dual.spice
     - two channels, two select cells, bias, oscillator and estimated wire loads
     - VDD, VDD1, VDD2

12.2 Pins
---------

The analog macro porci_dual has the pins below. porci_conv drives TEST1
and TEST2 from test_out[0] and test_out[1].

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, bias, oscillator, select cells and logic
   * - VDD1, VDD2
     - supply
     - domain supplies, 1.08 to 1.32 V each, or down
   * - VSS
     - ground
     - shared by every domain
   * - VMON1, VMON2
     - output
     - supply of each monitored block, through its channel's header
   * - TEST
     - input
     - enables the bias and the oscillator, on VDD
   * - TEST1, TEST2
     - input
     - selects a channel, on VDD, one at a time
   * - VTH
     - input
     - oscillator threshold, 0.6 V
   * - OSC
     - output
     - oscillator output to porci_conv
   * - CHOP
     - input
     - chopper state, broadcast to both channels

A deselected channel is in off mode. Its MB carries its block, its OTA
draws leakage only and forces its chopper to state 0, and its select cell
is off.

12.3 Selection
--------------

A tester raises test, sets sel and raises start together. porci_conv takes
them at the start, and when the selected domain changed, a 64-cycle settle
phase on the window counter comes before the window, as section 6 gives.
The settle phase lasts 6.4 us at 10 MHz. The channel entering test mode
settles to within 1% in 7.9 us at slow, 5 uA, with its domain at 1.32 V
against VDD at 1.08 V (dual copy bench waveform), longer than the plan's
5 us for a domain switch, so at 10 MHz the first part of the window sees a
copy still settling. dual_function holds every code there, and the item
stands in signoff/pending.

12.4 Rows
---------

The table gives each dual row at each corner, from the last clean-clone
run of ``.ci/run``, with the four drawn blocks extracted
and the shifters and select cells from their schematics. dual_copy gives
the worse of the other domain's three supply states, and both its columns
are the selected domain's supply VDDk.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - tt
     - slow
     - fast
   * - dual_copy (of limit)
     - 5 uA, VDDk 1.08 / 1.32 V
     - 0.052 / 0.005
     - 0.047 / 0.009
     - 0.230 / 0.149
   * - dual_copy (of limit)
     - 50 uA, VDDk 1.08 / 1.32 V
     - 0.029 / 0.013
     - 0.026 / 0.010
     - 0.095 / 0.078
   * - dual_isolation (%)
     - 5 / 50 uA
     - 0.00003 / 0.00001
     - 0.00008 / 0.00001
     - 0.00019 / 0.00000
   * - dual_function (conversions)
     - three conversions
     - 0
     - 0
     - 0
   * - dual_ramp (conversions)
     - VDD2 ramping
     - 0
     - 0
     - 0
   * - dual_leakage (nA)
     - domain at 1.08, 1.32 and 0 V
     -
     -
     - 2.80
   * - select_drop (mV)
     - 50 uA, VRAMP at VTH
     - 19.3
     - 39.1
     - 11.1
   * - select_leakage (nA)
     - deselected
     - 0.036
     - 0.004
     - 3.28
   * - select_capacitance (fF)
     - selected or deselected
     - 54.1
     - 37.5
     - 77.7
   * - shift_delay (ns)
     - VDDk 1.08 / 1.32 V
     - 1.07 / 0.89
     - 1.30 / 1.08
     - 0.84 / 0.70
   * - shift_static (nA)
     - VDDk 1.08 / 1.32 V
     - 0.06 / 0.23
     - 0.01 / 0.03
     - 11.0 / 13.3

12.5 Power
----------

With channel 1 selected at 50 uA, the dual draws 57.9 uW of analog power
at tt, the copied and monitored currents excluded (dual_power). VDD takes
40.9 uW, the selected domain 17.0 uW and the deselected one 0.01 uW (the
same run). With the logic's 38.2 uW from the flow, the monitor comes to
96.1 uW against the 100 uW goal.

13. Open items
==============

Every row of the specification is measured and met, and so is every row of
the project's own in the whole run. signoff/pending lists the missed stretch
row and the oscillator's dead-time row below. The items below are known and
not closed.

* The stretch row settling_stretch is missed, with 2.42 us at slow against
  2 us. The Miller capacitor grew from 2.0 to 2.4 pF to keep the loop's
  margin with the drawn wiring (design notes 3.2).
* The oscillator's one-shot rings for about 80 ns when TEST rises with the
  supply already up, until the comparator's bias arrives (design notes
  2.31). It costs the count nothing and no row reads it.
* The oscillator's own row osc_dead_time is missed after three recorded
  attempts, with 4.61, 6.16 and 5.32 ns at tt, slow and fast against
  5.0 ns (design notes 3.6 and 3.8). The nonlinearity that the dead time
  serves is 0.47% at slow against the 1% limit.
* The off-mode current at fast (1.76 uA) is held by its row, but the
  devices that draw it were not traced.
* The block power split of section 7 comes from the bias and oscillator
  schematics and was not run again after they were drawn.
* A dual channel entering test mode settles to within 1% in 7.9 us at
  slow, 5 uA, against the plan's 5 us for a domain switch (section 12.3).
* The shifters and select cells of the dual are not drawn, and the select
  cell's wells on CHARGE and VRAMP carry no capacitance to the substrate in
  any kit model.
* The wiring between the blocks is schematic, with estimated wire loads,
  until the analog top is drawn.
