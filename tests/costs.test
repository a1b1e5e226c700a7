# ==================================================================================================
# costs.test -- CPU minutes table of sign-off runs and test files
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib costs.tcl]

set base   1700000000
set trees  [file join [temporaryDirectory] costs]
set script [file join $::root drovel lib costs.tcl]

# --- fake trees -----------------------------------------------------------------------------------

# file PATH holding TEXT, its time AT seconds after base
proc put {path at {text ""}} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    file mtime $path [expr {$::base + $at}]
}

# run folder of a deck or command bench, started AT seconds after base and lasting LENGTH seconds
proc run_folder {folder kind at length} {
    set files [dict get {deck {run.sp run.log} command {command.log.cmd command.log}} $kind]
    put [file join $folder [lindex $files 0]] $at
    put [file join $folder [lindex $files 1]] [expr {$at + $length}]
}

# DIR/report.json with the wall SECONDS of each check, given as name seconds pairs
proc report {dir checks} {
    set parts [lmap {name seconds} $checks {
        format {"%s": {"status": "pass", "seconds": %s, "items": []}} $name $seconds
    }]
    put [file join $dir report.json] 0 "{\"verdict\": \"PASS\", \"checks\": {[join $parts ", "]}}\n"
}

# files.tsv at PATH with a line of each test file, given as name CPU-seconds pairs
proc files_tsv {path files} {
    set lines [list [join $costs::tsv_columns \t]]
    foreach {name cpu} $files { lappend lines [join [list $name 4 0 0 300.0 $cpu] \t] }
    put $path 0 "[join $lines \n]\n"
}

# fresh empty folder NAME under the test's trees
proc fresh {name} {
    set dir [file join $::trees $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# sign-off tree NAME with two spec benches, two faults and three checks, and its files.tsv
# A hold_snm folder also holds the run.sp and run.log of the bench's own ngspice run, a minute
# apart, and ax1_half the run.log of its whole sign-off run; neither is a run of its own.
proc clean_tree {name} {
    set dir [fresh $name]
    report $dir {drc 120.0 lvs 60.0 spec 999.0 faults 999.0}

    # spec benches
    run_folder $dir/spec/write_margin/tt_27            deck    100 60
    run_folder $dir/spec/write_margin/ss_125           deck    100 30
    run_folder $dir/spec/hold_snm/fs_125               command 200 120
    run_folder $dir/spec/hold_snm/fs_125_sample_1      command 200 120
    run_folder $dir/spec/hold_snm/fs_125               deck    210 60
    put $dir/spec/hold_snm/fs_125/coarse/run.log 9000
    put $dir/spec/table.md 400

    # fault of a spec bench
    set fault $dir/faults/ax1_half
    put $fault/patch.log.cmd 500
    put $fault/patch.log     506
    put $fault/build.log.cmd 506
    put $fault/build.log     560
    put $fault/run.log.cmd   560
    put $fault/run.log       900
    report $fault/run {spec 50.0}
    run_folder $fault/run/spec/write_margin/ss_125      deck    600 18
    run_folder $fault/run/spec/write_margin/tt_27       deck    600 18

    # fault of another check
    set fault $dir/faults/ml_short
    put $fault/patch.log.cmd 500
    put $fault/patch.log     506
    put $fault/build.log.cmd 506
    put $fault/build.log     530
    report $fault/run {lvs 90.0}

    files_tsv [file join $dir files.tsv] {bcam_cell.test 30.0 make.test 90.0}
    return $dir
}

# part, runs and minutes of each row of the tree DIR
proc brief_rows {dir} {
    lmap row [costs::rows $dir [file join $dir files.tsv]] {
        lassign $row part runs seconds
        list $part $runs [format %.1f [expr {$seconds / 60.0}]]
    }
}

# minutes of the row PART of the tree DIR
proc minutes_of {dir part} {
    foreach row [brief_rows $dir] {
        if {[lindex $row 0] eq $part} { return [lindex $row 2] }
    }
    error "no row $part"
}

# error message of the table of the tree DIR, with DIR shown as DIR
proc refusal {dir {tsv ""}} {
    if {$tsv eq ""} { set tsv [file join $dir files.tsv] }
    if {![catch {costs::rows $dir $tsv} message]} { return "no error" }
    return [string map [list $dir DIR] $message]
}

# --- clean tree -----------------------------------------------------------------------------------

test costs-clean-rows {the clean tree gives each row's runs and minutes and the total} -body {
    join [brief_rows [clean_tree clean]] \n
} -result [join {
    {{bench hold_snm} 2 4.0}
    {{bench write_margin} 2 1.5}
    {{fault ax1_half, patch and build} 2 1.0}
    {{fault ax1_half, bench write_margin} 2 0.6}
    {{fault ml_short, patch and build} 2 0.5}
    {{fault ml_short, check lvs} {} 1.5}
    {{check drc} {} 2.0}
    {{check lvs} {} 1.0}
    {{test files} 2 2.0}
    {total {} 14.1}
} \n]

test costs-clean-table {the table has the stage table's form, wall rows say so} -body {
    set dir [clean_tree table]
    costs::table [costs::rows $dir [file join $dir files.tsv]]
} -result [join {
    {| part | runs | minutes | counted as |}
    {|---|---|---|---|}
    {| bench hold_snm | 2 | 4.0 | core time of the runs |}
    {| bench write_margin | 2 | 1.5 | core time of the runs |}
    {| fault ax1_half, patch and build | 2 | 1.0 | core time of the runs |}
    {| fault ax1_half, bench write_margin | 2 | 0.6 | core time of the runs |}
    {| fault ml_short, patch and build | 2 | 0.5 | core time of the runs |}
    {| fault ml_short, check lvs |  | 1.5 | wall time of the check, not a sum of runs |}
    {| check drc |  | 2.0 | wall time of the check, not a sum of runs |}
    {| check lvs |  | 1.0 | wall time of the check, not a sum of runs |}
    {| test files | 2 | 2.0 | CPU time of the files |}
    {| total |  | 14.1 | sum of the rows above |}
} \n]

test costs-apart {a bench of the spec check and the same one in a fault keep their own rows} -body {
    set dir [clean_tree apart]
    run_folder $dir/spec/write_margin/ff_m40 deck 100 90
    run_folder $dir/faults/ax1_half/run/spec/write_margin/ff_m40 deck 100 24
    lsearch -all -inline -index 0 -glob [brief_rows $dir] *write_margin
} -result {{{bench write_margin} 3 3.0} {{fault ax1_half, bench write_margin} 3 1.0}}

test costs-post {a deck bench's post command adds its own span to the run} -body {
    set dir [clean_tree post]
    put $dir/spec/write_margin/tt_27/post.log.cmd 160
    put $dir/spec/write_margin/tt_27/post.log     166
    minutes_of $dir {bench write_margin}
} -result 1.6

test costs-command-line {the script prints the table and exits 0} -body {
    set dir [clean_tree line]
    lindex [split [exec [info nameofexecutable] $script $dir [file join $dir files.tsv]] \n] end
} -result {| total |  | 14.1 | sum of the rows above |}

test costs-command-line-fails {the script exits 1 with its message on a broken tree} -body {
    set dir [clean_tree line_broken]
    file delete $dir/report.json
    set code [catch {exec [info nameofexecutable] $script $dir [file join $dir files.tsv]} message]
    list $code [string map [list $dir DIR] $message]
} -result {1 {costs: DIR/report.json is missing}}

# --- run folders ----------------------------------------------------------------------------------

test costs-no-start {a deck run folder without run.sp is refused} -body {
    set dir [clean_tree no_start]
    file delete $dir/spec/write_margin/tt_27/run.sp
    refusal $dir
} -result {costs: DIR/spec/write_margin/tt_27 lacks its start file (command.log.cmd or run.sp)}

test costs-no-end {a deck run folder without run.log is refused} -body {
    set dir [clean_tree no_end]
    file delete $dir/spec/write_margin/ss_125/run.log
    refusal $dir
} -result {costs: DIR/spec/write_margin/ss_125 lacks its end file run.log}

test costs-no-command-end {a command run folder without command.log is refused} -body {
    set dir [clean_tree no_command_end]
    file delete $dir/spec/hold_snm/fs_125/command.log
    refusal $dir
} -result {costs: DIR/spec/hold_snm/fs_125 lacks its end file command.log}

test costs-end-before {an end one second before its start is refused} -body {
    set dir [clean_tree end_before]
    file mtime $dir/spec/write_margin/tt_27/run.log [expr {$base + 99}]
    refusal $dir
} -result {costs: DIR/spec/write_margin/tt_27: run.log is 1.0 s older than run.sp}

test costs-end-at-start {an end at its start is a run of no time} -body {
    set dir [clean_tree end_at_start]
    file mtime $dir/spec/write_margin/tt_27/run.log [expr {$base + 100}]
    minutes_of $dir {bench write_margin}
} -result 0.5

test costs-fault-no-end {a fault's run folder without its end file is refused} -body {
    set dir [clean_tree fault_no_end]
    file delete $dir/faults/ax1_half/run/spec/write_margin/tt_27/run.log
    refusal $dir
} -result {costs: DIR/faults/ax1_half/run/spec/write_margin/tt_27 lacks its end file run.log}

test costs-fault-no-build-start {a fault's build.log without build.log.cmd is refused} -body {
    set dir [clean_tree fault_no_build_start]
    file delete $dir/faults/ml_short/build.log.cmd
    refusal $dir
} -result {costs: DIR/faults/ml_short lacks its start file build.log.cmd}

test costs-no-run {a tree without any run folder is refused} -body {
    set dir [fresh no_run]
    report $dir {drc 120.0 spec 1.0}
    file mkdir $dir/spec
    files_tsv $dir/files.tsv {a.test 1.0}
    refusal $dir
} -result {costs: DIR holds no run folder (spec/BENCH/POINT, or the same under faults/FAULT/run)}

test costs-one-run {a tree whose one run folder is a fault's passes} -body {
    set dir [fresh one_run]
    report $dir {drc 120.0 spec 1.0}
    report $dir/faults/ax2_half/run {spec 1.0}
    run_folder $dir/faults/ax2_half/run/spec/write_margin/ss_125 deck 0 30
    files_tsv $dir/files.tsv {a.test 6.0}
    brief_rows $dir
} -result {{{fault ax2_half, bench write_margin} 1 0.5} {{check drc} {} 2.0}\
    {{test files} 1 0.1} {total {} 2.6}}

# --- report.json ----------------------------------------------------------------------------------

test costs-report-missing {a missing report.json is refused} -body {
    set dir [clean_tree report_missing]
    file delete $dir/report.json
    refusal $dir
} -result {costs: DIR/report.json is missing}

test costs-report-not-json {a report.json that is not JSON is refused} -body {
    set dir [clean_tree report_garbled]
    put $dir/report.json 0 "\{\"checks\": \{\"drc\": "
    refusal $dir
} -match glob -result {costs: DIR/report.json is not JSON: *}

test costs-report-no-checks {a report.json without checks is refused} -body {
    set dir [clean_tree report_no_checks]
    put $dir/report.json 0 {[1, 2, 3]}
    refusal $dir
} -result {costs: DIR/report.json holds no checks}

test costs-report-checks-list {a report.json whose checks are a list is refused} -body {
    set dir [clean_tree report_checks_list]
    put $dir/report.json 0 {{"verdict": "PASS", "checks": ["drc", "lvs", "spec"]}}
    refusal $dir
} -result {costs: DIR/report.json holds no checks}

test costs-report-no-seconds {a check without seconds is refused} -body {
    set dir [clean_tree report_no_seconds]
    put $dir/report.json 0 {{"checks": {"drc": {"status": "pass", "seconds": 1.0},
        "lvs": {"status": "pass", "items": []}}}}
    refusal $dir
} -result {costs: DIR/report.json: check lvs has no seconds}

test costs-report-garbled-seconds {seconds that are not a number are refused} -body {
    set dir [clean_tree report_garbled_seconds]
    report $dir {drc null}
    refusal $dir
} -result {costs: DIR/report.json: seconds 'null' of check drc is not a number}

test costs-report-zero-seconds {a check of no seconds is a row of 0.0} -body {
    set dir [clean_tree report_zero_seconds]
    report $dir {drc 120.0 lvs 0.0}
    minutes_of $dir {check lvs}
} -result 0.0

test costs-fault-report-missing {a fault's run folder without report.json is refused} -body {
    set dir [clean_tree fault_report_missing]
    file delete $dir/faults/ml_short/run/report.json
    refusal $dir
} -result {costs: DIR/faults/ml_short/run/report.json is missing}

# --- files.tsv ------------------------------------------------------------------------------------

test costs-tsv-missing {a missing files.tsv is refused} -body {
    set dir [clean_tree tsv_missing]
    file delete $dir/files.tsv
    refusal $dir
} -result {costs: DIR/files.tsv is missing}

test costs-tsv-header {a files.tsv with another header is refused} -body {
    set dir [clean_tree tsv_header]
    set header "file\tpassed\tfailed\tmisses\twall seconds\tCPU seconds"
    put $dir/files.tsv 0 "$header\na.test\t1\t0\t0\t2\t1\n"
    refusal $dir
} -result {costs: DIR/files.tsv: the header is not\
    'file<tab>passed<tab>failed<tab>listed misses<tab>wall seconds<tab>CPU seconds'}

test costs-tsv-not-number {a CPU time that is not a number is refused} -body {
    set dir [clean_tree tsv_not_number]
    files_tsv $dir/files.tsv {a.test 1.0 b.test 1.0x}
    refusal $dir
} -result {costs: DIR/files.tsv line 3: CPU seconds '1.0x' is not a number}

test costs-tsv-empty-value {an empty count is refused} -body {
    set dir [clean_tree tsv_empty_value]
    put $dir/files.tsv 0 "[join $costs::tsv_columns \t]\na.test\t1\t\t0\t2.0\t1.0\n"
    refusal $dir
} -result {costs: DIR/files.tsv line 2: failed '' is not a number}

test costs-tsv-columns {a line of five columns is refused} -body {
    set dir [clean_tree tsv_columns]
    put $dir/files.tsv 0 "[join $costs::tsv_columns \t]\na.test\t1\t0\t2.0\t1.0\n"
    refusal $dir
} -result {costs: DIR/files.tsv line 2: 5 columns, not 6}

test costs-tsv-exponent {a CPU time in exponent form is a number} -body {
    set dir [clean_tree tsv_exponent]
    files_tsv $dir/files.tsv {a.test 1.2e2}
    minutes_of $dir {test files}
} -result 2.0

test costs-tsv-no-file {a files.tsv of a header alone is refused} -body {
    set dir [clean_tree tsv_no_file]
    files_tsv $dir/files.tsv {}
    refusal $dir
} -result {costs: DIR/files.tsv lists no test file}

# --- measured interval ----------------------------------------------------------------------------

test costs-fraction {file times are read to below the second} -body {
    set dir [fresh fraction]
    report $dir {spec 1.0}
    files_tsv $dir/files.tsv {a.test 1.0}
    set point [file join $dir spec write_margin tt_27]
    put $point/run.sp  0
    put $point/run.log 0
    exec touch -d @[expr {$base + 10}].25 $point/run.sp
    exec touch -d @[expr {$base + 10}].75 $point/run.log
    format %.3f [lindex [costs::rows $dir $dir/files.tsv] 0 2]
} -result 0.500

test costs-interval {a run of 1.2 s measured by the clock reads 1.2 s within 0.2 s} -body {
    set dir [fresh interval]
    report $dir {spec 1.0}
    files_tsv $dir/files.tsv {a.test 1.0}
    set point [file join $dir spec write_margin tt_27]
    file mkdir $point
    close [open [file join $point run.sp] w]
    set log [open [file join $point run.log] w]
    after 1200
    puts $log done
    close $log
    set seconds [lindex [costs::rows $dir $dir/files.tsv] 0 2]
    expr {abs($seconds - 1.2) <= 0.2 ? "agrees" : "reads $seconds s"}
} -result agrees

test costs-wait {a wait for a core, before the log is opened, is not counted where the file\
        system keeps creation times} -body {
    set dir [fresh wait]
    report $dir {spec 1.0}
    files_tsv $dir/files.tsv {a.test 1.0}
    set point [file join $dir spec write_margin tt_27]
    file mkdir $point
    close [open [file join $point run.sp] w]
    after 800
    set log [open [file join $point run.log] w]
    after 400
    puts $log done
    close $log
    set seconds [lindex [costs::rows $dir $dir/files.tsv] 0 2]
    set expected [expr {[costs::birth [file join $point run.log]] eq "" ? 1.2 : 0.4}]
    expr {abs($seconds - $expected) <= 0.2 ? "agrees" : "reads $seconds s, not $expected s"}
} -result agrees

file delete -force [file join [temporaryDirectory] costs]
cleanupTests
