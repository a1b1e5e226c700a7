# ==================================================================================================
# trends.tcl -- footer trends of hold SNM and standby leakage
# ==================================================================================================

foreach name {ngspice netlist} {
    source [file join [file dirname [file normalize [info script]]] $name.tcl]
}

namespace eval trends {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable seed 1
    variable most_workers 4
    # progress lines on stderr
    variable verbose 1

    # footer of every trend: standard Vt, one finger width a form; nf and cells per footer vary
    variable flavour  nfet_01v8
    variable length   0.15

    # The nf trend runs at the most cells a footer, the cells-per-footer trends at the narrowest nf.
    # Below nf 10 the hold figure at tt_125 moves by about 1 mV a halving, because vgnd limits
    # itself through the cells' own stacks, so the sweep stops there.
    # With fingers of 0.5 um every nf of the short form lost a neighbour's data at fs_125 on the
    # schematic with drawn junctions, so full and short take 3.0 um (nf 10 at 4 cells a footer kept
    # 90.9 mV at fs_125). The narrow form keeps 0.5 um at tt_125, where the trend in cells per
    # footer rises on the floating reading (design review, R43).
    variable forms {
        full   {corners {tt_125 fs_125} finger_w 3.0 nf {60 40 20 10} per {4 8 16} workers 4}
        short  {corners {fs_125}        finger_w 3.0 nf {60 20 10}    per {4 8 16} workers 4}
        narrow {corners {tt_125}        finger_w 0.5 nf {60 20 10}    per {4 8 16} workers 4}
    }

    # The hold bench ramps sw in 450 steps of 2 mV, and ramps of 0.1 to 1 s in place of 10 ms moved
    # its floating figure by under 2 mV, so a hold SNM step must exceed 2 mV.
    variable snm_resolution  2.0
    # The footer-off copy of bench/column_leakage.sp, the same circuit in every deck, repeated to a
    # part in a million across the decks at 125 C. A leakage step must exceed 0.01% of the largest
    # figure of its trend, a hundred times that spread.
    variable leak_resolution 1e-4
}

# --- checker --------------------------------------------------------------------------------------

# steps of FIGURES, each falling by more than RESOLUTION; an error names the first step that does not
proc trends::falling {figures resolution} {
    if {![regexp $ngspice::number $resolution] || $resolution <= 0} {
        error "trends: resolution '$resolution' is not a positive number"
    }
    if {[llength $figures] < 2} {
        error "trends: a trend needs at least two figures, not [llength $figures]"
    }
    foreach x $figures {
        if {![regexp $ngspice::number $x]} { error "trends: figure '$x' is not a number" }
    }
    set steps {}
    for {set i 1} {$i < [llength $figures]} {incr i} {
        set a [lindex $figures [expr {$i - 1}]]
        set b [lindex $figures $i]
        set step [expr {double($a) - double($b)}]
        if {$step == 0} {
            error "trends: figures $i and [expr {$i + 1}] are equal ([format %.6g $a])"
        } elseif {$step < 0} {
            error "trends: figure [expr {$i + 1}] rises from [format %.6g $a] to [format %.6g $b]"
        } elseif {$step <= $resolution} {
            error "trends: figure [expr {$i + 1}] falls from [format %.6g $a] to [format %.6g $b],\
                by [format %.3g $step], not more than the resolution [format %.3g $resolution]"
        }
        lappend steps $step
    }
    return $steps
}

# --- columns --------------------------------------------------------------------------------------

# sizing file of the committed cell with the trend's footer of NF fingers of FINGER_W um, written
# into DIR
proc trends::sizing {dir nf finger_w} {
    variable root
    variable flavour
    variable length
    set text [ngspice::read_file [file join $root design sizing.tcl]]
    append text "\n# --- footer of the trend " [string repeat - 75] "\n" \
        "namespace eval sizing {\n" \
        "    variable footer_flavour $flavour\n" \
        "    variable footer_w       $finger_w\n" \
        "    variable footer_l       $length\n" \
        "    variable footer_nf      $nf\n" \
        "}\n"
    file mkdir $dir
    set path [file join $dir sizing.tcl]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# netlist of the column with footers of NF fingers of FINGER_W um and PER cells a footer, under BASE
proc trends::column {base nf per finger_w} {
    set dir [file join $base columns w${finger_w}_nf${nf}_per$per]
    return [netlist::column [sizing $dir $nf $finger_w] $dir $per]
}

# cells of a column netlist
proc trends::cells {netlist} {
    set n [regexp -all -line {^xr\d+ .* bcam_cell\s*$} [ngspice::read_file $netlist]]
    if {$n < 1} { error "trends: no bcam_cell instance in $netlist" }
    return $n
}

# --- jobs -----------------------------------------------------------------------------------------

# job of the hold SNM bench on NETLIST at CORNER, in a run folder under BASE
proc trends::hold_job {base netlist corner} {
    variable root
    variable seed
    set dir [ngspice::rundir [file join $base runs] hold_[dict get $corner name]]
    set f [open [file join $dir header.spice] w]
    puts -nonewline $f [ngspice::header_text $corner $seed]
    close $f
    set env [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_VRET [dict get $corner params vret]]
    return [dict create dir $dir env $env \
        command [list [info nameofexecutable] [file join $root bench snm.tcl] hold $netlist]]
}

# job of the column leakage bench on NETLIST at CORNER, in a run folder under BASE
proc trends::leak_job {base netlist corner} {
    variable root
    set dir [ngspice::rundir [file join $base runs] leak_[dict get $corner name]]
    file copy -force $netlist [file join $dir cells.spice]
    set bench [ngspice::read_file [file join $root bench column_leakage.sp]]
    return [dict create dir $dir deck [ngspice::deck $bench cells.spice $corner] \
        temp [dict get $corner temp]]
}

# hold SNM of a bench's output, the least of its four readings, and beside it the least held
# reading and vgnd0, mV: {figure held vgnd}
proc trends::hold_figure {output} {
    set values [ngspice::values $output]
    return [list [ngspice::least [ngspice::figure $values snm_mv 4]] \
        [ngspice::least [ngspice::figure $values held_mv 2]] [ngspice::figure $values vgnd_mv 1]]
}

# standby current of one cell of a column of CELLS with the footers in use, pA, and vgnd0, mV:
# {figure vgnd}
proc trends::leak_figure {output cells} {
    set values [ngspice::values $output]
    set total [lindex [ngspice::figure $values total_na 3] 0]
    return [list [expr {1000.0 * $total / $cells}] [ngspice::figure $values vgnd_mv 1]]
}

# --- run ------------------------------------------------------------------------------------------

# figures and verdicts of FORM, its runs under BASE on at most WORKERS at once
# Returns a dict: finger_w, the footer's finger width; runs, a list of
# {bench corner nf per dir readings seconds}, the figure first of the readings; and trends, a list of
# {name corner labels figures unit resolution steps problem}.
proc trends::run {form base {workers ""}} {
    variable forms
    variable most_workers
    variable snm_resolution
    variable leak_resolution
    variable state
    if {![dict exists $forms $form]} {
        error "trends: no form '$form' (one of [join [dict keys $forms] {, }])"
    }
    set plan [dict get $forms $form]
    if {$workers eq "" && [info exists ::env(DROVEL_JOBS)] && $::env(DROVEL_JOBS) ne ""} {
        set workers [expr {[string is integer -strict $::env(DROVEL_JOBS)]
            ? min($::env(DROVEL_JOBS), $most_workers) : $::env(DROVEL_JOBS)}]
    }
    if {$workers eq ""} { set workers [dict get $plan workers] }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $most_workers} {
        error "trends: '$workers' workers, not 1 to $most_workers"
    }
    set nfs [dict get $plan nf]
    set pers [dict get $plan per]
    set finger_w [dict get $plan finger_w]
    set narrow [lindex $nfs end]
    set most [lindex $pers end]

    # columns
    set netlists [dict create]
    foreach nf $nfs { dict set netlists $nf,$most [column $base $nf $most $finger_w] }
    foreach per $pers {
        if {![dict exists $netlists $narrow,$per]} {
            dict set netlists $narrow,$per [column $base $narrow $per $finger_w]
        }
    }

    # jobs
    set jobs {}
    set runs {}
    foreach name [dict get $plan corners] {
        set corner [ngspice::corner $name]
        dict for {key netlist} $netlists {
            lassign [split $key ,] nf per
            if {$nf == $narrow || $per == $most} {
                lappend jobs [hold_job $base $netlist $corner]
                lappend runs [list hold $name $nf $per [dict get [lindex $jobs end] dir]]
            }
            if {$nf == $narrow} {
                lappend jobs [leak_job $base $netlist $corner]
                lappend runs [list leak $name $nf $per [dict get [lindex $jobs end] dir]]
            }
        }
    }
    set state(runs) $runs
    array unset state seconds,*
    variable verbose
    if {$verbose} { puts stderr "trends: $form form, [llength $jobs] runs, $workers at once" }
    set outputs [ngspice::run_all $jobs $workers [expr {$verbose ? "trends::progress" : ""}] \
        trends::ended]

    # figures
    set figures [dict create]
    set done {}
    foreach r $runs output $outputs {
        lassign $r bench name nf per dir
        if {$bench eq "hold"} {
            set x [hold_figure $output]
        } else {
            set x [leak_figure $output [cells [dict get $netlists $nf,$per]]]
        }
        dict set figures $bench,$name,$nf,$per [lindex $x 0]
        lappend done [list {*}$r $x $state(seconds,$dir)]
    }

    # trends
    set verdicts {}
    foreach name [dict get $plan corners] {
        set snm_nf  [lmap nf $nfs { dict get $figures hold,$name,$nf,$most }]
        set snm_per [lmap per $pers { dict get $figures hold,$name,$narrow,$per }]
        set leak    [lmap per $pers { dict get $figures leak,$name,$narrow,$per }]
        set leak_res [expr {$leak_resolution * [ngspice::greatest $leak]}]
        foreach {trend labels list unit res} [list \
                snm_nf [lmap nf $nfs {format "nf %s" $nf}] $snm_nf mV $snm_resolution \
                snm_per [lmap per $pers {format "%s cells" $per}] $snm_per mV $snm_resolution \
                leak_per [lmap per $pers {format "%s cells" $per}] $leak pA $leak_res] {
            set problem {}
            set steps {}
            if {[catch {falling $list $res} out]} { set problem $out } else { set steps $out }
            lappend verdicts [list $trend $name $labels $list $unit $res $steps $problem]
        }
    }
    return [dict create finger_w $finger_w runs $done trends $verdicts]
}

proc trends::progress {done total} {
    puts stderr "trends: $done of $total runs done"
}

# wall seconds of each run as it ends, by run folder
proc trends::ended {index output seconds} {
    variable state
    set dir [lindex [lindex $state(runs) $index] 4]
    set state(seconds,$dir) $seconds
}

# --- report ---------------------------------------------------------------------------------------

# what each trend is
proc trends::title {trend} {
    return [dict get {
        snm_nf   "hold SNM as the footer narrows"
        snm_per  "hold SNM as cells per footer rise"
        leak_per "leakage per cell as cells share one footer"
    } $trend]
}

# text of a run's result: every run, then every trend and its verdict
proc trends::report {result} {
    variable flavour
    variable length
    set lines [list "footer $flavour, fingers of [dict get $result finger_w] um, L $length um"]
    foreach r [dict get $result runs] {
        lassign $r bench corner nf per dir x seconds
        if {$bench eq "hold"} {
            lassign $x figure held vgnd
            set text [format "hold SNM %6.2f mV (held %6.2f mV), vgnd0 %6.2f mV" $figure $held $vgnd]
        } else {
            lassign $x figure vgnd
            set text [format "%8.4f pA a cell, vgnd0 %6.2f mV" $figure $vgnd]
        }
        lappend lines [format "run %-4s %-6s nf %2s, %2s cells a footer: %s, %5.1f s, %s" \
            $bench $corner $nf $per $text $seconds $dir]
    }
    foreach t [dict get $result trends] {
        lassign $t trend corner labels list unit res steps problem
        set points [lmap label $labels x $list { format "%s %.6g" $label $x }]
        set verdict [expr {$problem eq "" ? "falls" : "FAILS: $problem"}]
        lappend lines "trend $trend $corner ([title $trend], $unit, resolution [format %.3g $res]):\
            [join $points {, }]: $verdict"
    }
    return [join $lines \n]
}

# names {trend corner} of the trends that failed
proc trends::failed {result} {
    set out {}
    foreach t [dict get $result trends] {
        if {[lindex $t end] ne ""} { lappend out [lrange $t 0 1] }
    }
    return $out
}

# --- main -----------------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv form option workers
    if {$form ni [dict keys $trends::forms] || [llength $argv] ni {1 3}
        || ([llength $argv] == 3 && $option ne "-j")} {
        puts stderr "usage: tclsh drovel/lib/trends.tcl full|short|narrow \[-j WORKERS\]"
        exit 2
    }
    set started [clock milliseconds]
    if {[catch {
        set base [ngspice::rundir [file join $trends::root build trends] $form]
        trends::run $form $base $workers
    } result]} {
        puts stderr "trends: $result"
        exit 2
    }
    puts [trends::report $result]
    set bad [trends::failed $result]
    puts [format "trends: %s form, %d of %d trends fall, %.0f s" $form \
        [expr {[llength [dict get $result trends]] - [llength $bad]}] \
        [llength [dict get $result trends]] [expr {([clock milliseconds] - $started) / 1000.0}]]
    exit [expr {[llength $bad] > 0}]
}
