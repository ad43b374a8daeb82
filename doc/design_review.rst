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
     - logic_bench (not built yet, listed in ``signoff/pending``)
   * - 8
     - Logic power was taken as 5 uW, about a fifth of the flop clock energy
       at 8 MHz.
     - low
     - The budget carries 25 uW for the logic.
     - power row and the monitor_power_uw goal (flow part not built yet)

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
       corner's Q (not built yet, listed in ``signoff/pending``)
   * - 11
     - An OSC-domain reset synchroniser loses the first two oscillator
       periods after reset, so the first conversion reads two codes low.
     - medium
     - The Gray counter's reset is released directly by rst_n.
     - function (convert bench, start one clk cycle after rst_n at every
       corner and load) and logic_bench (not built yet)
   * - 12
     - The effect of start held high, or raised during a conversion, was not
       defined, so a bench could confirm any behaviour.
     - medium
     - A rising edge of start, sampled on clk while idle, begins one
       conversion. Start is ignored while busy, and done stays high until
       the next accepted edge.
     - logic_bench, start held high past done (not built yet, listed in
       ``signoff/pending``)
