# ondquad

ondquad is an I/Q down-conversion macro for a duty-cycled 2.4 GHz direct-conversion receiver on IHP SG13G2. A differential 600 MHz LO drives a two-stage RC polyphase filter, a squaring-difference doubler forms cos 2wt and sin 2wt at 1.2 GHz, and a 45 degree combiner gives four 1.2 GHz phases. Two driver ranks and a limiter rank bring each phase to a fixed swing, set by a tail current and an rppd load, so the LO amplitude at the mixers does not follow the gain of the chain. Each of two even-harmonic mixers squares a pair of the phases in its tail currents, so the 2.4 GHz LO exists only as a tail current, and converts 2.4 GHz straight to baseband. A 600 MHz quadrature error becomes a common phase shift rather than an I/Q error. A 4-bit phase trim and a 4-bit gain trim, held in a small register, set the I/Q balance in production.

Every block is hand-written SPICE on sg13_lv devices, rppd and cap_cmim, with junction areas and estimated wire loads. The lo core (doubler, combiner, driver and limiter) is drawn by a Magic Tcl script and passes DRC and LVS, but its extracted netlist loses the LO, so the whole-macro figures below are from the schematic.

```
lo_p/n -> [ppf] -c,s 600M-> [doubler] -C,S 1.2G-> [combiner] -> [driver] -> [limiter] -P0,P90---> [mixer I] -> bb_ip/n
                                                     ^ ph[3:0]                        -P45,P135-> [mixer Q] -> bb_qp/n
rf_p/n ----------------------------------------------------------------------------------------> both RF quads
iref pd ph[3:0] gn[3:0] load rst_n -> [trim_reg] -> [bias] -> tails, replica lines, trim segments
```

The four combiner cells share one pair of coupled nodes for C and S. P45 = C + S and P135 = S - C come from sum cells (sct), P0 and P90 from single-input cells (scw) whose unequal pairs give the sum cells' amplitude with the same width, current and load. Every device of these cells drains through a switch scaled to its current, so the trim segments share one cascode pole with the main devices.

## Results

Figures from `signoff sim signoff/ondquad.toml BENCH --corner CORNER` and the crossing record, on the schematic. The phase error and gain imbalance are untrimmed, at code 8.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Sideband rejection at code 8 | 20 dB min | 60.1 dB | 47.0 dB | 50.5 dB | mixdown |
| Conversion gain | -24 dB min | -17.06 dB | -14.21 dB | -20.73 dB | mixdown |
| I/Q phase error at code 8 | | 0.01 deg | 0.25 deg | 0.00 deg | mixdown |
| I/Q gain imbalance at code 8 | | 0.02 dB | 0.07 dB | 0.05 dB | mixdown |
| LO leakage at the RF port, no mismatch (stretch) | -60 dBm max | -132.7 dBm | -127.0 dBm | -136.1 dBm | mixdown |
| LO leakage at the RF port, worst of 10 mismatch samples | | -88.5 dBm | -86.0 dBm | -93.6 dBm | mixdown, `make mismatch` |
| Wake-up | 200 ns max | 130 ns | 140 ns | 105 ns | wakeup |
| Supply current | 9 mA max | 8.41 mA | | | supply |
| Power-down current | 2 uA max | | | 0.98 uA | powerdown |
| I/Q phase error of the four lo core outputs (extracted core) | 0.5 deg max, own row | 7.9 deg, unmet | | | core (signoff/lo_core.toml) |

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and caps) and fast (ff, 1.32 V, 85 C, bcs). The LO leakage without mismatch sits at the simulator's floor and says nothing of a real part; the mismatch samples give the figure to use. Wake-up is bound on extracted transistors, and the extracted core does not work yet, so the wake-up row is met on the schematic only. The rows on trimmed phase and gain (model and extracted), model agreement and the trim register's bench and flow are not built yet. Every open item stands in `signoff/pending`, which CI prints.

The extracted lo core (capacitance only) carries about 150 fF of wiring on its shared combiner nodes, 105 fF on the combiner outputs and 50 fF on the squarer outputs, against 5 to 15 fF in the design, most of it inside the sum and single-phase combiner cells, whose trim segments run along 100 um rows. At typical its squarer output falls from 144 mV to 30 mV, the core outputs carry about 27 mV against 310 mV, the whole-macro mixdown reads -54.5 dB and the core row 7.9 degrees. The first drawn core, routed in long channels, gave -74 dB. The benches of ondquad therefore keep the schematic of the core until it is redrawn with short signal nets.

## Records outside CI

| Record | Result | Run |
|---|---|---|
| Crossings of process, supply and temperature, and passives against transistors | table below | `make crossings` |
| Untrimmed phase drift against 1.20 V, 27 C of the same process | largest 0.65 deg at tt (1.32 V, -20 C), 1.41 deg at ss (1.32 V, -20 C) and 0.44 deg at ff (wcs passives, 1.32 V, 85 C), against 0.2 deg, unmet | `make crossings` |
| Conversion gain over corners and crossings | -17.06 dB at typical, -13.62 to -22.50 dB over all crossings: 3.4 dB above and 5.4 dB below typical (ff, 1.08 V, 85 C), against 4 dB, unmet at that crossing | `make crossings` |
| 2.4 GHz tail current over corners and crossings | 34.5 to 95.2 uA, 8.8 dB, against 1.5 dB, unmet | `make crossings` (tails bench) |
| Mismatch, 10 fixed-seed samples at each corner | phase sigma 1.12, 0.83 and 1.02 deg and worst 1.76, 1.29 and 1.68 deg (typical, slow, fast); gain sigma 0.14, 0.15 and 0.13 dB and worst 0.28, 0.36 and 0.23 dB | `make mismatch` |
| Systematic plus 4 sigma against the trim ranges | phase -4.5 to +4.5 deg at typical, inside the built range of -6.2 to +5.2 deg but not the planned -4.8 to +4.2; gain -0.59 to +0.66 dB, inside both | `make mismatch`, `make steps` |
| Trim steps at typical | phase 0.76 deg a code (0.77 below code 8, 0.74 above), gain 0.122 dB a code (-1.07 to +0.76 dB), phase moved 0.76 deg by gain code 15 | `make steps` |
| CPU time of one whole-macro mixdown (75 ns) | about 60 s at typical | `signoff sim ... mixdown --corner typical` |
| CPU time of the wake-up run (285 ns) | about 4 minutes at slow (budget 8 CPU-minutes) | `signoff sim ... wakeup --corner slow` |
| Q mixer quad VDS - Vdsat at the slow corner, lo on (first cut) | 0.48 V at gain code 0, 0.44 V at code 15 | `signoff sim ... margins --corner slow --schematic` |
| Q mixer tail VDS - Vdsat at the slow corner, at the lo peaks (first cut) | 0.079 V at code 0, 0.057 V at code 15 | the same run |

The crossing record (`make crossings`, schematic, code 8). Slow and fast are ss_1v08_m20 and ff_1v32_85. The drift is the phase error less that of the same process at 1.20 V and 27 C, and the tail columns are the lowest and highest 2.4 GHz current of the four mixer tails in uA.

| Corner | phase_error_signed_deg | gain_error_signed_db | gain_db | srr_db | tail_2g4_min_ua | tail_2g4_max_ua | Phase drift (deg) |
|---|---|---|---|---|---|---|---|
| tt_1v08_m20 | 0.108 | -0.052 | -16.152 | 50.099 | 72.034 | 72.788 | 0.101 |
| tt_1v32_85 | 0.289 | 0.017 | -18.429 | 51.327 | 56.809 | 57.078 | 0.282 |
| tt_1v08_85 | 0.488 | 0.114 | -19.664 | 42.107 | 44.677 | 45.631 | 0.481 |
| tt_1v32_m20 | 0.653 | -0.012 | -15.679 | 44.817 | 86.312 | 86.741 | 0.646 |
| tt_1v20_27 | 0.007 | -0.017 | -17.057 | 60.121 | 68.227 | 68.509 | 0.000 |
| ss_1v08_m20 | 0.251 | -0.067 | -14.207 | 47.027 | 77.932 | 78.857 | -0.251 |
| ss_1v32_85 | 0.412 | -0.005 | -16.619 | 48.848 | 65.410 | 65.466 | -0.090 |
| ss_1v08_85 | 0.969 | 0.063 | -17.544 | 40.723 | 51.730 | 52.350 | 0.467 |
| ss_1v32_m20 | 1.912 | -0.003 | -13.619 | 35.553 | 94.679 | 95.238 | 1.410 |
| ss_1v20_27 | 0.502 | -0.031 | -15.312 | 46.490 | 74.435 | 74.961 | 0.000 |
| ff_1v08_m20 | -0.512 | -0.046 | -17.948 | 45.707 | 64.665 | 65.257 | -0.196 |
| ff_1v32_85 | -0.002 | 0.052 | -20.726 | 50.469 | 46.214 | 46.855 | 0.314 |
| ff_1v08_85 | -0.210 | 0.202 | -22.497 | 38.595 | 34.530 | 36.128 | 0.105 |
| ff_1v32_m20 | -0.390 | -0.025 | -17.766 | 48.676 | 74.102 | 74.499 | -0.074 |
| ff_1v20_27 | -0.316 | -0.013 | -18.967 | 50.904 | 59.200 | 59.350 | 0.000 |
| ss_bcs_1v08_m20 | 0.339 | -0.042 | -18.516 | 48.338 | 50.177 | 50.556 | -0.163 |
| ff_wcs_1v32_85 | -0.753 | 0.015 | -16.528 | 43.566 | 78.618 | 78.946 | -0.438 |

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
| cir/ | one subcircuit a file: ppf, sc (the matched source-coupled cell) and sch (its half-current twin), sct and scw (the sum and single-phase combiner cells with phase-trim segments), amp and lim (the driver and limiter cells), doubler, combiner, driver, limiter, lo_core, mixer, bias, ondquad, and the d_cosim wrapper of the register |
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

A CI run in a fresh clone with an empty HOME, on an 8-core machine, took 610 s of wall time and 29.8 CPU-minutes of user time (`/usr/bin/time -v bash .ci/run`). Most of it goes to the wake-up runs of the macro and to the core bench on the extracted lo core, which every deck solves with KLU. The earlier first-cut runs took 182 and 200 s and 14.7 and 15.9 CPU-minutes.

The project needs `signoff`, the sign-off command of this machine, and only its last line SIGNOFF PASS means signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, KLU and the Icarus co-simulation library, Icarus Verilog, Yosys, Magic, Netgen, KLayout, tclsh 8.6 with tcllib, and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk).
