ondquad datasheet
=================

ondquad converts a 2.4 GHz RF input straight to I and Q baseband from a 600 MHz LO. Its four 1.2 GHz LO phases come from a squaring-difference doubler and a 45 degree combiner, two driver ranks and a limiter rank fix their swing, and two even-harmonic mixers square them in their tail currents. Unless a figure says otherwise, it comes from the schematic with junction areas and estimated wire loads. The lo core is drawn, but its extracted netlist does not yet keep the LO (see Layout).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - LO
     - 600 MHz, 0 dBm available from 2 x 50 ohm
   * - RF
     - 2.4 GHz band from 2 x 50 ohm
   * - Reference current
     - 50 uA into iref, from a source that stays on in power-down
   * - Baseband load
     - 1 pF in parallel with 10 kohm on each output pin

Baseband output
---------------

.. image:: img/baseband_typical.png

The differential I and Q outputs for an RF tone at 4 f_LO + 40 MHz and -30 dBm, at the typical corner and code 8 (mixdown bench, schematic). Q leads I by 90 degrees for a tone above 4 f_LO. The ripple on the traces is the residue at 2.4 GHz and above, which the 1 pF load does not fully remove.

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Conversion gain
     - -17.06 dB
     - -14.21 dB
     - -20.73 dB
     - mixdown, schematic
   * - Phase error at code 8, before trim
     - 0.01 deg
     - 0.25 deg
     - 0.00 deg
     - mixdown, schematic
   * - Gain imbalance at code 8, before trim
     - 0.02 dB
     - 0.07 dB
     - 0.05 dB
     - mixdown, schematic
   * - Phase error before trim, sigma and worst of 10 mismatch samples
     - 1.12 and 1.76 deg
     - 0.83 and 1.29 deg
     - 1.02 and 1.68 deg
     - make mismatch, schematic
   * - Gain imbalance before trim, sigma and worst of 10 mismatch samples
     - 0.14 and 0.28 dB
     - 0.15 and 0.36 dB
     - 0.13 and 0.23 dB
     - make mismatch, schematic
   * - LO leakage at the RF port, worst of 10 mismatch samples
     - -88.5 dBm
     - -86.0 dBm
     - -93.6 dBm
     - make mismatch, schematic
   * - Wake-up to within 1 degree of the final phase
     - 130 ns
     - 140 ns
     - 105 ns
     - wakeup, schematic
   * - Supply current, LO on
     - 8.41 mA
     -
     -
     - supply, schematic
   * - Power-down current
     -
     -
     - 0.98 uA
     - powerdown, schematic

Phase and gain after trim are not characterised yet: the model and the production trim search that give them are not built.

Corners
-------

.. image:: img/corners.png

Conversion gain and sideband rejection at code 8 over the three corners of the CI run (mixdown bench, schematic). The red lines are the specification's limits. Over the wider crossings of process, supply and temperature, conversion gain spans -13.6 to -22.5 dB (make crossings, schematic). The limiter holds the LO amplitude at the mixer tails, but a square-law tail turns it into a 2.4 GHz current that falls with mobility, so the hot corners convert less.

Trim codes
----------

.. list-table::
   :header-rows: 1

   * - Code
     - Pins
     - Reset value
     - Step at typical
     - Range around code 8 at typical
   * - Phase
     - ph[3:0]
     - 8
     - 0.76 degree of RF phase
     - -6.2 to +5.2 degrees
   * - Gain
     - gn[3:0]
     - 8
     - 0.122 dB on the Q channel
     - -1.07 to +0.76 dB

Both codes are captured on the rising edge of load and set to 8 while rst_n is low. A phase step moves a unit of width from the C pair of the P45 combiner cell to its S pair. A gain step steers the drain current of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant. Gain code 15 still moves the phase by 0.76 degree, so a trim search runs phase, gain and phase again. Steps and ranges are from the steps bench at typical (make steps, schematic).

Layout
------

.. image:: img/lo_core_layout.png

The lo core (doubler, combiner, driver and limiter) is 586 by 372 um, drawn by layout/lo_core.tcl from the kit's device generators, with cross-quad inputs, the four combiner cells in a 2 x 2 common-centroid group and interdigitated loads. It passes the kit's DRC and matches its schematic in LVS. Its extracted netlist carries 50 to 150 fF of wiring on the squarer and combiner nets, against 5 to 15 fF in the design, and at typical the core's outputs fall to about 27 mV (core bench, extracted), so the figures above stay on the schematic until the core is redrawn with short signal nets.

The plots are generated through ``make datasheet`` and ``make layout-image``.
