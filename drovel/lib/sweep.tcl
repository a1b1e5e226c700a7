# ==================================================================================================
# sweep.tcl -- sweep and pick of the cell and footer stages
# ==================================================================================================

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
    # core-seconds of one run, for --count until the record holds measured ones: the means of the
    # committed sizing's runs, 8 at once
    variable seconds  {read_snm 1.4 write_margin 1.2 leak 0.9 hold_snm 21.2 hold_snm_mc 12.9
                       column_leak 9.5 hold_snm_reference 114.5 hold_snm_mc_reference 80.0}
    # the hold benches, on the column: the rows' own and the reference pass of each
    variable hold_benches {hold_snm hold_snm_mc hold_snm_reference hold_snm_mc_reference}
    # bench name -> row, figure printed, values printed a run
    variable benches  {
        read_snm     {row read_snm     figure snm_mv count 2}
        write_margin {row write_margin figure wm_mv  count 2}
    }
    variable stages   {corners sweep leakage confirm footer characterise}
    # stages that ask for their runs in rounds, so that a count stopped in one has seen only part
    variable rounds   {confirm footer}
    # footer stage: the hot corners where the footer acts, the corner of its standby current,
    # candidates walked at most and a batch of the walk, candidates confirmed at most
    variable footer_corners {tt_125 ff_125 fs_125}
    variable footer_leak    tt_125
    variable footer_walk    72
    variable footer_batch   6
    variable footer_confirm 144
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

# text of BENCH that a run's digest covers: the command bench's script, the deck, the leak body
proc sweep::bench_text {spec bench data} {
    variable root
    switch -- $bench {
        read_snm - hold_snm - hold_snm_mc - hold_snm_reference - hold_snm_mc_reference {
            return [ngspice::read_file [file join $root bench snm.tcl]]
        }
        write_margin { return [ngspice::read_file [file join $root bench write_margin.sp]] }
        column_leak { return [ngspice::read_file [file join $root bench column_leakage.sp]] }
        leak {
            return [leak::deck [dict get $data sizes] [dict get $data footer] \
                [dict get $spec vret] [dict get $spec cells_per_footer]]
        }
    }
    error "sweep: no bench $bench"
}

# digest of a run of BENCH at CORNER on DATA's netlist: the column's for a hold or column leakage
# run, else the cell's
proc sweep::digest {spec bench data corner_name {run_seed ""}} {
    variable seed
    variable hold_benches
    if {$run_seed eq ""} { set run_seed $seed }
    set column [expr {$bench in [list {*}$hold_benches column_leak]}]
    set text [dict get $data [expr {$column ? "column_text" : "text"}]]
    return [record::run_digest $bench [bench_text $spec $bench $data] $text $corner_name $run_seed]
}

# name of DATA in run folders: the footer candidate's, else the cell point's
proc sweep::data_name {data} {
    if {[dict exists $data name]} { return [dict get $data name] }
    return [tag [dict get $data point]]
}

# a run of BENCH at CORNER on DATA's netlist: {digest job}, the job for ngspice::run_all
proc sweep::job {spec bench data corner_name base {run_seed ""}} {
    variable root
    variable seed
    if {$run_seed eq ""} { set run_seed $seed }
    set corner [spec::corner $spec $corner_name]
    set netlist [dict get $data netlist]
    set tag [data_name $data]
    switch -- $bench {
        hold_snm - hold_snm_mc - hold_snm_reference - hold_snm_mc_reference {
            set script [file join $root bench snm.tcl]
            set column [dict get $data column]
            set name ${bench}_${tag}_$corner_name
            set mc_seed ""
            set options [expr {[string match *_reference $bench] ? "--reference" : ""}]
            if {$bench in {hold_snm_mc hold_snm_mc_reference}} {
                dict set corner process [dict get $corner process]_mm
                append name _s$run_seed
                set mc_seed $run_seed
            }
            set dir [ngspice::rundir [file join $base runs] $name]
            set f [open [file join $dir header.spice] w]
            puts -nonewline $f [ngspice::header_text $corner $run_seed]
            close $f
            set env [dict create SIGNOFF_DIR $dir SIGNOFF_NETLIST $column \
                SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_VDD [dict get $corner vdd] \
                SIGNOFF_CORNER $corner_name SIGNOFF_PROCESS [dict get $corner process] \
                SIGNOFF_TEMP [dict get $corner temp] SIGNOFF_SEED $mc_seed \
                SIGNOFF_VRET [dict get $corner params vret]]
            # The bench exits 1 when another cell of the column loses its data, a failing point
            # rather than a broken run, so its exit status is printed and judged by the figures.
            set wrapper {"$@"; echo "hold_exit = $?"}
            set job [dict create dir $dir env $env command [list sh -c $wrapper sh \
                [info nameofexecutable] $script hold $column {*}$options]]
        }
        read_snm {
            set script [file join $root bench snm.tcl]
            set dir [ngspice::rundir [file join $base runs] ${bench}_${tag}_$corner_name]
            set f [open [file join $dir header.spice] w]
            puts -nonewline $f [ngspice::header_text $corner $seed]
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
        column_leak {
            set body [bench_text $spec $bench $data]
            set dir [ngspice::rundir [file join $base runs] ${bench}_${tag}_$corner_name]
            set job [dict create dir $dir deck [ngspice::deck $body [dict get $data column] \
                $corner] temp [dict get $corner temp]]
        }
        default { error "sweep: no bench $bench" }
    }
    return [list [digest $spec $bench $data $corner_name $run_seed] $job]
}

# figures of one finished run: a dict of the values it reports
# A leak run keeps every figure of the deck, for the characterisation, beside the standby and idle
# current of one cell that the pick uses.
proc sweep::figures {spec bench output dir} {
    variable benches
    if {$bench eq "leak"} {
        set n [dict get $spec cells_per_footer]
        set m [leak::measured [ngspice::values $output] [dict get $spec vret] $n $dir]
        return [dict merge $m [dict create standby [expr {[dict get $m column] / $n}] \
            idle [dict get $m cell_[dict get $spec vdd]]]]
    }
    variable hold_benches
    if {$bench in $hold_benches} { return [hold_figures $output $dir] }
    if {$bench eq "column_leak"} { return [column_figures $output $dir] }
    set b [dict get $benches $bench]
    if {[catch {ngspice::figure [ngspice::values $output] [dict get $b figure] \
                    [dict get $b count]} list]} {
        error "sweep: $bench in $dir: $list"
    }
    return [dict create values $list figure [ngspice::least $list]]
}

# figures of one hold run: the least of its four snm_mv (the row's figure), the least floating and
# held lobes and the settled vgnd, or {lost WHY} when another cell of the column lost its data
proc sweep::hold_figures {output dir} {
    if {![regexp -line {^hold_exit = (\d+)$} $output -> code]} {
        error "sweep: the hold run in $dir printed no exit status; see [file join $dir output.txt]"
    }
    if {$code != 0} {
        if {[regexp -line {^snm bench: (.*lost its data.*)$} $output -> why]} {
            return [dict create lost $why]
        }
        set last [lindex [split [string trim $output] \n] end-1]
        error "sweep: the hold bench failed in $dir: $last; see [file join $dir output.txt]"
    }
    if {[catch {
        set values [ngspice::values $output]
        set snm [ngspice::figure $values snm_mv 4]
        set floating [ngspice::figure $values floating_mv 2]
        set held [ngspice::figure $values held_mv 2]
        set vgnd [ngspice::figure $values vgnd_mv 1]
    } msg]} {
        error "sweep: hold_snm in $dir: $msg"
    }
    return [dict create values $snm figure [ngspice::least $snm] \
        floating [ngspice::least $floating] held [ngspice::least $held] vgnd_mv $vgnd]
}

# figures of one column leakage run, in nA and mV: {on {supply bitline ml total} off {...} idle
# {...} vgnd_mv V}, the points in the order that bench/column_leakage.sp prints them
proc sweep::column_figures {output dir} {
    if {[catch {
        set values [ngspice::values $output]
        set out [dict create]
        foreach key {supply bitline ml total} {
            set list [ngspice::figure $values ${key}_na 3]
            foreach point {on off idle} v $list { dict set out $point $key $v }
        }
        dict set out vgnd_mv [lindex [ngspice::figure $values vgnd_mv 1] 0]
    } msg]} {
        error "sweep: column_leak in $dir: $msg"
    }
    return $out
}

# whether the record holds a usable run under DIGEST; a leak run recorded before the deck's
# every figure was kept is made again
proc sweep::in_record {bench digest} {
    variable state
    if {![dict exists $state(record) $digest]} { return 0 }
    return [expr {$bench ne "leak"
                  || [dict exists $state(record) $digest figures column_source]}]
}

# --- changed runs ---------------------------------------------------------------------------------

# what a run measures, without the texts that its digest covers: bench, corner, seed, device and
# footer sizes
proc sweep::identity {bench corner run_seed sizes footer} {
    return [list $bench $corner $run_seed $sizes $footer]
}

# recorded runs by identity, dict identity -> entry; the last entry of an identity is kept
proc sweep::twins {record} {
    set out [dict create]
    dict for {digest entry} $record {
        if {[catch {
            set key [identity [dict get $entry bench] [dict get $entry corner] \
                [dict get $entry seed] [dict get $entry sizes] [dict get $entry footer]]
        }]} { continue }
        dict set out $key $entry
    }
    return $out
}

# the recorded run that a new run of BENCH at CORNER on DATA remakes after its bench or netlist
# text changed, or ""
proc sweep::twin {bench data corner run_seed} {
    variable state
    variable seed
    if {$run_seed eq ""} { set run_seed $seed }
    set key [identity $bench $corner $run_seed [dict get $data sizes] [dict get $data footer]]
    if {![dict exists $state(twins) $key]} { return "" }
    return [dict get $state(twins) $key]
}

# --- measure --------------------------------------------------------------------------------------

# figures of every request {tag bench corner}, from the record or from new runs; dict request ->
# figures. Each new run is appended to the record as soon as it ends. When only counting, no run
# is made, and a stage that needs a run not in the record ends with the error code SWEEP UNKNOWN.
# A counted run that remakes a recorded one whose bench or netlist text has changed is new, and
# the count goes on with the recorded figures as the expected ones.
proc sweep::measure {stage spec prepared requests base workers} {
    variable state
    set state(stage) $stage
    set out [dict create]
    set state(jobs) {}
    set state(pending) {}
    set unknown 0
    foreach request $requests {
        if {[dict exists $out $request]} { continue }
        lassign $request t bench corner run_seed
        set data [dict get $prepared $t]
        set digest [digest $spec $bench $data $corner $run_seed]
        tally $stage asked 1
        if {[dict exists $state(seen) $digest]} {
            tally $stage repeated 1
            if {[in_record $bench $digest]} {
                dict set out $request [dict get $state(record) $digest figures]
            } elseif {[dict exists $state(expected) $digest]} {
                dict set out $request [dict get $state(expected) $digest]
            } else {
                set unknown 1
            }
            continue
        }
        dict set state(seen) $digest $stage
        if {[in_record $bench $digest]} {
            set entry [dict get $state(record) $digest]
            dict set out $request [dict get $entry figures]
            tally $stage reused 1
            tally $stage measured [expr {[dict exists $entry seconds] ? [dict get $entry seconds]
                                         : 0.0}]
            continue
        }
        tally $stage new 1
        if {$state(count_only)} {
            set entry [twin $bench $data $corner $run_seed]
            if {$entry eq "" || ![dict exists $entry figures]} {
                tally $stage estimated [run_seconds $bench]
                set unknown 1
                continue
            }
            tally $stage estimated [expr {[dict exists $entry seconds]
                                          ? [dict get $entry seconds] : [run_seconds $bench]}]
            tally $stage changed 1
            dict incr state(changed) $bench
            dict set state(expected) $digest [dict get $entry figures]
            dict set out $request [dict get $entry figures]
            continue
        }
        tally $stage estimated [run_seconds $bench]
        dict set out $request {}
        lappend state(jobs) [lindex [job $spec $bench $data $corner $base $run_seed] 1]
        lappend state(pending) [list $request $digest [dict get $data point] \
            [dict get $data sizes] [dict get $data footer]]
    }
    if {$state(count_only)} {
        if {$unknown} {
            return -code error -errorcode {SWEEP UNKNOWN} "sweep: $stage needs runs not made yet"
        }
        return $out
    }
    set reused [expr {[dict size $out] - [llength $state(jobs)]}]
    puts stderr "size: $stage: [llength $state(jobs)] runs to make,\
        $reused from the record or this sizing, $workers at once"
    if {![llength $state(jobs)]} { return $out }
    set state(spec) $spec
    ngspice::run_all $state(jobs) $workers [list sweep::progress $stage] sweep::recorded
    foreach p $state(pending) {
        lassign $p request digest
        dict set out $request [dict get $state(record) $digest figures]
    }
    return $out
}

proc sweep::progress {stage done total} {
    puts stderr "size: $stage: $done of $total runs done"
}

# one finished run's figures into the record
proc sweep::recorded {index output seconds} {
    variable state
    variable seed
    lassign [lindex $state(pending) $index] request digest point sizes footer
    lassign $request t bench corner run_seed
    if {$run_seed eq ""} { set run_seed $seed }
    set dir [dict get [lindex $state(jobs) $index] dir]
    set figures [figures $state(spec) $bench $output $dir]
    set entry [dict create kind run bench $bench corner $corner seed $run_seed point $point \
        sizes $sizes footer $footer figures $figures dir $dir \
        seconds [format %.1f $seconds]]
    record::append_entry $state(path) $digest $entry
    dict set state(record) $digest $entry
    tally $state(stage) made $seconds
}

# VALUE added to KEY of STAGE's tally: asked, repeated (asked before in this sizing), reused (from
# the record), new, made (seconds of the runs made), measured (recorded seconds of the reused
# runs), estimated (seconds of the new runs by the mean of the record), changed (new runs counted
# on the figures of a recorded run whose texts changed)
proc sweep::tally {stage key value} {
    variable state
    set old 0
    if {[dict exists $state(tally) $stage $key]} { set old [dict get $state(tally) $stage $key] }
    dict set state(tally) $stage $key [expr {$old + $value}]
}

# KEY of STAGE's tally, 0 when never counted
proc sweep::tallied {tally stage key} {
    return [expr {[dict exists $tally $stage $key] ? [dict get $tally $stage $key] : 0}]
}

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

# --- count ----------------------------------------------------------------------------------------

# the most runs and core-seconds of each stage that the engine makes, dict stage -> {runs seconds}
# Points are confirmed relative to the least leaky survivor of the sweep, not known before the
# sweep, so the cell stage's bounds take the engine's own limits. The footer stage walks at most
# footer_walk candidates (hold at the hot corners and at one more, and one leakage run each) and
# confirms only candidates it walked (every other corner and every sample).
proc sweep::bounds {spec kept {cell_only 0}} {
    variable benches
    variable confirm
    variable footer_corners
    variable footer_walk
    variable footer_confirm
    set corners [llength [dict keys [dict get $spec corners]]]
    set per_point [expr {[run_seconds read_snm] + [run_seconds write_margin]}]
    set k [expr {min($confirm, [llength $kept])}]

    # cell stage
    set mc_corners [llength [spec::row_corners $spec hold_snm_mc]]
    set checked [expr {$corners + $mc_corners}]
    set out [dict create \
        corners      [list [expr {[dict size $benches] * $corners}] [expr {$corners * $per_point}]] \
        sweep        [list [expr {[dict size $benches] * ([llength $kept] - 1)}] \
                         [expr {([llength $kept] - 1) * $per_point}]] \
        leakage      [list $k [expr {$k * [run_seconds leak]}]] \
        confirm      [list [expr {[dict size $benches] * $corners * $k}] \
                         [expr {$k * $corners * $per_point}]] \
        characterise [list [expr {$corners - 1 + ($cell_only ? 0 : $corners + $checked)}] \
            [expr {($corners - 1) * [run_seconds leak]
                   + ($cell_only ? 0 : $corners * ([run_seconds column_leak]
                                                   + [run_seconds hold_snm_reference])
                                       + $mc_corners * [run_seconds hold_snm_mc_reference])}]]]

    # footer stage
    set hot [llength $footer_corners]
    set samples [dict get $spec rows hold_snm_mc samples]
    set mc [expr {$mc_corners * $samples}]
    set walked [expr {min($footer_walk, [llength [footers $spec]])}]
    set confirmed [expr {min($footer_confirm, $walked)}]
    dict set out footer [list \
        [expr {$walked * ($hot + 2) + $confirmed * ($corners - $hot + $mc)}] \
        [expr {$walked * (($hot + 1) * [run_seconds hold_snm] + [run_seconds leak])
               + $confirmed * (($corners - $hot) * [run_seconds hold_snm]
                               + $mc * [run_seconds hold_snm_mc])}]]
    if {$cell_only} { dict set out footer {0 0.0} }
    return $out
}

# runs and core-minutes of each stage, before anything runs: a list of dicts {stage bound
# bound_minutes from ...}. Stages up to REACHED, where the walk STOPPED when it needed a run that
# neither the record nor a changed twin holds, are walked on the record (from record, with runs
# minutes reused measured new estimated changed). The later ones get from "" and only their
# bounds, and a stage of rounds where the walk stopped gets from "" and, as walked, its part.
proc sweep::count_rows {spec kept reached stopped {cell_only 0}} {
    variable stages
    variable rounds
    set tally $sweep::state(tally)
    set bounds [bounds $spec $kept $cell_only]
    set rows {}
    set past 0
    foreach stage $stages {
        lassign [dict get $bounds $stage] most seconds
        set row [dict create stage $stage bound $most bound_minutes [expr {$seconds / 60.0}] \
            from ""]
        if {!$past} {
            set measured [expr {[tallied $tally $stage measured] / 60.0}]
            set estimated [expr {[tallied $tally $stage estimated] / 60.0}]
            set walked [dict create \
                runs [expr {[tallied $tally $stage asked] - [tallied $tally $stage repeated]}] \
                minutes [expr {$measured + $estimated}] \
                reused [tallied $tally $stage reused] measured $measured \
                new [tallied $tally $stage new] estimated $estimated \
                changed [tallied $tally $stage changed]]
            if {$stopped && $stage eq $reached && $stage in $rounds} {
                dict set row part $walked
            } else {
                set row [dict merge $row $walked [dict create from record]]
            }
        }
        lappend rows $row
        if {$stage eq $reached} { set past 1 }
    }
    return $rows
}

# ROWS of count_rows with the stages past the walk expected from COMMITTED, dict stage -> {runs
# minutes} of the committed sizing. A stage that took more runs than its bound here is expected at
# its bound, and one that the walk stopped in at no fewer runs than it has seen. Every run that
# the walk has not found in the record counts as new.
proc sweep::expected_rows {rows committed} {
    set out {}
    foreach row $rows {
        if {[dict get $row from] eq ""} {
            set stage [dict get $row stage]
            if {![dict exists $committed $stage]} {
                error "sweep: the committed sizing gives no runs of stage $stage"
            }
            lassign [dict get $committed $stage] runs minutes
            if {$runs > [dict get $row bound]} {
                set runs [dict get $row bound]
                set minutes [dict get $row bound_minutes]
            }
            set reused ""
            set measured ""
            set new $runs
            set estimated $minutes
            if {[dict exists $row part]} {
                set part [dict get $row part]
                if {[dict get $part runs] > $runs} {
                    set runs [dict get $part runs]
                    set minutes [dict get $part minutes]
                }
                set reused [dict get $part reused]
                set measured [dict get $part measured]
                set new [expr {$runs - $reused}]
                set estimated [expr {max(0.0, $minutes - $measured)}]
            }
            set row [dict merge $row [dict create from committed runs $runs minutes $minutes \
                reused $reused measured $measured new $new estimated $estimated changed 0]]
        }
        lappend out $row
    }
    return $out
}

# --- the cell stage -------------------------------------------------------------------------------

# the cell stage, the footer stage (not with CELL_ONLY, which keeps the cell stage's footer) and the
# pick's leakage at every corner; returns a dict of the pick, its figures and every stage's table.
# With COUNT_ONLY no run is made, and the dict holds the count of each stage instead.
proc sweep::cell_stage {spec base workers record_path {count_only 0} {cell_only 0}} {
    variable state
    variable stages
    set state(path) $record_path
    set state(record) [record::load $record_path]
    set state(tally) [dict create]
    set state(seen) [dict create]
    set state(count_only) $count_only
    set state(twins) [expr {$count_only ? [twins $state(record)] : [dict create]}]
    set state(expected) [dict create]
    set state(changed) [dict create]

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
    if {![llength $kept]} { error "sweep: the screen dropped every point" }
    if {!$count_only} {
        puts stderr "size: screen: [llength $ranked] points by hand, [llength $kept] kept"
    }

    set reached [lindex $stages end]
    set stopped 0
    if {[catch {
        set result [select $spec $prepared $kept $hand $dropped $ranked $base $workers]
        set data [dict get $result data]
        if {$cell_only} {
            dict set result footer_stage {}
        } else {
            set chosen [footer_stage $spec $result $base $workers]
            dict set result footer_stage $chosen
            dict set result figures hold_snm [dict get $chosen figures hold_snm]
            dict set result figures hold_snm_mc [dict get $chosen figures hold_snm_mc]
            set data [dict get $chosen data]
        }
        characterise_stage $spec $result $data $base $workers
    } result options]} {
        if {$count_only && [dict get $options -errorcode] eq {SWEEP UNKNOWN}} {
            set reached $state(stage)
            set stopped 1
        } else {
            return -options $options $result
        }
    }
    if {$count_only} {
        return [dict create count [count_rows $spec $kept $reached $stopped $cell_only] \
            points [llength $ranked] kept [llength $kept] reached $reached stopped $stopped \
            recorded [dict size $state(record)] changed $state(changed)]
    }
    dict set result tally $state(tally)
    return $result
}

# the stages after the screen: worst corners at the reference point, the sweep at those corners,
# leakage confirmed by ngspice, every corner in the order of measured leakage, and the pick's
# leakage at every corner
proc sweep::select {spec prepared kept hand dropped ranked base workers} {
    variable benches
    variable tie
    variable leak_corner
    set corners [dict keys [dict get $spec corners]]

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

    # every point at the reference's worst corners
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
    set confirmed [dict create]
    foreach candidate $order {
        set t [lindex $candidate 0]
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
        dict set confirmed $t $figures
        if {[llength $why]} {
            dict set dropped $t "confirm: [join $why {, }] not 10% inside"
            continue
        }
        set pick $t
        break
    }
    if {$pick eq ""} {
        error "sweep: none of the points [dict keys $confirmed] keeps every row at every corner"
    }
    set data [dict get $prepared $pick]
    return [dict create pick $pick point [dict get $data point] sizes [dict get $data sizes] \
        footer [dict get $data footer] figures $figures worst $worst reference [lindex $kept 0] \
        hand $hand swept $swept leaks $leaks order $order confirmed $confirmed \
        dropped $dropped ranked $ranked data $data]
}

# the pick's leakage at every corner, by hand and by ngspice, with the footer of DATA, and the
# leakage split of its column at every corner when the footer stage ran; adds the standby_cell
# figure at the leakage corner and the tables of every corner to RESULT
proc sweep::characterise_stage {spec result data base workers} {
    variable leak_corner
    set corners [dict keys [dict get $spec corners]]
    set prepared [dict create pick $data]
    set requests [lmap c $corners { list pick leak $c }]
    # The column's leakage split runs when the footer stage has made the pick's column.
    set split [dict exists $data column]
    if {$split} { lappend requests {*}[lmap c $corners { list pick column_leak $c }] }
    # The hold bench runs beside its reference pass at every corner and at the least sample of
    # each Monte Carlo corner, where the footer stage ran.
    set checked {}
    if {$split && [dict size [dict get $result footer_stage]]} {
        set chosen [dict get $result footer_stage]
        foreach c $corners { lappend checked [list $c ""] }
        dict for {c seeds} [dict get $chosen confirmed [dict get $chosen pick] mc] {
            set pairs {}
            dict for {s f} $seeds { lappend pairs $s $f }
            lappend checked [list $c [lindex [hold_least $pairs] 0]]
        }
        foreach point $checked {
            lassign $point c s
            set mc [expr {$s eq "" ? "" : "_mc"}]
            lappend requests [list pick hold_snm$mc $c {*}$s] \
                [list pick hold_snm${mc}_reference $c {*}$s]
        }
    }
    set runs [measure characterise $spec $prepared $requests $base $workers]
    # A count ends here: its expected runs have no run folder.
    if {$sweep::state(count_only)} { return $result }
    set leakage [dict create]
    foreach c $corners {
        set m [dict get $runs [list pick leak $c]]
        set h [leak::hand [dict get $data sizes] [dict get $data footer] [spec::corner $spec $c] \
            [dict get $spec vret] [dict get $spec cells_per_footer]]
        set digest [digest $spec leak $data $c]
        dict set leakage $c [dict create hand $h ngspice $m \
            dir [dict get $sweep::state(record) $digest dir]]
    }
    dict set result figures standby_cell [dict create corner $leak_corner \
        value [dict get $runs [list pick leak $leak_corner] standby] bench leak \
        dir [dict get $leakage $leak_corner dir]]
    dict set result leakage $leakage
    set columns [dict create]
    if {$split} {
        foreach c $corners {
            dict set columns $c [dict create figures [dict get $runs [list pick column_leak $c]] \
                dir [dict get $sweep::state(record) [digest $spec column_leak $data $c] dir]]
        }
    }
    dict set result column_leak $columns
    set against {}
    foreach point $checked {
        lassign $point c s
        set mc [expr {$s eq "" ? "" : "_mc"}]
        set pair {}
        foreach bench [list hold_snm$mc hold_snm${mc}_reference] {
            set f [dict get $runs [list pick $bench $c {*}$s]]
            if {[dict exists $f lost]} {
                error "sweep: $bench at $c [expr {$s eq "" ? "" : "seed $s "}]lost data on the\
                    pick's column: [dict get $f lost]"
            }
            lappend pair [dict get $f values] \
                [dict get $sweep::state(record) [digest $spec $bench $data $c $s] dir]
        }
        lappend against [list $c $s {*}$pair]
    }
    dict set result hold_reference $against
    dict set result footer [dict get $data footer]
    return $result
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

# --- the footer stage -----------------------------------------------------------------------------

# footers of the dict's grids as {flavour w l nf}, in the dict's order: flavour, then w, then nf
proc sweep::footers {spec} {
    set l [dict get $spec base footer l]
    set out {}
    foreach flavour [dict get $spec flavours footer] {
        foreach w [spec::grid [dict get $spec ranges footer_w]] {
            foreach nf [spec::grid [dict get $spec ranges footer_nf]] {
                lappend out [list $flavour $w $l $nf]
            }
        }
    }
    return $out
}

proc sweep::footer_tag {footer} {
    lassign $footer flavour w l nf
    return "${flavour}_w${w}_nf$nf"
}

# gate area of a footer, um2
proc sweep::footer_area {footer} {
    lassign $footer flavour w l nf
    return [expr {$w * $nf * $l}]
}

# sizing file and column netlist of the cell pick DATA with FOOTER under BASE; the data of a run
proc sweep::footer_data {spec data footer base} {
    set t [footer_tag $footer]
    set dir [file join $base footers $t]
    file mkdir $dir
    set sizing [file join $dir sizing.tcl]
    set f [open $sizing w]
    puts -nonewline $f [record::sizing_text $spec [dict get $data point] [dict get $data sizes] \
        $footer [list "A footer candidate of drovel size's footer stage."]]
    close $f
    set column [netlist::column $sizing $dir]
    return [dict merge $data [dict create name $t footer $footer column $column \
        column_text [ngspice::read_file $column]]]
}

# run folder of a recorded run, or "" when the record holds none
proc sweep::run_dir {spec bench data corner {run_seed ""}} {
    variable state
    set digest [digest $spec $bench $data $corner $run_seed]
    if {![dict exists $state(record) $digest dir]} { return "" }
    return [dict get $state(record) $digest dir]
}

# whether hold FIGURES keep the hold row 10% inside its limit; a lost run never does
proc sweep::hold_passes {spec figures} {
    if {[dict exists $figures lost]} { return 0 }
    return [inside $spec hold_snm [dict get $figures figure]]
}

# text of one hold outcome: the figure in mV, or the lost cell
proc sweep::hold_text {figures} {
    if {[dict exists $figures lost]} { return "lost data ([dict get $figures lost])" }
    return [format "%.1f mV" [dict get $figures figure]]
}

# the least of the hold figures in PAIRS {key figures ...}: a lost run is less than any figure,
# and ties keep the first
proc sweep::hold_least {pairs} {
    set best {}
    foreach {key figures} $pairs {
        if {$best eq ""} { set best [list $key $figures]; continue }
        set old [lindex $best 1]
        if {[dict exists $old lost]} { continue }
        if {[dict exists $figures lost]
            || [dict get $figures figure] < [dict get $old figure]} {
            set best [list $key $figures]
        }
    }
    return $best
}

# corner of SPEC where the hand vgnd of a column over FOOTER is highest, the first of equals
proc sweep::vgnd_corner {spec sizes footer} {
    set best {}
    foreach c [dict keys [dict get $spec corners]] {
        set v [dict get [leak::hand $sizes $footer [spec::corner $spec $c] [dict get $spec vret] \
            [dict get $spec cells_per_footer]] vgnd]
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $c $v] }
    }
    return [lindex $best 0]
}

# the footer stage on the cell stage's RESULT; returns a dict of the footer pick, its figures and
# the stage's tables
# Candidates are ranked by the hand standby current of the column at the footer's leakage corner
# and walked from the least in batches: hold SNM at the hot corners and at the candidate's corner
# of highest hand vgnd, then the leakage run of those that pass. By hand a narrow standard-Vt
# footer lets vgnd float to within 10 mV of vret at fs_m40 and fs_27 (10 fingers of 0.5 um), where
# cells can lose their data, so the hot corners alone do not find it. Those within the stated error of the least measured
# current are confirmed in the order of measured current (every corner, then the Monte Carlo), and
# the first that passes is picked. MEASURE is the command that makes or finds the runs, called as
# sweep::measure is.
proc sweep::footer_stage {spec result base workers {measure sweep::measure}} {
    variable footer_corners
    variable footer_leak
    variable footer_walk
    variable footer_batch
    variable footer_confirm
    variable tie
    set corners [dict keys [dict get $spec corners]]
    foreach c [list {*}$footer_corners $footer_leak] {
        if {$c ni $corners} {
            error "sweep: the footer stage needs corner $c, which the dict lacks"
        }
    }
    set mc_corners [spec::row_corners $spec hold_snm_mc]
    set samples [dict get $spec rows hold_snm_mc samples]
    set stated [leakage::stated_error]
    set data [dict get $result data]
    set n [dict get $spec cells_per_footer]
    set leak_at [spec::corner $spec $footer_leak]

    # hand ranking
    set hand [dict create]
    set footer_of [dict create]
    foreach footer [footers $spec] {
        set t [footer_tag $footer]
        dict set footer_of $t $footer
        dict set hand $t [leak::hand [dict get $data sizes] $footer $leak_at \
            [dict get $spec vret] $n]
    }
    set ranked [lsort -real -index 1 [lmap t [dict keys $hand] {
        list $t [dict get $hand $t column]
    }]]
    set ranked [lmap r $ranked { lindex $r 0 }]

    # walk from the least hand current
    set prepared [dict create]
    set walked {}
    set passing {}
    set holds [dict create]
    set leaks [dict create]
    set dropped [dict create]
    set extra [dict create]
    set ceiling ""
    set stop "it reached that bound"
    set i 0
    while {[llength $walked] < $footer_walk} {
        set batch {}
        while {[llength $batch] < $footer_batch && [llength $walked] + [llength $batch]
               < $footer_walk && $i < [llength $ranked]} {
            set t [lindex $ranked $i]
            if {$ceiling ne "" && [dict get $hand $t column] > $ceiling} { break }
            lappend batch $t
            incr i
        }
        if {![llength $batch]} {
            set stop [expr {$i >= [llength $ranked] ? "it took every candidate"
                : "it stopped where the next hand current lay beyond twice the stated error of\
                   the least measured"}]
            break
        }
        foreach t $batch {
            dict set prepared $t [footer_data $spec $data [dict get $footer_of $t] $base]
        }
        set requests {}
        foreach t $batch {
            set c [vgnd_corner $spec [dict get $data sizes] [dict get $footer_of $t]]
            dict set extra $t [expr {$c in $footer_corners ? "" : $c}]
            foreach c [list {*}$footer_corners {*}[dict get $extra $t]] {
                lappend requests [list $t hold_snm $c]
            }
        }
        set m [{*}$measure footer $spec $prepared $requests $base $workers]
        set good {}
        foreach t $batch {
            lappend walked $t
            set why {}
            foreach c [list {*}$footer_corners {*}[dict get $extra $t]] {
                set f [dict get $m [list $t hold_snm $c]]
                dict set holds $t $c $f
                if {![hold_passes $spec $f]} { lappend why "hold_snm [hold_text $f] at $c" }
            }
            if {[llength $why]} {
                dict set dropped $t "walk: [join $why {, }] not 10% inside"
            } else {
                lappend good $t
            }
        }
        if {![llength $good]} { continue }
        set requests [lmap t $good { list $t leak $footer_leak }]
        set m [{*}$measure footer $spec $prepared $requests $base $workers]
        foreach t $good {
            dict set leaks $t [dict get $m [list $t leak $footer_leak]]
            lappend passing $t
        }
        set least [tcl::mathfunc::min {*}[lmap t $passing { dict get $leaks $t column }]]
        set ceiling [expr {$least * exp(2 * $stated)}]
    }
    if {![llength $passing]} {
        set pairs {}
        foreach t $walked {
            lappend pairs $t [lindex [hold_least [dict get $holds $t]] 1]
        }
        set best {}
        foreach {t f} $pairs {
            if {[dict exists $f lost]} { continue }
            if {$best eq "" || [dict get $f figure] > [dict get [lindex $best 1] figure]} {
                set best [list $t $f]
            }
        }
        set what [expr {$best eq "" ? "every one lost data"
            : "the best, [lindex $best 0], kept [hold_text [lindex $best 1]]"}]
        error "sweep: none of the [llength $walked] footers walked keeps hold SNM 10% inside at\
            [join $footer_corners {, }] and its corner of highest hand vgnd; $what"
    }

    # the measured order, and the hand figures confirmed
    set order [lmap t $passing {
        list $t [dict get $leaks $t column] [footer_area [dict get $footer_of $t]]
    }]
    set order [lsort -command [list sweep::by_leakage $tie] $order]
    set least [tcl::mathfunc::min {*}[lmap o $order { lindex $o 1 }]]
    set kept {}
    foreach o $order {
        lassign $o t measured
        set h [dict get $hand $t column]
        if {abs(log($h / $measured)) > $stated} {
            error "sweep: the hand standby current of the column with footer $t,\
                [format %.4g $h] A, is not confirmed by ngspice's [format %.4g $measured] A\
                within the stated error [format %.3f $stated]"
        }
        if {$measured <= $least * exp($stated)} {
            lappend kept $t
        } else {
            dict set dropped $t "order: [format %.4g [expr {$measured * 1e12}]] pA is beyond the\
                stated error of the least"
        }
    }

    # every corner, then the Monte Carlo, in the measured order
    set pick {}
    set confirmed [dict create]
    set hard {}
    foreach t [lrange $kept 0 [expr {$footer_confirm - 1}]] {
        # The samples that sank an earlier candidate run first, so a footer that fails where
        # the last one failed costs one run a sample rather than its corners and Monte Carlo.
        set why {}
        set requests [lmap h $hard { list $t hold_snm_mc {*}$h }]
        if {[llength $requests]} {
            set m [{*}$measure footer $spec $prepared $requests $base $workers]
            foreach h $hard {
                set f [dict get $m [list $t hold_snm_mc {*}$h]]
                dict set confirmed $t mc [lindex $h 0] [lindex $h 1] $f
                if {![hold_passes $spec $f]} {
                    lappend why "hold_snm_mc [hold_text $f] at [lindex $h 0] seed [lindex $h 1]"
                }
            }
        }
        if {[llength $why]} {
            dict set dropped $t "confirm: [join $why {, }] not 10% inside"
            continue
        }
        set requests [lmap c $corners { list $t hold_snm $c }]
        set m [{*}$measure footer $spec $prepared $requests $base $workers]
        set values [dict create]
        foreach c $corners { dict set values $c [dict get $m [list $t hold_snm $c]] }
        dict set confirmed $t corners $values
        set why {}
        foreach c $corners {
            set f [dict get $values $c]
            if {![hold_passes $spec $f]} { lappend why "hold_snm [hold_text $f] at $c" }
        }
        if {[llength $why]} {
            dict set dropped $t "confirm: [join $why {, }] not 10% inside"
            continue
        }
        # the Monte Carlo corners, least nominal figure first, each stopping the candidate
        set mc_order [lsort -real -index 1 [lmap c $mc_corners {
            list $c [dict get $values $c figure]
        }]]
        foreach pair $mc_order {
            set c [lindex $pair 0]
            set requests {}
            for {set s 1} {$s <= $samples} {incr s} { lappend requests [list $t hold_snm_mc $c $s] }
            set m [{*}$measure footer $spec $prepared $requests $base $workers]
            for {set s 1} {$s <= $samples} {incr s} {
                dict set confirmed $t mc $c $s [dict get $m [list $t hold_snm_mc $c $s]]
            }
            set pairs {}
            dict for {s f} [dict get $confirmed $t mc $c] { lappend pairs $s $f }
            lassign [hold_least $pairs] s f
            if {![hold_passes $spec $f]} {
                lappend why "hold_snm_mc [hold_text $f] at $c seed $s"
                if {[list $c $s] ni $hard} { lappend hard [list $c $s] }
                break
            }
        }
        if {[llength $why]} {
            dict set dropped $t "confirm: [join $why {, }] not 10% inside"
            continue
        }
        set pick $t
        break
    }
    if {$pick eq ""} {
        set best {}
        dict for {t c} $confirmed {
            set all {}
            if {[dict exists $c corners]} {
                dict for {corner f} [dict get $c corners] { lappend all $corner $f }
            }
            if {[dict exists $c mc]} {
                dict for {corner seeds} [dict get $c mc] {
                    dict for {s f} $seeds { lappend all "$corner seed $s" $f }
                }
            }
            lassign [hold_least $all] where f
            if {$best eq "" || (![dict exists $f lost] && ([dict exists [lindex $best 2] lost]
                || [dict get $f figure] > [dict get [lindex $best 2] figure]))} {
                set best [list $t $where $f]
            }
        }
        lassign $best t where f
        set what [expr {[dict exists $f lost]
            ? "every one lost data, the first, $t, at $where ([dict get $f lost])"
            : "the best, $t, kept [hold_text $f] at $where"}]
        error "sweep: none of the footers confirmed ([join [dict keys $confirmed] {, }]) keeps\
            hold SNM 10% inside at every corner and sample; $what"
    }

    # figures of the pick
    set values [dict get $confirmed $pick corners]
    set worst [dict create]
    dict for {c f} $values { dict set worst $c [dict get $f figure] }
    lassign [spec::worst $spec hold_snm $worst] wc wv
    set wd [dict get $prepared $pick]
    set figures [dict create hold_snm [dict create corner $wc value $wv bench hold_snm \
        dir [run_dir $spec hold_snm $wd $wc]]]
    set least {}
    dict for {c seeds} [dict get $confirmed $pick mc] {
        dict for {s f} $seeds {
            if {$least eq "" || [dict get $f figure] < [lindex $least 2]} {
                set least [list $c $s [dict get $f figure]]
            }
        }
    }
    lassign $least mc_corner mc_seed mc_value
    dict set figures hold_snm_mc [dict create corner $mc_corner value $mc_value seed $mc_seed \
        bench hold_snm_mc \
        dir [run_dir $spec hold_snm_mc $wd $mc_corner $mc_seed]]
    return [dict create pick $pick footer [dict get $footer_of $pick] data $wd figures $figures \
        hand $hand ranked $ranked walked $walked holds $holds leaks $leaks order $order \
        kept $kept confirmed $confirmed dropped $dropped stop $stop corners $footer_corners \
        extra $extra leak_corner $footer_leak prepared $prepared]
}

# --- outputs --------------------------------------------------------------------------------------

# design/sizing.tcl, doc/characterisation.md and the fault patches under OUT, written to a
# temporary folder first and renamed into place only when all are written
proc sweep::write_outputs {spec dict_file source result out build} {
    set body [record::sizing_text $spec [dict get $result point] [dict get $result sizes] \
        [dict get $result footer] {}]
    set digest [record::text_digest $body]
    set header [record::header $spec $dict_file $source $result $digest]
    set sizing [record::sizing_text $spec [dict get $result point] [dict get $result sizes] \
        [dict get $result footer] $header]
    if {[record::text_digest $sizing] ne $digest} { error "sweep: the header changed the digest" }
    set files [dict create design/sizing.tcl $sizing doc/characterisation.md \
        [characterise::document $spec $dict_file $source $result $digest]]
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
