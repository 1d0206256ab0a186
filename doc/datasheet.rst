ondquad datasheet
=================

ondquad converts a 2.4 GHz RF input straight to I and Q baseband from a 600 MHz LO. Its four 1.2 GHz LO phases come from a squaring-difference doubler and a 45 degree combiner, a lane of three driver ranks and a limiter fixes the swing of each, and two even-harmonic mixers square them in their tail currents. Every transistor figure below comes from the whole macro with the drawn lo core (doubler, combiner and lanes) simulated from its extracted netlist (capacitance only), and the other blocks from their schematics with junction areas and estimated wire loads. Each figure names its run: a bench of the last ``signoff run signoff/ondquad.toml``, or a make target of the records that CI does not run.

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
     - 50 uA into iref, from a source that stays on in power-down. In power-down the pin is held near vss, and the 50 uA flows to vss.
   * - Baseband load
     - 1 pF in parallel with 10 kohm on each output pin

Baseband output
---------------

.. image:: img/baseband_typical.png

The differential I and Q outputs for an RF tone at 4 f_LO + 40 MHz and -30 dBm, at the typical corner and code 8 (mixdown bench, extracted lo core, ``make datasheet``). Q leads I by 90 degrees for a tone above 4 f_LO. The ripple on the traces is the residue at 2.4 GHz and above, which the 1 pF load does not fully remove.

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
     - -17.38 dB
     - -14.92 dB
     - -20.28 dB
     - mixdown
   * - Sideband rejection at code 8
     - 48.3 dB
     - 54.0 dB
     - 46.4 dB
     - mixdown
   * - Phase error at code 8, before trim
     - -0.38 deg
     - -0.22 deg
     - -0.45 deg
     - mixdown
   * - Gain imbalance at code 8, before trim
     - -0.03 dB
     - -0.01 dB
     - -0.05 dB
     - mixdown
   * - Phase error before trim, sigma and worst of 10 mismatch samples
     - 0.66 and 1.27 deg
     - 0.80 and 1.33 deg
     - 0.54 and 1.10 deg
     - make mismatch
   * - Gain imbalance before trim, sigma and worst of 10 mismatch samples
     - 0.18 and 0.38 dB
     - 0.19 and 0.36 dB
     - 0.18 and 0.41 dB
     - make mismatch
   * - LO leakage at the RF port, worst of 10 mismatch samples
     - -90.9 dBm
     - -89.2 dBm
     - -94.4 dBm
     - make mismatch
   * - Wake-up to within 1 degree of the final phase
     - 95 ns
     - 110 ns
     - 85 ns
     - wakeup
   * - Supply current, LO on
     - 8.40 mA
     -
     -
     - supply
   * - Power-down current (vdd)
     -
     -
     - 1.35 uA
     - powerdown

The signed phase error is (phi_Q - phi_I) - 90 degrees and the signed gain imbalance 20 log(A_Q/A_I); the signoff rows take their magnitudes. The slow and fast corners are ss, 1.08 V, -20 C with wcs passives and ff, 1.32 V, 85 C with bcs passives.

Trim
----

.. image:: img/trim_samples.png

Phase error before trim (code 8) and after the production trim for each of 10 mismatch samples at each corner (model_trim of the last signoff run with 10 ps steps, before the decks moved to 20 ps). The codes are searched on the model characterised at 1.20 V and 27 C for the sample's process and mismatch, and held while the model characterised at the corner's own supply and temperature judges them, as a tester would trim at room temperature and leave the codes. The red line is the specification's 1 degree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Phase error before trim, worst of 10 samples
     - 1.12 deg
     - 1.35 deg
     - 0.95 deg
     - model_trim, model
   * - Phase error after trim, worst of 10 samples
     - 0.34 deg
     - 0.48 deg
     - 0.44 deg
     - model_trim, model
   * - Gain imbalance after trim, worst of 10 samples
     - 0.12 dB
     - 0.12 dB
     - 0.12 dB
     - model_trim, model
   * - Phase error at the code picked from the model, no mismatch
     - 0.38 deg at (8, 8)
     - 0.21 deg at (8, 8)
     - 0.14 deg at (9, 8)
     - trim_confirm, transistors
   * - Untrimmed phase error, model against transistors, no mismatch
     - 0.097 deg
     - 0.088 deg
     - 0.132 deg
     - trim_confirm

Each corner's nominal model comes from the extracted core. A mismatch sample's model is the nominal one moved by what the sample moves on the schematic core: ratios for the base phasors and the I conversion, differences for the code terms and the Q conversion terms (phasors::shift). Running the 50 sample characterisations on the extracted core would take CI past its 150 CPU-minute budget (README).

The procedure (tcl/trim.tcl) applies an RF tone 5 MHz above 4 f_LO, fits the differential I and Q outputs over one 200 ns common period of tone and LO, and searches the phase code at gain code 8, then the gain code, then the phase code again, because the gain code moves the phase. It estimates each slope from its own measurements, so the sign and size of a step are not assumed, measures no code pair twice and stops after at most 12 measurements. A trim that ends on a range end with more than half a step left is reported as out of range. One command prefix performs a measurement, so the same search runs on the model, on ngspice and on a tester. Run on the whole macro at typical without mismatch (make trim-transistors), it made five measurements and ended at (9, 8) with 0.289 degree and 0.013 dB, where the model's search stays at (8, 8): the transistors read -0.376 degree at (8, 8), within 0.05 degree of half a step, and the model -0.287 degree.

.. image:: img/trim_codes.png

Phase and gain error of the model against each code with the other code at 8 (model characterised on the extracted core at typical without mismatch, ``make datasheet``).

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

The phase code sets the ratio of the DC currents in the two P45 tail lines, so P45 turns by a nearly fixed angle a code, and the I/Q phase by 0.664 degree a code at typical (make steps). Adding each bit's phasor change to code 0 would overstate the amplitude of P45 at codes that combine bits by up to 0.07 dB, so angles and log amplitudes are superposed instead. On the first schematic of the current cell the angle a code grew by 0.013 degree from code 0 to code 15, which a law through phase codes 4 and 12 leaves within 0.02 degree; on the extracted core the steps record reads 0.662 degree a code below code 8 and 0.666 above. The gain code loads P45 and P135 alike, which c_45 carries.

The gain trim does not add its bits. At typical and 40 MHz on the schematic, each bit alone moves the I/Q phase by +0.12, +0.05, -0.16 and -0.31 degree from gain code 0, while bits 2 and 3 together move it by +0.01 degree. The law of H_Q therefore takes a term for each of bits 0 and 1, one per unit of bits 2 and 3, and the square of the code. Solved from the five characterised gain codes, it leaves 0.16 degree and 0.02 dB at most against the 16 gain codes at phase code 8 (the transistor check's bench at each code).

The I/Q balance also depends on the baseband frequency at gain codes away from 8, because the baseband response of the Q mixer changes with its gain code while that of the I mixer stays at code 8. From 5 to 40 MHz the phase error moves by -0.17 degree at gain code 0 and +0.14 degree at gain code 15, and from 40 to 100 MHz by up to 0.3 degree more. The characterisation therefore applies its RF tone 40 MHz above 4 f_LO, as the transistor check does, and fits the baseband over windows of 0.4 period together with the products of the RF tone with every harmonic of f_LO up to the 12th, on both sides of the RF tone and below 6 GHz (phasors::products, fitted by tcl/sinefit.tcl). Besides the 2.4 GHz tail current and its harmonics, the 600 MHz that leaks past the doubler puts odd harmonics of f_LO in the tail currents: on the extracted core the RF tone times 3 f_LO and 5 f_LO gives 94 and 70 uV at 640 and 560 MHz against 3.7 mV of baseband, which turned a 10 ns fit of the even products alone by up to 0.8 degree (design notes). The model gives the I/Q figures at 40 MHz for any tone it is run with, so a trim searched on the model nulls the error at 40 MHz, while a tester trimming at 5 MHz would settle up to about 0.2 degree away at the extreme gain codes.

The phase-trim dac settles with a time constant of about 1.4 ns, so the one phase step of the characterisation is given 7.5 ns and each gain step 2.5 ns. The first window starts at 20.4 ns, while the mixers are still settling from the start of the run, and reads about 0.1 degree high on a 40 MHz fit. A characterisation took 87 s of wall time on one thread at typical on the schematic core and 111 s on the extracted core in a signoff run on the earlier machine with 10 ps steps, with other runs loading the machine. The whole-macro decks now step at 20 ps with trtol 7 (design notes: CI past its time on two cores).

The model check (make model-check) compares the model characterised on the extracted core at typical without mismatch with the whole macro at six code pairs that the characterisation does not hold, against 0.2 degree and 0.05 dB:

.. list-table::
   :header-rows: 1

   * - Codes (phase, gain)
     - Phase error, model
     - Phase error, transistors
     - Gain error, model
     - Gain error, transistors
   * - (3, 12)
     - -3.499 deg
     - -3.422 deg
     - 0.526 dB
     - 0.507 dB
   * - (12, 3)
     - 2.899 deg
     - 2.822 deg
     - -0.913 dB
     - -0.892 dB
   * - (5, 5)
     - -2.089 deg
     - -2.008 deg
     - -0.583 dB
     - -0.588 dB
   * - (14, 14)
     - 4.150 deg
     - 4.159 deg
     - 0.876 dB
     - 0.866 dB
   * - (0, 15)
     - -4.991 deg
     - -4.926 deg
     - 0.870 dB
     - 0.864 dB
   * - (15, 0)
     - 4.797 deg
     - 4.642 deg
     - -1.400 dB
     - -1.415 dB

The largest differences are 0.155 degree at (15, 0) and 0.022 dB at (12, 3). The trim_confirm runs of the last signoff run (20 ps steps) give the model against the transistors at code 8 at each corner: 0.122, 0.077 and 0.132 degree at typical, slow and fast, against 0.097, 0.088 and 0.132 degree with 10 ps steps.

Corners
-------

.. image:: img/corners.png

Conversion gain and sideband rejection at code 8 over the three corners of the last signoff run with 10 ps steps (mixdown bench). The red lines are the specification's limits. Over the wider crossings of process, supply and temperature, conversion gain spans -13.61 to -22.37 dB, and the untrimmed phase error at code 8 moves from its 1.20 V, 27 C value by up to 0.32 degree at ss and 0.22 degree at tt (make crossings; README). The limiter holds the LO amplitude at the mixer tails, but a square-law tail turns it into a 2.4 GHz current that falls with mobility, so the hot corners convert less.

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
     - 0.664 degree of RF phase
     - -5.3 to +4.7 degrees
   * - Gain
     - gn[3:0]
     - 8
     - 0.161 dB on the Q channel
     - -1.42 to +1.00 dB

Both codes are captured on the rising edge of load and set to 8 while rst_n is low. A phase step moves DC current from the C tail line of the P45 combiner cell to its S tail line through a binary current dac, one unit of 140 of the P45 tail current a code, with the sum of the two held, so no switch sits on a 1.2 GHz node. A gain step steers the drain current of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant. Gain code 15 still moves the phase by 0.73 degree, so the trim search runs phase, gain and phase again. Steps and ranges are from the steps bench at typical (make steps). The ranges hold the systematic error plus 4 sigma of the mismatch record at every corner (README).

Layout
------

.. image:: img/lo_core_layout.png

The lo core (doubler, the C and S couplings, the four combiner cells and the four lanes) is 254.8 by 166.4 um (42404 um2), drawn by layout/lo_core.tcl from the kit's device generators: cells placed by coordinates, the doubler's input pairs as cross-quads, each combiner cell's six input devices interleaved in three rows about one centroid with dummies at the row ends, the four combiner cells in a 2 x 2 group mirrored about its centre, interdigitated rppd loads, and one lane drawn once and placed four times beside its cell. It passes the kit's DRC and matches its schematic in LVS, and the planted fault (two phase routes swapped in the script) fails LVS (signoff run of signoff/lo_core.toml). On its extracted netlist the core row reads 0.26, 0.05 and 0.38 degree at typical, slow and fast against 0.5 with 10 ps steps, and 0.40 degree at fast with 20 ps steps (core bench). The wiring of its 1.2 GHz nodes exceeds the budgets of the plan on the shared combiner nodes (42 to 53 fF against 15) and on the squarer, combiner, limiter-gate and lane-output nodes (11 to 17 fF against 10); the four phases agree within 0.28 fF on every node but the lanes' first-rank gates (0.57 fF against 0.5; make wiring). Every stage is sized for the drawn load.

The plots are generated through ``make datasheet`` and ``make layout-image``.
