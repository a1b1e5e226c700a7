# Drovel

Drovel is a Tcl sizing tool, run by `tclsh`, that drives ngspice through xschem netlists to size a
9T binary CAM cell and its column sleep footer on SKY130, and proves its pick on a 16x16 BCAM laid
out in Magic. The block is the routing cache of a duty-cycled sensor node: in standby at a 0.9 V
retention supply most of its life, searching at 1.8 V beside a noisy digital core.

The block is built part by part; what is not built yet stands in `signoff/pending`.

| Part | State |
|---|---|
| `bcam_cell`, the 9T bitcell | sizing (`design/sizing.tcl`), schematic (`xschem/`), layout generator (`layout/`), write-margin bench (`bench/write_margin.sp`), signed off by `signoff` |
| `sleep_footer`, `bcam_column`, `ml_sense`, `write_driver`, `sl_driver`, `bcam16x16` | not drawn yet (`signoff/pending`) |
| Drovel's engine, hand equations, trends, views | not built yet (`signoff/pending`) |

## Commands

| Command | What it does |
|---|---|
| `make` | builds every netlist (xschem) and layout (Magic) from source, then runs the whole sign-off |
| `make test` | passes the tests (`tclsh tests/all.tcl`; prints "N passed, N failed" last) |
| `make netlists` | xschem -> `build/netlist/*.spice`, sizes from `design/sizing.tcl` |
| `make layout` | Magic -> `build/mag/*.mag`, `build/gds/*.gds`, drawn from `design/sizing.tcl` |
| `bash .ci/run` | what CI runs: install, build, test, sign-off, minutes per stage, open items |

Netlists and layouts depend on `design/sizing.tcl` alone.

## Tools the project needs

ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcltest, the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the machine's sign-off command. `signoff run
signoff/bcam16.toml` judges DRC, LVS, extraction and every specification row on the extracted
netlists. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
open item is on `signoff/pending`.

xschem with an empty HOME needs `$HOME/.xschem` (the Makefile makes it).

## Files

| Path | Contents |
|---|---|
| `design/sizing.tcl` | every device of the cell: flavour, finger width, length, fingers; the hand calculation in its header |
| `xschem/bcam_cell.sch`, `.sym` | the cell, kit symbols, sizes through `tcleval()` |
| `layout/bcam_cell.tcl` | Magic generator of the cell (painted geometry) |
| `bench/write_margin.sp` | both writes, `wm_mv` for each |
| `signoff/bcam16.toml` | cells, benches, faults; includes the locked `signoff/bcam16.limits.toml` |
| `signoff/pending` | open items, one a row |
| `tests/` | `all.tcl`, `*.test`, `cases/` (own inputs), `faults/` (planted bugs) |
| `docs/review.md` | each design-review finding and what covers it |
| `doc/design_review.rst`, `bench/study/` | the cases of the second review, their short simulations (`bench/study/run.sh all`) and verdicts |
