# bcam_cell over the cell stage's search range

## 1. Points

The cell stage of Drovel chooses S_inv, S_acc and the pull-up flavour of `bcam_cell`. Each of
the 50 points of the ranges in `spec/bcam16.dict` was drawn by `layout/bcam_cell.tcl` in its
own scratch copy of the project, from a sizing file written by Drovel's sizing record
(`record::sizes`, `record::sizing_text`). The search stack and the footer are those of
`design/sizing.tcl`. The copies are `build/study/layout_range/<S_inv>_<S_acc>_<pull-up>`.
The runs were made by `study/layout_range/run.sh` at commit b311a9e with changes not yet committed.

## 2. Drawn size

The table gives, for every point, whether Magic drew the cell (`make layout` passed its checks of
the Magic log), the cell's boundary, which sets the array pitch, and the bounding box of every layer
of its GDS, from which signoff takes `bcam_cell.area_um2`.

| S_inv | S_acc | Pull-up | Drawn | Boundary (um) | Boundary area (um2) | Box W (um) | Box H (um) | Box area (um2) |
|---|---|---|---|---|---|---|---|---|
| 1.1 | 1.2 | pfet_01v8 | yes | 3.540 x 5.290 | 18.727 | 3.790 | 5.595 | 21.205 |
| 1.1 | 1.2 | pfet_01v8_hvt | yes | 3.540 x 5.290 | 18.727 | 3.790 | 5.595 | 21.205 |
| 1.1 | 1.3 | pfet_01v8 | yes | 3.600 x 5.290 | 19.044 | 3.850 | 5.595 | 21.541 |
| 1.1 | 1.3 | pfet_01v8_hvt | yes | 3.600 x 5.290 | 19.044 | 3.850 | 5.595 | 21.541 |
| 1.1 | 1.4 | pfet_01v8 | yes | 3.660 x 5.290 | 19.361 | 3.910 | 5.595 | 21.876 |
| 1.1 | 1.4 | pfet_01v8_hvt | yes | 3.660 x 5.290 | 19.361 | 3.910 | 5.595 | 21.876 |
| 1.1 | 1.5 | pfet_01v8 | yes | 3.720 x 5.290 | 19.679 | 3.970 | 5.595 | 22.212 |
| 1.1 | 1.5 | pfet_01v8_hvt | yes | 3.720 x 5.290 | 19.679 | 3.970 | 5.595 | 22.212 |
| 1.1 | 1.6 | pfet_01v8 | yes | 3.780 x 5.290 | 19.996 | 4.030 | 5.595 | 22.548 |
| 1.1 | 1.6 | pfet_01v8_hvt | yes | 3.780 x 5.290 | 19.996 | 4.030 | 5.595 | 22.548 |
| 1.2 | 1.2 | pfet_01v8 | yes | 3.570 x 5.440 | 19.421 | 3.820 | 5.745 | 21.946 |
| 1.2 | 1.2 | pfet_01v8_hvt | yes | 3.570 x 5.440 | 19.421 | 3.820 | 5.745 | 21.946 |
| 1.2 | 1.3 | pfet_01v8 | yes | 3.630 x 5.440 | 19.747 | 3.880 | 5.745 | 22.291 |
| 1.2 | 1.3 | pfet_01v8_hvt | yes | 3.630 x 5.440 | 19.747 | 3.880 | 5.745 | 22.291 |
| 1.2 | 1.4 | pfet_01v8 | yes | 3.690 x 5.440 | 20.074 | 3.940 | 5.745 | 22.635 |
| 1.2 | 1.4 | pfet_01v8_hvt | yes | 3.690 x 5.440 | 20.074 | 3.940 | 5.745 | 22.635 |
| 1.2 | 1.5 | pfet_01v8 | yes | 3.750 x 5.440 | 20.400 | 4.000 | 5.745 | 22.980 |
| 1.2 | 1.5 | pfet_01v8_hvt | yes | 3.750 x 5.440 | 20.400 | 4.000 | 5.745 | 22.980 |
| 1.2 | 1.6 | pfet_01v8 | yes | 3.810 x 5.440 | 20.726 | 4.060 | 5.745 | 23.325 |
| 1.2 | 1.6 | pfet_01v8_hvt | yes | 3.810 x 5.440 | 20.726 | 4.060 | 5.745 | 23.325 |
| 1.3 | 1.2 | pfet_01v8 | yes | 3.600 x 5.590 | 20.124 | 3.850 | 5.895 | 22.696 |
| 1.3 | 1.2 | pfet_01v8_hvt | yes | 3.600 x 5.590 | 20.124 | 3.850 | 5.895 | 22.696 |
| 1.3 | 1.3 | pfet_01v8 | yes | 3.660 x 5.590 | 20.459 | 3.910 | 5.895 | 23.049 |
| 1.3 | 1.3 | pfet_01v8_hvt | yes | 3.660 x 5.590 | 20.459 | 3.910 | 5.895 | 23.049 |
| 1.3 | 1.4 | pfet_01v8 | yes | 3.720 x 5.590 | 20.795 | 3.970 | 5.895 | 23.403 |
| 1.3 | 1.4 | pfet_01v8_hvt | yes | 3.720 x 5.590 | 20.795 | 3.970 | 5.895 | 23.403 |
| 1.3 | 1.5 | pfet_01v8 | yes | 3.780 x 5.590 | 21.130 | 4.030 | 5.895 | 23.757 |
| 1.3 | 1.5 | pfet_01v8_hvt | yes | 3.780 x 5.590 | 21.130 | 4.030 | 5.895 | 23.757 |
| 1.3 | 1.6 | pfet_01v8 | yes | 3.840 x 5.590 | 21.466 | 4.090 | 5.895 | 24.111 |
| 1.3 | 1.6 | pfet_01v8_hvt | yes | 3.840 x 5.590 | 21.466 | 4.090 | 5.895 | 24.111 |
| 1.4 | 1.2 | pfet_01v8 | yes | 3.630 x 5.740 | 20.836 | 3.880 | 6.045 | 23.455 |
| 1.4 | 1.2 | pfet_01v8_hvt | yes | 3.630 x 5.740 | 20.836 | 3.880 | 6.045 | 23.455 |
| 1.4 | 1.3 | pfet_01v8 | yes | 3.690 x 5.740 | 21.181 | 3.940 | 6.045 | 23.817 |
| 1.4 | 1.3 | pfet_01v8_hvt | yes | 3.690 x 5.740 | 21.181 | 3.940 | 6.045 | 23.817 |
| 1.4 | 1.4 | pfet_01v8 | yes | 3.750 x 5.740 | 21.525 | 4.000 | 6.045 | 24.180 |
| 1.4 | 1.4 | pfet_01v8_hvt | yes | 3.750 x 5.740 | 21.525 | 4.000 | 6.045 | 24.180 |
| 1.4 | 1.5 | pfet_01v8 | yes | 3.810 x 5.740 | 21.869 | 4.060 | 6.045 | 24.543 |
| 1.4 | 1.5 | pfet_01v8_hvt | yes | 3.810 x 5.740 | 21.869 | 4.060 | 6.045 | 24.543 |
| 1.4 | 1.6 | pfet_01v8 | yes | 3.870 x 5.740 | 22.214 | 4.120 | 6.045 | 24.905 |
| 1.4 | 1.6 | pfet_01v8_hvt | yes | 3.870 x 5.740 | 22.214 | 4.120 | 6.045 | 24.905 |
| 1.5 | 1.2 | pfet_01v8 | yes | 3.660 x 5.890 | 21.557 | 3.910 | 6.195 | 24.222 |
| 1.5 | 1.2 | pfet_01v8_hvt | yes | 3.660 x 5.890 | 21.557 | 3.910 | 6.195 | 24.222 |
| 1.5 | 1.3 | pfet_01v8 | yes | 3.720 x 5.890 | 21.911 | 3.970 | 6.195 | 24.594 |
| 1.5 | 1.3 | pfet_01v8_hvt | yes | 3.720 x 5.890 | 21.911 | 3.970 | 6.195 | 24.594 |
| 1.5 | 1.4 | pfet_01v8 | yes | 3.780 x 5.890 | 22.264 | 4.030 | 6.195 | 24.966 |
| 1.5 | 1.4 | pfet_01v8_hvt | yes | 3.780 x 5.890 | 22.264 | 4.030 | 6.195 | 24.966 |
| 1.5 | 1.5 | pfet_01v8 | yes | 3.840 x 5.890 | 22.618 | 4.090 | 6.195 | 25.338 |
| 1.5 | 1.5 | pfet_01v8_hvt | yes | 3.840 x 5.890 | 22.618 | 4.090 | 6.195 | 25.338 |
| 1.5 | 1.6 | pfet_01v8 | yes | 3.900 x 5.890 | 22.971 | 4.150 | 6.195 | 25.709 |
| 1.5 | 1.6 | pfet_01v8_hvt | yes | 3.900 x 5.890 | 22.971 | 4.150 | 6.195 | 25.709 |

Magic drew 50 of the 50 points.

## 3. DRC and LVS of the extreme points

The least point (S_inv 1.1, S_acc 1.2) and the greatest (S_inv 1.5, S_acc 1.6) were
checked with both pull-up flavours by signoff's DRC and LVS, run in the point's folder after
`make netlists` as

    signoff run signoff/bcam16.toml --only drc,lvs

The table gives the exit status and the verdict lines of each run.

| S_inv | S_acc | Pull-up | Exit | DRC | LVS | Verdict |
|---|---|---|---|---|---|---|
| 1.1 | 1.2 | pfet_01v8 | 0 | `PASS drc 1 of 1 items passed, 4 s` | `PASS lvs 2 of 2 items passed, 0 s` | `SIGNOFF PARTIAL bcam16 (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults` |
| 1.1 | 1.2 | pfet_01v8_hvt | 0 | `PASS drc 1 of 1 items passed, 3 s` | `PASS lvs 2 of 2 items passed, 0 s` | `SIGNOFF PARTIAL bcam16 (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults` |
| 1.5 | 1.6 | pfet_01v8 | 0 | `PASS drc 1 of 1 items passed, 3 s` | `PASS lvs 2 of 2 items passed, 1 s` | `SIGNOFF PARTIAL bcam16 (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults` |
| 1.5 | 1.6 | pfet_01v8_hvt | 0 | `PASS drc 1 of 1 items passed, 3 s` | `PASS lvs 2 of 2 items passed, 0 s` | `SIGNOFF PARTIAL bcam16 (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults` |

## 4. Run time

One Magic run (`make layout` of one point, wall clock on this machine) took the times below.

| Runs | Least (s) | Mean (s) | Greatest (s) | Total (s) |
|---|---|---|---|---|
| 50 | 0.27 | 0.34 | 0.50 | 16.9 |
