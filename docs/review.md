# Design review findings and what covers them

Findings R1 to R15 of the design review of the plan (*Drovel: design review*, one round). "Covered"
names a test (`tests/*.test`, run by `make test`) or a run (`signoff run signoff/bcam16.toml`, in
`.ci/run`) that exists now; "open" names the part that will cover it and its row in
`signoff/pending`.

| Id | Finding | State | Test or run |
|---|---|---|---|
| R1 | SNM benches could not open a loop on the extracted netlist | open | the SNM command bench (`bench/snm.tcl`, loop opened by net) with its tcltests; `drovel:snm`, `bcam16:spec:hold_snm`, `bcam16:spec:read_snm` |
| R2 | Monte Carlo rows ran at tt_m40 | partly covered | the locked limits name the corners of hold_snm_mc (tt_27, ff_125, fs_125) and read_snm_mc (tt_27); the "where" of each row in report.json once its bench exists (`bcam16:spec:hold_snm_mc`, `bcam16:spec:read_snm_mc`) |
| R3 | Cells per footer and the leakage split had no part | open | `bcam_column` generated with 16/N footers and the column leakage bench; `bcam16:cells:bcam_column`, `drovel:leakage_split` |
| R4 | Write margin in one direction only; fault larger than the requirement | covered | `bench/write_margin.sp` makes both writes and prints `wm_mv` for each (`tests/write_margin.test`); faults `ax1_half` and `ax2_half` in `signoff/bcam16.toml`, judged by the faults check of `signoff run` |
| R5 | Scaled sizes off the 5 nm grid fail LVS | partly covered | `tests/sizing.test` (sizing-grid, sizing-scaling, sizing-grid-past); the layout generator refuses an off-grid size; lvs of `signoff run`. The S = 1.15 case belongs to Drovel's engine (`drovel:engine`) |
| R6 | A collapsed cell gave no figure | partly covered | write deck: a cell that cannot flip prints `wm_mv = 0` (`tests/write_margin.test`, `tests/cases/wm_noflip.spice`); signed SNM per lobe is open (`drovel:snm`) |
| R7 | The half-width access could not be drawn or simulated | covered for the cell | access as two fingers of 0.42 um (`tests/sizing.test` sizing-minw, sizing-access-fingers); faults nf 2 -> 1 drawn, DRC and LVS clean in the fault copies (faults check); `make layout` fails on a "must be >=" line. Drovel refusing W < 0.42 um: `drovel:engine`; the tenth footer: `bcam16:faults:footer_tenth` |
| R8 | Failing tests would not fail CI | covered | `tests/all.tcl` ends with `exit [tcltest::runAllTests]`, counts a skip as a failure; `tests/runner.test` runs a copied suite with a deliberate failing, skipped, garbled and listed case; `.ci/run` under `set -e` |
| R9 | Footer trends could not tell right from wrong at 27 C | open | `make trends` at tt_125 and fs_125 with a resolution per step; `drovel:trends` |
| R10 | CI could not end within 60 minutes on 2 cores | partly covered | stretch rows name their corners (locked limits); `.ci/run` prints the minutes of each stage; array decks are open with the array (`bcam16:cells:bcam16x16`) |
| R11 | The full sizing and its exhaustive grid could not finish | open | `drovel size --count`, resumable record; `drovel:engine` |
| R12 | Hold Monte Carlo at tt_27 did not test the footer | partly covered | hold_snm_mc at tt_27, ff_125, fs_125 in the locked limits; bench open (`bcam16:spec:hold_snm_mc`) |
| R13 | Parallel array runs could exhaust memory | open | machine-wide slot files in Drovel's runner; `drovel:slots` |
| R14 | The Makefile could start a full sizing in CI | partly covered | `tests/make.test`: `make -n -B netlists layout` runs no drovel, and the netlist and layout depend on their source and `design/sizing.tcl` only; the dict digest check is open (`drovel:verify`) |
| R15 | Liberty per corner had no budget | open | `make views` outside CI, one arc compared in CI; `drovel:views` |
