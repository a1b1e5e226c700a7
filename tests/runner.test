# ==================================================================================================
# runner.test -- the suite fails when it should
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

# text of the file PATH
proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# {exit_code lines files.tsv} of the runner in a scratch project holding the sizing suite and the
# test files FILES (name text ...), run with the variables ENV, the rows PENDING and the runner's
# OPTIONS
proc scratch_run {name files {env {}} {pending ""} {options {}}} {
    set dir [file join [temporaryDirectory] runner_$name]
    file delete -force $dir
    file mkdir [file join $dir tests] [file join $dir design] [file join $dir signoff] \
        [file join $dir drovel lib]
    foreach f {all.tcl common.tcl sizing.test} {
        file copy [file join $::root tests $f] [file join $dir tests $f]
    }
    file copy [file join $::root design sizing.tcl] [file join $dir design sizing.tcl]
    file copy [file join $::root drovel lib slots.tcl] [file join $dir drovel lib slots.tcl]
    set f [open [file join $dir signoff pending] w]; puts -nonewline $f $pending; close $f
    foreach {file text} $files {
        set f [open [file join $dir tests $file] w]; puts $f $text; close $f
    }
    # slot folder of the scratch runner
    set run_env [list DROVEL_SLOTS=[file join $dir slots] {*}$env]
    set rc [catch {exec env {*}$run_env [info nameofexecutable] [file join $dir tests all.tcl] \
        {*}$options 2>@1} out]
    set lines [split [string trimright $out \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    set tsv [file join $dir build tests files.tsv]
    set table [expr {[file exists $tsv] ? [string trimright [read_text $tsv] \n] : ""}]
    file delete -force $dir
    return [list [expr {$rc ? 1 : 0}] $lines $table]
}

# {failed last_line} of the runner and the sizing suite in a scratch project, with NAME.test added
proc scratch_suite {name extra {pending ""}} {
    lassign [scratch_run $name [list $name.test $extra] {} $pending] rc lines
    return [list $rc [lindex $lines end]]
}

set head "# Deliberate test bug: a case that must make the suite fail.\nsource \[file join \[file dirname \[info script\]\] common.tcl\]\n"

test runner-fail {a failing case fails the suite} -body {
    scratch_suite bug "$head\ntest bug-1 {deliberate test bug} -body {expr 1} -result 2\ncleanupTests"
} -result {1 {8 passed, 1 failed}}

test runner-skip {a skipped case counts as failed} -body {
    scratch_suite skip "$head\ntest skip-1 {deliberate test bug: never runs} -constraints noSuchTool -body {expr 1} -result 1\ncleanupTests"
} -result {1 {8 passed, 1 failed}}

test runner-error {a test file that cannot be read fails the suite} -body {
    scratch_suite garbled "$head\ntest garbled-1 {deliberate test bug: unbalanced} -body \{expr 1"
} -result {1 {8 passed, 1 failed}}

test runner-miss {a failing case listed as drovel:miss:NAME is excused by that name only} -body {
    scratch_suite miss "$head\ntest miss-1 {deliberate test bug, listed} -body {expr 1} -result 2\ntest miss-2 {deliberate test bug, not listed} -body {expr 1} -result 2\ncleanupTests" \
        "drovel:miss:miss-1   deliberate test bug, listed as a miss\n"
} -result {1 {8 passed, 1 failed}}

test runner-miss-only {with every failing case listed, the suite passes} -body {
    scratch_suite missonly "$head\ntest miss-1 {deliberate test bug, listed} -body {expr 1} -result 2\ncleanupTests" \
        "drovel:miss:miss-1   deliberate test bug, listed as a miss\n"
} -result {0 {8 passed, 0 failed}}

test runner-miss-passes {a listed miss that passes fails the suite, so that its row goes} -body {
    scratch_suite missok "$head\ntest miss-1 {passes although listed} -body {expr 1} -result 1\ncleanupTests" \
        "drovel:miss:miss-1   listed but passing\n"
} -result {1 {8 passed, 1 failed}}

test runner-clean {the copied suite alone passes} -body {
    scratch_suite clean "$head\ntest clean-1 {passes} -body {expr 1} -result 1\ncleanupTests"
} -result {0 {9 passed, 0 failed}}

# --- parallel files -------------------------------------------------------------------------------

set common "source \[file join \[file dirname \[info script\]\] common.tcl\]\n"

# test file that prints when it starts and ends, a second apart
proc probe {tag} {
    join [list "# Overlap probe: prints the times it starts and ends." $::common \
        "puts \"start $tag \[clock milliseconds\]\"" "after 1000" \
        "puts \"end $tag \[clock milliseconds\]\"" \
        "test probe-$tag {passes} -body {expr 1} -result 1" cleanupTests] \n
}

# 1 when the two probes of LINES ran at once
proc overlap {lines} {
    foreach line $lines {
        if {[regexp {^(start|end) (a|b) (\d+)$} $line -> what tag ms]} { set t($what,$tag) $ms }
    }
    expr {$t(start,a) < $t(end,b) && $t(start,b) < $t(end,a)}
}

# file names of the per-file lines of LINES
proc file_lines {lines} {
    set re {^(\S+\.test): \d+ pass, \d+ fail, \d+ listed miss(es)?; [0-9.]+ min wall, [0-9.]+ min CPU$}
    set names {}
    foreach line $lines {
        if {[regexp $re $line -> name]} { lappend names $name }
    }
    return $names
}

test runner-exit {a file that exits in the middle fails the suite and is named} -body {
    lassign [scratch_run exit [list exit.test "$head\ntest exit-1 {passes before the exit} -body {expr 1} -result 1\nexit 3\ntest exit-2 {never runs} -body {expr 1} -result 1\ncleanupTests"]] rc lines
    list $rc [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^test file error, counted as failed: exit\.test: exited with status 3}]]
} -result {1 {9 passed, 1 failed} 1}

test runner-parallel {with DROVEL_JOBS=2, two files run at once} -body {
    lassign [scratch_run parallel [list probe_a.test [probe a] probe_b.test [probe b]] \
        {DROVEL_JOBS=2}] rc lines
    list $rc [overlap $lines] [lindex $lines end]
} -result {0 1 {10 passed, 0 failed}}

test runner-serial {with DROVEL_JOBS=1, one file runs at a time} -body {
    lassign [scratch_run serial [list probe_a.test [probe a] probe_b.test [probe b]] \
        {DROVEL_JOBS=1}] rc lines
    list $rc [overlap $lines] [lindex $lines end]
} -result {0 0 {10 passed, 0 failed}}

test runner-jobs-refused {DROVEL_JOBS of 0 or x is refused before any file runs} -body {
    set result {}
    foreach jobs {0 x} {
        lassign [scratch_run jobs_$jobs {} [list DROVEL_JOBS=$jobs]] rc lines
        lappend result $rc [lindex $lines end] \
            [llength [lsearch -all $lines "DROVEL_JOBS '$jobs' is not a positive integer*"]] \
            [llength [file_lines $lines]]
    }
    set result
} -result {1 {0 passed, 1 failed} 1 0 1 {0 passed, 1 failed} 1 0}

test runner-file-lines {one per-file line a file, the tally last, files.tsv a line a file} -body {
    lassign [scratch_run lines [list clean.test "$common\ntest clean-1 {passes} -body {expr 1} -result 1\ncleanupTests" \
        miss.test "$head\ntest miss-1 {deliberate test bug, listed} -body {expr 1} -result 2\ncleanupTests"] \
        {DROVEL_JOBS=2} "drovel:miss:miss-1   deliberate test bug, listed as a miss\n"] rc lines table
    set rows [lmap row [lrange [split $table \n] 1 end] {
        set fields [split $row \t]
        set numbers [lmap x [lrange $fields 1 end] { string is double -strict $x }]
        list {*}[lrange $fields 0 3] [expr {[llength $fields] == 6 && 0 ni $numbers}]
    }]
    list $rc [lsort [file_lines $lines]] [lindex $lines end] [lindex [split $table \n] 0] $rows
} -result [list 0 {clean.test miss.test sizing.test} {9 passed, 0 failed} \
    "file\tpassed\tfailed\tlisted misses\twall seconds\tCPU seconds" \
    {{clean.test 1 0 0 1} {miss.test 0 0 1 1} {sizing.test 8 0 0 1}}]

test runner-select {-file selects the files run, and a pattern that selects none fails} -body {
    set files [list clean.test "$common\ntest clean-1 {passes} -body {expr 1} -result 1\ncleanupTests"]
    lassign [scratch_run select $files {} "" {-file sizing.test}] rc1 lines1
    lassign [scratch_run select_none $files {} "" {-file nosuch*.test}] rc2 lines2
    list $rc1 [lindex $lines1 end] $rc2 [lindex $lines2 end]
} -result {0 {8 passed, 0 failed} 1 {0 passed, 1 failed}}

cleanupTests
