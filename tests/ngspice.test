# ==================================================================================================
# ngspice.test -- bench runner: decks, run folders, failures as errors
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib ngspice.tcl]

set base [file join $::root build tests ngspice]
file delete -force $base

# plain deck without the kit
set plain "* plain\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.meas tran ty find v(a) at=5n\n.end\n"

test ngspice-corner {corner names give process and temperature; a bad name is refused} -body {
    set c [ngspice::corner ss_m40]
    list [dict get $c process] [dict get $c temp] [dict get $c vdd] [dict get $c params] \
        [dict get [ngspice::corner fs_125] temp] [catch {ngspice::corner xx_27}] \
        [catch {ngspice::corner tt27}]
} -result {ss -40 1.8 {vret 0.9} 125 1 1}

test ngspice-deck {the deck: kit section, .temp, seed, cells, {vdd} replaced, title and .end\
        dropped} -body {
    set d [ngspice::deck "* my title\nV1 a 0 {vdd}\n.tran 1n 2n\n.end\n" cells.spice \
               [ngspice::corner ff_125]]
    set lines [split [string trim $d] \n]
    set n [llength [ngspice::kit_section ff]]
    list [expr {[lrange $lines 1 $n] eq [ngspice::kit_section ff]}] \
        [lindex $lines $n+1] [lindex $lines $n+2] [lindex $lines $n+3] \
        [expr {"V1 a 0 1.8" in $lines}] [expr {"* my title" in $lines}] \
        [expr {".param vdd=1.8" in $lines}] [expr {".param vret=0.9" in $lines}] \
        [llength [lsearch -all $lines .end]] [lindex $lines end]
} -result {1 {.temp 125} {.option seed=1} {.include "cells.spice"} 1 0 1 1 1 .end}

test ngspice-section {a section of the kit's library: its cards with whole paths, the mismatch\
        switch of the _mm section} -body {
    set cards [ngspice::kit_section fs_mm]
    set folder [file dirname [ngspice::kit_lib]]
    list [expr {".include [file join $folder continuous parameters_fet_fs.spice]" in $cards}] \
        [expr {".param MC_MM_SWITCH=1" in $cards}] [llength [lsearch -all $cards .lib*]] \
        [expr {".param MC_MM_SWITCH=0" in [ngspice::kit_section fs]}]
} -result {1 1 0 1}

test ngspice-section-nested {a section that calls another is written out, quotes taken off} -body {
    ngspice::kit_section outer [file join $::root tests cases kit_sections.lib.spice]
} -result [list {.param a=1} ".include [file join $::root tests cases models_x.spice]" {.param b=2}]

test ngspice-section-missing {a section the library lacks is an error} -body {
    ngspice::kit_section nokit [file join $::root tests cases kit_sections.lib.spice]
} -returnCodes error -match glob -result {ngspice: no section 'nokit' in *kit_sections.lib.spice}

test ngspice-section-unended {a section without .endl is an error} -body {
    ngspice::kit_section open [file join $::root tests cases kit_sections.lib.spice]
} -returnCodes error -match glob -result {ngspice: section 'open' of *kit_sections.lib.spice has no .endl}

test ngspice-values {every "name = number" line, in order, as a dict of lists} -body {
    ngspice::values "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nwm_mv = 7.123e+02\n\
w1_dq_end_v         =  -1.800077e+00\nStack = 0 bytes.\nd\[0\] = 1.6\nWM_MV = 0\nNo. of\
        Data Rows : 59"
} -result {wm_mv {712.3 0.0} w1_dq_end_v -1.800077}

test ngspice-garbled {a garbled figure line is an error} -body {
    ngspice::values "wm_mv = 712.3\nwm_mv = 7.1.2\n"
} -returnCodes error -match glob -result {*garbled figure line: wm_mv = 7.1.2}

test ngspice-nan {nan, failed or an empty value is an error, not a figure} -body {
    list [catch {ngspice::values "wm_mv = nan"}] [catch {ngspice::values "wm_mv = failed"}] \
        [catch {ngspice::values "wm_mv ="}] [ngspice::values "tx = failed" tx]
} -result {1 1 1 {}}

test ngspice-missing-figure {a figure not printed is an error, not 0 or an empty list} -body {
    ngspice::figure [ngspice::values "snm_mv = 12\n"] wm_mv
} -returnCodes error -match glob -result {*no figure wm_mv*}

test ngspice-count {a figure printed a wrong number of times is an error} -body {
    set v [ngspice::values "wm_mv = 712.3\n"]
    list [ngspice::figure $v WM_MV 1] [catch {ngspice::figure $v wm_mv 2} msg] $msg
} -result {712.3 1 {ngspice: wm_mv was printed 1 times, not 2: 712.3}}

test ngspice-least-orders {least and greatest of unequal values, in both orders; empty or bad input\
        is an error} -body {
    list [ngspice::least {712.3 0}] [ngspice::least {0 712.3}] [ngspice::least {-5 3 1}] \
        [ngspice::greatest {712.3 0}] [ngspice::greatest {0 712.3}] \
        [catch {ngspice::least {}}] [catch {ngspice::least {1 7.1.2}}] \
        [catch {ngspice::greatest {}}]
} -result {0 0 -5 712.3 712.3 1 1 1}

test ngspice-run {a plain deck runs in its own folder, with the .spiceinit, and gives its\
        figure} -body {
    set d1 [ngspice::rundir $base plain]
    set d2 [ngspice::rundir $base plain]
    set v [ngspice::values [ngspice::run $d1 $plain {} 27]]
    set f [open [file join $d1 .spiceinit]]
    set init [split [string trim [read $f]] \n]
    close $f
    list [expr {$d1 ne $d2}] [file isdirectory $d2] [ngspice::figure $v ty 1] \
        [expr {$init eq {{set ngbehavior=hsa} {set ng_nomodcheck} {set num_threads=1}}}]
} -result {1 1 1.0 1}

test ngspice-failed-measure {a failed measure is an error, unless it is in may_fail} -body {
    set deck [string map {".end" ".meas tran tx when v(a)=2\n.end"} $plain]
    set r [list [catch {ngspice::run [ngspice::rundir $base fm] $deck} msg] \
               [string match "*measure tx failed*" $msg]]
    set v [ngspice::values [ngspice::run [ngspice::rundir $base fm] $deck tx] tx]
    lappend r [dict keys $v]
} -result {1 1 ty}

test ngspice-error {an ngspice error (unknown subcircuit) is an error} -body {
    ngspice::run [ngspice::rundir $base err] "* err\nV1 a 0 1\nx1 a 0 nosuch\n.op\n.end\n"
} -returnCodes error -match glob -result {*unknown subckt*}

test ngspice-no-analysis {a deck that runs no analysis is an error} -body {
    ngspice::run [ngspice::rundir $base none] "* none\nV1 a 0 1\nR1 a 0 1k\n.end\n"
} -returnCodes error -match glob -result {ngspice failed*incomplete or empty netlist*}

test ngspice-temperature {a run at another temperature than the corner's is an error} -body {
    ngspice::run [ngspice::rundir $base temp] [string map {".end" ".temp 27\n.end"} $plain] {} 125
} -returnCodes error -match glob -result {*ran at 27* not 125 C*}

test ngspice-missing {no ngspice on PATH is an error} -setup {
    set old $::env(PATH)
    set ::env(PATH) [file join $base empty-path]
    array unset ::auto_execs
} -body {
    ngspice::run [ngspice::rundir $base missing] $plain
} -cleanup {
    set ::env(PATH) $old
    array unset ::auto_execs
} -returnCodes error -match glob -result {*no ngspice on PATH*}

test ngspice-missing-files {a missing bench or netlist file is an error} -body {
    list [catch {ngspice::simulate [file join $::root bench nosuch.sp] \
                     [file join $::root tests cases wm_noflip.spice] \
                     [ngspice::corner tt_27] $base} m1] [string match "*can't read*" $m1] \
        [catch {ngspice::simulate [file join $::root bench write_margin.sp] \
                    [file join $base nosuch.spice] [ngspice::corner tt_27] $base} m2] \
        [string match "*can't read*" $m2]
} -result {1 1 1 1}

cleanupTests
