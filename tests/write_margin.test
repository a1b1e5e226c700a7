# ==================================================================================================
# write_margin.test -- write margin bench, its failing cases and second method
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib ngspice.tcl]

set base    [file join $::root build tests write_margin]
file delete -force $base
set bench   [file join $::root bench write_margin.sp]
set dcdeck  [file join $::root tests cases wm_dc_sweep.sp]
set noflip  [file join $::root tests cases wm_noflip.spice]
set netlist [file join $::root build netlist bcam_cell.spice]
set min_mv  300

# Second-method tolerance, 2 % of the DC figure. The DC sweep steps 1 mV; the transient ramp runs at
# 0.2 mV/ns with 1 mV steps, and its lag and the solver's tolerance move it by about 1 mV (tt 27 C:
# transient 773.1, DC 773.6). 2 % (15 mV at 770 mV) is ten times that, and still catches a factor of
# 2, a wrong node (v(q) at the crossing is about vdd/2), a swapped edge or stored state (0 or no
# figure), or one write reported for the other once the two differ (ax1 at half width: 692 and 737).
set tol 0.02
proc agree {figure reference tol} {
    expr {abs($figure - $reference) <= $tol * abs($reference)}
}

# schematic netlist, up to date
proc schematic {} {
    exec make -C $::root -s netlists 2>@1
    if {![file exists $::netlist]} { error "make netlists wrote no $::netlist" }
    return $::netlist
}

# bench run, once a netlist and corner
proc wm_run {cells corner} {
    global wm_cache
    if {![info exists wm_cache($cells,$corner)]} {
        set wm_cache($cells,$corner) [ngspice::simulate $::bench $cells [ngspice::corner $corner] $::base]
    }
    return $wm_cache($cells,$corner)
}

# bench copy with FROM replaced by TO
proc mutant {tag from to} {
    set f [open $::bench]
    set text [read $f]
    close $f
    if {[string first $from $text] < 0} { error "mutant $tag: '$from' is not in the bench" }
    set dir [ngspice::rundir $::base $tag]
    set path [file join $dir write_margin_$tag.sp]
    set f [open $path w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    return $path
}

test wm-noflip {a cell whose access gates are tied to vss prints wm_mv = 0 for both writes, a failing figure} -body {
    set v [wm_run $noflip tt_27]
    set wm [ngspice::figure $v wm_mv 2]
    list $wm [expr {[ngspice::least $wm] < $min_mv}] \
        [expr {[ngspice::figure $v w1_dq_end_v 1] > 0}] [expr {[ngspice::figure $v w2_dq_end_v 1] > 0}]
} -result {{0.0 0.0} 1 1 1}

test wm-schematic-tt27 {the schematic at tt 27 C prints exactly two wm_mv, both over 300 mV, each after a flip} -body {
    set v [wm_run [schematic] tt_27]
    set wm [ngspice::figure $v wm_mv 2]
    set r [list [llength $wm] [expr {[ngspice::least $wm] > $min_mv}]]
    # The sense of each write: the stored side started high and ended low.
    foreach w {w1 w2} {
        lappend r [expr {[ngspice::figure $v ${w}_dq_start_v 1] > 0 && [ngspice::figure $v ${w}_dq_end_v 1] < 0}]
    }
    set r
} -result {2 1 1 1}

test wm-second-method {the transient wm_mv agrees with a DC sweep of each bitline within 2 % (tt 27 C)} -body {
    set cells [schematic]
    set tran [ngspice::figure [wm_run $cells tt_27] wm_mv 2]
    set dc [ngspice::simulate $dcdeck $cells [ngspice::corner tt_27] $base]
    set ref [ngspice::figure $dc wm_dc_mv 2]
    set r {}
    foreach w {w1 w2} t $tran d $ref {
        # The DC sweep's own sense: the stored side is high at bitline = vdd and low at 0.
        lappend r [expr {[ngspice::figure $dc ${w}_dq_top_v 1] > 0 && [ngspice::figure $dc ${w}_dq_bottom_v 1] < 0}]
        lappend r [agree $t $d $tol]
    }
    puts "wm-second-method tt_27: transient wm_mv $tran, DC wm_dc_mv $ref"
    set r
} -result {1 1 1 1}

test wm-agree-catches {the comparison refuses a factor of 2 either way and a 0 and a 5 % error} -body {
    list [agree 773.1 773.6 $tol] [agree 386.8 773.6 $tol] [agree 1547.2 773.6 $tol] [agree 0 773.6 $tol] \
        [agree 812.3 773.6 $tol]
} -result {1 0 0 0 0}

test wm-swapped-edge {a bench that measures the stored side rising instead of falling fails, never prints a figure} -body {
    set deck [mutant edge "fall=1" "rise=1"]
    ngspice::simulate $deck [schematic] [ngspice::corner tt_27] $base
} -returnCodes error -match glob -result {*measure w1_bl_flip_v failed*}

test wm-swapped-state {a bench that stores the other state prints 0, which the second method refuses} -body {
    set deck [mutant state ".ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd}" \
                  ".ic v(xw1.q)=0 v(xw1.qb)={vdd} v(xw2.q)={vdd} v(xw2.qb)=0"]
    set cells [schematic]
    set wm [ngspice::figure [ngspice::simulate $deck $cells [ngspice::corner tt_27] $base] wm_mv 2]
    set ref [ngspice::figure [ngspice::simulate $dcdeck $cells [ngspice::corner tt_27] $base] wm_dc_mv 2]
    list $wm [agree [lindex $wm 0] [lindex $ref 0] $tol] [agree [lindex $wm 1] [lindex $ref 1] $tol]
} -result {{0.0 0.0} 0 0}

test wm-unlabelled {a netlist whose storage node is not named q (a layout that lost its label) fails} -body {
    set f [open [schematic]]
    set text [read $f]
    close $f
    regsub -all {(\s)q(?=\s)} $text {\1q_lost} text
    set path [file join [ngspice::rundir $base unlabelled] bcam_cell.spice]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    ngspice::simulate $bench $path [ngspice::corner tt_27] $base
} -returnCodes error -match glob -result {*IC on non-existent node*}

cleanupTests
