ondquad datasheet
=================

ondquad converts a 2.4 GHz RF input straight to I and Q baseband from a 600 MHz LO. Its four 1.2 GHz LO phases come from a squaring-difference doubler and a 45 degree combiner, two driver ranks and a limiter rank fix their swing, and two even-harmonic mixers square them in their tail currents. Unless a figure says otherwise, it comes from the schematic with junction areas and estimated wire loads. The lo core is drawn, but its extracted netlist keeps only about 60% of the LO at typical and too little at the fast corner (see Layout).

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
     - -17.72 dB
     - -14.45 dB
     - -21.84 dB
     - mixdown, schematic
   * - Phase error at code 8, before trim
     - 0.04 deg
     - 0.69 deg
     - 0.33 deg
     - mixdown, schematic
   * - Gain imbalance at code 8, before trim
     - 0.01 dB
     - 0.02 dB
     - 0.04 dB
     - mixdown, schematic
   * - Phase error before trim, sigma and worst of 10 mismatch samples
     - 0.77 and 1.11 deg
     - 0.76 and 1.63 deg
     - 0.72 and 1.58 deg
     - make mismatch, schematic
   * - Gain imbalance before trim, sigma and worst of 10 mismatch samples
     - 0.14 and 0.20 dB
     - 0.15 and 0.25 dB
     - 0.15 and 0.27 dB
     - make mismatch, schematic
   * - LO leakage at the RF port, worst of 10 mismatch samples
     - -93.7 dBm
     - -90.7 dBm
     - -99.0 dBm
     - make mismatch, schematic
   * - Wake-up to within 1 degree of the final phase
     - 140 ns
     - 160 ns
     - 105 ns
     - wakeup, schematic
   * - Supply current, LO on
     - 8.08 mA
     -
     -
     - supply, schematic
   * - Power-down current
     -
     -
     - 0.98 uA
     - powerdown, schematic

Trim
----

.. image:: img/trim_samples.png

Phase error before trim (code 8) and after the production trim for each of 10 mismatch samples at each corner (model_trim, model characterised on the schematic, from the signoff run of the CI). The codes are searched on the model characterised at 1.20 V and 27 C for the sample's process and mismatch, and held while the model characterised at the corner's own supply and temperature judges them, as a tester would trim at room temperature and leave the codes. The red line is the specification's 1 degree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Phase error before trim, worst of 10 samples
     - 1.09 deg
     - 1.67 deg
     - 1.56 deg
     - model_trim, model
   * - Phase error after trim, worst of 10 samples
     - 0.25 deg
     - 0.60 deg
     - 0.87 deg
     - model_trim, model
   * - Gain imbalance after trim, worst of 10 samples
     - 0.07 dB
     - 0.14 dB
     - 0.15 dB
     - model_trim, model
   * - Phase error at the code picked from the model, no mismatch
     - 0.02 deg
     - 0.15 deg
     - 0.26 deg
     - trim_confirm, schematic
   * - Untrimmed phase error, model against transistors, no mismatch
     - 0.017 deg
     - 0.007 deg
     - 0.002 deg
     - trim_confirm, schematic

The procedure (tcl/trim.tcl) applies an RF tone 5 MHz above 4 f_LO, fits the differential I and Q outputs over one 200 ns common period of tone and LO, and searches the phase code at gain code 8, then the gain code, then the phase code again, because the gain code moves the phase. It estimates each slope from its own measurements, so the sign and size of a step are not assumed, measures no code pair twice and stops after at most 12 measurements. A trim that ends on a range end with more than half a step left is reported as out of range. One command prefix performs a measurement, so the same search runs on the model, on ngspice and on a tester. Run on the whole macro at typical without mismatch (make trim-transistors, schematic), it made the same five measurements as on the model and picked the same codes (8, 8), where the transistors read 0.034 degree and 0.009 dB against 0.033 degree and 0.007 dB on the model.

.. image:: img/trim_codes.png

Phase and gain error of the model against each code with the other code at 8 (model characterised at typical without mismatch, ``make datasheet``).

Model
-----

The model (model/ondquad_model.sv, real-number SystemVerilog for Icarus) follows the macro from its LO phasors at the mixer tail gates. Its parameters come from one transient of the whole macro at the corner and sample (benches/characterise.sp), which loads phase and gain code 0 and then each bit of both codes alone and fits each state over 10 ns with an RF tone 100 MHz above 4 f_LO. One strobe sets a bit of both codes because the phase bits move only the Q LO phasors and the gain bits only the Q mixer's conversion. With P_k(c) the 1.2 GHz phasor of phase k at phase code c and bit b of c written c_b,

.. code-block:: text

   P_k(c)  = P_k(0) + sum_b c_b (P_k(bit b) - P_k(0))
   T_k     = P_k^2 / 2                          2.4 GHz part of the squared tail drive
   D_I     = T_0 - T_90,   D_Q = T_45 - T_135
   H_Q(g)  = H_Q(0) + sum_b g_b (H_Q(bit b) - H_Q(0))
   B_I     = H_I R conj(D_I),   B_Q = H_Q(g) R conj(D_Q)
   phase error = arg B_Q - arg B_I - 90 degrees,   gain error = 20 log |B_Q| / |B_I|

where R is the RF phasor at the pins and H_I and H_Q are each mixer's conversion, measured as B / (R conj(D)) in the characterisation. The model writes the baseband of the production tone as an ngspice ASCII raw file, which the trim procedure fits like a transistor run. It takes I and Q as having the same baseband response, so an I/Q difference in the output poles appears at 100 MHz in the characterisation and not at the tone of a measurement (the bb_wire_units fault shows this). A characterisation took 60 to 99 s on one thread in the CI run (model_trim).

The model agrees with the transistors within 0.02 degree of untrimmed phase error at code 8 at each corner (trim_confirm, whole macro at 4 f_LO + 40 MHz on the schematic), against the specification's 0.5 degree and the project's goal of 0.2 degree. Code 8 is a characterised state, so the figure checks the characterisation and the transistor bench against each other, and the picked codes check the superposition of the bits.

Corners
-------

.. image:: img/corners.png

Conversion gain and sideband rejection at code 8 over the three corners of the CI run (mixdown bench, schematic). The red lines are the specification's limits. Over the wider crossings of process, supply and temperature, conversion gain spans -13.98 to -23.68 dB (make crossings, schematic). The limiter holds the LO amplitude at the mixer tails, but a square-law tail turns it into a 2.4 GHz current that falls with mobility, so the hot corners convert less.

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
     - 0.492 degree of RF phase
     - -3.8 to +3.6 degrees
   * - Gain
     - gn[3:0]
     - 8
     - 0.120 dB on the Q channel
     - -1.04 to +0.76 dB

Both codes are captured on the rising edge of load and set to 8 while rst_n is low. A phase step moves a unit of width from the C pair of the P45 combiner cell to its S pair. A gain step steers the drain current of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant. Gain code 15 still moves the phase by 0.75 degree, so the trim search runs phase, gain and phase again. Steps and ranges are from the steps bench at typical (make steps, schematic).

Layout
------

.. image:: img/lo_core_layout.png

The lo core (doubler, combiner, driver and limiter) is 658 by 353 um, drawn by layout/lo_core.tcl from the kit's device generators, with cross-quad inputs, the four combiner cells in a 2 x 2 common-centroid group and interdigitated loads. Each combiner cell drives its own lane of driver and limiter cells, the left cells' lanes to the left and the right cells' to the right, and the doubler sits below the coupling caps. It passes the kit's DRC and matches its schematic in LVS. Its extracted netlist carries 27 to 114 fF of wiring on the squarer and combiner nets, against 5 to 15 fF in the design. At typical the core's outputs reach 197 mV against about 330 mV on the schematic, with 1.34 degrees of phase error (core bench, extracted). The whole macro on the extracted core converts at -22.2, -15.7 and -37.0 dB at typical, slow and fast (make extracted), so the figures above stay on the schematic.

The plots are generated through ``make datasheet`` and ``make layout-image``.
