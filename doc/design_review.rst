=====================================
Design review cases: simulations
=====================================

Three cases were filed against the plan ("Drovel: architecture", sections 1, 2, 3 and 6) without
simulation. Each was run here on the smallest circuit that can show it. These are studies. They are
not signoff benches, and none of them has been run on an extracted netlist.

Summary
=======

==== ========================================== ============== ============================= ===========================
Case Finding                                    Verdict        Resolution                    Open row (signoff/pending)
==== ========================================== ============== ============================= ===========================
1    standby entry order undefined; wake-first  held           not built yet: no standby     ``drovel:standby_entry``
     entry can lose data at 1.8 -> 0.9 V                       controller or column; listed
2    evaluation window without a length         did not hold   not built yet: no ml_sense    ``bcam16:spec:match_margin``
     lets a floating ml fail late               at this sizing or droop bench; listed
3    .op ignores .ic: leakage ratio passes      held           not built yet: no leakage     ``bcam16:spec:standby_leakage``
     with no data stored                                       bench; listed
==== ========================================== ============== ============================= ===========================

Common setup
============

============== ================================================================================
Item           Value
============== ================================================================================
Cell           ``build/netlist/bcam_cell.spice``, the xschem netlist of ``bcam_cell`` at the
               first sizing (hvt pull-ups 0.44/0.165, pd 1.21/0.165, access 2 x 0.42/0.18,
               lvt m1/m2/m3 0.42/0.15); ``run.sh`` runs ``make netlists`` and copies it into
               each run folder. Schematic netlist, not extracted.
Models         ``sky130.lib.spice`` (combined) with sections tt, ff and fs; ``.temp`` 27 or 125
Simulator      ngspice 45. ``.spiceinit`` in each run folder: ``set ngbehavior=hsa``,
               ``set ng_nomodcheck``, ``set num_threads=1``. gmin 1e-15 everywhere.
Runner         ``bench/study/run.sh TARGET``. It copies the deck and the cell into
               ``build/study/RUN/``, writes the ``.spiceinit`` and runs ``ngspice -b`` there,
               with at most 3 runs at a time. Figures are taken from ``build/study/RUN/run.log``.
Ideal parts    Only sources, including wake = v(vdd) * wen as a behavioural source. Every switch
               is a transistor.
============== ================================================================================

Case 1: standby entry order
===========================

**Case.** Only wake-up has a defined order. In the mirror order (A: wake falls at 1.8 V, then vdd
falls to 0.9 V), vgnd can settle high at 1.8 V, and when vdd falls the cells briefly lose their
headroom. Proposed order (B): vdd falls to 0.9 V with wake = 1, then wake falls.

**Simulation.** Deck ``bench/study/standby_entry.sp``. A column of 16 cells shares one vgnd, with
one footer from vgnd to vss whose gate is wake. A checkerboard is stored by ``.ic``. bl = blb = vdd,
and wl = sl = slb = ml = 0. vdd slews at 1 V/us and the wake edges take 10 ns. The sequence is
idle 1 us, then entry, 20 ms of standby, wake-up (vdd to 1.8 V, then wake to 1 after 0.1 us), then
idle 1 us. In order A, vdd falls 1 ms after wake.

Quantities in the tables:

- headroom_v = v(vdd) - v(vgnd).
- dq_v = the least ``|v(q) - v(qb)|`` over the 16 cells.
- flips = the number of cells whose sign after wake-up differs from the stored one.

Commands: ``bench/study/run.sh settle``, ``bench/study/run.sh standby_entry`` and
``bench/study/run.sh sweep``.

vgnd settling at 1.8 V with wake = 0 (mode 2, runs ``settle_<corner>_<footer>``):

================ ======= ============ ======== ======== =====================================
Footer           Corner  vgnd_final_v t90_us   t99_us   Note
================ ======= ============ ======== ======== =====================================
lvt 10 x 6 um    fs_125  0.067        18       34
lvt 10 x 6 um    ff_125  0.009        1.9      2.6
std 10 x 0.5 um  fs_125  1.436        182      292      cells collapse at 1.8 V (dq 0 V)
std 10 x 0.5 um  ff_125  0.530        155      327
================ ======= ============ ======== ======== =====================================

The settle time used in order A is 1 ms, three times the slowest t99. Standby of 20 ms is long
enough: in every entry and sweep run, vgnd is the same 10 ms before the end of standby as at the
end.

The two footers from the plan (runs ``entry_<order>_<corner>_<footer>``):

====== ====== ===== =========== ============ ============== ======== ========== ============== =====
Footer Corner Order vgnd_pre_v  vgnd_post_v  headroom_min_v dq_min_v vgnd_sb_v  vgnd_wu_peak_v flips
====== ====== ===== =========== ============ ============== ======== ========== ============== =====
lvt60  fs_125 A     0.067       -0.109       0.867          0.867    0.033      0.310          0
lvt60  fs_125 B     0.000       0.000        0.867          0.867    0.033      0.310          0
lvt60  ff_125 A     0.009       -0.062       0.895          0.895    0.005      0.242          0
lvt60  ff_125 B     0.000       0.000        0.895          0.895    0.005      0.242          0
std5   fs_125 A     1.436       1.233        -0.333         0.000    0.632      1.216          9
std5   fs_125 B     0.000       0.000        0.268          0.000    0.632      1.216          8
std5   ff_125 A     0.530       0.128        0.745          0.745    0.155      0.560          0
std5   ff_125 B     0.000       0.000        0.745          0.745    0.155      0.560          0
====== ====== ===== =========== ============ ============== ======== ========== ============== =====

- vgnd_pre_v and vgnd_post_v are vgnd at the start and at the end of the 0.9 us vdd ramp down.
- vgnd_sb_v is vgnd at the end of standby.
- vgnd_wu_peak_v is the peak of vgnd during wake-up.
- lvt60 is nfet_01v8_lvt, 10 x 6 um. std5 is nfet_01v8, 10 x 0.5 um.
- In a collapsed column (dq 0 V) the flip count depends on how the metastable cells resolve, so
  any count above zero means the data is gone.

With neither plan footer does the order change the result. The 60 um lvt footer keeps vgnd at
67 mV (fs_125) or 9 mV (ff_125) at 1.8 V with wake = 0, so the two orders give the same least
headroom. The 5 um footer loses the data at fs_125 in both orders and keeps it at ff_125 in both.
At ff_125 vgnd was 0.53 V when vdd began to fall, but it fell with vdd by coupling, through the
pull-downs whose gates sit on the falling high nodes, to 0.13 V by the end of the ramp.

Sweep of an nfet_01v8 footer of 10 fingers of wf um at fs_125 (runs
``sweep_<order>_fs_125_stdw<wf>``):

====== ======================= ========================== ========================== ================
wf_um  A: vgnd / dq at end of  A: least headroom / dq, V  B: least headroom / dq, V  flips A / B
       1.8 V settle, V
====== ======================= ========================== ========================== ================
0.5    1.436 / 0.000           -0.333 / 0.000             0.268 / 0.000              7 / 8
1.0    1.416 / 0.132           -0.339 / 0.000             0.272 / 0.000              7 / 8
1.5    1.333 / 0.456           -0.289 / 0.000             0.299 / 0.210              **7 / 0**
2.0    1.147 / 0.653           -0.065 / 0.000             0.363 / 0.355              **6 / 0**
2.5    0.993 / 0.807           0.127 / 0.131              0.455 / 0.454              0 / 0
3.0    0.868 / 0.932           0.284 / 0.298              0.534 / 0.533              0 / 0
====== ======================= ========================== ========================== ================

- In order A the least headroom always comes at the end of the vdd ramp (t = 1.0019 ms). In
  order B it is the settled standby value.
- wf 0.75 (runs ``sweep_*_stdw0.75``) behaves like 0.5 and 1.0: both orders lose the data.
- wf 0.5 is the same circuit as std5. Its flip count in order A (7) differs from the std5 run's
  (9) because a collapsed column resolves at random; a first run on a hand netlist of the same
  sizes gave other counts again (14 and 4), with every voltage in these tables equal to 1 mV.
- Step check: run ``check_tmax`` (std5, ff_125, order A) with tmax 0.2 us instead of 2 us and
  reltol 1e-4 gives the same figures to within 3 mV.

**Verdict: held.** With an nfet_01v8 footer of 15 to 20 um at fs_125, order A loses 6 to 7 of the
16 bits while order B keeps all of them. The cells survive 1.8 V with wake = 0 (dq 0.46 to 0.65 V)
and collapse at the end of the vdd ramp, when vgnd stands above vdd. At 25 to 30 um, order A still
cuts the least dq to 0.13 to 0.30 V, against 0.45 to 0.53 V in order B. A DC hold SNM at 0.9 V
sees only the settled state, which is order B's. Hold SNM itself was not measured at these
footers.

The case did not show with the plan's 60 um lvt footer at fs_125 or ff_125. The footer stage picks
the least-leakage footer that keeps hold SNM. That footer may lie near the window where order A
fails; this was not simulated.

Whose rule it is:

- Standby controller and mode table: entry is vdd to vret with wake = 1, then wake = 0. Wake-up is
  unchanged.
- Column and footer sizing: a standby-cycle transient on bcam_column at fs_125 and ff_125.

A side effect to know: in both orders, vgnd rises to 0.24 to 0.31 V (lvt60) during wake-up, while
vdd rises with the footer still off. The cells then have at least their standby headroom.

Case 2: ml floating through a long evaluation window
====================================================

**Case.** During a search, ml floats. 16 off m3 devices leak it down, fastest at ff_125. The
evaluation window has no length, so the full-match margin can pass on a short window while a
controller that holds se for longer fails.

**Simulation.** Deck ``bench/study/ml_float.sp``, run with ``bench/study/run.sh ml_float``.

- One ml carries 16 cells storing a checkerboard. The search data equal the stored data, so every
  g is held low.
- vdd = 1.8 V and vgnd = vss.
- A pfet_01v8 0.42/0.15 precharges ml and is switched off at 2 ns; se rises at 2.2 ns.
- ml has no keeper.
- Two rows run side by side. mlw has 10 fF of wiring, an estimate (16 cells x about 4 um x about
  0.15 fF/um, plus a sense gate). ml0 has no wiring: only the 16 m3 drains and the precharge
  drain.
- Times are counted from se at 50 %; v_10ns_v to v_1ms_v are v(ml) that long after se. "never"
  means the level was not reached within the 1 ms run (the deck prints -1). The deck prints
  these voltages for mlw only, and v_1ms_v for both rows.

======== ====== ====== ======== ========= ======= ======= ======= ======== ========
Corner   Row    v_se_v v_10ns_v v_100ns_v v_1us_v v_1ms_v t150_ns t1v05_ns thalf_ns
======== ====== ====== ======== ========= ======= ======= ======= ======== ========
ff_125   mlw    1.827  1.821    1.780     1.571   1.243   593     never    never
ff_125   ml0    n/a    n/a      n/a       n/a     1.243   171     never    never
fs_125   mlw    1.827  1.823    1.807     1.797   1.798   never   never    never
tt_27    mlw    1.823  1.823    1.823     1.822   1.217   190 980 never    never
tt_27    ml0    n/a    n/a      n/a       n/a     0.869   64 434  491 400  845 993
======== ====== ====== ======== ========= ======= ======= ======= ======== ========

- Runs: ``ml_float_ff_125``, ``ml_float_fs_125`` and ``ml_float_tt_27``.
- t150 is the time for ml to reach 1.65 V (150 mV below vdd). t1v05 is 1.05 V (a vdd/2 trip plus
  the 150 mV margin). thalf is 0.9 V.
- v_se_v is above 1.8 V because of feedthrough from mlpre_b and sl.
- At ff_125, ml settles at 1.24 V, where the precharge pfet's off current balances the m3
  devices.
- In these models fs is not a fast corner for nfet_01v8_lvt: vth0 is 27 mV above tt. So ff_125 is
  the worst corner for m3.

**Verdict: did not hold at this sizing for windows up to 1 us with a mid-rail sense.**

- At ff_125 a full-match ml loses 20 to 47 mV in 100 ns and 230 to 260 mV in 1 us.
- Against a 0.9 V trip, the margin stays at or above 670 mV at 1 us. It stays at 340 mV forever,
  because ml settles at 1.24 V.
- Without wiring, ml loses 150 mV in 171 ns. A sense whose trip is above about 1.42 V fails the
  150 mV margin within 1 us.
- At tt_27, an ml without wiring falls below 0.9 V after 0.85 ms.

The figure therefore depends on:

- the window length, beyond about 0.2 to 0.6 us at ff_125;
- the sense trip;
- parts that are not built: the precharge pfet's width, and the standby ml clamp, which adds one
  more pull-down.

Whose rule it is: the ml_sense specification (latest match sampling time, keeper if needed) and
the search benches. The droop bench runs to that latest time and holds the whole dip.

Case 3: .ic and DC operating points
===================================

**Case.** ngspice's ``.ic`` sets the initial solution of a transient, not ``.op``. A leakage bench
built from two ``.op`` points with ``.ic`` data may therefore measure cells sitting at q = qb.

**Simulation.** Deck ``bench/study/op_ic.sp``, run with ``bench/study/run.sh op_ic`` (run
``op_ic``), at tt_27. One cell on its own supply for each combination of vdd (1.8 V and 0.9 V)
and initial condition (``.ic`` only, ``.nodeset``, neither). vgnd = vss, bl = blb = vdd, and
wl = sl = slb = ml = 0. q = 1 is asked for. idd_a is the current from the cell's supply, bitlines
included.

===== ============== ======== ========= ============ ===============================
vdd   Initial cond.  q_v      qb_v      idd_a        At the transient's t = 0
===== ============== ======== ========= ============ ===============================
1.8   .ic only       0.726    0.726     9.48e-06     q 1.8, qb 0 (.ic applied)
1.8   .nodeset       1.800    1.6e-09   2.03e-12     q 1.8, qb 0
1.8   neither        0.726    0.726     9.48e-06     q = qb = 0.726
0.9   .ic only       0.388    0.388     2.39e-09     q 0.9, qb 0
0.9   .nodeset       0.900    2.0e-11   5.26e-14     q 0.9, qb 0
0.9   neither        0.388    0.388     2.39e-09     q = qb = 0.388
===== ============== ======== ========= ============ ===============================

**Verdict: held.** With ``.ic`` only, ``.op`` returns the metastable point q = qb, the same as with
no initial condition. The cell then draws crossover current: 4.7 million times its leakage with
data held at 1.8 V, and 45 000 times at 0.9 V. The standby ratio from those points is 2.5e-4, which
passes the 0.25 limit with no data stored. With ``.nodeset`` the ratio is 0.026.

Whose rule it is: the leakage bench and the column leakage split bench. Both operating points get
``.nodeset`` on every q and qb, and a cell that does not hold its sign at full swing fails the
bench.

Aside: compatibility mode
-------------------------

The same deck without ``set ngbehavior=hsa`` (``bench/study/run.sh op_ic_nohsa``, run
``op_ic_nohsa``) gives the same metastable points. The leakage with data held is different:
5.25e-12 A at 1.8 V and 8.27e-13 A at 0.9 V, against 2.03e-12 A and 5.26e-14 A with hsa. The
ratio is 0.158 against 0.026. The difference does not come from gmin (1e-12 to 1e-18 was tried)
or from junction areas (ad/as/pd/ps removed). Both checks were made on throwaway copies of the
deck that were not kept. Its cause has not been found.

Leakage figures therefore depend on the ``.spiceinit``, and a bench must run with signoff's
``.spiceinit``.
