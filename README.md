# Drovel

Drovel is a Tcl sizing tool, run by `tclsh`, that drives ngspice through xschem netlists to size a
9T binary CAM cell and its column sleep footer on SKY130, and proves its pick on a 16x16 BCAM laid
out in Magic. The block is the routing cache of a duty-cycled sensor node. It stands by at a 0.9 V
retention supply most of its life and searches at 1.8 V beside a noisy digital core.

## 1. Commands

Two commands build and judge the block from a clean clone.

| Command | Action |
|---|---|
| `make` | builds every netlist (xschem) and layout (Magic) from source, then runs the whole sign-off |
| `make test` | runs the test suite (`tclsh tests/all.tcl`); its last line is "N passed, N failed" |

The other targets build parts of the same flow.

| Command | Action |
|---|---|
| `make netlists` | xschem writes `build/netlist/*.spice`, sizes from `design/sizing.tcl` |
| `make layout` | Magic writes `build/mag/*.mag` and `build/gds/*.gds`, drawn from `design/sizing.tcl` |
| `bash .ci/run` | CI: install, netlists, layouts, tests and sign-off, then the minutes of each stage and the open items |
| `study/review/run.sh all` | reruns the simulations of the design review studies under `build/study/` |

Netlists and layouts depend on `design/sizing.tcl` alone, so no edit of Drovel's sources or its input
starts a sizing.

## 2. Sign-off

`signoff`, the machine's sign-off command, is a tool the project needs. `signoff run
signoff/bcam16.toml` judges DRC, LVS, extraction and every row of the specification on the
extracted netlists, and writes its table to `build/signoff/bcam16/spec/table.md`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands
on `signoff/pending`, the list of open items.

The specification is `signoff/bcam16.limits.toml`, a locked copy that the project never edits.

## 3. Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcltest, GNU patch,
the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`. xschem with an empty HOME
needs `$HOME/.xschem`, which the Makefile makes.

## 4. State of the block

The block is built part by part. Every part that is not built yet has a row on `signoff/pending`.

| Part | State |
|---|---|
| `bcam_cell`, the 9T bitcell | sized, drawn and signed off with its write-margin bench |
| `sleep_footer`, `bcam_column`, `ml_sense`, `write_driver`, `sl_driver`, `bcam16x16` | not drawn yet |
| Drovel's engine, hand equations, trends and views | not built yet |

## 5. Files

| Path | Contents |
|---|---|
| `design/sizing.tcl` | flavour, finger width, length and fingers of every device, with the hand calculation of the first sizing |
| `xschem/` | schematics and symbols, kit symbols, sizes through `tcleval()` |
| `layout/` | Magic generators (painted geometry) |
| `bench/` | benches that signoff and Drovel run |
| `drovel/` | the tool |
| `signoff/` | `bcam16.toml` (cells, benches, faults), the locked limits, `pending` |
| `tests/` | `all.tcl` and `*.test`; `cases/` holds the project's own inputs, `faults/` the planted bugs |
| `study/review/` | the simulations of the design review studies and their runner |
| `doc/design_review.rst` | every design review finding, its severity, its fix and what covers it |
