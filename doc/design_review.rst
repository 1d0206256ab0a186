Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names the failing case, its severity, the fix taken and the test or run that covers it. Findings R1 to R3 came from a second review of the plan and were checked against the built circuit where a simulation could show them. The lo driver rank between the combiner and the mixers was added after both reviews (see the design notes) and has not been reviewed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A sum cell gives sqrt(2) times the gain of a stage with one pair driven, so C and S, and P0 and P45, differ by 3 to 7 dB and sideband rejection at code 8 falls to 8 to 14 dB.
     - high
     - Every gain stage is a sum cell with both pairs driven through a capacitive divider of 1/sqrt(2), gate capacitance included. The sum stages use the same divider structure, so both paths share one high-pass corner.
     - mixdown prints gain_error_db at every corner; function_typical and function.
   * - DR2
     - S = 2cs lags C, so Q leads I for a tone above 4 f_LO. Measuring (phi_I - phi_Q) - 90 reads -180 plus the error.
     - high
     - The phase error is (phi_Q - phi_I) - 90, wrapped to +-180 degrees.
     - tcltest cases for Q leading by 91 degrees (+1) and for the image tone; function rows.
   * - DR3
     - Conversion gain set by compounded small-signal gains collapses about 20 dB at the fast, hot corner.
     - high
     - The doubler stays in its square-law range and the mixer tail overdrive comes from the reference current through an rppd replica. The first cut does not reach soft limiting in the combiner, and the spread is 23.7 dB (-13.8 dB at slow, -37.5 dB at fast). The constant-gm reference that the plan names as the fallback is not built.
     - conversion_gain at every corner, pending at fast; the slow and fast mixdown records.
   * - DR4
     - Gain segments switched at their gates change the load on P45 and P135 and move the I/Q phase by 0.2 to 0.5 degree a step.
     - high
     - Gain segments always conduct and square the LO. The code steers each segment's drain to the quad or to vdd. The combiner's phase segments are steered the same way.
     - trim_confirm at the picked codes (not yet built).
   * - DR5
     - Mixer loads sized at the bias point drop 0.49 V at ss, -20 C, 1.08 V with the LO on and code 15, and the quad enters triode.
     - medium
     - Loads and load switches are sized at that corner with the LO on, code 15 and the 10 kohm loads.
     - mixdown at the slow corner; the margins record at the slow corner gives quad VDS - Vdsat of 0.48 V (code 0) and 0.44 V (code 15), and tail margins of 0.079 V and 0.057 V at the lo peaks.
   * - DR6
     - With pd high the tail gates sink the 50 uA reference, 25 times the power-down limit if it is fed from vdd.
     - medium
     - The reference comes from its own source, an nMOS clamp holds the iref pin at vss, the pMOS mirror line is pulled to vdd, the replica lines are grounded and the load switches open. Every cell tail also sits on a footer switch that pd opens, because the long tails leak at the fast corner.
     - powerdown_current, and the planted fault powerdown_clamp, which leaves the clamp drive pdi without its pull-up (503 uA at the fast corner). The loss of any single clamp device leaves the figure between 0.21 and 0.98 uA, because the footers also cut every mirror, so no such fault can fail the row.
   * - DR7
     - Rows at the plan's run lengths need 95 to 205 minutes of CI on two cores.
     - high
     - Whole-macro benches at 4 f_LO + 40 MHz with a 25 ns common period, 75 ns simulated for mixdown.
     - The README records each CI run's wall time and CPU time.
   * - DR8
     - The trimmed-phase budget sums to 1.05 degree when model agreement passes at 0.5.
     - medium
     - A project goal of 0.35 degree on the model agreement figure.
     - not yet covered: the goal lands with trim_confirm.
   * - DR9
     - Adding S weight to P45 changes abs(P45) by 1.05% a step and eats the gain trim range.
     - medium
     - A phase step moves weight from the P45 cell's C pair to its S pair, so abs(P45) holds to second order.
     - gain_imbalance_model over mismatch (not yet built).
   * - R1
     - Each corner gets its own ideal code in the trim benches, so a code set once at 1.20 V and 27 C is never judged at -20 C and 1.08 V, where a systematic error of changing sign can add 1 degree.
     - high
     - The trim search runs at 1.20 V and 27 C for each process corner and mismatch sample, and the codes found there are held while phase and gain are judged at the corner's own supply and temperature. A drift allocation enters the trimmed-phase budget.
     - not yet covered: a rule of model_trim and trim_confirm, listed as pending.
   * - R2
     - In the gain cells x^2 + y^2 is not constant, so at 1.4 Vov a 3.5% third harmonic reaches the mixer tails and shifts I by about 1.6 degrees.
     - medium
     - In the first cut the combiner inputs are about 40 mV and the driver inputs about 90 mV, far below 1.4 Vov. A whole-macro mixdown run at the typical corner shows 0.08 to 0.13% third harmonic at the four lo inputs of the mixers, and 0.03 degree between the 2.4 GHz tail phase taken from the full waveforms and the one taken from the 1.2 GHz phasors alone. The case returns if the combiner or the drivers are driven into soft limiting.
     - the harmonic check on the mixdown run above (a record, outside CI).
   * - R3
     - Signed phase and gain errors pass rows that have only an upper limit, and a worst case picked by signed value is wrong.
     - high
     - Every reported phase error, gain error and model difference is a magnitude, the phase wrapped to +-180 degrees first. Worst cases are picked by magnitude. Signed values are kept for the trim search under their own names.
     - tcltest cases for the wrap, the magnitude and the worst of +0.5 and -4 in both orders.
