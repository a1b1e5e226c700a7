# ==================================================================================================
# runner.test -- the suite fails when it should
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

# {failed last_line} of the runner and the sizing suite in a scratch project, with NAME.test added
proc scratch_suite {name extra {pending ""}} {
    set dir [file join [temporaryDirectory] runner_$name]
    file delete -force $dir
    file mkdir [file join $dir tests] [file join $dir design] [file join $dir signoff]
    foreach f {all.tcl common.tcl sizing.test} {
        file copy [file join $::root tests $f] [file join $dir tests $f]
    }
    file copy [file join $::root design sizing.tcl] [file join $dir design sizing.tcl]
    set f [open [file join $dir signoff pending] w]; puts -nonewline $f $pending; close $f
    set f [open [file join $dir tests $name.test] w]; puts $f $extra; close $f
    set rc [catch {exec [info nameofexecutable] [file join $dir tests all.tcl] 2>@1} out]
    set lines [split [string trimright $out \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    file delete -force $dir
    return [list [expr {$rc ? 1 : 0}] [lindex $lines end]]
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

cleanupTests
