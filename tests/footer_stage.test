# ==================================================================================================
# footer_stage.test -- drovel size's footer stage: walk, confirmation, pick
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage fit leak record netlist sweep characterise} {
    source [file join $::root drovel lib $name.tcl]
}
leakage::load_fit

set drovel [file join $::root drovel bin drovel]
set spec   [spec::read [file join $::root spec bcam16.dict]]
lassign [leak::sizing [file join $::root design sizing.tcl]] sizes - point
set cell   [dict create data [dict create point $point sizes $sizes footer {} netlist cell.spice \
    text "X1 a b c bcam_cell"]]

# --- stand-ins ------------------------------------------------------------------------------------

# Candidates get no netlist: the stand-in measure needs only their names.
rename sweep::footer_data real_footer_data
proc sweep::footer_data {spec data footer base} {
    set t [sweep::footer_tag $footer]
    return [dict merge $data [dict create name $t footer $footer column none column_text $t]]
}

# figures by request from the tables below: hold_table {tag corner} and mc_table {tag corner seed}
# give a figure in mV or "lost"; leak_table tag gives the column current in A, else the hand's
proc fake_measure {stage spec prepared requests base workers} {
    global hold_table mc_table leak_table calls
    set out [dict create]
    foreach request $requests {
        lassign $request t bench corner seed
        lappend calls $request
        switch -- $bench {
            hold_snm    { set key [list $t $corner] ; set table $hold_table ; set v 200.0 }
            hold_snm_mc { set key [list $t $corner $seed] ; set table $mc_table ; set v 150.0 }
            leak {
                set v [dict get [sweep::footer_hand_of $t] column]
                if {[dict exists $leak_table $t]} { set v [dict get $leak_table $t] }
                dict set out $request [dict create column $v]
                continue
            }
        }
        if {[dict exists $table $key]} { set v [dict get $table $key] }
        if {$v eq "lost"} {
            dict set out $request [dict create lost "float_a.txt: cell xr3 lost its data"]
        } else {
            dict set out $request [dict create values [list $v $v 300.0 300.0] figure $v \
                floating $v held 300.0 vgnd_mv 10.0]
        }
    }
    return $out
}

# hand column current of candidate T at tt_125
proc sweep::footer_hand_of {t} {
    global spec sizes
    regexp {^(.*)_w([\d.]+)_nf(\d+)$} $t -> flavour w nf
    return [leak::hand $sizes [list $flavour $w 0.15 $nf] [spec::corner $spec tt_125] 0.9 16]
}

# the candidates in order of hand current
proc ranked {} {
    global spec sizes
    set r {}
    foreach f [sweep::footers $spec] {
        lappend r [list [sweep::footer_tag $f] \
            [dict get [leak::hand $sizes $f [spec::corner $spec tt_125] 0.9 16] column]]
    }
    return [lmap x [lsort -real -index 1 $r] { lindex $x 0 }]
}
set order [ranked]

# a measured current 10% under the hand's of T, less than any other candidate's
proc lowest {t} {
    return [expr {0.9 * [dict get [sweep::footer_hand_of $t] column]}]
}

proc run_stage {} {
    global spec cell calls
    set calls {}
    set sweep::state(record) [dict create]
    return [sweep::footer_stage $spec $cell /nonexistent 1 fake_measure]
}

proc reset {} {
    global hold_table mc_table leak_table
    set hold_table [dict create]
    set mc_table [dict create]
    set leak_table [dict create]
}

# --- candidates -----------------------------------------------------------------------------------

test footer-candidates {every footer of the dict's grids, L from the base, in the dict's order} \
    -body {
    set f [sweep::footers $spec]
    list [llength $f] [lindex $f 0] [lindex $f end] [sweep::footer_tag [lindex $f 0]] \
        [sweep::footer_area {nfet_01v8 2.0 0.15 30}]
} -result {144 {nfet_01v8 0.5 0.15 10} {nfet_01v8_lvt 6.0 0.15 60} nfet_01v8_w0.5_nf10 9.0}

# --- the pick -------------------------------------------------------------------------------------

test footer-pick-least {the least measured current among the passing candidates is picked, with
        the currents in either order} -setup reset -body {
    lassign $order a b c
    set hc [dict get [sweep::footer_hand_of $c] column]
    dict set leak_table $b [expr {$hc * 0.95}]
    dict set leak_table $c [expr {$hc * 0.90}]
    set one [dict get [run_stage] pick]
    dict set leak_table $b [expr {$hc * 0.90}]
    dict set leak_table $c [expr {$hc * 0.95}]
    set two [dict get [run_stage] pick]
    list [expr {$one eq $c}] [expr {$two eq $b}]
} -result {1 1}

test footer-tie-area {currents within 1% go to the smaller gate area} -setup reset -body {
    set r [run_stage]
    set first [lindex [dict get $r order] 0]
    set least [tcl::mathfunc::min {*}[lmap o [dict get $r order] { lindex $o 1 }]]
    set ties [lmap o [dict get $r order] {
        expr {[lindex $o 1] <= 1.01 * $least ? [lindex $o 2] : [continue]}
    }]
    expr {[lindex $first 2] == [tcl::mathfunc::min {*}$ties]}
} -result 1

test footer-hold-one-corner {a candidate failing hold at one hot corner is dropped with the
        corner named, just past the limit; one at the guard band is kept} -setup reset -body {
    lassign $order a b
    dict set hold_table [list $a ff_125] 65.99
    dict set hold_table [list $b fs_125] 66.0
    dict set leak_table $b [lowest $b]
    set r [run_stage]
    list [dict get $r dropped $a] [expr {[dict get $r pick] eq $b}] \
        [expr {[list $a leak tt_125] in $calls}]
} -result {{walk: hold_snm 66.0 mV at ff_125 not 10% inside} 1 0}

test footer-lost {a hold run in which another cell lost its data drops the candidate} \
    -setup reset -body {
    set a [lindex $order 0]
    dict set hold_table [list $a tt_125] lost
    set r [run_stage]
    list [string match "walk: hold_snm lost data (float_a.txt: cell xr3 lost its data) at tt_125*" \
        [dict get $r dropped $a]] [expr {[dict get $r pick] ne $a}]
} -result {1 1}

test footer-confirm-corner {a candidate failing hold at a corner other than the hot ones is dropped
        by the confirmation, and the next is confirmed} -setup reset -body {
    set a [lindex $order 0]
    dict set leak_table $a [lowest $a]
    dict set hold_table [list $a ss_m40] 50.0
    set r [run_stage]
    list [dict get $r dropped $a] [expr {[dict get $r pick] ne $a}] \
        [dict exists $r confirmed $a mc]
} -result {{confirm: hold_snm 50.0 mV at ss_m40 not 10% inside} 1 0}

test footer-confirm-mc {one Monte Carlo sample just past the limit drops the candidate, named by
        corner and seed; the pick's least sample is reported with its seed} -setup reset -body {
    set a [lindex $order 0]
    dict set leak_table $a [lowest $a]
    dict set mc_table [list $a ff_125 17] 65.9
    dict set mc_table [list $a fs_125 3] 70.0
    set r [run_stage]
    set p [dict get $r pick]
    dict set mc_table [list $p tt_27 9] 80.0
    dict set mc_table [list $p fs_125 4] 90.0
    set r2 [run_stage]
    set why [dict get $r dropped $a]
    list [string match "confirm: hold_snm_mc 65.9 mV at ff_125 seed 17 *" $why] \
        [expr {$p ne $a}] [dict get $r2 figures hold_snm_mc corner] \
        [dict get $r2 figures hold_snm_mc seed] [dict get $r2 figures hold_snm_mc value]
} -result {1 1 tt_27 9 80.0}

test footer-confirm-hard {a sample that sank one candidate runs first for the next, which it drops
        at one Monte Carlo run; the one after passes it and runs the whole Monte Carlo} \
        -setup reset -body {
    lassign $order a b c
    dict set leak_table $a [lowest $a]
    dict set leak_table $b [expr {1.02 * [lowest $a]}]
    dict set leak_table $c [expr {1.04 * [lowest $a]}]
    dict set mc_table [list $a fs_125 15] 40.0
    dict set mc_table [list $b fs_125 15] 50.0
    set r [run_stage]
    set mc {}
    foreach t [list $b $c] {
        lappend mc [llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $calls $t] \
            hold_snm_mc]]
    }
    list [dict get $r pick] [string match "confirm: hold_snm_mc 50.0 mV at fs_125 seed 15 *" \
        [dict get $r dropped $b]] $mc
} -result [list [lindex $order 2] 1 {1 91}]

test footer-worst {the pick's hold_snm figure is its least corner, with the values in either
        order} -setup reset -body {
    set a [lindex $order 0]
    dict set leak_table $a [lowest $a]
    dict set hold_table [list $a ss_27] 90.0
    dict set hold_table [list $a sf_m40] 91.0
    set one [dict get [run_stage] figures hold_snm]
    dict set hold_table [list $a ss_27] 91.0
    dict set hold_table [list $a sf_m40] 90.0
    set two [dict get [run_stage] figures hold_snm]
    list [dict get $one corner] [dict get $one value] [dict get $two corner] [dict get $two value]
} -result {ss_27 90.0 sf_m40 90.0}

test footer-none {a stage in which no candidate keeps hold stops with an error naming the best} \
    -setup reset -body {
    foreach t $order { dict set hold_table [list $t fs_125] 50.0 }
    dict set hold_table [list [lindex $order 5] fs_125] 60.0
    run_stage
} -returnCodes error -match glob \
    -result "*none of the 72 footers walked keeps hold SNM*the best,\
        [lindex $order 5], kept 60.0 mV"

test footer-none-confirmed {a stage whose confirmed candidates all fail stops with an error naming
        the best figure and its corner, with the figures in either order} -setup {
    reset
    set sweep::footer_walk 24
    set sweep::footer_batch 4
} -body {
    foreach t [lrange $order 0 23] { dict set hold_table [list $t ss_m40] 64.0 }
    dict set hold_table [list nfet_01v8_lvt_w1.0_nf10 ss_m40] 65.0
    catch {run_stage} one
    dict set hold_table [list nfet_01v8_lvt_w1.0_nf10 ss_m40] 64.0
    dict set hold_table [list nfet_01v8_w0.5_nf20 ss_m40] 65.0
    catch {run_stage} two
    list [string match "*none of the footers confirmed*the best, nfet_01v8_lvt_w1.0_nf10, kept\
        65.0 mV at ss_m40" $one] [string match "*the best, nfet_01v8_w0.5_nf20, kept 65.0 mV at\
        ss_m40" $two]
} -cleanup {
    set sweep::footer_walk 72
    set sweep::footer_batch 6
} -result {1 1}

test footer-bound {the walk stops at its bound, in batches, never past it; the pick's 15 corners
        follow} -setup {
    reset
    set sweep::footer_walk 24
    set sweep::footer_batch 4
} -body {
    set r [run_stage]
    set extra [llength [lsearch -all -inline -not -exact [dict values [dict get $r extra]] ""]]
    list [llength [dict get $r walked]] [dict get $r stop] \
        [expr {[llength [lsearch -all -inline -index 1 $calls hold_snm]] - $extra}] \
        [expr {[dict get $r walked] eq [lrange $order 0 23]}]
} -cleanup {
    set sweep::footer_walk 72
    set sweep::footer_batch 6
} -result {24 {it reached that bound} 87 1}

test footer-vgnd-corner {the walk runs each candidate also at its corner of highest hand vgnd, and
        a loss of data there drops it} -setup reset -body {
    set a [lindex $order 0]
    set c [sweep::vgnd_corner $spec $sizes {nfet_01v8 0.5 0.15 10}]
    dict set hold_table [list $a $c] lost
    set r [run_stage]
    list $a $c [dict get $r extra $a] [string match "walk: hold_snm lost data * at fs_m40 *" \
        [dict get $r dropped $a]] [sweep::vgnd_corner $spec $sizes {nfet_01v8_lvt 6.0 0.15 60}]
} -result {nfet_01v8_w0.5_nf10 fs_m40 fs_m40 1 fs_125}

# --- hold figures ---------------------------------------------------------------------------------

set good "snm_mv = 100.5\nsnm_mv = 99.0\nsnm_mv = 300.0\nsnm_mv = 301.0\nfloating_mv = 100.5\n\
floating_mv = 99.0\nheld_mv = 300.0\nheld_mv = 301.0\nvgnd_mv = 43.1\nhold_exit = 0\n"

test footer-figures {a hold run's figure is the least of its four snm_mv} -body {
    set f [sweep::hold_figures $good /run]
    list [dict get $f figure] [dict get $f floating] [dict get $f held] [dict get $f vgnd_mv]
} -result {99.0 99.0 300.0 43.1}

test footer-figures-garbled {a garbled or missing figure, or a missing exit status, fails} -body {
    set garbled [string map {"snm_mv = 99.0" "snm_mv = 9.9.0"} $good]
    set missing [string map {"snm_mv = 99.0\n" ""} $good]
    set silent [string map {"hold_exit = 0\n" ""} $good]
    list [catch {sweep::hold_figures $garbled /run} a] [string match "*garbled figure*" $a] \
        [catch {sweep::hold_figures $missing /run} b] [string match "*printed 3 times*" $b] \
        [catch {sweep::hold_figures $silent /run} c] [string match "*no exit status*" $c]
} -result {1 1 1 1 1 1}

test footer-figures-exit {a bench that exits 1 because another cell lost its data gives a failing
        point; any other failure is an error} -body {
    set lost "snm bench: float_a.txt: cell xr3 lost its data (0.512 of its swing at t = 0.001 s)\
        , so the figure would be that of a collapsed column\nhold_exit = 1\n"
    set crash "snm bench: \$SIGNOFF_HEADER is not set\nhold_exit = 1\n"
    set killed "hold_exit = 137\n"
    set why [dict get [sweep::hold_figures $lost /r] lost]
    list [string match "float_a.txt: cell xr3 lost*" $why] \
        [catch {sweep::hold_figures $crash /r} a] [string match "*SIGNOFF_HEADER is not set*" $a] \
        [catch {sweep::hold_figures $killed /r}]
} -result {1 1 1 1}

test footer-least {the least hold figure: a lost run is less than any, ties keep the first, and
        unequal values in either order} -body {
    list [lindex [sweep::hold_least {a {figure 80.0} b {figure 70.0}}] 0] \
        [lindex [sweep::hold_least {b {figure 70.0} a {figure 80.0}}] 0] \
        [lindex [sweep::hold_least {a {figure 70.0} b {figure 70.0}}] 0] \
        [lindex [sweep::hold_least {a {figure 70.0} b {lost x} c {figure 10.0}}] 0]
} -result {b b a b}

# --- the column's leakage split -------------------------------------------------------------------

# bench/column_leakage.sp prints each figure for footer in use, not in use and idle, in that order
set split_out "supply_na = 0.5\nbitline_na = 0.1\nml_na = 0.0\ntotal_na = 0.6\nsupply_na = 2.0\n\
bitline_na = 0.2\nml_na = 0.0\ntotal_na = 2.2\nsupply_na = 9.0\nbitline_na = 0.3\nml_na = 0.4\n\
total_na = 9.7\nvgnd_mv = 275.5\n"

test footer-split-figures {the column leakage run's figures go to the points in the order printed} \
        -body {
    set f [sweep::column_figures $split_out /run]
    list [dict get $f on supply] [dict get $f off supply] [dict get $f idle supply] \
        [dict get $f on bitline] [dict get $f idle ml] [dict get $f off total] [dict get $f vgnd_mv]
} -result {0.5 2.0 9.0 0.1 0.4 2.2 275.5}

test footer-split-garbled {a garbled, missing or repeated figure of the column leakage run fails}\
        -body {
    set garbled [string map {"total_na = 2.2" "total_na = 2..2"} $split_out]
    set missing [string map {"bitline_na = 0.2\n" ""} $split_out]
    set extra "$split_out\nvgnd_mv = 275.5\n"
    list [catch {sweep::column_figures $garbled /run} a] [string match "*column_leak in /run*garbled*" $a] \
        [catch {sweep::column_figures $missing /run} b] [string match "*bitline_na was printed 2 times*" $b] \
        [catch {sweep::column_figures $extra /run} c] [string match "*vgnd_mv was printed 2 times*" $c] \
        [catch {sweep::column_figures "" /run} d] [string match "*no figure supply_na*" $d]
} -result {1 1 1 1 1 1 1 1}

# --- fault ----------------------------------------------------------------------------------------

test footer-fault {footer_tenth takes footer_nf to a tenth; a count of fingers that ten does not
        divide is refused} -body {
    set text "namespace eval sizing \{\n    variable footer_nf      30\n\}\n"
    set patch [record::fault_patch footer_tenth $text]
    set bad [string map {"30" "25"} $text]
    list [string match "Deliberate test bug:*footer_nf 30 -> 3*" $patch] \
        [regexp -line {^\+    variable footer_nf      3$} $patch] \
        [catch {record::fault_patch footer_tenth $bad} msg] [string match "*footer_nf 25*" $msg]
} -result {1 1 1 1}

# --- count ----------------------------------------------------------------------------------------

test footer-count {--count bounds the footer stage: 72 candidates walked at five runs each and the
        same 72 confirmed at 12 corners and 90 samples each; --cell-only runs none} -body {
    set empty [file join $::root build tests footer_count_empty]
    file delete -force $empty
    set d [file join $::root spec bcam16.dict]
    set code [catch {exec [info nameofexecutable] $drovel size $d --count \
        --build $empty 2>@1} full]
    set code2 [catch {exec [info nameofexecutable] $drovel size $d --count \
        --cell-only --build $empty 2>@1} cell]
    set bounded {^  footer +\d+ +[\d.]+ +- +- +\d+ +[\d.]+ +7704 +[\d.]+ +characterisation$}
    list $code $code2 [regexp -line $bounded $full] \
        [regexp -line {^  footer +0 +0\.0 +- +- +0 +0\.0 +0 +0\.0 +characterisation$} $cell] \
        [file exists [file join $empty record.dict]]
} -cleanup {
    file delete -force $empty
} -result {0 0 1 1 0}

rename sweep::footer_data {}
rename real_footer_data sweep::footer_data

cleanupTests
