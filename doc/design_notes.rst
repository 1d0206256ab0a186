Design notes
============

Each entry is a design failure met while building the lo chain, with its cause and the fix. Figures come from schematic runs with `signoff sim` at the corner named, unless stated otherwise.

Quadrature filter gave s leading c
----------------------------------

The first lo_core run put the four 1.2 GHz phases in leading order, so P45, P90 and P135 led P0 instead of lagging it. The second polyphase stage took s from the leading pair. The s outputs are now taken from the lagging pair, so s = sin and c = cos, and the phases lag P0 by 47.6, 87.3 and 131.0 degrees in the next run.

Squarer output limited by the combiner's input capacitance
----------------------------------------------------------

The squarers gave 54 to 72 mV at 1.2 GHz, about half of the expected value. An AC injection at the squarer output showed 150 fF and 1.44 kohm there, most of it the combiner's coupling and divider caps in series with its 3 um2 input devices. Raising the doubler cell's loads to 2 kohm gained 10%, because the node is capacitive at 1.2 GHz. Doubling the doubler input width (lower overdrive, so the squarer works near 1.5 Vov) and halving the first-rank input with capacitive dividers gave little more. The combiner input stays near 40 mV, so it does not soft-limit, and the combiner gives about 90 mV. This is the main shortfall of the first cut.

C and S amplitudes differed by 17%
----------------------------------

The gain-stage path of the doubler ran 7% low against the sum path, which the squarers doubled. The gain-stage divider was trimmed from 25 to 27 fF, leaving 3.7%.

Reference pin not joined to the mirror
--------------------------------------

The first bias netlist had the reference diode on an internal node, not on the iref pin, so every line read near 0 V. The diode now sits on the pin.

Mixer starved of lo swing
-------------------------

With about 0.1 V of lo at its tails the mixer gave -53 dB of conversion gain and 15.8 dB of sideband rejection. The mixer needs about 0.3 V at its tail gates for -17 dB. A driver rank of four identical source-coupled gain cells was added between the combiner and the mixers, which raised the tail-gate lo to 172 mV, the gain to -26.7 dB and the sideband rejection to 27.5 dB. The tail bias was then set 60 mV lower (a smaller replica resistor) and the mixer loads raised from 300 to 420 ohm, which gave -23.5 dB at typical with the slow-corner quad and tail margins still met. The driver rank is a change of the planned block structure and costs 1.6 mA.

Power-down current 3.2 uA at the fast corner
--------------------------------------------

At ff, 85 C and 1.32 V the lv nMOS leaks more at long L than at short L (12 nA/um at 0.5 um against 1.6 nA/um at 0.13 um, with 0.6 V across), so the 0.5 um cell tails carried 1.8 uA through the lo_core and the mixer load switches 0.2 uA each. Each cell tail now sits on a short footer switch that pd opens, and the load switches use L = 0.2 um (a quarter of the leakage at the same drop). The figure fell to 0.96 uA.

Footers cut every tail current by 10%
-------------------------------------

The cell footers drop 14 mV, which the reference diode did not see, so the mirrored tails ran 10% low and the gain fell 4 dB through the chain. Both reference-side nMOS now have footers at the same current density.

Wake-up never settled
---------------------

The baseband amplitude took 200 ns to appear. The gate common-mode and quad-gate replicas had 50 uA each to charge about 8 pF of coupling caps, through 5 kohm. The replicas now run at 200 uA (vcm, vrf) and 100 uA (vbt), the line resistors are 500 ohm and the mixer tail bias resistors 10 kohm. Wake-up is 175 ns at typical and slow and 125 ns at fast. The last windows still settle with a time constant of about 27 ns.

Conversion gain collapses at the fast corner
--------------------------------------------

With the reference current fixed, every rank's gain goes as R/Vov and the squarer's as (a/Vov)^2, so the lo swing and the mixer's modulation fall together at ff, 85 C and 1.32 V. Conversion gain is -13.8 dB at slow, -23.5 dB at typical and -37.5 dB at fast, a spread of 23.7 dB against the 5 dB budget. The sideband rejection holds (26.2 to 28.6 dB). The plan named a constant-gm reference on rppd for the tails as the fix. The revision chose to fix the lo amplitude at the mixer tails instead, by limiting (below), and the row is now met at every corner on the schematic.

Phase trim narrower and less uniform than planned
-------------------------------------------------

The steps bench at typical reads the untrimmed phase error as -0.68, 1.32 and 5.03 degrees at phase codes 0, 8 and 15. From code 8 the trim reaches -2.0 to +3.7 degrees, against the planned -4.8 to +4.2, and a code step is worth 0.25 degree below code 8 and 0.53 degree above it, against 0.6 planned. Because the error at code 8 is positive, the short side of the range is the one that corrects it. The gain trim reaches -1.02 to +0.64 dB from code 8 (planned -1.2 to +1.05), at 0.128 dB a step below code 8 and 0.091 dB above.

Gain trim moves the phase
-------------------------

At phase code 8 the phase error reads 1.72 degrees at gain code 0, 1.32 at code 8 and 1.84 at code 15, so both ends of the gain trim move the phase by about 0.4 to 0.5 degree against the goal of 0.03 degree a step. The move is not monotonic in the code, and reloading code 8 afterwards returns 1.32 degrees, so it is not a settling effect. The trim search, which runs phase, gain and phase again, must allow for this cross-coupling.

Limited lo gave 3 degrees of phase error
----------------------------------------

The first limiting trial put a limiter rank of four 0.2 mA cells after the driver rank and read -2.97 degrees of phase error at typical, against 1.32 degrees without it. The squarer outputs differed by 1.5 dB (C low) after the doubler's dividers were changed, and P90 reached the limiter 1 dB above P135. A partly limited cell turns its input amplitude into phase through its third harmonic and its load pole, so the I and Q tails lagged by different amounts. The gain-stage shunts of the doubler were trimmed to bring C within 3% of S, and the pair widths of the single-phase cells were set by simulation to 16.2 and 7.8 um, which brings the four combiner outputs within 0.3 dB of each other and the phase error to -1.5 degrees before the fix below.

Limiter did not limit at the fast crossing
------------------------------------------

At ff, 1.08 V and 85 C the squarers gave 75 mV and the limiter saw 135 mV, too little to switch, so conversion gain fell to -28.3 dB against -18.4 dB at typical. More gain ahead of the limiter came from three changes at no extra current: the doubler's first rank runs at half current with twice the load (its gain rises at 600 MHz, where the 4 kohm pole costs nothing), its inputs take half the filter output instead of 0.35, and the driver is two ranks of 0.2 mA cells with 4 kohm loads in place of one rank of 0.4 mA cells. The limiter input is wider (24 um) and its loads 1.6 kohm. The fast crossing now reads -22.5 dB and typical -17.1 dB. The limiter still does not switch fully at that crossing, so it sits 5.4 dB below typical against the 4 dB budget.

Sum cells moved a degree with the supply
----------------------------------------

With the lo limited, the crossing runs showed the phase error rising by 1.5 to 2.7 degrees from 1.20 V to 1.32 V at every process corner. The four combiner outputs, compared with the ideal sums of the measured C and S phasors, showed the sum cells (P45, P135) lagging 1 degree more than the single-phase cells at 1.32 V, and a run with the trim segments removed showed no such lag. Every segment and fixed unit drained through one 0.3 um switch whatever its current, so each path had its own cascode pole, which moved with the supply. Every main device, fixed unit and segment now drains through a switch of 0.3 um a unit of current (27 um for a main device), so all paths share one pole. The sum cells' lag against the supply fell to about 0.1 degree a cell at 1.32 V.

Sum cells lag the single-phase cells
------------------------------------

After the cascodes, the sum cells lag the single-phase cells by about 1 degree each at 1.2 GHz at typical, which read as +2.4 degrees of phase error at code 8. The cause was not found: a 150 fF capacitor on the common source node, which would have removed a mixing product of the single-phase cells' second harmonic there, changed nothing. The sum cells carry a fixed weight of 7.8 units on their x pair instead of 1 unit, found by two runs and interpolation, which brings the error at code 8 to 0.01 degree at typical. This offset is fixed, while the lag behind it drifts, so it is part of the drift that the crossing record shows.

Wake-up slowed by the added ranks
---------------------------------

With the driver's second rank, the limiter and the shared 400 fF combiner couplings, wake-up read 180 ns at typical and 215 ns at slow. Each coupled gate is pulled back to the gate bias through its rppd after pd falls, and the combiner's nodes (about 0.5 pF on 40 kohm, 20 ns) were the slowest. The combiner's bias resistors are now 10 kohm and the driver's and limiter's 20 kohm, still far above the nodes' reactance at 1.2 GHz. Wake-up now reads 130, 140 and 105 ns at typical, slow and fast on the schematic.

Tail current follows mobility
-----------------------------

Limiting holds the lo amplitude at the tail gates, but a square-law tail turns it into a 2.4 GHz current of K A^2/2, and K falls with temperature. Over the crossings the 2.4 GHz tail current spans 34.5 to 95.2 uA, 8.8 dB against the 1.5 dB budget, and the conversion gain spans -13.6 to -22.5 dB. A limiter whose tail current follows the mixer tail's overdrive, so that K A^2 stays a ratio, would remove most of this. It is not built.

Trim steps after the cascodes
-----------------------------

With every segment behind a switch scaled to its current, the steps record at typical reads 0.76 degree of phase a code, uniform within 0.04 degree on both sides of code 8 (the first cut read 0.25 and 0.53 degree), and a phase range of -6.2 to +5.2 degrees. The step is larger than the planned 0.6 degree because a code step moves a whole unit (1% of a pair) from one pair to the other. The gain trim reads 0.122 dB a code. It still moves the phase: 0.76 degree at gain code 15 and none at code 0, so the Q mixer's drain steering loads its quad differently when segments are steered to it. The trim search, which runs phase, gain and phase again, must take this up.

Extracted runs did not finish
-----------------------------

With the extracted lo core (about 900 transistors once the fingers are split, 450 resistor segments and 6,500 capacitors) a 75 ns mixdown had not finished after 20 minutes, while the schematic takes about a minute. ngspice used its Sparse 1.3 solver. Every deck now sets the klu option, and the same run takes about 2.5 minutes. On the schematic both solvers give the same figures to the printed digits.

Extracted core lost the lo
--------------------------

The first drawing of the revised core passed DRC and LVS, but its extracted netlist gave -74 dB of conversion gain at typical. The routes ran in long channels under each row of cells, so the squarer gates carried about 83 fF, the squarer outputs 141 to 184 fF and the combiner outputs 107 fF, against 5 to 15 fF in the design, and the squarer, whose output goes as the square of its input, fell from 144 mV to 12 mV. The doubler was redrawn with each squarer between its couplings and each first-rank cell beside them, and the combiner folded over the doubler so that C and S meet its caps directly: the squarer gates dropped to 15 fF, the squarer outputs to 50 fF and the core outputs rose from 10 to 27 mV. That is still far short of the schematic's 310 mV, because the sct and scw cells put about 32 fF on each input and 33 fF on each drain through trim segment rows 100 um long, and three cells hang on each shared node. Until those cells are redrawn, the macro's benches simulate the schematic of the core.

Combiner outputs unequal after the rows were split by input
-----------------------------------------------------------

When the sct and scw rows were first reordered, with each input's trim segments, fixed unit and switch beside its half of the quad, the top row held both drains of the negative output (dxp and dyp) and the bottom row both drains of the positive one. The top row's drain columns cross the lower channel and the bottom row on their way to the pins, so the negative combiner outputs read 50 fF against 41 fF on the positive ones. Each row now drains into both outputs (dxp with dyn in the top row, dxn with dyp in the bottom one), and the two lines differ by about 3 fF.

Strip vias landed away from the risers
--------------------------------------

Wide devices in the cell rows now take one via1 a strip, at the end next to the channel, instead of metal2 along the whole strip, which had coupled each drain to its source strips. The kit generator reads the coverage +1 as one via at the south end and -1 as one at the north end. Computed with expr, +1 became the number 1 and the vias landed mid-strip, so LVS split every wide device into its strips and DRC flagged metal2 islands under the minimum area. The value is now passed as a string. The change took about 10 fF off each combiner output and 2 to 4 fF off the driver and limiter outputs.

Bit tracks as a shield made the gates heavier
---------------------------------------------

Moving the nine bit tracks of the sct and scw channels between the drain tracks and the cascode nodes, as a DC shield, made every gate riser cross nine more tracks. The sct inputs rose from 26 to 35 fF and the combiner outputs by 3 fF, so the old order was put back. Wider spacing of the doubler's signal tracks failed the same way: the deeper channels lengthened every drop, and most of the doubler's nets rose by 0.5 to 3 fF.

Coupling caps in one row loaded the S outputs
---------------------------------------------

With the four combiner coupling caps moved into the lower row, next to the doubler's outputs, ocp fell from 37 to 29 fF, since its column no longer climbs through the lower combiner cells, but osp rose to 40 fF because its track then ran under the C caps to reach K3. The C caps now stand mirrored to the left of the doubler's outputs and the S caps to the right, and the doubler spaces its S output columns, which still cross its gain row: ocp and ocn read 29 and 28 fF, osp and osn 33 and 31 fF.

Phase lanes for the lo core
---------------------------

The core is redrawn as one level over the doubler and the four cells of the combiner. Each cell of the 2 x 2 group drives its own lane of coupling caps, two driver ranks and a limiter, the left cells' lanes running left and the right cells' lanes right, so no phase line shares a channel with another phase and none needs a stub. The combiner, driver and limiter subcircuits are gone from cir/, and lo_core.sp holds their devices directly. Flattened, the new lo_core.sp has the same 484 devices, sizes and connections as the old hierarchy, with the limiter's gate nodes renamed from k to g. The sct and scw cells keep each input's trim segments beside its half of the quad, with the drain and gate columns among their devices, and the doubler takes its C and S inputs on either side of its squarers.

Against the previous drawing, the extracted core now carries 42 to 45 fF on the combiner outputs (105 fF before), 111 to 116 fF on the shared combiner nodes (144 to 151 fF), 28 to 33 fF on the squarer outputs (49 to 55 fF), 15 to 17 fF on the driver and limiter outputs (42 to 47 fF) and 43 to 46 fF on the filter outputs (64 to 103 fF). At typical the core bench reads 112 mV at the core outputs against 27 mV before and 310 mV on the schematic, 2.2 degrees of phase error against 7.9, and 0.61 dB of spread. The four phases see equal loads within about 1%, while the p and n lines of each phase differ by 7 to 10%, mostly inside the cells. Runs on an earlier extraction of this drawing (111 mV, 2.1 degrees) with the capacitors of one group scaled by 0.25 point to what is left: the doubler's inner nets (dividers, first rank and squarer gates) took the core outputs to 168 mV, and the shared combiner nodes gave 149 mV and 1.4 degrees. Most of those nodes' load is now inside the cells, on the input quads and segment gates, and on the cascode switches' strips.

Phase sigma above the budget
----------------------------

With 10 mismatch samples at typical the untrimmed phase error had a sigma of 1.12 degrees against 0.8. The same samples were run with the kit's mismatch switched off (mm_ok=0) on every device but one block at a time, resistors and capacitors keeping theirs: the combiner quads alone gave 0.76 degree, the limiter 0.44, the mixers 0.36, the doubler 0.29, the bias 0.30 and the driver 0.27, each including about 0.25 degree from the passives. The limiter's share was not expected. Its input offset skews the duty cycle of the limited lo, and the mixer tails, biased at a DC overdrive, turn the resulting 2.4 GHz component straight into tail current.

The combiner quads were first made 0.5 um long at the same width, which halves their transconductance error, and the limiter inputs 0.26 um long. The same samples then gave 0.68 degree, but the crossings lost up to 6.8 dB of conversion gain at 85 C (-29.3 dB at ff, 1.08 V), because the halved transconductance and the doubled gate load on the coupled nodes left the chain short of limiting there. With the limiter put back, ff at 1.08 V and 85 C still read -26.9 dB. The quads are now 1.41 times wider and 0.35 um long, which doubles their area at the same W/L, and the limiter keeps its 0.13 um inputs. That gave -24.0 dB at the same crossing and, with the other changes of this round, a sigma of 0.76, 1.29 and 0.72 degree at typical, slow and fast (make mismatch).

Long trim segments lagged
-------------------------

A longer combiner quad at the same width halves each pair's W/L, so the trim unit had to shrink with it to keep the phase step under 0.6 degree. Segments 1.6 um long did so (0.40 degree a code), but they lag at 1.2 GHz, and code 8 moved from 0.0 to 6.9 degrees. At 0.8 um they gave 0.56 degree a code with code 8 at -0.18 degree. With the quads at 0.35 um and their W/L kept, units of 0.24 by 0.62 um gave only 0.42 degree a code and 0.24 by 0.45 um 0.46 degree, since the longer main device carries more current for its W/L than the unit does. Units of 0.29 by 0.45 um with 0.36 um of switch, and the fixed weight on the x pair retuned from 1.88 to 3.06 um, give the steps recorded in the README.

Doubler inputs starved in the drawn core
----------------------------------------

With the lanes drawn, the extracted core still gave about 100 mV at its outputs against 330 mV on its schematic without wire loads. Saving the chain's nodes showed where: the squarer gates carried 229 mV against 373 mV, and the squarers, whose output goes as the square of their input, turned that into 48 mV against 136 mV. The input dividers' nodes carry 17 to 26 fF of wiring, which with the drawn shunt caps cut the first rank's input by 2 dB, and the first rank's outputs lost as much again. The shunt caps are gone, so the wiring takes their place, and the series caps grew to 49 fF on the sum and difference paths and 44 fF on the gain paths (the latter trimmed for equal C and S), with the squarer couplings at 180 fF. The squarer gates now see 350 to 357 mV in the extracted core, C and S agree within 0.1 dB, and the core outputs read 186 mV (201 mV with the cell changes below). The schematic carries 40 and 45 fF wire estimates on the divider nodes instead of the shunts, more than the 14 to 19 fF extracted there, because they stand for the loss that the drawn core spreads over the filter outputs and the first rank as well. With 20 and 25 fF the schematic drove its squarers with 448 mV against 357 mV in the extracted core, and the slow corner moved by 0.5 degree.

Cell columns in the order the parent joins them
-----------------------------------------------

The sc and sch cells now take their source track next to each row and set their inner columns in the order the doubler joins them: the positive gates of both pairs, then the negative ones, a free slot, the drains of one output, another free slot and the drains of the other. Before, the columns fell in the order of their taps, which put the gates as p n n p and set drains of the two outputs side by side. The first-rank outputs fell from 18 to 23 fF to 17 to 19 fF, with a1 and c1 now equal at 17.4 fF, the gain dividers' nodes by 2 to 4 fF and the squarer outputs from 28 to 33 fF to 27 to 31 fF. The gate order did most of it: the gain cells take one pair on both inputs, so p n n p had set two opposite gates side by side, and the core bench rose from 104 to 114 mV on that step alone. The cells grew from 727 and 794 um2 to 1050 um2 and the filter outputs gained about 2 fF.

In the combiner cells the x gates' columns now stand at the quad, as the y gates' did, so the row that holds only a gate's quad half no longer runs its track past the trim segments. The core's shared-node tracks stand 4.2 um apart instead of 1.8 um and their joining columns 3 um, which took the coupling between kcp and kcn from 24 to 13 fF. The shared nodes now carry 108 to 114 fF against 114 to 119 fF. At typical the core bench reads 112 mV and 1.69 degrees of phase error, against 99 mV and 1.75 degrees before these changes.

Source track first in the combiner cells
----------------------------------------

Moving the source track of the sct and scw channels next to each row, as in the doubler's cells, took 2 to 3 fF off each gate, but the cascode nodes' risers then ran beside the output strips for longer and the combiner outputs rose from 43 to 54 fF. With the source track placed after the two output tracks instead, the outputs rose by 0.7 fF and the shared nodes fell by 5 fF, but the core bench read 1.96 degrees against 1.72 and no more amplitude, so the old order was put back. A free slot between the C and S gate columns of the sct took 0.8 fF off their coupling and read 0.1 degree worse, and one between the output columns took 0.4 fF off the outputs and put 1 to 1.6 fF on the shared nodes. Neither was kept.

Wider gaps that did not pay
---------------------------

One more slot between the drain and gate tracks of the sc and sch cells changed no figure, because their drain to gate coupling comes from the columns and from the risers that cross the tracks. A second slot between the p and n tracks of the doubler's channels moved its signal nets by under 1 fF and put 1.7 fF on the filter outputs, as the earlier try had found. A 3 um gap between the doubler's S output columns took 0.4 fF off osp, and swapping the p and n lane tracks of the core moved 0.7 fF from the p lines to the n lines and widened their gap.

Wake-up and slow-corner sigma after the resize
----------------------------------------------

After the combiner quads were made larger and the doubler's input dividers lost their shunts, wake-up at slow went from 140 to 180 ns and the phase sigma at slow from 0.83 to 1.29 degrees, while typical and fast improved. Halving the bias resistors of the squarer couplings (40 to 20 kohm) left the wake-up at 180 ns, so those nodes are not the cause. The cause of either change has not been found. Both stand in signoff/pending (wakeup_budget, mismatch_slow).

Co-simulated codes stayed at 0 without a reset edge
---------------------------------------------------

Every deck held rst_n low from time zero, so the register's always block, which waits for a falling edge of rst_n, never ran, and the RTL carried a simulation-only block that applied the reset at time zero. With that block removed, a copy of the d_cosim wrapper driven as the decks drove it read 0 V on pc3 and gc3 instead of vdd. The decks now start rst_n high, pull it low at 0.5 ns with 100 ps edges and release it at 2 ns. The same copy then reads code 8 (pc3 and gc3 at vdd, the other bits at 0 V) from 0.8 ns to its end at 10 ns, and the kit-cell register of the powerdown bench holds code 8 from 1 to 60 ns at the fast corner.

Register power grid did not fit the core
----------------------------------------

The stock ihp-sg13g2 grid places TopMetal1 and TopMetal2 straps inside a core ring. With the core sized by utilisation for the 12 cells of the register, the floorplan stopped with PDN-0185, since 36.96 um of core width could not take the straps. The flow now sets a 100 by 100 um die with a 60 um core, which takes the stock grid unchanged.

Density rules on a bare block
-----------------------------

The flow's KLayout deck (sg13g2_minimal) flags the whole die under 13 rules: global density of Activ, GatPoly and Metal1 to Metal5, and Activ and metal coverage of 800 um windows. A 100 um block without chip fill cannot meet them, and the flow's metal fill adds shapes on Metal2 to TopMetal2 only. In one trial the kit's filler script, run in batch mode on the final GDS, added no shapes. The violations figure therefore leaves out the kit's 16 global density and coverage rules, which flow/figures.tcl lists, and the flow prints their marker count apart. These rules must be met on the filled macro.

Phase step at mid-scale twice the others
----------------------------------------

The first model characterisation at typical (model_trim) moved P45 by 0.51, 0.98, 2.07 and 4.68 degrees for phase bits 0 to 3 alone, so the step from code 7 to code 8 was 1.11 degrees against 0.51 for the others. The trim search could then leave 0.4 to 0.5 degree in samples whose best setting fell inside that step. Bit 3, a single 2.32 um segment, moved 9.2 units' worth of phase. Drawing each bit as 2^k fingers of the 0.29 um unit brought it to 8.6 units in the schematic, but the layout generator cannot draw fingers of that width. The single segments were resized instead to 0.60, 1.15 and 2.06 um for bits 1 to 3, which gives 0.51, 1.01, 2.06 and 4.09 degrees, so the mid-scale step is 0.51 degree.

Combiner inputs in triode at the slow corner
--------------------------------------------

The model at the slow corner, with codes held from 1.20 V and 27 C, trimmed to 2.43 degrees in the worst of 10 samples (model_trim), and the untrimmed phase at code 8 moved by 1.64 degrees between ss at 1.20 V, 27 C and ss at 1.08 V, -20 C (crossing record). Probing the lanes showed most of the move at the combiner outputs, where P135 turned by 1.5 degrees and the sum cells grew 1 dB against the single-phase cells. The combiner inputs sit between the common source node, at the gate common mode less a Vgs, and the always-on cascode switch, at vdd less a Vgs. At 1.08 V and -20 C that left 0.08 V across the inputs. The replica resistor that sets the gate common mode was cut from 0.35 V to 0.19 V, which gives the inputs 0.17 V and leaves the cell tails 0.27 V. The move of the untrimmed phase at ss, 1.08 V, -20 C fell to 0.13 degree (make crossings), the phase sigma at slow from 1.29 to 0.76 degree (make mismatch), and the worst trimmed sample at slow to 0.60 degree (model_trim). A first step to 0.25 V gave 0.72 degree of move at that crossing. The drift at 1.32 V and -20 C (1.16 degrees at ss) is not mended. It appears at the combiner outputs, which then carry 270 mV. The single-phase cells carry a 2.4 GHz ripple on their common source node that the sum cells cancel, but a 0.6 pF capacitor there left the drift at 1.12 degrees, so the ripple is not the cause.

Sum cells lag as their output swing grows
-----------------------------------------

With the cascodes and trim segments gone, the first schematic of the three-group combiner cell read 0.38 degree at code 8 and typical, but the untrimmed phase drifted by up to 1.5 degrees at ss, 1.08 V, -20 C. Probing the four combiner outputs showed the sum cells (P45, P135) lagging the single-phase cells by an amount that rose with amplitude. The cells were then driven alone from ideal C and S sources at ss, 1.32 V, -20 C: the lag difference read 0.04 degree at 23 mV of output, 1.1 degrees at 218 mV and 3.6 degrees at 355 mV, close to the square of the output swing. It was gone with the drains held at a fixed voltage, at 10 MHz, and unchanged with the output common mode held or the tails made ideal, so it comes from the drain swing acting on the input devices' charge, which a sum cell's pairs see 45 degrees away from their gates and a single-phase pair sees in phase. A cascode on the outputs cut it to a third but put the inputs near triode at 1.08 V, and cascodes are kept off the 1.2 GHz nodes. The loads are now 1 kohm, which roughly halves the effect at the swing the chain needs, and the coupling onto the shared nodes is 200 fF, so the combiner works at a lower level.

Combiner harmonics turned into phase by the lanes
-------------------------------------------------

The combiner outputs carry 1 to 3% of third harmonic, and its phase against the fundamental differs by about 150 degrees between the sum and single-phase cells. A compressing driver rank mixes that harmonic back onto the fundamental, so the first lane ranks added up to 1.1 degrees of I/Q error at -20 C. The lane now has three ranks of 6/0.13 um pairs on 0.15 mA with 5.3 kohm loads and 300 fF couplings, whose first ranks stay linear while their load poles filter the harmonic, and a 24/0.13 um limiter. Over the crossings the untrimmed drift from 1.20 V and 27 C then reads -0.19 to +0.49 degree at tt, -0.27 to +0.73 at ss and -0.14 to +0.37 at ff, above the 0.2 degree budget. The trial record (standalone cells, rotated phases, cascodes, lane widths and couplings) is in the design review.

P45 tails moved against the other cells over supply
---------------------------------------------------

The dac feeds the P45 tail diodes through a pMOS mirror while the other cells' tails mirrored the iref pin directly. The mirror's devices see vds that change with the supply, so the P45 tail current moved by -8% at 1.08 V and +8% at 1.32 V against the other cells, which set the P45 amplitude and its lag apart. Every cell tail line (vbn) now comes from a diode fed by the same pMOS units as the two P45 lines, and the three lines agree within 2 mV at the three corners. The slow-corner drift fell from 0.72 to 0.36 degree.

Phase step 0.93 degree with a 1/96 unit
---------------------------------------

A dac unit of 1/96 of the P45 cell's current, which gives 0.6 degree for square-law pairs, moved the phase 0.93 degree a code, because the combiner pairs sit in moderate inversion where the weight goes closer to linearly with the current. The unit is now 1/140 of the pair, and the steps bench reads 0.61 degree a code.

Wake-up held by the coupling caps' charge
-----------------------------------------

With three lane ranks behind 300 fF couplings, wake-up read 220 ns at slow. In power-down vcm was grounded while the drains sat at vdd, so about 13 pF of couplings had to be charged through the 200 uA vcm replica after pd fell, and the bias lines took 80 ns before the baseband appeared. vcm and vrf are now held at vdd in power-down and their replicas sit on footer switches, so both plates of every coupling cap start near vdd. The dac's pMOS devices outside the trim bits are 0.5/1 um units, which took about 15 pF off the vbd line. Wake-up now reads 95 ns at slow and power-down 1.32 uA at fast.

Extracted fingers simulated as separate transistors
---------------------------------------------------

Magic writes every finger of a kit transistor as a device of its own, with ng=1 and its share of the junction areas. With the combiner and lane cells extracted, the typical mixdown took 228 s of CPU against 70 s for the schematic and read -18.27 dB of conversion gain. The kit model gives twelve fingers of 1.41/0.35 um the same drain current as one device of ng=12 (848 uA at 0.65 V and 0.8 V), but 13% more gate current at 1.2 GHz, because each single-finger device carries the edge capacitance of an isolated transistor. tools/reduce.tcl now writes the fingers on the same four nets, model and length back as one device with their widths, areas and perimeters summed and ng counted, and leaves every capacitor and resistor as extracted. The same run then took 127 s and read -17.37 dB. The kit's generator draws these devices, and its model describes them, as one transistor of ng fingers, so the reduced netlist is the one simulated (the extracted key of each drawn cell). LVS still compares Magic's own extraction.

Trim benches on the schematic core
----------------------------------

The command benches (model_trim, trim_confirm, trim_transistors, model_check) receive only the cells in their own cell lists, and lo_core was not in them, so their decks took cir/lo_core.sp from the harness while the deck benches simulated the extraction. A typical characterisation then ran in 82 s and gave an untrimmed phase of 0.80 degree. lo_core is now in every list, and the decks leave out any schematic file whose subcircuits the netlist already defines, with a comment line in the deck.

Planted layout fault stopped in its own build
---------------------------------------------

With the extracted core in the simulations, ``make layout`` also extracts and reduces every drawn cell, and ``signoff extract`` refuses a layout that does not match its schematic. The planted phase swap therefore failed in its build, which is no catch, before the LVS check could see it. The fault now builds the GDS alone (``make build/layout/gds.stamp``), and LVS of lo_core catches it (signoff run of signoff/lo_core.toml).

Shared nominal characterisations refused by every sample
--------------------------------------------------------

The first signoff run with the hybrid model laws stopped 27 of the 30 model_trim samples and all three trim_confirm runs with "nominal characterisation was run with another header". The key that decides whether two headers give the same nominal run kept the title comment, which names the sample, and the rule that took out the seed removed the whole ``.option`` line, with the rshunt option beside the seed, so a sample's header never matched the one of a run without mismatch. The key (trimbench::headerKey) now drops comment lines and only the seed token, and a test holds both cases.

Core row missed on the extracted core
-------------------------------------

The core bench on the extracted core read 0.99, 1.29 and 0.80 degrees at typical, slow and fast against 0.5, with 0.22 degree on the schematic at typical (signoff run of signoff/lo_core.toml, and the core bench with --schematic). Two causes showed in the four outputs' excess lags. P90 led P0 by 1.93 degrees beyond 90 on the extraction against 1.03 on the schematic: the drawn S nodes carry 52 to 53 fF of wiring against 42 to 43 fF on the C nodes (make wiring), so the S couplings gave less amplitude and the P90 lane turned it into phase. With the S couplings 11.85 um square instead of 11.3 um (10% more area), P90 read 1.09 degrees, as on the schematic, and the core row 0.93, 1.29 and 0.68 degrees (trial on a copy of the netlist). The rest is a lag of the sum cells against the single-phase cells of 0.37 to 0.65 degree at 1.2 GHz on the extraction, against 0.11 degree on the schematic. Its cause in the drawing is not found; the trials that would find it (the dummies' source diffusion, the gate routes of group c, which only the sum cells drive) are not run. The phase dac's C base is now 3.15 units above its S base, which moves code 8 by 1.7 codes and centres the drawn core there. The core row then reads 0.25, 0.07 and 0.37 degree, and the whole macro at code 8 and typical -0.38 degree and -17.38 dB (mixdown, extracted core). Like the fixed weight before it, the offset is right at one point; the drift over supply and temperature stays in the crossing record.

Supply current over budget with the dac
---------------------------------------

On the extracted core the supply bench read 8.63 mA at typical against the 8.5 mA budget. The vcm and vrf replicas took 200 uA each to charge their coupling caps within the wake-up time, and wake-up read 95, 110 and 85 ns on the extracted core, well inside 160 ns. Each replica now runs at 100 uA with half its width and twice its resistance (two resistors in series), so the voltages it sets stay at the same density and i r, and the supply bench reads 8.40 mA.

Model windows misread by the 600 MHz products
---------------------------------------------

The first signoff run with every bench on the extracted core failed model_agreement at typical: the model gave -1.03 degree at code 8 where the transistors gave -0.38 (trim_confirm), and 0.47 degree apart at fast, while slow agreed within 0.02. The model check at six code pairs read -1.15 to +0.30 degree of difference (make model-check). Whole-macro runs held at (4, 4) and (4, 9), two of the characterised pairs, read 0.42 and 0.75 degree away from the model, so the characterisation misread its own windows. A 150 ns run at code 8 read -0.38 to -0.42 degree over every 25 ns window from 10 ns on, but 10 ns windows fitted as the characterisation fits them swung between 88.6 and 90.7 degrees of I/Q phase with the window's place in the 40 MHz period. The residual of a 50 ns fit held 94 and 70 uV at 640 and 560 MHz, the rf tone times 3 f_lo and 5 f_lo, against 3.7 mV of baseband: the 600 MHz that leaks past the doubler reaches the mixer tails, and the fit took only the products of the even harmonics. With every harmonic of f_lo up to the 12th fitted beside the baseband tone, the same windows read 89.58 to 89.63 degrees, and the model refitted from the same characterisation gives -0.29 degree at code 8, -2.89 and -2.79 degrees at (4, 4) and (4, 9) against -2.85 and -2.82 on the transistors. The test plant now carries both products, and a fit without them fails its test.

Limiter short of margin at the fast crossing
--------------------------------------------

With the LO sources at 0.63 of their amplitude at ff, 1.08 V, 85 C, the limiter gates of the extracted core fell by 3.2 to 3.9 dB and the lane outputs by 1.9 to 2.4 dB (make limiter), so the limiter passes most of a drop at its gates instead of holding its output. Three changes of the lane were tried on copies, each by the limiter bench at that crossing on the schematic core, where the unchanged lane reads 0.80 to 0.91 dB at the outputs for 1.87 to 2.05 dB at the gates. Half the limiter tail current into twice the load length lowered its switching point: 0.60 to 0.68 dB, but the swing fell from 249 to 206 mV (1.6 dB). Inputs twice as wide loaded their own coupling caps and took the gates from 219 to 123 mV: 1.10 to 1.23 dB, worse. Third-rank loads 30% longer raised the gates by 3%: 0.77 to 0.88 dB. None is adopted. Holding the output with 6 dB in hand needs about 6 dB more drive at the limiter gates, which a fourth rank would give for about 0.6 mA more, past the 8.5 mA supply budget; limiter_margin stays in signoff/pending.

CI past its time on two cores
-----------------------------

A CI run on a 2-core machine failed after 6015 s: at the slow corner the model_trim runs passed their 20 minute time-out. Each sample run waited for the corner's shared nominal characterisations, which the first run took one after the other, and then ran its own, so one run held up to six characterisations of about 3 minutes. On an 8-core machine with 2.0 GHz cores the same CI took 240 CPU-minutes against the 150 budget. Three causes were found, each by one bench at one corner. ngspice cuts trtol from 7 to 1 for the whole circuit when it holds any XSPICE device, so every whole-macro run stepped at about 9.4 ps (8,700 points for 87 ns); at trtol 7 and 20 ps steps the d_cosim register desynchronised ("XSPICE time is behind vtime", once a fatal time reversal in Icarus), since d_cosim cannot go back when a step is rejected. The characterisation fit took every product up to 9.64 GHz, whose 8 samples a period asked for 13 ps steps, and it spent 24 s a run in Tcl. A waiting run kept its job idle.

The register now runs in the whole-macro decks as XSPICE flip-flops (cir/trim_reg_xspice.sp), which the event-driven solver backs up with the analog steps, and tests/trim_reg.test holds it to the RTL in Icarus on one input sequence, with 85 ps from a load edge to the dac output's midpoint. Every whole-macro deck sets xtrtol=7 and 20 ps steps. The fit leaves out products above 6 GHz and builds its normal equations by columns. A sample run characterises its own sample first and then runs every shared characterisation still free before it waits for one, and a waiter fails at once when the run that holds a characterisation has ended without it.

The steps cost accuracy, which was measured at one corner each against 10 ps steps at trtol 1. The mixdown bench at slow read -0.328 degree and -15.05 dB at code 8 against -0.218 degree and -14.92 dB; trim_confirm at typical read -0.429 degree on the transistors and -0.308 on the model against -0.384 and -0.287, and 0.122 degree of model agreement against 0.097; one characterisation on the schematic core at typical moved by at most 0.054 degree and 0.014 dB at five code pairs; the core bench at fast read 0.399 degree against 0.38. The XSPICE register alone, at 10 ps and trtol 1, moved that characterisation by 0.005 degree. Trapezoidal integration at 20 ps read -0.227 degree on the same mixdown run, closer to 10 ps, but it is not adopted, because gear was chosen for the runs that stopped with "timestep too small" and trap has not been run at every corner. Leaving out the products above 6 GHz moved the characterised phases by 0.0008 degree on the schematic core and 0.0055 degree on the extracted core (10 ps raw files). A characterisation on the schematic core took 72 to 106 s of CPU against 178 s, and the mixdown run at slow 130 s against 203 s. With these changes a CI run pinned to 2 cores still characterised at slow in about 150 s a run and headed for about 100 minutes, so a sample and its schematic reference now run at reltol 1e-3, since a sample's shift is their difference: both took 68 s at slow. The shift of slow sample 1 then read 0.832 degree at code 8 against 0.913 at 1e-4, 1.090 against 1.205 degrees at (8, 0), and its Q gain 0.015 dB less, so the model's mismatch carries about a tenth of its own size in error.
