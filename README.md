# Boavar

Boavar (Bank Of Arrayed VARactors) is a Tcl library of SKY130 layout
primitives for arrays of switched varactors. Its first product is an
ultra-low-power digitally controlled LC oscillator for sub-GHz
event-driven transmitters: 1.0 V, under 200 uW, 902 to 928 MHz at every
corner, two 255-unit thermometer varactor banks.

## 1 Set-up

Two commands do all the set-up on a machine with the tools of section 2.

    make signoff    # build every layout and netlist, run the DCO's benches and checks through signoff
    make test       # run the project's own tests

`make signoff` ends with signoff's verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. `SIGNOFF FAIL` means that something
failed that is not on that list.

## 2 Tools

The project needs the following tools on PATH, with the sky130A kit in
`$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, benches, faults |
| magic | layout generation from `lib/boavar` |
| netgen | LVS, called by signoff |
| ngspice | benches, called by signoff |
| xschem | schematic netlists |
| tclsh with tcllib | sizing script and tests |
| Python with klayout | the tap-contact check and the banks' layout checks in the tests |

`.ci/run` installs the packages it uses, checks each tool, runs
`make all`, `make test` and `signoff run signoff/dco.toml`, and prints
`signoff/pending`.

## 3 Layout

| Path | Contents |
|---|---|
| `sizing/` | sizing script, its planning and measured data, and its report |
| `lib/boavar/` | the Tcl layout package loaded by Magic |
| `layout/` | the size file, one layout script per cell, and the unit study's variant scripts and grid judge |
| `xschem/` | schematics and symbols, with the xschemrc |
| `benches/` | ngspice decks |
| `signoff/` | `dco.toml`, `study.toml` and `sweep.toml` for the unit study, the locked `dco.limits.toml` and `pending` |
| `doc/` | datasheet, unit study, core study and design review table |
| `tests/` | tcltest files, `cases/` for own inputs, `faults/` for planted bugs |
| `build/` | everything generated, ignored by git |

Other targets, all outside CI:

| Target | Does |
|---|---|
| `make sizing` | rewrites `sizing/report.txt` and the core bench's tank, `sizing/bench_tank.tcl`, from the committed data |
| `make unit-data` | rewrites `sizing/unit_data.tcl`, `sizing/block_data.tcl` (fine unit, MIM arrays, decoder), `sizing/core_data.tcl` (the core's tran and supply benches), `sizing/bank_data.tcl` (the coarse bank's ends, from the coarse bench's bank_ac deck), `sizing/coarse_data.tcl` (the coarse bench's composed DNL and samples) and `sizing/fine_data.tcl` (the fine bench's composed ends and steps) from the last signoff run |
| `make mismatch JOBS=N` | runs the unit bench on `MISMATCH_SAMPLES` mismatch samples (2,000 by default) and rewrites `sizing/mismatch_data.tcl` |
| `make sweep` | runs the bare-finger, large-signal and core-on-tank benches of the unit study through `signoff/sweep.toml` and rewrites `sizing/sweep_data.tcl` and `sizing/sweep_report.txt` |
| `make variants VARIANTS="..."` | draws coarse unit geometries for `signoff/study.toml` (tag scheme in the Makefile) |
| `make study JOBS=N` | draws and measures the unit study's candidates and rewrites `sizing/candidates.tcl` |
| `make layout-grid JOBS=N` | runs drc and lvs on the generator's whole grid |
| `make core-study JOBS=N` | runs the schematic-level core variants on the bench tank and rewrites `doc/core_study.txt` |
| `make core-standin` | runs the core's tran and supply benches on the stand-in netlist of `tests/cases`, off signoff |
| `make bank-doc` | rewrites the banks' datasheet tables and plots, `doc/bank_ac.*`, `doc/coarse.*` and `doc/fine.*`, from the coarse and fine benches of the last signoff run |

The unit study and its choice are `doc/unit_study.rst`, the core study
and its choice `doc/core_study.rst`.
