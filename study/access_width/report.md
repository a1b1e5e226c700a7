# Write margin against access width and pull-up flavour

## 1. The cell and the write

The signed-off bcam_cell has S_inv 1.2 (pull-ups 0.48/0.18 um, pull-downs 1.32/0.18 um), S_acc 1.2
and pfet_01v8_hvt pull-ups, and each access device (ax1, ax2) has two fingers of 0.42/0.18 um. The
write-margin bench holds wl and the far bitline at vdd and ramps the near bitline down slowly. Its
figure is v(bl) when q crosses qb, one for each write, and the specification asks for at least 300
mV at every corner. After extraction the cell writes at 638 mV at its worst corner (fs_m40) and at
766 mV at tt_27. The planted faults ax1_half and ax2_half give one access device a single finger,
and the extracted cell with either fault still writes at 516 mV (fs_125), so both faults are listed
misses and the cell is not weakened for them. The extracted figures are those of signoff run on
the cell of sizing 4131e864a983, whose bcam_cell layout has not changed since that run.

Every simulated figure of this report is from a schematic netlist that xschem wrote with the sizes
of the point, and the extracted figures are those quoted above. The half-access cell has ax1 at one
finger and ax2 at two, so its first write (q = 1 through bl) is the weak one at every corner of the
signed-off point but sf_m40, where write 2 is at most 6 mV under write 1. ax2_half is the mirror
image of this cell in the symmetric schematic, with write 2 the weak one, and was not run. S scales
W and L together, and after snapping to the 5 nm grid one ax1 finger has W/L = 2.333 and pu1 has W/L
= 2.667 at every point of the grid.

## 2. Write margin over the grid

The grid is S_inv 1.1, 1.2 and 1.5, S_acc 1.2 to 1.6 in steps of 0.1 and both pull-up flavours. The
table gives, for every point, the worst write margin over the corners fs_125, fs_m40, ss_m40, sf_m40
and tt_27 as the least of both writes, with the corner where it falls, for the sound cell and for
the cell with one ax1 finger. The last two columns give the difference of the two worst figures and
the weak write at the worst corner of the half-access cell.

| S_inv | S_acc | Pull-up | Sound (mV) | Corner | Half access (mV) | Corner | Sound less half (mV) | Weak write |
|---|---|---|---|---|---|---|---|---|
| 1.1 | 1.2 | pfet_01v8 | 661 | fs_125 | 486 | fs_125 | 175 | 1 |
| 1.1 | 1.2 | pfet_01v8_hvt | 680 | fs_m40 | 544 | fs_125 | 136 | 1 |
| 1.1 | 1.3 | pfet_01v8 | 701 | fs_m40 | 547 | fs_125 | 153 | 1 |
| 1.1 | 1.3 | pfet_01v8_hvt | 714 | fs_m40 | 603 | fs_125 | 112 | 1 |
| 1.1 | 1.4 | pfet_01v8 | 726 | fs_m40 | 586 | fs_125 | 139 | 1 |
| 1.1 | 1.4 | pfet_01v8_hvt | 739 | fs_m40 | 640 | fs_125 | 99 | 1 |
| 1.1 | 1.5 | pfet_01v8 | 742 | fs_m40 | 610 | fs_125 | 132 | 1 |
| 1.1 | 1.5 | pfet_01v8_hvt | 756 | fs_m40 | 663 | fs_125 | 93 | 1 |
| 1.1 | 1.6 | pfet_01v8 | 749 | fs_m40 | 620 | fs_125 | 128 | 1 |
| 1.1 | 1.6 | pfet_01v8_hvt | 762 | fs_m40 | 672 | fs_125 | 91 | 1 |
| 1.2 | 1.2 | pfet_01v8 | 659 | fs_125 | 482 | fs_125 | 177 | 1 |
| 1.2 | 1.2 | pfet_01v8_hvt | 679 | fs_m40 | 535 | fs_125 | 143 | 1 |
| 1.2 | 1.3 | pfet_01v8 | 703 | fs_m40 | 544 | fs_125 | 159 | 1 |
| 1.2 | 1.3 | pfet_01v8_hvt | 713 | fs_m40 | 595 | fs_125 | 118 | 1 |
| 1.2 | 1.4 | pfet_01v8 | 728 | fs_m40 | 584 | fs_125 | 144 | 1 |
| 1.2 | 1.4 | pfet_01v8_hvt | 739 | fs_m40 | 633 | fs_125 | 105 | 1 |
| 1.2 | 1.5 | pfet_01v8 | 744 | fs_m40 | 608 | fs_125 | 137 | 1 |
| 1.2 | 1.5 | pfet_01v8_hvt | 755 | fs_m40 | 656 | fs_125 | 99 | 1 |
| 1.2 | 1.6 | pfet_01v8 | 751 | fs_m40 | 618 | fs_125 | 133 | 1 |
| 1.2 | 1.6 | pfet_01v8_hvt | 761 | fs_m40 | 665 | fs_125 | 96 | 1 |
| 1.5 | 1.2 | pfet_01v8 | 655 | fs_125 | 476 | fs_125 | 179 | 1 |
| 1.5 | 1.2 | pfet_01v8_hvt | 678 | fs_125 | 511 | fs_125 | 167 | 1 |
| 1.5 | 1.3 | pfet_01v8 | 701 | fs_125 | 538 | fs_125 | 163 | 1 |
| 1.5 | 1.3 | pfet_01v8_hvt | 720 | fs_m40 | 572 | fs_125 | 148 | 1 |
| 1.5 | 1.4 | pfet_01v8 | 729 | fs_125 | 578 | fs_125 | 151 | 1 |
| 1.5 | 1.4 | pfet_01v8_hvt | 745 | fs_m40 | 611 | fs_125 | 134 | 1 |
| 1.5 | 1.5 | pfet_01v8 | 745 | fs_125 | 603 | fs_125 | 142 | 1 |
| 1.5 | 1.5 | pfet_01v8_hvt | 760 | fs_m40 | 634 | fs_125 | 127 | 1 |
| 1.5 | 1.6 | pfet_01v8 | 751 | fs_125 | 613 | fs_125 | 139 | 1 |
| 1.5 | 1.6 | pfet_01v8_hvt | 767 | fs_m40 | 644 | fs_125 | 123 | 1 |

The least sound figure is 655 mV (S_inv 1.5, S_acc 1.2, pfet_01v8 pull-ups, fs_125). The least
half-access figure is 476 mV (S_inv 1.5, S_acc 1.2, pfet_01v8 pull-ups, fs_125), 176 mV above the
300 mV limit. The two worst figures differ by 91 to 179 mV. With one finger the figure rises by 127
to 136 mV from S_acc 1.2 to 1.6, falls by 7 to 33 mV from S_inv 1.1 to 1.5, and falls by 31 to 58 mV
when pfet_01v8 takes the place of pfet_01v8_hvt.

## 3. The signed-off point at every corner

The signed-off point was run at all 15 corners, sound and with one ax1 finger. Both writes are
given.

| Corner | Sound, write 1 (mV) | Sound, write 2 (mV) | Half access, write 1 (mV) | Half access, write 2 (mV) |
|---|---|---|---|---|
| tt_m40 | 763 | 763 | 693 | 729 |
| tt_27 | 770 | 770 | 683 | 730 |
| tt_125 | 777 | 777 | 666 | 730 |
| ss_m40 | 741 | 741 | 657 | 707 |
| ss_27 | 749 | 750 | 650 | 711 |
| ss_125 | 759 | 759 | 636 | 713 |
| ff_m40 | 786 | 786 | 729 | 750 |
| ff_27 | 793 | 793 | 720 | 752 |
| ff_125 | 801 | 801 | 704 | 752 |
| sf_m40 | 849 | 849 | 823 | 817 |
| sf_27 | 855 | 855 | 813 | 818 |
| sf_125 | 861 | 861 | 796 | 814 |
| fs_m40 | 679 | 679 | 561 | 641 |
| fs_27 | 685 | 686 | 551 | 642 |
| fs_125 | 694 | 694 | 535 | 644 |

The worst corner of the schematic is fs_m40 (679 mV) for the sound cell and fs_125 (535 mV) with one
finger. The table below sets the schematic figure beside each extracted figure, at the extracted
figure's corner.

| Cell | Corner | Schematic (mV) | Extracted (mV) | Schematic less extracted (mV) |
|---|---|---|---|---|
| Sound | fs_m40 | 679 | 638 | 41 |
| Sound | tt_27 | 770 | 766 | 4 |
| Half access | fs_125 | 535 | 516 | 19 |

## 4. Hand calculation

The model is the long-channel square law, with vdd = 1.8 V, Vtn = 0.45 V, mu_p / mu_n = 1/3 and no
body effect. |Vtp| is 0.65 V for pfet_01v8_hvt. For pfet_01v8 it is 0.51 V, the hvt value less the
difference of the BSIM thresholds of the two pull-ups at the bias of the check (0.856 V and 0.717 V,
section 5). Currents are taken over mu_n Cox, b is W/L, and a pfet's b carries the factor 1/3 (b_pu
= 0.889 for pu1).

With bl = 0, wl = vdd and pu1 fully on (qb = 0), ax1 is linear and pu1 saturated, and q settles at
Vq, where

```
b_ax [ (vdd - Vtn) Vq - Vq^2 / 2 ] = (b_pu / 2) (vdd - |Vtp|)^2
```

For the signed-off point Vq is 97 mV with two fingers (b_ax = 4.667) and 202 mV with one (b_ax =
2.333).

Vq is compared with the trip point Vm of the other inverter as it stands in the write. In write 1
ax2 is on with blb at vdd and pulls qb up beside pu2, so pd2 must sink both. With pd2, pu2 and ax2
saturated at q = qb = Vm,

```
(b_pd / 2) (Vm - Vtn)^2 = (b_pu / 2) (vdd - Vm - |Vtp|)^2 + (b_ax2 / 2) (vdd - Vm - Vtn)^2
```

which gives Vm = 857 mV with hvt pull-ups and 865 mV with pfet_01v8. The same inverter with its
access device off trips at 721 mV in simulation, so ax2 lifts the trip point by 96 mV. With one
finger ax1 is still 2.6 times pu1 in b, and it pulls q down to 202 mV, 24% of Vm, while ax2, which
the fault leaves whole, holds the trip point high. This is the reason a sound cell writes with one
finger.

The write margin is the bitline level Vbl at which ax1, its source at Vbl, still holds q at Vm
against pu1, where

```
b_ax [ (vdd - Vbl - Vtn) (Vm - Vbl) - (Vm - Vbl)^2 / 2 ] = I_pu(Vsg = vdd, Vsd = vdd - Vm)
```

This gives 652 mV with two fingers and 495 mV with one (hvt pull-ups), and 444 mV with one finger
and pfet_01v8 pull-ups. Solved for b_ax with Vbl = 300 mV, it gives the ax1 strength under which a
cell falls below the limit. The table compares it with the access devices of the grid.

| Pull-up | ax1 W/L, sound | ax1 W/L, one finger | ax1 W/L at 300 mV, hand | Of one finger (%) | Least half access, sim (mV) | Point and corner |
|---|---|---|---|---|---|---|
| pfet_01v8 | 4.67 | 2.33 | 1.58 | 68 | 476 | S_inv 1.5, S_acc 1.2, fs_125 |
| pfet_01v8_hvt | 4.67 | 2.33 | 1.32 | 57 | 511 | S_inv 1.5, S_acc 1.2, fs_125 |

By hand a half-access cell stays above the limit with either flavour, and it falls under the limit
only with ax1 at about the fraction of one finger given in the table. Because W/L is the same at
every S_acc of the range, no point of the range moves a single finger towards that strength in this
model.

## 5. Check against simulation

The hand figures were checked at tt_27 on the S_inv 1.2 netlists at both ends of the S_acc range.
The check deck holds bl at 0 and wl at vdd, forces qb to 0 so that pu1 is fully on, and prints v(q)
from an operating point. A second cell of the deck sweeps q with wl = blb = vdd and gives the trip
point where qb crosses q. The write-1 figure is the tt_27 figure of the bench from section 2.

| Pull-up | S_acc | ax1 fingers | Vq, hand (mV) | Vq, sim (mV) | Trip, hand (mV) | Trip, sim (mV) | Write 1, hand (mV) | Write 1, sim tt_27 (mV) |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8 | 1.2 | 2 | 123 | 102 | 865 | 824 | 623 | 747 |
| pfet_01v8 | 1.2 | 1 | 260 | 214 | 865 | 824 | 444 | 649 |
| pfet_01v8_hvt | 1.2 | 2 | 97 | 84 | 857 | 817 | 652 | 770 |
| pfet_01v8_hvt | 1.2 | 1 | 202 | 175 | 857 | 817 | 495 | 683 |
| pfet_01v8 | 1.6 | 2 | 123 | 85 | 865 | 845 | 623 | 820 |
| pfet_01v8 | 1.6 | 1 | 260 | 176 | 865 | 845 | 444 | 737 |
| pfet_01v8_hvt | 1.6 | 2 | 97 | 70 | 857 | 840 | 652 | 841 |
| pfet_01v8_hvt | 1.6 | 1 | 202 | 144 | 857 | 840 | 495 | 768 |

For the signed-off point with one finger the hand gives Vq = 202 mV and the simulation 175 mV, and
with two fingers 97 mV against 84 mV. The hand trip point is 857 mV against 817 mV simulated. In
every case of the check the simulated Vq is at most 26% of the simulated trip point.

The hand write margin is under the simulated one in every case, so it is a lower bound. It holds qb
at 0 until q reaches Vm, but in the cell qb already stands at 209 mV before the ramp (ax2 against
pd2) and rises as q falls, so pu1 weakens and the write comes at a higher bitline level. The hand
model has no S in it, while in simulation Vq with one finger falls from 175 mV at S_acc 1.2 to 144
mV at S_acc 1.6 (hvt). The longer access device of the same W/L gains on the pull-up, and with one
finger the figure of the grid rises by 127 to 136 mV over the S_acc range.

## 6. Half access against the limit

No point of the grid falls under the limit with one finger. The least half-access figure is 476 mV
(S_inv 1.5, S_acc 1.2, pfet_01v8 pull-ups, fs_125), and the schematic of the signed-off point lies 4
to 41 mV above the extracted cell at the corners of section 3. Less the largest of these, the least
figure still stands 136 mV above the limit. With pfet_01v8 pull-ups the hand calculation puts the
limit at an ax1 W/L of about 1.58, against 2.33 for one finger. By hand a finger of 0.42 um would
need L of 0.27 um or more to be that weak, while the longest access device of the range is 0.24 um
long at the same W/L.

The half-access faults therefore remain listed misses with their figure, 516 mV after extraction at
fs_125. A cell with one access finger still writes for the reason given in section 4, and the cell
is not weakened to make the faults fail.

## 7. Runs

This report is written by `tclsh study/access_width/run.tcl`, from 328 ngspice runs (320
write-margin benches and 8 checks), 5 at a time with one thread each, in 4.8 minutes. Netlists are
under build/study/access_width/netlist/ and run folders under build/study/access_width/runs/, one a
run.
