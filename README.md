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
| KLayout   | kit PCells, the own layout checks and the kit's DRC |
| tclsh 8.6 | SASHA, the post scripts and the tests               |

The KLayout scripts run under the Python that `PYTHON_EXE` names. Where it
is not set, `sasha/bin/klayout_python` takes the first `python3` or `python`
on the path that imports `klayout.db`, and `make` stops with a message when
there is none.

`signoff run signoff/lna.toml` judges the LNA. Its last line is the verdict.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints on
every run.

## 3 Layout of the repository

The folders follow the plan.

| Path       | Content                                                                                         |
|------------|-------------------------------------------------------------------------------------------------|
| `sasha/`   | the Tcl program and its schematic writer                                                        |
| `spec/`    | spec files read by `sasha/bin/sasha size`                                                       |
| `design/`  | sizes, schematics, symbols, board parameters and predictions, written by `sasha/bin/sasha size` |
| `layout/`  | Magic Tcl and KLayout Python layout scripts                                                     |
| `models/`  | spiral, board and package models                                                                |
| `benches/` | ngspice decks and their post scripts                                                            |
| `rules/`   | own layout checks                                                                               |
| `signoff/` | sign-off configuration, the locked limits and pending                                           |
| `tests/`   | tcltest suites, own cases and fault patches                                                     |
| `perf/`    | benchmarks, which judge nothing                                                                 |
| `doc/`     | sizing notes, the design review table and the SASHA manual                                      |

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

`layout/wires.py` finds each route by the label of its net and by the
devices at its ends, as the table gives. A strap is the island of TopMetal1
that holds the plate of Cdec, and it ends where it is cut to the VCC bar on
TopMetal2. The cut names the element that `layout/wired_netlist.tcl` moves
behind the route's inductor.

| Route       | Net  | From                   | To                     | Cut                 |
|-------------|------|------------------------|------------------------|---------------------|
| `gnde`      | GNDE | GNDE pin               | Le                     | Le                  |
| `emitter`   | emit | emitters of Q1         | Le                     | Le                  |
| `vcc`       | VCC  | Ld                     | strap                  | Ld                  |
| `strap`     | VCC  | strap                  | Cdec                   | Cdec                |
| `tank`      | tank | Ld                     | Cout                   | Cout                |
| `rfin`      | RFIN | RFIN pin               | Cin                    | Cin                 |
| `tank_line` | tank | collectors of Q2       | Ld                     | collectors of Q2    |

Each route's inductance is that of a straight bar of its length, width and
thickness, where the length takes in the climb between the metals of its
ends and any higher or lower metal that it must pass. The extraction holds
the collectors of Q2, Ld, Cout and Cd on one tank node. The tank line and
the tank route split it, so that Ld and Cd stay at the node and the
collectors of Q2 and Cout each sit behind their own wire. `signoff sim`
writes each run's deck and netlist. The check runs each deck again on a copy
with the wired netlist, holds S21, NF, S11 and mu to the rows of
`signoff/lna.limits.toml` and `signoff/lna.toml`, and prints the figures with
and without the wires side by side. Its last line is `WIRING PASS` or
`WIRING FAIL`.

## 5 Known messages

ngspice prints "The temperature limiting function received NaN." in most
runs of the LNA. The message is the kit's and not the project's. It comes
from the self-heating limiter that ngspice runs on the thermal node of the
VBIC model, which npn13G2 has switched on by default. In
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib`, line 45
sets `selft=1` in `.subckt npn13G2`, line 48 places the VBIC device with
its thermal node, and line 119 gives it the thermal resistance
`rth = '1*selft*3.26E+03*(4/Nx)**0.9'`. The limiter reports the NaN of a
failed first Newton attempt at the operating point. That attempt fails on
the PSP diode of the bias mirror fed by IREF, and on a forward-biased
npn13G2 by itself at 85 C. ngspice then reaches the operating point by gmin
stepping. `tests/models.test` holds these findings on
`tests/cases/nan_mirror.sp`. The four figures of the dc bench that gmin
stepping reaches agree within 1e-4 with those of a run started from a guess
on the IREF pin, as case benches-12.1 of `tests/benches.test` holds.

## 6 SASHA comparison and CACE

`tclsh sasha/bin/sasha compare spec/lna.spec --netlist extracted` prints
every figure that SASHA predicts in `design/lna/predicted.txt` beside the
one that ngspice gives on the extracted netlist at the typical corner.
`doc/sasha_comparison.rst` gives the table, the classes and the listed
misses. CI runs it after `make all`. A gross mismatch that
`sasha/known_mismatches.tcl` does not list, a listed row that moved more
than 1.19 times from its listed measure or is no longer gross, or a figure
that either side lacks, fails CI.

`tclsh sasha/bin/sasha datasheet signoff/lna.limits.toml` writes the CACE
datasheet `cace/lna.yaml` with its templates and corner files. CI makes a
virtual environment in `build/venv`, installs CACE 2.13.0 from PyPI and runs
the datasheet on the schematic. The comparison does not rest on CACE but on
ngspice runs driven from Tcl, for the reasons below, each seen on this
machine with CACE 2.13.0.

| Command | What was seen |
|---------|---------------|
| `cace cace/lna.yaml -s rcx -p s21 supply_current` with the extracted netlist copied to `build/cace/netlist/rcx/lna.spice` | `ERROR No (compressed) GDS layout found.`, `ERROR Failed to regenerate project netlist, aborting.` CACE takes an extracted netlist only from its own extraction of a layout, and cannot run the project's RC extraction with its spiral models. The datasheet therefore runs on the schematic. |
| `cace cace/lna.yaml -s schematic --no-progress-bar -j 2` | The parameters ran in parallel, and the log lines of one nested inside those of another (`[00:56:07] INFO [00:56:07] INFO Parameter ...`) while a `script` ran. After the dc rows the process stayed at 99 percent CPU for minutes with no ngspice running and was stopped by hand. An earlier run with `--sequential` stopped the same way at `supply_current_mismatch` with 3.5 GB in use. With `--parallel-parameters 1` the whole datasheet ran in 31 s. |
| `cace cace/lna.yaml -s schematic -p supply_current` with `unit: 'mA'` on the row | CACE read the bench's 1.695 as amperes, scaled the limit of 2.0 mA to 0.002 and failed the row, printing `1695.… mA`. SASHA writes rows in mA without a unit, with the unit in the description. |
| `cace lna.yaml -s schematic -p supply_current` on a copy of the datasheet whose row takes `benches/dc.sp` as the template `dc.spice` | `ERROR TODO: Implement substitution for spice templates!` and the row ends in `Error`. SASHA wraps each bench deck in an xschem testbench with one code block. |

CACE exits with the status of the last parameter that did not pass, so an
error in one row can stand behind a spec failure of a later one. CI
therefore also fails on any `ERROR` line of its log. On the schematic the
s11 row misses at fast_cold, -9.50 dB in the run of commit 189e064, since
the schematic has no layout wiring, and signoff holds that row on the
extracted netlist.

## 7 Space beside wide lines

The kit's KLayout deck, which `signoff run` takes for its DRC, checks the
rules M1.e, M1.f and M2.e to M5.f as a separation between a metal and the
wide part of the same metal. Where both lines are wide, the copy of a line
in the metal shields the pair, and the deck reports nothing. Case
wide_space-3.2 of `tests/wide_space.test` holds this on two Metal2 lines of
1.5 um that stand 0.235 um apart.

`make wide_space` runs these rules again on `build/lna/lna.gds`, with the
values of the kit's `sg13g2_tech_mod.json` and without shielding. `make`
runs it with the views, so a space that it finds fails CI. It prints each
space below the limit with its place in um, and its last line is
`WIDE SPACE PASS` or `WIDE SPACE FAIL`. The fault `base_double_near_emitter`
of `signoff/lna.toml` draws the Metal2 double of the base rail of Q1 up to
0.235 um from the emitter strip of Metal2, and the check must report it as
M2.e.
