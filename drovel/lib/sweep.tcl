# ==================================================================================================
# sweep.tcl -- the cell stage's sweep and pick
# ==================================================================================================
# Every point of the dict's S_inv, S_acc and pull-up ranges is netlisted by xschem and screened by
# the hand equations. The benches then run at all corners on the point of least hand leakage, which
# names each row's worst corner; every point runs at those corners; the hand leakage of the best
# points is confirmed by ngspice; and the least leaky point that keeps every row 10% inside its
# limit at all corners is picked. Each run is kept in the record under its digest and never
# repeated.

namespace eval sweep {
    variable guard    0.10
    # Every point whose hand leakage is within twice the stated error of the least is confirmed
    # by ngspice, so that the least measured leakage is among them; at most this many.
    variable confirm  12
    # leakage within this fraction is a tie, decided by the smaller gate area
    variable tie      0.01
    # the footer that the cell stage works with, until the footer stage picks one: flavour, one
    # finger's width (um), fingers
    variable footer   {nfet_01v8_lvt 2.0 30}
    variable seed     1
    variable leak_corner tt_27
    # core-seconds of one run, for --count until the record holds measured ones
    variable seconds  {read_snm 9.0 write_margin 7.0 leak 12.0}
    # bench name -> row, figure printed, values printed a run
    variable benches  {
        read_snm     {row read_snm     figure snm_mv count 2}
        write_margin {row write_margin figure wm_mv  count 2}
    }
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable state
}

# --- points ---------------------------------------------------------------------------------------

# points of the cell stage in the dict's order: S_inv, then S_acc, then the pull-up flavour
proc sweep::points {spec} {
    set out {}
    foreach si [spec::grid [dict get $spec ranges S_inv]] {
        foreach sa [spec::grid [dict get $spec ranges S_acc]] {
            foreach pu [dict get $spec flavours pull_up] {
                lappend out [dict create S_inv $si S_acc $sa pull_up $pu]
            }
        }
    }
    return $out
}

proc sweep::tag {point} {
    return "si[dict get $point S_inv]_sa[dict get $point S_acc]_[dict get $point pull_up]"
}

# the footer of the cell stage as {flavour w l nf}
proc sweep::footer {spec} {
    variable footer
    lassign $footer flavour w nf
    return [list $flavour $w [dict get $spec base footer l] $nf]
}

# gate area of a point's devices, um2, the tie-break between points of equal leakage
proc sweep::gate_area {sizes} {
    set a 0.0
    dict for {d s} $sizes {
        lassign $s flavour w l nf
        set a [expr {$a + $w * $nf * $l}]
    }
    return $a
}

# sizing file and xschem netlist of every point under BASE; dict tag -> point data
proc sweep::prepare {spec points base} {
    set out [dict create]
    foreach point $points {
        set t [tag $point]
        set sizes [record::sizes $spec $point]
        set netlist [record::netlist $spec $point $sizes [footer $spec] \
            [file join $base points $t] [list "A point of drovel size's cell stage."]]
        dict set out $t [dict create point $point sizes $sizes footer [footer $spec] \
            netlist $netlist text [ngspice::read_file $netlist]]
    }
    return $out
}

# --- hand screen ----------------------------------------------------------------------------------

# hand leakage of one cell, A: standby (a column of N over the footer at vret, divided by N) and
# idle (one cell at vdd with vgnd at vss), at the leakage corner
proc sweep::hand {spec sizes} {
    variable leak_corner
    set n [dict get $spec cells_per_footer]
    set h [leak::hand $sizes [footer $spec] [spec::corner $spec $leak_corner] \
        [dict get $spec vret] $n]
    return [dict create standby [expr {[dict get $h column] / $n}] \
        idle [dict get $h cell_[dict get $spec vdd]] vgnd [dict get $h vgnd]]
}

# --- runs -----------------------------------------------------------------------------------------

# header of a command bench's run, as signoff writes one
proc sweep::header {corner} {
    variable seed
    lassign [ngspice::header $corner $seed] kit params
    return [join [list "* [dict get $corner name]" {*}$kit {*}$params] \n]\n
}

# text of BENCH that a run's digest covers: the command bench's script, the deck, the leak body
proc sweep::bench_text {spec bench data} {
    variable root
    switch -- $bench {
        read_snm     { return [ngspice::read_file [file join $root bench snm.tcl]] }
        write_margin { return [ngspice::read_file [file join $root bench write_margin.sp]] }
        leak {
            return [leak::deck [dict get $data sizes] [dict get $data footer] \
                [dict get $spec vret] [dict get $spec cells_per_footer]]
        }
    }
    error "sweep: no bench $bench"
}

# digest of a run of BENCH at CORNER on DATA's netlist
proc sweep::digest {spec bench data corner_name} {
    variable seed
    return [record::run_digest $bench [bench_text $spec $bench $data] [dict get $data text] \
        $corner_name $seed]
}

# a run of BENCH at CORNER on DATA's netlist: {digest job}, the job for ngspice::run_all
proc sweep::job {spec bench data corner_name base} {
    variable root
    variable seed
    set corner [spec::corner $spec $corner_name]
    set netlist [dict get $data netlist]
    set tag [tag [dict get $data point]]
    switch -- $bench {
        read_snm {
            set script [file join $root bench snm.tcl]
            set dir [ngspice::rundir [file join $base runs] ${bench}_${tag}_$corner_name]
            set f [open [file join $dir header.spice] w]
            puts -nonewline $f [header $corner]
            close $f
            set env [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $netlist \
                SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_VDD [dict get $corner vdd] \
                SIGNOFF_CORNER $corner_name SIGNOFF_PROCESS [dict get $corner process] \
                SIGNOFF_TEMP [dict get $corner temp] SIGNOFF_SEED "" \
                SIGNOFF_VRET [dict get $corner params vret]]
            set job [dict create dir $dir env $env \
                command [list [info nameofexecutable] $script read $netlist]]
        }
        write_margin {
            set text [bench_text $spec $bench $data]
            set dir [ngspice::rundir [file join $base runs] ${bench}_${tag}_$corner_name]
            set job [dict create dir $dir deck [ngspice::deck $text $netlist $corner] \
                temp [dict get $corner temp]]
        }
        leak {
            set body [bench_text $spec $bench $data]
            set dir [ngspice::rundir [file join $base runs] ${bench}_${tag}_$corner_name]
            set job [dict create dir $dir deck [ngspice::deck $body $netlist $corner] \
                temp [dict get $corner temp]]
        }
        default { error "sweep: no bench $bench" }
    }
    return [list [digest $spec $bench $data $corner_name] $job]
}

# figures of one finished run: a dict of the values it reports
proc sweep::figures {spec bench output dir} {
    variable benches
    if {$bench eq "leak"} {
        set n [dict get $spec cells_per_footer]
        set m [leak::measured [ngspice::values $output] [dict get $spec vret] $n $dir]
        return [dict create standby [expr {[dict get $m column] / $n}] \
            idle [dict get $m cell_[dict get $spec vdd]] vgnd [dict get $m vgnd]]
    }
    set b [dict get $benches $bench]
    if {[catch {ngspice::figure [ngspice::values $output] [dict get $b figure] \
                    [dict get $b count]} list]} {
        error "sweep: $bench in $dir: $list"
    }
    return [dict create values $list figure [ngspice::least $list]]
}

# figures of every request {tag bench corner}, from the record or from new runs; dict request ->
# figures. Each new run is appended to the record as soon as it ends.
proc sweep::measure {stage spec prepared requests base workers} {
    variable state
    set state(stage) $stage
    set out [dict create]
    set state(jobs) {}
    set state(pending) {}
    foreach request $requests {
        if {[dict exists $out $request]} { continue }
        lassign $request t bench corner
        lassign [job $spec $bench [dict get $prepared $t] $corner $base] digest j
        if {[dict exists $state(record) $digest]} {
            dict set out $request [dict get $state(record) $digest figures]
            tally $stage reused [dict get $state(record) $digest]
            incr state(reused)
            file delete -force [dict get $j dir]
            continue
        }
        dict set out $request {}
        lappend state(jobs) $j
        lappend state(pending) [list $request $digest [dict get $prepared $t point] \
            [dict get $prepared $t sizes]]
    }
    if {![llength $state(jobs)]} { return $out }
    set state(spec) $spec
    ngspice::run_all $state(jobs) $workers "" sweep::recorded
    foreach p $state(pending) {
        lassign $p request digest
        dict set out $request [dict get $state(record) $digest figures]
    }
    return $out
}

# one finished run's figures into the record
proc sweep::recorded {index output seconds} {
    variable state
    variable seed
    lassign [lindex $state(pending) $index] request digest point sizes
    lassign $request t bench corner
    set dir [dict get [lindex $state(jobs) $index] dir]
    set figures [figures $state(spec) $bench $output $dir]
    set entry [dict create kind run bench $bench corner $corner seed $seed point $point \
        sizes $sizes figures $figures dir $dir \
        seconds [format %.1f $seconds]]
    record::append_entry $state(path) $digest $entry
    dict set state(record) $digest $entry
    tally $state(stage) made $entry
    incr state(made)
}

# one run of STAGE counted, made now or taken from the record, with its recorded seconds
proc sweep::tally {stage how entry} {
    variable state
    set seconds [expr {[dict exists $entry seconds] ? [dict get $entry seconds] : 0.0}]
    foreach key [list $how seconds] value [list 1 $seconds] {
        set old 0
        if {[dict exists $state(tally) $stage $key]} {
            set old [dict get $state(tally) $stage $key]
        }
        dict set state(tally) $stage $key [expr {$old + $value}]
    }
}

# --- rows -----------------------------------------------------------------------------------------

# whether VALUE keeps ROW's limit with the guard band (min rows 10% over, max rows 10% under)
proc sweep::inside {spec row value} {
    variable guard
    set limit [dict get $spec rows $row limit]
    switch -- [dict get $spec rows $row sense] {
        min { return [expr {$value >= $limit + $guard * abs($limit)}] }
        max { return [expr {$value <= $limit - $guard * abs($limit)}] }
    }
    error "sweep: row $row has no limit"
}

# --- stages ---------------------------------------------------------------------------------------

# core-seconds of one run of BENCH: the mean that the record holds, else the standing estimate
proc sweep::run_seconds {bench} {
    variable state
    variable seconds
    set sum 0.0
    set n 0
    dict for {digest entry} $state(record) {
        if {[dict get $entry bench] eq $bench && [dict exists $entry seconds]} {
            set sum [expr {$sum + [dict get $entry seconds]}]
            incr n
        }
    }
    return [expr {$n ? $sum / $n : [dict get $seconds $bench]}]
}

# new runs of REQUESTS {tag bench corner}, those not in the record, and their core-minutes
proc sweep::new_runs {spec prepared requests} {
    variable state
    set n 0
    set minutes 0.0
    foreach r [lsort -unique $requests] {
        lassign $r t bench corner
        if {![dict exists $state(record) [digest $spec $bench [dict get $prepared $t] $corner]]} {
            incr n
            set minutes [expr {$minutes + [run_seconds $bench] / 60.0}]
        }
    }
    return [list $n $minutes]
}

# new runs and core-minutes of each stage: a list of {stage runs minutes}, before anything runs
# A stage whose inputs come from runs not yet made is counted at its most.
proc sweep::count {spec prepared kept} {
    variable benches
    variable confirm
    variable leak_corner
    set corners [dict keys [dict get $spec corners]]
    set rows [list [list screen "0 (hand equations at [llength $kept] points)" 0.0]]
    set reference [lindex $kept 0]
    set requests {}
    foreach bench [dict keys $benches] {
        foreach c $corners { lappend requests [list $reference $bench $c] }
    }
    lassign [new_runs $spec $prepared $requests] n minutes
    lappend rows [list corners $n $minutes]
    set known [expr {$n == 0}]
    set worst [dict create]
    if {$known} {
        foreach bench [dict keys $benches] {
            set values [dict create]
            foreach c $corners {
                set d [digest $spec $bench [dict get $prepared $reference] $c]
                dict set values $c [dict get $sweep::state(record) $d figures figure]
            }
            dict set worst $bench [lindex [spec::worst $spec [dict get $benches $bench row] \
                $values] 0]
        }
    }
    set requests {}
    foreach t $kept {
        foreach bench [dict keys $benches] {
            set c [expr {$known ? [dict get $worst $bench] : [lindex $corners 0]}]
            if {$known || $t ne $reference} { lappend requests [list $t $bench $c] }
        }
    }
    if {$known} {
        lassign [new_runs $spec $prepared $requests] n minutes
    } else {
        set n [llength $requests]
        set minutes [expr {[llength $kept] - 1}]
        set minutes [expr {$minutes * ([run_seconds read_snm] + [run_seconds write_margin]) / 60}]
        set n "at most $n"
    }
    lappend rows [list sweep $n $minutes]
    set k [llength [within $sweep::state(hand) $kept [leakage::stated_error]]]
    lappend rows [list leakage "at most $k" [expr {$k * [run_seconds leak] / 60}]]
    set per [expr {[llength $corners] * ([run_seconds read_snm] + [run_seconds write_margin])}]
    lappend rows [list confirm "at most [expr {2 * [llength $corners] * $k}]" \
        [expr {$k * $per / 60}]]
    return $rows
}

# the cell stage; returns a dict of the pick, its figures and every stage's table
proc sweep::cell_stage {spec base workers record_path {count_only 0}} {
    variable state
    variable confirm
    variable benches
    variable tie
    set state(path) $record_path
    set state(record) [record::load $record_path]
    set state(made) 0
    set state(reused) 0
    set state(tally) [dict create]
    set corners [dict keys [dict get $spec corners]]

    # screen
    set points [points $spec]
    set prepared [prepare $spec $points $base]
    set hand [dict create]
    set ratio_limit [dict get $spec rows standby_leakage limit]
    set dropped [dict create]
    dict for {t data} $prepared {
        set h [hand $spec [dict get $data sizes]]
        dict set hand $t $h
        set ratio [expr {[dict get $h standby] / [dict get $h idle]}]
        if {$ratio > $ratio_limit * exp([leakage::stated_error])} {
            dict set dropped $t "screen: hand standby ratio [format %.3f $ratio]"
        }
    }
    set ranked [lsort -real -index 1 [lmap t [dict keys $prepared] {
        list $t [dict get $hand $t standby]
    }]]
    set ranked [lmap r $ranked { lindex $r 0 }]
    set state(hand) $hand
    set kept {}
    foreach t $ranked {
        if {![dict exists $dropped $t]} { lappend kept $t }
    }
    set counts [count $spec $prepared $kept]
    if {$count_only} { return [dict create count $counts] }
    if {![llength $kept]} { error "sweep: the screen dropped every point" }

    # worst corners at the point of least hand leakage
    set reference [lindex $kept 0]
    set requests {}
    foreach bench [dict keys $benches] {
        foreach c $corners { lappend requests [list $reference $bench $c] }
    }
    set m [measure corners $spec $prepared $requests $base $workers]
    set worst [dict create]
    foreach bench [dict keys $benches] {
        set row [dict get $benches $bench row]
        set values [dict create]
        foreach c $corners { dict set values $c [dict get $m [list $reference $bench $c] figure] }
        dict set worst $bench [lindex [spec::worst $spec $row $values] 0]
    }

    # every point at the worst corners
    set requests {}
    foreach t $kept {
        foreach bench [dict keys $benches] {
            lappend requests [list $t $bench [dict get $worst $bench]]
        }
    }
    set swept [measure sweep $spec $prepared $requests $base $workers]
    set survivors {}
    foreach t $kept {
        set why {}
        foreach bench [dict keys $benches] {
            set row [dict get $benches $bench row]
            set v [dict get $swept [list $t $bench [dict get $worst $bench]] figure]
            if {![inside $spec $row $v]} {
                lappend why "$row [format %.1f $v] at [dict get $worst $bench]"
            }
        }
        if {[llength $why]} {
            dict set dropped $t "sweep: [join $why {, }] not 10% inside"
        } else {
            lappend survivors $t
        }
    }
    if {![llength $survivors]} { error "sweep: no point keeps every row 10% inside at the worst\
        corners [dict values $worst]" }

    # hand leakage confirmed by ngspice
    variable leak_corner
    set best [within $hand $survivors [leakage::stated_error]]
    set requests [lmap t $best { list $t leak $leak_corner }]
    set leaks [measure leakage $spec $prepared $requests $base $workers]
    set order [lmap t $best {
        list $t [dict get $leaks [list $t leak $leak_corner] standby] \
            [gate_area [dict get $prepared $t sizes]]
    }]
    set order [lsort -command [list sweep::by_leakage $tie] $order]
    set stated [leakage::stated_error]
    foreach o $order {
        lassign $o t measured
        set h [dict get $hand $t standby]
        if {abs(log($h / $measured)) > $stated} {
            error "sweep: the hand standby leakage of $t, [format %.4g $h] A, is not confirmed by\
                ngspice's [format %.4g $measured] A within the stated error [format %.3f $stated]"
        }
    }

    # every corner, in the order of measured leakage
    set pick {}
    set tried {}
    foreach candidate $order {
        set t [lindex $candidate 0]
        lappend tried $t
        set requests {}
        foreach bench [dict keys $benches] {
            foreach c $corners { lappend requests [list $t $bench $c] }
        }
        set all [measure confirm $spec $prepared $requests $base $workers]
        set why {}
        set figures [dict create]
        foreach bench [dict keys $benches] {
            set row [dict get $benches $bench row]
            set values [dict create]
            foreach c $corners { dict set values $c [dict get $all [list $t $bench $c] figure] }
            lassign [spec::worst $spec $row $values] wc wv
            dict set figures $row [dict create corner $wc value $wv bench $bench \
                corners $values]
            if {![inside $spec $row $wv]} { lappend why "$row [format %.1f $wv] at $wc" }
        }
        if {[llength $why]} {
            dict set dropped $t "confirm: [join $why {, }] not 10% inside"
            continue
        }
        set pick $t
        break
    }
    if {$pick eq ""} { error "sweep: none of the points $tried keeps every row at every corner" }
    set leak [dict get $leaks [list $pick leak $leak_corner]]
    dict set figures standby_cell [dict create corner $leak_corner value [dict get $leak standby] \
        bench leak]
    return [dict create pick $pick point [dict get $prepared $pick point] \
        sizes [dict get $prepared $pick sizes] figures $figures worst $worst hand $hand \
        swept $swept leaks $leaks order $order dropped $dropped ranked $ranked count $counts \
        made $state(made) reused $state(reused) tally $state(tally)]
}

# the points of RANKED (in order of hand leakage) within twice the STATED error of the first
proc sweep::within {hand ranked stated} {
    variable confirm
    set least [dict get $hand [lindex $ranked 0] standby]
    set out {}
    foreach t $ranked {
        if {[dict get $hand $t standby] > $least * exp(2 * $stated)} { break }
        lappend out $t
    }
    if {[llength $out] > $confirm} {
        error "sweep: [llength $out] points lie within the hand equations' error of the least\
            leakage, more than the $confirm that the engine confirms by ngspice"
    }
    return $out
}

# order of {tag leakage area}: less leakage first; within the tie fraction, the smaller area
proc sweep::by_leakage {tie a b} {
    lassign $a - la aa
    lassign $b - lb ab
    if {abs($la - $lb) <= $tie * max($la, $lb)} {
        return [expr {$aa < $ab ? -1 : ($aa > $ab ? 1 : 0)}]
    }
    return [expr {$la < $lb ? -1 : 1}]
}

# --- outputs --------------------------------------------------------------------------------------

# design/sizing.tcl, doc/characterisation.md and the fault patches under OUT, written to a
# temporary folder first and renamed into place only when all are written
proc sweep::write_outputs {spec dict_file source result out build} {
    set header [record::header $spec $dict_file $source $result]
    set sizing [record::sizing_text $spec [dict get $result point] [dict get $result sizes] \
        [footer $spec] $header]
    set files [dict create design/sizing.tcl $sizing \
        doc/characterisation.md [record::characterisation $spec $dict_file $source $result]]
    foreach name [dict keys $record::faults] {
        dict set files tests/faults/$name.patch [record::fault_patch $name $sizing]
    }
    set tmp [file join $build out.[pid]]
    file delete -force $tmp
    dict for {path text} $files {
        file mkdir [file dirname [file join $tmp $path]]
        set f [open [file join $tmp $path] w]
        puts -nonewline $f $text
        close $f
    }
    dict for {path text} $files {
        file mkdir [file dirname [file join $out $path]]
        file rename -force [file join $tmp $path] [file join $out $path]
    }
    file delete -force $tmp
}
