# ondquad

ondquad is an I/Q down-conversion macro for a duty-cycled 2.4 GHz direct-conversion receiver on IHP SG13G2. A differential 600 MHz LO drives a two-stage RC polyphase filter, a squaring-difference doubler forms cos 2wt and sin 2wt at 1.2 GHz, and a 45 degree combiner gives four 1.2 GHz phases. Two driver ranks and a limiter rank bring each phase to a fixed swing, set by a tail current and an rppd load, so the LO amplitude at the mixers does not follow the gain of the chain. Each of two even-harmonic mixers squares a pair of the phases in its tail currents, so the 2.4 GHz LO exists only as a tail current, and converts 2.4 GHz straight to baseband. A 600 MHz quadrature error becomes a common phase shift rather than an I/Q error. A 4-bit phase trim and a 4-bit gain trim, held in a small register, set the I/Q balance in production.

Every block is hand-written SPICE on sg13_lv devices, rppd and cap_cmim, with junction areas and estimated wire loads. The lo core (doubler, combiner, driver and limiter) is drawn by a Magic Tcl script and passes DRC and LVS, but its extracted netlist keeps about 60% of the LO at typical and far less at the fast corner, so the whole-macro figures below are from the schematic.

```
lo_p/n -> [ppf] -c,s 600M-> [doubler] -C,S 1.2G-> [combiner] -> [driver] -> [limiter] -P0,P90---> [mixer I] -> bb_ip/n
                                                     ^ ph[3:0]                        -P45,P135-> [mixer Q] -> bb_qp/n
rf_p/n ----------------------------------------------------------------------------------------> both RF quads
iref pd ph[3:0] gn[3:0] load rst_n -> [trim_reg] -> [bias] -> tails, replica lines, trim segments
```

The four combiner cells share one pair of coupled nodes for C and S. P45 = C + S and P135 = S - C come from sum cells (sct), P0 and P90 from single-input cells (scw) whose unequal pairs give the sum cells' amplitude with the same width, current and load. Every device of these cells drains through a switch scaled to its current, so the trim segments share one cascode pole with the main devices.

## Results

The table below is the spec table of the last `signoff run signoff/ondquad.toml` (build/signoff/ondquad/spec/table.md), written into this file by `make readme-table`. Every figure comes from the schematic of every block, with junction areas and estimated wire loads, or from the model characterised on it. The rows that the specification binds to extracted transistors (trimmed phase and wake-up) are met on the schematic of the lo core, because the whole macro on the extracted core does not hold its rows yet (see below and signoff/pending).

<!-- spec table: written by tools/readme_table.tcl from build/signoff/ondquad/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sideband rejection at the default trim code, typical corner (transistors) | at least 20 | 65.507 | dB | typical | 65.507 | 65.507 | met on the schematic |
| Sideband rejection at the default trim code, every corner (transistors) | at least 20 | 44.327 | dB | slow | 44.327 | 65.507 | met on the schematic |
| Voltage conversion gain, lower of I and Q (transistors) | at least -24 | -21.843 | dB | fast | -21.843 | -14.451 | met on the schematic |
| I/Q phase error after trim, worst mismatch sample (model) | at most 1 | 0.86554 | deg | fast sample 9 | 0.0072251 | 0.86554 | met on the schematic |
| I/Q gain imbalance after trim, worst mismatch sample (model) | at most 0.2 | 0.14654 | dB | fast sample 8 | 0.0015329 | 0.14654 | met on the schematic |
| I/Q phase error at the code picked from the model (extracted transistors) | at most 1 | 0.26375 | deg | fast | 0.015423 | 0.26375 | met on the schematic |
| Untrimmed phase error, model against transistors | at most 0.5 | 0.017345 | deg | typical | 0.0023872 | 0.017345 | met on the schematic |
| Wake-up until the phase error stays within 1 degree of its final value (extracted transistors) | at most 200 | 160 | ns | slow | 105 | 160 | met on the schematic |
| Supply current, operating (transistors) | at most 9 | 8.0764 | mA | typical | 8.0764 | 8.0764 | met on the schematic |
| Supply current in power-down (transistors) | at most 2 | 0.97531 | uA | fast | 0.97531 | 0.97531 | met on the schematic |
| Failed checks of the trim register bench, reset test included (Icarus) | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate (routed) | at least 0 | 0.5432 | ns | typical | 0.5432 | 0.5432 | met |
| Worst setup or hold slack at the fast corner, 5% derate (routed) | at least 0 | 0.166 | ns | typical | 0.166 | 0.166 | met |
| Routing and DRC violations of the routed register | at most 0 | 0 |  | typical | 0 | 0 | met |
| LO leakage at 2.4 GHz at the RF port (transistors) | at most -60 | -126.33 | dBm | slow | -136.57 | -126.33 | met on the schematic (stretch) |
| I/Q phase error before trim, worst mismatch sample (model) | at most 2 | 1.6737 | deg | slow sample 4 | 0.061301 | 1.6737 | met on the schematic (stretch) |
<!-- end of spec table -->

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and caps) and fast (ff, 1.32 V, 85 C, bcs). The model rows take 10 fixed-seed mismatch samples at each corner. For each sample the trim search runs on the model characterised at 1.20 V and 27 C, and the codes it picks are held while the model characterised at the corner judges them (model_trim). trim_confirm runs the same search without mismatch, then the whole macro at code 8 and at the picked codes. The LO leakage without mismatch sits at the simulator's floor and says nothing of a real part; the mismatch record gives the figure to use.

The drawn lo core has its own configuration (signoff/lo_core.toml): DRC, LVS and extraction of its eight cells, and the I/Q phase error of its four outputs on the extracted netlist, which reads 1.34 degrees against 0.5 at typical, unmet, with 197 mV at the core outputs (core bench).

The wiring record (`make wiring`) sums, for each 1.2 GHz net of the extracted lo core, every capacitor of the netlist on it, so a coupling capacitor between two such nets counts on both. The MIM capacitors, which the netlist holds as devices, are not counted. The budgets are 15 fF on the shared combiner nodes (kcp, kcn, ksp, ksn) and 10 fF on the squarer outputs, the combiner outputs, the nodes of each lane (g1, d1, g2, d2, g3, d3, gl) and the lane outputs. The p and n nets of a pair must agree within 1 fF, and the four phases of a node within 0.5 fF, taken over the p nets and over the n nets apart. The table marks each figure met or unmet, and the target fails only when the netlist is missing, unreadable or lacks a listed net.

The limiter bench runs the whole macro twice at code 8, first with the normal LO and then with the LO sources lowered to lo_scale (0.63) of their amplitude, and fits the 1.2 GHz amplitude across the limiter gates and the lane outputs over 35 to 50 ns. The register is taken as kit cells in this bench, because the co-simulated RTL runs once in an ngspice process. The gates are saved under their schematic names and under the flat names of an extracted core (xl0_glp), because signoff maps probe names only into a drawn cell that the deck instantiates itself. records/extracted.toml holds the same crossing, so the bench can run with the extracted core in place.

## Trim and model

The production trim (tcl/trim.tcl) applies an RF tone 5 MHz above 4 f_LO, fits I and Q over one 200 ns common period, and searches the phase code, the gain code and the phase code again in at most 12 measurements. A measurement is one command prefix, so the same search runs on the model, on ngspice and on a tester. The real-number model (model/ondquad_model.sv, Icarus) squares the LO phasors at the mixer tail gates into 2.4 GHz tail currents, takes their difference per mixer and applies each mixer's conversion. Its parameters come from one 87 ns whole-macro transient at the corner and sample (benches/characterise.sp) that holds five code pairs with the RF tone 40 MHz above 4 f_LO. The phase code turns the LO phasors by a fixed angle and log amplitude a code, and the Q conversion follows a law with a term for each of gain bits 0 and 1, one per unit of bits 2 and 3 and the square of the gain code, because the gain bits do not add. In the CI run each of the 50 characterisations took 60 to 99 s of wall time on one thread, against a budget of 2 CPU-minutes. The equations, the search and the trim results are in doc/datasheet.rst.

## Records outside CI

| Record | Result | Run |
|---|---|---|
| Crossings of process, supply and temperature, and passives against transistors | table below | `make crossings` |
| Untrimmed phase drift against 1.20 V, 27 C of the same process | largest 0.69 deg at tt (1.32 V, -20 C), 1.16 deg at ss (1.32 V, -20 C) and 0.80 deg at ff (wcs passives, 1.32 V, 85 C), against 0.2 deg, unmet; 0.13 and 0.04 deg at the slow and fast corners | `make crossings` |
| Conversion gain over corners and crossings | -17.72 dB at typical, -13.98 to -23.68 dB over all crossings: 3.7 dB above and 6.0 dB below typical (ff, 1.08 V, 85 C), against 4 dB, unmet at that crossing | `make crossings` |
| 2.4 GHz tail current over corners and crossings | 30.1 to 90.4 uA, 9.6 dB, against 1.5 dB, unmet | `make crossings` (tails bench) |
| Mismatch, 10 fixed-seed samples at each corner | phase sigma 0.77, 0.76 and 0.72 deg and worst 1.11, 1.63 and 1.58 deg (typical, slow, fast), against 0.8 deg; gain sigma 0.14, 0.15 and 0.15 dB and worst 0.20, 0.25 and 0.27 dB; LO leakage worst -93.7, -90.7 and -99.0 dBm | `make mismatch` |
| Systematic plus 4 sigma against the trim ranges | phase corrections of -3.1 to +3.0 deg at typical, -3.7 to +2.3 deg at slow and -2.5 to +3.2 deg at fast, inside the built range of -3.82 to +3.56 deg from code 8; gain -0.64 to +0.60 dB, inside | `make mismatch`, `make steps` |
| Trim steps at typical | phase 0.492 deg a code (0.478 below code 8, 0.508 above), gain 0.120 dB a code (-1.04 to +0.76 dB), phase moved 0.75 deg by gain code 15 | `make steps` |
| Model against the transistors without mismatch at code pairs (3, 12), (12, 3), (5, 5), (14, 14), (0, 15) and (15, 0), none of them characterised | at typical every pair within 0.2 deg and 0.05 dB, largest differences 0.141 deg at (12, 3) and 0.020 dB at (3, 12); at slow 0.337 deg at (15, 0) and 0.274 deg at (5, 5), unmet, and at fast 0.202 deg at (15, 0), unmet, with 0.043 dB or less | `make model-check`, and the model_check bench at slow and fast |
| Production trim search on the transistors at typical, no mismatch | the same five measurements and codes (8, 8) as on the model, 0.034 deg and 0.009 dB with the 5 MHz tone, against 0.033 deg and 0.007 dB on the model; about 3 CPU-minutes a measurement | `make trim-transistors` |
| Whole macro on the extracted lo core | conversion gain -22.2, -15.7 and -37.0 dB and phase error at code 8 1.62, 1.80 and 1.01 deg at typical, slow and fast: the fast corner misses the -24 dB row, because the chain no longer reaches limiting there | `make extracted` |
| Limiter margin at ff, 1.08 V, 85 C, code 8 (schematic) | with the LO sources at 0.63 of their amplitude the limiter gates fall by 6.26 to 6.41 dB, from 159 to 174 mV, and the lane outputs by 4.78 to 5.16 dB (worst P90), from 200 to 212 mV. The limiter does not switch fully at this crossing and passes most of the drop | `make limiter` |
| CPU time of one whole-macro mixdown (75 ns) | about 60 s at typical | `signoff sim ... mixdown --corner typical` |
| Time of one characterisation of the model (87 ns) | 60 to 99 s of wall time on one thread over the 50 runs of model_trim in CI, against 2 CPU-minutes | file times of the CI run |
| CPU time of the wake-up run (285 ns) | about 4 minutes at slow (budget 8 CPU-minutes) | `signoff sim ... wakeup --corner slow` |

The crossing record (`make crossings`, schematic, code 8). Slow and fast are ss_1v08_m20 and ff_1v32_85. The drift is the phase error less that of the same process at 1.20 V and 27 C, and the tail columns are the lowest and highest 2.4 GHz current of the four mixer tails in uA.

| Corner | phase_error_signed_deg | gain_error_signed_db | gain_db | srr_db | tail_2g4_min_ua | tail_2g4_max_ua | Phase drift (deg) |
|---|---|---|---|---|---|---|---|
| tt_1v08_m20 | 0.297 | -0.006 | -16.531 | 51.662 | 68.577 | 68.643 | 0.261 |
| tt_1v32_85 | 0.011 | 0.002 | -19.368 | 75.993 | 49.767 | 50.163 | -0.025 |
| tt_1v08_85 | -0.089 | 0.048 | -20.502 | 50.826 | 40.063 | 40.790 | -0.124 |
| tt_1v32_m20 | 0.728 | -0.008 | -16.391 | 43.922 | 78.874 | 78.934 | 0.692 |
| tt_1v20_27 | 0.036 | -0.007 | -17.721 | 65.507 | 62.412 | 62.473 | 0.000 |
| ss_1v08_m20 | 0.686 | -0.018 | -14.451 | 44.327 | 75.556 | 75.784 | 0.126 |
| ss_1v32_85 | 0.261 | -0.017 | -17.390 | 52.094 | 58.609 | 58.833 | -0.299 |
| ss_1v08_85 | 0.094 | 0.019 | -18.133 | 57.182 | 48.017 | 48.460 | -0.466 |
| ss_1v32_m20 | 1.717 | -0.016 | -13.984 | 36.471 | 90.282 | 90.420 | 1.157 |
| ss_1v20_27 | 0.560 | -0.014 | -15.689 | 46.097 | 70.753 | 70.854 | 0.000 |
| ff_1v08_m20 | -0.303 | 0.001 | -18.590 | 51.551 | 59.539 | 59.597 | 0.073 |
| ff_1v32_85 | -0.331 | 0.042 | -21.843 | 48.458 | 39.842 | 40.501 | 0.044 |
| ff_1v08_85 | -0.493 | 0.109 | -23.683 | 42.379 | 30.051 | 31.058 | -0.117 |
| ff_1v32_m20 | -0.105 | -0.001 | -18.582 | 60.746 | 66.781 | 66.827 | 0.271 |
| ff_1v20_27 | -0.376 | 0.002 | -19.792 | 49.677 | 53.125 | 53.191 | 0.000 |
| ss_bcs_1v08_m20 | 0.334 | 0.001 | -19.246 | 50.709 | 45.640 | 45.691 | -0.226 |
| ff_wcs_1v32_85 | -1.177 | -0.021 | -17.316 | 39.704 | 70.695 | 71.299 | -0.802 |

## Trim register

The register holds the phase and gain codes, captured on the rising edge of load and set to 8 while rst_n is low. The benches run its RTL through d_cosim, except powerdown, which takes the Yosys netlist of kit cells written as SPICE by `write_spice` (build/trim_reg_cells.sp, 8 sg13g2_dfrbpq_1 and 4 sg13g2_inv_1). The logic_flow bench takes the register through the stock OpenROAD flow for ihp-sg13g2 with load as a 20 ns clock, 5% early and late derates, and the slow and fast libraries timed together.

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
| iref | in | 50 uA into the pin from a source that stays on in power-down |
| pd | in | high powers the macro down |
| ph[3:0], gn[3:0] | in | phase and gain codes, captured on the rising edge of load |
| load, rst_n | in | capture strobe, and reset of both codes to 8 |

The trim register (rtl/trim_reg.sv) is checked in Icarus by benches/trim_reg_tb.sv, with the real-number model on its outputs. The testbench requires that only a rising edge of load takes the pins, that rst_n low gives code 8 at once whatever load and the pins do, that no output bit is x or z after the first falling edge of rst_n, and that on an ideal plant the phase and gain errors rise with every step of their codes. It prints `failures = N` for the logic_bench row, and `make logic` runs it outside signoff.

The phase error is (phi_Q - phi_I) - 90 degrees, wrapped to +-180, and the gain imbalance 20 log(A_Q/A_I), from least-squares sine fits of the differential outputs over whole 25 ns periods. The benches print both as magnitudes. Conversion gain is the lower of the I and Q amplitudes over the differential RF amplitude at the pins.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: ppf, sc (the matched source-coupled cell) and sch (its half-current twin), sct and scw (the sum and single-phase combiner cells with phase-trim segments), amp and lim (the driver and limiter cells), doubler, lo_core (the combiner and one lane of driver and limiter cells a phase), mixer, bias, ondquad, and the d_cosim wrapper of the register |
| rtl/ | trim_reg.sv |
| benches/ | ngspice decks (mixdown, supply, powerdown, wakeup, core with the lo core between the filter and the mixers, characterise and confirm for the model and trim benches, and the margins, tails, steps and limiter records) and the Icarus testbench of the trim register |
| model/ | the real-number model of the macro and its one-tone top |
| tcl/ | raw file reader, sine fit, I/Q, core-phase, tail-current, trim-step and limiter figures used as bench post-processing, the model's characterisation (phasors.tcl), the production trim search (trim.tcl), the model_trim and trim_confirm commands (trimbench.tcl), the record tables and the wiring record of the extracted lo core (wiring.tcl) |
| tests/ | tcltest suite of the measurement code, with its inputs in tests/cases |
| tools/, mk/ | register synthesis and its SPICE netlist, the register testbench's run script, datasheet plots and the README table, make rules |
| flow/ | the register's OpenROAD flow: configuration, SDC, step hooks, the run script and the reader of its figures |
| layout/ | the Magic Tcl script that draws the lo core, its GDS fix-up and the picture of the layout |
| signoff/ | the configurations of the macro and of the drawn lo core, the locked limits and the pending list |
| records/ | configurations of the crossing and mismatch records, which CI does not run |
| doc/ | datasheet, design review and design notes |

## Build and test

The main job, the whole macro at typical with its figures printed (conversion, phase and gain at code 8, supply current) followed by the production trim on the model characterised at typical, is

    make typical

The test command is

    make check

It builds the register (Icarus model for d_cosim, Yosys netlist of kit cells and its SPICE view) and the lo core's layout, runs the tcltest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what is missing and calls it.

| Target | Runs |
|---|---|
| `make crossings` | mixdown and tails benches at every corner of records/crossings.toml, into build/records/crossings.md |
| `make mismatch` | 10 mismatch samples of the mixdown bench at each corner, into build/records/mismatch.md |
| `make steps` | the steps bench at typical |
| `make limiter` | the limiter bench at ff_1v08_85, into build/records/limiter.txt |
| `make wiring` | extraction of the drawn lo core and the wiring capacitance of its 1.2 GHz nodes, into build/records/wiring.md |
| `make extracted` | the mixdown bench at the three corners with the drawn lo core in place of its schematic (records/extracted.toml) |
| `make records` | the mixdown bench at the slow and fast corners |
| `make model-check` | the model_check bench at typical: the model characterised as model_trim does against benches/confirm.sp at six code pairs, into build/records/model_check.md |
| `make trim-transistors` | the production trim search on the whole macro at typical, with the 5 MHz tone (trim_transistors bench, about 4 CPU-minutes a measurement) |
| `make flow` | the logic_flow bench alone: flow/trim_reg.sh runs the flow's own Makefile from $FLOW_HOME with flow/config.mk on two cores in the bench folder, then its KLayout DRC, and prints slack_slow_ns, slack_fast_ns and violations (about one minute) |
| `make logic` | the register testbench outside signoff |
| `make datasheet` | the plots of doc/datasheet.rst, from fresh typical mixdown and model_trim runs and the values of the last signoff run (needs matplotlib for python3, from PyPI) |
| `make readme-table` | the results table of this file, from the spec table of the last signoff run |

A CI run in a fresh clone with an empty HOME, on an 8-core machine, took 1640 s of wall time by its own count (27 min 20 s under `/usr/bin/time -v bash .ci/run`) and 130 CPU-minutes of user time. It ended SIGNOFF PASS for ondquad and SIGNOFF OPEN for lo_core. Most of the time goes to model_trim (50 characterisations over 30 samples) and trim_confirm with its planted fault. An earlier run of the same benches took 1327 s and 104 CPU-minutes, and the run before the model and the flow 562 s and 29.3 CPU-minutes.

The project needs `signoff`, the sign-off command of this machine, and only its last line SIGNOFF PASS means signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, KLU and the Icarus co-simulation library, Icarus Verilog, Yosys, Magic, Netgen, KLayout, tclsh 8.6 with tcllib, the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk), and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow, platform ihp-sg13g2). `.ci/run` stops with a message when OpenROAD or the flow scripts are missing.
