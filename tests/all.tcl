# ==================================================================================================
# all.tcl -- test suite runner, test files in parallel tclsh processes
# ==================================================================================================

# --- suite set-up ---------------------------------------------------------------------------------
package require tcltest 2.5
namespace eval ::drovel_tests {
    variable here  [file normalize [file dirname [info script]]]
    variable root  [file dirname $here]
    variable build [file join $root build tests]
    # files ended and files running
    variable files   [dict create]
    variable running [dict create]
    variable ended   0
    variable listed  {}
}
source [file join $::drovel_tests::root drovel lib slots.tcl]

file mkdir [file join $::drovel_tests::build tmp]
::tcltest::configure -testdir $::drovel_tests::here -file *.test \
    -tmpdir [file join $::drovel_tests::build tmp] -verbose {body pass skip error}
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

# outcome of every test from the verbose output, and the file's tcltest summary {total passed
# skipped failed}, or "" when it printed none
proc ::drovel_tests::tally {text} {
    set r [dict create passed {} failed {} skipped {} summary {}]
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> n]} {
            dict lappend r passed $n
        } elseif {[regexp {^==== (\S+) FAILED} $line -> n]} {
            dict lappend r failed $n
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> n]} {
            dict lappend r skipped $n
        } elseif {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> total passed skipped failed]} {
            dict set r summary [list $total $passed $skipped $failed]
        }
    }
    return $r
}

# --- options --------------------------------------------------------------------------------------

# test files at once: DROVEL_JOBS, else the machine-wide slots free now, at least one
proc ::drovel_tests::jobs {} {
    if {[info exists ::env(DROVEL_JOBS)]} {
        set n $::env(DROVEL_JOBS)
        if {![regexp {^[1-9][0-9]*$} $n]} { error "DROVEL_JOBS '$n' is not a positive integer" }
        return [list $n DROVEL_JOBS]
    }
    return [list [expr {max(1, [slots::free])}] "slots free now"]
}

# tcltest options of a child: those set here, with TMPDIR as its temporary folder
proc ::drovel_tests::child_options {tmpdir} {
    set options {}
    foreach option [::tcltest::configure] {
        if {$option in {-outfile -tmpdir -file -notfile -singleproc}} { continue }
        set value [::tcltest::configure $option]
        if {$value eq $::tcltest::DefaultValue($option)} { continue }
        lappend options $option $value
    }
    return [list {*}$options -tmpdir $tmpdir]
}

# --- one test file --------------------------------------------------------------------------------

# text of PATH, "" when it is missing
proc ::drovel_tests::slurp {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# FILE started in its own tclsh, holding SLOT
# The child runs under bash's time keyword, whose user and sys times include every process that
# the child waited for, ngspice among them.
proc ::drovel_tests::start {file slot} {
    variable build
    variable running
    set name [file tail $file]
    set dir [file join $build files [file rootname $name]]
    set tmpdir [file join [::tcltest::configure -tmpdir] [file rootname $name]]
    file delete -force $dir
    file mkdir [file join $dir slots] $tmpdir
    set script {
        TIMEFORMAT='%3U %3S'
        dir=$1
        shift
        { time "$@" < /dev/null > "$dir/output.txt" 2> "$dir/errors.txt"; } 2> "$dir/times.txt"
    }
    # The child gets a slot folder of its own, so that a drovel or ngspice run inside a test
    # takes its slot there and never waits on the machine-wide slots that this runner holds.
    set command [list env DROVEL_JOBS=1 DROVEL_SLOTS=[file join $dir slots] \
        bash -c $script bash $dir [info nameofexecutable] $file {*}[child_options $tmpdir]]
    set chan [open |[list {*}$command 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::drovel_tests::finished $chan $name]
    dict set running $name [dict create dir $dir slot $slot start [clock milliseconds] notes ""]
}

# end of the file NAME: its counts judged, its block printed and its slot given back
proc ::drovel_tests::finished {chan name} {
    variable running
    variable files
    variable ended
    set notes [dict get $running $name notes]
    append notes [read $chan]
    dict set running $name notes $notes
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $msg }
        }
    }
    set run [dict get $running $name]
    set wall [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    if {[catch {slots::give [dict get $run slot]} msg]} { dict append run notes "\n$msg" }
    dict unset running $name

    set dir [dict get $run dir]
    set output [slurp [file join $dir output.txt]]
    set errors [slurp [file join $dir errors.txt]]
    set record [judge $name $status $output $errors [slurp [file join $dir times.txt]] $wall]
    dict set files $name $record

    # one block a file
    puts $name
    set output [string trimright $output \n]
    if {$output ne ""} { puts $output }
    set errors [string trimright $errors \n]
    if {$errors ne ""} { puts "stderr of $name:\n$errors" }
    set notes [string trim [dict get $run notes]]
    if {$notes ne ""} { puts $notes }
    puts [format "%s: %d pass, %d fail, %d %s; %.2f min wall, %.2f min CPU" $name \
        [dict get $record pass] [dict get $record fail] [dict get $record listed] \
        [expr {[dict get $record listed] == 1 ? "listed miss" : "listed misses"}] \
        [expr {$wall / 60.0}] [expr {[dict get $record cpu] / 60.0}]]
    flush stdout
    incr ended
}

# counts and report lines of the file NAME, from its exit STATUS, OUTPUT, ERRORS, TIMES and WALL
# Skips and test file errors count as failures here. A missing ngspice or xschem skips its tests,
# so it fails the suite.
proc ::drovel_tests::judge {name status output errors times wall} {
    variable listed
    set t [tally $output]
    set r [dict create pass 0 fail 0 listed 0 wall $wall cpu 0.0 \
        miss_passed {} miss {} failed {} skipped {} error {}]

    # test cases
    # A listed miss that passes fails the suite, so that its row is removed.
    foreach n [dict get $t passed] {
        if {$n in $listed} {
            dict lappend r miss_passed $n
            dict incr r fail
        } else {
            dict incr r pass
        }
    }
    foreach n [dict get $t failed] {
        if {$n in $listed} {
            dict lappend r miss $n
            dict incr r listed
        } else {
            dict lappend r failed $n
            dict incr r fail
        }
    }
    foreach n [dict get $t skipped] {
        dict lappend r skipped $n
        dict incr r fail
    }

    # the file as a whole
    set problems {}
    if {$status ne "0"} {
        if {[string is integer -strict $status] && $status > 128} {
            lappend problems "exited with status $status (signal [expr {$status - 128}])"
        } elseif {[string is integer -strict $status]} {
            lappend problems "exited with status $status"
        } else {
            lappend problems $status
        }
    }
    if {[string trim $errors] ne ""} {
        lappend problems "wrote to stderr: [lindex [split [string trim $errors] \n] 0]"
    }
    set summary [dict get $t summary]
    if {$summary eq ""} {
        lappend problems "printed no tcltest summary"
    } elseif {[lindex $summary 3] != [llength [dict get $t failed]]} {
        lappend problems "its tcltest summary counts [lindex $summary 3] failed, its test lines\
            [llength [dict get $t failed]]"
    }
    set cpu [regexp -all -inline -line {^([0-9.]+) ([0-9.]+)$} $times]
    if {[llength $cpu]} {
        dict set r cpu [expr {[lindex $cpu end-1] + [lindex $cpu end]}]
    } else {
        lappend problems "no CPU time from bash"
    }
    if {[llength $problems]} {
        dict set r error "$name: [join $problems {; }]"
        dict incr r fail
    }
    return $r
}

# --- runner ---------------------------------------------------------------------------------------

# every selected file run, at most JOBS at once, each holding a machine-wide slot
proc ::drovel_tests::run {selected jobs} {
    variable running
    variable files
    variable ended
    set queue $selected
    set waits 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set slot [slots::take]
            if {$slot eq ""} { break }
            start [lindex $queue 0] $slot
            set queue [lrange $queue 1 end]
            set waits 0
        }
        if {[dict size $running]} {
            vwait ::drovel_tests::ended
        } elseif {[incr waits] > $slots::tries} {
            foreach f $queue {
                dict set files [file tail $f] [dict create pass 0 fail 1 listed 0 wall 0.0 \
                    cpu 0.0 miss_passed {} miss {} failed {} skipped {} \
                    error "[file tail $f]: not run, no slot of [slots::folder] came free"]
            }
            set queue {}
        } else {
            after $slots::pause_ms
        }
    }
}

# final report of the files run, the tally last; the exit code
proc ::drovel_tests::report {elapsed jobs} {
    variable files
    variable build
    set passed 0
    set failed 0
    set wall 0.0
    set cpu 0.0
    set names [lsort [dict keys $files]]
    foreach {key text} {
        miss_passed "listed miss passed, remove its row from signoff/pending: "
        miss        "listed miss (excused by name): "
        failed      "failed: "
        skipped     "skipped, counted as failed: "
    } {
        foreach name $names {
            foreach n [dict get $files $name $key] { puts "$text$n ($name)" }
        }
    }
    foreach name $names {
        set r [dict get $files $name]
        if {[dict get $r error] ne ""} {
            puts "test file error, counted as failed: [dict get $r error]"
        }
        incr passed [dict get $r pass]
        incr failed [dict get $r fail]
        set wall [expr {$wall + [dict get $r wall]}]
        set cpu [expr {$cpu + [dict get $r cpu]}]
    }
    if {$passed + $failed == 0} {
        puts "no test ran, counted as failed"
        incr failed
    }

    # files.tsv
    # build/tests/files.tsv is a header line, then one line a file, tab-separated: file, passed,
    # failed, listed misses, wall seconds, CPU seconds.
    set f [open [file join $build files.tsv] w]
    puts $f [join {file passed failed {listed misses} {wall seconds} {CPU seconds}} \t]
    foreach name $names {
        set r [dict get $files $name]
        puts $f [format "%s\t%d\t%d\t%d\t%.2f\t%.2f" $name [dict get $r pass] [dict get $r fail] \
            [dict get $r listed] [dict get $r wall] [dict get $r cpu]]
    }
    close $f

    puts [format "%d test files: %.2f min wall, %.2f min CPU in all; %.2f min elapsed, at most %d\
        at once" [llength $names] [expr {$wall / 60.0}] [expr {$cpu / 60.0}] \
        [expr {$elapsed / 60.0}] $jobs]
    # always the last line printed
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

# --- main -----------------------------------------------------------------------------------------
set ::drovel_tests::listed \
    [::drovel_tests::misses [file join $::drovel_tests::root signoff pending]]
set begun [clock milliseconds]
if {[catch {::drovel_tests::jobs} jobs]} {
    puts "$jobs, no test run"
    puts "0 passed, 1 failed"
    exit 1
}
lassign $jobs jobs source
set selected [lsort -unique [::tcltest::getMatchingFiles]]
puts "Tests located in:  [::tcltest::testsDirectory]"
puts "Temporary files stored in [::tcltest::configure -tmpdir]"
puts "[llength $selected] test files, at most $jobs at once ($source)"
flush stdout
if {[catch {::drovel_tests::run $selected $jobs} msg]} {
    puts "runner error: $msg"
    puts "0 passed, 1 failed"
    exit 1
}
exit [::drovel_tests::report [expr {([clock milliseconds] - $begun) / 1000.0}] $jobs]
