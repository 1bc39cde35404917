# SASHA

SASHA sizes a 2.4 GHz wake-up receiver front end in IHP SG13G2. The front end
is an inductively degenerated cascode LNA with npn13G2 devices, followed by a
single-balanced passive mixer with a 2 MHz IF. The LNA is carried to sign-off
with its layout, the kit's DRC and LVS decks, an own RC extraction and the
same specification rows at five corners.

## 1 Commands

A new user needs two commands.

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make`      | builds every layout and netlist from source and runs the LNA sign-off |
| `make test` | runs the tcltest suites                                              |

`make test` prints one line per known miss and closes with a count of
passed and failed tests. The full continuous integration run is `.ci/run`.

## 2 Tools

The project needs the tools below on the path, and the ihp-sg13g2 kit under
`$PDK_ROOT` (default `/opt/pdk`).

| Tool      | Use                                                 |
|-----------|-----------------------------------------------------|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| ngspice   | benches and model tests                             |
| xschem    | schematic netlist                                   |
| Magic     | layout assembly, extraction and LEF                 |
| KLayout   | kit PCells, the guard ring check and the kit's DRC  |
| tclsh 8.6 | SASHA, the post scripts and the tests               |

`signoff run signoff/lna.toml` judges the LNA. Its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints on
every run.

## 3 Layout of the repository

The folders follow the plan.

| Path        | Content                                             |
|-------------|-----------------------------------------------------|
| `sasha/`    | the Tcl program and its schematic writer            |
| `spec/`     | spec files read by `sasha/bin/sasha size`           |
| `design/`   | sizes, schematics, symbols and board parameters     |
| `layout/`   | Magic Tcl and KLayout Python layout scripts         |
| `models/`   | spiral, board and package models                    |
| `benches/`  | ngspice decks and their post scripts                |
| `rules/`    | own layout checks                                   |
| `signoff/`  | sign-off configuration, the locked limits and pending |
| `tests/`    | tcltest suites, own cases and fault patches         |
| `perf/`     | benchmarks, which judge nothing                     |
| `doc/`      | sizing notes, the design review table and the SASHA manual |
