ondquad datasheet
=================

ondquad converts a 2.4 GHz RF input straight to I and Q baseband from a 600 MHz LO. Its four 1.2 GHz LO phases come from a squaring-difference doubler and a 45 degree combiner, two driver ranks and a limiter rank fix their swing, and two even-harmonic mixers square them in their tail currents. Unless a figure says otherwise, it comes from the schematic with junction areas and estimated wire loads. The lo core is drawn, but its extracted netlist keeps only about a third of the LO (see Layout).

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
     - -16.97 dB
     - -13.82 dB
     - -21.15 dB
     - mixdown, schematic
   * - Phase error at code 8, before trim
     - 0.43 deg
     - 1.67 deg
     - 0.32 deg
     - mixdown, schematic
   * - Gain imbalance at code 8, before trim
     - 0.01 dB
     - 0.07 dB
     - 0.07 dB
     - mixdown, schematic
   * - Phase error before trim, sigma and worst of 10 mismatch samples
     - 0.76 and 1.34 deg
     - 1.29 and 4.28 deg
     - 0.72 and 1.12 deg
     - make mismatch, schematic
   * - Gain imbalance before trim, sigma and worst of 10 mismatch samples
     - 0.14 and 0.23 dB
     - 0.14 and 0.25 dB
     - 0.15 and 0.30 dB
     - make mismatch, schematic
   * - LO leakage at the RF port, worst of 10 mismatch samples
     - -92.9 dBm
     - -90.3 dBm
     - -98.2 dBm
     - make mismatch, schematic
   * - Wake-up to within 1 degree of the final phase
     - 140 ns
     - 180 ns
     - 100 ns
     - wakeup, schematic
   * - Supply current, LO on
     - 8.41 mA
     -
     -
     - supply, schematic
   * - Power-down current
     -
     -
     - 0.97 uA
     - powerdown, schematic

Phase and gain after trim are not characterised yet: the model and the production trim search that give them are not built.

Corners
-------

.. image:: img/corners.png

Conversion gain and sideband rejection at code 8 over the three corners of the CI run (mixdown bench, schematic). The red lines are the specification's limits. Over the wider crossings of process, supply and temperature, conversion gain spans -13.5 to -23.8 dB (make crossings, schematic). The limiter holds the LO amplitude at the mixer tails, but a square-law tail turns it into a 2.4 GHz current that falls with mobility, so the hot corners convert less.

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
     - 0.525 degree of RF phase
     - -4.4 to +3.5 degrees
   * - Gain
     - gn[3:0]
     - 8
     - 0.122 dB on the Q channel
     - -1.05 to +0.77 dB

Both codes are captured on the rising edge of load and set to 8 while rst_n is low. A phase step moves a unit of width from the C pair of the P45 combiner cell to its S pair. A gain step steers the drain current of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant. Gain code 15 still moves the phase by 0.75 degree, so a trim search runs phase, gain and phase again. Steps and ranges are from the steps bench at typical (make steps, schematic).

Layout
------

.. image:: img/lo_core_layout.png

The lo core (doubler, combiner, driver and limiter) is 658 by 353 um, drawn by layout/lo_core.tcl from the kit's device generators, with cross-quad inputs, the four combiner cells in a 2 x 2 common-centroid group and interdigitated loads. Each combiner cell drives its own lane of driver and limiter cells, the left cells' lanes to the left and the right cells' to the right, and the doubler sits below the coupling caps. It passes the kit's DRC and matches its schematic in LVS. Its extracted netlist carries 27 to 114 fF of wiring on the squarer and combiner nets, against 5 to 15 fF in the design. At typical the core's outputs reach 201 mV against 332 mV on the schematic without wire loads, with 1.85 degrees of phase error (core bench, extracted). The whole macro on the extracted core converts at -21.8, -17.1 and -36.6 dB at typical, slow and fast (make extracted), so the figures above stay on the schematic.

The plots are generated through ``make datasheet`` and ``make layout-image``.
