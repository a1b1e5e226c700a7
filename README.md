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
| `make layout` | Magic writes `build/mag/*.mag` and `build/gds/*.gds`, drawn from `design/sizing.tcl`: the bitcell, then the sleep footer (as wide as the bitcell, rows of fingers), then the 16-cell column (footer xf0 at the foot, cells xr0 to xr15, odd rows mirrored), the ml sense (as tall as the bitcell, for the right end of each row) and the search line driver (as wide as the bitcell, for the top of each column), then the array (columns xcol0 to xcol15, driver xsl<j> on column j, sense xsense<i> beside row i and mirrored with it) |
| `bash .ci/run` | CI: install, netlists, layouts, tests, `drovel verify` and sign-off, then the minutes of each stage and the open items |
| `make size` | `drovel size spec/bcam16.dict`, then `make plots`: sweeps and picks the cell's sizes, then the footer, and writes `design/sizing.tcl`, `doc/characterisation.md`, the fault patches and the plots (outside CI; the array's section takes the match line's capacitance from the extracted array, so `make layout` and `signoff extract signoff/bcam16.toml bcam16x16` come first; a stopped sizing resumes from `build/drovel/record.dict`, and each stage prints its runs done on stderr) |
| `tclsh drovel/bin/drovel size spec/bcam16.dict --count` | the expected runs and core-minutes of each stage before any run, beside the engine's bound: the stages are walked on `build/drovel/record.dict` as far as the record holds their runs (a run whose bench or netlist text changed counts as new and is walked on its recorded figures), and the later stages are expected from the runs of the committed sizing in `doc/characterisation.md` (section 9); then the total and the wall minutes at the slots free now |
| `tclsh drovel/bin/drovel size DICT --cell-only` | the cell stage alone, keeping the cell stage's footer (the engine tests' small dicts) |
| `make plots` | `drovel plot design/sizing.tcl`: runs the read SNM, hold SNM and write-margin benches of the sizing at their rows' worst corners and draws their curves as SVG into `doc/plots/` (outside CI, about 10 s on 2 workers) |
| `make trends` | `tclsh drovel/lib/trends.tcl full`: hold SNM against the footer's fingers and against cells per footer, and leakage per cell against cells per footer, at tt_125 and fs_125 with footer fingers of 3.0 um, each step checked against a stated resolution (about 1 minute on 4 workers, outside CI; the cells-per-footer trend at tt_125 rises and fails, `drovel:trends` in `signoff/pending`; `make test` runs the short form at fs_125 and the narrow form, fingers of 0.5 um at tt_125) |
| `make verify` | `drovel verify design/sizing.tcl`: checks the dict's digest and the sizing's own digest against the sizing's header, prints both, and re-measures the figures in the header at their corners |
| `tclsh drovel/bin/drovel measure SIZING [--corners LIST] [--rows LIST]` | an edited copy of `design/sizing.tcl` checked, netlisted and run on the schematic under `build/drovel/measure/`: read_snm, write_margin, hold_snm, standby_cell (no limit) and the committed sizing's least hold_snm_mc sample, each with its limit, margin and verdict, by default at each row's worst corner in the committed header and at tt_27 (under a minute on 2 workers; read_snm_mc is not run) |
| `make rows` | `tclsh drovel/lib/rows.tcl` writes `doc/rows.md`, the rows of the specification and the faults as the report of the last `make signoff` gives them, and fails when there is no report |
| `tclsh drovel/bin/drovel leak spec/bcam16.dict` | standby leakage by hand and by ngspice at every corner, after `make netlists` |
| `tclsh drovel/bin/drovel leak spec/bcam16.dict --bench` | cost of one hand estimate against one ngspice operating point |
| `make leakage-fit` | `drovel fit spec/bcam16.dict drovel/lib/leakage_fit.tcl`: refits the hand equations to the kit's models, every flavour at every corner over the cell's S ranges, the footer's finger widths, the periphery's sizes and the sizes they were chosen against (outside CI, about 2 minutes on 2 workers) |
| `study/review/run.sh all` | reruns the simulations of the design review studies under `build/study/` |
| `study/layout_range/run.sh` | draws the bitcell at every point of the cell stage's ranges and runs signoff's DRC and LVS at the extreme points |
| `tclsh study/access_width/run.tcl` | write margin against the access width and the pull-up flavour: the write-margin bench on a grid of points with two ax1 fingers and with one, the square-law hand figures checked against operating points at tt_27, and `study/access_width/report.md` |
| `study/crossings/run.sh cell\|column\|all` | `signoff sim` of the extracted cell's benches at ss_m40, ff_125, sf_125 and fs_m40, each at vdd 1.62 and 1.8 V, and of the extracted column's hold SNM (vret 0.81 and 0.9 V) and standby cycle (vdd 1.62 and 1.8 V) at ss_m40, ff_125 and fs_125 (outside CI) |
| `study/review/run.sh op_ic\|op_ic_nohsa\|ml_float\|settle\|standby_entry\|sweep\|check_tmax\|footer_form\|all` | one study of the design review, or all; the decks hold tt_27 (`ml_float.sp`, `op_ic.sp`) and fs_125 with the 60 um lvt footer in mode 0 (`standby_entry.sp`) and fs_125 (`footer_form.sp`) as written, and the runner writes the other variants |

A size can be tried on the schematic without a sizing run. A copy of `design/sizing.tcl` is made,
its variables are edited (for example `pd1_w` and `pd2_w` at 1.43) and
`tclsh drovel/bin/drovel measure COPY` is run. Every variable that the schematics read is checked against the dict before
xschem netlists the copy, so a garbled or missing value fails with the variable's name. The
figures are printed with their margins to the dict's limits. They are schematic figures and are
not signed off, because only signoff on the extracted netlists signs off a figure.
`design/sizing.tcl` itself is written only by `make size`.

Drovel's runs take one thread each. Every ngspice run holds one of the machine-wide slots of
`drovel/lib/slots.tcl` (flock on `/var/tmp/drovel-slots` or `$DROVEL_SLOTS`), and `DROVEL_JOBS`
bounds the runs of one Drovel command further. There are min(cores, (memory - 4 GB) / slot)
slots, where the slot is the memory of one run of the largest cell simulated: 0.5 GiB for the
bitcell, 1 GiB for the column and 2.5 GiB for the array, the size of every slot today, because
signoff runs the array's benches (section 4 gives the measured peaks). `make signoff` runs
signoff holding every free slot, with `-j` set to their number.

Netlists and layouts depend on `design/sizing.tcl` alone, so no edit of Drovel's sources or its input
starts a sizing.

## 2. Sign-off

`signoff`, the machine's sign-off command, is a tool the project needs. `signoff run
signoff/bcam16.toml` judges DRC, LVS, extraction and every row of the specification on the
extracted netlists, and writes its table to `build/signoff/bcam16/spec/table.md`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit code 0) means that some items
failed and every one of them stands on `signoff/pending`, the list of open items. The block is then
not signed off, and no release is cut while the list holds a row.

A row of `signoff/pending` is a key and a reason. Keys of the form `bcam16:CHECK:ITEM` name what
signoff judges (for example `bcam16:spec:standby_leakage`), and signoff prints the reason beside the item
when it fails. Keys `drovel:PART` name the project's own parts, and `drovel:miss:TEST` excuses one
failing test case by its name. The reason says `not built` for a part or row not built yet, `part`
for one built in part, `miss` for a case that fails with its best figure and the sizing it was
measured on, and `tool:` where signoff itself can't serve the design. A row under which nothing
fails any more must be removed.

The specification is `signoff/bcam16.limits.toml`, a locked copy that the project never edits.

CI must fit a machine of 2 cores, so its budget is set in CPU minutes, part by part, as the table
below gives it. With the array's benches in, CI must finish in 20 minutes on 8 cores and in 57
minutes pinned to 2 (`taskset -c 0,1 bash .ci/run`). After the
sign-off stage, `bash .ci/run` prints the measured core-minutes of every bench, fault and check
and of the test files; `tclsh drovel/lib/costs.tcl build/signoff/bcam16 build/tests/files.tsv`
prints the same table after `make test` and `make signoff`. A bench or a fault is measured as the
sum of its runs, each from the creation of its log to its last write, and any other check by its
wall time.

| Part | Runs | CPU minutes |
|---|---|---|
| install, netlists, layouts | serial | 3 |
| `make test` (files in parallel, trends short form) | 30 files | 8 |
| `drovel verify` | about 10 | 2 |
| DRC, LVS, extraction of every cell and the array | | 10 |
| read_snm, read_snm_mc, write_margin (cell) | 15 + 30 + 15 | 5 |
| hold_snm, hold_snm_mc (column, at most 15 s a run) | 15 + 90 | 26 |
| standby_cycle (column) | 2 | 2 |
| faults ax1_half, ax2_half (write), footer_tenth (hold), ml_short (LVS) | 15 + 15 + 15 | 6 |
| search (array, ss_125) | 1 | 2 |
| droop (array, every corner, at most 1 minute a run) | 15 | 15 |
| pattern (array, 3 corners) | 3 | 9 |
| leakage (array, tt_27 and the stretch row's corners) | 6 | 3 |
| wakeup (array, 3 corners) | 3 | 3 |
| array standby cycle (ff_125, fs_125) | 2 | 6 |
| total | | about 100 |

## 3. Tests

`make test` runs every `tests/*.test` file in its own tclsh, several files at once, and prints
"N passed, N failed" last. At most `DROVEL_JOBS` files run at once (by default the slots free at
the start), and each running file holds one machine-wide slot. Each file gets `DROVEL_JOBS=1` and
a slot folder of its own under `build/tests/files/`, so the ngspice runs of a test never wait on
the machine-wide slots. tcltest's `-file` and `-notfile` select files (for example
`tclsh tests/all.tcl -file snm.test`), and a pattern that selects no file fails.

As each file ends, its output is printed as one block, then one line with its counts, wall minutes
and CPU minutes (for example
`snm.test: 14 pass, 0 fail, 1 listed miss; 0.42 min wall, 0.40 min CPU`). The CPU time is the user
and system time of the file's tclsh and of the ngspice runs it waited for. A file that exits early,
is killed, writes to stderr or prints no tcltest summary counts as one more failure.
`build/tests/files.tsv` holds a header line and one tab-separated line per file: its name, passed,
failed and listed-miss counts, wall seconds and CPU seconds.

A skipped test counts as failed, so a missing ngspice or xschem fails the suite. A failing test whose
name stands on `signoff/pending` as `drovel:miss:NAME` still runs, and the summary prints it as a
"listed miss (excused by name)" without counting it as failed; today those are
`leakage-bin-fit-error`, `leakage-device-sums`, `hold-seevinck-floating` and
`trends-narrow-snm-per`. A listed miss that passes fails the suite, so that its row is removed.

## 4. Benches

The benches run under signoff on the extracted netlists and under Drovel on xschem netlists, with
the same files.

| Bench | Run | Prints |
|---|---|---|
| `bench/write_margin.sp` | a plain deck: signoff or `drovel/lib/ngspice.tcl` adds the models, `.temp`, `bcam_cell` and `.param vdd` | `wm_mv` twice (the write through bl, then through blb), 0 for a cell that does not flip |
| `bench/snm.tcl` | `tclsh bench/snm.tcl read SCHEMATIC [--seevinck]`, with `$SIGNOFF_NETLIST` (the cell netlist), `$SIGNOFF_HEADER` (models and corner), `$SIGNOFF_DIR` (run folder) and `$SIGNOFF_VDD`; the loop is opened by net, and the fingers moved must equal those of SCHEMATIC, the xschem netlist of the same cell | `snm_mv` for the lobe holding q = 0, then for q = 1; with `--seevinck`, `seevinck_mv` for each lobe from the closed loop |
| `bench/snm.tcl` (hold) | `tclsh bench/snm.tcl hold SCHEMATIC [--seevinck] [--reference]` on a `bcam_column` netlist, with `$SIGNOFF_VRET` in place of `$SIGNOFF_VDD`; cell xr0's loop is opened, the other 15 hold a checkerboard, wake is low; each reading is a 10 ms quasi-static ramp, floating and with vgnd0 held at its standby value, and a run in which any other cell keeps less than 90% of vdd - vgnd0 fails. Each ramp runs in passes: a coarse pass (`coarse/`) finds the trip, and a fine pass packs its time steps about it, again in `passN/` when the trip falls outside its window or a neighbour is lost; `--reference` runs every ramp at a thirtieth of a ramp step instead, about ten times the CPU time | `snm_mv` four times (floating q = 0 and q = 1, then held), `floating_mv` and `held_mv` twice each, `vgnd_mv`; with `--seevinck`, `seevinck_floating_mv` and `seevinck_held_mv` twice each |
| `bench/column_leakage.sp` | a plain deck on `bcam_column`: three copies at one operating point each (footer in use at vret, footer conducting at vret, idle at 1.8 V), data by `.nodeset` on every q and qb | `supply_na`, `bitline_na`, `ml_na` and `total_na` for each point in that order, then `vgnd_mv`; a cell that keeps less than 90% of its swing voids the run |
| `bench/standby_cycle.sp` | a plain deck on `bcam_column`: idle, entry (vdd to vret, then wake low), 80 us of standby, wake-up (vdd to 1.8 V, then wake high) | `lost_bits` (sign changed or under 90% of vdd at the end), `vgnd_standby_mv` |
| `bench/search.sp` | a plain deck on `bcam16x16`: the stored words by .ic on every q, a key that misses row 0 in column 0 alone, where 8 of the column's 16 cells mismatch, 5 fF on each match output, se rising 1 ns after the precharge and ml released | `delay_ns` (se at vdd/2 to match[0] at vdd/2), `g_ns` (se to node g of the missing cell) |
| `bench/droop.sp` | a plain deck on `bcam16x16`: row 0 matches in full through a 50 ns search, every other row misses, and only the block's vdd dips by 100 mV for 2 ns (100 ps edges) 24 ns into it; the inputs come from sources of their own at the nominal vdd. `post = "tclsh bench/droop_trip.tcl"` then sweeps the run's ml_sense alone at vdd and at vdd - 0.1 V | `ml_min_mv` (least ml[0] over the search), `droop_mv`, `match_min_mv`; the post script `trip_nom_mv`, `trip_low_mv`, `trip_mv` (the higher) and `margin_mv` (ml_min_mv - trip_mv) |
| `bench/leakage.sp` | a plain deck on `bcam16x16` and a copy of its 16 senses and 16 drivers on a supply of their own: standby (vret, wake low, mlpre_b at vret, every other input at 0) and idle (1.8 V, wake high, mlpre_b low) by `alter`, the checkerboard by .nodeset; run by `drovel size` on the xschem array, not signed off yet | `standby_ratio`, `standby_na`, `standby_pa`, `idle_pa`, `periphery_standby_pa`, `periphery_idle_pa`, `lost_bits`, `floating_ml`, and each input's level in both points |

The array decks' stored words and their .ic, .nodeset and hold-check lines are written by
`tclsh bench/array_data.tcl KIND PATTERN` and pasted into the decks, whose names signoff maps to
the extracted nets; a test holds the decks to the generator. A search lasts at most 50 ns from
the rise of se. The search delay in `doc/rows.md` (row search_delay) is taken on the data and
load of `bench/search.sp` in the table above. A single-bit miss in a column where more cells
mismatch, or a larger load on match, is slower. A sample taken that long after se gave wrong
match outputs at ss_125 for a miss in a column where every cell mismatched, and with an inverter
and 20 fF on match. The droop bench holds the full-match margin over the whole window, to the
fall of se.

Drovel runs four more decks of its own on the xschem netlists of the pick (the extracted array for `ml_cap.sp`), for the array's section of the characterisation. signoff runs none of them.

| Bench | Run | Prints |
|---|---|---|
| `bench/sense_trip.sp` | a plain deck on `ml_sense` alone: two copies on supplies of vdd and vdd - 0.1 V, mlpre_b and wake at their supply, ml swept by `dc` from 0 to the supply in steps of 0.9 mV | `trip_mv`, `trip_low_mv`, the ml level at which match crosses half its supply |
| `bench/sl_drive.sp` | a plain deck: two `sl_driver`, each driving one `bcam_column` (every wl low, checkerboard by `.ic`), se rising in 100 ps with s high and with s low | `sl_ns`, `slb_ns`, se at vdd/2 to the line at vdd/2 |
| `bench/search_stack.sp` | a plain deck on `bcam_cell` storing q = 0: sl at vdd, ml at `ml_level`, a parameter that Drovel adds | `stack_ua` (m3's current), `g_v`, `ml_v`, `q_v`, `qb_v` |
| `bench/ml_cap.sp` | a plain deck on a copy of the extracted `bcam16x16` with ml[0] as its last port: search levels before se rises, ml[0] ramped from vdd to `ml_end` in 10 ns | `c_ml_ff` at the ramp's middle, `off_na` |

The peak memory of one run on the extracted cells is given below, as GNU time reports the largest
resident size of the bench's processes. The slots of section 1 are sized from it.

| Bench | Cell | Corner | Peak memory (MiB) |
|---|---|---|---|
| write_margin | bcam_cell | tt_27 | 37 |
| read_snm | bcam_cell | tt_27 | 37 |
| hold_snm | bcam_column | fs_125, and Monte Carlo sample 16 | 155 |
| hold_snm, `--reference` | bcam_column | fs_125 | 436 |
| column | bcam_column | fs_125 | 361 |
| standby_cycle | bcam_column | ff_125 | 139 |
| search | bcam16x16 | ss_125 | 2,052 |
| droop | bcam16x16 | every corner | 2,064 |
| leakage (xschem array) | bcam16x16 | tt_27 | 1,855 |

## 5. Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcltest and tcllib
(sha256), util-linux flock, GNU patch, xmllint, rsvg-convert and ImageMagick (the plot test),
the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`. xschem with an empty HOME
needs `$HOME/.xschem`, which the Makefile makes.

## 6. State of the block

The block is built part by part. Every part that is not built yet has a row on `signoff/pending`.
The rows of the specification, with their limits, their worst figures after extraction, their
margins and their status, are given in the table of rows (`doc/rows.md`), which `make rows` writes
from the last sign-off run.

| Part | State |
|---|---|
| `bcam_cell`, the 9T bitcell | sized by Drovel's cell stage, drawn and signed off with its write-margin and read SNM benches |
| `sleep_footer`, `bcam_column` | drawn from `design/sizing.tcl`, signed off with the hold SNM, column leakage and standby cycle benches; the column's layout has one footer group (cells_per_footer 16) |
| `ml_sense`, the match-line sense of one row | drawn from `design/sizing.tcl` to the bitcell's height, rails and ml line, DRC and LVS clean on its own and in the array |
| `sl_driver`, the search line driver of one column | drawn from `design/sizing.tcl` to the bitcell's width and m2 tracks, DRC and LVS clean on its own and in the array |
| `bcam16x16`, the array | drawn from the column, the senses and the drivers, DRC and LVS clean, signed off with the search and droop benches; it has no write drivers yet, so bl and blb are pins, and the leakage deck runs on its schematic only |
| `write_driver` | not drawn yet |
| Drovel's input dict and its reader | built (`spec/bcam16.dict`, `drovel/lib/spec.tcl`) |
| Drovel's hand equations of leakage | built and fitted for the cell, the column, `ml_sense`, `sl_driver` and the array's standby ratio (`drovel/lib/leakage.tcl`, `doc/leakage.md`); the write drivers are not counted |
| Drovel's engine | the cell and footer stages (`drovel size`), the record, `--count`, `drovel verify` and `drovel plot` are built; the search stage is not |
| Drovel's trends | built (`make trends`, footer fingers of 3.0 um); the trend in cells per footer fails on the floating reading at tt_125, with fingers of 3.0 um (`drovel:trends`) and of 0.5 um (`trends.tcl narrow`, a listed miss) |
| Drovel's views | not built yet |

## 7. Files

| Path | Contents |
|---|---|
| `design/sizing.tcl` | generated by `make size`: flavour, finger width, length and fingers of every device and of the footer, the dict's digest and the pick's figures |
| `spec/bcam16.dict` | Drovel's input: the specification's rows and corners, supplies, cells per footer, search ranges and flavours |
| `xschem/` | schematics and symbols, kit symbols, sizes through `tcleval()`; `bcam_column.tcl` writes the column's schematic into `build/xschem/` from the sizing's cells per footer |
| `layout/` | Magic generators (painted geometry); `make layout` runs each in `build/mag` with sizes from `design/sizing.tcl` |
| `bench/` | benches that signoff and Drovel run: `write_margin.sp`, `column_leakage.sp` and `standby_cycle.sp` (plain decks) and `snm.tcl` (command bench, read and hold, the loop opened by net); the array's decks `search.sp`, `droop.sp` and `leakage.sp` and their data generator `array_data.tcl`; Drovel's own `sense_trip.sp`, `sl_drive.sp`, `search_stack.sp` and `ml_cap.sp` |
| `drovel/` | the tool: `bin/drovel`, and in `lib/` the dict reader, the ngspice runner and its slots, the hand equations with their fitted table (`leakage_fit.tcl`, generated by `make leakage-fit`), the leakage comparison, the netlister and loop opener, the SNM of a butterfly, the sweep and pick, the record, the characterisation document, the SVG writer and the plots, and the verify stage |
| `signoff/` | `bcam16.toml` (cells, benches, faults), the locked limits, `pending` |
| `tests/` | `all.tcl` and `*.test`; `cases/` holds the project's own inputs, `fixtures/` files from elsewhere (an extracted bitcell and column), `faults/` the planted bugs (generated by `make size`) |
| `study/review/` | the simulations of the design review studies and their runner |
| `study/layout_range/`, `study/access_width/`, `study/crossings/` | the bitcell drawn over the search ranges, write margin against the access width, and the cell's benches at the corner crossings, each with its runner and report |
| `doc/characterisation.md` | generated by `make size`: the one place for the figures of the committed sizing (the cell's figures at every corner, its leakage by hand and by ngspice, the cell stage's sweep, the footer stage, the column's leakage split, the array's leakage, periphery, trip points, sl drive and search against its hand figure, and the runs), each with the run that made it |
| `doc/rows.md` | generated by `make rows`: every row of the specification and every fault as the last sign-off report gives them, with the schematic figures of the sizing's header |
| `doc/plots/` | generated by `make plots` from the benches' curves, drawn by `drovel/lib/svg.tcl`: `read_butterfly.svg` with both SNM squares, `hold_butterfly.svg` with cell xr0's butterfly at vret in two panels (vgnd0 floating and held) and its squares, and `write_trip.svg` with both writes and their trip points, each at its row's worst corner and titled with the corner and the sizing digest |
| `doc/design_review.rst` | every design review finding, its severity, its fix and what covers it |
| `doc/leakage.md` | the hand equations of leakage, their fit and its error, the periphery's and the array's figures, and how they are compared with ngspice |
