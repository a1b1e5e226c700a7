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
    # committed sizing's runs, 8 at once, and of the array's runs, 2 at once
    variable seconds  {read_snm 1.4 write_margin 1.2 leak 0.9 hold_snm 21.2 hold_snm_mc 12.9
                       column_leak 9.5 hold_snm_reference 114.5 hold_snm_mc_reference 80.0
                       array_leak 150.1 sense_trip 10.4 sl_drive 5.6 search 66.1
                       search_stack 0.4 ml_cap 98.9}
    # the hold benches, on the column: the rows' own and the reference pass of each
    variable hold_benches {hold_snm hold_snm_mc hold_snm_reference hold_snm_mc_reference}
    # bench name -> row, figure printed, values printed a run
    variable benches  {
        read_snm     {row read_snm     figure snm_mv count 2}
        write_margin {row write_margin figure wm_mv  count 2}
    }
    variable stages   {corners sweep leakage confirm footer characterise}
    # the array's decks in the characterise stage, each with the figures that it prints once
    variable array_benches {
        array_leak   {deck leakage.sp figures {standby_ratio standby_na standby_pa idle_pa
                      periphery_standby_pa periphery_idle_pa lost_bits floating_ml standby_vdd_v
                      standby_bl_v standby_wake_v standby_mlpre_b_v standby_se_v standby_s_wl_v
                      idle_vdd_v idle_bl_v idle_wake_v idle_mlpre_b_v idle_se_v idle_s_wl_v}}
        sense_trip   {deck sense_trip.sp   figures {trip_mv trip_low_mv}}
        sl_drive     {deck sl_drive.sp     figures {sl_ns slb_ns}}
        search       {deck search.sp       figures {delay_ns g_ns}}
        search_stack {deck search_stack.sp figures {stack_ua g_v ml_v q_v qb_v}}
        ml_cap       {deck ml_cap.sp       figures {c_ml_ff off_na}}
    }
    # the extracted array that signoff writes, whose ml[0] the capacitance run takes
    variable extracted build/extracted/bcam16x16.spice
    # the hand time of the match line's fall and the search bench's must agree within this factor
    variable search_factor 2.0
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
    variable array_benches
    switch -- $bench {
        read_snm - hold_snm - hold_snm_mc - hold_snm_reference - hold_snm_mc_reference {
            return [ngspice::read_file [file join $root bench snm.tcl]]
        }
        write_margin { return [ngspice::read_file [file join $root bench write_margin.sp]] }
        array_leak - sense_trip - sl_drive - search - search_stack - ml_cap {
            set text [ngspice::read_file \
                [file join $root bench [dict get $array_benches $bench deck]]]
            # The parameters of the run (the trip that ml_cap ramps to, the ml level of
            # search_stack) are part of its text, so its digest covers them.
            if {[dict exists $data params]} {
                dict for {name value} [dict get $data params] {
                    append text ".param $name=$value\n"
                }
            }
            return $text
        }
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
        write_margin - array_leak - sense_trip - sl_drive - search - search_stack - ml_cap {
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
    variable array_benches
    if {[dict exists $array_benches $bench]} {
        return [array_figures $spec $bench $output $dir]
    }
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

# figures of one run of an array deck: a dict of the figures that BENCH prints, each exactly once
# The search stack's cell must hold q = 0 with at least 90% of vdd across it, or m1 passes no sl
# to node g and the current is not the stack's.
proc sweep::array_figures {spec bench output dir} {
    variable array_benches
    if {[catch {
        set values [ngspice::values $output]
        set out [dict create]
        foreach name [dict get $array_benches $bench figures] {
            dict set out $name [lindex [ngspice::figure $values $name 1] 0]
        }
    } msg]} {
        error "sweep: $bench in $dir: $msg"
    }
    if {$bench eq "search_stack"} {
        set swing [expr {[dict get $out qb_v] - [dict get $out q_v]}]
        if {$swing < 0.9 * [dict get $spec vdd]} {
            error "sweep: search_stack in $dir: the cell holds [format %.3f $swing] V from qb to\
                q, under 90% of vdd"
        }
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

    # cell stage, and the characterisation with the column's and the array's runs
    set mc_corners [llength [spec::row_corners $spec hold_snm_mc]]
    set checked [expr {$corners + $mc_corners}]
    lassign [expr {$cell_only ? {0 0.0} : [array_bound $spec]}] array_runs array_seconds
    set out [dict create \
        corners      [list [expr {[dict size $benches] * $corners}] [expr {$corners * $per_point}]] \
        sweep        [list [expr {[dict size $benches] * ([llength $kept] - 1)}] \
                         [expr {([llength $kept] - 1) * $per_point}]] \
        leakage      [list $k [expr {$k * [run_seconds leak]}]] \
        confirm      [list [expr {[dict size $benches] * $corners * $k}] \
                         [expr {$k * $corners * $per_point}]] \
        characterise [list \
            [expr {$corners - 1 + ($cell_only ? 0 : $corners + $checked) + $array_runs}] \
            [expr {($corners - 1) * [run_seconds leak]
                   + ($cell_only ? 0 : $corners * ([run_seconds column_leak]
                                                   + [run_seconds hold_snm_reference])
                                       + $mc_corners * [run_seconds hold_snm_mc_reference])
                   + $array_seconds}]]]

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
    # The array's decks run on the pick's array where the footer stage ran. The search stack and
    # the match line's capacitance follow the sense's trip point, so they run in a second round.
    set array_runs [expr {[llength $checked] > 0}]
    if {$array_runs} {
        dict set prepared array [array_data $spec $data $base]
        lappend requests {*}[array_requests $spec]
    }
    set runs [measure characterise $spec $prepared $requests $base $workers]
    if {$array_runs} {
        lassign [array_second $spec $data $runs $base] second requests
        set runs [dict merge $runs [measure characterise $spec $second $requests $base $workers]]
    }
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
    if {$array_runs} {
        dict set result array [array_result $spec [dict get $prepared array] $runs $second]
    }
    return $result
}

# --- the array --------------------------------------------------------------------------------

# the pick's array: DATA with the xschem netlist of bcam16x16 at its sizes, written under BASE
proc sweep::array_data {spec data base} {
    set dir [file join $base array [data_name $data]]
    file mkdir $dir
    set sizing [file join $dir sizing.tcl]
    set f [open $sizing w]
    puts -nonewline $f [record::sizing_text $spec [dict get $data point] [dict get $data sizes] \
        [dict get $data footer] [list "The pick's array, from drovel size's characterise stage."]]
    close $f
    set netlist [netlist::array $sizing $dir]
    return [dict merge $data [dict create netlist $netlist text [ngspice::read_file $netlist]]]
}

# corners of the array's leakage deck (those of the stretch row standby_current) and of its
# search deck (those of search_delay)
proc sweep::array_corners {spec} {
    return [list [spec::row_corners $spec standby_current] [spec::row_corners $spec search_delay]]
}

# the first round of the array's runs: the leakage deck at its corners, the sense's trip point
# and the sl driver's rise at every corner, the search at its corners
proc sweep::array_requests {spec} {
    lassign [array_corners $spec] leak search
    set corners [dict keys [dict get $spec corners]]
    set out [lmap c $leak { list array array_leak $c }]
    lappend out {*}[lmap c $corners { list array sense_trip $c }]
    lappend out {*}[lmap c $corners { list array sl_drive $c }]
    lappend out {*}[lmap c $search { list array search $c }]
    return $out
}

# runs of the array's decks that the engine makes at most: {runs seconds}
proc sweep::array_bound {spec} {
    lassign [array_corners $spec] leak search
    set n [llength [dict keys [dict get $spec corners]]]
    set runs [expr {[llength $leak] + 2 * $n + 3 * [llength $search]}]
    set seconds [expr {[llength $leak] * [run_seconds array_leak]
        + $n * ([run_seconds sense_trip] + [run_seconds sl_drive])
        + [llength $search] * ([run_seconds search] + [run_seconds search_stack]
                               + [run_seconds ml_cap])}]
    return [list $runs $seconds]
}

# the second round of the array's runs, at each search corner: the search stack of the pick's cell
# with ml at the mean of vdd and the trip point, and the capacitance of ml[0] in the extracted array
# from vdd to the trip point; returns {prepared requests}. RUNS holds the first round's figures.
# A count that finds no extracted array stops here, as at a run not made yet.
proc sweep::array_second {spec data runs base} {
    variable root
    variable extracted
    set path [file join $root $extracted]
    if {![file isfile $path]} {
        set message "sweep: no extracted array $path (make layout, then signoff extract\
            signoff/bcam16.toml bcam16x16)"
        if {$sweep::state(count_only)} {
            return -code error -errorcode {SWEEP UNKNOWN} $message
        }
        error $message
    }
    set text [ngspice::read_file $path]
    extracted_check $text [dict get $data sizes] [dict get $spec periphery] $path
    set dir [file join $base array [data_name $data]]
    file mkdir $dir
    set copy [file join $dir bcam16x16_ml0.spice]
    set f [open $copy w]
    puts $f [netlist::add_port $text bcam16x16 ml\[0\]]
    close $f
    set copy_text [ngspice::read_file $copy]
    set vdd [dict get $spec vdd]
    set prepared [dict create]
    set requests {}
    foreach c [lindex [array_corners $spec] 1] {
        set trip [expr {[dict get $runs [list array sense_trip $c] trip_mv] / 1000.0}]
        dict set prepared stack_$c [dict merge $data [dict create \
            params [list ml_level [format %.5f [expr {($vdd + $trip) / 2}]]]]]
        dict set prepared cap_$c [dict merge $data [dict create netlist $copy text $copy_text \
            params [list ml_end [format %.5f $trip]]]]
        lappend requests [list stack_$c search_stack $c] [list cap_$c ml_cap $c]
    }
    return [list $prepared $requests]
}

# an error unless the devices on ml[0] of the extracted array TEXT at PATH are those of the pick:
# the m3 of every column (gate on a node g) with the cell's m3 flavour, length and total width,
# and the sense's precharge (gate mlpre_b) with its own
proc sweep::extracted_check {text sizes periphery path} {
    set m3 [dict get $sizes m3]
    set pre [leakage::periphery_device $periphery ml_sense pre]
    set found [dict create m3 {} pre {}]
    foreach line [netlist::lines $text] {
        set t [netlist::transistor $line]
        if {![llength $t]} { continue }
        lassign $t name d g s b model params
        if {$d ne "ml\[0\]" && $s ne "ml\[0\]"} { continue }
        set w ""
        set l ""
        foreach p $params {
            regexp -nocase {^w=(\S+)$} $p -> w
            regexp -nocase {^l=(\S+)$} $p -> l
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "sweep: $path: $name on ml\[0\] has no plain W and L: $line"
        }
        if {[regexp {_g$} $g]} {
            dict lappend found m3 [list $model $w $l]
        } elseif {$g eq "mlpre_b"} {
            dict lappend found pre [list $model $w $l]
        }
    }
    foreach {key size count} [list m3 $m3 $leakage::row_cells pre $pre 1] {
        lassign $size flavour w l nf
        set devices [dict get $found $key]
        set width 0.0
        set why {}
        foreach device $devices {
            lassign $device model dw dl
            if {$model ne "sky130_fd_pr__$flavour" || abs($dl - $l) > 1e-6} {
                lappend why "$model L $dl"
            }
            set width [expr {$width + $dw}]
        }
        if {![llength $devices] || [llength $why]
            || abs($width - $count * $w * $nf) > 1e-6 * $count} {
            set models [expr {[llength $why] ? " ([join [lsort -unique $why] {, }])" : ""}]
            error "sweep: the extracted array $path is not of the pick: its $key on ml\[0\] is\
                [llength $devices] device(s) of [format %.3f $width] um in all$models, against\
                $count of $flavour, $nf x $w um by $l um (make layout, then signoff extract\
                signoff/bcam16.toml bcam16x16, on the pick's sizing)"
        }
    }
}

# run folder of a recorded run of BENCH at CORNER on DATA; an error when the record holds none
proc sweep::recorded_dir {spec bench data corner} {
    set dir [run_dir $spec $bench $data $corner]
    if {$dir eq ""} { error "sweep: the record holds no run of $bench at $corner" }
    return $dir
}

# the flavours of the array's devices: the cell's, the footer's and the periphery's, each once
proc sweep::array_flavours {spec sizes footer} {
    set out [lmap {d size} $sizes { lindex $size 0 }]
    lappend out [lindex $footer 0]
    dict for {block devices} [dict get $spec periphery] {
        dict for {d device} $devices { lappend out [dict get $device flavour] }
    }
    return [lsort -unique $out]
}

# an error naming CORNER when the array's leakage run FIGURES in DIR lost a stored bit or left a
# match line off its rail, since the figures of such a run are not those of the array at rest
proc sweep::array_leak_check {corner figures dir} {
    set why {}
    foreach {key what} {lost_bits "cell(s) lost their stored bit" floating_ml
                        "match line(s) floated off their rail"} {
        set n [dict get $figures $key]
        if {![regexp $ngspice::number $n]} { error "sweep: $key '$n' of the array at $corner" }
        if {$n != 0} { lappend why "[format %g $n] $what" }
    }
    if {[llength $why]} {
        error "sweep: the array's leakage run at $corner is void: [join $why { and }] (run\
            [file tail $dir])"
    }
}

# hand time of the match line's fall, ns: C_ML_FF (fF) discharged from VDD (V) to the trip point
# TRIP_MV (mV) by the stack current STACK_UA (uA)
proc sweep::ml_fall {c_ml_ff vdd trip_mv stack_ua} {
    foreach {name value} [list C_ml $c_ml_ff vdd $vdd trip $trip_mv I_stack $stack_ua] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sweep: $name '$value' is not a figure above 0"
        }
    }
    set swing [expr {$vdd - $trip_mv / 1000.0}]
    if {$swing <= 0} { error "sweep: the trip point $trip_mv mV is not under vdd $vdd V" }
    return [expr {$c_ml_ff * 1e-15 * $swing / ($stack_ua * 1e-6) * 1e9}]
}

# HAND / BENCH, the hand time of the match line's fall over the search bench's delay_ns - g_ns at
# CORNER; an error when they differ by more than the search factor either way
proc sweep::search_check {corner hand bench} {
    variable search_factor
    foreach {name value} [list "the hand time" $hand "delay_ns - g_ns" $bench] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sweep: $name '$value' at $corner is not a time above 0"
        }
    }
    set ratio [expr {$hand / $bench}]
    if {$ratio > $search_factor || $ratio < 1.0 / $search_factor} {
        error [format "sweep: the hand time of the match line's fall at %s, %.3f ns, and the\
            search bench's delay_ns - g_ns, %.3f ns, differ by more than a factor of %g (ratio\
            %.3f)" $corner $hand $bench $search_factor $ratio]
    }
    return $ratio
}

# the array's figures for the characterisation: the leakage deck beside leakage::array at each of
# its corners, the trip point and the sl drive at every corner, and the search with the hand time
# of the match line's fall; an error when a leakage run lost a bit or left an ml floating, or when
# the hand time and the bench's disagree by more than the search factor
proc sweep::array_result {spec array runs second} {
    lassign [array_corners $spec] leak_corners search_corners
    set out [dict create leakage {} trips {} drives {} search {}]

    # leakage by ngspice and by hand
    set flavours [array_flavours $spec [dict get $array sizes] [dict get $array footer]]
    foreach c $leak_corners {
        set m [dict get $runs [list array array_leak $c]]
        set dir [recorded_dir $spec array_leak $array $c]
        array_leak_check $c $m $dir
        set corner [spec::corner $spec $c]
        set hand [leakage::array [dict get $array sizes] [dict get $array footer] \
            [dict get $spec periphery] $corner [dict get $spec vdd] [dict get $spec vret] \
            [list per_footer [dict get $spec cells_per_footer]]]
        dict set out leakage $c [dict create figures $m hand $hand \
            error [leakage::corner_error $flavours $c] dir $dir]
    }

    # trip point and drive at every corner
    foreach c [dict keys [dict get $spec corners]] {
        foreach {key bench} {trips sense_trip drives sl_drive} {
            dict set out $key $c [dict create figures [dict get $runs [list array $bench $c]] \
                dir [recorded_dir $spec $bench $array $c]]
        }
    }

    # search and the hand time of the match line's fall
    foreach c $search_corners {
        set search [dict get $runs [list array search $c]]
        set stack [dict get $runs [list stack_$c search_stack $c]]
        set cap [dict get $runs [list cap_$c ml_cap $c]]
        set trip [dict get $runs [list array sense_trip $c] trip_mv]
        set hand [ml_fall [dict get $cap c_ml_ff] [dict get $spec vdd] $trip \
            [dict get $stack stack_ua]]
        set bench [expr {[dict get $search delay_ns] - [dict get $search g_ns]}]
        set ratio [search_check $c $hand $bench]
        dict set out search $c [dict create search $search stack $stack cap $cap trip_mv $trip \
            hand_ns $hand bench_ns $bench ratio $ratio \
            search_dir [recorded_dir $spec search $array $c] \
            stack_dir [recorded_dir $spec search_stack [dict get $second stack_$c] $c] \
            cap_dir [recorded_dir $spec ml_cap [dict get $second cap_$c] $c]]
    }
    return $out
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
