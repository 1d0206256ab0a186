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

The model (model/ondquad_model.sv, real-number SystemVerilog for Icarus) follows the macro from its LO phasors at the mixer tail gates. Its parameters come from one 87 ns transient of the whole macro at the corner and sample (benches/characterise.sp), which holds five code pairs for 10 ns each: (4, 1), (4, 9), (4, 4), (12, 14) and (12, 6) as (phase, gain). With p and g the phase and gain codes and g_b bit b of g,

.. code-block:: text

   P_k(p, g) = P_k(0, 0) exp(a_k p + c_k g)     c_0 = c_90 = 0,  c_45 = c_135
   T_k       = P_k^2 / 2                        2.4 GHz part of the squared tail drive
   D_I       = T_0 - T_90,   D_Q = T_45 - T_135
   H_Q(g)    = h_0 + h_1 g_0 + h_2 g_1 + h_3 (4 g_2 + 8 g_3) + h_4 g^2
   B_I       = H_I R conj(D_I),   B_Q = H_Q(g) R conj(D_Q)
   phase error = arg B_Q - arg B_I - 90 degrees,   gain error = 20 log |B_Q| / |B_I|

where R is the RF phasor at the pins and H_I and H_Q are each mixer's conversion, measured as B / (R conj(D)). The complex a_k and c_k are fitted by least squares in the logarithm of the phasors, and the five h terms are solved from the five gain codes. H_I is the mean over the windows.

The phase code sets the ratio of the DC currents in the two P45 tail lines, so P45 turns by a nearly fixed angle a code (0.55 degree at 1.2 GHz at typical). Adding each bit's phasor change to code 0 would overstate the amplitude of P45 at codes that combine bits by up to 0.07 dB, so angles and log amplitudes are superposed instead. The angle a code grows by 0.013 degree from code 0 to code 15, which a law through phase codes 4 and 12 leaves within 0.02 degree. The gain code loads P45 and P135 alike (0.012 degree a code at typical), which c_45 carries.

The gain trim does not add its bits. At typical and 40 MHz on the schematic, each bit alone moves the I/Q phase by +0.12, +0.05, -0.16 and -0.31 degree from gain code 0, while bits 2 and 3 together move it by +0.01 degree. The law of H_Q therefore takes a term for each of bits 0 and 1, one per unit of bits 2 and 3, and the square of the code. Solved from the five characterised gain codes, it leaves 0.16 degree and 0.02 dB at most against the 16 gain codes at phase code 8 (the transistor check's bench at each code).

The I/Q balance also depends on the baseband frequency at gain codes away from 8, because the baseband response of the Q mixer changes with its gain code while that of the I mixer stays at code 8. From 5 to 40 MHz the phase error moves by -0.17 degree at gain code 0 and +0.14 degree at gain code 15, and from 40 to 100 MHz by up to 0.3 degree more. The characterisation therefore applies its RF tone 40 MHz above 4 f_LO, as the transistor check does, and fits the baseband over windows of 0.4 period together with the products of the RF tone with the 2.4 GHz tail current and its harmonics (tcl/sinefit.tcl, tones). The model gives the I/Q figures at 40 MHz for any tone it is run with, so a trim searched on the model nulls the error at 40 MHz, while a tester trimming at 5 MHz would settle up to about 0.2 degree away at the extreme gain codes.

The phase-trim dac settles with a time constant of about 1.4 ns, so the one phase step of the characterisation is given 7.5 ns and each gain step 2.5 ns. The first window starts at 20.4 ns, while the mixers are still settling from the start of the run, and reads about 0.1 degree high on a 40 MHz fit. A characterisation takes about 60 s of wall time on one thread at typical.

The model check (make model-check) compares the model characterised at typical without mismatch with the whole macro at six code pairs that the characterisation does not hold, against 0.2 degree and 0.05 dB:

.. list-table::
   :header-rows: 1

   * - Codes (phase, gain)
     - Phase error, model
     - Phase error, transistors
     - Gain error, model
     - Gain error, transistors
   * - (3, 12)
     - -2.714 deg
     - -2.643 deg
     - 0.570 dB
     - 0.549 dB
   * - (12, 3)
     - 3.216 deg
     - 3.075 deg
     - -0.899 dB
     - -0.883 dB
   * - (5, 5)
     - -1.446 deg
     - -1.391 deg
     - -0.538 dB
     - -0.547 dB
   * - (14, 14)
     - 4.409 deg
     - 4.407 deg
     - 0.860 dB
     - 0.850 dB
   * - (0, 15)
     - -3.929 deg
     - -3.966 deg
     - 0.923 dB
     - 0.920 dB
   * - (15, 0)
     - 4.838 deg
     - 4.714 deg
     - -1.399 dB
     - -1.414 dB

Over the 16 gain codes at phase code 8 the model departs from the transistors by 0.17 degree and 0.021 dB at most, and by 0.08 degree at code (8, 8). The same bench at the slow corner departs by 0.34 degree at (15, 0) and 0.27 degree at (5, 5), and at the fast corner by 0.20 degree at (15, 0), so the model misses 0.2 degree there, with 0.043 dB or less of gain.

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

Both codes are captured on the rising edge of load and set to 8 while rst_n is low. A phase step moves DC current from the C tail line of the P45 combiner cell to its S tail line through a binary current dac, with the sum of the two held, so no switch sits on a 1.2 GHz node. A gain step steers the drain current of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant. Gain code 15 still moves the phase by 0.75 degree, so the trim search runs phase, gain and phase again. Steps and ranges are from the steps bench at typical (make steps, schematic).

Layout
------

.. image:: img/lo_core_layout.png

The lo core (doubler, combiner, driver and limiter) is 658 by 353 um, drawn by layout/lo_core.tcl from the kit's device generators, with cross-quad inputs, the four combiner cells in a 2 x 2 common-centroid group and interdigitated loads. Each combiner cell drives its own lane of driver and limiter cells, the left cells' lanes to the left and the right cells' to the right, and the doubler sits below the coupling caps. It passes the kit's DRC and matches its schematic in LVS. Its extracted netlist carries 27 to 114 fF of wiring on the squarer and combiner nets, against 5 to 15 fF in the design. At typical the core's outputs reach 197 mV against about 330 mV on the schematic, with 1.34 degrees of phase error (core bench, extracted). The whole macro on the extracted core converts at -22.2, -15.7 and -37.0 dB at typical, slow and fast (make extracted), so the figures above stay on the schematic.

The plots are generated through ``make datasheet`` and ``make layout-image``.
