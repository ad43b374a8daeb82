.. ============================================================================
.. design_review.rst   Plan review findings and their coverage
.. ============================================================================

=====================
Porci design review
=====================

1. Findings
===========

The plan was reviewed before any design work by working concrete cases
through it. Each finding below held for the plan, was fixed there, and is
covered by a row of ``signoff/porci.toml`` or by a test. The table gives the
failing case, its severity, the fix and the covering row or test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Header sized for 2.0 kohm drops 200 to 225 mV at 50 uA at ss, 1.08 V,
       125 C, a crossing that no locked corner reached.
     - high
     - Header sized for at most 140 mV there (about 1.4 kohm typical), and
       the drop row runs at -40 and 125 C on every corner.
     - header_drop (mode bench)
   * - 2
     - Input pair of 80 um2, PMOS fold sources at 0.15 V headroom and the
       fold mirror give 1.9 to 2.6% copy-error sigma at 20 uA.
     - high
     - Offset budget counting every pair. Input pair at least 340 um2 each,
       fold sources of at least 200 um2 or rppd, MS and MC at L of 1 um or
       more.
     - copy_sigma (copy bench, 30 samples)
   * - 3
     - An OTA output range of 0.3 to 0.9 V cannot reach MK's gate at slow,
       50 uA (about 0.25 V) or at fast, 5 uA (about 1.05 V).
     - high
     - Output range of 0.2 V to VDD - 0.25 V at full gain. The copy bench
       prints the OTA output voltage.
     - copy_error at 5 and 50 uA, every corner
   * - 4
     - A single 25 ohm reset switch leaks 0.2 to 2.8 uA from VRAMP at ff,
       125 C, and the copy bench forced VRAMP, so no row saw it.
     - high
     - Stacked reset switch, 50 nA leakage budget, reset pulse of at least
       4.6 time constants. The copy bench keeps porci_osc attached with its
       switch off.
     - copy_error at 5 uA, fast corner
   * - 5
     - The self-biased bench load follows the corner by +15% to -26% and can
       rest at zero current, which reads as zero copy error.
     - high
     - Each bench trims the load to within 1% of iload, prints IDDQ and
       prints no figure beyond 3%. The loop bench checks its operating point
       against the transient.
     - every row that names iload
   * - 6
     - function_tt had about one LSB of gain margin against a nominal
       transfer that ignored td and the ramp parasitics.
     - medium
     - Nominal transfer f = I / (Q + I td) from the osc bench at typical, and
       a 3 LSB limit.
     - function_tt (convert bench)
   * - 7
     - A shorted monitored block at a slow clock wrapped the window count to a
       small code with the flag low.
     - medium
     - Per-cycle difference accumulation into a code that saturates at 1023.
     - logic_bench, short_300ua_1mhz on both windows
   * - 8
     - Logic power was taken as 5 uW, about a fifth of the flop clock energy
       at 8 MHz.
     - low
     - The budget carries 25 uW for the logic.
     - power row, logic_power row (flow bench) and the monitor_power_uw goal

2. Second review
================

A second reading of the plan found four more cases. They are entered here
with their disposition.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A dead oscillator (code 0, flag 0) or one giving two pulses a period
       passes the function row at slow and fast, because the code was
       compared with the load current only at typical.
     - high
     - The convert bench also counts a conversion as failed when its code is
       more than 2 LSB from window I / (Q + I td) with that corner's Q and td
       from the osc bench, and derives the expected flag from iload.
     - function (convert bench, every corner)
   * - 10
     - With the 1024-cycle window, clocks below about 6 MHz saturate
       in-range currents at 1023.
     - medium
     - The 1024-cycle window is specified for a 6 to 10 MHz clock. Lower
       clocks use the 64-cycle window only.
     - logic_bench, 50 uA at the lowest clock of each window with the fast
       corner's Q
   * - 11
     - An OSC-domain reset synchroniser loses the first two oscillator
       periods after reset, so the first conversion reads two codes low.
     - medium
     - The Gray counter's reset is released directly by rst_n.
     - function (convert bench, start one clk cycle after rst_n at every
       corner and load) and logic_bench
   * - 12
     - The effect of start held high, or raised during a conversion, was not
       defined, so a bench could confirm any behaviour.
     - medium
     - A rising edge of start, sampled on clk while idle, begins one
       conversion. Start is ignored while busy, and done stays high until
       the next accepted edge.
     - logic_bench, start held high past done

3. Review of the first cut
==========================

The landed first cut was rerun on a clean clone and its decks were rerun
with internal nodes saved. The table gives the eight faults found, their
fix and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The trim restored VTH from a ``.csparam``, which ngspice evaluates
       again at every ``reset``, so every bench ran with VTH at 1.5 V and
       the power row was measured with the ramp at 1.04 V.
     - high
     - The threshold is kept in the const plot and restored from there. The
       power and convert benches print no figure unless the OSC periods
       agree with Q / Icopy and the copy is within 3% of IDDQ.
     - power (power bench), function (convert bench), copy_error
       (running-ramp case)
   * - 14
     - Start-up after entering test mode took 6.26 us at slow, because off
       mode held the OTA's X node at 0 V and the loop crept in from the
       side where MK is off.
     - high
     - X is parked at VDD with M7's source open, the cascode gate and bias
       core settle faster, and the startup bench adds a 1 ms supply ramp.
     - startup (startup bench), make crossings
   * - 15
     - Oscillator dead time of 7.0 ns at tt and 13.5 ns at slow, and 1.01%
       nonlinearity at ss, 1.08 V, -40 C with bcs passives.
     - high
     - Rebuilt comparator with a mirrored second stage, a reset timer that
       follows the MOS corner, and no solver shunt.
     - osc_nonlinearity (osc bench), make crossings
   * - 16
     - A 10 fF and 1 Tohm solver shunt on every node slowed the
       comparator's smallest nodes.
     - medium
     - Shunt removed. The bench load's floating node is gone, and tighter
       truncation and node tolerances (trtol 1, vntol 0.1 uV) stop the
       solver failures at comparator decisions.
     - every row of the whole run, none with a solver shunt
   * - 17
     - Copy-error sigma of 1.85% from 30 samples has a 95% bound of 2.4%,
       over the 2% limit.
     - medium
     - Offset budget by device group from mm_ok runs, pair at four times
       the cascode current, larger pair, cascode and fold resistor units.
     - copy_sigma (copy bench, 30 samples), design notes 1.18
   * - 18
     - The dynamic copy error was estimated at 1.5% from a sample mean of
       VMON - VCOPY, which overweights the reset kicks.
     - medium
     - The copy bench runs the oscillator and averages MK's drain current
       over whole periods. copy_error takes the worst of three cases.
     - copy_error (copy bench, every corner and load)
   * - 19
     - The bench load stayed 30% above 5 uA at 1.32 V, -40 C, and the trim
       walked the resistor to 0.1 m.
     - medium
     - Weaker start-up pull-down, cascoded step device, trim bounded to 1
       to 200 um with the reason printed when iload is out of reach.
     - make load-sweep (design notes section 5), every row that names iload
   * - 20
     - Each corner's Q and td were typed into the convert bench's checks
       from an earlier osc run and went stale.
     - low
     - Retyped from the whole run with the header and OTA extracted, with
       the run named beside them, later replaced by the model fit that the
       convert bench makes in its own run.
     - function (convert bench, every corner), tests/test_post.py

4. Review of the logic
======================

The logic bench, the reset test and the flow were worked through the
conversion logic once they were built. The table gives what they found and
the change that the flow's power figure brought to the plan's counter.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The Gray synchronisers left reset two clk cycles after the OSC
       counter, so the first conversion after reset read 333 against 324
       edges at 50 uA with a 1 MHz clock.
     - medium
     - The synchronisers are released by rst_n, as the counter is.
     - logic_bench, start_after_reset_50ua_1mhz
   * - 22
     - A 12-bit Gray count gave 77 flops and 47.3 uW of logic, so the monitor
       came to 106.5 uW against the 100 uW goal.
     - medium
     - An 8-bit count. The copy MC limits a shorted load near 250 uA, about
       27 OSC edges in a 1 MHz clock cycle, which is far below the 256 at
       which the per-cycle difference would alias. The code's sum has its
       own 11-bit width.
     - logic_bench (300 uA at 1 MHz on both windows), flow bench and the
       monitor_power_uw goal

5. Review of the chopped copy loop
==================================

The chopped copy loop changed the architecture, so it was reviewed in the
same way before the switches were drawn, with the built design's measured
figures. The table gives its four findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - In either state an open mirror switch joins X to a node a few
       millivolts away. At ff, 1.32 V, 125 C a minimum-length NMOS leaks
       0.4 to 6 nA per um there, and a current at X reaches the copy
       multiplied by 10 to 30, so a few um of switch could put 0.7 uA into
       a 5 uA copy in state 0 as well.
     - high
     - The mirror switches move only the gate line Y and X between the
       cascode drains D1 and D2 and carry no DC current. An open switch
       sits between nodes a few millivolts apart with its gate below both.
       The plain copy at fast, 5 uA reads 0.134 of the limit in state 0.
       The rise from 0.072 before the chopper comes from M7's and the
       mirror's gate currents, not the switches, which put under 1 pA into
       X (design notes 1.23). The off devices at X and Y, power-down stacks
       among them, put in 0.107 nA at fast (leak bench, extracted OTA).
     - copy_error at fast, 5 uA (state 0), chop_error at fast, 5 uA,
       ota_leakage (porci_ota)
   * - 24
     - Chopped rows taken as the mean of two DC states would pass 0.2 uA of
       toggle charge or settling lag at 5 uA, because a 0.05% share of a
       6.4 us window at 5 uA is only 16 fC.
     - medium
     - The chop bench integrates MK's drain current into a held VRAMP over
       one whole 0110 window with CHOP driven through 100 ohm with 1 ns
       edges, and compares the mean with IDDQ over the same window.
     - chop_error (every corner and load), chop_yield
   * - 25
     - The device groups add to 1.13% in quadrature while the whole run
       read 1.40% at 20 uA extracted and 0.90% on the schematic, so the
       chopped sigma could rest on an unexplained part outside the switch
       sets.
     - medium
     - Group runs on both netlists traced the difference to the sampling of
       30 renumbered draws, with equal group sigmas and 1.10% against 1.15%
       over 130 seeds (design notes 1.22). The chopped rows run on the
       extracted OTA.
     - chop_sigma, chop_yield
   * - 26
     - The monitor power goal read 98.9 of 100 uW, and the chop logic adds
       about 1 uW.
     - low
     - Two clock gates in the logic took it from 40.7 to 37.0 uW, and a
       fold-node replica of half the current took the analog part from 59.2
       to 57.9 uW at 50 uA. The goal reads 94.9 uW (whole run).
     - monitor_power_uw goal

6. Review of several supply domains
===================================

The dual variant, two supply domains read through one converter, was
reviewed from its plan and the built netlists before its parts were built.
The table gives the four findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Domain 1 is read at 5 uA while VDD2 is at 0 V or ramping. Channel 2's
       MC gate, MK gate and MK well fall with VDD2, so once VRAMP passes
       about 0.4 V MK2 and MC2 conduct backwards from VRAMP into VDD2, 4 to
       10 uA. The ramp never reaches VTH and a leaky part passes the screen.
     - high
     - A select cell on VDD joins each channel's MK drain to VRAMP, off
       while its channel is deselected, so no device on VDDk touches
       VRAMP. It is two PMOS in wells of their own on CHARGE and on VRAMP
       with a grounded middle node, since one PMOS with its well on VDD
       could not meet the drop and the leakage together (design notes 1.25
       and 1.26).
     - dual_leakage, dual_copy with VDD2 at 0 V, dual_ramp, select_leakage
   * - 28
     - The select logic, with a settle counter and flops of its own, takes
       the monitor power over 100 uW.
     - medium
     - The settle phase runs on the window's own cycle counter, test_out is
       clocked on the event clock, and the select's synchroniser has a
       clock gate of its own. The flow reads 38.2 uW against 36.9 uW
       before (flow run).
     - monitor_power_uw goal, dual_power
   * - 29
     - One drawn top cell removes the benches' break points between VOTA
       and VGATE and between VCHARGE and VRAMP, and one VDD ring round
       porci_dual would short the domain supplies.
     - medium
     - porci_core and porci_dual_core keep the break points as ports, and
       porci and porci_dual close them. The drawn top is later work
       (architecture section 9), with each channel and its select cell a
       macro on its own VDDk ring.
     - not yet built, listed in signoff/pending
   * - 30
     - Extraction is capacitance only, so a drop on a sense line that also
       carries the load current is unseen. 150 um of 0.5 um Metal2 at
       50 uA is 1.5 mV, a copy error of about 2.2%.
     - low
     - The OTA's VMON and VCOPY inputs are Kelvin taps from the MS and MC
       drain straps, with at most 1 ohm of wire shared with the load
       current, stated in the header's drawing.
     - the header's drawing alone. No row can see this drop while
       extraction is capacitance only.

