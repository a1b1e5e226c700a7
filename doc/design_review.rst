=============
Design review
=============

The findings below come from three readings of the plan of the 16x16 BCAM (a first round before
any part was built, cases filed from the specification's side, and a reading before the tool's
next parts were filed), from the runs that built the hand equations of leakage (R24 to R28),
from the runs that built the engine's cell stage (R29 to R31) and from a reading of the cell
stage's documents and tool as a new user meets them, with its random fault draw (R34 to R37),
from the runs that built the sleep footer, the column and the hold bench (R38 to R47), from a
reading after the column (R48 to R52), from the runs that brought CI back within its budget
(R53 to R56), and from a reading of the block's state, tools and documents as a new user meets
them after the column, with a random fault draw on the footer (R57 to R62), and from the runs
that drew the array and its search path, with a random fault draw on the search stack and its corner crossings
(R63 to R68). Every finding is one row of the table, with its failing case, its severity, the fix or the reason
there is none, and the test or run that covers it. The studies that the second round's cases needed follow the table.

1. Findings
===========

Severity is high where the block would lose data or a failing block would pass, medium where a
figure would be wrong or a budget missed, and low otherwise. Where the covering part is not built
yet, the last column names the part and its key in ``signoff/pending``. Tests are cases of
``make test``; "signoff run" is ``signoff run signoff/bcam16.toml`` as ``.ci/run`` runs it.

.. list-table::
   :header-rows: 1
   :widths: 5 29 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A command bench under signoff gets one flat netlist with renumbered devices, so an SNM loop
       opened by device name finds nothing; the SNM rows print nothing and the tenth-footer fault
       is caught only by a crash.
     - high
     - The loop is opened by net (gate on q or its pieces, drain or source on qb), one procedure for
       both netlists, the number of devices moved checked against the schematic's.
     - Tests snm-open-xschem, snm-open-extracted (an extracted fixture), snm-open-rc, snm-open-none
       and snm-open-count; signoff run measures read_snm on the extracted cell through
       ``bench/snm.tcl``, and hold_snm and hold_snm_mc on the extracted column through the
       same file.
   * - R2
     - A row with samples and no corners is sampled at tt_m40, the mildest corner for hold.
     - high
     - The locked rows name their corners: hold_snm_mc at tt_27, ff_125 and fs_125, read_snm_mc at
       tt_27.
     - The locked limits; signoff run's notes on hold_snm_mc and read_snm_mc state the same
       corners. read_snm_mc runs 30 samples at tt_27 on the extracted cell in signoff run (least
       321.5 mV), and hold_snm_mc 30 samples at each of its corners on the extracted column. Test
       spec-drift holds the input dict's rows and corners equal to the limits file.
   * - R3
     - With 8 cells per footer the engine sizes a footer for 8 cells while the column hangs 16 on
       it, and the supply and bitline parts of the leakage cannot be told apart.
     - high
     - The column is generated with 16/N footers for N dividing 16; a column leakage deck puts bl
       and blb on sources of their own.
     - ``xschem/bcam_column.tcl`` writes the column's schematic with 16/N footers (``make
       netlists``; ``netlist::column`` for other N); the column leakage bench (``column``) prints
       the supply, bitline and ml parts, and test column-sum-tt27 holds their sum to the total
       within 1%. The column layout is drawn for N = 16 only (``drovel:column_groups``).
   * - R4
     - Only the write through bl was measured, and the fault halved both access devices; ax2 at
       half width alone barely moves that write.
     - high
     - The bench makes both writes and prints wm_mv for each; the faults ax1_half and ax2_half
       halve one device each.
     - ``tests/write_margin.test`` (wm-schematic-tt27, wm-second-method); the faults check of
       signoff run. At the cell stage's pick both faults still write (515.7 and 516.1 mV worst, at
       fs_125, signoff run of db5ca14) and stand as listed misses (``bcam16:faults:ax1_half``,
       ``bcam16:faults:ax2_half``); the cell is not weakened for them. ``study/access_width``
       gives the reason: one finger still pulls q to about a quarter of the other inverter's trip
       point, and no point of the ranges brings a half-access cell under 476 mV (schematic).
   * - R5
     - S = 1.15 gives L = 0.1725 um, which Magic draws 1.4% off, past LVS's 1%.
     - medium
     - Every W and L is snapped to 0.005 um before it is simulated; S and the snapped sizes are
       recorded.
     - ``tests/sizing.test`` (sizing-grid, sizing-scaling, sizing-grid-past); the layout generator
       refuses an off-grid size; lvs of signoff run. A swept S: tests engine-sizes, engine-off-grid
       and engine-off-grid-l; each run of the record keeps S and the snapped sizes.
   * - R6
     - A collapsed cell gives no butterfly lobe and a write that never flips voids its measure, so
       a fault run crashes or a worst taken over the corners that printed passes.
     - high
     - SNM is signed per lobe (negative when a lobe is gone); wm_mv = 0 when the cell has not
       flipped, decided from a measure that always exists; a corner with no figure is an error.
     - ``tests/write_margin.test`` (wm-noflip on ``tests/cases/wm_noflip.spice``,
       wm-swapped-edge); ``tests/ngspice.test`` (a missing or garbled figure is an error); tests
       snm-collapsed (a vanished lobe reads negative), snm-unequal-a and -b. The tenth footer:
       the fault footer_tenth of signoff run, caught by hold_snm.
   * - R7
     - Half of a 0.42 to 0.67 um access device is under the kit's 0.42 um minimum, so the fault
       cannot be drawn or simulated and is caught by LVS or a crash, not by the write margin.
     - medium
     - The access devices have two fingers of at least 0.42 um and the fault takes one away; the
       footer has a multiple of 10 fingers and its fault keeps a tenth; the layout build fails on a
       "must be >=" line of Magic.
     - ``tests/sizing.test`` (sizing-minw, sizing-access-fingers); the Makefile's layout rule; in
       the fault runs of signoff run the one-finger layout matched its schematic and the bench ran
       on it. Refusing W < 0.42 um: tests spec-width-inv, -acc and -search for the input,
       engine-narrow for a point.
   * - R8
     - tcltest's runner returns 1 without exiting, and tests guarded by a "tool found" constraint
       skip silently, so failing tests pass CI.
     - high
     - ``exit [tcltest::runAllTests]``; a skip counts as a failure; listed misses are excused by
       name only; ``.ci/run`` runs under ``set -e``.
     - ``tests/runner.test`` (a failing, skipped, garbled and listed case in a copied suite);
       ``tests/ngspice.test`` (ngspice-missing).
   * - R9
     - At 27 C vgnd stays within millivolts of vss, so a strict footer trend fails with no fault and
       a tolerant one passes a column with vgnd tied to vss.
     - high
     - The footer trends run at tt_125 and fs_125, sweep nf across the collapse and require each
       step to exceed a stated resolution.
     - ``make trends`` (``drovel/lib/trends.tcl``) and its short form in tests/trends.test, with
       the checker's cases (equal, reversed and just-under-resolution steps) and trends-vgnd-tied
       (the patch ``tests/faults/vgnd_tied.patch`` makes all three trends fail). The trend in
       cells per footer fails on the floating reading (R43).
   * - R10
     - Stretch rows without corners, array decks that simulate writes and faults that rerun the
       whole table took CI to about 70 min on 2 cores.
     - medium
     - Stretch rows name their corners; array decks set data by .ic and run only their window;
       faults name their row; a budget per stage.
     - The locked limits (corners of every stretch row); ``.ci/run`` prints the minutes of each
       stage. The array decks come with the array (``drovel:bcam16x16``).
   * - R11
     - A joint grid of 1,600 points at 15 corners with Monte Carlo is about 900 core-hours, and a
       stopped session loses the staged search.
     - medium
     - Exhaustive grids per stage plus a coarse joint grid as the reference; a one-row search bench;
       at most two back-steps; a resumable record; ``drovel size --count``.
     - Tests engine-resume (a finished sizing makes no run, a record cut by two runs makes two)
       and engine-fake-die, -silent, -garbled; test engine-count (``drovel size --count`` before
       any run); tests count-record, count-changed, count-stopped and count-no-record (expected
       runs with and without a record), count-runs-section and count-characterisation-garbled (a
       garbled or missing Runs section fails), count-bounds and count-bound-column (the engine's
       bound), count-rounds, count-align and count-align-output. The runs and core-minutes of
       every stage are given once, by the sizing that wrote them, in *bcam_cell
       characterisation*, section 9. The search stage and the back-steps: ``drovel:engine``.
   * - R12
     - At 27 C the footer does nothing, so a hold Monte Carlo at tt_27 measures a plain cell, and a
       footer 10% inside the limit at fs_125 leaves its 30-sample minimum unjudged.
     - high
     - hold_snm_mc runs at tt_27, ff_125 and fs_125, and the footer stage samples the same corners.
     - The locked limits; the footer stage confirms its pick with 30 samples at each of the three
       corners (*bcam_cell characterisation*, section 5, which gives the least sample of the
       committed sizing on the schematic); signoff run (hold_snm_mc on the extracted column) and
       its fault footer_tenth.
   * - R13
     - Drovel's workers and signoff's -j together start about 14 array runs of 2 GB in 23 GB; the
       OOM killer ends one and a good point is recorded as dropped.
     - medium
     - One machine-wide set of slot files (flock) sized by memory; signoff's -j from the free
       slots; a killed run stops Drovel.
     - Tests slots-* (every slot taken leaves none free, a slot held by another process is busy,
       the count at each limit, ``drovel slots --hold``); ``make signoff``, which ``.ci/run``
       calls, runs signoff holding every free slot with -j set to their number.
   * - R14
     - If design/sizing.tcl depends on the dict and Drovel's sources, a fresh clone's timestamps
       start hours of sizing in CI, and an edit of Drovel re-sizes the design under sign-off.
     - medium
     - ``make size`` is phony and the only writer; netlists and layouts depend on sizing.tcl alone;
       CI checks the dict's digest in sizing.tcl's header.
     - ``tests/make.test`` (make-no-sizing, make-prereqs); test verify-digest; the verify stage
       of ``.ci/run``.
   * - R15
     - Setup and hold by bisection on the whole extracted array at 15 corners is about 40
       core-hours.
     - medium
     - Constraints on their own path's small cells, delays from one array transient per corner,
       ``make views`` outside CI, one arc compared in CI.
     - Not built: ``drovel:views``.
   * - R16
     - Entering standby with wake first lets vgnd settle high at 1.8 V and stand above vdd at the
       end of the vdd ramp; with a 15 to 20 um nfet_01v8 footer at fs_125 the column lost 6 to 7 of
       16 bits.
     - high
     - Standby entry is vdd to vret with wake = 1, then wake = 0.
     - Study 2.1. The standby-cycle transient on the column with the chosen footer, row
       standby_cycle (max 0 bits lost at ff_125 and fs_125) in signoff run; R42.
   * - R17
     - ml floats during a search with no keeper, and the window had no length, so a long se reads
       a full match as a miss.
     - high
     - se is high for at most 50 ns; the search delay holds for the search bench's data and load
       alone (*Drovel*, section 4), and more mismatching cells or a larger load on match are
       slower; the droop sits in the middle and the margin is the least over the whole window.
     - Study 2.2 (the case did not show at this sizing for windows up to 1 us with a mid-rail
       sense). The droop bench (``bench/droop.sp``) holds row 0's full match over the whole 50 ns
       window with the droop in its middle; row match_margin in signoff run (least 852 mV at
       fs_125 after extraction, commit of R64).
   * - R18
     - .op ignores .ic, so a leakage bench of two operating points measures cells at q = qb and the
       ratio passes with no data stored.
     - high
     - .nodeset on every q and qb; the bench fails unless every cell holds its sign with at least
       90% swing.
     - Study 2.3. The column leakage bench (``bench/column_leakage.sp``) sets data by .nodeset
       and fails a run in which a cell keeps less than 90% of its swing (tests in
       ``tests/column_benches.test``). The array's leakage deck (``bench/leakage.sp``) sets the
       checkerboard by .nodeset and prints lost_bits, 0 on the schematic array at tt_27; its
       sign-off and its case without .nodeset: ``bcam16:spec:standby_leakage``.
   * - R19
     - The record lives in build/, which a clean clone lacks, so ``drovel verify`` in CI compares
       with nothing.
     - high
     - The pick's figures go into the generated header of design/sizing.tcl; verify fails when they
       are missing.
     - Tests verify-clean (after ``git clean -xfd`` of a copy), verify-figure, verify-no-figures,
       engine-header-missing, engine-header-garbled; the verify stage of ``.ci/run``.
   * - R20
     - After a re-size the fault patches no longer apply; the fault item fails, its listed miss
       excuses it and CI stays green.
     - high
     - ``make size`` regenerates the patches; a test applies every patch to the committed tree.
     - ``tests/faults.test`` (every patch applies with no offset and no fuzz and changes only its
       own device; a stale, a shifted, an unmarked, a missing and a garbled patch are refused).
       ``make size`` writes both patches against the sizing it writes (``record::fault_patch``).
   * - R21
     - At fs_125 with a 60 um lvt footer the swept cell's own current lifts vgnd from 33 to 528 mV,
       so hold SNM reads 95 mV with vgnd floating and 330 mV with it held.
     - high
     - The floating figure is the row's; the held one is printed beside it; the second method
       also runs at fs_125 in hold.
     - The hold case of ``bench/snm.tcl`` prints both readings; the least is judged (R33). Tests
       hold-seevinck-held (the held reading against Seevinck's closed loop at fs_125, within 10%)
       and hold-seevinck-floating (a listed miss, ``drovel:miss:hold-seevinck-floating``).
   * - R22
     - Slots of 2 GB let eight extracted-array runs of about 3 GB start in 23 GB, and the 2-core
       stage budgets summed to 63 min.
     - medium
     - Slots of 3 GB until the peak is measured, set in one place; budgets of 57 min on 2 cores;
       fault builds remake only what their row needs. The extracted array's search and droop runs
       peaked at 2.05 GiB (GNU time), so an array slot is 2.5 GiB, and the array's is the kind
       that sizes the machine's slots.
     - ``.ci/run`` prints the minutes of each stage. The slot size is one variable of
       ``drovel/lib/slots.tcl``; tests slots-count-memory, slots-count-machine and
       slots-count-kinds.
   * - R23
     - A leakage fit at the cell's sizes misplaces the footer's vgnd: off-current per um differs
       0.6x to 5.7x between the cell's and the footer's fingers at 125 C.
     - medium
     - The fit covers the footer's finger widths in every bin of its range, states its error over
       sizes too, and refuses sizes outside it.
     - ``make leakage-fit`` fits every flavour at every fitted size (test leakage-fit-covers-dict)
       and states the error per flavour and corner in the table's header; tests
       leakage-outside-bins and fit-bin-edge refuse sizes outside the fitted bins. The whole-bin
       fit's error is a listed miss, ``drovel:miss:leakage-bin-fit-error``.
   * - R24
     - The plan took a kit device without ad, as, pd and ps to have no junction leakage. BSIM4 gives
       a junction of zero area a saturation current of 1e-14 A, so such a hand deck holds 10 fA a
       junction, more than a whole cell at -40 C (0.08 fA at 0.9 V, tt_m40).
     - medium
     - Every hand deck writes the junction geometry by the kit symbol's rule (fit::device_line),
       and the footer as the schematic writes it (fit::footer_line, R46).
     - Test leakage-junction-ngspice compares each flavour's drain junction with ngspice.
   * - R25
     - Below 125 C the cell's leakage at 1.8 V is the gate-induced drain leakage of the off hvt
       pull-up (1.91 of 2.02 pA at tt_27 for the first sizing, the cell of section 2's studies),
       which equation (1) leaves out: equation (1) alone gives that cell a 1.8 V to 0.9 V ratio of
       3 at tt_27 where ngspice gives 42.
     - high
     - The hand equations carry the kit's GIDL form, fitted to the same sweeps.
     - Tests leakage-gidl-ngspice and leakage-ratio-tt27; ``drovel leak`` at every corner.
   * - R26
     - At 125 C junctions carry most of the standby leakage (71% of a cell of the first sizing at
       0.9 V, tt_125) and take current off vgnd and off the middle node of a stack (6.6 of 7.8 pA
       through two off pull-downs of that sizing at tt_125), so a subthreshold-only balance places
       vgnd and the middle node wrong.
     - medium
     - The cell, stack and column equations carry the junctions on vdd, the bitlines, qb and vgnd.
     - Test leakage-stack (middle node within 10% of ngspice); ``drovel leak`` (vgnd at every
       corner).
   * - R27
     - A fitted size on a bin edge (a 3.0 um finger) is placed by ngspice in the lower bin, against
       the rule min <= W < max, because of rounding; a hand lookup by the rule takes the other bin.
     - medium
     - The fit keeps the bin that ngspice reports for every fitted size, checks the rule away from
       edges, and refuses an unfitted size within 1 nm of an edge between two bins.
     - Tests fit-bins-seen and fit-bin-edge.
   * - R28
     - The currents of an operating point's voltage sources are resolved to about 1e-16 A, so at
       -40 C the supply and bitline sources of a group of 16 cells read 4 times what its devices
       conduct (5.5 fA against 1.3 fA at tt_m40, for the first sizing's cell and footer, from a
       table that *Leakage hand equations* no longer carries).
     - medium
     - The leakage decks sum the devices' own currents (channel, GIDL, drain junction) of the
       pull-ups and access devices, and print the sources' currents beside them.
     - Test leakage-device-sums (the two within 1% at 27 and 125 C). At tt_27 the column group of
       the committed sizing reads 1.01% apart, about the source's resolution, and the case is a
       listed miss (``drovel:miss:leakage-device-sums``).
   * - R29
     - The bitcell generator drew 30 of the 50 points of the cell stage's ranges with an li
       spacing error (li.3): at pull-down widths of 1.32, 1.43 and 1.65 um the vgnd contact stack's
       li came within 0.17 um of the qb poly contact's pad, so a pick at S_inv 1.2, 1.3 or 1.5
       would have failed DRC.
     - high
     - The vgnd stack keeps 140 nm from the strip's ends; the first sizing's layout is unchanged.
     - ``study/layout_range/run.sh``: all 50 points drawn, signoff's DRC and LVS clean at the four
       extreme points (and, while mending, at all 50 with both search flavours); test layout-*
       draws the extreme points in every run of ``make test``.
   * - R30
     - The engine appended a batch of runs to the record only when the whole batch ended, so a
       sizing stopped in its 98-run sweep lost every finished run of it.
     - medium
     - Each run is appended as it ends (``ngspice::run_all`` calls back per run).
     - Test engine-resume (two runs cut from the record are the only ones repeated).
   * - R31
     - Standby leakage is not monotonic in S_inv: hvt points at S_acc 1.2 read 0.044, 0.022,
       0.035, 0.051 and 0.068 pA per cell for S_inv 1.1 to 1.5 (hand, tt_27), because the kit's
       model bins change with L, so a pick that assumes larger S leaks less is wrong.
     - medium
     - The engine sweeps every point of the grid and confirms by ngspice every point within twice
       the hand equations' stated error of the least.
     - *bcam_cell characterisation*, section 4 (hand against ngspice at every confirmed point).

   * - R32
     - With mlpre_b high and the clamp off in idle, ml floats (0.81 V at tt_27 on one row) and the
       sense inverter draws 7.5 uA, so the standby ratio passes any block, even one with the clamp
       left off in standby.
     - high
     - ml is held at a rail whenever no search runs (mlpre_b low in idle); the leakage deck fails
       when an ml or sense input stands more than 10% of vdd from a rail.
     - ``ml_sense`` holds ml at vss by its clamp while wake is low, and at vdd by its precharge
       while mlpre_b is low; the leakage deck counts floating_ml over both points, 0 on the
       schematic array at tt_27. The deck's sign-off and its floating-ml case:
       ``bcam16:spec:standby_leakage``.
   * - R33
     - A DC sweep of the floating hold butterfly fell at 8 to 49 of 451 points onto a solution with
       every other cell at q = qb and vgnd near 0.5 V.
     - high
     - The floating and the held responses come from a quasi-static transient from the standby
       operating point, and the run fails when any other cell's abs(q - qb) is below 90% of
       vdd - vgnd0 at any point; both readings are printed and the least is judged.
     - Tests hold-check-clean, hold-check-collapsed (one neighbour at q = qb), hold-check-under
       and hold-check-over (89.5% and 90.5% of the swing), hold-check-flipped, hold-check-until,
       hold-check-garbled; signoff run (hold_snm and hold_snm_mc on the extracted column).
   * - R34
     - Documents quoted figures of an earlier sizing as those of the committed one: *Leakage hand
       equations* gave 0.0481 pA a cell at 0.9 V and a 1.8 V to 0.9 V ratio of 42.0 (first
       sizing), where the sizing committed at 7f94b1a gave 0.0241 pA and 69.2; run counts of the
       sizing disagreed between the review table, the characterisation and ``--count``.
     - medium
     - The committed sizing's figures are written in one place by ``make size`` (*bcam_cell
       characterisation*, sections 3 and 5, and its two plots); any other document names the
       sizing digest beside a figure that it quotes.
     - Tests docs-committed-sizing, docs-name-sizing, docs-stale-case and docs-missing.
   * - R35
     - The sweep table gave each point's figures at the reference point's worst corners as if they
       were its worst. At all 15 corners fs_125 was worse than fs_m40 for write margin at 18 of the
       50 points, by up to 18 mV. The pick was safe, because candidates run at every corner.
     - low
     - The columns name the reference corners; each candidate that ran at every corner is listed
       with its worst figure and corner.
     - Test engine-worst-elsewhere (a point that passes at the reference corners and fails at its
       own worst corner is dropped, and both figures are labelled).
   * - R36
     - A random draw of 8 mutants of ``design/sizing.tcl`` (the footer left out) left three
       survivors: m3 at twice its length, m3 at twice its width and pu2 as pfet_01v8 beside an
       hvt pu1. No bench runs the search stack, and the mixed-flavour cell keeps both cell rows
       after extraction (write margin 609.6 mV at fs_125, read SNM 262.3 mV at sf_125).
     - medium
     - None in the cell, which is not changed to catch them; each stays open until the bench named
       for it decides it.
     - ``signoff run`` on a patched copy of each width and flavour mutant; ``drovel:draw_m3_long``,
       ``drovel:draw_m3_wide``, ``drovel:draw_pu2_flavour``.
   * - R37
     - The leakage deck's operating point did not hold the data of the mixed-flavour cell of R36:
       with .nodeset, the single cell at 1.8 V settled at q 0.82 V and qb 0.80 V at fs_m40 and
       fs_125. The deck refused the run, as it must, but the array's leakage deck sets data the
       same way and an extracted cell is not exactly symmetric either.
     - medium
     - None yet: the hold check stays, and the standby leakage deck of the array is built to hold
       every cell's data at every corner it runs, checked by the same 90% swing rule.
     - ``drovel leak`` on the pu2 mutant (outside CI); ``bcam16:spec:standby_leakage``.

   * - R38
     - The quasi-static transient itself jumped: with steps of 1 to 22 us, the solver crossed the
       swept cell's trip in one step and landed on a solution with another cell flipped (5 of 30
       Monte Carlo samples at fs_125 and 2 of 30 at ff_125 on the schematic column); a 20 ns
       step limit on one such sample showed no flip, so the loss was numerical, not the circuit's.
     - high
     - The ramp has a breakpoint at each of its 450 steps, the time step is held to a thirtieth
       of a step, and the integration is first-order gear (backward Euler). With a tenth,
       second-order gear still flipped 4 other samples at ff_125 in a 60 ns step, and first order
       one of them, which a thirtieth did not flip. Since R48 that step holds only about the
       trip, and the bench's reference pass keeps it along the whole ramp.
     - The Monte Carlo of hold_snm_mc at ff_125, fs_125 and tt_27 (``signoff sim ... hold_snm
       --schematic``, every sample judged); signoff run on the extracted column.
   * - R39
     - The floating reading depends on the ramp's length below 125 C, where vgnd0 settles in ms to
       s: 1 ms against 10 ms moved it by up to 48 mV (fs_27 246 and 198 mV), and ramps of 1 s and
       longer fell into the jumps of R38. At 125 C, where the footer sets vgnd0, 10 ms against 1 s
       moved it by under 2 mV (fs_125 184.8 and 185.3 mV).
     - medium
     - The floating reading is defined as the response to a 10 ms ramp, and so is the held one
       (R44). At -40 C the held ramp reads above the static DC butterfly (sf_m40 289.7 against
       275.2 mV, 60 um lvt footer), while the floating one stays within 1% of it (277.4 mV), and
       the row judges the least of both.
     - The ramp runs of this finding, made with ``bench/snm.tcl`` outside CI; signoff run prints
       both readings of hold_snm at every corner.
   * - R40
     - The bitcell carries vdd on one horizontal rail a cell, shared by mirrored pairs, so a column
       of 16 had eight vdd nets and failed LVS.
     - high
     - The column generator draws m2 straps down both edges, vdd at the left and vss at the right,
       joined to every rail through via1.
     - signoff run (LVS of bcam_column); test column-layout cases in ``tests/column_layout.test``.
   * - R41
     - The placeholder footer (nfet_01v8_lvt, 30 fingers of 2 um) leaked about as much as the 16
       cells, so the footer in use saved about 1% of the column's standby current at every corner
       (vgnd0 0.5 mV at tt_27, 17 mV at fs_125).
     - medium
     - The footer stage of ``drovel size`` picks the least standby current at tt_125 that keeps
       hold SNM 10% inside its limit at every corner and in the Monte Carlo. The footers walked
       differed by under 1.3% in standby current at tt_125, so ties fell to the smaller gate
       area. The first footer stage (commit 261dd48) picked nfet_01v8_lvt, 30 fingers of 0.5 um;
       with the drawn junctions of R45 it picks nfet_01v8_lvt, 10 fingers of 2.5 um (R47).
     - Column leakage bench (``column``, footer on and off); *bcam_cell characterisation*,
       sections 5 and 6.
   * - R42
     - The second review's wake-first entry loss (6 to 7 of 16 bits with 15 to 20 um nfet_01v8
       footers at fs_125) did not reproduce on the committed cell: wake-first entry lost no bit at
       ff_125 and fs_125 with approximate footer patches.
     - low
     - None: the entry order of the plan stays, and the standby cycle row (max 0 bits lost, ff_125
       and fs_125) checks the column with the chosen footer in that order.
     - signoff run (row standby_cycle); tests in ``tests/column_benches.test``.
   * - R43
     - The plan's invariant that hold SNM falls as cells per footer rise is false for the floating
       reading, which the row judges: with one nfet_01v8 footer of 10 fingers of 0.5 um a group,
       4, 8 and 16 cells read 48.85, 61.19 and 78.49 mV at fs_125. Each other cell on vgnd0 sinks
       more of the swept cell's current as vgnd0 rises, so a small group lets it lift vgnd0 further.
     - high
     - None in the design, which keeps 16 cells a footer; the trend stays a listed miss, and a
       group of 4 with this footer would fail hold_snm. The footer stage sizes the footer at the
       dict's cells per footer, which covers the case. With the drawn junctions of R45 the same
       footer reads 176.34, 194.86 and 217.65 mV at tt_125 and loses a neighbour's data at
       fs_125, so the trends' own footer became fingers of 3.0 um, with which the trend falls at
       fs_125 (90.86, 85.49 and 74.01 mV), and the 0.5 um footer stays as the narrow form. With
       fingers of 3.0 um the trend rises at tt_125 too (249.17, 252.72 and 259.48 mV on the bench
       in passes, 249.29, 252.78 and 259.49 on its reference pass), so ``make trends`` fails there
       (``drovel:trends``).
     - Test trends-narrow-snm-per (``drovel:miss:trends-narrow-snm-per``) and trends-short-snm-per;
       ``make trends``.
   * - R44
     - The hold bench's held reading, at first a DC sweep with vgnd0 held at its standby value, put
       a neighbour at exactly the metastable point at -40 C for every narrow footer that the
       footer stage confirmed (nfet_01v8_lvt 5 to 10 um at ss_m40 and fs_m40, vgnd0 166 to 169 mV;
       nfet_01v8 15 to 25 um at tt_m40, ss_m40 and fs_m40), with the swept cell far from its trip
       (at sw 0.376 V, with 2 mV and 0.5 mV steps alike), so the footer stage found no footer.
     - high
     - The held reading runs as the same quasi-static transient as the floating one; the
       footer lvt 0.5 um x 10 at ss_m40 then held every cell (held 303.6 mV, floating 292.2 mV).
     - The footer stage's ``make size`` (its runs under ``build/drovel/size/runs/``); signoff run
       on the extracted column.
   * - R45
     - The cell's schematic gave every device the kit symbol's junctions (0.29 um a side, nothing
       shared), so a cell carried 0.766 um2 and 6.44 um of vgnd junction against 0.528 um2 and
       3.44 um drawn, and 0.626 against 0.503 um2 on the low storage node. At 125 C these
       junctions to the substrate act as a second footer. At fs_125 the schematic's cells sank
       current from vgnd0 above about 110 mV, while the extracted ones fed 283 pA into it at 275 mV.
       The footer stage picked nfet_01v8_lvt, 30 fingers of 0.5 um, on 118.6 mV of schematic hold
       SNM, which read 54.2 mV after extraction with vgnd0 at 275 mV.
     - high
     - ad, as, pd and ps of every device are the drawn regions of the bitcell generator, each
       region shared between its two devices as Magic extracts it, written as expressions of the
       sizing; the footer stage was run again on them (commit aa66a09) and picked nfet_01v8_lvt,
       10 fingers of 2.5 um: 132.46 mV at fs_125 on the schematic (vgnd0 50.1 mV) and 133.17 mV
       after extraction (vgnd0 47.9 mV) on the hold bench of that commit. The footer's own
       schematic junctions stay the kit's formula (14% under the drawn area for 30 fingers of
       0.5 um), which leaves vgnd0 higher on the schematic.
     - Test netlist-sch-junctions (the schematic at two sizings against the extracted bitcell and
       column fixtures, every node within 0.5%) and the cases netlist-case-junctions-kit, -past
       and -garbled; signoff run (hold_snm and hold_snm_mc on the extracted column).
   * - R46
     - The footer was netlisted as one kit instance of W = 15 um with nf = 30, and the model takes
       its width-dependent threshold shift from the instance's W, so that instance leaked 485.0 pA
       at fs_125 (0.3 V on vgnd, wake low) against 268.9 pA for the 30 drawn fingers of 0.5 um.
     - medium
     - The footer's schematic is one finger of footer_w with mult = footer_nf, which reads the
       same 268.9 pA as 30 separate instances and matches the drawn fingers in LVS. Drovel's
       leakage deck and the hand equations' fit wrote the footer in the nf form, so the leakage
       deck's column group held vgnd0 at 44.13 mV at fs_125 against 50.14 mV in the column deck.
       Both now write it as the schematic does (``fit::footer_line``); ``make leakage-fit`` and
       ``make size`` were run again on it (commit 36d38db), the pick did not change, and the
       whole-bin fit of nfet_01v8_lvt fell from 1.01 to 0.29 at fs_m40. The footer walk's corner
       of highest hand vgnd for 10 nfet_01v8 fingers of 0.5 um moved from fs_27 to fs_m40 (893
       against 891 mV by hand, both within 10 mV of vret).
     - ``study/review/run.sh footer_form``; signoff run (LVS of sleep_footer and bcam_column);
       test column-second-method (the leakage deck's vgnd0 within 5% of the column deck's at
       fs_125).
   * - R47
     - With the drawn junctions the footer stage's candidates that kept hold SNM at the hot
       corners drew within 1.6% of each other at tt_125 (809.0 to 822.1 pA for the column
       group, make size at aa66a09), and the Monte Carlo at fs_125 (seed 15 took 52 mV from a
       nominal 89.3 mV) pushed
       the pick to 25 um of nfet_01v8_lvt, which holds vgnd0 at 50.1 mV or less. The column's
       leakage split then shows the footer in use saving at most 2.3% of the column's standby
       total (fs_125), and 1.3% at tt_27: the plan's standby saving comes from the supply falling
       to vret, not from the footer's stack.
     - medium
     - None in this part: the footer stays, because the hold SNM row and not leakage sizes it,
       and the standby_leakage row is judged on bcam16x16 with its periphery
       (``bcam16:spec:standby_leakage``); whether a footer is worth its area against vret alone
       is the next release's LECTOR study (``lector:study``).
     - ``make size`` (section 6 of the characterisation, the column leakage deck at every
       corner) and test docs-split-second (the split against the leakage deck's column group).
   * - R48
     - The hold bench held its time step to a thirtieth of a ramp step along the whole of each of
       its four 10 ms ramps, 59,408 points a run: 89.7 s of CPU on the extracted column at fs_125
       (436 MiB), 47 to 49 s on the schematic, with the kit's models loading in 1 to 2 s of it. CI
       ran it about 131 times, about 107 CPU minutes against the 26 of its budget.
     - medium
     - Each ramp runs in passes. A coarse pass (second order, steps of four ramp steps, 495 points
       for the four ramps) finds the trip, and a fine pass runs the ramp again with pwl corners
       every twelfth of a ramp step within five ramp steps of it (ngspice restarts from a short
       step at each corner) and steps of one ramp step elsewhere, second order, about 3,900
       points. A reading whose steps within two ramp steps of its trip, or of its first lost
       neighbour, exceed the corner spacing runs again about them; one that loses a neighbour
       runs again with backward Euler; after three fine passes the reference pass (the old ramp)
       runs it. Every check of the neighbours stays on every point of the final files. Tried
       first, on the extracted column at fs_125 unless named: one plain pass with a step of one
       ramp step (1,832 points, 3.8 s of simulation) read the floating lobe 1.1 mV high, and lost
       a neighbour 24 us before the trip at seed 23; with four ramp steps 11 of 30 samples at
       fs_125 and 6 of 30 at ff_125 lost one. Two backward Euler passes, coarse at four steps and
       the window eight steps wide, read within 0.01 mV (6,461 points), but on the schematic the
       coarse pass collapsed the column at the trip, crossed 1 ms late, and the window missed,
       so the window now goes about the first lost neighbour and a missed window runs again. With
       backward Euler at two ramp steps outside the window ss_m40 read 317.92 against
       320.20 mV, at one step 319.04 (and tt_27 seed 20 read 1.92 mV high), at half a step
       319.61: the swept cell's output lags the ramp below 27 C, and backward Euler lags by half a
       step. Second order at two ramp steps lost a neighbour inside the window at ff_125 seeds 6,
       18 and 22, where the reference keeps all, and read tt_27 seed 20 1.05 mV high; at one ramp
       step it read within 0.13 mV there. trtol from 0.5 to 2 moved no figure. A run now takes 9.6
       to 11.4 s of CPU on the extracted column on an idle machine (fs_125, its sample 16, ss_m40,
       tt_27) and 6.8 to 7.8 s on the schematic; in CI the 105 runs took 22.6 core-minutes pinned
       to 2 cores and 37.2 on 8, where the runs share the cores' caches.
     - The bench against its reference at every corner on the schematic and at the least Monte
       Carlo sample of each corner of hold_snm_mc (*bcam_cell characterisation*, section 7);
       ``signoff sim`` of hold_snm on the extracted column at every corner and of 30 samples at
       tt_27, ff_125 and fs_125 against the same runs of the reference bench: every lobe within
       0.67 mV, the least samples 89.51 (fs_125), 250.90 (ff_125) and 246.50 mV (tt_27) against
       89.57, 250.88 and 246.50; tests hold-fine-large-step, hold-fine-just-past,
       hold-fine-loss-step, hold-window-loss and hold-deck-passes; the CPU table of ``.ci/run``.
   * - R49
     - The drivers' off pull-ups push standby_leakage over 0.25: at tt_27 an off pfet_01v8
       0.42/0.15 leaks 14.51 pA at 1.8 V and 5.34 pA at 0.9 V, and 16 ml precharge pfets with 32
       sl and slb pull-ups of that kind read (92.8 + 171) / (523 + 464) = 0.267 before the write
       driver.
     - high
     - A periphery standby budget of at most the 256 cells' own current (about 6 pA at tt_27);
       every device off in standby with vret across it pfet_01v8_hvt, 0.35 um long or stacked, by
       a hand calculation confirmed on the schematic array.
     - The hand calculation: tests leakage-array-budget (the periphery's 0.91 pA under the cells'
       5.6 pA at tt_27, a pfet_01v8 precharge over them), leakage-ml-sense-ngspice and
       leakage-periphery-ngspice (each block against ngspice); *Leakage hand equations*,
       section 4. The leakage deck on the schematic array at tt_27 with the first periphery sizes
       (commit 5844b3c): ratio 0.0082 (hand 0.0078), standby 6.63 pA of which the periphery
       0.98 pA (hand 0.91), idle 811.7 pA; the committed sizing's figures in *bcam_cell
       characterisation*, the array's section. The row's sign-off with the write drivers:
       ``bcam16:spec:standby_leakage``.
   * - R50
     - The standby input levels were not stated and decide the row: the ml precharge pfet leaks
       5.34 pA into the clamped ml with mlpre_b at vret and 0.147 pA with it at 1.8 V (0.267 or
       0.183 for the same block), and s = 1 in standby adds an off pfet (0.286).
     - high
     - Every input at 0 V or at the block's own supply, vret in standby, s and d at 0; the leakage
       deck prints each input's level in both operating points, and a case with mlpre_b at 1.8 V
       in standby must read differently.
     - By hand, test leakage-periphery-ngspice (one ml_sense with mlpre_b at 1.8 V in standby,
       0.171 pA against 0.0266 pA at vret). The array's leakage deck drives every input from a
       source at 0 V or at the point's supply and prints each level in both points (test
       array-decks-blocks holds its blocks to the generator); its case with mlpre_b at 1.8 V and
       its sign-off: ``bcam16:spec:standby_leakage``.
   * - R51
     - ``leakage::device`` refuses the periphery's sizes (pfet_01v8 0.42/0.15, 0.84/0.15, 2.0/0.15
       and 0.42/0.35, pfet_01v8_hvt 0.42/0.15: outside the fitted bins), so the hand calculation of
       the ratio with the periphery can't run.
     - medium
     - ``make leakage-fit`` covers the periphery's candidate sizes and flavours before they are
       chosen, and the stated error is restated.
     - Tests fit-periphery-sizes and leakage-fit-covers-dict (every size of the dict's periphery
       and the candidates pfet_01v8 0.42/0.15, pfet_01v8_hvt 0.42/0.15 and 0.42/0.35, nfet_01v8
       0.42/0.15 and 0.42/0.35 in the committed table); *Leakage hand equations*, section 2. The
       other pfet_01v8 sizes of the failing case (0.84/0.15, 2.0/0.15, 0.42/0.35) are not fitted,
       because no periphery device takes them.
   * - R52
     - ml floats in every write and read: with mlpre_b high, wake high and se low neither the
       precharge nor the clamp holds ml, so a long read at ff_125 lets it sag and the sense
       inverter draws crossbar current.
     - high
     - mlpre_b is low in write and read (se low keeps g low, so nothing fights the precharge).
       The array's decks hold mlpre_b low outside a search, and the leakage deck's idle point
       holds every ml at vdd (floating_ml 0).
     - The write and read: ``bcam16:spec:pattern`` (the pattern deck checks ml at a rail outside
       searches).
   * - R53
     - Drovel's decks loaded the kit's models through ``.lib`` of the combined library, which took
       13.7 s for the extracted column at fs_125 and 14.4 s with a Monte Carlo section, against
       1.6 and 2.1 s for the same section's cards included directly, as signoff's header does. A
       hold run on the new bench spent more time loading than simulating.
     - medium
     - ``ngspice::kit_section`` writes out the section's cards with whole paths, the sections it
       calls included; Drovel's headers and the fit's decks use it. The hold bench's reference
       read the same 132.46 mV at fs_125 on the schematic as before.
     - Tests ngspice-deck, ngspice-section, ngspice-section-nested, ngspice-section-missing and
       ngspice-section-unended.
   * - R54
     - signoff writes a run's start file (``command.log.cmd``, ``run.log.cmd``) before it waits for
       a free core, so a run's span from that file counts its wait as CPU time.
     - low
     - The CPU table takes a run's start from its log's creation, which signoff opens once the run
       has its core, where the file system keeps creation times, and from the start file
       elsewhere.
     - Tests costs-interval and costs-wait.
   * - R55
     - The footer stage's tests spent 2.1 CPU minutes in hand estimates: each of their 13 stage
       runs asked for 2,300 column estimates of 4 ms, the same for each run.
     - low
     - ``leak::hand`` keeps each result by its inputs and the fit it came from; the file took
       0.38 CPU minutes.
     - ``footer_stage.test`` (its line of ``make test``).
   * - R56
     - Two test files could not run beside the others: netlist-build ran ``make -B netlists`` on
       the tree that other files read, and spec-writes-nothing failed on any file that another
       test wrote under ``build/``.
     - low
     - netlist-build runs in a copy of the sources, and spec-writes-nothing watches the places
       Drovel writes (its build folder, ``design/``, ``doc/`` and ``tests/faults/``) and its own
       temporary folder.
     - ``make test`` with every file in parallel.
   * - R57
     - The rows that sign-off judges, their limits and their margins after extraction could be
       read only in ``build/`` after a 35-minute ``make``, and README's state section carried
       figures of its own that went stale with each sizing.
     - medium
     - ``make rows`` writes *Rows of the specification after extraction* from signoff's report,
       the locked limits, ``signoff/pending`` and the sizing's header: every row with its limit,
       corners, worst figure and corner, margin, the report's status, the schematic figure and
       the open item; the faults beside them. It judges nothing itself, and it fails on a
       missing report, a garbled figure, a row missing from the report or an unmet row without
       an open item. README points to it and carries no figures.
     - Test file ``rows.test`` (a missing report, a garbled figure, a missing row, a missing
       reason, a case just past a min and a max limit, unequal figures in both orders);
       ``make rows`` after the sign-off run of the landed commit.
   * - R58
     - No command tried a changed size: a designer had to edit ``design/sizing.tcl``, which only
       ``make size`` may write, and read ngspice's logs.
     - medium
     - ``drovel measure SIZING`` checks every variable that the schematics read (a garbled or
       missing one fails by its name), netlists a copy in a folder of its own and runs the rows'
       benches on the schematic at each row's worst corner and tt_27, printing each figure
       against its limit with its margin and saying that schematic figures are not signed off.
     - Test file ``measure.test`` (a missing file, a garbled width, a missing variable, a bad
       flavour, an unknown row or corner, margins just under and over a limit, and one real run
       with pd1_w and pd2_w at 1.43 um).
   * - R59
     - ``drovel size --count`` bounded the footer stage at 15,048 runs and 3,500 core-minutes
       where the committed sizing took 431 runs and 117 core-minutes, and its columns ran
       together. Behind its "15 of 30" corner runs in the record lay a record that mixed two
       texts of ``bench/snm.tcl``: the bench was edited while ``make size`` ran (64 read_snm and
       7 hold_snm runs under the older text), because the engine reads each bench's text at every
       request and takes the commit for the header at the end. A run's digest also covers the
       corner's name but not its process, temperature or supplies.
     - medium
     - ``--count`` walks the record and counts a run whose bench or netlist text changed as new at
       its recorded cost, gives each stage's expected runs and core-minutes from the record, or
       from the committed sizing's runs in *bcam_cell characterisation*, section 9, with no
       record, and the engine's bound (7,704 footer runs) in a column of its own, with every
       column as wide as its cells. Reading each bench once a sizing and the corner's values in
       the digest are not built (``drovel:record_texts``).
     - Test file ``count.test``; tests engine-count and footer-count.
   * - R60
     - The plots showed ngspice's vector names and plot prefix, no SNM square and no trip mark,
       and their SVG carried ``stroke-dasharray="(null)"``, which ImageMagick rejects. Drawn from
       the bench's own curves, the write trip showed the write bench ringing after the flip: the
       trapezoidal rule alternated by about 40 mV from point to point on the node that rises
       (1.7777 and 1.8207 V at fs_m40), after the crossing that wm_mv measures.
     - low
     - ``drovel/lib/svg.tcl`` draws the plots from the benches' curves: the read butterfly with
       both SNM squares and their sides, the hold butterfly at its worst corner floating and held,
       the write trip with both writes and their trip points, each titled with its corner and the
       sizing digest; ``drovel plot`` fails when a drawn square or trip differs from the bench's
       figure. The write bench integrates by gear, which moved wm_mv from 679.28 to 679.19 mV at
       fs_m40 and from 770.11 to 770.41 and 770.47 mV at tt_27 on the schematic, nearer the DC
       second method's 770.61 mV.
     - Test file ``plot.test`` (valid XML, no "(null)", rsvg-convert and ImageMagick render the
       same small case, a garbled curve fails, the square of a hand-made butterfly within 1 mV);
       tests snm-square-*; wm-second-method; ``make plots``.
   * - R61
     - Review rows and *Leakage hand equations* quoted figures of earlier sizings as current (R12,
       R34, R41 and R45 to R47), pointed to sections that had moved (R11, R12, R28), and said that
       the device sums agree within 1% while that case was a listed miss, and named open items
       that had left the list (the tenth-footer fault, the column's leakage split and the hold
       rows, all built since); section 6 of the characterisation gave nA where section 3 gives pA.
     - low
     - Every figure of an earlier sizing names the commit that made it or the first sizing; the
       sizing's digest is in its generated header, and ``drovel verify`` checks it against the
       file and prints both digests it checks; section 6 gives pA.
     - Tests docs-committed-sizing, docs-name-sizing, docs-pending-keys and
       docs-pending-keys-cases; verify-sizing-digest, verify-sizing-edited and verify-clean.
   * - R62
     - A random draw of mutants of the footer (seed 20261225) left two that passed DRC, LVS,
       extraction and every nominal row: footer_nf 10 -> 5 and footer_l 0.15 -> 0.30 um. After
       extraction they read 98.52 and 99.27 mV of hold SNM at fs_125, and 67.89 (sample 28) and
       63.05 mV (sample 27) in the Monte Carlo at fs_125, all over the 60 mV limit.
     - low
     - None: both mutants meet the specification, so no row can catch them, and the footer is
       not made weaker to catch them. They stay listed with their figures.
     - ``signoff sim signoff/bcam16.toml hold_snm --corner fs_125`` with 0 and 30 samples on a
       patched copy of 67c4916 (outside CI); ``drovel:draw_footer_nf_half``,
       ``drovel:draw_footer_long``.
   * - R63
     - xschem takes a subcircuit's schematic from its symbol's folder, and the column's schematic
       is generated under ``build/xschem``, so the array's netlist held an empty ``bcam_column``
       and xschem exited 0. The search deck's 512 .ic lines then named nodes that did not exist.
     - high
     - The array's schematic places the column by a copy of its symbol beside the generated
       column schematic, and the netlist rule fails, and deletes the netlist, when any
       subcircuit of it is empty.
     - Test netlist-empty-subcircuit (an array schematic that places the column by its symbol in
       ``xschem/`` must fail); ``make netlists``.
   * - R64
     - With the first periphery sizes (sense_p pfet_01v8_hvt 0.42/0.15, the drivers' pull-ups
       pfet_01v8_hvt 2 x 0.5/0.35) search_delay read 0.846 ns at ss_125 on the schematic but
       1.932 ns after extraction, 3% inside the 2 ns limit: node g of the missing cell crossed
       vdd/2 0.92 ns after se (0.44 ns on the schematic), and ml fell to a trip point of 0.79 V
       through one m3.
     - high
     - The drivers' pull-ups are 0.15 um long (still pfet_01v8_hvt, 0.003 pA each at tt_27 in
       standby), and sense_p, which is on in standby, is a pfet_01v8 0.48/0.15, which lifts the
       trip point to 0.83 to 0.90 V; search_delay reads 1.372 ns at ss_125 after extraction
       (g at 0.52 ns).
     - Row search_delay in signoff run; ``signoff sim signoff/bcam16.toml search --corner
       ss_125`` at commits 5844b3c and b037157.
   * - R65
     - The array's decks ran over the plan's CPU budget: ngspice holds its step to the print step
       when that is under a fiftieth of the run (10 ps for the search, 20 ps for the droop's 52
       ns: 88 s of transient on the schematic); the sparse solver took 100 s where KLU took 37 s;
       the operating point before the transient took 36 s on the extracted array for its 512 .ic
       entries and 0.9 s without them; and a DC sweep of the sense in the droop run solved the
       whole array at each point, 80 s for 201 points.
     - medium
     - The decks use KLU, print steps of 0.1 ns (search) and 0.5 ns (droop) with pwl corners every
       20 ps through the droop's edges, and .ic on q alone; the droop's trip points come from a
       DC sweep of the run's ml_sense in a deck of its own after the run (``bench/droop_trip.tcl``,
       786.66 mV at tt_27 on the schematic, against 785.1 mV by a 10 mV sweep in the array's run
       and 786.70 mV by a servo in it). On the extracted array a search run took 57 s of CPU and
       a droop run 59 s alone and 78 to 92 s four at once, with 2.05 GiB at peak.
     - Tests array-decks-blocks, array-ic-q-only, droop-trip-run, droop-margin-higher-trip,
       droop-printed, droop-header-missing, droop-trip-no-log; the CPU table of ``.ci/run``. In
       the 8-core CI of 6b20299 the 15 droop runs took 26.8 core-minutes, over the plan's 15
       (``drovel:budget_droop``).
   * - R66
     - ngspice's control language dropped the leakage deck's first point: each operating point
       starts a plot of its own, where the vectors of the one before are not seen, and ``let``
       cannot read a net whose name holds brackets (``xdut.ml[0]``), while ``meas`` can.
     - medium
     - The deck keeps each point's figures in shell variables and reads ml through quoted names;
       the droop deck measures ml with ``meas``.
     - The leakage deck's run on the schematic array (both points' figures printed, lost_bits
       and floating_ml 0); the array's section of *bcam_cell characterisation*.
   * - R67
     - A random draw of mutants of the search stack left two that no bench ran: m3 at twice its
       length (L 0.15 -> 0.30 um) and at twice its width (W 0.42 -> 0.84 um). After extraction
       they read search_delay 1.748 and 1.121 ns at ss_125 (limit 2 ns) and match_margin
       851.63 and 845.32 mV at fs_125, the sound array's least corner (974.73 and 968.61 mV at
       ff_125).
     - low
     - None: both meet the specification, so no row catches them, and the design is not made
       weaker to catch them. The long m3 takes 27% more search delay; they stay listed with
       their figures.
     - ``signoff sim signoff/bcam16.toml search --corner ss_125`` and ``droop --corner fs_125``
       and ``ff_125`` on patched copies of b037157 (outside CI); ``drovel:draw_m3_long``,
       ``drovel:draw_m3_wide``.
   * - R68
     - At the corner crossings the search misses its 2 ns at vdd 1.62 V at the cold corners with a
       slow p-device: 3.638 ns at ss_m40 and 4.480 ns at fs_m40 after extraction, most of it the
       match line's fall after node g rises. At 1.8 V the cold corners are slower than the row's
       own corner, ss_125 (1.753 ns at ss_m40 against 1.372 ns), so the row's single corner is
       not the search's worst.
     - medium
     - Not mended in this work: the search stage, which sizes m3 and the sense against the
       search rows, is not built, and m3 is the bitcell's. The crossings stay listed with their
       figures.
     - *bcam_cell, bcam_column and bcam16x16 at the corner crossings*, section 3
       (``study/crossings/run.sh array``, outside CI); ``drovel:corners``, ``drovel:engine``.

2. Studies
==========

The second review's cases were run on the smallest circuit that shows each. Every study runs on
the xschem netlist of ``bcam_cell`` at the first sizing (hvt pull-ups 0.44/0.165, pull-downs
1.21/0.165, access 2 x 0.42/0.18, lvt search stack 0.42/0.15), not on an extracted one, with the
kit's combined models, gmin 1e-15 and signoff's start-up lines (``set ngbehavior=hsa``,
``set ng_nomodcheck``, ``set num_threads=1``). The runner copies each deck variant and the cell
into ``build/study/RUN/``. The only ideal elements are sources, among them wake = v(vdd) * wen as
a behavioural source; every switch is a transistor. ``study/review/run.sh all`` reran every study
below from this tree and reproduced every figure in the tables.

2.1 Standby entry order
-----------------------

A column of 16 cells shares one vgnd over one footer (gate wake) and stores a checkerboard;
bl = blb = vdd and wl = sl = slb = ml = 0. vdd slews at 1 V/us and the wake edges take 10 ns. Order
A drops wake at 1.8 V, lets vgnd settle for 1 ms (three times the slowest 99% settling time) and
then drops vdd. Order B drops vdd with wake = 1, then wake. Standby lasts 20 ms and ends with the
same wake-up in both orders. It is rerun with ``study/review/run.sh settle``,
``study/review/run.sh standby_entry`` and ``study/review/run.sh sweep``.

The table gives the least of vdd - vgnd over the run, the least ``|v(q) - v(qb)|`` over the 16
cells, and the number of cells whose sign differs after wake-up. lvt60 is nfet_01v8_lvt
10 x 6 um and std5 is nfet_01v8 10 x 0.5 um.

====== ====== ===== ============== ======== =====
Footer Corner Order headroom_min_v dq_min_v flips
====== ====== ===== ============== ======== =====
lvt60  fs_125 A     0.867          0.867    0
lvt60  fs_125 B     0.867          0.867    0
lvt60  ff_125 A     0.895          0.895    0
lvt60  ff_125 B     0.895          0.895    0
std5   fs_125 A     -0.333         0.000    9
std5   fs_125 B     0.268          0.000    8
std5   ff_125 A     0.745          0.745    0
std5   ff_125 B     0.745          0.745    0
====== ====== ===== ============== ======== =====

A sweep of a 10-finger nfet_01v8 footer of wf um at fs_125 shows where the order matters.

===== ========================== ========================== ===========
wf_um A: least headroom / dq, V  B: least headroom / dq, V  flips A / B
===== ========================== ========================== ===========
1.0   -0.339 / 0.000             0.272 / 0.000              7 / 8
1.5   -0.289 / 0.000             0.299 / 0.210              7 / 0
2.0   -0.065 / 0.000             0.363 / 0.355              6 / 0
2.5   0.127 / 0.131              0.455 / 0.454              0 / 0
3.0   0.284 / 0.298              0.534 / 0.533              0 / 0
===== ========================== ========================== ===========

The case held. With 15 to 20 um footers order A loses 6 to 7 bits and order B keeps all of them.
The cells survive 1.8 V with wake = 0 (dq 0.46 to 0.65 V) and collapse at the end of the vdd ramp,
when vgnd stands above vdd. Neither plan footer shows it: the 60 um lvt footer holds vgnd at 67 mV
(fs_125) at 1.8 V, and the 5 um footer loses the data at fs_125 in both orders. A collapsed column
resolves at random, so any flip count above zero means the data is gone. A step check (tmax 0.2 us
instead of 2 us, reltol 1e-4, ``study/review/run.sh check_tmax``) moved no figure by more than 3 mV.
In both orders vgnd rises to 0.24 to 0.31 V (lvt60) during wake-up, while vdd rises with the footer
still off.

2.2 Floating ml through a long evaluation window
------------------------------------------------

One ml carries 16 cells storing a checkerboard, and the search data equal the stored data, so every
m3 is off. A pfet_01v8 of 0.42/0.15 precharges ml until 2 ns and se rises at 2.2 ns; there is no
keeper. Row mlw carries 10 fF of estimated wiring and row ml0 none. It is rerun with
``study/review/run.sh ml_float``.

======== ====== ========= ======= ======= ========
Corner   Row    v_100ns_v v_1us_v v_1ms_v t150_ns
======== ====== ========= ======= ======= ========
ff_125   mlw    1.780     1.571   1.243   593
ff_125   ml0    n/a       n/a     1.243   171
fs_125   mlw    1.807     1.797   1.798   never
tt_27    mlw    1.823     1.822   1.217   190980 
======== ====== ========= ======= ======= ========

The case did not hold at this sizing for windows up to 1 us with a mid-rail sense. t150 is the time
from se until ml is 150 mV below vdd. At ff_125 ml settles at 1.24 V, where the precharge pfet's
off-current balances the m3 devices, so a 0.9 V trip keeps 340 mV of margin forever; a sense that
trips above about 1.42 V fails the 150 mV margin within 1 us. In these models fs is not a fast
corner for nfet_01v8_lvt (vth0 is 27 mV above tt), so ff_125 is the worst corner for m3. The figure
depends on the window length, the sense trip and parts not yet drawn (the precharge pfet and the
standby ml clamp), which the droop bench must therefore include.

2.3 Stored data in DC operating points
--------------------------------------

One cell per supply and initial condition at tt_27, vgnd = vss, bl = blb = vdd, q = 1 asked for.
It is rerun with ``study/review/run.sh op_ic``.

===== ============== ======== ========= ===============
vdd   Initial cond.  q_v      qb_v      idd_a
===== ============== ======== ========= ===============
1.8   .ic only       0.726    0.726     9.48e-06
1.8   .nodeset       1.800    0.000     2.03e-12
1.8   neither        0.726    0.726     9.48e-06
0.9   .ic only       0.388    0.388     2.39e-09
0.9   .nodeset       0.900    0.000     5.26e-14
0.9   neither        0.388    0.388     2.39e-09
===== ============== ======== ========= ===============

The case held. With .ic only, .op returns the metastable point, the same as with no initial
condition, and the cell draws crossover current. The standby ratio from those points is 2.5e-4,
which passes the 0.25 limit with no data stored; with .nodeset it is 0.026. The same deck without
``set ngbehavior=hsa`` (``study/review/run.sh op_ic_nohsa``) finds the same metastable points but
5.25e-12 A and 8.27e-13 A with data held, a ratio of 0.158. gmin from 1e-12 to 1e-18 and removing
the junction areas did not explain the difference, so every leakage bench runs under signoff's
start-up lines.
