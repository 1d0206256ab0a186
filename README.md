# ondquad

ondquad is an I/Q down-conversion macro for a duty-cycled 2.4 GHz direct-conversion receiver on IHP SG13G2. A differential 600 MHz LO drives a two-stage RC polyphase filter, a squaring-difference doubler forms cos 2wt and sin 2wt at 1.2 GHz, and a 45 degree combiner gives four 1.2 GHz phases. Each phase has its own lane of three linear driver ranks and a limiter, which brings it to a swing set by a tail current and an rppd load, so the LO amplitude at the mixers does not follow the gain of the chain. Each of two even-harmonic mixers squares a pair of the phases in its tail currents, so the 2.4 GHz LO exists only as a tail current, and converts 2.4 GHz straight to baseband. A 600 MHz quadrature error becomes a common phase shift rather than an I/Q error. A 4-bit phase trim and a 4-bit gain trim, held in a small register, set the I/Q balance in production, and a trim procedure in Tcl finds the codes with one command per measurement, so a tester can repeat it.

```
lo_p/n -> [ppf] -c,s 600M-> [doubler] -C,S 1.2G-> [4 combiner cells] -> [4 lanes: 3 ranks + limiter] -P0,P90---> [mixer I] -> bb_ip/n
                                                        ^ P45 tail split                               -P45,P135-> [mixer Q] -> bb_qp/n
rf_p/n ------------------------------------------------------------------------------------------------------------> both RF quads
iref pd ph[3:0] gn[3:0] load rst_n -> [trim_reg] -> [bias: mirrors, vcm and vrf replicas, phase dac] -> tails, gain segments
```

The four combiner cells are one cell (cir/comb.sp): three groups of unit input pairs (12, 5 and 7 units), each on its own mirror tail, into one pair of rppd loads, with no switch or cascode on a 1.2 GHz node. They share one pair of coupled nodes for C and S. The single-phase cells P0 and P90 drive 17 units with their signal and hold 7 on the gate bias; the sum cells P45 = C + S and P135 = S - C drive 12 units with C and 12 with S, so every driven pair runs at one current density. The phase code moves DC current between the C and S tails of the P45 cell through a binary current dac in the bias block, with their sum held. The gain code steers the drains of binary-weighted tail segments of the Q mixer between the quad and vdd, so the LO load stays constant.

The lo core (doubler, coupling caps, combiner cells and lanes) is drawn by one Magic Tcl script from the kit's device generators and passes DRC and LVS under signoff. Every whole-macro bench simulates its extracted netlist (capacitance only). The other blocks are hand-written SPICE on sg13_lv devices, rppd and cap_cmim, with junction areas and estimated wire loads.

## Results

The table below is the spec table of the last `signoff run signoff/ondquad.toml` (build/signoff/ondquad/spec/table.md), written into this file by `make readme-table`. Every transistor row runs the whole macro with the extracted lo core; the model rows use the model characterised on it (see Trim and model). The rows come from these benches of that run: both sideband-rejection rows, conversion gain and LO leakage from mixdown; the phase and gain after trim and the phase before trim from model_trim (model); the phase at the picked code and the model against the transistors from trim_confirm (extracted lo core); wake-up from wakeup, the supply currents from supply and powerdown (extracted lo core); the register's checks from logic_bench (Icarus) and its slacks and violations from logic_flow (routed register).

<!-- spec table: written by tools/readme_table.tcl from build/signoff/ondquad/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sideband rejection at the default trim code, typical corner (transistors) | at least 20 | 47.634 | dB | typical | 47.634 | 47.634 | met on the schematic |
| Sideband rejection at the default trim code, every corner (transistors) | at least 20 | 46.291 | dB | fast | 46.291 | 50.775 | met on the schematic |
| Voltage conversion gain, lower of I and Q (transistors) | at least -24 | -20.413 | dB | fast | -20.413 | -15.045 | met on the schematic |
| I/Q phase error after trim, worst mismatch sample (model) | at most 1 | 0.42879 | deg | slow sample 6 | 0.0021142 | 0.42879 | met on the schematic |
| I/Q gain imbalance after trim, worst mismatch sample (model) | at most 0.2 | 0.12824 | dB | slow sample 6 | 0.0022899 | 0.12824 | met on the schematic |
| I/Q phase error at the code picked from the model (extracted transistors) | at most 1 | 0.42909 | deg | typical | 0.12813 | 0.42909 | met on the schematic |
| Untrimmed phase error, model against transistors | at most 0.5 | 0.13234 | deg | fast | 0.077189 | 0.13234 | met on the schematic |
| Wake-up until the phase error stays within 1 degree of its final value (extracted transistors) | at most 200 | 110 | ns | slow | 85 | 110 | met on the schematic |
| Supply current, operating (transistors) | at most 9 | 8.3946 | mA | typical | 8.3946 | 8.3946 | met on the schematic |
| Supply current in power-down (transistors) | at most 2 | 1.3512 | uA | fast | 1.3512 | 1.3512 | met on the schematic |
| Failed checks of the trim register bench, reset test included (Icarus) | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate (routed) | at least 0 | 0.5432 | ns | typical | 0.5432 | 0.5432 | met |
| Worst setup or hold slack at the fast corner, 5% derate (routed) | at least 0 | 0.166 | ns | typical | 0.166 | 0.166 | met |
| Routing and DRC violations of the routed register | at most 0 | 0 |  | typical | 0 | 0 | met |
| LO leakage at 2.4 GHz at the RF port (transistors) | at most -60 | -118.08 | dBm | typical | -119.33 | -118.08 | met on the schematic (stretch) |
| I/Q phase error before trim, worst mismatch sample (model) | at most 2 | 1.2425 | deg | slow sample 5 | 0.039692 | 1.2425 | met on the schematic (stretch) |
<!-- end of spec table -->

The status column is signoff's own wording: it reads "met on the schematic" because the polyphase filter, the mixers and the bias block have no drawn layout. In the same runs the lo core is its extraction: the cells.spice of every analog bench under build/signoff/ondquad/spec (41 of them) opens with "lo_core, extracted by the project", the netlist that tools/reduce.tcl makes from Magic's extraction with each transistor's fingers merged into one device.

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and caps) and fast (ff, 1.32 V, 85 C, bcs). The model rows take 10 fixed-seed mismatch samples at each corner. For each sample the trim search runs on the model characterised at 1.20 V and 27 C, and the codes it picks are held while the model characterised at the corner judges them (model_trim). trim_confirm runs the same search without mismatch, then the whole macro at code 8 and at the picked codes. The LO leakage without mismatch sits at the simulator's floor and says nothing of a real part; the mismatch record gives the figure to use.

In a signoff run on the earlier machine the nominal characterisations took 70 to 140 s of wall time each on the extracted core against 51 to 111 s on the schematic core (file times under build/signoff/ondquad/spec/nominal), and the whole run took 123 CPU-minutes with its 50 sample characterisations (one at typical, two at slow and fast for each sample) on the schematic core. Those 50 on the extracted core would add about a third of their time, which would take CI past 150 CPU-minutes. So each corner's nominal laws come from the extracted core, and each mismatch sample adds what the sample moves on the schematic core (phasors::shift in tcl/phasors.tcl; model_trim and trim_confirm with --schematic-deltas lo_core). The nominal characterisations are run once per corner and shared by every sample and bench of the run.

The drawn lo core has its own configuration (signoff/lo_core.toml, kind analog): DRC, LVS and extraction of its cells, the planted layout fault (two phase routes swapped in the script, caught by LVS), and the core row, the I/Q phase error of its four 1.2 GHz outputs on the extracted netlist against 0.5 degree: 0.26, 0.05 and 0.38 degree at typical, slow and fast (signoff run of signoff/lo_core.toml with 10 ps steps, SIGNOFF PASS), and 0.40 degree at fast with 20 ps steps on the core bench alone. It is 254.8 by 166.4 um (42404 um2).

Open items, each with its best figure and the attempts made, are in signoff/pending, which CI prints: the untrimmed phase drift over supply and temperature (0.32 degree against 0.2), the conversion-gain spread (4.99 dB against 4), the 2.4 GHz tail-current spread (7.2 dB against 1.5), the limiter's margin at ff, 1.08 V, 85 C, and the extracted wiring of the 1.2 GHz nodes against its budgets. None of them is a locked row. The list also names the core row of signoff/lo_core.toml, which is met but is the project's own and awaits locking (core_phase_lock).

## Trim and model

The production trim (tcl/trim.tcl) applies an RF tone 5 MHz above 4 f_LO, fits I and Q over one 200 ns common period, and searches the phase code, the gain code and the phase code again in at most 12 measurements. A measurement is one command prefix, so the same search runs on the model, on ngspice and on a tester. The real-number model (model/ondquad_model.sv, Icarus) squares the LO phasors at the mixer tail gates into 2.4 GHz tail currents, takes their difference per mixer and applies each mixer's conversion. Its parameters come from one 87 ns whole-macro transient at the corner and sample (benches/characterise.sp) that holds five code pairs with the RF tone 40 MHz above 4 f_LO. The phase code turns the LO phasors by a fixed angle and log amplitude a code, and the Q conversion follows a law with a term for each of gain bits 0 and 1, one per unit of bits 2 and 3 and the square of the gain code, because the gain bits do not add. The fit of each 10 ns window takes the baseband tone together with the products of the RF tone with every harmonic of f_LO up to the 12th that lies below 6 GHz, because the 600 MHz that leaks past the doubler puts odd harmonics in the tail currents of the drawn core (design notes). In a signoff run on the earlier machine each nominal characterisation took 51 to 140 s of wall time on one thread, with other runs loading the machine, against a budget of 2 CPU-minutes; the two on the extracted core at the slow process took 109 and 140 s, over the budget. The equations, the search and the trim results are in doc/datasheet.rst.

## Records outside CI

Every record below runs the whole macro with the extracted lo core at code 8 unless it says otherwise, and none of them runs in CI. They were made with 10 ps steps and the RTL of the register through d_cosim, before the decks moved to 20 ps steps at trtol 7 with the register as XSPICE flip-flops (design notes: CI past its time on two cores), and have not been run since.

| Record | Result | Run |
|---|---|---|
| Crossings of process, supply and temperature, and passives against transistors | table below | `make crossings` (42.7 CPU-minutes, 24 min of wall time on two jobs) |
| Untrimmed phase drift against 1.20 V, 27 C of the same process | largest 0.22 deg at tt (1.32 V, -20 C), 0.32 deg at ss (1.08 V, 85 C) and 0.07 deg at ff (1.32 V, -20 C), against 0.2 deg, unmet at tt and ss; 0.54 deg at ss with bcs passives (1.08 V, -20 C) and 0.25 deg at ff with wcs passives (1.32 V, 85 C) | `make crossings` |
| Conversion gain over corners and crossings | -17.38 dB at typical, -13.61 to -22.37 dB over all crossings: 3.8 dB above and 4.99 dB below typical (ff, 1.08 V, 85 C), against 4 dB, unmet at that crossing; the -24 dB row holds everywhere | `make crossings` |
| 2.4 GHz tail current over corners and crossings | 42.9 to 98.4 uA, 7.2 dB, against 1.5 dB, unmet (tails bench; its device probes need the schematic names, so it runs the schematic of the lo core) | `make crossings` |
| Mismatch, 10 fixed-seed samples at each corner | phase error at code 8: sigma 0.66, 0.80 and 0.54 deg and worst 1.27, 1.33 and 1.10 deg (typical, slow, fast), against the 0.8 deg sigma above which the combiner devices would be made larger; gain imbalance sigma 0.18, 0.19 and 0.18 dB and worst 0.38, 0.36 and 0.41 dB; LO leakage at the RF port worst -90.9, -89.2 and -94.4 dBm (mean -96.6, -94.8 and -100.3 dBm), against -60 dBm | `make mismatch` (38.1 CPU-minutes, 26 min of wall time on two jobs) |
| Systematic plus 4 sigma against the trim ranges | the corrections that the nominal error plus and minus 4 sigma ask of the trims: phase -2.25 to +3.02, -2.96 to +3.40 and -1.71 to +2.61 deg, gain -0.68 to +0.74, -0.73 to +0.75 and -0.67 to +0.76 dB, inside the plan's ranges (-4.8 to +4.2 deg, -1.2 to +1.05 dB) and the built ones (-5.3 to +4.7 deg, -1.42 to +1.00 dB) | `make mismatch`, `make steps` |
| Trim steps at typical | phase 0.664 deg a code (0.662 below code 8, 0.666 above) against 0.6 within 0.1, met; gain 0.161 dB a code against 0.15 within 0.03, met; code 0 and 15 give -5.68 and +4.28 deg, gain codes 0 and 15 -1.45 and +0.97 dB; gain code 15 moves the phase by 0.73 deg | `make steps` (349 CPU-s) |
| Model against the transistors without mismatch at code pairs (3, 12), (12, 3), (5, 5), (14, 14), (0, 15) and (15, 0), none of them characterised | at typical every pair within 0.2 deg and 0.05 dB: largest differences 0.155 deg at (15, 0) and 0.022 dB at (12, 3); the model characterised on the extracted core as model_trim does, against benches/confirm.sp on the extracted core | `make model-check` |
| Production trim search on the transistors at typical, no mismatch | five measurements at the 5 MHz tone: (8, 8) -0.376 deg, (12, 8) +2.285 deg, (9, 8) +0.289 deg, (9, 12) +0.474 deg and +0.58 dB, (9, 9) +0.479 deg and +0.12 dB, ending at (9, 8) with 0.289 deg and 0.013 dB. The same search on the model at typical stays at (8, 8), where the model reads -0.287 deg and the transistors -0.384 deg at 40 MHz (trim_confirm): code 8 sits within 0.05 deg of half a step from code 9, so the model's 0.097 deg difference picks the other code. Both codes leave less than 0.4 deg | `make trim-transistors` |
| Wiring of the 1.2 GHz nodes of the drawn core against their budgets | 42.2 and 43.3 fF on the shared C nodes and 53.4 and 51.5 fF on the shared S nodes against 15; 11.1 to 12.5 fF on the squarer outputs, 13.6 to 14.1 on the combiner outputs, 16.1 and 16.7 on the limiter gates and 11.6 and 12.1 on the lane outputs against 10, unmet; the other lane nodes 6.8 to 9.1 fF, met. p and n within 1 fF except the shared and squarer nodes (1.0 to 1.9 fF) and the P90 lane's first-rank gates (1.18 fF); the four phases within 0.5 fF on every node except the first-rank gates (0.57 fF) | `make wiring` |
| Limiter margin at ff, 1.08 V, 85 C, code 8 | with the LO sources at 0.63 of their amplitude the limiter gates fall by 3.2 to 3.9 dB and the lane outputs by 1.9 to 2.4 dB; a trial at 0.4 of the amplitude (gates 9.4 to 10.4 dB lower) lowered the outputs by 7.1 to 8.1 dB, so the limiter does not switch fully there with 6 dB in hand | `make limiter` |

The crossing record (`make crossings`, extracted lo core, code 8). Slow and fast are ss_1v08_m20 and ff_1v32_85. The drift is the phase error less that of the same process at 1.20 V and 27 C, and the tail columns are the lowest and highest 2.4 GHz current of the four mixer tails in uA, from the tails bench on the schematic of the lo core.

| Corner | phase_error_signed_deg | gain_error_signed_db | gain_db | srr_db | tail_2g4_min_ua | tail_2g4_max_ua | Phase drift (deg) |
|---|---|---|---|---|---|---|---|
| tt_1v08_m20 | -0.316 | -0.016 | -16.456 | 50.756 | 71.156 | 71.387 | 0.067 |
| tt_1v32_85 | -0.420 | -0.062 | -18.837 | 45.819 | 60.514 | 60.611 | -0.037 |
| tt_1v08_85 | -0.519 | -0.049 | -20.684 | 45.439 | 46.509 | 46.575 | -0.137 |
| tt_1v32_m20 | -0.165 | -0.016 | -15.299 | 55.336 | 92.347 | 92.728 | 0.217 |
| tt_1v20_27 | -0.383 | -0.034 | -17.379 | 48.272 | 68.998 | 69.178 | 0.000 |
| ss_1v08_m20 | -0.218 | -0.010 | -14.925 | 54.029 | 73.766 | 74.007 | 0.003 |
| ss_1v32_85 | -0.367 | -0.062 | -17.555 | 46.364 | 64.373 | 64.495 | -0.145 |
| ss_1v08_85 | -0.545 | -0.048 | -19.170 | 45.197 | 48.734 | 48.773 | -0.324 |
| ss_1v32_m20 | 0.078 | -0.011 | -13.607 | 60.572 | 98.035 | 98.367 | 0.300 |
| ss_1v20_27 | -0.221 | -0.027 | -15.939 | 52.139 | 72.652 | 72.814 | 0.000 |
| ff_1v08_m20 | -0.542 | -0.009 | -17.762 | 46.461 | 67.081 | 67.346 | -0.035 |
| ff_1v32_85 | -0.449 | -0.048 | -20.281 | 46.360 | 55.305 | 55.407 | 0.057 |
| ff_1v08_85 | -0.552 | -0.037 | -22.373 | 45.585 | 42.878 | 43.117 | -0.046 |
| ff_1v32_m20 | -0.435 | -0.007 | -16.739 | 48.377 | 84.470 | 84.894 | 0.072 |
| ff_1v20_27 | -0.506 | -0.022 | -18.726 | 46.745 | 63.992 | 64.194 | 0.000 |
| ss_bcs_1v08_m20 | -0.759 | -0.013 | -19.028 | 43.521 | 47.996 | 48.212 | -0.538 |
| ff_wcs_1v32_85 | -0.260 | -0.047 | -16.694 | 49.057 | 84.640 | 84.775 | 0.247 |

The wiring record (`make wiring`) sums, for each 1.2 GHz net of the extracted lo core, every capacitor of the netlist on it, so a coupling capacitor between two such nets counts on both. The MIM capacitors, which the netlist holds as devices, are not counted. The budgets are 15 fF on the shared combiner nodes (kcp, kcn, ksp, ksn) and 10 fF on the squarer outputs, the combiner outputs, the nodes of each lane (g1, d1, g2, d2, g3, d3, gl) and the lane outputs. The p and n nets of a pair must agree within 1 fF, and the four phases of a node within 0.5 fF, taken over the p nets and over the n nets apart. The table marks each figure met or unmet, and the target fails only when the netlist is missing, unreadable or lacks a listed net.

The limiter bench runs the whole macro twice at code 8, first with the normal LO and then with the LO sources lowered to lo_scale (0.63) of their amplitude, and fits the 1.2 GHz amplitude across the limiter gates and the lane outputs over 35 to 50 ns. The register is taken as kit cells in this bench, because the co-simulated RTL runs once in an ngspice process. The gates are saved under the flat names of the extracted core (xl0_glp) and under their schematic names.

## Trim register

The register holds the phase and gain codes, captured on the rising edge of load and set to 8 while rst_n is low. The whole-macro benches run it as XSPICE flip-flops (cir/trim_reg_xspice.sp), which a unit test holds to the RTL in Icarus on one input sequence, except powerdown, which takes the Yosys netlist of kit cells written as SPICE by `write_spice` (build/trim_reg_cells.sp, 8 sg13g2_dfrbpq_1 and 4 sg13g2_inv_1). The logic_flow bench takes the register through the stock OpenROAD flow for ihp-sg13g2 with load as a 20 ns clock, 5% early and late derates, and the slow and fast libraries timed together.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Worst setup or hold slack, slow library (1.08 V, 125 C), routed | 0 ns min | 0.543 ns (hold; setup 9.13 ns) | logic_flow |
| Worst setup or hold slack, fast library (1.32 V, -40 C), routed | 0 ns min | 0.166 ns (hold at an output; setup 9.58 ns) | logic_flow |
| Routing and DRC violations | 0 max | 0, with the 13 markers of the kit's global density rules counted apart | logic_flow |

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| lo_p, lo_n | in | 600 MHz, 0 dBm available from 2 x 50 ohm, AC-coupled on chip |
| rf_p, rf_n | in | 2.4 GHz from 2 x 50 ohm, AC-coupled on chip |
| bb_ip, bb_in, bb_qp, bb_qn | out | each pin drives 1 pF in parallel with 10 kohm |
| iref | in | 50 uA into the pin from a source that stays on in power-down. In power-down the pin is held near vss, and the 50 uA flows to vss. |
| pd | in | high powers the macro down |
| ph[3:0], gn[3:0] | in | phase and gain codes, captured on the rising edge of load |
| load, rst_n | in | capture strobe, and reset of both codes to 8 |

The trim register (rtl/trim_reg.sv) is checked in Icarus by benches/trim_reg_tb.sv, with the real-number model on its outputs. The testbench requires that only a rising edge of load takes the pins, that rst_n low gives code 8 at once whatever load and the pins do, that no output bit is x or z after the first falling edge of rst_n, and that on an ideal plant the phase and gain errors rise with every step of their codes. It prints `failures = N` for the logic_bench row, and `make logic` runs it outside signoff.

The phase error is (phi_Q - phi_I) - 90 degrees, wrapped to +-180, and the gain imbalance 20 log(A_Q/A_I), from least-squares sine fits of the differential outputs over whole 25 ns periods. The benches print both as magnitudes. Conversion gain is the lower of the I and Q amplitudes over the differential RF amplitude at the pins.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: ppf, sc (the matched source-coupled cell of the doubler) and sch (its half-current twin), comb (the combiner cell of three unit groups), lane (three driver ranks and a limiter), doubler, lo_core (the doubler, the coupled nodes, the four combiner cells and the four lanes), mixer, bias (mirrors, vcm and vrf replicas, the phase dac), ondquad, and the register as XSPICE flip-flops |
| rtl/ | trim_reg.sv |
| benches/ | ngspice decks (mixdown, supply, powerdown, wakeup, core with the lo core between the filter and the mixers, characterise and confirm for the model and trim benches, and the margins, tails, steps and limiter records) and the Icarus testbench of the trim register |
| model/ | the real-number model of the macro and its one-tone top |
| tcl/ | raw file reader, sine fit, I/Q, core-phase, tail-current, trim-step and limiter figures used as bench post-processing, the model's characterisation (phasors.tcl), the production trim search (trim.tcl), the model_trim and trim_confirm commands (trimbench.tcl), the record tables and the wiring record of the extracted lo core (wiring.tcl) |
| tests/ | tcltest suite of the measurement code, with its inputs in tests/cases, and the planted faults in tests/faults, each a patch that signoff applies to a copy |
| tools/, mk/ | register synthesis and its SPICE netlist, the register testbench's run script, the reduction of the extracted core (tools/reduce.tcl: fingers merged into one device, 1 Tohm on every node), datasheet plots and the README table, make rules |
| flow/ | the register's OpenROAD flow: configuration, SDC, step hooks, the run script and the reader of its figures |
| layout/ | the Magic Tcl script that draws the lo core (layout/lo_core.tcl), the extraction settings, its GDS fix-up and the picture of the layout |
| signoff/ | the configurations of the macro and of the drawn lo core, the locked limits and the pending list |
| records/ | configurations of the crossing and mismatch records, which CI does not run |
| doc/ | datasheet, design review and design notes |

## Build and test

The main job, the whole macro at typical with its figures printed (conversion, phase and gain at code 8, supply current) followed by the production trim on the model characterised at typical, is

    make typical

The test command is

    make check

It builds the register (Yosys netlist of kit cells and its SPICE view) and the lo core's layout, runs the tcltest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what is missing and calls it.

| Target | Runs |
|---|---|
| `make crossings` | mixdown and tails benches at every corner of records/crossings.toml, into build/records/crossings.md |
| `make mismatch` | 10 mismatch samples of the mixdown bench at each corner, into build/records/mismatch.md |
| `make steps` | the steps bench at typical |
| `make limiter` | the limiter bench at ff_1v08_85, into build/records/limiter.txt |
| `make wiring` | extraction of the drawn lo core and the wiring capacitance of its 1.2 GHz nodes, into build/records/wiring.md |
| `make records` | the mixdown bench at the slow and fast corners |
| `make model-check` | the model_check bench at typical: the model characterised as model_trim does against benches/confirm.sp at six code pairs, into build/records/model_check.md (7 minutes of wall time on one thread) |
| `make trim-transistors` | the production trim search on the whole macro at typical, with the 5 MHz tone (trim_transistors bench, 21 minutes of wall time on one thread for its five measurements) |
| `make flow` | the logic_flow bench alone: flow/trim_reg.sh runs the flow's own Makefile from $FLOW_HOME with flow/config.mk on two cores in the bench folder, then its KLayout DRC, and prints slack_slow_ns, slack_fast_ns and violations (about one minute) |
| `make logic` | the register testbench outside signoff |
| `make datasheet` | the plots of doc/datasheet.rst, from fresh typical mixdown and model_trim runs and the values of the last signoff run (needs matplotlib for python3, from PyPI) |
| `make layout-image` | doc/img/lo_core_layout.png, drawn by KLayout from the core's GDS |
| `make readme-table` | the results table of this file, from the spec table of the last signoff run |

The last CI run, in a fresh clone beside the shared project folder with an empty HOME, ran on 2 cores of a machine with 2.0 GHz Xeon cores (`taskset -c 0,1`, so signoff took 2 jobs) and took 4465 s of wall time (1 h 14 min 25 s under `/usr/bin/time -v .ci/run`) and 127.4 CPU-minutes of user time (1.0 of system time), with every whole-macro bench on the extracted lo core. It ended SIGNOFF PASS for lo_core and for ondquad, the lock check passed in both, and its spec table is the one above. The ondquad spec check took 3194 s, of which model_trim took about 38 minutes (typical 8, slow 15 and fast 15), and its faults check 891 s. That is within the 150 CPU-minute budget and the 120 minute limit on 2 cores, but well past the 30 minute aim, which would need 5 cores or more (ci_time in signoff/pending). The run is this short because the whole-macro decks step at 20 ps with trtol 7 and the register as XSPICE flip-flops, and a mismatch sample's shift is characterised at reltol 1e-3 (design notes: CI past its time on two cores). Before that, the same benches took 240.1 CPU-minutes and 4278 s on all 8 cores of the same machine, and a run on 2 cores was stopped after 47 minutes with the slow samples just done and the fast ones to come. The run before the extracted core took 1640 s and 130 CPU-minutes on an earlier machine, and the run before the model and the flow 562 s and 29.3 CPU-minutes.

The project needs `signoff`, the sign-off command of this machine, and only its last line SIGNOFF PASS means signed off. The open items of signoff/pending have keys without a colon, so they are the project's own figures, which signoff does not judge; a check of signoff that fails and is listed there ends the run SIGNOFF OPEN. It also needs ngspice 45 with XSPICE and KLU, Icarus Verilog, Yosys, Magic, Netgen, KLayout, tclsh 8.6 with tcllib, the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk), and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow, platform ihp-sg13g2). `.ci/run` stops with a message when OpenROAD or the flow scripts are missing.
