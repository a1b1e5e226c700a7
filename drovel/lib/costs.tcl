# ==================================================================================================
# costs.tcl -- CPU minutes of the sign-off runs and test files
# ==================================================================================================

package require json

namespace eval costs {
    # columns of build/tests/files.tsv, written by tests/all.tcl
    variable tsv_columns {file passed failed {listed misses} {wall seconds} {CPU seconds}}
    variable number      {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # start and end file of a run folder, by kind of bench
    # command.log.cmd decides the kind before run.sp is looked for, because a command bench's own
    # script may run ngspice in its run folder and leave a run.log there.
    variable kinds {
        command {command.log.cmd command.log}
        deck    {run.sp          run.log}
    }
    # start and end file of a deck bench's post command, run after ngspice in the same folder
    variable post {post.log.cmd post.log}
    # start and end file of the shell steps of a fault, before its own sign-off run
    # A fault's run.log spans its whole sign-off run on several cores, so only that run's folders
    # are counted.
    variable fault_steps {
        patch   {patch.log.cmd   patch.log}
        build   {build.log.cmd   build.log}
        command {command.log.cmd command.log}
    }

    variable counted_as {
        runs  {core time of the runs}
        wall  {wall time of the check, not a sum of runs}
        files {CPU time of the files}
        total {sum of the rows above}
    }
}

# --- file times -----------------------------------------------------------------------------------

# modification time of PATH in seconds, to the nanosecond
# GNU stat reads the time, because Tcl's file mtime gives whole seconds, the length of a short run.
proc costs::mtime {path} {
    if {[catch {exec stat -c %.9Y -- $path} text] || ![regexp {^\d+(\.\d+)?$} $text]} {
        error "costs: $path: its time can't be read ($text)"
    }
    return [expr {double($text)}]
}

# creation time of PATH in seconds, or "" where the file system keeps none
proc costs::birth {path} {
    if {[catch {exec stat -c %.9W -- $path} text] || ![regexp {^\d+(\.\d+)?$} $text]
            || $text == 0} {
        return ""
    }
    return [expr {double($text)}]
}

# seconds from the time of START to that of END, both in FOLDER; an error when END is earlier
# signoff writes a start file before it waits for a free core and opens the end file once it has
# one, so the end file's creation, where the file system keeps it, marks the start of the run.
proc costs::span {folder start end} {
    foreach name [list $start $end] {
        if {![file isfile [file join $folder $name]]} {
            set which [expr {$name eq $start ? "start" : "end"}]
            error "costs: $folder lacks its $which file $name"
        }
    }
    set from [mtime [file join $folder $start]]
    set to [mtime [file join $folder $end]]
    set born [birth [file join $folder $end]]
    if {$born ne "" && $born > $from && $born <= $to} { set from $born }
    set seconds [expr {$to - $from}]
    if {$seconds < 0} {
        error "costs: $folder: $end is [format %.1f [expr {-$seconds}]] s older than $start"
    }
    return $seconds
}

# --- run folders ----------------------------------------------------------------------------------

# core-seconds of the one run in FOLDER
proc costs::run_seconds {folder} {
    variable kinds
    variable post
    set found ""
    foreach {kind files} $kinds {
        if {[file exists [file join $folder [lindex $files 0]]]} { set found $files; break }
    }
    if {$found eq ""} {
        set starts [lmap {kind files} $kinds { lindex $files 0 }]
        error "costs: $folder lacks its start file ([join $starts " or "])"
    }
    set seconds [span $folder {*}$found]
    if {[file exists [file join $folder [lindex $post 0]]]} {
        set seconds [expr {$seconds + [span $folder {*}$post]}]
    }
    return $seconds
}

# runs and core-seconds of each bench under SPEC: dict bench -> {runs seconds}
proc costs::benches {spec} {
    set out [dict create]
    if {![file isdirectory $spec]} { return $out }
    foreach bench [lsort -dictionary [glob -nocomplain -type d -tails -directory $spec *]] {
        set runs 0
        set seconds 0.0
        set points [glob -nocomplain -type d -directory [file join $spec $bench] *]
        foreach point [lsort -dictionary $points] {
            set seconds [expr {$seconds + [run_seconds $point]}]
            incr runs
        }
        if {$runs > 0} { dict set out $bench [list $runs $seconds] }
    }
    return $out
}

# shell steps of the fault in FOLDER, their count and core-seconds: {steps runs seconds}
proc costs::fault_steps {folder} {
    variable fault_steps
    set steps {}
    set seconds 0.0
    foreach {step files} $fault_steps {
        lassign $files start end
        if {![file exists [file join $folder $start]] && ![file exists [file join $folder $end]]} {
            continue
        }
        set seconds [expr {$seconds + [span $folder $start $end]}]
        lappend steps $step
    }
    return [list $steps [llength $steps] $seconds]
}

# --- report.json ----------------------------------------------------------------------------------

# wall seconds of each check of DIR/report.json: dict check -> seconds, in the report's order
proc costs::checks {dir} {
    variable number
    set path [file join $dir report.json]
    if {![file isfile $path]} { error "costs: $path is missing" }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {json::json2dict $text} report]} { error "costs: $path is not JSON: $report" }
    if {[catch {dict size [dict get $report checks]}]} { error "costs: $path holds no checks" }
    set out [dict create]
    dict for {name check} [dict get $report checks] {
        if {[catch {dict exists $check seconds} has] || !$has} {
            error "costs: $path: check $name has no seconds"
        }
        set seconds [dict get $check seconds]
        if {![regexp $number $seconds]} {
            error "costs: $path: seconds '$seconds' of check $name is not a number"
        }
        dict set out $name [expr {double($seconds)}]
    }
    return $out
}

# --- test files -----------------------------------------------------------------------------------

# count of test files in PATH and the sum of their CPU seconds
proc costs::test_files {path} {
    variable tsv_columns
    variable number
    if {![file isfile $path]} { error "costs: $path is missing" }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne [join $tsv_columns \t]} {
        error "costs: $path: the header is not '[join $tsv_columns <tab>]'"
    }
    set files 0
    set seconds 0.0
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set values [split $line \t]
        if {[llength $values] != [llength $tsv_columns]} {
            error "costs: $path line $n: [llength $values] columns, not [llength $tsv_columns]"
        }
        foreach column [lrange $tsv_columns 1 end] value [lrange $values 1 end] {
            if {![regexp $number $value]} {
                error "costs: $path line $n: $column '$value' is not a number"
            }
        }
        set seconds [expr {$seconds + double([lindex $values end])}]
        incr files
    }
    if {$files == 0} { error "costs: $path lists no test file" }
    return [list $files $seconds]
}

# --- rows -----------------------------------------------------------------------------------------

# rows of the sign-off output folder DIR, each {part runs seconds kind}, PREFIX before each part
# The dict holds the bench rows, the other checks' rows and the count of run folders.
proc costs::tree {dir prefix} {
    set bench_rows {}
    set runs 0
    dict for {bench figures} [benches [file join $dir spec]] {
        lassign $figures n seconds
        lappend bench_rows [list "${prefix}bench $bench" $n $seconds runs]
        incr runs $n
    }
    # The wall time of spec and faults is left out, because their runs are counted from their
    # folders.
    set check_rows {}
    dict for {name seconds} [checks $dir] {
        if {$name eq "spec" || ($name eq "faults" && [file isdirectory [file join $dir faults]])} {
            continue
        }
        lappend check_rows [list "${prefix}check $name" "" $seconds wall]
    }
    return [dict create benches $bench_rows checks $check_rows runs $runs]
}

# every row of the table: benches, faults, other checks, test files and the total
proc costs::rows {dir tsv} {
    set main [tree $dir ""]
    set runs [dict get $main runs]

    # faults
    set fault_rows {}
    set faults [file join $dir faults]
    foreach folder [lsort -dictionary [glob -nocomplain -type d -directory $faults *]] {
        set name [file tail $folder]
        lassign [fault_steps $folder] steps n seconds
        if {$n > 0} {
            set words [lindex $steps end]
            if {$n > 1} { set words "[join [lrange $steps 0 end-1] ", "] and $words" }
            lappend fault_rows [list "fault $name, $words" $n $seconds runs]
        }
        if {[file isdirectory [file join $folder run]]} {
            set inner [tree [file join $folder run] "fault $name, "]
            lappend fault_rows {*}[dict get $inner benches] {*}[dict get $inner checks]
            incr runs [dict get $inner runs]
        }
    }
    if {$runs == 0} {
        error "costs: $dir holds no run folder\
            (spec/BENCH/POINT, or the same under faults/FAULT/run)"
    }

    lassign [test_files $tsv] files seconds
    set rows [concat [dict get $main benches] $fault_rows [dict get $main checks]]
    lappend rows [list "test files" $files $seconds files]

    set total 0.0
    foreach row $rows { set total [expr {$total + [lindex $row 2]}] }
    lappend rows [list total "" $total total]
    return $rows
}

# --- table ----------------------------------------------------------------------------------------

# markdown table of ROWS, minutes to one decimal
proc costs::table {rows} {
    variable counted_as
    set lines [list "| part | runs | minutes | counted as |" "|---|---|---|---|"]
    foreach row $rows {
        lassign $row part runs seconds kind
        lappend lines [format "| %s | %s | %.1f | %s |" $part $runs [expr {$seconds / 60.0}] \
            [dict get $counted_as $kind]]
    }
    return [join $lines \n]
}

# --- main -----------------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh drovel/lib/costs.tcl SIGNOFF_DIR FILES_TSV"
        exit 2
    }
    if {[catch {costs::rows {*}$argv} rows]} {
        puts stderr $rows
        exit 1
    }
    puts [costs::table $rows]
}
