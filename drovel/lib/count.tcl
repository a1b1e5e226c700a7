# ==================================================================================================
# count.tcl -- the table of drovel size --count
# ==================================================================================================

namespace eval count {}

# --- layout ---------------------------------------------------------------------------------------

# lines of a table: ROWS are lists of cells, GROUPS {column span title} head the columns above
# them; every column is as wide as its widest cell or its share of a title, two blanks apart
proc count::table {groups rows} {
    set widths {}
    foreach row $rows {
        for {set i 0} {$i < [llength $row]} {incr i} {
            set n [string length [lindex $row $i]]
            if {$i >= [llength $widths]} {
                lappend widths $n
            } elseif {$n > [lindex $widths $i]} {
                lset widths $i $n
            }
        }
    }

    # a title wider than its columns widens the last of them
    foreach group $groups {
        lassign $group first span title
        set last [expr {$first + $span - 1}]
        set have [expr {[tcl::mathop::+ {*}[lrange $widths $first $last]] + 2 * ($span - 1)}]
        if {[string length $title] > $have} {
            lset widths $last [expr {[lindex $widths $last] + [string length $title] - $have}]
        }
    }

    set offsets {}
    set at 2
    foreach w $widths {
        lappend offsets $at
        incr at [expr {$w + 2}]
    }
    set head ""
    foreach group $groups {
        lassign $group first span title
        set head [format "%-*s%s" [lindex $offsets $first] $head $title]
    }
    set lines [list $head]
    foreach row $rows {
        set line "  "
        foreach cell $row w $widths { append line [format "%-*s  " $w $cell] }
        lappend lines [string trimright $line]
    }
    return $lines
}

# TEXT in lines of at most 100 characters, the first indented by two blanks, the others by four
proc count::note {text} {
    set out {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        set indent [expr {[llength $out] ? "    " : "  "}]
        if {$line ne "" && [string length "$indent$line $word"] > 100} {
            lappend out $indent$line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend out [expr {[llength $out] ? "    " : "  "}]$line
    return $out
}

# --- the count -----------------------------------------------------------------------------------

# lines of drovel size's count: the expected runs and core-minutes of each stage, those in the
# record with their measured core-minutes, the new ones with their estimated core-minutes, the
# engine's bound and where each expectation comes from, then the wall minutes of the new runs at
# FREE slots. Stages past the walk on the record are expected from the committed sizing in the
# characterisation under OUT. A missing or garbled characterisation is an error when STRICT (for
# --count), else a note, so that a sizing still runs.
proc count::lines {counted workers free record_path dict_file out {strict 1}} {
    set at_once [expr {max(1, min($workers, $free))}]
    set rows [dict get $counted count]
    set reached [dict get $counted reached]

    # committed sizing, for the stages past the walk
    set document [file join $out doc characterisation.md]
    set committed ""
    set missing ""
    if {"" in [lmap r $rows { dict get $r from }]} {
        if {[catch {
            set committed [characterise::committed_runs $document]
            set sizing [record::figures_of [file join $out design sizing.tcl]]
            set same [expr {[dict get $sizing sha] eq [record::sha [ngspice::read_file $dict_file]]}]
            set rows [sweep::expected_rows $rows [dict get $committed stages]]
        } message options]} {
            if {$strict} { return -options $options $message }
            set committed ""
            set missing $message
        }
    }

    # table
    set cells [list [list "" runs core-minutes runs core-minutes runs core-minutes runs \
        core-minutes ""]]
    set keys {runs minutes reused measured new estimated bound bound_minutes}
    set total [dict create]
    foreach k $keys { dict set total $k 0 }
    foreach r $rows {
        set from [dict get $r from]
        if {$from eq ""} {
            foreach k {runs minutes reused measured new estimated} { dict set r $k "" }
        }
        set row [list [dict get $r stage]]
        foreach k $keys {
            set v [dict get $r $k]
            lappend row [cell $k $v]
            if {$v ne ""} { dict set total $k [expr {[dict get $total $k] + $v}] }
        }
        lappend cells [list {*}$row [dict get {record record committed characterisation "" -} $from]]
    }
    set row [list total]
    foreach k $keys { lappend row [cell $k [dict get $total $k]] }
    lappend cells $row
    set groups {{0 1 stage} {1 2 expected} {3 2 "in the record (measured)"}
                {5 2 "new (estimated)"} {7 2 bound} {9 1 from}}
    set lines [list "drovel size: expected runs and core-minutes of each stage, before any run"]
    lappend lines "  screen: hand equations at [dict get $counted points] points,\
        [dict get $counted kept] kept" ""
    lappend lines {*}[table $groups $cells] ""

    # sources
    set recorded [dict get $counted recorded]
    set held [expr {$recorded ? "the $recorded runs of $record_path"
                               : "an empty record ($record_path holds no run)"}]
    lappend lines {*}[note "record: the stages so marked are walked as drovel size walks them, on\
        $held."]
    set changed [dict get $counted changed]
    if {[dict size $changed]} {
        set n [tcl::mathop::+ {*}[dict values $changed]]
        set benches [join [lmap {b k} $changed { list $b $k }] ", "]
        lappend lines {*}[note "changed: $n of the new runs remake recorded runs whose bench or\
            netlist text has changed since ($benches), and the walk takes their recorded figures\
            as the expected ones."]
    }
    if {$committed ne ""} {
        set whose [expr {$same ? "" : ", a dict other than the one counted"}]
        set part [expr {$reached in $sweep::rounds
            ? ", and stage $reached to no fewer runs than the walk has seen in it" : ""}]
        lappend lines {*}[note "characterisation: the stages so marked are expected from the Runs\
            section of $document, the committed sizing of [dict get $committed dict] at\
            [dict get $committed source]$whose, each held to its bound$part. The walk stopped in\
            stage $reached, which needs runs that the record does not hold."]
    } elseif {$missing ne ""} {
        lappend lines {*}[note "no expectation past stage $reached, where the walk stopped:\
            $missing"]
    }
    lappend lines {*}[note "bound: the most runs that the engine makes in the stage, and their\
        core-minutes at the record's mean of each bench."]
    set how [expr {$missing ne "" ? "at least" : "about"}]
    lappend lines {*}[note [format "the new runs take %s %.1f wall minutes, %d at once (%d slots\
        free now, %d workers)." $how [expr {[dict get $total estimated] / $at_once}] $at_once \
        $free $workers]]
    return $lines
}

# text of a cell of KEY: a count of runs, or minutes to a tenth; "-" where nothing is known
proc count::cell {key value} {
    if {$value eq ""} { return - }
    if {[string match *minutes $key] || $key in {measured estimated}} {
        return [format %.1f $value]
    }
    return $value
}
