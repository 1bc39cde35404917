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
| `design/`   | sizes, schematics, symbols and board parameters     |
| `layout/`   | Magic Tcl and KLayout Python layout scripts         |
| `models/`   | spiral, board and package models                    |
| `benches/`  | ngspice decks and their post scripts                |
| `rules/`    | own layout checks                                   |
| `signoff/`  | sign-off configuration, the locked limits and pending |
| `tests/`    | tcltest suites, own cases and fault patches         |
| `doc/`      | sizing notes and the design review table            |

## 4 Wire inductance

The project's extraction gives every wire its capacitance, and every wire
that touches no npn13G2 its resistance. No wire has inductance, because
Magic extracts none and signoff refuses an inductor in an extracted netlist.
`signoff run` therefore judges the LNA without the inductance of its wires.

`make wiring` stands in for it. CI runs it after `make all` and fails when it
fails. It takes the steps below.

| Step | Script                     | Result                                                        |
|------|----------------------------|---------------------------------------------------------------|
| 1    | `layout/wires.py`          | length, width, inductance and resistance of each long route, read from the GDS, in `build/wiring/wires.txt` |
| 2    | `layout/wired_netlist.tcl` | a copy of the extracted netlist with each route as a series inductor, and as a series resistor where the extraction has none, in `build/wiring/lna_wired.spice` |
| 3    | `benches/wiring.tcl`       | the sp bench at typical, slow_hot and fast_cold and on the 20 mismatch samples at slow_hot and fast_cold, with and without the wires |

The routes are GNDE from Le to its pin, VCC from the cold end of Ld to Cdec,
the tank to Cout, RFIN to Cin, and the stacks from the emitters of Q1 down to
Le and from the collectors of Q2 up to the tank. Each route's inductance is
that of a straight bar of its length, width and thickness. `signoff sim`
writes each run's deck and netlist. The check runs each deck again on a copy
with the wired netlist, holds S21, NF, S11 and mu to the rows of
`signoff/lna.limits.toml` and `signoff/lna.toml`, and prints the figures with
and without the wires side by side. Its last line is `WIRING PASS` or
`WIRING FAIL`.
