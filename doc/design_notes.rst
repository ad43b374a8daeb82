.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

===================
Porci design notes
===================

Each note below records a failure met while building the first cut, its
cause and the fix. Every figure is from the schematic. A figure marked
(whole run) comes from ``signoff run signoff/porci.toml`` on the committed
design, one marked (bench run) from a single ``signoff sim`` run of the named
project bench while designing, and one marked (block bench) from a scratch
bench around the block alone, which is not kept in the project.

1. Circuits
===========

1.1 Header sized for W/L 17 gave 0.85 kohm
   The long sg13_lv_pmos is stronger than the plan assumed. The units were
   sized to the 1.4 kohm budget instead, W/L 10 in total. The drop at 50 uA
   is 108 mV at slow, 125 C (whole run, header_drop).

1.2 OTA fold nodes at 0.1 V below VDD lost most of the signal
   The fold resistor took most of the pair's signal current and the gain
   bandwidth fell by about 3.7 times (block bench, tt). The fold nodes were moved to 0.2 V below
   VDD, with a replica of rppd and cascode diodes setting the cascode gate.
   Note 1.4 brought the drop back to 0.1 V at nominal bias with a smaller
   cascode current.

1.3 OTA off-mode switch leaked 16 nA at ff, 125 C
   The leakage on the second-stage input gave a 1.7 mV offset (block bench,
   fast). An identical
   stacked switch was placed on the mirror diode, so the two leakages cancel.

1.4 Copy error and start-up missed at fast with the real bias
   With the bias block in place of an ideal 2 uA source the copy error at
   fast, 5 uA was 0.73 uA (2.44 of the limit) and the copy took 9.3 us to
   settle after TEST rose (whole run of the earlier OTA). With an ideal 2 uA
   bias a scratch copy of the copy bench read 0.77 of the limit at fast. The
   PTAT bias runs 1.76 times its nominal current at fast, so the fold
   resistors dropped 0.31 V, more than the input pair's gate-source voltage,
   and the pair went into triode (transient of the test-mode entry, fast). Gain, offset and the
   slew current into the Miller cap all collapsed. The fold now drops 0.1 V,
   the pair is longer (7.5u/12u units, same area), and the second stage uses
   the mirror's own geometry so that it tracks the bias. The copy error at
   fast, 5 uA is now 0.164 of the limit (whole run). The loop DC gain is 43
   to 57 dB with MK and the header included (bench runs of loop at fast
   5 uA, slow 50 uA and tt 50 uA), below the 70 dB aimed at for the OTA
   alone.

1.5 Start-up after entering test mode is 6.3 us at slow
   The copy settles 6.26 us after TEST rises at slow (whole run, limit 5 us).
   Off mode holds the OTA's first-stage output X at 0 V. On entering test
   mode X must charge through the Miller cap and 200 um2 of second-stage gate
   before MK conducts, which took about 1 us of the 3.9 us at fast
   (transient of the test-mode entry, fast). The slow case was not traced. The row stays open in
   ``signoff/pending``. A pre-bias of X in off mode or a slew boost is the
   next step.

1.6 Copy error with the ramp running was overestimated
   The first cut estimated the copy 1.5% high at tt, 20 uA with the
   oscillator running, from the mean of VMON - VCOPY over a conversion. That
   mean was taken over the simulator's samples, which crowd at the reset
   kicks (3.5 mV for a few nanoseconds), so it overweighted them. A rerun of
   the copy bench's running-ramp case at tt, 20 uA with the nodes saved gives
   a sample mean of 0.34 mV but a time average of -0.02 mV against a 27.9 mV
   drop, and MK's drain current averaged over whole periods is within 0.2% of
   IDDQ. The copy bench now runs the oscillator at VTH = 0.6 V after its two
   held cases, averages MK's drain current over whole periods, and copy_error
   takes the worst of the three cases (bench runs of copy at tt, slow and
   fast, whole periods counted against Q / Icopy).

1.7 Oscillator dead time above the 4.5 ns budget
   The comparator's inverter on X switches slowly at low supply and cold.
   With the 10 fF solver shunt of note 2.3 the dead time is 7.0 ns at
   typical and 13.5 ns at slow, and the nonlinearity at slow is 0.93%, close
   to the 1% limit (whole run, osc bench). A second low-gain stage on its own tail is the intended
   cure, paid from the 5 to 8 uA left in the power budget.

1.8 Bench load did not start at ff, 125 C
   A trickle current into B was smaller than the leakage of M1 hot, so the
   reference rested at a low-current state. A mirror copy (M7) now senses the
   running state and gates the start-up device MST.

1.9 Bench load start-up pulled 14 uA at a 5 uA setting
   The pull-down on RUN was stronger than M7 at low current, so MST stayed on
   (trim search alone, tt).
   M7 was made equal to M3 and the pull-down became two long devices in
   series.

1.10 Bench load step was 15% at slow
   The step device was 0.4 of M1 (bench run of settle, slow). It is now half
   of M1.

1.11 Start raised one clk cycle after rst_n was lost
   The start synchroniser was released by the synchronised reset two cycles
   after rst_n, so an edge in that gap was never seen and the first
   conversion never ran. The start path is now released by rst_n itself.
   It still resets high, so a start held through reset starts nothing.

2. Benches and simulation
=========================

2.1 Operating point with a ramped supply
   A PWL supply gives 0 V to the operating point, so the loop bench's AC run
   found everything off. The loop bench's sources carry a DC value as well.

2.2 Control vectors lost between analyses
   A vector made with ``let`` after an analysis belongs to that analysis's
   plot and is not found after the next one. Vectors that must survive are
   made in the const plot first. A ``>`` in a control expression is taken as
   a redirection, so comparisons use ``gt`` and ``lt``.

2.3 Solver stopped with 'timestep too small'
   Runs with the oscillator active stopped at comparator edges, most often at
   50 uA, naming VMON or TEST. The first cut cured this with a 1 ns step
   limit, 1 pF of compensation on the bench load's nodes B and C, and a
   10 fF and 1 Tohm shunt at every node. The shunt slowed the comparator's
   smallest nodes, and the dead time at typical rose from 3.9 ns to 7.0 ns
   (bench runs of osc, tt, without and with it). The shunt is removed. Two
   causes were found. The bench load's start-up pull-down was two long NMOS
   in series, whose middle node had no path but leakage and jumped to 4.55 V
   in a power-up transient (power deck rerun at tt, 50 uA, nodes saved). It
   is now one device. The stops at comparator edges remained and moved with
   any small change of the circuit, so they are steps taken across an edge
   rather than a floating node. A truncation-error factor of 1 instead of
   ngspice's 7 ([spice] options trtol=1) shortens the steps there, and the
   whole run of the three locked corners then finished with no solver stop
   and no shunt.

2.4 Icarus runs once a process
   After a ``reset`` the d_cosim model reported that the VVP simulation had
   already run. The convert bench is therefore a command bench of two
   ngspice runs, the trim search and the conversion.

2.5 Trim search oscillated at fast, 50 uA
   A fixed exponent in the length update overshot where the load current
   falls more steeply with the resistor length, and the search never settled.
   The update is now a secant on log(current) against log(length), with the
   slope clamped between 0.3 and 1.5, and the best length found is kept.

2.6 Bridge thresholds
   An adc_bridge with in_low below in_high passes an unknown state on a slow
   edge, which Icarus counts as a second rising edge. The bridges use one
   threshold at VDD / 2.

2.7 Bench threshold lost after the load trim
   The trim search raises VTH to keep the oscillator idle and restored the
   bench's own value from a ``.csparam``. ngspice evaluates a ``.csparam``
   again at every ``reset``, so the restore set the raised value again, and
   every bench ran with VTH at 1.5 V. The power bench's ramp swung to 1.04 V
   instead of 0.6 V at tt, 50 uA, so the first cut's 39.8 uW was not
   measured at the designed operating point. The trim now copies the
   threshold into the const plot before its first ``alterparam`` and
   restores it from there. The power bench reads 37.0 uW at tt, 50 uA with
   the ramp at 0.6 V (bench run of power, tt). The power and convert benches
   now print no figure unless the OSC periods in their window agree with
   Q / Icopy within 15% and the copied current is within 3% of IDDQ, and the
   copy bench's running case checks the periods the same way.
