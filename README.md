# ondquad

ondquad is an I/Q down-conversion macro for a duty-cycled 2.4 GHz direct-conversion receiver on IHP SG13G2. A differential 600 MHz LO drives a two-stage RC polyphase filter, a squaring-difference doubler forms cos 2wt and sin 2wt at 1.2 GHz, and a 45 degree combiner gives four 1.2 GHz phases. Each of two even-harmonic mixers squares a pair of them in its tail currents, so the 2.4 GHz LO exists only as a tail current, and converts 2.4 GHz straight to baseband. A 600 MHz quadrature error becomes a common phase shift rather than an I/Q error. A 4-bit phase trim and a 4-bit gain trim, held in a small register, set the I/Q balance in production.

This is a first cut at transistor level. Every block is hand-written SPICE on sg13_lv devices, rppd and cap_cmim, with junction areas and estimated wire loads. No block is drawn yet.

```
lo_p/n -> [ppf] -c,s 600M-> [doubler] -C,S 1.2G-> [combiner] -> [driver] -P0,P90---> [mixer I] -> bb_ip/n
                                                     ^ ph[3:0]            -P45,P135-> [mixer Q] -> bb_qp/n
rf_p/n ---------------------------------------------------------------------------> both RF quads
iref pd ph[3:0] gn[3:0] load rst_n -> [trim_reg] -> [bias] -> tails, replica lines, trim segments
```

## Results

Figures from `signoff sim signoff/ondquad.toml BENCH --corner CORNER` on the schematic (no layout is extracted yet). The phase error and gain imbalance are untrimmed, at code 8, on transistors.

| Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Sideband rejection at code 8 | 20 dB min | 27.9 dB | 28.6 dB | 26.2 dB | mixdown |
| Conversion gain | -24 dB min | -23.5 dB | -13.8 dB | -37.5 dB, unmet | mixdown |
| I/Q phase error at code 8 | | 1.32 deg | 2.16 deg | 3.11 deg | mixdown |
| I/Q gain imbalance at code 8 | | 0.67 dB | 0.56 dB | 0.70 dB | mixdown |
| LO leakage at the RF port (stretch) | -60 dBm max | -136.9 dBm | -134.9 dBm | -137.1 dBm | mixdown |
| Wake-up | 200 ns max | 155 ns | 155 ns | 105 ns | wakeup |
| Supply current | 9 mA max | 7.93 mA | | | supply |
| Power-down current | 2 uA max | | | 0.96 uA | powerdown |

Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors and caps) and fast (ff, 1.32 V, 85 C, bcs). The rows on trimmed phase and gain (model and extracted), model agreement and the trim register's bench and flow are not built yet. Every open item stands in `signoff/pending`, which CI prints.

## Records outside CI

| Record | Result | Run |
|---|---|---|
| CPU time of one whole-macro run at the slow corner | 91 s for 150 ns of mixdown (budget 4 CPU-minutes) | `/usr/bin/time signoff sim ... mixdown --corner slow` |
| CPU time of the wake-up run | 187 s for 285 ns at typical (budget 8 CPU-minutes) | `signoff sim ... wakeup --corner typical` |
| Conversion gain spread against the 5 dB budget | 23.7 dB (-13.8 dB slow, -37.5 dB fast), unmet | mixdown at slow and fast |
| Q mixer quad VDS - Vdsat at the slow corner, lo on | 0.48 V at gain code 0, 0.44 V at code 15 | `signoff sim ... margins --corner slow --schematic` |
| Q mixer tail VDS - Vdsat at the slow corner, at the lo peaks | 0.079 V at code 0, 0.057 V at code 15 | the same run |
| 2.4 GHz current of the four mixer tails at typical, code 8 | 27.3 to 31.0 uA (1.09 dB apart), on 222 to 227 uA of DC | `signoff sim ... tails --corner typical --schematic` |
| Trim steps at typical | phase 0.38 degree a code (0.25 below code 8, 0.53 above), gain 0.111 dB a code, phase moved 0.52 degree by the gain trim | `make steps` |
| Crossings of process, supply and temperature | build/records/crossings.md | `make crossings` |
| Mismatch, 10 samples at each corner | build/records/mismatch.md | `make mismatch` |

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
| benches/ | ngspice decks: mixdown, supply, powerdown, wakeup, and the margins, tails and steps records |
| tcl/ | raw file reader, sine fit, I/Q, tail-current and trim-step figures, used as bench post-processing, and the record tables |
| tests/ | tcltest suite of the measurement code, with its inputs in tests/cases |
| tools/, mk/ | register synthesis and its SPICE netlist, make rules |
| layout/ | the Magic Tcl script that draws the lo core, its GDS fix-up and the picture of the layout |
| signoff/ | the configurations of the macro and of the drawn lo core, the locked limits and the pending list |
| records/ | configurations of the crossing and mismatch records, which CI does not run |
| doc/ | design review and design notes |

## Build and test

The test command is

    make check

It builds the register (Icarus model for d_cosim, Yosys netlist of kit cells and its SPICE view), runs the tcltest suite, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. `.ci/run` installs what is missing and calls it. `make records` runs the mixdown bench at the slow and fast corners outside CI, and `make datasheet` redraws the plots of doc/datasheet.rst.
`make crossings` runs the mixdown and tails benches at every corner of records/crossings.toml, two runs at a time, and writes build/records/crossings.md.
`make mismatch` runs 10 mismatch samples of the mixdown bench at each corner and writes build/records/mismatch.md.
`make steps` runs the steps bench at typical.

Two CI runs in a fresh clone with an empty HOME, on an 8-core machine, took 182 and 200 s of wall time and 14.7 and 15.9 CPU-minutes (user time), almost all of it in the eight bench runs of `signoff run`.

The project needs `signoff`, the sign-off command of this machine, and only its last line SIGNOFF PASS means signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Yosys, tclsh 8.6 with tcllib, and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk).
