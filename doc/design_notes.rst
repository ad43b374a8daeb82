.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

===================
Porci design notes
===================

Each note below records a failure met while building the first cut, its
cause and the fix. Figures are from schematic runs under ``signoff sim``.

1. Circuits
===========

1.1 Header sized for W/L 17 gave 0.85 kohm
   The long sg13_lv_pmos is stronger than the plan assumed. The units were
   sized to the 1.4 kohm budget instead, W/L 10 in total. The drop at 50 uA
   is 72 mV at typical and 108 mV at ss, 1.08 V, 125 C.

1.2 OTA fold nodes at 0.1 V below VDD lost most of the signal
   The fold resistor took most of the pair's signal current and the gain
   bandwidth fell by about 3.7 times. The fold nodes were moved to 0.2 V below
   VDD, with a replica of rppd and cascode diodes setting the cascode gate.
   Note 1.4 brought the drop back to 0.1 V at nominal bias with a smaller
   cascode current.

1.3 OTA off-mode switch leaked 16 nA at ff, 125 C
   The leakage on the second-stage input gave a 1.7 mV offset. An identical
   stacked switch was placed on the mirror diode, so the two leakages cancel.

1.4 Copy error and start-up missed at fast with the real bias
   With the bias block in place of an ideal 2 uA source the copy error at
   fast, 5 uA was 0.73 uA (2.44 of the limit) and the copy took 9.3 us to
   settle after TEST rose. The PTAT bias runs 1.76 times its nominal current
   at fast, so the fold resistors dropped 0.31 V, more than the input pair's
   gate-source voltage, and the pair went into triode. Gain, offset and the
   slew current into the Miller cap all collapsed. The fold now drops 0.1 V,
   the pair is longer (7.5u/12u units, same area), and the second stage uses
   the mirror's own geometry so that it tracks the bias. The loop DC gain is
   43 to 57 dB with MK and the header included, below the 70 dB aimed at for
   the OTA alone.

1.5 Start-up after entering test mode is 6.3 us at slow
   Off mode holds the OTA's first-stage output X at 0 V. On entering test
   mode X must charge through the Miller cap and 200 um2 of second-stage gate
   before MK conducts, which takes about 4 us at slow. The row stays open in
   ``signoff/pending``. A pre-bias of X in off mode or a slew boost is the
   next step.

1.6 Oscillator dead time above the 4.5 ns budget
   The comparator's inverter on X switches slowly at low supply and cold.
   With the 10 fF solver shunt of note 2.3 the dead time is 7.0 ns at
   typical and 13.5 ns at slow, and the nonlinearity at slow is 0.93%, close
   to the 1% limit. A second low-gain stage on its own tail is the intended
   cure, paid from the 5 to 8 uA left in the power budget.

1.7 Bench load did not start at ff, 125 C
   A trickle current into B was smaller than the leakage of M1 hot, so the
   reference rested at a low-current state. A mirror copy (M7) now senses the
   running state and gates the start-up device MST.

1.8 Bench load start-up pulled 14 uA at a 5 uA setting
   The pull-down on RUN was stronger than M7 at low current, so MST stayed on.
   M7 was made equal to M3 and the pull-down became two long devices in
   series.

1.9 Bench load step was 15% at slow
   The step device was 0.4 of M1. It is now half of M1.

1.10 Start raised one clk cycle after rst_n was lost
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
   50 uA, naming VMON or TEST. Steps of 10 ns or more ran into the edge. The
   fixes are a 1 ns step limit wherever the oscillator runs, a 10 fF and
   1 Tohm shunt at every node ([spice] options), and 1 pF of compensation on
   the bench load's nodes B and C, whose loop rang when VMON was kicked. The
   trim search keeps the oscillator idle (VTH above VDD), because repeated
   runs in one process failed where single runs did not. The shunt slows the
   comparator's smallest nodes, which is why the dead time of note 1.6 rose from
   3.9 ns to 7.0 ns at typical.

2.4 Icarus runs once a process
   After a ``reset`` the d_cosim model reported that the VVP simulation had
   already run. The convert bench is therefore a command bench of two
   ngspice runs, the trim search and the conversion.

2.5 Bridge thresholds
   An adc_bridge with in_low below in_high passes an unknown state on a slow
   edge, which Icarus counts as a second rising edge. The bridges use one
   threshold at VDD / 2.
