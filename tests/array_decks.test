# ==================================================================================================
# array_decks.test -- stored words, deck blocks and the droop bench's trip points
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root bench array_data.tcl]
source [file join $::root bench droop_trip.tcl]
source [file join $::root drovel lib ngspice.tcl]

set work [file join [temporaryDirectory] array_decks]
file delete -force $work
file mkdir $work

# --- tools ----------------------------------------------------------------------------------------

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# lines of DECK that start with PREFIX
proc deck_lines {deck prefix} {
    set out {}
    foreach line [split [slurp [file join $::root bench $deck]] \n] {
        if {[string match "$prefix*" $line]} { lappend out $line }
    }
    return $out
}

# bits of row I of PATTERN, column 0 first
proc word {pattern i} {
    lmap j {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { array_data::bit $pattern $i $j }
}

# columns where row I of search differs from KEY
proc misses {key i} {
    set n 0
    for {set j 0} {$j < 16} {incr j} {
        if {[array_data::bit search $i $j] != [array_data::key $key $j]} { incr n }
    }
    return $n
}

# a run folder as signoff leaves it: DECK_HEADER lines and a run.log with LOG
proc run_folder {name header log} {
    set dir [file join $::work $name]
    file mkdir $dir
    set f [open [file join $dir run.sp] w]
    puts $f [join $header \n]
    close $f
    set f [open [file join $dir run.log] w]
    puts -nonewline $f $log
    close $f
    return $dir
}

# --- stored words ---------------------------------------------------------------------------------

test array-words-match {the key matches row 0 alone and misses every other row in 8 or 16 bits} -body {
    set counts {}
    for {set i 0} {$i < 16} {incr i} { lappend counts [misses match $i] }
    set counts
} -result {0 16 8 16 8 16 8 16 8 16 8 16 8 16 8 16}

test array-words-miss {the missing key differs from row 0 in column 0 alone} -body {
    set cols {}
    for {set j 0} {$j < 16} {incr j} {
        if {[array_data::bit search 0 $j] != [array_data::key miss $j]} { lappend cols $j }
    }
    list $cols [misses miss 1] [misses miss 2]
} -result {0 15 9}

test array-words-checkerboard {the checkerboard alternates along rows and columns} -body {
    list [word checkerboard 0] [word checkerboard 1]
} -result {{1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}}

test array-words-garbled {an unknown pattern, key or kind fails} -body {
    list [catch {array_data::bit stripes 0 0} a] $a [catch {array_data::key half 0} b] $b \
        [catch {array_data::lines .ics search} c] $c
} -result {1 {array_data: no pattern 'stripes' (search, checkerboard)} 1 {array_data: no key 'half' (match, miss)} 1 {array_data: kind '.ics' is not .ic or .nodeset}}

test array-ic-q-only {.ic sets q of each of the 256 cells once; .nodeset sets q and qb} -body {
    set ic [join [array_data::lines .ic search]]
    set ns [join [array_data::lines .nodeset checkerboard]]
    list [regexp -all {\.q\)=} $ic] [regexp -all {\.qb\)=} $ic] [regexp -all {\.q\)=} $ns] \
        [regexp -all {\.qb\)=} $ns]
} -result {256 0 256 256}

# --- the decks hold the generator's blocks --------------------------------------------------------

test array-decks-blocks {search, droop and leakage hold the generator's blocks unchanged} -body {
    list [expr {[deck_lines search.sp .ic] eq [array_data::lines .ic search]}] \
        [expr {[deck_lines droop.sp .ic] eq [array_data::lines .ic search]}] \
        [expr {[deck_lines leakage.sp .nodeset] eq [array_data::lines .nodeset checkerboard]}] \
        [expr {[lmap l [deck_lines leakage.sp {  let held\[}] {string trim $l}] \
            eq [array_data::held_lines checkerboard]}]
} -result {1 1 1 1}

test array-decks-keys {the search deck's s pins carry the missing key, the droop deck's the match} -body {
    set out {}
    foreach {deck key} {search.sp miss droop.sp match} {
        set text [slurp [file join $::root bench $deck]]
        regexp -line {^xdut [^\n]*\n\+ ([^\n]*)} $text -> pins
        lappend out [expr {$pins eq [join [array_data::key_nodes $key]]}]
    }
    set out
} -result {1 1}

# --- droop margin ---------------------------------------------------------------------------------

test droop-margin-higher-trip {the higher trip point counts, in either order} -body {
    list [dict get [droop_trip::margin 1800 790 750] margin_mv] \
        [dict get [droop_trip::margin 1800 750 790] margin_mv]
} -result {1010 1010}

test droop-printed {a figure printed twice, not at all or garbled fails} -body {
    list [catch {droop_trip::printed "a = 1\na = 2\n" a} m1] $m1 \
        [catch {droop_trip::printed "b = 1\n" a} m2] $m2 \
        [catch {droop_trip::printed "a = 1x\n" a} m3] $m3 [droop_trip::printed "a = 1.5e3\n" a]
} -result {1 {droop_trip: the run printed a 2 times, not once} 1 {droop_trip: the run printed a 0 times, not once} 1 {droop_trip: a = '1x' is not a number} 1.5e3}

test droop-header-missing {a deck without its cells or without vdd fails} -body {
    list [catch {droop_trip::header ".param vdd=1.8\nV1 a 0 1\n" /x} m1] $m1 \
        [catch {droop_trip::header ".param vret=0.9\n.include cells.spice\n" /x} m2] $m2
} -result {1 {droop_trip: the run's deck has no .include of cells.spice} 1 {droop_trip: the run's deck sets no vdd before its cells}}

test droop-trip-run {the post script sweeps ml_sense, and its trip point matches a DC sweep in the deck} -body {
    set corner [ngspice::corner tt_27]
    set cells [file join $::root build netlist ml_sense.spice]
    if {![file exists $cells]} { error "no $cells (make netlists)" }
    lassign [ngspice::header $corner] kit params
    set header [list "* run at tt_27" {*}$kit {*}$params ".include cells.spice"]
    set dir [run_folder trip_tt $header "ml_min_mv = 1800.0\n"]
    file copy -force $cells [file join $dir cells.spice]
    set figures [droop_trip::figures $dir]
    # the same sweep by hand: an inverter pair's trip lies between a third and two thirds of vdd
    set nom [dict get $figures trip_nom_mv]
    set low [dict get $figures trip_low_mv]
    list [expr {$nom > 600 && $nom < 1200}] [expr {$low < $nom}] \
        [expr {abs([dict get $figures margin_mv] - (1800.0 - $nom)) < 1e-6}]
} -result {1 1 1}

test droop-trip-no-log {a run folder without the deck's log fails} -body {
    set dir [file join $::work empty]
    file mkdir $dir
    list [catch {droop_trip::figures $dir} msg] [string match "droop_trip: can't read*run.log" $msg]
} -result {1 1}

cleanupTests
