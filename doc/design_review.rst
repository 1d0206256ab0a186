Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names the failing case, its severity, the fix taken and the test or run that covers it. Findings R1 to R3 came from a second review of the plan and were checked against the built circuit where a simulation could show them. DR10 to DR14 came from the review of the plan's revision after the first cut. The lo chain as built after that revision (limiting, two driver ranks, cascoded combiner cells) departs from the reviewed plan, so it was given with the requirements alone to one more reviewer, whose findings are LC1 to LC8. DR15 to DR19 came from the review of the drawn core. The lo chain built after it (one three-group combiner cell, the phase trim as a current dac, three driver ranks in each lane, vcm and vrf held at vdd in power-down) again departs from the reviewed plan, so it was given with the requirements alone to another reviewer, whose findings are LD1 to LD7. The register's XSPICE view, the 20 ps steps at trtol 7, the fit's 6 GHz limit and the new order of the shared characterisations, made to bring CI within its time, were given with the requirements alone to one more reviewer, whose findings are CT1 to CT7. Figures are from schematic runs unless the row says extracted.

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
     - The trim search runs on the model characterised at 1.20 V and 27 C for each process corner and mismatch sample, and the codes found there are held while the model characterised at the corner's own supply and temperature judges them. The first runs of that rule trimmed the slow corner to 2.43 degrees at worst, because the combiner inputs sat in triode there. With the gate common mode lowered, the worst of 10 samples reads 0.25, 0.60 and 0.87 degree at typical, slow and fast.
     - trimmed_phase_model and gain_imbalance_model (model_trim); trimmed_phase (trim_confirm).
   * - R2
     - In the gain cells x^2 + y^2 is not constant, so at 1.4 Vov a 3.5% third harmonic reaches the mixer tails and shifts I by about 1.6 degrees.
     - medium
     - In the first cut the lo stayed linear (0.08 to 0.13% third harmonic at the mixer tail gates). The limiter brought the case back by design: the tail gates now carry 10 to 12% third harmonic at typical. It cancels between I and Q while the four limiter inputs are equal in amplitude (LC5).
     - the crossing record, in which the phase error at code 8 stays within 2 degrees at every crossing.
   * - R3
     - Signed phase and gain errors pass rows that have only an upper limit, and a worst case picked by signed value is wrong.
     - high
     - Every reported phase error, gain error and model difference is a magnitude, the phase wrapped to +-180 degrees first. Worst cases are picked by magnitude. Signed values are kept for the trim search under their own names.
     - tcltest cases for the wrap, the magnitude and the worst of +0.5 and -4 in both orders.
   * - DR10
     - With identical source networks a single-input cell gives g or 2g and a sum cell 1.41 g, so the Q tails see 3 dB more lo than the I tails and I and Q convert 6 dB apart.
     - high
     - The four combiner cells share one pair of coupled nodes (C and S, 400 fF each). P0 and P90 are scw cells whose x pair (16.2 um) takes the signal and whose y pair (7.8 um) sits on vcm, with the total width, tail and load of the sum cells. The widths were set by simulation rather than by the 1.41 to 0.59 ratio, because the segments and the fixed unit count in each pair.
     - mixdown at typical, gain error 0.02 dB at code 8; the core row of signoff/lo_core.toml, amplitude spread of the four core outputs.
   * - DR11
     - A gain control that moves the driver's output level reaches the ac-coupled tail gates and fights an amplitude loop.
     - high
     - Not applicable: the lo amplitude is held by limiting, with no loop. The regulation trial (C1) kept the driver's load current constant with a signal pair and a dummy pair and was stable (4.9% overshoot at typical), but it was not adopted.
     - C1 trial runs.
   * - DR12
     - The sensed rise of the tail current is a small difference of two large currents, so sense-pair mismatch moves the held tail current by decibels.
     - high
     - Not applicable to the limiting chain, which senses nothing. In the regulation trial the sense pair and its twin (4.8 um2 a group) gave 32% sigma of the held rise, so the loop would rail at 3 sigma.
     - C1 trial estimate; the mismatch record for conversion gain and gain error of the built chain.
   * - DR13
     - A loop that holds K V^2 moves V as K^-1/2, so the lo allocation fails over temperature and the conversion-gain budget does not close.
     - medium
     - The chain holds V instead, so the 2.4 GHz tail current follows K. Over the crossings it spans 34.5 to 95.2 uA (8.8 dB against the 1.5 dB budget) and conversion gain spans -13.6 to -22.5 dB against -17.1 dB at typical, 5.4 dB below at ff, 1.08 V, 85 C against the 4 dB budget. Both budgets are unmet. The locked -24 dB row holds at every corner and crossing.
     - conversion_gain at every corner; the crossing record with the tails bench.
   * - DR14
     - The phase-after-trim budget had no margin, and the first cut drifted 1.4 degrees at tt between 1.20 V, 27 C and 1.32 V, 85 C.
     - medium
     - Drift allocated 0.2 degree, and model_delta_deg has a project goal of 0.2 degree. The sum cells' supply-dependent lag was removed and the combiner inputs were taken out of triode by a lower gate common mode (design notes). The crossing record still shows drifts against 1.20 V, 27 C of up to 0.69 degree at tt, 1.16 degrees at ss and 0.80 degree at ff, all at 1.32 V, unmet, and 0.13 and 0.04 degree at the slow and fast corners. The model agrees with the transistors within 0.02 degree.
     - the crossing record (drift column); trimmed_phase, trimmed_phase_model and the goal on model_agreement.
   * - C1
     - Change 1 of the revision: the lo amplitude at the mixer tails must not follow mobility and the resistor corner. Regulation and limiting were each tried at the fast crossing (ff, 1.08 V, 85 C) and at slow.
     - high
     - Limiting was chosen. Regulation (driver cells steered between a signal and a dummy pair by a loop on the sensed tail rise, 0.38 mA more) read -45.3 dB at the fast crossing and -25.8 dB at slow (-29.1 dB at typical, 8.31 mA), because the driver rank reached only 53 mV of lo at the fast crossing at full gain, the dc rise differed from the 2.4 GHz tail current by 2.2 dB between corners, and the sense pair's mismatch was 32% sigma. Limiting, first as one limiter rank after the existing driver, read -28.3 dB at the fast crossing and -15.0 dB at slow (-18.4 dB at typical, 9.04 mA). With the gain moved ahead of the limiter at no extra current (design notes) it reads -22.5 dB at the fast crossing, -14.2 dB at slow and -17.1 dB at typical, at 8.41 mA.
     - mixdown at the three corners; the crossing record.
   * - LC1
     - A limited lo gives a tail current K A^2/2 that falls 4.5 dB with mobility from -20 C to 85 C, and the rppd corner moves A by another 1.6 dB, so the tail-current budget cannot close and the fast crossing lands 5 dB below typical.
     - high
     - Confirmed by simulation (DR13 row). The proposed fix, a limiter tail current taken from a replica of the mixer tail's overdrive over a matched rppd so that K A^2 and R cancel, is not built.
     - the crossing record; conversion_gain.
   * - LC2
     - The fixed 7.8-unit offset of the sum cells is a width ratio, while the lag it cancels moves with gm, R and C, so a code found at 1.20 V and 27 C drifts by up to 1 to 1.5 degrees.
     - high
     - Confirmed: the crossing record shows drifts of up to 1.41 degrees. The proposed fix, giving the single-phase cells the same drain structure as the sum cells so that no offset is needed, was not tried, because the cause of the lag is not known (design notes).
     - the crossing record (drift column).
   * - LC3
     - A unit of 0.24/0.45 um against a 12/0.25 um pair moves P45 by about 0.3 degree, not 0.6, so the trim step and range do not match the plan.
     - medium
     - With every segment behind a switch scaled to its current, the steps record at typical reads 0.76 degree a code (0.77 below code 8, 0.74 above), a range of -6.2 to +5.2 degrees from code 8, and a gain step of 0.122 dB (-1.07 to +0.76 dB). The range covers the plan's, but half a step is 0.38 degree against the 0.3 degree allocation. The gain trim moves the phase by 0.76 degree at gain code 15, far above the 0.03 degree a step goal of DR4.
     - make steps.
   * - LC4
     - At ss, 1.08 V, -20 C with wcs passives the combiner outputs sit at 0.64 V, and drain switches with their gates at vdd leave little swing before they enter triode, so the sum cells' phase depends on amplitude and supply.
     - medium
     - Not changed. The crossing with the largest drift is ss at 1.32 V and -20 C (1.41 degrees), where the combiner amplitude is largest, which fits this case. Lower combiner loads with the gain moved into the driver are the proposed fix.
     - the crossing record.
   * - LC5
     - The single-phase and sum cells do not give equal amplitudes from their widths alone, and each phase code moves the amplitude of P45, so a partly limited cell turns the difference into phase.
     - medium
     - The scw widths were set by simulation: the four core outputs are within 0.03 dB at typical. The effect of the phase code is in the steps record.
     - the core row (amplitude spread); make steps.
   * - LC6
     - The 0.5 pF combiner nodes on 40 kohm (21 ns) and the driver and limiter nodes (8 ns) delay wake-up towards the 150 ns budget.
     - medium
     - Confirmed (215 ns at slow). The combiner bias resistors are 10 kohm and the driver and limiter ones 20 kohm. Wake-up reads 130 ns at typical, 140 ns at slow and 105 ns at fast on the schematic.
     - wakeup at every corner.
   * - LC7
     - The limited lo's third harmonic is in antiphase with its main term, so the 2.4 GHz tail current is 1.9 to 2.6 dB lower than A^2/2 suggests, and a 4.8 GHz tail term adds a response near 4.8 GHz.
     - low
     - None. The loss is inside the measured conversion gain.
     - mixdown.
   * - LC8
     - A footer on each tail that the reference diode lacks cuts every tail current by about 11% for each 10 mV of footer drop.
     - low
     - Already in the design: both reference-side devices of the bias block sit on footers at the cell tails' density (design notes of the first cut).
     - supply_current; the tails bench.
   * - DR15
     - A single-phase pair that carries the whole cell current runs at twice the density of the sum-cell pairs and leaves its tail in triode at ss, 1.08 V, -20 C.
     - high
     - One combiner cell (cir/comb.sp) with three groups of 1.41/0.35 um units on their own tails: a (12), b (5) and c (7). Single-phase cells drive a and b (17 units, 0.707 of the current) and hold c on vcm, sum cells drive a with C and b and c with S (12 + 12), so every driven pair runs at one density. The tails are 2.66/1 um units on vbk.
     - the crossing record (drift at ss, 1.08 V, -20 C and 1.32 V, -20 C); mixdown at slow.
   * - DR16
     - The gate-drain feedforward of a pair lags its output by w Cgd / gm, which differs between sum and single-phase cells and drifts with temperature.
     - high
     - The equal density of DR15. A second lag was found that goes as the square of the output swing (the sum cells' pairs see their drain 45 degrees away from their gate), so the loads are 1 kohm and the shared nodes take 200 fF couplings (design notes).
     - phase error at code 8 on mixdown (-0.38 degree at typical, extracted core); the core row of signoff/lo_core.toml on the extracted core, 0.26, 0.05 and 0.38 degree at typical, slow and fast against 0.5; the drift column of the crossing record (phase_drift stays pending).
   * - DR17
     - A dac step of 2.1% of the cell current moves P45 by 1.2 degrees.
     - medium
     - The unit is 1/140 of the P45 tail current (0.71%), because the combiner pairs sit in moderate inversion, where the weight goes nearer to linearly with the current than square law gives. A 1/96 unit read 0.93 degree a code (design notes).
     - make steps on the extracted core: 0.664 degree a code (0.662 below code 8, 0.666 above) against 0.6 within 0.1, and 0.161 dB a code against 0.15 within 0.03; trimmed_phase_model and trimmed_phase.
   * - DR18
     - CI on the extracted core breaks its 150 CPU-minute budget.
     - medium
     - Each corner's nominal laws come from the extracted core and each mismatch sample's deltas from the schematic core, because the sample characterisations on the extracted core would add about a third of their time (nominal characterisations of 70 to 140 s on the extracted core against 51 to 111 s on the schematic core in one signoff run).
     - the CI time recorded in the README: 127.4 CPU-minutes and 4465 s on 2 cores with 2.0 GHz Xeon cores after the changes of CT1 to CT7, SIGNOFF PASS for both configurations.
   * - DR19
     - The conversion-gain spread cannot close while the limited lo's tail current follows mobility.
     - medium
     - Not built: the limiter tail current from a replica of the mixer tail over a matched rppd. gain_spread and tail_current_spread stay in signoff/pending with their best figures.
     - conversion_gain at every corner; the crossing record with the tails bench.
   * - C2
     - Changes 1 and 2 of the revision after the drawn core: the phase trim as a dc current ratio and one combiner cell at one density.
     - high
     - The first schematic of the three-group cell read 0.38 degree at code 8 and typical but drifted by up to 1.5 degrees at ss, 1.08 V, -20 C. Driven alone from ideal C and S sources at ss, 1.32 V, -20 C, the sum cells lagged the single-phase cells by 0.04 degree at 23 mV of output, 1.1 degrees at 218 mV and 3.6 degrees at 355 mV. A cascode on the outputs cut the lag to a third but put the inputs near triode at 1.08 V, so the loads went to 1 kohm instead. Lane ranks that compressed mixed the combiner's third harmonic back onto the fundamental (1.1 degrees at -20 C), so each lane has three linear ranks and a limiter. The P45 tails, fed through the dac's pMOS mirror, moved 8% against the other cells from 1.08 to 1.32 V until every tail line took its current from the same pMOS units, which took the slow-corner drift from 0.72 to 0.36 degree.
     - make crossings, make steps, make mismatch; the design notes give each trial.
   * - LD1
     - With vcm and vrf at vdd in power-down every signal pair is on, so the leakage of each tail at ff, 1.32 V, 85 C carries the power-down current.
     - high
     - Already in the design: every doubler, combiner and lane tail sits on its own footer that pd opens, the mixer tails are grounded, the pMOS mirror gates are pulled to vdd and the iref clamp sinks the reference, which must stay on in power-down (ports table). The 50 uA through the clamp comes from the external source and is not drawn from vdd.
     - powerdown_current at fast, and the planted fault powerdown_clamp.
   * - LD2
     - The conversion gain at fast has little margin, and the passives crossed against the transistors or gain code 0 can take it below -24 dB.
     - high
     - Not changed. The crossing record holds ff with bcs passives at 1.08 V and 85 C, and gain_spread stays pending (DR19).
     - conversion_gain at every corner; the crossing record.
   * - LD3
     - A code found at 1.20 V and 27 C and held at ss, 1.08 V, -20 C adds the drift and half a step to the mismatch residue and can pass 1 degree.
     - medium
     - The trim rule of R1 already holds the codes found at 1.20 V and 27 C while the corner's own model judges them.
     - trimmed_phase_model at slow; phase_drift in signoff/pending.
   * - LD4
     - The sum and single-phase cells give third harmonics of different phase, which the lanes' poles turn into an I/Q error that a linear model does not hold.
     - medium
     - Confirmed on the schematic (design notes: combiner harmonics turned into phase by the lanes). The lane's first ranks stay linear and their load poles filter the harmonic before the limiter. The model is characterised on the whole macro, so the error at code 8 is inside its parameters, and the model check judges it at other codes.
     - model_agreement; make model-check.
   * - LD5
     - The lane couplings do not rest at their operating voltage in power-down, so wake-up leans on the vcm replica's feed.
     - low
     - Not changed in kind. The vcm and vrf replicas source 100 uA each since the supply current came over budget with the dac (design notes); wake-up reads 95, 110 and 85 ns at typical, slow and fast on the extracted core.
     - wakeup at every corner, on the extracted core.
   * - LD6
     - The dac's currents balance a little away from code 8, and ten samples do not show the tails of the trim reach.
     - low
     - The C base of the two P45 lines is 3.15 units above the S base, which puts the balance of the drawn core at code 8 (design notes: core row missed on the extracted core). The reach is judged against systematic plus 4 sigma of the mismatch record.
     - make mismatch and make steps (range against systematic plus 4 sigma).
   * - LD7
     - The dac's pMOS units have about 0.1 V above saturation at slow, and a switch that drops too much shrinks the mid-scale step.
     - low
     - The steering switches are 4/0.13 um pMOS on every bit, both sides switched, so each bit's units always see one switch.
     - make steps at typical; trimmed_phase_model at slow.
   * - CT1
     - A run stopped by its time-out while it holds a shared characterisation leaves a lock and no failure, so the other runs of the corner wait out their own time-outs, about 80 minutes on 2 jobs.
     - medium
     - The lock holds the holder's process id, and a waiter fails at once when that process has ended and left no parameters.
     - tests/phasors.test (a lock whose holder has ended fails its caller within 5 s).
   * - CT2
     - The CPU budget is not shown to close: with the characterisations at 0.60 of their time and other transients at 0.58, the rest of CI decides whether 150 CPU-minutes hold.
     - medium
     - Measured, not estimated.
     - the CI time recorded in the README, with ci_time in signoff/pending until a run holds the budget.
   * - CT3
     - At 143 CPU-minutes, 2 cores take at least 72 minutes, far from the 30 minute aim.
     - low
     - Stated in the README's CI paragraph.
     - the CI time recorded in the README.
   * - CT4
     - Every XSPICE delay defaults to 1 ns, and one left out delays each code change by 1 ns, which the logic compare would not see.
     - low
     - Every delay of the inverter and the flip-flops is set to 10 ps.
     - tests/trim_reg.test (load edge to the dac output's midpoint within 200 ps; it reads 85 ps).
   * - CT5
     - A swap of the phase and gain buses shows only when a load carries two different codes.
     - low
     - The sequence loads (5, 10), (3, 12) and (14, 1), which differ in every bit.
     - tests/trim_reg.test (a view with phase and gain swapped reads (10, 5) and fails).
   * - CT6
     - With the 6 GHz limit the fit accepts steps up to 23 ps instead of 13 ps, and no test shows where it now refuses.
     - low
     - Tests at both sides of the new bound.
     - tests/phasors.test (a plant at 20 ps steps gives the 4 ps laws, one at 25 ps is refused).
   * - CT7
     - Trapezoidal or gear integration at 20 ps warps frequency by up to about 8e-3 at 2.44 GHz, and an error common to the model and the transistors escapes the model_agreement row.
     - low
     - Measured at one corner per bench against 10 ps steps (design notes: CI past its time on two cores). A comparison on the extracted core at slow and fast against 5 ps steps is not run and stands in signoff/pending (step_accuracy).
     - mixdown at slow, trim_confirm at typical, the core bench at fast; step_accuracy in signoff/pending.
