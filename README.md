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

Figures from `signoff sim signoff/ondquad.toml BENCH --corner CORNER` and the records named in the last column, on the schematic, except the last three rows, which run on the extracted lo core (`signoff sim signoff/lo_core.toml core` and `make extracted`). The phase error and gain imbalance are untrimmed, at code 8.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Sideband rejection at code 8 | 20 dB min | 48.5 dB | 36.4 dB | 46.3 dB | mixdown |
| Conversion gain | -24 dB min | -16.97 dB | -13.82 dB | -21.15 dB | mixdown |
| I/Q phase error at code 8 | | 0.43 deg | 1.67 deg | 0.32 deg | mixdown |
| I/Q gain imbalance at code 8 | | 0.01 dB | 0.07 dB | 0.07 dB | mixdown |
| LO leakage at the RF port, no mismatch (stretch) | -60 dBm max | -132.3 dBm | -128.2 dBm | -136.3 dBm | mixdown |
| LO leakage at the RF port, worst of 10 mismatch samples | | -92.9 dBm | -90.3 dBm | -98.2 dBm | mixdown, `make mismatch` |
| Wake-up | 200 ns max | 140 ns | 180 ns | 100 ns | wakeup |
| Supply current | 9 mA max | 8.41 mA | | | supply |
| Power-down current | 2 uA max | | | 0.97 uA | powerdown |
| I/Q phase error of the four lo core outputs (extracted core) | 0.5 deg max, own row | 1.85 deg, unmet | | | core (signoff/lo_core.toml) |
| Conversion gain, whole macro on the extracted core | -24 dB min | -21.8 dB | -17.1 dB | -36.6 dB, unmet | `make extracted`, outside CI |
| I/Q phase error at code 8, whole macro on the extracted core | | 2.2 deg | 1.7 deg | 1.7 deg | the same runs |

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and caps) and fast (ff, 1.32 V, 85 C, bcs). The LO leakage without mismatch sits at the simulator's floor and says nothing of a real part; the mismatch samples give the figure to use. Wake-up is bound on extracted transistors, and the extracted core does not work yet, so the wake-up row is met on the schematic only. The rows on trimmed phase and gain (model and extracted), model agreement and the trim register's bench and flow are not built yet. Every open item stands in `signoff/pending`, which CI prints.

The extracted lo core (capacitance only) carries 108 to 114 fF of wiring on its shared combiner nodes, 42 to 45 fF on the combiner outputs and 27 to 31 fF on the squarer outputs, against 5 to 15 fF in the design, most of it inside the combiner and doubler cells, on their input quads, segment gates and cascode switches. Each phase runs in its own lane from its combiner cell through its driver and limiter, so the four phases see equal loads. The doubler's input dividers take their shunt from the drawn wiring, which the schematic models with 40 and 45 fF estimates. At typical the core outputs carry 201 mV against 332 mV on the schematic without wire loads, and the core row reads 1.85 degrees (core bench). The whole macro on the extracted core reads -21.8 dB at typical and -17.1 dB at slow, but -36.6 dB at fast, where the chain no longer reaches limiting (`make extracted`, the mixdown bench with the drawn core in place of its schematic). The first drawn core, routed in long channels, gave -74 dB at typical, and the next ones 27 mV and 112 mV at the core outputs. The benches of ondquad therefore keep the schematic of the core until the cells' inner wiring comes down.

## Records outside CI

| Record | Result | Run |
|---|---|---|
| Crossings of process, supply and temperature, and passives against transistors | table below | `make crossings` |
| Untrimmed phase drift against 1.20 V, 27 C of the same process | largest 1.11 deg at tt (1.08 V, -20 C), 1.78 deg at ss (1.32 V, -20 C) and 1.08 deg at ff (wcs passives, 1.32 V, 85 C), against 0.2 deg, unmet (0.65, 1.41 and 0.44 deg before the combiner quads were made larger) | `make crossings` |
| Conversion gain over corners and crossings | -16.97 dB at typical, -13.49 to -23.77 dB over all crossings: 3.5 dB above and 6.8 dB below typical (ff, 1.08 V, 85 C), against 4 dB, unmet at that crossing (5.4 dB before) | `make crossings` |
| 2.4 GHz tail current over corners and crossings | 29.4 to 96.5 uA, 10.3 dB, against 1.5 dB, unmet (8.8 dB before) | `make crossings` (tails bench) |
| Mismatch, 10 fixed-seed samples at each corner | phase sigma 0.76, 1.29 and 0.72 deg and worst 1.34, 4.28 and 1.12 deg (typical, slow, fast), against 0.8 deg, unmet at slow; gain sigma 0.14, 0.14 and 0.15 dB and worst 0.23, 0.25 and 0.30 dB | `make mismatch` |
| Systematic plus 4 sigma against the trim ranges | phase corrections of -3.5 to +2.6 deg at typical and -3.2 to +2.6 deg at fast, inside the built range of -4.4 to +3.5 deg from code 8, but -3.5 to +6.8 deg at slow, outside it; gain -0.66 to +0.65 dB, inside | `make mismatch`, `make steps` |
| Trim steps at typical | phase 0.525 deg a code (0.548 below code 8, 0.500 above, -3.95 to +3.92 deg of phase error over the range), gain 0.122 dB a code (-1.06 to +0.76 dB), phase moved 0.75 deg by gain code 15 | `make steps` |
| CPU time of one whole-macro mixdown (75 ns) | about 60 s at typical | `signoff sim ... mixdown --corner typical` |
| CPU time of the wake-up run (285 ns) | about 4 minutes at slow (budget 8 CPU-minutes) | `signoff sim ... wakeup --corner slow` |
| Q mixer quad VDS - Vdsat at the slow corner, lo on (first cut) | 0.48 V at gain code 0, 0.44 V at code 15 | `signoff sim ... margins --corner slow --schematic` |
| Q mixer tail VDS - Vdsat at the slow corner, at the lo peaks (first cut) | 0.079 V at code 0, 0.057 V at code 15 | the same run |

The crossing record (`make crossings`, schematic, code 8). Slow and fast are ss_1v08_m20 and ff_1v32_85. The drift is the phase error less that of the same process at 1.20 V and 27 C, and the tail columns are the lowest and highest 2.4 GHz current of the four mixer tails in uA.

| Corner | phase_error_signed_deg | gain_error_signed_db | gain_db | srr_db | tail_2g4_min_ua | tail_2g4_max_ua | Phase drift (deg) |
|---|---|---|---|---|---|---|---|
| tt_1v08_m20 | -0.679 | -0.048 | -15.922 | 43.674 | 73.837 | 74.217 | -1.106 |
| tt_1v32_85 | 0.678 | 0.015 | -18.610 | 44.466 | 54.641 | 55.224 | 0.251 |
| tt_1v08_85 | 0.072 | 0.354 | -20.972 | 33.808 | 36.987 | 39.735 | -0.355 |
| tt_1v32_m20 | 1.144 | -0.009 | -15.616 | 40.003 | 86.952 | 87.078 | 0.717 |
| tt_1v20_27 | 0.427 | -0.011 | -16.974 | 48.466 | 68.625 | 68.705 | 0.000 |
| ss_1v08_m20 | -1.671 | -0.071 | -13.824 | 36.399 | 81.240 | 81.744 | -1.643 |
| ss_1v32_85 | 0.818 | -0.009 | -16.666 | 42.908 | 64.194 | 64.528 | 0.845 |
| ss_1v08_85 | 0.114 | 0.533 | -19.008 | 30.261 | 41.407 | 45.497 | 0.142 |
| ss_1v32_m20 | 1.756 | -0.017 | -13.494 | 36.277 | 96.230 | 96.514 | 1.783 |
| ss_1v20_27 | -0.027 | -0.038 | -15.104 | 53.041 | 76.200 | 76.511 | 0.000 |
| ff_1v08_m20 | -0.014 | -0.011 | -17.832 | 64.066 | 65.353 | 65.442 | -0.320 |
| ff_1v32_85 | 0.317 | 0.069 | -21.153 | 46.335 | 43.203 | 44.239 | 0.011 |
| ff_1v08_85 | -0.091 | 0.264 | -23.773 | 36.361 | 29.448 | 31.345 | -0.397 |
| ff_1v32_m20 | 0.458 | -0.003 | -17.710 | 47.962 | 74.467 | 74.515 | 0.151 |
| ff_1v20_27 | 0.306 | 0.003 | -18.950 | 51.446 | 59.018 | 59.107 | 0.000 |
| ss_bcs_1v08_m20 | -0.050 | -0.040 | -18.361 | 52.508 | 50.847 | 51.047 | -0.023 |
| ff_wcs_1v32_85 | -0.775 | -0.006 | -16.841 | 43.382 | 74.506 | 75.400 | -1.081 |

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

The phase error is (phi_Q - phi_I) - 90 degrees, wrapped to +-180, and the gain imbalance 20 log(A_Q/A_I), from least-squares sine fits of the differential outputs over whole 25 ns periods. The benches print both as magnitudes. Conversion gain is the lower of the I and Q amplitudes over the differential RF amplitude at the pins.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: ppf, sc (the matched source-coupled cell) and sch (its half-current twin), sct and scw (the sum and single-phase combiner cells with phase-trim segments), amp and lim (the driver and limiter cells), doubler, lo_core (the combiner and one lane of driver and limiter cells a phase), mixer, bias, ondquad, and the d_cosim wrapper of the register |
| rtl/ | trim_reg.sv |
| benches/ | ngspice decks: mixdown, supply, powerdown, wakeup, core (the lo core between the filter and the mixers), and the margins, tails and steps records |
| tcl/ | raw file reader, sine fit, I/Q, core-phase, tail-current and trim-step figures, used as bench post-processing, and the record tables |
| tests/ | tcltest suite of the measurement code, with its inputs in tests/cases |
| tools/, mk/ | register synthesis and its SPICE netlist, make rules |
| layout/ | the Magic Tcl script that draws the lo core, its GDS fix-up and the picture of the layout |
| signoff/ | the configurations of the macro and of the drawn lo core, the locked limits and the pending list |
| records/ | configurations of the crossing and mismatch records, which CI does not run |
| doc/ | datasheet, design review and design notes |

## Build and test

The main job, the whole macro at typical with its figures printed, is

    make typical

The test command is

    make check

It builds the register (Icarus model for d_cosim, Yosys netlist of kit cells and its SPICE view) and the lo core's layout, runs the tcltest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what is missing and calls it. `make records` runs the mixdown bench at the slow and fast corners outside CI, and `make datasheet` redraws the plots of doc/datasheet.rst (it needs matplotlib for python3, from PyPI).
`make crossings` runs the mixdown and tails benches at every corner of records/crossings.toml, two runs at a time, and writes build/records/crossings.md.
`make mismatch` runs 10 mismatch samples of the mixdown bench at each corner and writes build/records/mismatch.md.
`make steps` runs the steps bench at typical.
`make extracted` runs the mixdown bench at the three corners with the drawn lo core in place of its schematic (records/extracted.toml).

A CI run in a fresh clone with an empty HOME, on an 8-core machine, took 562 s of wall time by its own count (9 min 22 s under `/usr/bin/time -v bash .ci/run`) and 29.3 CPU-minutes of user time. The run before the phase lanes took 610 s and 29.8 CPU-minutes. Most of it goes to the wake-up runs of the macro and to the core bench on the extracted lo core, which every deck solves with KLU. The earlier first-cut runs took 182 and 200 s and 14.7 and 15.9 CPU-minutes.

The project needs `signoff`, the sign-off command of this machine, and only its last line SIGNOFF PASS means signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, KLU and the Icarus co-simulation library, Icarus Verilog, Yosys, Magic, Netgen, KLayout, tclsh 8.6 with tcllib, and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk).
