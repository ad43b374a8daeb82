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
resets it each time it reaches VTH.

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
     - folded two-stage Miller OTA with an NMOS input pair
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
     - Gray counter, synchronisers, windows, code and flag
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
