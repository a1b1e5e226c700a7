# ==================================================================================================
# rows.test -- table of the specification's rows after extraction
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib rows.tcl]

set cases  [file join $::root tests cases]
set limits [file join $cases rows_limits.toml]
set config [file join $cases rows_config.toml]
set sizing [file join $cases rows_sizing.tcl]

# The sample is the report, values.csv and table.md of a sign-off run of commit 67c4916, with that
# commit's bcam16.toml, pending and the header of its design/sizing.tcl.
set sample [file join $::root tests fixtures signoff_67c4916]

# --- helpers --------------------------------------------------------------------------------------

# text of PATH
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# PATH holding TEXT
proc spill {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# copy of the case report under the temporary folder NAME, each FILE's text mapped by its MAP
# FILE is report.json, table.md or values.csv; returns the copy's report.json
proc report_copy {name args} {
    set dir [file join [temporaryDirectory] rows $name]
    file delete -force $dir
    file mkdir [file join $dir spec]
    foreach file {report.json spec/table.md spec/values.csv} {
        file copy [file join $::cases rows_report $file] [file join $dir $file]
    }
    foreach {file map} $args {
        set path [file join $dir [expr {$file eq "report.json" ? $file : "spec/$file"}]]
        set text [slurp $path]
        set mapped [string map $map $text]
        if {$mapped eq $text} { error "report_copy: the map of $file changes nothing" }
        spill $path $mapped
    }
    return [file join $dir report.json]
}

# collected rows of the case report REPORT, with PENDING (a path) and SIZING
proc case_rows {report {pending ""} {sizing ""}} {
    if {$pending eq ""} { set pending [file join $::cases rows_pending] }
    if {$sizing eq ""} { set sizing $::sizing }
    return [rows::collect $report $::limits $::config $pending $sizing]
}

# error of collecting the case report REPORT, with the temporary folder shown as TMP
proc refusal {report {pending ""} {sizing ""}} {
    if {![catch {case_rows $report $pending $sizing} message]} { return "no error" }
    return [string map [list [file join [temporaryDirectory] rows] TMP $::root ROOT] $message]
}

# KEYS of the collected row NAME of C
proc row_of {c name args} {
    foreach r [dict get $c rows] {
        if {[dict get $r name] eq $name} { return [lmap key $args { dict get $r $key }] }
    }
    error "no row $name"
}

# line of the table of TEXT that starts with the row NAME
proc line_of {text name} {
    foreach line [split $text \n] {
        if {[string match "| `$name` |*" $line]} { return $line }
    }
    error "no line of $name"
}

# pending file NAME under the temporary folder with the case's open items and the LINES
proc pending_with {name args} {
    set path [file join [temporaryDirectory] rows pending $name]
    spill $path "[slurp [file join $::cases rows_pending]][join $args \n]\n"
    return $path
}

# --- the sample run -------------------------------------------------------------------------------

test rows-sample-figures {the sample's worst figures, places and margins after extraction} -body {
    set c [rows::collect [file join $sample report.json] \
        [file join $::root signoff bcam16.limits.toml] [file join $sample bcam16.toml] \
        [file join $sample pending] [file join $sample sizing.tcl]]
    join [lmap name {hold_snm hold_snm_mc read_snm write_margin standby_cycle} {
        list $name {*}[row_of $c $name worst margin status]
    }] \n
} -result [join {
    {hold_snm {133.1 fs_125} +121.8% met}
    {hold_snm_mc {89.51 {fs_125, sample 16}} +49.2% met}
    {read_snm {262.36 sf_125} +118.6% met}
    {write_margin {638.0974 fs_m40} +112.7% met}
    {standby_cycle {0.0 ff_125} {+0 (limit 0, no percentage)} met}
} \n]

test rows-sample-table {the sample's table gives each kind of row in full} -body {
    set c [rows::collect [file join $sample report.json] \
        [file join $::root signoff bcam16.limits.toml] [file join $sample bcam16.toml] \
        [file join $sample pending] [file join $sample sizing.tcl]]
    set text [rows::document $c "commit 0000000" build/signoff/bcam16 0]
    join [lmap name {hold_snm_mc search_delay cell_area wakeup ax1_half footer_tenth} {
        string range [line_of $text $name] 0 119
    }] \n
} -result [join {
    {| `hold_snm_mc` | binding | at least 60 mV | tt_27, ff_125, fs_125, 30 samples each | 89.51 mV at fs_125, sample 16 | +4}
    {| `search_delay` | binding | at most 2 ns | ss_125 | - | - | not measured | - | `bcam16:spec:search_delay` |}
    {| `cell_area` | stretch | no limit | layout, no corner | 21.9459 um2 at the bounding box of bcam_cell | - | measured (st}
    {| `wakeup` | stretch | no limit | tt_27, ss_m40, ss_125 | - | - | not measured (stretch) | - | `drovel:wakeup_bench` |}
    {| `ax1_half` | `spec:write_margin` | not caught | `bcam16:faults:ax1_half` | miss: ax1 at half width (nf 2 -> 1) still w}
    {| `footer_tenth` | `spec:hold_snm` | caught | - | - |}
} \n]

test rows-sample-head {the document names its commit, run, time and verdict} -body {
    set c [rows::collect [file join $sample report.json] \
        [file join $::root signoff bcam16.limits.toml] [file join $sample bcam16.toml] \
        [file join $sample pending] [file join $sample sizing.tcl]]
    lrange [split [rows::document $c "commit 0000000 with local changes" build/signoff/bcam16 \
        1798091402] \n] 0 2
} -result [list {# Rows of the specification after extraction} {} {Generated by `make rows`\
    (`drovel/lib/rows.tcl`) from the sign-off report, and not to be edited. It was made at commit\
    0000000 with local changes from the sign-off run in `build/signoff/bcam16`, whose report was\
    written at 2026-12-24 05:50 UTC with the verdict OPEN.}]

# --- the case report ------------------------------------------------------------------------------

test rows-case {the case report gives every row, its open item and the faults} -body {
    set c [case_rows [report_copy clean]]
    concat [lmap r [dict get $c rows] {
        list [dict get $r name] [dict get $r worst] [dict get $r range] [dict get $r margin] \
            [lindex [dict get $r open] 0]
    }] [lmap f [dict get $c faults] { list [dict get $f name] [dict get $f result] }]
} -result {{snm {70.0 ss_125} {} +16.7% {}}\
    {snm_mc {61.5 {tt_27, sample 2}} {} +2.5% {}}\
    {delay {1.5 ss_125} {} +25.0% {}}\
    {errors {} {} {} case:spec:errors}\
    {area {} {{2.5 {the bounding box of cell}} {2.5 {the bounding box of cell}}} {} {}}\
    {wake {} {} {} case:wake_bench}\
    {current {} {} {} case:leakage_deck}\
    {lost {0.0 ss_125} {} {+0 (limit 0, no percentage)} {}}\
    {half {not caught}} {tenth caught}}

test rows-case-schematic {the sizing's figures and its digest are cited} -body {
    set text [rows::document [case_rows [report_copy schematic]] "commit 0000000" TMP 0]
    list [line_of $text snm] [line_of $text snm_mc] [regexp {design/sizing.tcl` \(sizing 0123456789ab\)} $text]
} -result [list {| `snm` | binding | at least 60 mV | all 2 | 70.0 mV at ss_125 | +16.7% | met | 70.5 mV at ss_125 | - |}\
    {| `snm_mc` | binding | at least 60 mV | tt_27, 2 samples each | 61.5 mV at tt_27, sample 2 | +2.5% | met | 64.25 mV at tt_27, seed 2 | - |} 1]

test rows-committed-sizing {the committed sizing's header is read, its digest that of the file} -body {
    foreach name {ngspice record} { source [file join $::root drovel lib $name.tcl] }
    set path [file join $::root design sizing.tcl]
    set header [rows::sizing_header $path]
    list [expr {[dict get $header digest] eq [record::sizing_digest $path]}] \
        [lsort [dict keys [dict get $header figures]]]
} -result {1 {hold_snm hold_snm_mc read_snm standby_cell write_margin}}

test rows-case-no-digest {a header without a sizing line cites none} -body {
    set path [file join [temporaryDirectory] rows no_digest.tcl]
    regsub -line {^# sizing .*\n} [slurp $sizing] "" text
    spill $path $text
    set text [rows::document [case_rows [report_copy no_digest] "" $path] "commit 0000000" TMP 0]
    regexp {sizing [0-9a-f]} $text
} -result 0

# --- missing and garbled input --------------------------------------------------------------------

test rows-missing-report {a missing report fails} -body {
    set report [report_copy missing]
    file delete $report
    refusal $report
} -result {rows: report TMP/missing/report.json is missing}

test rows-missing-values {a missing values.csv or table.md fails} -body {
    set first [report_copy no_values]
    file delete [file join [file dirname $first] spec values.csv]
    set second [report_copy no_table]
    file delete [file join [file dirname $second] spec table.md]
    list [refusal $first] [refusal $second]
} -result {{rows: values TMP/no_values/spec/values.csv is missing}\
    {rows: table TMP/no_table/spec/table.md is missing}}

test rows-garbled-figure {a value that is not a number fails, naming its line} -body {
    refusal [report_copy garbled values.csv {snm,ss_125,70.0 snm,ss_125,7O.0}]
} -result {rows: TMP/garbled/spec/values.csv line 3: value '7O.0' of snm is not a number}

test rows-garbled-lines {a short line, an unknown row or unit or netlist, and bad JSON fail} -body {
    join [list [refusal [report_copy short values.csv {delay,ss_125,1.5,ns,layout delay,ss_125,1.5}]] \
        [refusal [report_copy unknown values.csv {delay,ss_125 dilay,ss_125}]] \
        [refusal [report_copy unit values.csv {1.5,ns 1.5,us}]] \
        [refusal [report_copy netlist values.csv {1.5,ns,layout 1.5,ns,extracted}]] \
        [refusal [report_copy json report.json [list {"verdict": "OPEN",} {"verdict": "OPEN" ]}]]]] \n
} -match glob -result [join {
    {rows: TMP/short/spec/values.csv line 7: not 5 fields: delay,ss_125,1.5}
    {rows: TMP/unknown/spec/values.csv line 7: dilay is not a row of the specification}
    {rows: TMP/unit/spec/values.csv line 7: unit 'us' of delay is not the row's 'ns'}
    {rows: TMP/netlist/spec/values.csv line 7: netlist 'extracted' is neither layout nor schematic}
    {rows: TMP/json/report.json is not JSON: *}
} \n]

test rows-garbled-place {a value at no corner of its row fails} -body {
    list [refusal [report_copy corner values.csv {delay,ss_125 delay,ss_12}]] \
        [refusal [report_copy sample values.csv {{tt_27 sample 1} {tt_27 sample one}}]] \
        [refusal [report_copy not_listed values.csv {{tt_27 sample 2} {ss_125 sample 2}}]]
} -result {{rows: TMP/corner/spec/values.csv line 7: delay at 'ss_12', which is neither a corner\
    of the row nor such a corner and a sample} {rows: TMP/sample/spec/values.csv line 5: snm_mc at\
    'tt_27 sample one', which is neither a corner of the row nor such a corner and a sample}\
    {rows: TMP/not_listed/spec/values.csv line 6: snm_mc at 'ss_125 sample 2', which is neither a\
    corner of the row nor such a corner and a sample}}

test rows-garbled-sizing {a garbled figure or sizing line of the header fails} -body {
    set lines {}
    foreach {name map} {
        figure  {"70.5    mV" "70,5    mV"}
        seed    {"mV   1    bench" "mV   one  bench"}
        digest  {"0123456789ab" "0123456789"}
    } {
        set path [file join [temporaryDirectory] rows sizing_$name.tcl]
        spill $path [string map $map [slurp $sizing]]
        lappend lines [refusal [report_copy sizing_$name] "" $path]
    }
    set lines
} -match glob -result {{rows: */sizing_figure.tcl line 6: not a figure line: # figure  snm *}\
    {rows: */sizing_seed.tcl line 6: not a figure line: # figure  snm *}\
    {rows: */sizing_digest.tcl line 4: not a sizing line: # sizing 0123456789, the sha256 *}}

test rows-disagree {a worst value that the report's figure does not repeat fails} -body {
    refusal [report_copy disagree report.json [list {"spec.snm": 70.0} {"spec.snm": 71.0}]]
} -result {rows: the worst value of snm is 70.0 in values.csv but 71.0 in TMP/disagree/report.json}

# --- rows missing from the report -----------------------------------------------------------------

test rows-missing-item {a row of the limits without its item in the report fails} -body {
    refusal [report_copy no_item report.json \
        [list "    {\"name\": \"delay\", \"status\": \"pass\", \"text\": \"1.5 ns (at most 2) at ss_125\"},\n" ""]]
} -result {rows: TMP/no_item/report.json has no item delay in its spec check}

test rows-missing-table-row {a row of the limits without its line in the report's table fails} -body {
    refusal [report_copy no_line table.md {"| Search delay | at most 2 | 1.5 | ns | ss_125 | 1.5 | 1.5 | met |\n" ""}]
} -result {rows: the report's table has no row 'Search delay' (delay)}

test rows-missing-stretch {a stretch row that the report does not name fails} -body {
    refusal [report_copy no_note report.json \
        {"stretch row wake, not measured" "stretch row wakeup, not measured"}]
} -result {rows: TMP/no_note/report.json names no stretch row wake}

test rows-missing-values-met {a row that is met without a value after extraction fails} -body {
    refusal [report_copy no_value values.csv {"delay,ss_125,1.5,ns,layout\n" ""}]
} -result {rows: delay is 'met' but values.csv holds no layout value of it}

test rows-status-disagree {an item that passes beside a table that does not say met fails} -body {
    refusal [report_copy status table.md {"1.5 | 1.5 | met |" "1.5 | 1.5 | not met |"}]
} -result {rows: delay is pass in TMP/status/report.json but 'not met' in its table}

test rows-other-report {the report of another configuration fails} -body {
    refusal [report_copy other report.json [list {"name": "case"} {"name": "bcam16"}]]
} -result {rows: TMP/other/report.json is the report of bcam16, not case}

# --- open items -----------------------------------------------------------------------------------

# delay made unmet: a value past its limit, the item failing and the table saying not met
proc unmet_delay {name} {
    report_copy $name \
        values.csv {delay,ss_125,1.5 delay,ss_125,2.5} \
        report.json [list {"spec.delay": 1.5} {"spec.delay": 2.5} \
                         {"status": "pass", "text": "1.5 ns} {"status": "fail", "text": "2.5 ns}] \
        table.md {"1.5 | ns | ss_125 | 1.5 | 1.5 | met |" "2.5 | ns | ss_125 | 2.5 | 2.5 | not met |"}
}

test rows-missing-pending {an unmet row without its open item fails} -body {
    refusal [unmet_delay no_pending]
} -result {rows: delay is 'not met' and has no open item on ROOT/tests/cases/rows_pending}

test rows-pending-given {an unmet row with its open item gives the key and the reason} -body {
    set pending [pending_with delay_pending "case:spec:delay  miss: the drivers are not sized"]
    row_of [case_rows [unmet_delay with_pending] $pending] delay worst margin status open
} -result {{2.5 ss_125} -25.0% {not met} {case:spec:delay {miss: the drivers are not sized}}}

test rows-missing-stretch-pending {a stretch row not measured without its open item fails} -body {
    set path [file join [temporaryDirectory] rows pending stretch_pending]
    spill $path [string map {"the stretch row wake needs" "the wake-up row needs"} \
        [slurp [file join $cases rows_pending]]]
    refusal [report_copy stretch_pending] $path
} -result {rows: wake is 'not measured (stretch)' and has no open item on TMP/pending/stretch_pending}

test rows-pending-twice {two open items that name one stretch row fail} -body {
    refusal [report_copy twice] [pending_with twice "case:wake_deck  not built: the stretch row wake"]
} -result {rows: case:wake_bench and case:wake_deck both name the stretch row wake}

test rows-pending-garbled {an open item without its reason fails} -body {
    refusal [report_copy bare_key] [pending_with bare_key "case:spec:delay"]
} -result {rows: TMP/pending/bare_key line 8: an open item without its reason: case:spec:delay}

test rows-fault-pending {a fault not caught without its open item fails} -body {
    set path [file join [temporaryDirectory] rows pending fault_pending]
    spill $path [string map {"case:faults:half " "case:faults:halve "} \
        [slurp [file join $cases rows_pending]]]
    refusal [report_copy fault_pending] $path
} -result {rows: fault half is not caught and has no open item on TMP/pending/fault_pending}

test rows-fault-missing {a fault of the configuration without its item in the report fails} -body {
    refusal [report_copy no_fault report.json \
        {{"name": "tenth", "status": "pass", "text": "caught by spec:snm"}
         {"name": "tenths", "status": "pass", "text": "caught by spec:snm"}}]
} -result {rows: TMP/no_fault/report.json has no item tenth in its faults check}

# --- margins --------------------------------------------------------------------------------------

test rows-margin-min {a min row just past its limit has a negative margin, just inside positive} -body {
    list [rows::margin 59.9 min 60 mV] [rows::margin 60.1 min 60 mV] [rows::margin 60 min 60 mV] \
        [rows::margin 59.99 min 60 mV]
} -result {-0.2% +0.2% +0.0% -0.017%}

test rows-margin-max {a max row just past its limit has a negative margin, just inside positive} -body {
    list [rows::margin 2.01 max 2 ns] [rows::margin 1.99 max 2 ns] [rows::margin -1.99 max -2 ns] \
        [rows::margin -2.01 max -2 ns]
} -result {-0.5% +0.5% -0.5% +0.5%}

test rows-margin-zero {a limit of 0 gives the margin in the row's unit} -body {
    list [rows::margin 1 max 0 ""] [rows::margin 0 max 0 ""] [rows::margin -3 min 0 mV]
} -result {{-1 (limit 0, no percentage)} {+0 (limit 0, no percentage)}\
    {-3 mV (limit 0, no percentage)}}

test rows-margin-past {a min row past its limit in the report gets its negative margin} -body {
    set report [report_copy past \
        values.csv {snm,ss_125,70.0 snm,ss_125,59.9} \
        report.json [list {"spec.snm": 70.0} {"spec.snm": 59.9} \
                         {"status": "pass", "text": "70 mV} {"status": "fail", "text": "59.9 mV}] \
        table.md {"70 | mV | ss_125 | 70 | 80 | met |" "59.9 | mV | ss_125 | 59.9 | 80 | not met |"}]
    set pending [pending_with past_pending "case:spec:snm  miss: the footer is too narrow"]
    row_of [case_rows $report $pending] snm worst margin status
} -result {{59.9 ss_125} -0.2% {not met}}

# --- worst of unequal values ----------------------------------------------------------------------

test rows-worst-order {the least of a min row and the greatest of a max row in both orders} -body {
    set out {}
    foreach {name map} {
        min_first  {}
        min_second {"snm,tt_27,80.0,mV,layout\nsnm,ss_125,70.0,mV,layout"
                    "snm,ss_125,70.0,mV,layout\nsnm,tt_27,80.0,mV,layout"}
    } {
        set args [expr {[llength $map] ? [list values.csv $map] : {}}]
        lappend out [row_of [case_rows [report_copy $name {*}$args]] snm worst]
    }
    foreach {name values} {
        max_first  "delay,ss_125,1.5,ns,layout\ndelay,tt_27,1.2,ns,layout"
        max_second "delay,tt_27,1.2,ns,layout\ndelay,ss_125,1.5,ns,layout"
    } {
        set report [report_copy $name values.csv [list delay,ss_125,1.5,ns,layout $values]]
        lappend out [row_of [case_rows $report] delay worst]
    }
    set out
} -result {{{70.0 ss_125}} {{70.0 ss_125}} {{1.5 ss_125}} {{1.5 ss_125}}}

test rows-worst-samples {the least Monte Carlo sample in both orders} -body {
    set first [case_rows [report_copy mc_first]]
    set second [case_rows [report_copy mc_second values.csv \
        {"snm_mc,tt_27 sample 1,75.0,mV,layout\nsnm_mc,tt_27 sample 2,61.5,mV,layout"
         "snm_mc,tt_27 sample 2,61.5,mV,layout\nsnm_mc,tt_27 sample 1,75.0,mV,layout"}]]
    list [row_of $first snm_mc worst] [row_of $second snm_mc worst]
} -result {{{61.5 {tt_27, sample 2}}} {{61.5 {tt_27, sample 2}}}}

test rows-worst-stretch {a stretch row without a limit gives its least and greatest in both orders} -body {
    set out {}
    foreach {name values} {
        range_first  "area,the bounding box of cell,2.5,um2,layout\narea,a second cell,3.5,um2,layout"
        range_second "area,a second cell,3.5,um2,layout\narea,the bounding box of cell,2.5,um2,layout"
    } {
        set report [report_copy $name values.csv \
            [list "area,the bounding box of cell,2.5,um2,layout" $values]]
        set c [case_rows $report]
        lappend out [rows::worst_cell [lindex [dict get $c rows] 4]]
    }
    set out
} -result {{from 2.5 um2 at the bounding box of cell to 3.5 um2 at a second cell}\
    {from 2.5 um2 at the bounding box of cell to 3.5 um2 at a second cell}}

# --- commit and state of the tree -----------------------------------------------------------------

test rows-revision-paths {the table's own file is left out of the tree's state, a file outside is not} -body {
    list [rows::state_paths [file join $::root doc rows.md]] \
        [rows::state_paths [file join / outside rows.md]]
} -result {{. :(exclude)doc/rows.md} .}

# --- command --------------------------------------------------------------------------------------

test rows-command {the command writes the table, and a failed run keeps the last one} -body {
    set out [file join [temporaryDirectory] rows command.md]
    set script [file join $::root drovel lib rows.tcl]
    set report [report_copy command]
    exec tclsh $script $report $limits $config [file join $cases rows_pending] $sizing $out
    set written [slurp $out]
    file delete $report
    set code [catch {exec tclsh $script $report $limits $config [file join $cases rows_pending] \
        $sizing $out} message]
    list [string match "# Rows of the specification after extraction*" $written] $code \
        [string map [list [temporaryDirectory] TMP] $message] [expr {[slurp $out] eq $written}] \
        [file exists $out.partial]
} -result {1 1 {rows: report TMP/rows/command/report.json is missing} 1 0}

file delete -force [file join [temporaryDirectory] rows]
cleanupTests
