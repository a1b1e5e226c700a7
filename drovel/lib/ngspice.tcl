# ==================================================================================================
# ngspice.tcl -- bench runs at a corner and their figures
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] slots.tcl]

namespace eval ngspice {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    # log lines that void a run
    variable error_lines {
        {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^Undefined parameter}
        {Unable to open input file}
        {Message: .*(failed to|cannot open|mismatched)}
        {^Too (few|many) parameters for subcircuit}
        {Warning from checkvalid:}
        {^Warning: (upper|lower) limit}
        {^Warning : IC on non-existent node}
        {^\s*no such vector}
        {[Cc]an't evaluate}
    }
    # log lines that only follow from another error
    variable follow_on [join {
        {is not available}
        {RHS .* invalid}
        {no such vector}
        {[Cc]an't evaluate}
        {Undefined parameter}
    } |]
    variable counter 0
}

# --- kit and corners ------------------------------------------------------------------------------

# kit model library
proc ngspice::kit_lib {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "ngspice: no model library at $lib (PDK_ROOT)" }
    return $lib
}

# corner dict {name process temp vdd params} from a name such as tt_27 or ss_m40
proc ngspice::corner {name {vdd 1.8} {params {vret 0.9}}} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)(\d+)$} $name -> process minus t]} {
        error "ngspice: no corner named '$name' (process_temp, e.g. tt_27 or ss_m40)"
    }
    set temp [expr {$minus eq "m" ? -$t : $t}]
    return [dict create name $name process $process temp $temp vdd $vdd params $params]
}

# --- run folders and decks ------------------------------------------------------------------------
# Decks are built as signoff builds them, one run folder and one thread a run.

# fresh run folder BASE/TAG.PID.N, never reused
proc ngspice::rundir {base tag} {
    variable counter
    file mkdir $base
    for {set i 0} {$i < 1000} {incr i} {
        set dir [file join $base $tag.[pid].[incr counter]]
        if {![file exists $dir]} {
            file mkdir $dir
            return [file normalize $dir]
        }
    }
    error "ngspice: no free run folder under $base"
}

# .spiceinit of a run folder
proc ngspice::spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
}

proc ngspice::read_file {path} {
    if {![file readable $path]} { error "ngspice: can't read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# deck text: kit section, .temp, seed, cell netlist, bench body with {vdd}, parameters
proc ngspice::deck {bench_text cells_file corner} {
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} { error "ngspice: the corner has no $key: $corner" }
    }
    set lines [split [string trimright $bench_text] \n]
    if {![llength $lines]} { error "ngspice: the bench deck is empty" }
    # ngspice takes the first line as the title.
    if {![string match .* [string trim [lindex $lines 0]]]} { set lines [lrange $lines 1 end] }
    set body {}
    foreach line $lines {
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        lappend body $line
    }
    set vdd [dict get $corner vdd]
    set body [string map [list "{vdd}" $vdd] [join $body \n]]
    lassign [header $corner] kit params
    set out [list "* drovel run at [dict get $corner process] [dict get $corner temp] C, vdd $vdd" \
                 {*}$kit ".include \"$cells_file\"" $body {*}$params .end]
    return [join $out \n]\n
}

# cards of section NAME of the kit's model library, with whole paths and the sections it calls
# written out
# ngspice loads a section through .lib about ten times slower than the same section's cards
# included directly (13.7 s against 1.6 s for the extracted column at fs_125), so the section is
# written out, as signoff writes its header.
proc ngspice::kit_section {name {lib ""}} {
    variable sections
    if {$lib eq ""} { set lib [kit_lib] }
    if {[info exists sections($lib,$name)]} { return $sections($lib,$name) }
    set folder [file dirname $lib]
    set out {}
    set inside 0
    set found 0
    foreach line [split [read_file $lib] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$key eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$key eq ".endl"} { break }
        set path [string trim [lindex $words 1] {"'}]
        switch -- $key {
            .lib     { lappend out {*}[kit_section [lindex $words 2] [file join $folder $path]] }
            .include { lappend out ".include [file join $folder $path]" }
            default  { if {[string match .* $key]} { lappend out [string trim $line] } }
        }
    }
    if {!$found} { error "ngspice: no section '$name' in $lib" }
    if {!$inside || $key ne ".endl"} { error "ngspice: section '$name' of $lib has no .endl" }
    set sections($lib,$name) $out
    return $out
}

# kit lines {section cards, .temp, .option seed} and parameter lines {.param vdd, and the
# corner's own} of a run at CORNER
proc ngspice::header {corner {seed 1}} {
    set kit [list {*}[kit_section [dict get $corner process]] ".temp [dict get $corner temp]" \
                 ".option seed=$seed"]
    set params [list ".param vdd=[dict get $corner vdd]"]
    if {[dict exists $corner params]} {
        dict for {k v} [dict get $corner params] { lappend params ".param $k=$v" }
    }
    return [list $kit $params]
}

# text of $SIGNOFF_HEADER for a command bench's run at CORNER, as signoff writes one
proc ngspice::header_text {corner {seed 1}} {
    lassign [header $corner $seed] kit params
    return [join [list "* [dict get $corner name]" {*}$kit {*}$params] \n]\n
}

# --- runs -----------------------------------------------------------------------------------------

# deck and .spiceinit into DIR; returns the path of the deck
proc ngspice::prepare {dir deck_text} {
    spiceinit $dir
    set deck [file join $dir deck.sp]
    set f [open $deck w]
    puts -nonewline $f $deck_text
    close $f
    return $deck
}

# ngspice on PATH
proc ngspice::exe {} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "ngspice: no ngspice on PATH" }
    return $exe
}

# ngspice -b on DECK_TEXT in DIR; returns the log, raises on any failure
proc ngspice::run {dir deck_text {may_fail {}} {temp ""}} {
    set exe [exe]
    prepare $dir $deck_text
    set here [pwd]
    set had [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had} { set old $::env(SPICE_USERINIT_DIR) }
    set ::env(SPICE_USERINIT_DIR) $dir
    cd $dir
    set rc [catch {exec {*}$exe -b deck.sp >& run.log} msg]
    cd $here
    if {$had} { set ::env(SPICE_USERINIT_DIR) $old } else { unset ::env(SPICE_USERINIT_DIR) }
    return [judge $dir $rc $msg $may_fail $temp]
}

# log of a finished run in DIR, or an error naming the first line that voids it
proc ngspice::judge {dir rc msg {may_fail {}} {temp ""}} {
    variable error_lines
    variable follow_on
    set log [file join $dir run.log]
    set text [expr {[file exists $log] ? [read_file $log] : ""}]
    # The first line that voids the run and does not follow from another is named.
    set bad {}
    foreach line [split $text \n] {
        if {[failed_measure $line] ne ""} { continue }
        foreach re $error_lines {
            if {[regexp -- $re $line]} { lappend bad [string trim $line]; break }
        }
    }
    set causes [lsearch -all -inline -not -regexp $bad $follow_on]
    set why [lrange [expr {[llength $causes] ? $causes : $bad}] 0 0]
    foreach name [failed_measures $text] {
        if {[string tolower $name] ni [string tolower $may_fail]} {
            lappend why "the measure $name failed"
        }
    }
    if {$rc && ![llength $why]} { lappend why [string trim $msg] }
    if {[llength $why]} { error "ngspice failed in $dir: [join $why {; }]; see $log" }
    set temps [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {![llength $temps]} { error "ngspice ran no analysis in $dir; see $log" }
    if {$temp ne ""} {
        foreach {- t} $temps {
            if {abs($t - $temp) > 0.01} { error "ngspice ran at $t C, not $temp C, in $dir" }
        }
    }
    return $text
}

# --- parallel runs --------------------------------------------------------------------------------

# JOBS at most WORKERS at once, each holding a machine-wide slot; returns their outputs in order
# A job is a dict {dir deck may_fail temp} for an ngspice deck, whose output is its log, or
# {dir command env} for a command run in DIR with the variables ENV, whose output is what it
# printed. EACH, when given, is called with the index, output and wall seconds of every job that
# succeeds, as it ends. Every job runs to its end before the first failure is raised, so no run is
# left behind.
proc ngspice::run_all {jobs workers {progress ""} {each ""}} {
    variable pool
    set exe [exe]
    if {$workers < 1} { error "ngspice: $workers workers" }
    # The slot folder and the flock command are checked before any job starts.
    slots::files
    slots::command flock
    array unset pool
    set pool(running) 0
    set pool(done) 0
    set pool(jobs) $jobs
    set pool(each) $each
    set next 0
    set waits 0
    set total [llength $jobs]
    while {$pool(done) < $total} {
        while {$pool(running) < $workers && $next < $total} {
            set slot [slots::take]
            if {$slot eq ""} { break }
            set job [lindex $jobs $next]
            set pool(slot,$next) $slot
            set pool(start,$next) [clock milliseconds]
            set chan [open |[start $job $exe] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ngspice::finished $chan $next]
            incr pool(running)
            incr next
        }
        if {$pool(running)} {
            vwait ngspice::pool(done)
            if {$progress ne ""} { {*}$progress $pool(done) $total }
        } elseif {[incr waits] > $slots::tries} {
            error "ngspice: no slot of [slots::folder] came free in $slots::tries tries"
        } else {
            after $slots::pause_ms
        }
    }
    set outputs {}
    set failures {}
    for {set i 0} {$i < $total} {incr i} {
        lassign $pool(out,$i) code out
        if {$code} { lappend failures $out } else { lappend outputs $out }
    }
    array unset pool
    if {[llength $failures]} {
        set message [lindex $failures 0]
        if {[llength $failures] > 1} {
            append message " (and [expr {[llength $failures] - 1}] more)"
        }
        error $message
    }
    return $outputs
}

# pipeline of one job, its run folder prepared
proc ngspice::start {job exe} {
    set dir [dict get $job dir]
    file mkdir $dir
    if {[dict exists $job command]} {
        set vars {}
        if {[dict exists $job env]} {
            dict for {k v} [dict get $job env] { lappend vars $k=$v }
        }
        set script {cd "$1" && shift && exec env "$@" > output.txt 2>&1}
        return [list sh -c $script sh $dir {*}$vars {*}[dict get $job command]]
    }
    prepare $dir [dict get $job deck]
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" exec "$2" -b deck.sp > run.log 2>&1}
    return [list sh -c $script sh $dir {*}$exe]
}

# output of a finished job, or an error naming its run folder
proc ngspice::outcome {job rc msg} {
    set dir [dict get $job dir]
    if {![dict exists $job command]} {
        set may_fail [expr {[dict exists $job may_fail] ? [dict get $job may_fail] : {}}]
        set temp [expr {[dict exists $job temp] ? [dict get $job temp] : ""}]
        return [judge $dir $rc $msg $may_fail $temp]
    }
    set out [file join $dir output.txt]
    set text [expr {[file exists $out] ? [read_file $out] : ""}]
    if {$rc} {
        set last [lrange [split [string trim $text] \n] end-2 end]
        error "the command [lindex [dict get $job command] end-2 end] failed in $dir:\
            [join $last { / }]; see $out"
    }
    return $text
}

# end of one parallel run, its slot given back
proc ngspice::finished {chan index} {
    variable pool
    read $chan
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} msg]
    slots::give $pool(slot,$index)
    set code [catch {outcome [lindex $pool(jobs) $index] $rc $msg} out]
    if {!$code && $pool(each) ne ""} {
        set seconds [expr {([clock milliseconds] - $pool(start,$index)) / 1000.0}]
        set code [catch {{*}$pool(each) $index $out $seconds} problem]
        if {$code} { set out $problem }
    }
    set pool(out,$index) [list $code $out]
    incr pool(running) -1
    incr pool(done)
}

# --- failed measures ------------------------------------------------------------------------------

# name of the measure that a log line says has failed, or ""
proc ngspice::failed_measure {line} {
    if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> n]
        || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> n]
        || [regexp {^(\w+) *= +failed *$} $line -> n]} {
        return $n
    }
    return ""
}

# names of the failed measures of a log
proc ngspice::failed_measures {text} {
    set names {}
    foreach line [split $text \n] {
        set n [failed_measure $line]
        if {$n ne "" && $n ni $names} { lappend names $n }
    }
    return $names
}

# --- figures --------------------------------------------------------------------------------------

# "name = number" lines as a dict: lower-case name -> numbers in order
# A value that is not a plain number (7.1.2, nan, failed) is an error, except "NAME = failed" for a
# NAME in may_fail, which gives no value.
proc ngspice::values {text {may_fail {}}} {
    variable number
    set r [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} { continue }
        if {[string trim $rest] eq "bytes."} { continue }
        if {$value eq "failed" && [string tolower $name] in [string tolower $may_fail]} { continue }
        if {![regexp $number $value]} {
            error "ngspice: garbled figure line: [string trim $line]"
        }
        dict lappend r [string tolower $name] [expr {double($value)}]
    }
    return $r
}

# values printed under NAME, exactly COUNT of them when given
proc ngspice::figure {values name {count ""}} {
    set name [string tolower $name]
    if {![dict exists $values $name]} { error "ngspice: no figure $name was printed" }
    set list [dict get $values $name]
    if {$count ne "" && [llength $list] != $count} {
        error "ngspice: $name was printed [llength $list] times, not $count: $list"
    }
    return $list
}

# least and greatest of a list of numbers
proc ngspice::least {list} {
    if {![llength $list]} { error "ngspice: no value to take the least of" }
    foreach x $list {
        if {![string is double -strict $x]} { error "ngspice: '$x' is not a number" }
    }
    return [tcl::mathfunc::min {*}$list]
}

proc ngspice::greatest {list} {
    if {![llength $list]} { error "ngspice: no value to take the greatest of" }
    foreach x $list {
        if {![string is double -strict $x]} { error "ngspice: '$x' is not a number" }
    }
    return [tcl::mathfunc::max {*}$list]
}

# --- one bench ------------------------------------------------------------------------------------

# build, run and read BENCH on the CELLS netlist at CORNER, in a run folder under BASE
proc ngspice::simulate {bench cells corner base {may_fail {}}} {
    set bench_text [read_file $bench]
    set cells_text [read_file $cells]
    if {![regexp -nocase -line {^\s*\.subckt\s} $cells_text]} {
        error "ngspice: $cells holds no .subckt"
    }
    set tag [file rootname [file tail $bench]]_[dict get $corner process]_[dict get $corner temp]
    set dir [rundir $base $tag]
    set kept {}
    foreach line [split $cells_text \n] {
        if {[string tolower [string trim $line]] ne ".end"} { lappend kept $line }
    }
    set f [open [file join $dir cells.spice] w]
    puts $f [join $kept \n]
    close $f
    set text [run $dir [deck $bench_text cells.spice $corner] $may_fail [dict get $corner temp]]
    return [values $text $may_fail]
}
