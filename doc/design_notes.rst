Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix. Figures come from schematic runs with `signoff sim` at the corner named, unless stated otherwise.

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

With the reference current fixed, every rank's gain goes as R/Vov and the squarer's as (a/Vov)^2, so the lo swing and the mixer's modulation fall together at ff, 85 C and 1.32 V. Conversion gain is -13.8 dB at slow, -23.5 dB at typical and -37.5 dB at fast, a spread of 23.7 dB against the 5 dB budget. The sideband rejection holds (26.2 to 28.6 dB). The fix that the plan names is a constant-gm reference on rppd for the tails, which makes gm times R a ratio of resistors and brings a start-up row. It is not built yet, and the row stands in signoff/pending.

Phase trim narrower and less uniform than planned
-------------------------------------------------

The steps bench at typical reads the untrimmed phase error as -0.68, 1.32 and 5.03 degrees at phase codes 0, 8 and 15. From code 8 the trim reaches -2.0 to +3.7 degrees, against the planned -4.8 to +4.2, and a code step is worth 0.25 degree below code 8 and 0.53 degree above it, against 0.6 planned. Because the error at code 8 is positive, the short side of the range is the one that corrects it. The gain trim reaches -1.02 to +0.64 dB from code 8 (planned -1.2 to +1.05), at 0.128 dB a step below code 8 and 0.091 dB above.

Gain trim moves the phase
-------------------------

At phase code 8 the phase error reads 1.72 degrees at gain code 0, 1.32 at code 8 and 1.84 at code 15, so both ends of the gain trim move the phase by about 0.4 to 0.5 degree against the goal of 0.03 degree a step. The move is not monotonic in the code, and reloading code 8 afterwards returns 1.32 degrees, so it is not a settling effect. The trim search, which runs phase, gain and phase again, must allow for this cross-coupling.
