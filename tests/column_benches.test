# ==================================================================================================
# column_benches.test -- column leakage and standby cycle benches, their failing cases
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice leakage fit leak} {
    source [file join $::root drovel lib $name.tcl]
}

set base      [file join $::root build tests column_benches]
file delete -force $base
set leakage   [file join $::root bench column_leakage.sp]
set cycle     [file join $::root bench standby_cycle.sp]
set no_set    [file join $::root tests cases column_no_nodeset.sp]
set collapsed [file join $::root tests cases standby_collapsed.sp]
set netlist   [file join $::root build netlist bcam_column.spice]
set cell      [file join $::root build netlist bcam_cell.spice]
set vret      0.9

# Sum tolerance, 1 % of the total.
set sum_tol 0.01

# Second-method tolerance, 5 %. drovel's leak deck builds its own column of bcam_cell over a footer
# from design/sizing.tcl and sums the devices' currents. At tt_27 its supply figure is 1.1 % under
# the bench's, because ngspice resolves the current of the bench's vdd source, shared by 16 cells,
# to about 4 fA of 0.32 pA; at fs_125 the two agree to 1e-6. 5 % still catches a factor of 2, a
# point measured at the wrong vdd or with the footer in the wrong state (vgnd 17 mV against 0).
set tol 0.05

# vgnd0 at the end of standby against the operating point, mV. The transient's 0.1 us steps move
# its level by about 0.05 mV at 125 C (fs_125: 17.17 against 17.16).
set settle_mv 1.0

proc agree {figure reference tol} {
    expr {abs($figure - $reference) <= $tol * abs($reference)}
}

# schematic netlists, up to date
proc schematic {} {
    exec make -C $::root -s netlists 2>@1
    foreach path [list $::netlist $::cell] {
        if {![file exists $path]} { error "make netlists wrote no $path" }
    }
    return $::netlist
}

# bench run, once a bench, netlist and corner
proc run {bench cells corner} {
    global run_cache
    if {![info exists run_cache($bench,$cells,$corner)]} {
        set run_cache($bench,$cells,$corner) \
            [ngspice::simulate $bench $cells [ngspice::corner $corner] $::base]
    }
    return $run_cache($bench,$cells,$corner)
}

# leakage figures as a dict: on, off and idle -> {supply bitline ml total}, and vgnd_mv
proc leakage_figures {values} {
    set r [dict create vgnd_mv [ngspice::figure $values vgnd_mv 1]]
    foreach name {supply_na bitline_na ml_na total_na} {
        foreach point {on off idle} x [ngspice::figure $values $name 3] {
            dict set r $point [lindex [split $name _] 0] $x
        }
    }
    return $r
}

# copy of FILE with FROM replaced by TO
proc mutant {file tag from to} {
    set text [ngspice::read_file $file]
    if {[string first $from $text] < 0} { error "mutant $tag: '$from' is not in $file" }
    set dir [ngspice::rundir $::base $tag]
    set path [file join $dir [file rootname [file tail $file]]_$tag[file extension $file]]
    set f [open $path w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    return $path
}

# lines of a deck that are neither blank nor comments
proc statements {path} {
    set r {}
    foreach line [split [ngspice::read_file $path] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match {\**} $line]} { lappend r $line }
    }
    return $r
}

# drovel leak figures of the sizing's column at CORNER
proc leak_figures {corner} {
    global leak_cache
    if {![info exists leak_cache($corner)]} {
        lassign [leak::sizing [file join $::root design sizing.tcl]] sizes footer
        set dir [ngspice::rundir $::base leak_$corner]
        file copy -force $::cell [file join $dir cells.spice]
        set c [ngspice::corner $corner]
        set text [ngspice::deck [leak::deck $sizes $footer $::vret 16] cells.spice $c]
        set values [ngspice::values [ngspice::run $dir $text {} [dict get $c temp]]]
        set m [leak::measured $values $::vret 16 $dir]
        dict set m supply  [ngspice::figure $values column_supply 1]
        dict set m bitline [ngspice::figure $values column_bitline 1]
        dict set m cell_supply [ngspice::figure $values cell_09_supply 1]
        set leak_cache($corner) $m
    }
    return $leak_cache($corner)
}

# --- column leakage -------------------------------------------------------------------------------

test column-sum-tt27 {at tt_27 supply_na and bitline_na add up to total_na within 1 % where ml is held at 0, and with ml_na in idle} -body {
    set f [leakage_figures [run $leakage [schematic] tt_27]]
    set r {}
    foreach point {on off idle} {
        dict with f $point {}
        puts "column-sum-tt27 $point: supply_na $supply bitline_na $bitline ml_na $ml total_na $total"
        lappend r [agree [expr {$supply + $bitline}] $total $sum_tol]
        lappend r [agree [expr {$supply + $bitline + $ml}] $total $sum_tol]
    }
    puts "column-sum-tt27 vgnd_mv [dict get $f vgnd_mv]"
    # In idle the ml source, standing in for the precharge, feeds m3's leakage.
    set r
} -result {1 1 1 1 0 1}

test column-second-method {supply_na and bitline_na agree with drovel leak's device sums within 5 %, footer in use and not} -body {
    set r {}
    foreach corner {tt_27 fs_125} {
        set f [leakage_figures [run $leakage [schematic] $corner]]
        set m [leak_figures $corner]
        set supply_on [expr {1e9 * [dict get $m supply]}]
        set bitline_on [expr {1e9 * [dict get $m bitline]}]
        set supply_off [expr {16e9 * [dict get $m cell_supply]}]
        set vgnd_mv [expr {1e3 * [dict get $m vgnd]}]
        puts "column-second-method $corner: supply_na [dict get $f on supply] against $supply_on,\
            bitline_na [dict get $f on bitline] against $bitline_on,\
            footer not in use supply_na [dict get $f off supply] against 16 cells $supply_off,\
            vgnd_mv [dict get $f vgnd_mv] against $vgnd_mv"
        lappend r [agree [dict get $f on supply] $supply_on $tol] \
            [agree [dict get $f on bitline] $bitline_on $tol] \
            [agree [dict get $f off supply] $supply_off $tol] \
            [agree [dict get $f vgnd_mv] $vgnd_mv $tol]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test column-agree-catches {the comparison refuses a factor of 2 either way, a 0 and a 6 % error} -body {
    list [agree 0.3239 0.3202 $tol] [agree 0.6478 0.3239 $tol] [agree 0.1619 0.3239 $tol] \
        [agree 0 0.3239 $tol] [agree 0.3433 0.3239 $tol]
} -result {1 0 0 0 0}

test column-no-nodeset-case {the case deck is the bench without its .nodeset lines} -body {
    set expected [lsearch -all -inline -not -glob [statements $leakage] .nodeset*]
    expr {[statements $no_set] eq $expected}
} -result 1

test column-no-nodeset {without .nodeset the cells sit at q = qb and the hold check voids the run} -body {
    ngspice::simulate $no_set [schematic] [ngspice::corner tt_27] $base
} -returnCodes error -match glob -result {*Error: hold check: xon.xr0 holds*}

test column-wrong-sign {a checkerboard with row 0 of the footer-on point inverted fails the hold check} -body {
    set deck [mutant $leakage sign "v(xon.xr0.q)={vret}  v(xon.xr0.qb)=0 " \
                  "v(xon.xr0.q)=0       v(xon.xr0.qb)={vret} "]
    ngspice::simulate $deck [schematic] [ngspice::corner tt_27] $base
} -returnCodes error -match glob -result {*Error: hold check: xon.xr0 holds -*}

test column-missing-point {a bench that prints two points of three fails} -body {
    set deck [mutant $leakage point "foreach point on off idle\n  let supply_na" \
                  "foreach point on off\n  let supply_na"]
    leakage_figures [ngspice::simulate $deck [schematic] [ngspice::corner tt_27] $base]
} -returnCodes error -match glob -result {*supply_na was printed 2 times, not 3*}

# --- standby cycle --------------------------------------------------------------------------------

test cycle-hot {at ff_125 and fs_125 no bit is lost and vgnd0 has settled to its operating point within 1 mV} -body {
    set r {}
    foreach corner {ff_125 fs_125} {
        set v [run $cycle [schematic] $corner]
        set lost [ngspice::figure $v lost_bits 1]
        set vgnd [ngspice::figure $v vgnd_standby_mv 1]
        set dc [dict get [leakage_figures [run $leakage [schematic] $corner]] vgnd_mv]
        puts "cycle-hot $corner: lost_bits $lost vgnd_standby_mv $vgnd, operating point $dc"
        lappend r $lost [expr {abs($vgnd - $dc) <= $settle_mv}]
    }
    set r
} -result {0.0 1 0.0 1}

test cycle-collapsed-case {the case deck is the bench with one .ic line changed} -body {
    set a [statements $cycle]
    set b [statements $collapsed]
    set changed {}
    foreach x $a y $b {
        if {$x ne $y} { lappend changed $y }
    }
    list [llength $a] [llength $b] $changed
} -result [list [llength [statements $cycle]] [llength [statements $cycle]] \
    [list {.ic v(xdut.xr4.q)={vdd}  v(xdut.xr4.qb)=0  v(xdut.xr5.q)=0.9 v(xdut.xr5.qb)=0.9}]]

test cycle-collapsed {a cell started at q = qb counts as lost} -body {
    set v [ngspice::simulate $collapsed [schematic] [ngspice::corner ff_125] $base]
    list [ngspice::figure $v lost_bits 1] [lindex [ngspice::figure $v dq_start_v 16] 5]
} -result {1.0 0.0}

test cycle-flipped {a cell written to the other state in idle counts as lost, at full swing} -body {
    # Row 2 (q = 1) gets bl on vss and wl on wake, so idle writes q = 0 into it.
    set cells [mutant [schematic] flip "xr2 bl blb wl\[2\] " "xr2 vss blb wake "]
    set v [ngspice::simulate $cycle $cells [ngspice::corner ff_125] $base]
    set start [lindex [ngspice::figure $v dq_start_v 16] 2]
    set end [lindex [ngspice::figure $v dq_end_v 16] 2]
    list [ngspice::figure $v lost_bits 1] [expr {$start > 1.6}] [expr {$end < -1.6}]
} -result {1.0 1 1}

test cycle-missing {a bench that does not print lost_bits fails} -body {
    set deck [mutant $cycle missing "print lost_bits\n" ""]
    ngspice::figure [ngspice::simulate $deck [schematic] [ngspice::corner ff_125] $base] lost_bits 1
} -returnCodes error -result {ngspice: no figure lost_bits was printed}

test cycle-garbled {a bench that prints lost_bits = failed fails} -body {
    set deck [mutant $cycle garbled "print lost_bits\n" "echo \"lost_bits = failed\"\n"]
    ngspice::simulate $deck [schematic] [ngspice::corner ff_125] $base
} -returnCodes error -match glob -result {*lost_bits*failed*}

cleanupTests
