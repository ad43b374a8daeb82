.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

===================
Porci design notes
===================

Each note below records a failure met while building the first cut or
closing its corners and drawing its core, with its cause and the fix. A
figure marked (whole run) comes from ``signoff run signoff/porci.toml`` on
the committed design, one marked (bench run) from a single ``signoff sim``
run of the named project bench while designing, and one marked (block bench)
or (scratch) from a scratch bench or netlist, which is not kept in the
project. Figures are from the schematic, except that runs made after the
header and OTA were drawn simulate those two blocks extracted (capacitance
only), as notes 1.5, 1.7 and 3.2 say where it matters.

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

1.5 Start-up after entering test mode was 6.3 us at slow
   The copy settled 6.26 us after TEST rose at slow (whole run of the first
   cut, limit 5 us). Off mode held the OTA's first-stage output X at 0 V, so
   on entering test mode the loop approached from the side where MK is off.
   There the input error is at most the header drop (27 mV at 20 uA) and the
   copy crept in. Off mode now parks X at VDD, opens a source switch under
   M7 and still pulls OUT to VDD. On entering test mode M7 first pulls OUT
   low, the loop comes in from the side where MK conducts too much, and the
   large input error slews it. X and Y each carry one PMOS and one NMOS
   two-device stack, one switching and one held off, so their leakage stays
   equal at 125 C (removing all of them moved the copy error at fast, 5 uA
   by under 1%, scratch copy bench). The cascode gate PC then set the pace
   (3.9 us at slow): 640 um2 of 16u/4u cascode and replica gate were
   discharged by one 0.7 uA sink. The units became 16u/2u with two sink
   units and eight replica units (3.0 us), and the bias core's 4u/4u units
   became 2u/2u, which settle in 0.3 us instead of 0.75 us at slow. The
   startup bench now reads 2.63, 3.31 and 2.03 us at tt, slow and fast with
   the header and OTA extracted (bench runs of startup). For 0.1 to 0.5 us
   after TEST rises the copy reads 130 to 210 uA, because MK conducts hard
   until the loop catches up.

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
   The comparator's inverter on X switched slowly at low supply and cold.
   With the 10 fF solver shunt of note 2.3 the dead time was 7.0 ns at
   typical and 13.5 ns at slow, and the nonlinearity at slow 0.93% (whole
   run of the first cut, osc bench). Without the shunt it was still 7.0 ns
   and 0.54% at slow, and 0.58% at ss, 1.08 V, -40 C with bcs passives
   (crossings run). The comparator was rebuilt (notes 1.12 to 1.15). The osc
   bench now gives 3.30, 4.51 and 4.18 ns and 0.30, 0.35 and 0.29% at tt,
   slow and fast, and at most 4.59 ns and 0.39% at the three crossings
   (bench runs of osc at the locked corners and at the crossings). The dead
   time stays 0.01 to 0.09 ns over the plan's 4.5 ns at slow and at ff,
   1.32 V, 125 C with wcs passives, where the reset pulse is held long
   enough for the residue at ff, 1.08 V, 125 C (note 1.14). The
   nonlinearity is 0.39% at most against the 1% limit.

1.8 Bench load did not start at ff, 125 C
   A trickle current into B was smaller than the leakage of M1 hot, so the
   reference rested at a low-current state. A mirror copy (M7) now senses the
   running state and gates the start-up device MST.

1.9 Bench load start-up pulled 14 uA at a 5 uA setting
   The pull-down on RUN was stronger than M7 at low current, so MST stayed on
   (trim search alone, tt). M7 was made equal to M3 and the pull-down became
   two long devices in series, later one device (note 2.3) and later a
   narrower one (note 1.16).

1.10 Bench load step was 15% at slow
   The step device was 0.4 of M1 (bench run of settle, slow). It is now half
   of M1.

1.11 Start raised one clk cycle after rst_n was lost
   The start synchroniser was released by the synchronised reset two cycles
   after rst_n, so an edge in that gap was never seen and the first
   conversion never ran. The start path is now released by rst_n itself.
   It still resets high, so a start held through reset starts nothing.

1.12 Comparator second stage on its own tail had no headroom
   The diode-loaded first stage sets its outputs at VDD - Vsg, about 0.5 V
   at slow, which left 0.09 V across a second tail at slow, and at fast a
   mirror-loaded output could not fall below the inverter's threshold
   (block bench of the comparator). The second stage instead mirrors the
   first stage's load currents at twice their size into X, which swings rail
   to rail. The side on VRAMP carries no current for most of the ramp, so
   the mirrors draw current mainly near the decision.

1.13 Inverter-based gain stages were slow at slow
   At 1.08 V and -40 C an inverter at its threshold runs near weak
   inversion. A transimpedance stage with an rhigh feedback resistor had a
   group delay of 1.9 ns at slow against 0.77 ns at tt (AC of the front end,
   block bench), and a Schmitt trigger did no better, so both were dropped.
   The set inverter, which then set most of the lag at slow, got L = 0.2 um
   for a lower threshold when cold, which took the dead time at slow from
   4.86 to 4.54 ns (block bench).

1.14 Reset pulse from an rppd and cap_cmim did not track the switch
   The cap_cmim corner moves with the rppd corner, so the pulse ran 1.8
   times longer at slow than at ff, 1.08 V, 125 C, where the switch needs
   nearly the same time, and a pulse short enough for slow left 9.9 mV of
   residue there (block bench). The delay capacitor is now an NMOS gate,
   whose oxide follows the MOS corner, and the ratio is 1.5. The residue at
   the switch opening is 0.65 to 4.73 mV over the locked corners and the
   crossings (osc bench runs). Charge injection then takes VRAMP to about
   -8 mV at fast. This charge is the same every period, so it shifts Q and
   not the linearity.

1.15 A wider reset switch leaked
   A 128 um upper and 256 um lower switch leaked 78.5 nA from VRAMP at
   ff, 1.08 V, 125 C, because the lower device's leakage pulls MID down
   against its 1 uA refill, and left 7.2 mV of residue at fast (block
   bench). The upper device stays 96 um, which sets the leakage and the
   injected charge, and the lower one is 192 um. VRAMP leakage is 26 nA at
   fast (osc bench, limit of the plan 50 nA).

1.16 Bench load held above 5 uA at 1.32 V and -40 C
   The 0.5/80 um pull-down on RUN drew up to 1.87 uA at 1.32 V and -40 C,
   more than M7's 1.6 uA at the 5 uA setting, so RUN fell, MST kept feeding
   B, and the load sat at 6.2 to 6.6 uA whatever the resistor length at every
   process at 1.32 V, -40 C. The trim then walked the length to 0.1 m. A
   0.15/80 um pull-down draws 0.16 to 0.53 uA over the 20 combinations,
   below M7 at 5 uA and above M7's leakage at ff, 125 C, and the current now
   falls steadily with length from 1 to 200 um everywhere (scratch length
   scans through the header). A start-up that sensed B with an inverter was
   tried first and failed hot, because B sits at only 0.11 to 0.2 V at 5 uA
   and 125 C.

1.17 Bench load step grew to 31% at fast
   With M5 alone its drain sat up to 0.6 V above M1's when hot, and the step
   was 22.7% at slow, 27.0% at tt and 31.0% at fast (settle bench runs). A
   cascode under the step switch (XM5C, gate on B) holds M5's drain at A,
   and the step is 20.0 to 22.6% at 20 uA (settle bench at tt, slow and
   fast) and 18.5 to 22.9% over the load sweep.

1.18 Copy-error sigma of 1.85% had no margin
   The one-sided 95% bound of a sigma from 30 samples is 1.28 times the
   estimate, so 1.85% could not be told from 2%. Mismatch runs of the copy
   bench at tt, 20 uA, 30 samples, each on scratch netlists with the kit's
   mm_ok=0 on every device but one group, gave the budget below. The largest
   terms were the mirror and the fold cascodes, not the cascodes alone. The
   pair now carries four times the cascode current (tail of six units,
   7 uA), so the mirror and cascode offsets are divided by a larger
   transconductance. The pair is ten plus ten 6u/15u units (900 um2 a
   side), the fold resistors are 26 kohm (2u by 203u), and the cascodes and
   replica are 16u/2u units.

   .. list-table::
      :header-rows: 1

      * - Device group
        - Sigma before, %
        - Sigma after, %
      * - input pair
        - 1.01
        - 0.65
      * - fold resistors
        - 0.46
        - 0.27
      * - fold cascodes
        - 1.18
        - 0.50
      * - NMOS mirror
        - 1.36
        - 0.68
      * - second stage (M7, M8)
        - 0.021
        - 0.011
      * - tail and bias (OTA tail, bias diodes, replica, porci_bias)
        - 0.18
        - 0.080
      * - header MS and MC
        - 0.244
        - 0.244
      * - MK
        - 0.0006
        - 0.0003
      * - others (power-down, RZ, Cc, MB, inverter, oscillator, bench load)
        - 0.0001
        - 0.0004
      * - all groups together
        - 1.85
        - 0.84

   The groups are not independent in 30 samples, so their root sum of
   squares (2.14% before, 1.13% after) exceeds the whole. The budget was
   measured on the schematic before the mirror and second stage were split
   into half units for the layout (note 3.2). The whole run after the split,
   with the header and OTA extracted, gives 1.40% from the same 30 seeds,
   below the 1.5% aimed at, and its 95% bound of 1.80% is inside the limit.
   Note 1.22 traces the difference between that figure and the schematic's.

1.19 Mirror length against phase margin and offset
   A 40 um mirror put its pole near 0.4 MHz and the loop's margin at fast,
   50 uA fell to 48 deg. A 30 um mirror beside a 20 um second stage set X
   24 mV below Y at fast and the copy error at fast, 5 uA to 0.57 of the
   limit. The mirror and M7 now share one 25 um unit at one current density,
   with the cascode current per unit matched to M7 by the fold resistor
   length, so X rests within 4 mV of Y at tt, slow and fast (scratch loop
   and copy runs).

1.20 A larger nulling resistor left a slow doublet
   Slow settling went from 2.01 to 2.45 us as RZ went from 120 to 160 kohm,
   and 220 kohm gave 23 deg at tt, 50 uA (settle and loop bench runs). RZ is
   120 kohm.

1.21 First conversion after reset counted edges from the release
   The Gray synchronisers were released by the synchronised reset, two clk
   cycles after the OSC counter, so the first conversion after reset also
   held the OSC edges counted between the release of rst_n and the window
   start. It read 333 against 324 edges at 50 uA with a 1 MHz clock (logic
   bench, model). The synchronisers are now released by rst_n, as the start
   path is (note 1.11), and every logic bench case passes.

1.22 Extracted copy sigma read 1.40% against 0.90% on the schematic
   The whole run, with the header and OTA extracted, gave a copy-error
   sigma of 1.40% at 20 uA from seeds 1 to 30, with one sample at +4.66%,
   while the schematic gave 0.90% from the same seeds. Group runs traced
   it. Each ran the copy bench's held case (VRAMP at 0.3 V, tt, 20 uA) by
   hand in ngspice on copies of the copy bench's run folders, schematic and
   extracted, with the kit's mm_ok=0 on every device outside one group.
   The table gives the sigma of each group over seeds 1 to 30, and of all
   groups together over seeds 1 to 30 and 1 to 130 (scratch).

   .. list-table::
      :header-rows: 1

      * - Device group
        - Schematic, %
        - Extracted, %
      * - header MS, MC and MB
        - 0.243
        - 0.215
      * - input pair
        - 0.653
        - 0.704
      * - fold resistors
        - 0.278
        - 0.331
      * - fold cascodes
        - 0.503
        - 0.540
      * - NMOS mirror
        - 0.717
        - 0.791
      * - every other device
        - 0.097
        - 0.091
      * - all groups, seeds 1 to 30
        - 0.910
        - 1.398
      * - all groups, seeds 1 to 130
        - 1.153
        - 1.099

   Every group reads the same on both netlists within the 13% spread of a
   30-sample sigma, and so does the whole over 130 seeds. Extraction
   renumbers the devices, so a seed draws a different part on each netlist,
   and the two 30-sample sets fall on either side of about 1.1%. The
   extracted seed 16 is an OTA offset of 1.23 mV (VMON 1.23 mV above VCOPY,
   X within 2 mV of Y, every device at its normal operating point), a
   4.1 sigma draw, and without it the first 30 extracted seeds read 1.14%.
   The drawing adds no mismatch and needs no fix. The pair, fold resistors,
   cascodes and mirror carry 95 to 97% of the variance, so a chopper ahead of the
   second stage leaves about 0.25% from the header and the other devices.

1.23 Copy error at fast doubled with the chopped OTA's sizing
   The plain copy error at fast, 5 uA rose from 0.072 to 0.140 of the limit
   when the chopped OTA came (scratch copies of the copy deck with each OTA
   schematic swapped in, the other blocks extracted, ramp at 0.6 V). The
   switches are not the cause. Removing every chopper device moved the
   error by 0.8 of 40 nA, and removing the open mirror switches and the EQ
   switch by under 0.01 nA. The cause is gate tunnelling at ff and 125 C.
   M7's 200 um2 of gate draws 2.67 nA from X and the mirror's 100 um2 draws
   1.37 nA from Y, and a current at X reaches the copy about 30 times
   larger. Cancelling both gate currents with equal sources left -0.4 nA.
   Before the chopper X sat 4.6 mV below Y, an offset that added about
   +20 nA and hid half of the gate term, and the chopped OTA's 8 um load
   and cascodes brought X within 0.5 mV of Y. The gate term enters after
   the chopper, so the chopped copy keeps it too. The circuit is unchanged,
   since balancing it would lower the worst case only from 0.134 to about
   0.098 of the limit, where the 0.1 V ramp case takes over. A twin on Y
   balances it only at M7's own bias, about 1.7 uA more.

1.24 OTA power-down stacks leaked 1.07 nA into X and Y
   The leak bench read 1.07 nA into X and into Y in both chopper states at
   fast (extracted OTA), against the chopper's 1 nA budget. The open mirror
   switches put in under 1 pA, since their gates sit 0.49 V below both
   ends. Each node's PMOS stack put in 1.52 nA and its NMOS stack took out
   0.45 nA. Narrower devices do not help, because a 0.15 um NMOS has a
   lower threshold and leaks 0.59 nA, and a longer NMOS leaks 1.2 to 5.8 nA,
   since the kit's minimum-length NMOS has the highest threshold. The PMOS
   stacks are now 1 um long (0.17 nA) and the NMOS stacks have a third
   minimum device (0.28 nA), alike at both nodes, and the leak bench reads
   0.107 nA at fast. Mode change, start-up and the copy at fast, 5 uA moved
   by under 2% (bench runs, extracted).

1.25 A lone select PMOS fails drop and leakage together
   A single PMOS from CHARGE to VRAMP with its well on VDD needs 31 um to
   drop 50 mV at 50 uA at slow, and at fast its VRAMP junction leaks
   0.16 nA per um, so 31 um is also the leakage limit. With CHARGE at 1.32 V
   against VDD at 1.08 V its channel also leaks about 100 nA, since its gate
   sits at its source's voltage. The select cell now has MA blocking
   CHARGE, MD grounding the middle node while deselected, and MB joining
   the middle node to VRAMP, whose gate then stands at least 0.6 V above
   VRAMP (select bench, schematic).

1.26 A select switch with its well on VDD loaded the ramp and the copy
   The first two-switch cell kept an 80 um MA in a well on VDD. Its
   junctions put 16.7 nA into the copy at fast, 5 uA, and its gate charge
   took the selected cell's ramp capacitance to 102.5 fF against 100 fF. The
   bench first read 84 fF, since it integrated the junction current as
   charge, and now subtracts the steady current at both ends of the ramp.
   MA now sits in a well on CHARGE and MB in a well on VRAMP, neither with
   body effect, for 39.1 mV, 77.7 fF and -1.2 nA (select bench, schematic).
   The two wells' capacitance to the substrate is in no kit model.

1.27 Level shifter leaked 40 nA at fast
   With minimum-length devices the shifter drew 40 nA from VDDK at fast,
   mostly through the 2 um output PMOS. The latch PMOS are now 0.3 um long,
   the output PMOS 0.2 um, and the pull-downs 0.5 um wide, for 13.3 nA
   (shift bench, schematic).

1.28 Bias with select switches starts later
   Each channel's transmission gate puts G1 (44 fF) behind ND and raised
   ND's wiring from 47 to 64 fF. The drawn bias's start-up at slow grew from
   0.61 to 0.78 us, and the macro's from 3.55 to 3.65 us (bias bench
   extracted, startup bench). A wider NMOS half of the gate was slower on the
   schematic, so the gates stay narrow.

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
   and no shunt. With the rebuilt oscillator the convert bench still stopped
   at a comparator decision, with no node named, in 1 of the 9 convert runs
   of a whole run and in 1 of 8 runs at slow from 18 to 22 uA. With a node
   tolerance of 0.1 uV instead of 1 uV (vntol=1e-7) none of those 8 runs
   stopped, and neither did the failing run of the whole run. Both options
   stand, and the final whole run finished with no solver stop.

2.4 Icarus runs once a process
   After a ``reset`` the d_cosim model reported that the VVP simulation had
   already run. The convert bench is therefore a command bench of two
   ngspice runs, the trim search and the conversion.

2.5 Trim search oscillated at fast, 50 uA
   A fixed exponent in the length update overshot where the load current
   falls more steeply with the resistor length, and the search never settled.
   The update became a secant on log(current) against log(length), with the
   slope clamped between 0.3 and 1.5. Near 5 uA at 125 C the slope reaches
   about 2 (9.4 uA at 20 um and 1.6 uA at 50 um at ff, 1.08 V, 125 C), so the
   clamp is now 4, each step is kept between the lengths that bracket iload,
   and the search stays within 1 to 200 um of rhigh. Beyond 200 um the
   start-up turns on again. When iload cannot be reached the trim prints the
   current at both ends of the range.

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

2.8 Start-up after a 1 ms supply ramp read 25 to 41 us
   The bench load follows VDD and still rises 2.3% between 90% and 100% of
   the supply, so the copy, judged against its own final value, never
   settled within 1% before the ramp ended. The 1 ms case judges the copy
   over the load current instead, still timed from VDD at 90%, and the
   copy tracks the load within 1% by then at every corner (startup bench).

2.9 Held ramp fights the reset switch in off mode
   Benches that hold VRAMP with a source through off mode (startup, and mode
   before TEST rises) drive the oscillator's reset switch, which holds VRAMP
   at ground in off mode, so the source delivers about 17.6 mA at fast. No
   figure uses that current, and the copy is judged only in test mode. The
   28 uA over the load that such a run once read from the supply in off mode
   at fast is no figure of the macro, because the held ramp is not its off
   state. The off bench leaves the ramp free and reads 0.028 uA at tt,
   0.002 uA at slow and 1.57 uA at fast over the load's current (bench run,
   closed top, 60 kohm load, header and OTA extracted), which the row
   off_current holds to 3 uA at every corner.

2.10 Bench reset held from time zero left the counter unknown
   The first logic bench started with rst_n already low. Icarus acts on an
   asynchronous reset only at an edge of rst_n, so the OSC counter never
   reset and code and flag read X. The bench lowers rst_n 1 ns after time
   zero, and the reset test starts with rst_n unknown.

2.11 Icarus took the branch of an unknown test
   In Icarus 13 an ``if ($isunknown(...))`` took its branch even where the
   function returned 0. The logic benches test for unknown bits with a
   reduction XOR compared by ``===`` against X instead.

2.12 A measure keeps seven digits
   ngspice stores a ``meas`` result with seven significant digits, so the
   mode bench read the two modes' currents and VMON as equal. The mode bench
   now measures both modes as residuals from the off-mode values, which gives
   the current change and the VMON difference to well below a microvolt.

2.13 Model counted the off-mode interval as ramp charge
   On entering test mode the model added the charge of the whole off
   interval to the ramp and fired an OSC pulse at once, because its state
   update read the present TEST input (Icarus run of the model alone). The
   mode in force over the interval is now stored with the state.

2.14 Chain run stopped at a 10 ns step limit
   The whole chain at 20 uA stopped with 'timestep too small' at 6.83 us on
   TESTB with a 10 ns maximum step (scratch run, tt). The model bench's chain
   runs keep the convert bench's 1 ns limit, and the runs with the ramp held
   use 20 ns.

2.15 Copy at 5 uA settles late after power-up
   At tt the copy read 0.8% high from 4.7 to 6.7 us and settled within
   0.03% only after 8.6 us (model bench, chain at 5 uA). The 5 uA chain run
   counts periods from 9 us, and a period spread above 0.2% withholds the
   figures.

2.16 One load length formula for every corner
   The trim's first-guess length gave 57 uA instead of 40 uA at fast
   (convert bench runs), so the fit's two copy loads take their lengths per
   corner, interpolated from the convert trim's lengths. The fit refuses
   loads less than two times apart.

2.17 Model ran 0.8% fast against the chain
   The fit's oscillator block first lacked the 120 fF ramp wire load of the
   analog top, and the model's frequency read 0.85% high at tt and 1.68% at
   fast (model bench at tt, slow and fast). With the wire load in the fit
   deck the model reads within 0.12% at tt, 0.31% at slow and 0.88% at fast
   (model bench runs of make transfer).

2.18 Noise bench read the wrong plots and a mid-rail one-shot
   ngspice numbers its plots across analysis types, so the first noise run's
   spectra were not in plot noise1, and its integrated output noise is an
   rms value, not a square, so the first threshold noise read 26 mV. The
   bench now writes the spectra from the plot before the integrated one and
   integrates them itself. With VRAMP held at VTH the one-shot has no still
   state and settles mid-rail at DC whatever nodeset is given, so the bench
   checks only that the pair is balanced (noise bench runs, tt).

2.19 CHOP left open in the convert bench's trim run
   Once the logic drove CHOP in the convert bench, the trim deck, which has
   no logic, left CHOP open. The trim deck holds CHOP low through 100 ohm.

2.20 Logic bench read before its package
   Icarus read the bench before the plusarg package that it imports and
   stopped. The sources are now given first and the bench last.

2.21 Copy bench took 13 of 36 minutes of CI
   The copy bench ran three transients from power-up, two with the ramp held
   and one with it running at a 1 ns step, after the load trim, about 100 s
   at tt, and the copy_error fault reran it at nine points. Both held cases
   now share one transient at a free step (2.3 s at tt, 20 uA), and only the
   running case keeps its own run at a 1 ns step (51 s). Released from the
   held state in the same transient, the running case stopped with
   'timestep too small' at node TESTB at slow, 5 uA, with a free step, and in
   three of nine runs with breakpoints every nanosecond (copy bench runs at
   tt, slow and fast), so it starts afresh. The held cases are measured 4 us or more after start-up
   or the ramp's step, because the copy settles with a time constant of
   about 1 us at slow and read 0.2% high at 7 us at 5 uA.

2.22 Load trim was slow at the slow corner
   The trim raised VTH to 1.5 V, far above the 1.08 V supply, and each 4 us
   trim pass at slow then crowded about 7,400 time points into the half
   microsecond after the supply ramp. With VTH 50 mV above the corner's VDD a
   copy run at slow, 5 uA, took 91 s against 131 s, with the same trimmed
   length (copy bench runs).

2.23 Averages of the chopped copy
   ngspice's avg measure gave 0.330 for an exact 0.350 on a test ramp and
   cut a span that ran past the end of the run without a word. The chop
   bench takes its averages as trapezoid sums over whole steps, puts the
   spans' ends on time points as corners of CHOP's waveform, and checks each
   span's length before it prints a figure. Its first window opened at 8 us,
   where the copy at 5 uA still moved by 0.07 to 0.12% after start-up
   without any chopper, so the window opens at 12 us. With 20 fF added from
   CHOP to VGATE and to VCOPY in a scratch copy, the window error moved by at
   most 1.4 fC between a 20 ns and a 0.5 ns step limit, a tenth of the 16 fC
   budget, so the bench keeps the 20 ns limit (chop bench runs, tt, 5 uA).

2.24 Held-case figures lost between plots
   The copy bench's running case starts a new plot, where the held cases'
   measures are out of reach. A plot name held in a variable reached them
   in ngspice (``{$held}.name``), but signoff takes braces in a deck for a
   parameter and dropped them, so the run printed zeros and stopped on a
   division. The held cases now pass their figures to the running case's
   plot as variables, which keep six digits, so each case's error is taken
   as a difference in its own plot first. The running case later moved to
   a bench of its own (note 2.26), and the held cases share one plot again.

2.25 Supply meters inside the metered top read nothing
   The power bench's block meters are voltage sources inside a subcircuit,
   whose currents ngspice names v.xsplit.vmota and so on, not xsplit.vmota.
   The first run found no such vectors and printed no split. The split
   prints only when the metered copy's total agrees with the top's within
   1%, and it agreed exactly (power bench run, tt, 5 uA).

2.26 Clean-clone CI took 52 minutes against 30
   A clean-clone run of ``.ci/run`` took 52.3 minutes, of which the porci
   configuration's rows took 2268 s and its planted faults 785 s, while two
   other ngspice runs and a low-priority mismatch run shared the eight
   cores. The rows held about 150 CPU minutes, most of them in 48 copy runs
   at about 2 minutes each, whose running case at a 1 ns step took 95% of
   each run (note 2.21), and in two power runs that the metered copy
   doubled to about 5 minutes each. The running case is now the bench
   copy_run with the row copy_running at every corner and load, so the 30
   copy_sigma samples, copy_error and the copy's fault run the held cases
   alone, 12 s a run against about 150 s (copy and copy_run bench runs, tt,
   5 uA). The block split of the power bench moved to the bench
   power_split, which only ``make power-split`` runs.

2.27 Clean-clone CI took 43 minutes against 30
   After note 2.26 a clean-clone run of ``.ci/run`` took 2563 s, with the
   porci rows at 1956 s and its faults at 550 s, while low-priority runs of
   the block drawings shared the cores. The convert bench held 5071 s of the
   rows, and each run at slow took four times as long as at tt or fast. Two
   causes were found in the load trim. Its 4 us passes ran in test mode,
   where at slow the one-shot re-fired while the supply passed 0.7 to 1.0 V
   and the comparator was not yet biased, which crowded about 7,000 time
   points into each pass (63 s of a 188 s copy run at slow, 5 uA). The
   reset switch's gate stayed high meanwhile, so VRAMP was held and OSC
   gave no edge. The
   convert, model and power benches also gave the trim a 1 ns step limit,
   450 of 963 s in the convert run at slow, 50 uA. The trim now runs in off
   mode with a 20 ns limit, since the header gives the load the same drop in
   both modes. It found the same length to six digits at slow (53.0743 um at
   5 uA). A 0.1 us supply ramp in test mode was tried first and stopped with
   'timestep too small' at TESTB in two of ten passes at slow, 50 uA. The
   copy_run bench counts from 7 us at 20 and 50 uA, 5 us past the power-up
   ready time at slow, and the start-up and settle benches take a 10 ns step
   limit. A span of five estimated periods gave four whole periods, and at
   tt, 5 uA the count read just under four, so the run printed no figure.
   The span is six estimated periods again. Run alone at slow, a copy run
   took 60 s against 250 s, a copy_run run 60 s against 300 s and the
   convert run at 50 uA 271 s against 963 s. The settling time and the ready
   time read the same to three digits (2.389 and 3.35 us, settle and startup
   bench runs at slow, 20 uA). The next clean-clone run took 1320 s, with
   the porci rows at 925 s and its faults at 340 s, while a low-priority
   drawing run shared the cores.

2.28 Faults in the schematic of a drawn block no longer act
   Once the oscillator was drawn, every bench simulated it from its
   extraction, so the two faults planted only in netlist/porci_osc.spice
   (the refill device's gate and a ramp unit's plate) no longer reached the
   simulated circuit. Each now patches the drawing as well and draws the
   block again, as the chopper's fault does. A ramp unit on VTH had no
   short way across the drawn array, so that fault now lands the last
   unit's top plate on the array's VSS bottom plate, with the same loss of
   one eighth of the ramp capacitance.

2.29 CI took 33 minutes with the four blocks drawn
   With the bias and oscillator drawn and extracted, and their two
   configurations signed off beside porci's, a clean-clone run of
   ``.ci/run`` took 1917 s against 1320 s before. The porci rows took
   1392 s against 925 s, the convert bench holding 3415 CPU seconds of them,
   and porci's faults 496 s, the last of them the ramp fault's convert run
   at tt, 50 uA. The oscillator's configuration ran beside them, and its
   fault reran the osc bench at three corners for 936 s. The charge row
   and that fault now take the ramp bench, the transfer at 27.5 and 50 uA
   alone, and the fault took 56 s in the next run, where porci's rows took
   1286 s, its faults 604 s and the whole run again 1917 s, so porci's fault
   phase is the run's tail. The fit of the copy path at slow still crowds
   its time points while the supply ramps in test mode (about 230 s of a
   380 s convert run). Raising TEST after the supply cut that part to 40 s,
   but the copy then entered test mode later and had not settled at the
   fit's window (offset 94 nA against 3 nA at slow, 5 uA), so the change was
   not kept. The clean-clone run after note 2.30 took 1964 s and ended
   green. The item is open.

2.30 Drawings side by side lost a file of the kit's PCells
   In a clean-clone run the chopper's fault failed to draw the OTA, with
   the kit's NoFillerStack module missing. The kit's PCell library writes
   each module that it preprocesses to one fixed name in the temporary
   folder and removes it after loading, and three planted faults drew their
   blocks at once. Each drawing now runs with a temporary folder of its own
   under build/tmp.

2.31 Faults and step limits trimmed for CI time
   The ramp-unit fault moved to the oscillator's own configuration, where
   the charge row on the ramp bench catches it (7.61 pC at fast against the
   8.2 pC floor) and both of that block's faults took 36 s. porci's fault
   phase fell from 557 s to 157 s (signoff runs of porci alone). Three
   benches took a longer step limit, each checked against its 1 ns run at
   one corner in scratch runs. copy_run at 10 ns read 0.0453 and 0.0326 of
   the limit against 0.0470 and 0.0307 at slow, 5 and 50 uA, in about half
   the time. power at 10 ns read 57.917 against 57.900 uW at tt, 50 uA, in
   314 s against 416 s. The conversion run at 5 ns read the code 0.0699 LSB
   from the nominal transfer in both, at tt, 50 uA.

   Raising TEST 0.1 us after the supply, to spare the slow corner's
   crowded supply ramp (note 2.29), took the copy bench at slow from 66 to
   38 s but at tt from 11 to 59 s. With the supply already up, the
   oscillator's one-shot rang for about 80 ns after TEST rose, until the
   comparator's bias arrived: 2,170 time points between 1.21 and 1.29 us,
   with SET, GATE and OSC turning about 200 times (scratch rerun of the copy
   deck at tt, 20 uA, every node saved). Raised alongside the supply, TEST
   crowds no points at tt, and at slow the same ringing comes during the
   supply ramp (note 2.29). The change was not kept. The ringing holds
   VRAMP reset and costs the count nothing, but it is a start-up fault of
   the oscillator and stands in signoff/pending.

   A clean-clone run of ``.ci/run`` at 0a92c9b took 1182 s against 1964 s,
   with porci's rows in 1009 s and its faults in 149 s, and ended green.

2.32 Leakage of a node read by guarding
   A held node reads every DC current at it, and at X the gate current of
   M7 (2.7 nA) exceeds the leakage. The leak bench therefore reads each
   node plain and then with the far ends of its off devices driven to the
   node's own voltage, and takes the difference. It read 25 pA below
   per-device meters and below a copy with the off devices removed (1.074
   against 1.099 and 1.098 nA at X), which is the devices' junction
   current. The held current settles with the Miller node through RZ, so
   the held runs are read from 5 to 6 us.

2.33 Conversion run stopped at a 5 ns step limit
   With the bias's select switches, the OTA's longer power-down stacks and
   the select logic merged, the conversion run at slow, 20 uA stopped with
   'timestep too small' 4.45 us into start-up at a 5 ns step limit (whole
   run), as the chain had at 10 ns before (note 2.14). The run is back at
   1 ns, which converted there with no wrong code (bench run). The leak
   bench and the power split bench still named the bias's old ports and
   now tie its second output off as porci does.

2.34 VTH held above a ramping supply crowded the slow runs
   The held-ramp benches hold VTH at 1.0 V from time zero, so that the
   comparator idles. At slow the supply passes that level only near the end
   of its ramp, and from 0.7 to 0.9 us, with VDD at 0.7 to 0.97 V, the
   one-shot fired about 40 times (Q, CLEAR, DRIVE and DELAY each turning 79
   times), with 3,700 of the run's time points there (scratch rerun of the
   copy deck at slow, 20 uA, every node saved). VTH now rises with the
   supply in the copy, chop, loop, mode and settle benches and in the copy
   fit. The copy bench at slow, 20 uA took 36 s against 68 s and at tt 14 s
   against 13 s, with the same error to seven digits (bench runs).

2.35 Dual benches stopped at TESTB with the ramp running
   With a 20 ns step limit the dual isolation run stopped with 'timestep
   too small' at channel 1's TESTB at slow, and with 5 ns once at slow,
   50 uA, as the comparator decided, the node where copy_run met the same
   trouble. dual_isolation and dual_power take a 2 ns limit, and the
   held-ramp dual_copy keeps 20 ns (bench runs).

2.36 One-shot fired on entering test mode in the dual benches
   The comparator's output X is released by EN before the tail current
   arrives, so the one-shot fires until the bias is up, about 2,500 time
   points (27 pulses) with TEST at 1.1 us at tt and about 4,000 with TEST
   raised during the supply ramp at slow (bench runs). The dual benches
   raise TEST at 2 us, where it fired at none of five corners and
   crossings tried. The circuit is unchanged and the item is listed with
   osc-start-ringing in signoff/pending.

2.37 Dual copy had not settled at slow with the domain at 1.32 V
   The selected copy overshoots at start and decays with about 1.1 us, and
   was still 46 nA off 8 us after TEST. The first held case now ends 12 us
   after TEST. The same waveform gives the domain switch's settling, 7.9 us
   to within 1% at slow, 5 uA, with the domain at 1.32 V against VDD at
   1.08 V, against the 5 us budget of the plan, and it stands in
   signoff/pending.

2.38 Deselected load missed its 3% check at slow
   The bench load follows its supply, 51.75 uA at 1.32 V against 50.00 uA
   at 1.08 V. The deselected block is checked to 10%, since it only has to
   show that it runs.

2.39 Dual trim divided by zero
   Once one domain's search had finished, its length repeated and the
   slope's log ratio was zero. A finished domain takes no slope.

2.40 First dual benches were twice their CPU budget
   Six held cases, TEST raised with the supplies, a 64-cycle isolation
   window and power read from 5 us took about twice the 900 CPU seconds
   set for the four analog dual rows. They now hold three cases at 0.6 V
   (the 0.1 V case read lower in all 12 runs), raise TEST at 2 us, read the
   isolation over a 16-cycle window with a 5 uA aggressor, read power over
   four periods from 3.8 us, and use the KLU solver, 23% faster on
   dual_copy with the same figures to five digits. The four rows take
   782 CPU seconds over the corners.

2.41 CI time with the dual rows
   The dual's rows added about 2,900 CPU seconds, 782 for the four analog
   rows and 630 to 760 a corner for the conversion bench, whose five runs
   follow one another. Runs start in the order of the rows, the locked
   ones first, so in the first clean-clone run the conversion bench,
   declared last, would have started after the chop samples and ended the
   run late, and that run was stopped. Its rows now lead the project's
   own, and a clean-clone run of ``.ci/run`` at 986ac24 took 1773 s, with
   porci's rows in 1530 s and its faults in 222 s, and ended green. The
   savings of VTH rising with the supply (note 2.34) and the cost of the
   conversion run's return to 1 ns (note 2.33) were not timed apart in a
   whole run.

2.42 Dual fit refused a selected, unloaded channel
   With no load, the selected channel's copy fell from 7.5 to 0.4 uA as the
   loop shut MK off, so the fit's periods spread 3.5% and the fit refused
   them. Both channels are now deselected during the oscillator fit on
   porci_dual_core, and their select cells are metered and added to the
   ramp current.

2.43 Event clock stepped d_cosim backwards
   When an analog step that landed on an edge of a d_osc clock was
   rejected after Icarus had run to it, the co-simulation time went back,
   and ngspice printed 'time reversal' from the Icarus shim ten times in
   the tt function run. The dual bench's clk is a PULSE source through
   100 ohm into the bridge, with no 20 fF load, whose 2 ps time constant
   had cost about 17 time points an edge.

2.44 Dual conversion stopped at a 5 ns step limit
   At a comparator decision at 50 uA, 28.46 us into the slow function run,
   Newton failed at every step size with a 5 ns limit, and a run that ended
   at 28.4585 us passed that point, so the failure follows the step
   sequence. The dual's conversion runs and fit take a 3 ns limit and the
   KLU solver, which pass at every corner for about 10% more time points.

2.45 Flag limit too close to the 50 uA code
   The single porci's limit of 30 lies within 2 LSB of the 50 uA code
   (31.9) in a 64-cycle window at 10 MHz, so the flag would flip on the
   code's tolerance. The dual bench uses a limit of 16.

2.46 Clean-clone CI over 30 minutes again
   Two clean-clone runs of ``.ci/run`` on eight cores with an empty HOME,
   at 74693fa and f6b3c8a, took 2044 s and 1948 s, with porci's rows in
   1760 s and 1708 s. Both commits change documents only, so the circuits
   and benches are those of the 1773 s run in note 2.41, and the spread is
   between runs of the same work. Its cause was not traced. The cut stays
   CPU, since porci's runs fill the eight cores for most of the run, for
   example by splitting the dual conversion bench's function and ramp runs
   into two benches. It was not made.

3. Layout
=========

3.1 First OTA floorplan broke latch-up and spacing rules
   The kit's DRC on the first OTA rows found N+ and P+ Activ more than 20 um
   from a tie (LU.b, LU.a), pSD notches of 0.24 um between PMOS units
   (pSD.b), SalBlock 0.40 um apart between resistor segments (Sal.b) and
   lone via pads under the minimum metal area. Ties now repeat so that no
   Activ lies more than 18 um from one, one pSD covers each group of PMOS
   units between ties, resistor segments stand 0.5 um apart at the
   SalBlock, and lone tracks, columns and stacked pads meet the minimum area.

3.2 Drawn OTA wiring cost 8 deg of loop margin
   With the OTA extracted the copy loop's margin at ff, 1.08 V, 125 C,
   50 uA fell from 63.2 to 55.2 deg, against the 55 deg limit (loop bench at
   the crossings, schematic and extracted). Removing every wiring capacitor
   of the extracted OTA restored 63.8 deg. The largest terms were OUT
   (4.5 deg, 137 fF of wiring, the capacitor's bottom plate among it) and X
   (3.3 deg, 190 fF), then Y (1.2 deg) and the fold nodes (0.6 deg)
   (scratch reruns of that deck). The Miller capacitor went from 2.0 to
   2.4 pF, which gave 63.9 deg there. The loop's margin with both blocks
   extracted is now 67.3 deg at fast, 50 uA. The price is settling, 2.29 us
   at slow against the 2 us stretch (loop and settle bench runs). The
   mirror and second stage were split into 1u/25u half units, so that the
   mirror sits in common centroid over two rows.

3.3 Bias pull-up beyond the latch-up distance
   The 40 um long start-up pull-up XMSP put its middle about 21 um from
   the ties at its row's ends (LU.a). An n+ well tie now sits under its
   middle, with the well grown round it. The lone Metal2 and Metal3 pads of
   the resistor's stacked vias were under the minimum area until they took
   the 0.40 um stack pads.

3.4 Drawn bias reads 1.7% low and starts later
   The extracted IOTA is 2.053 uA against 2.088 uA at tt, since the ten
   rppd segments carry ten pairs of head contacts against one in the
   schematic, with the same 170 um of body. The start-up after EN rises
   grew from 0.41 to 0.61 us at slow with 47 fF of wiring on ND and 38 fF
   on NG (bias bench, schematic and extracted). Both stay inside the
   block's rows, and the macro's start-up at slow went from 3.35 to
   3.55 us (startup bench with the bias extracted).

3.5 Narrow oscillator devices left open
   The kit's PCells for devices under 0.3 um wide (XMN4, XMPU) start their
   Metal1 20 nm above the Activ edge, so risers that stopped at the edge
   were open and LVS lost SET and MID. The risers now reach 0.15 um into
   the strip. Via pads of 0.31 um on 0.30 um tracks left Metal2 notches
   where two pads stood closer than 0.52 um, so the tracks are drawn as
   tall as the pads, and centred via arrays are snapped to the 5 nm grid.

3.6 Oscillator wiring tripled the dead time
   The first drawing of the oscillator read a dead time of 11.95 ns and a
   nonlinearity of 1.004% at tt, against 3.30 ns and 0.295% on the
   schematic (osc bench, extracted). The generic row router sent every net
   to columns at the rows' ends, which put 61 fF on SET and 50 fF on Q and
   QB. On the schematic at 50 uA, 10 fF adds 0.60 ns on SET, 0.53 ns on X,
   0.25 ns on CLEAR and 0.20 ns on QB. The second stage, set inverter and
   latch moved into two tight rows next to the timer, each net's column
   stands where its tracks are used, and nets that swing opposite ways at
   the decision are no longer neighbours (Q to QB coupling from 6.5 to
   2.5 fF). The dead time then read 4.93, 6.78 and 5.46 ns at tt, slow and
   fast, against the block's own limit of 5.0 ns, with the nonlinearity at
   0.44, 0.53 and 0.42% (osc bench, extracted).

3.7 Ramp unit left open made the circuit singular
   The first layout fault left one ramp unit unconnected. Its floating plate
   made the DC matrix singular, so at fast the osc bench's operating point
   failed and printed nothing, and at tt and slow the charge stayed inside
   the row's band. The fault now straps the pair's first VRAMP unit's
   source to VSS, which the charge row catches at every corner. Under a
   fault LVS maps no schematic names, so GATE, XA and XB carry Metal2 text
   labels for the bench's probes.

3.8 Latch drivers doubled for the oscillator's wiring
   As a third attempt at the dead time, the set inverter's PMOS XMP4, both
   NOR gates of the one-shot latch and the clear gate went to twice their
   width, so that each drives its 5 to 13 fF of wiring rather than the next
   gate alone. The dead time fell from 4.93, 6.78 and 5.46 ns to 4.61, 6.16
   and 5.32 ns at tt, slow and fast, and the nonlinearity from 0.53 to
   0.47% at slow, with the supply current at 50 uA unchanged within 0.1 uA
   (osc bench, extracted). The block's own 5.0 ns limit is still missed at
   slow and fast. X, the comparator's second-stage output, carries the
   largest share, and its current is held by the power goal, so the row
   stays open with its figure.

3.9 Header sense taps shared the load current's wire
   VMON and VCOPY ran as 0.3 um Metal2 tracks along the unit row. The VMON
   pin sat at the first sense unit's drain, so three units' load current
   ran along up to 14 um of the track that the OTA's input also tapped, and
   the VCOPY pin sat at MK's source, off the copy units' centre. A sheet
   solve of the drawn metal put the shared resistance at 1.67 ohm on VMON
   and 0.58 ohm on VCOPY, against the 1 ohm budget, and Magic's resistance
   extraction of the header showed it as a +0.07% copy ratio error (scratch
   runs). No row saw it, since extraction is capacitance only. Each net is
   now a 1.9 um strap of Metal2 with Metal3 over it, the two straps
   mirrored so that every MS and MC drain reaches its strap alike, and each
   pin sits at its units' common centroid, where the current and the OTA's
   input leave in a star. The shared resistance is 0.24 ohm on VMON and
   0.03 ohm on VCOPY, and the resistance extraction reads +0.008%.

4. Logic and flow
=================

4.1 Clock root drove 16 leaves against the Liberty's fanout of 8
   At a 100 um buffer distance the clock tree left its middle levels
   unbuffered and the root drove all 16 leaves. A 50 um distance with one
   clock buffer type keeps every clock net within 8 (flow runs).

4.2 Clock groups removed the Gray bus bound
   OpenSTA's asynchronous clock groups also delete a max-delay set between
   the two clocks. The groups take ``-allow_paths``, which keeps the 20 ns
   bound on the Gray bits and on rst_n.

4.3 OSC pulse-width check missing
   OpenSTA skips the pulse-width check on a clock that an exception starts
   from. The Gray bound starts from the OSC registers' clock pins instead,
   and the check reads 0.81 ns of slack (flow bench run).

4.4 Logic power over the monitor budget
   The first routed block of 77 flops estimated 47.3 uW at 8 MHz, so the
   monitor came to 106.5 uW against the 100 uW goal (flow bench run, analog
   part 59.2 uW). Three quarters of it was flop clock energy. The copy MC
   limits a shorted load near 250 uA, which gives about 27 OSC edges a cycle
   of a 1 MHz clock, so an 8-bit Gray count holds the per-cycle difference
   with a margin of nine (note 4.7 halves it). With 8 bits the block has 61 flops and estimates
   41.0 uW, and a clock tree of buf_1 instead of buf_2 brings it to 39.8 uW
   (flow bench runs). A first trial of 8 bits lost code[9], because the sum
   was sized from the count's width. The sum now has its own width of 11
   bits.

4.5 OpenSTA reads a Liberty default power group at full weight
   OpenSTA adds an input pin's internal power group that has no condition to
   the groups with conditions, so a flop's clock energy reads about 55 fJ a
   cycle instead of about 31 fJ. The flow's figure is OpenSTA's stock
   reading. A run-time copy of the typical Liberty in which each default
   group held only in the states that no other group names read 28.3 uW for
   the 8-bit block before the buf_1 tree (flow bench run). No row or goal
   read that figure, so the copy was removed.

4.6 CHOP toggles decoded from busy landed two cycles late
   The counted window opens at the Gray synchronisers' first sample, two clk
   edges before busy rises, so toggles decoded from the cycle count after
   busy fell two cycles late against the counted edges. They are decoded at
   a quarter of the window less three cycles and at three quarters less
   three, and the convert run shows CHOP rising 16.00 and falling 48.00
   cycles into a 64-cycle window (convert bench run, tt).

4.7 Logic power over the target after the chop flop
   The chop flop and its decode brought the routed block from 39.7 to
   40.7 uW, and the monitor to 99.9 uW (flow bench run). Two latch clock
   gates on the kit's sg13g2_lgcp_1 now clock the code, the reference
   sample and the upper nine cycle bits on every second cycle inside a
   window, and the six control flops only at start, at the two toggles and
   at the end. The code at done is unchanged. The per-step difference then
   holds at most 54 OSC edges of a shorted load at 1 MHz against the 256 of
   the count. The flow reads 37.0 uW. The platform keeps sg13g2_lgcp_1 out of
   its own mapping, so the RTL instantiates it.

4.8 OpenSTA over-reads a gated clock whose enable toggles
   OpenSTA adds the enable's toggles to the gated clock's rate, which a
   latch gate never passes, so the step clock reads at 1.5 times its true
   rate. With the gate output annotated at its true rate the block reads
   33.8 uW (flow run). The flow's figure stays the stock 37.0 uW.

4.9 Select synchroniser clocked every idle cycle
   The first select clocked its synchroniser on the event clock, which then
   ran every idle cycle and clocked the six control flops with it. The
   window case read 37.37 uW but an idle case 43.75 against 35.76 uW
   (OpenSTA on the routed block). The synchroniser now has a clock gate of
   its own, on while idle, and the event clock runs while idle only at a
   start or when the synchronised select differs from test_out. The flow
   reads 38.17 uW in the window case.

4.10 Flow power read low with settle unannotated
   The first flow run with the select read 36.15 uW, below the block
   without it. OpenSTA gave the settle flop a default activity, which scaled
   down the decodes that it gates and the event clock with them. The power
   case now holds settle low, as in a window.

4.11 Select pins left unconstrained
   test and sel had no input delay, so the synchroniser's first flops were
   unconstrained endpoints and the flow's report stopped. The SDC gives them
   the budget of the other data inputs.

4.12 A select raised with start could convert the old domain
   A start that took test_out from the synchroniser saw the old select when
   sel resolved one cycle after start, and converted the old domain with no
   settle phase. The start now reads test and sel from the pins, steady for
   two cycles by then, and a bench case raises sel one cycle after start.

5. Bench load sweep
===================

``make load-sweep`` trims the bench load through the header at 5, 20, 50 and
60 uA at the 20 combinations of tt, ss, ff, sf and fs with 1.08 and 1.32 V and
-40 and 125 C, typical passives, then closes the step switch and starts the
load again from a 1 ms supply ramp and from the zero-current state. All 80
cases reached iload within 1%, and both restarts ended within 0.001% of the
trimmed current in every case (sweep run on the committed design, schematic
bias and oscillator, drawn header and OTA). The table gives, for each
combination, the worst trim error over the four loads and the range of the
20% step.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD, V
     - Temperature, C
     - Worst error, %
     - At, uA
     - Step, %
   * - tt
     - 1.08
     - -40
     - +0.264
     - 20
     - 19.2 to 20.8
   * - tt
     - 1.08
     - 125
     - +0.030
     - 60
     - 21.5 to 22.4
   * - tt
     - 1.32
     - -40
     - -0.358
     - 50
     - 18.8 to 21.4
   * - tt
     - 1.32
     - 125
     - +0.272
     - 20
     - 21.2 to 22.6
   * - ss
     - 1.08
     - -40
     - +0.368
     - 50
     - 18.9 to 20.1
   * - ss
     - 1.08
     - 125
     - +0.066
     - 50
     - 21.3 to 22.0
   * - ss
     - 1.32
     - -40
     - +0.072
     - 5
     - 18.5 to 21.0
   * - ss
     - 1.32
     - 125
     - +0.019
     - 60
     - 21.4 to 22.3
   * - ff
     - 1.08
     - -40
     - -0.055
     - 5
     - 19.6 to 21.3
   * - ff
     - 1.08
     - 125
     - +0.389
     - 20
     - 20.0 to 22.6
   * - ff
     - 1.32
     - -40
     - +0.002
     - 20
     - 19.1 to 21.7
   * - ff
     - 1.32
     - 125
     - +0.322
     - 20
     - 19.6 to 22.9
   * - sf
     - 1.08
     - -40
     - -0.307
     - 60
     - 19.1 to 20.6
   * - sf
     - 1.08
     - 125
     - +0.067
     - 60
     - 21.7 to 22.2
   * - sf
     - 1.32
     - -40
     - +0.171
     - 60
     - 18.7 to 21.3
   * - sf
     - 1.32
     - 125
     - +0.017
     - 5
     - 21.5 to 22.6
   * - fs
     - 1.08
     - -40
     - +0.003
     - 5
     - 19.4 to 20.9
   * - fs
     - 1.08
     - 125
     - +0.040
     - 20
     - 20.9 to 22.5
   * - fs
     - 1.32
     - -40
     - +0.011
     - 5
     - 18.9 to 21.5
   * - fs
     - 1.32
     - 125
     - -0.336
     - 5
     - 20.5 to 22.7
