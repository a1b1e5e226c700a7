# ==================================================================================================
# snm.test -- signed butterfly SNM, the loop opener and the read bench
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice netlist snm} { source [file join $::root drovel lib $name.tcl] }
source [file join $::root bench snm.tcl]

# bcam_cell.extracted.spice was written by `signoff extract signoff/bcam16.toml bcam_cell` from
# the layout of the first sizing (S_inv 1.1, S_acc 1.2, hvt pull-ups).
set fixtures [file join $::root tests fixtures]
set cases    [file join $::root tests cases]

# --- synthetic butterflies ------------------------------------------------------------------------

# output of an inverter stepping from VDD to 0 over 1 mV above its trip point T
proc step_out {s t vdd} {
    if {$s < $t} { return $vdd }
    if {$s > $t + 0.001} { return 0.0 }
    return [expr {$vdd * ($t + 0.001 - $s) / 0.001}]
}

# inverter pair with steps at trip points TA (qb against q) and TB (q against qb)
proc step_pair {ta tb {vdd 1.8}} {
    set a {}
    set b {}
    for {set i 0} {$i <= 1800} {incr i} {
        set s [expr {$i / 1000.0}]
        lappend a $s [step_out $s $ta $vdd]
        lappend b [step_out $s $tb $vdd] $s
    }
    return [list $a $b]
}

# smooth inverter of gain G about trip point T
proc tanh_curve {t g {swap 0} {vdd 1.8}} {
    set out {}
    for {set i 0} {$i <= 360} {incr i} {
        set s [expr {$i * $vdd / 360.0}]
        set v [expr {$vdd / 2.0 * (1.0 - tanh($g * ($s - $t)))}]
        if {$swap} { lappend out $v $s } else { lappend out $s $v }
    }
    return $out
}

# largest square side in the q = 0 lobe by brute force over square corners on curve B
proc brute_q0 {a b} {
    set best -1
    foreach {xb yb} $b {
        # square from (xb, yb) up-right, side s, its far corner under curve A
        set lo 0.0
        set hi 1.8
        for {set k 0} {$k < 40} {incr k} {
            set s [expr {($lo + $hi) / 2}]
            set x [expr {$xb + $s}]
            set ya [curve_at $a $x]
            if {$ya ne "" && $yb + $s <= $ya} { set lo $s } else { set hi $s }
        }
        if {$xb + $yb < 1.8 && $yb > $xb && $lo > $best} { set best $lo }
    }
    return $best
}

proc curve_at {points x} {
    set last {}
    foreach {px py} $points {
        if {$last ne "" && $px >= $x} {
            lassign $last x0 y0
            return [expr {$y0 + ($py - $y0) * ($x - $x0) / ($px - $x0)}]
        }
        set last [list $px $py]
    }
    return ""
}

test snm-ideal {ideal inverters switching at vdd/2 give vdd/2 in each lobe} -body {
    lassign [step_pair 0.9 0.9] a b
    set l [snm::lobes $a $b]
    list [format %.2f [dict get $l q0]] [format %.2f [dict get $l q1]]
} -result {0.90 0.90}

test snm-unequal-a {trip points 0.7 and 0.9: the q = 0 lobe is 0.7, the q = 1 lobe 0.9} -body {
    lassign [step_pair 0.7 0.9] a b
    set l [snm::lobes $a $b]
    list [format %.3f [dict get $l q0]] [format %.3f [dict get $l q1]] \
        [format %.3f [snm::least $a $b]]
} -result {0.700 0.900 0.700}

test snm-unequal-b {the other order: trip points 0.9 and 0.7 give 0.9 and 0.7} -body {
    lassign [step_pair 0.9 0.7] a b
    set l [snm::lobes $a $b]
    list [format %.3f [dict get $l q0]] [format %.3f [dict get $l q1]] \
        [format %.3f [snm::least $a $b]]
} -result {0.900 0.700 0.700}

test snm-smooth {a smooth butterfly agrees with a brute-force square search within 2 mV} -body {
    set a [tanh_curve 0.85 6.0]
    set b [tanh_curve 0.95 6.0 1]
    set side [dict get [snm::lobes $a $b] q0]
    set brute [brute_q0 $a $b]
    expr {abs($side - $brute) < 0.002 ? "agree" : "$side against $brute"}
} -result agree

# The hand-made butterfly: the qb inverter falls in a straight line from (0.3, 1) to (0.5, 0),
# the q inverter from qb = 0.4 to 0.6. The q = 0 square stands on B's corner (0, 0.6) and meets
# A's slope at side 1.9 / 6; the q = 1 square stands on A's foot (0.5, 0) and meets B's slope at
# side 2.5 / 6.
set hand_a {0 1 0.3 1 0.5 0 1 0}
set hand_b {1 0 1 0.4 0 0.6 0 1}

# the squares of A and B as {side x y} of each lobe, in mV
proc square_mv {a b} {
    set out {}
    dict for {lobe s} [snm::squares $a $b] {
        lappend out $lobe [lmap key {side x y} { format %.1f [expr {1000 * [dict get $s $key]}] }]
    }
    return $out
}

# a butterfly turned about q = qb: each curve's points with q and qb exchanged, A and B swapped
proc mirrored {a b} {
    set ma {}
    set mb {}
    foreach {x y} $b { lappend ma $y $x }
    foreach {x y} $a { lappend mb $y $x }
    return [list $ma $mb]
}

test snm-square-hand {the hand-made butterfly's squares: side and lower left corner, mV} -body {
    square_mv $hand_a $hand_b
} -result {q0 {316.7 0.0 600.0} q1 {416.7 500.0 0.0}}

test snm-square-mirrored {the same butterfly turned about q = qb swaps the lobes} -body {
    square_mv {*}[mirrored $hand_a $hand_b]
} -result {q0 {416.7 0.0 500.0} q1 {316.7 600.0 0.0}}

test snm-square-lobes {the squares' sides are the lobes' sides} -body {
    set a [tanh_curve 0.85 6.0]
    set b [tanh_curve 0.95 6.0 1]
    set squares [snm::squares $a $b]
    set lobes [snm::lobes $a $b]
    list [expr {[dict get $squares q0 side] == [dict get $lobes q0]}] \
        [expr {[dict get $squares q1 side] == [dict get $lobes q1]}]
} -result {1 1}

test snm-square-on-curves {each square's corners lie on its curves within 0.1 mV} -body {
    set a [tanh_curve 0.85 6.0]
    set b [tanh_curve 0.95 6.0 1]
    # B as q against qb, so that both curves are looked up by their input
    set b_in {}
    foreach {q qb} $b { lappend b_in $qb $q }
    set s [snm::squares $a $b]
    set out {}
    # lobe q0 runs from B to A, lobe q1 from A to B
    foreach lobe {q0 q1} low {B A} high {A B} {
        set side [dict get $s $lobe side]
        set x0 [dict get $s $lobe x]
        set y0 [dict get $s $lobe y]
        foreach {x y curve} [list $x0 $y0 $low [expr {$x0 + $side}] [expr {$y0 + $side}] $high] {
            set miss [expr {$curve eq "A" ? [curve_at $a $x] - $y : [curve_at $b_in $y] - $x}]
            lappend out [expr {abs($miss) < 1e-4}]
        }
    }
    set out
} -result {1 1 1 1}

test snm-collapsed {a lobe that has vanished gives a negative side, the other stays positive} \
    -body {
    # the qb inverter never pulls qb under 1.0 V, so the q = 1 state does not exist
    set a {}
    for {set i 0} {$i <= 180} {incr i} {
        set s [expr {$i / 100.0}]
        lappend a $s [expr {1.8 - 0.8 * $s / 1.8}]
    }
    set b [tanh_curve 0.9 6.0 1]
    set l [snm::lobes $a $b]
    list [expr {[dict get $l q0] > 0}] [expr {[dict get $l q1] < 0}]
} -result {1 1}

test snm-garbled {a point that is not a number is refused} -body {
    lassign [step_pair 0.9 0.9] a b
    lset a 11 nan
    snm::lobes $a $b
} -returnCodes error -match glob -result {*curve A holds 'nan'*}

test snm-few-points {a curve of two points is refused} -body {
    snm::lobes {0 1.8 1.8 0} {1.8 0 0 1.8}
} -returnCodes error -match glob -result {*at least three points*}

test snm-not-monotonic {a curve that turns back is refused} -body {
    snm::lobes {0 1.8 0.6 0.2 0.5 1.0 1.8 0} [tanh_curve 0.9 6.0 1]
} -returnCodes error -match glob -result {*not monotonic*}

# --- the loop opener ------------------------------------------------------------------------------

proc open_count {path from to} {
    lassign [netlist::open_loop [ngspice::read_file $path] bcam_cell $from $to moved] text n
    return $n
}

test snm-open-xschem {the xschem netlist moves pu2 and pd2 from q, pu1 and pd1 from qb} -setup {
    set nl [file join $::root build netlist bcam_cell.spice]
} -body {
    lassign [netlist::open_loop [ngspice::read_file $nl] bcam_cell q qb qg] text n
    set moved [regexp -all -inline -line {^X\S+ \S+ qg } $text]
    list $n [lsort [regexp -all -inline {X\S+} [join $moved]]] [open_count $nl qb q]
} -result {2 {Xpd2 Xpu2} 2}

test snm-open-extracted {the extracted fixture moves two devices on each side} -body {
    set f [file join $fixtures bcam_cell.extracted.spice]
    list [open_count $f q qb] [open_count $f qb q]
} -result {2 2}

test snm-open-rc {gates on pieces q__N of an rc netlist are moved too} -body {
    open_count [file join $cases snm_rc_pieces.spice] q qb
} -result 2

test snm-open-port {the gate net and q, qb become ports of the cell} -body {
    lassign [netlist::open_loop [ngspice::read_file [file join $fixtures \
        bcam_cell.extracted.spice]] bcam_cell q qb qg] text n
    lrange [regexp -inline -line {^\.subckt .*$} $text] 0 0
} -result {{.subckt bcam_cell bl blb wl sl slb ml vgnd vdd vss q qb qg}}

test snm-open-none {a netlist where q drives no device fails} -body {
    open_count [file join $cases snm_no_q.spice] q qb
} -returnCodes error -match glob -result {*no transistor of bcam_cell has its gate on q*}

test snm-open-no-cell {a netlist without the cell fails} -body {
    netlist::open_loop "* empty\n.end\n" bcam_cell q qb qg
} -returnCodes error -match glob -result {*0 definitions of .subckt bcam_cell*}

test snm-open-count {the bench refuses a netlist that opens fewer fingers than the schematic} \
    -body {
    snm_bench::opened [file join $cases snm_missing_pd2.spice] \
        [file join $::root build netlist bcam_cell.spice]
} -returnCodes error -match glob -result {*opened on 1 2 fingers*schematic's on 2 2*}

# --- the read bench against the second method -----------------------------------------------------

test snm-seevinck {the read bench's butterfly and Seevinck's closed loop agree within 10%} -setup {
    set dir [file join [temporaryDirectory] snm_seevinck]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir header.spice] w]
    puts -nonewline $f [ngspice::header_text [ngspice::corner tt_27]]
    close $f
} -body {
    set nl [file join $::root build netlist bcam_cell.spice]
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 SIGNOFF_HEADER=$dir/header.spice \
        SIGNOFF_NETLIST=$nl [info nameofexecutable] [file join $::root bench snm.tcl] read $nl \
        --seevinck]
    set values [ngspice::values $out]
    set bad {}
    foreach s [ngspice::figure $values snm_mv 2] v [ngspice::figure $values seevinck_mv 2] {
        if {$s < 100 || abs($v - $s) > 0.1 * $s} { lappend bad "$s against $v" }
    }
    set bad
} -cleanup {
    file delete -force $dir
} -result {}

# --- the hold case: the opened column -------------------------------------------------------------

# bcam_column.extracted.spice was written by `signoff extract signoff/bcam16.toml bcam_column` from
# the first column layout (60 um nfet_01v8_lvt footer).
set column_schematic [file join $::root build netlist bcam_column.spice]
set column_extracted [file join $fixtures bcam_column.extracted.spice]

proc column_schematic {} {
    exec make -C $::root -s netlists 2>@1
    return $::column_schematic
}

test hold-open-schematic {the xschem column opens on xr0's four fingers, with the hold ports} -body {
    lassign [snm_bench::open_column [ngspice::read_file [column_schematic]]] text kind n
    list $kind $n [lrange [snm_bench::ports $text bcam_column] end-4 end] \
        [regexp -line {^xr0 .* bcam_cell_open$} $text]
} -result {cells {2 2} {s_q s_qb s_qg s_qbg vgnd0} 1}

test hold-open-extracted {the flat column opens on the same fingers, and xr0's nets are renamed} \
    -body {
    lassign [snm_bench::open_column [ngspice::read_file $column_extracted]] text kind n
    list $kind $n [lrange [snm_bench::ports $text bcam_column] end-4 end] \
        [regexp {\mxr0_qb?\M} $text]
} -result {flat {2 2} {s_q s_qb s_qg s_qbg vgnd0} 0}

test hold-open-count {a column that opens fewer fingers than the schematic is refused} -setup {
    set dir [file join [temporaryDirectory] hold_count]
    file mkdir $dir
    set out {}
    set dropped 0
    foreach line [split [ngspice::read_file $column_extracted] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$dropped && [lindex $w 2] eq "xr0_qb" && "xr0_q" in [list [lindex $w 1] [lindex $w 3]]} {
            set dropped 1
            continue
        }
        lappend out $line
    }
    set f [open [file join $dir short.spice] w]
    puts $f [join $out \n]
    close $f
} -body {
    snm_bench::hold_opened [file join $dir short.spice] [column_schematic]
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {*opened on 2 1 fingers*schematic's on 2 2*}

test hold-neighbours {every cell but the swept one is checked, in row order} -body {
    snm_bench::neighbours [column_schematic]
} -result {xr1 xr2 xr3 xr4 xr5 xr6 xr7 xr8 xr9 xr10 xr11 xr12 xr13 xr14 xr15}

test hold-deck-case {the hold deck refuses a reading it does not know} -body {
    snm_bench::hold_deck h cells {bl vdd} {xr1} 0.9 0.01 seevink
} -returnCodes error -result {hold deck case 'seevink'}

# --- the hold case: the other cells checked at every point ----------------------------------------

proc hold_check {name {until ""}} {
    snm_bench::hold_columns [file join $::cases $name] {xr1 xr2} 0.9 $until
    return ok
}

test hold-check-clean {a run in which every other cell holds its data passes} -body {
    hold_check hold_clean.txt
} -result ok

test hold-check-collapsed {one neighbour at q = qb fails the run, naming the cell} -body {
    hold_check hold_collapsed.txt
} -returnCodes error -match glob -result {*cell xr2 lost its data (*0.000 of its swing at t = 2.0*}

test hold-check-under {a neighbour at 89.5% of vdd - vgnd0 fails} -body {
    hold_check hold_swing_under.txt
} -returnCodes error -match glob -result {*cell xr1 lost its data (0.895 *}

test hold-check-over {a neighbour at 90.5% of vdd - vgnd0 passes} -body {
    hold_check hold_swing_over.txt
} -result ok

test hold-check-flipped {a neighbour flipped at full swing fails} -body {
    hold_check hold_flipped.txt
} -returnCodes error -match glob -result {*cell xr2 lost its data (-1.000 *}

test hold-check-until {points after the end of a closed-loop run are not judged} -body {
    hold_check hold_collapsed.txt 1.5e-3
} -result ok

test hold-check-garbled {a run file without a neighbour's column fails} -body {
    snm_bench::hold_columns [file join $::cases hold_clean.txt] {xr1 xr2 xr3} 0.9
} -returnCodes error -match glob -result {*not a scale and*}

test hold-unique-rising {points that turn back in x - y are dropped, a rising curve} -body {
    snm_bench::unique {0 0.9  0.1 0.9  0.2 0.5  0.3 0.1  0.35 0.3  0.5 0.12}
} -result {0 0.9 0.1 0.9 0.2 0.5 0.3 0.1 0.5 0.12}

test hold-unique-falling {the same, a curve falling in x - y} -body {
    snm_bench::unique {0.9 0  0.9 0.1  0.5 0.2  0.1 0.3  0.3 0.35  0.12 0.5}
} -result {0.9 0 0.9 0.1 0.5 0.2 0.1 0.3 0.12 0.5}

# --- the hold case: the trip and its window -------------------------------------------------------

# columns of a synthetic 10 ms hold run at TIMES: the swept pair crosses at 5 ms (s_q rising over
# the whole ramp), xr1 (q = 1) and xr2 (q = 0) hold their data, each until its time in LOSSES
proc synthetic_run {times {losses {}}} {
    set c [dict create]
    foreach t $times {
        set q [expr {0.9 * $t / 0.01}]
        foreach name {scale sw vn s_q s_qb vgnd0} v [list $t $q 0.0 $q [expr {0.9 - $q}] 0.0] {
            dict lappend c $name $v
        }
        foreach n {xr1 xr2} one {1 0} {
            if {[dict exists $losses $n] && $t >= [dict get $losses $n] - 1e-12} {
                set one [expr {!$one}]
            }
            dict lappend c ${n}_q [expr {$one ? 0.9 : 0.0}]
            dict lappend c ${n}_qb [expr {$one ? 0.0 : 0.9}]
        }
    }
    return $c
}

# times from 0 to 10 ms in steps of STEP, with steps of FINE between LO and HI
proc run_times {step {fine ""} {lo 0} {hi 0}} {
    set out {}
    set t 0.0
    while {$t < 0.01 - 1e-12} {
        lappend out $t
        set dt [expr {$fine ne "" && $t >= $lo - 1e-12 && $t < $hi - 1e-12 ? $fine : $step}]
        set t [expr {min(0.01, $t + $dt)}]
    }
    lappend out 0.01
    return $out
}

set ramp_step [expr {0.01 / 450}]
set corner_spacing [expr {$ramp_step / 12}]

test hold-trip-time {the swept pair's crossing is found between two points, by interpolation} \
        -body {
    set c [synthetic_run [run_times 3e-4]]
    format %.9f [snm_bench::trip_time $c [snm_bench::trip_index $c]]
} -result 0.005000000

test hold-trip-none {a run whose swept pair never crosses has no trip and no window} -body {
    set c [synthetic_run [run_times 3e-4]]
    dict set c s_qb [lmap q [dict get $c s_q] { expr {$q + 0.1} }]
    list [snm_bench::trip_index $c] [snm_bench::hold_window $c {xr1 xr2} 0.9 0.01]
} -result {-1 {}}

test hold-first-loss-orders {the earlier of two lost neighbours, in both orders} -body {
    set times [run_times 1e-4]
    set out {}
    foreach losses {{xr1 3e-3 xr2 4e-3} {xr1 4e-3 xr2 3e-3}} {
        lappend out [format %.6f [snm_bench::first_loss [synthetic_run $times $losses] {xr1 xr2} \
            0.9]]
    }
    lappend out [snm_bench::first_loss [synthetic_run $times] {xr1 xr2} 0.9]
} -result {0.003000 0.003000 {}}

test hold-window-trip {the window lies five ramp steps about the crossing} -body {
    lassign [snm_bench::hold_window [synthetic_run [run_times 1e-4]] {xr1 xr2} 0.9 0.01] lo hi
    list [format %.4f [expr {(0.005 - $lo) / $ramp_step}]] \
        [format %.4f [expr {($hi - 0.005) / $ramp_step}]]
} -result {5.0000 5.0000}

test hold-window-loss {a neighbour lost before the crossing places the window about the loss} \
        -body {
    lassign [snm_bench::hold_window [synthetic_run [run_times 1e-4] {xr2 3e-3}] {xr1 xr2} 0.9 \
        0.01] lo hi
    format %.6f [expr {($lo + $hi) / 2}]
} -result 0.003000

test hold-window-corners {pwl corners every spacing inside the window, the ramp's ends kept} -body {
    snm_bench::window_corners 0.01 0.9 0.004 0.005 0.00025
} -result {0 0 0.004 0.36 0.00425 0.3825 0.0045 0.405 0.00475 0.4275 0.005 0.45 0.01 0.9}

test hold-fine-clean {fine steps within two ramp steps of the trip pass} -body {
    set times [run_times $ramp_step [expr {$corner_spacing / 2}] 0.0049 0.0051]
    snm_bench::fine_check float_a [synthetic_run $times] {xr1 xr2} 0.9 0.01
} -result {}

test hold-fine-large-step {one ramp step across the trip fails} -body {
    set times [run_times $ramp_step]
    snm_bench::fine_check float_a [synthetic_run $times] {xr1 xr2} 0.9 0.01
} -returnCodes error -match glob \
    -result {float_a: a time step of 2.22e-05 s at t = * within 2 ramp steps of the trip at 0.005 s*}

test hold-fine-just-past {a step of 1.01 corner spacings near the trip fails, 0.99 passes} -body {
    set out {}
    foreach k {1.01 0.99} {
        set times [run_times $ramp_step [expr {$k * $corner_spacing}] 0.0049 0.0051]
        lappend out [catch {snm_bench::fine_check float_a [synthetic_run $times] {xr1 xr2} 0.9 \
            0.01}]
    }
    set out
} -result {1 0}

test hold-fine-far-step {a large step three ramp steps from the trip passes} -body {
    set times [run_times [expr {$corner_spacing / 2}]]
    set far [expr {0.005 - 3 * $ramp_step}]
    set times [lmap t $times { if {$t > $far - $ramp_step && $t < $far} continue; set t }]
    snm_bench::fine_check float_a [synthetic_run $times] {xr1 xr2} 0.9 0.01
} -result {}

test hold-fine-loss-step {a neighbour lost in a large step, away from the trip, fails} -body {
    set times [run_times $ramp_step [expr {$corner_spacing / 2}] 0.0049 0.0051]
    snm_bench::fine_check float_a [synthetic_run $times {xr1 2e-3}] {xr1 xr2} 0.9 0.01
} -returnCodes error -match glob -result {*within 2 ramp steps of the first neighbour lost at 0.002*}

test hold-deck-passes {the coarse and fine passes take second order, the euler pass the fine\
        ramps with backward Euler, the reference pass backward Euler, a thirtieth of a step and no\
        alter} -body {
    set windows {float_a {0.004 0.005} float_b {0.004 0.005} held_a {0.003 0.004}
        held_b {0.003 0.004}}
    set out {}
    foreach pass {coarse fine euler reference} {
        set d [snm_bench::hold_deck h flat {bl vdd} {xr1} 0.9 0.01 butterfly $pass $windows]
        lappend out [regexp -line {maxord=(\d)} $d -> m] $m \
            [llength [regexp -all -inline {alter @Vsw\[pwl\]} $d]] \
            [lindex [regexp -line -inline {^tran .*} $d] 0]
    }
    set out
} -result [list 1 2 0 "tran 2.2222222222222223e-5 0.01 0 8.888888888888889e-5" \
    1 2 4 "tran 2.2222222222222223e-5 0.01 0 2.2222222222222223e-5" \
    1 1 4 "tran 2.2222222222222223e-5 0.01 0 2.2222222222222223e-5" \
    1 1 0 "tran 2.2222222222222223e-5 0.01 0 7.407407407407407e-7"]

test hold-deck-no-window {the fine pass refuses a reading without a window} -body {
    snm_bench::hold_deck h flat {bl vdd} {xr1} 0.9 0.01 butterfly fine {float_a {0.004 0.005}}
} -returnCodes error -result {hold deck: no window for float_b}

# --- the hold case against the second method at fs_125 --------------------------------------------

# One schematic run at fs_125 with both methods, shared by the two tests below.
proc hold_fs125 {} {
    global hold_fs125_values
    if {[info exists hold_fs125_values]} { return $hold_fs125_values }
    set dir [file join [temporaryDirectory] hold_fs125]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir header.spice] w]
    puts -nonewline $f [ngspice::header_text [ngspice::corner fs_125]]
    close $f
    set nl [column_schematic]
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VRET=0.9 SIGNOFF_HEADER=$dir/header.spice \
        SIGNOFF_NETLIST=$nl [info nameofexecutable] [file join $::root bench snm.tcl] hold $nl \
        --seevinck 2>@1]
    file delete -force $dir
    set hold_fs125_values [ngspice::values $out]
    return $hold_fs125_values
}

# Seevinck's closed loop against the butterfly of the same reading, each lobe, within 10%
proc hold_methods {butterfly seevinck} {
    set values [hold_fs125]
    set bad {}
    foreach s [ngspice::figure $values $butterfly 2] v [ngspice::figure $values $seevinck 2] {
        if {$s < 60 || abs($v - $s) > 0.1 * $s} { lappend bad "$s against $v" }
    }
    return $bad
}

test hold-seevinck-held {with vgnd0 held, the butterfly and Seevinck's closed loop agree} -body {
    hold_methods held_mv seevinck_held_mv
} -result {}

test hold-seevinck-floating {with vgnd0 floating, the butterfly and the closed loop agree} -body {
    hold_methods floating_mv seevinck_floating_mv
} -result {}

test hold-figures {the bench prints four snm_mv, the least being a reading's lobe} -body {
    set values [hold_fs125]
    set all [ngspice::figure $values snm_mv 4]
    set lobes [concat [ngspice::figure $values floating_mv 2] [ngspice::figure $values held_mv 2]]
    expr {[lsort -real $all] eq [lsort -real $lobes]}
} -result 1

test snm-bench-unset {the bench stops when a signoff variable is not set} -body {
    exec env -u SIGNOFF_HEADER SIGNOFF_DIR=[temporaryDirectory] SIGNOFF_VDD=1.8 SIGNOFF_NETLIST=x \
        [info nameofexecutable] [file join $::root bench snm.tcl] read x.spice
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
