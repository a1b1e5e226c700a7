# bcam_cell, bcam_column and bcam16x16 at the corner crossings

## 1. Runs

The cell's two benches ran once on the extracted `bcam_cell` at the corner crossings that the
ranges allow, each at a supply 10% under the nominal 1.8 V and at 1.8 V. Slow and cold is ss_m40,
fast and hot is ff_125, and sf_125 and fs_m40 are the skewed corners at which read SNM and write
margin are least. The runs were made by `study/crossings/run.sh` (signoff sim with
`--at vdd=1.62,1.8`) at commit 145dcf3 on the cell of sizing 4131e864a983 (S_inv 1.2, S_acc 1.2,
hvt pull-ups; bcam_cell's layout has not changed since that commit). They are not part of CI.

## 2. Results

Every crossing keeps both rows. The table gives the least printed value of each bench.

| Corner | vdd (V) | Read SNM (mV), min 120 | Write margin (mV), min 300 |
|---|---|---|---|
| ss_m40 | 1.62 | 363.5 | 600.8 |
| ss_m40 | 1.80 | 405.1 | 718.3 |
| ff_125 | 1.62 | 277.3 | 698.9 |
| ff_125 | 1.80 | 282.1 | 815.3 |
| sf_125 | 1.62 | 252.3 | 778.0 |
| sf_125 | 1.80 | 262.4 | 893.5 |
| fs_m40 | 1.62 | 409.9 | 519.7 |
| fs_m40 | 1.80 | 442.6 | 638.1 |

The lowest figures are read SNM at sf_125 and 1.62 V (252.3 mV, twice the limit) and write margin
at fs_m40 and 1.62 V (519.7 mV). The low supply takes about 120 mV of write margin at every corner
and between 5 and 42 mV of read SNM.

## 3. The column

The column's two shortest benches ran once on the extracted `bcam_column` of sizing 4131e864a983
(footer nfet_01v8_lvt, 10 fingers of 2.5 um): hold SNM at vret 0.81 V (10% low) and 0.9 V, and the
standby cycle at vdd 1.62 V and 1.8 V, at slow and cold (ss_m40) and at the two hot corners where
the footer acts (ff_125, fs_125). The runs were made by `study/crossings/run.sh column` at commit
8e473eb, with the hold bench that runs each ramp in passes (the runs at commit e4d9654, with a
step of a thirtieth of a ramp step along every ramp, read 287.26, 279.36 and 128.32 mV). Each
line gives the least value that signoff sim printed over both supplies.

| Corner | Hold SNM, least over vret 0.81 and 0.9 V (mV), min 60 | at vret (V) | Standby cycle, bits lost, max 0 |
|---|---|---|---|
| ss_m40 | 287.30 | 0.81 | 0 at 1.62 and 1.8 V |
| ff_125 | 279.41 | 0.81 | 0 at 1.62 and 1.8 V |
| fs_125 | 128.26 | 0.81 | 0 at 1.62 and 1.8 V |

Every crossing keeps both rows. The low retention supply takes 4.8 mV of hold SNM at fs_125, the
corner that sets the row (133.10 mV at 0.9 V in the signoff run).

## 3. The array

The array's shortest bench, the one-bit-miss search, ran once on the extracted `bcam16x16` at
vdd 1.62 V at slow and cold, fast and hot, ss_125 (the corner of its row) and the skewed
corners, and at 1.8 V at the two cold corners, where it proved slowest. The droop bench ran at
1.62 V at fs_125, where its margin is least at 1.8 V, and at ff_125 and ss_m40. The runs were
made at commit b037157 by the `signoff sim` commands that `study/crossings/run.sh array` holds,
started by a separate script four or five at a time. They are not part of CI. The search's
window ends 4 ns after se, so a delay beyond it voids the run; the two such runs were repeated
on a copy of the deck with a 20 ns window to read their figures.

| Corner | vdd (V) | Search delay (ns), max 2 | g at vdd/2 after se (ns) |
|---|---|---|---|
| ss_125 | 1.80 | 1.372 | 0.521 |
| ss_125 | 1.62 | 1.910 | 0.635 |
| ss_m40 | 1.80 | 1.753 | 0.580 |
| ss_m40 | 1.62 | 3.638 (miss) | 0.843 |
| fs_m40 | 1.80 | 1.567 | 0.396 |
| fs_m40 | 1.62 | 4.480 (miss, 20 ns window) | 0.638 |
| sf_m40 | 1.62 | 1.390 | 0.737 |
| ff_125 | 1.62 | 0.851 | 0.373 |
| sf_125 | 1.62 | 1.079 | 0.538 |
| fs_125 | 1.62 | 1.685 | 0.461 |

| Corner | vdd (V) | Full-match margin (mV), min 150 |
|---|---|---|
| fs_125 | 1.62 | 730.45 |
| ff_125 | 1.62 | 852.18 |
| ss_m40 | 1.62 | 885.59 |

The full-match margin holds with room at every crossing. The search misses its 2 ns at the cold
corners with a slow p-device at 1.62 V: 3.64 ns at ss_m40 and 4.48 ns at fs_m40. Most of the time
is the match line's fall after node g rises (2.8 and 3.8 ns): at -40 C and 1.62 V the missing
cell's m3 sees its gate only as high as the pass device lets sl through, and the sense's pull-up
is a slow p-device. At 1.8 V the cold corners are also slower than the row's corner (1.753 ns at
ss_m40 against 1.372 ns at ss_125). Both misses are listed in `signoff/pending`
(`drovel:corners`); the mend is the search stage's (m3's width and the sense's trip point against
the cold corners), which is not built (`drovel:engine`).
