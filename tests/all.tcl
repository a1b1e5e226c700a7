# ==================================================================================================
# all.tcl -- test suite runner, each test file in its own tclsh
# ==================================================================================================

# --- suite set-up ---------------------------------------------------------------------------------
package require tcltest 2.5
namespace eval ::drovel_tests {
    variable here [file normalize [file dirname [info script]]]
    variable root [file dirname $here]
    variable log  [file join $root build tests all.out]
}
file mkdir [file dirname $::drovel_tests::log]
file delete $::drovel_tests::log

file mkdir [file join $::drovel_tests::root build tests tmp]
::tcltest::configure -testdir $::drovel_tests::here -file *.test -singleproc 0 \
    -tmpdir [file join $::drovel_tests::root build tests tmp] -verbose {body pass skip error}
if {[llength $argv]} { ::tcltest::configure {*}$argv }

# --- listed misses and the tally ------------------------------------------------------------------

# listed misses of signoff/pending
proc ::drovel_tests::misses {pending} {
    set names {}
    if {![file exists $pending]} { return $names }
    set f [open $pending]
    foreach line [split [read $f] \n] {
        if {[regexp {^drovel:miss:(\S+)\s} "$line " -> name]} { lappend names $name }
    }
    close $f
    return $names
}

# outcome of every test from the verbose output
proc ::drovel_tests::tally {text} {
    set r [dict create passed {} failed {} skipped {} errors {}]
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> n]} {
            dict lappend r passed $n
        } elseif {[regexp {^==== (\S+) FAILED} $line -> n]} {
            dict lappend r failed $n
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> n]} {
            dict lappend r skipped $n
        } elseif {[regexp {^Test file error: (.*)$} $line -> msg]} {
            dict lappend r errors $msg
        }
    }
    return $r
}

# --- runner ---------------------------------------------------------------------------------------

# tcltest's runner, judged here
# Skips and test file errors count as failures here, so tcltest's output is read back and counted.
# A missing ngspice or xschem skips its tests, so it fails the suite.
rename ::tcltest::runAllTests ::tcltest::DrovelOriginalRunAll
proc ::tcltest::runAllTests {} {
    ::tcltest::configure -outfile $::drovel_tests::log
    set rc [::tcltest::DrovelOriginalRunAll]
    ::tcltest::outputChannel stdout
    set f [open $::drovel_tests::log]
    set text [read $f]
    close $f
    puts -nonewline $text

    set t [::drovel_tests::tally $text]
    set misses [::drovel_tests::misses [file join $::drovel_tests::root signoff pending]]
    set passed 0
    set failed 0
    # A listed miss that passes fails the suite, so that its row is removed.
    foreach n [dict get $t passed] {
        if {$n in $misses} {
            puts "listed miss passed, remove its row from signoff/pending: $n"
            incr failed
        } else {
            incr passed
        }
    }
    foreach n [dict get $t failed] {
        if {$n in $misses} {
            puts "listed miss (excused by name): $n"
        } else {
            puts "failed: $n"
            incr failed
        }
    }
    foreach n [dict get $t skipped] {
        puts "skipped, counted as failed: $n"
        incr failed
    }
    foreach m [dict get $t errors] {
        puts "test file error, counted as failed: $m"
        incr failed
    }
    if {$passed + $failed == 0} {
        puts "no test ran, counted as failed"
        incr failed
    }
    if {$rc != 0 && $failed == 0 && [llength [dict get $t failed]] == 0} {
        puts "tcltest reported a failure that no test line shows, counted as failed"
        incr failed
    }
    # always the last line printed
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

exit [tcltest::runAllTests]
