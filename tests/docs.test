# ==================================================================================================
# docs.test -- documents quote the committed sizing and hold their checks
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice record} { source [file join $::root drovel lib $name.tcl] }

set cases  [file join $::root tests cases]
set digest [record::sizing_digest [file join $::root design sizing.tcl]]

# --- check ----------------------------------------------------------------------------------------

# documents that may quote a sizing: the project's documents, study reports, plots and open items
proc documents {} {
    set files {}
    foreach pattern {README.md doc/*.md doc/*.rst doc/plots/*.svg study/*/report.md
                     signoff/pending} {
        lappend files {*}[lsort [glob -nocomplain -directory $::root $pattern]]
    }
    return $files
}

# every digest of FILES named as "sizing HEX" that is not DIGEST, or not 12 hex digits long, as
# "NAME:LINE ..."; an error for a file that can't be read
proc stale_sizings {files digest} {
    set out {}
    foreach path $files {
        if {![file readable $path]} { error "docs: no document $path" }
        set n 0
        foreach line [split [ngspice::read_file $path] \n] {
            incr n
            foreach {- named} [regexp -all -inline {\msizing ([0-9a-f]{6,})\M} $line] {
                if {[string length $named] != 12} {
                    lappend out "[file tail $path]:$n names a garbled digest $named"
                } elseif {$named ne $digest} {
                    lappend out "[file tail $path]:$n names sizing $named, not $digest"
                }
            }
        }
    }
    return $out
}

# --- the committed documents ----------------------------------------------------------------------

test docs-committed-sizing {no document quotes a sizing digest other than the committed one} -body {
    stale_sizings [documents] $digest
} -result {}

test docs-name-sizing {the generated documents and the plots name the committed sizing} -body {
    set named {}
    foreach name {doc/characterisation.md doc/leakage.md doc/plots/read_butterfly.svg
                  doc/plots/hold_butterfly.svg doc/plots/write_trip.svg} {
        set text [ngspice::read_file [file join $::root $name]]
        lappend named [regexp "\\msizing $digest\\M" $text]
    }
    set named
} -result {1 1 1 1 1}

# --- the check on its own cases -------------------------------------------------------------------

test docs-stale-case {a stale, a garbled and a second digest on one line are found, in order} -body {
    stale_sizings [list [file join $cases doc_sizings.md]] 0123456789ab
} -result {{doc_sizings.md:4 names sizing 5d75070e13d2, not 0123456789ab}\
    {doc_sizings.md:5 names a garbled digest 5d75070e13}\
    {doc_sizings.md:6 names sizing aaaaaaaaaaaa, not 0123456789ab}}

test docs-missing {a document that can't be read is an error} -body {
    stale_sizings [list [file join $cases no_such_document.md]] 0123456789ab
} -returnCodes error -match glob -result {docs: no document */no_such_document.md}

# --- open items named by the documents ------------------------------------------------------------

# keys of open items that TEXT names (NAME:CHECK[:ITEM] of the list's own names), in order
proc named_keys {text} {
    set out {}
    foreach key [regexp -all -inline {\m(?:drovel|bcam16|tcam15|lector):[a-z0-9_:*-]*[a-z0-9_*](?![:A-Za-z0-9_-])} $text] {
        if {$key ni $out} { lappend out $key }
    }
    return $out
}

# keys of the list of open items in TEXT; an error for a row without a reason
proc pending_keys {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string match "#*" $line]} { continue }
        if {[llength [regexp -all -inline {\S+} $line]] < 2} {
            error "docs: pending line $n has a key and no reason: $line"
        }
        lappend out [lindex [regexp -all -inline {\S+} $line] 0]
    }
    return $out
}

# every key that FILES name and the list does not hold, as "NAME: KEY"
proc missing_keys {files pending} {
    set keys [pending_keys $pending]
    set out {}
    foreach path $files {
        if {![file readable $path]} { error "docs: no document $path" }
        foreach key [named_keys [ngspice::read_file $path]] {
            if {$key ni $keys} { lappend out "[file tail $path]: $key" }
        }
    }
    return $out
}

test docs-pending-keys {every open item that a document names stands on signoff/pending} -body {
    set files [lsearch -all -inline -not -exact [documents] [file join $::root signoff pending]]
    missing_keys $files [ngspice::read_file [file join $::root signoff pending]]
} -result {}

test docs-pending-keys-cases {a named key off the list is found, a key of the list and a form with a
        placeholder are not; a row without a reason is an error} -body {
    set pending "# head\ndrovel:ml_sense    cell not drawn\nbcam16:spec:pattern  not built\n"
    set doc [makeFile "Open as ``drovel:ml_sense`` and bcam16:spec:pattern, but not\
        ``drovel:sense_amp``; keys of the form drovel:miss:TEST name none." docs_keys.md]
    list [missing_keys [list $doc] $pending] \
        [catch {missing_keys [list $doc] "drovel:ml_sense\n"} message] $message
} -result {{{docs_keys.md: drovel:sense_amp}} 1 {docs: pending line 1 has a key and no reason: drovel:ml_sense}}

# --- the column's leakage split against the leakage deck ------------------------------------------

# Section 6 of the characterisation reports the column's leakage split, which signoff does not run;
# at the corners where it is resolved (125 C) its standby total in use is checked against the
# leakage deck's column group, a second simulation of the same column, and against the sum of its
# supply and bitline parts. Returns "CORNER: problem" for each figure more than TOL apart.
proc split_problems {text {tol 0.05}} {
    set at [string first "## 6. The column's leakage split" $text]
    if {$at < 0} { error "docs: no section on the column's leakage split" }
    set rows {}
    foreach line [lrange [split [string range $text $at end] \n] 1 end] {
        if {[string match "## *" $line]} { break }
        if {![regexp {^\| ([a-z]{2}_(?:125|27|m40)) \|(.*)$} $line -> corner rest]} { continue }
        set cells [lmap c [lrange [split $rest |] 0 end-1] { string trim $c }]
        if {[llength $cells] != 11} { error "docs: a split row of [llength $cells] cells: $line" }
        foreach c [lrange $cells 0 9] {
            if {![string is double -strict $c]} { error "docs: '$c' is not a number: $line" }
        }
        lappend rows $corner $cells
    }
    set out {}
    set hot 0
    foreach {corner cells} $rows {
        if {![string match *_125 $corner]} { continue }
        incr hot
        lassign $cells supply bitline total
        set group [lindex $cells 9]
        if {abs($total / $group - 1) > $tol} {
            lappend out "$corner: total in use $total nA against the leakage deck's $group nA"
        }
        if {abs(($supply + $bitline) / $total - 1) > $tol} {
            lappend out "$corner: supply $supply and bitline $bitline nA against the total $total nA"
        }
    }
    if {!$hot} { error "docs: no split row at 125 C" }
    return $out
}

test docs-split-second {the column's leakage split in use agrees with the leakage deck's column
        group and with its own parts within 5% at every 125 C corner} -body {
    split_problems [ngspice::read_file [file join $::root doc characterisation.md]]
} -result {}

test docs-split-cases {a total 6% over the leakage deck, parts 6% under the total, a garbled
        figure and a missing section} -body {
    set row "| tt_125 | 0.639 | 0.182 | 0.821 | 5.0 | 0.643 | 0.185 | 0.829 | 1.01 | 2.75 | 0.821 | r |"
    set head "## 6. The column's leakage split\n\n"
    set over [string map {"| 2.75 | 0.821 |" "| 2.75 | 0.7745 |"} $row]
    set parts [string map {"| 0.639 | 0.182 |" "| 0.590 | 0.182 |"} $row]
    set close [string map {"| 2.75 | 0.821 |" "| 2.75 | 0.7900 |"} $row]
    set garbled [string map {"| 0.182 |" "| 0.1.82 |"} $row]
    list [split_problems "$head$row\n"] [split_problems "$head$close\n"] \
        [split_problems "$head$over\n"] [split_problems "$head$parts\n"] \
        [catch {split_problems "$head$garbled\n"} a] [string match "*'0.1.82' is not a number*" $a] \
        [catch {split_problems "## 5. The footer stage\n$row\n"} b] \
        [string match "*no section*" $b]
} -result {{} {} {{tt_125: total in use 0.821 nA against the leakage deck's 0.7745 nA}}\
    {{tt_125: supply 0.590 and bitline 0.182 nA against the total 0.821 nA}} 1 1 1 1}

# --- the hold bench against its reference ---------------------------------------------------------

# Section 7 of the characterisation gives the four lobes of the hold bench beside those of its
# reference pass, at every corner and at the least Monte Carlo sample of each corner of
# hold_snm_mc. Returns "WHERE: problem" for each lobe more than TOL mV from the reference's, and
# the count of rows; an error for a garbled row or a missing section.
proc reference_problems {text {tol 2.0}} {
    set at [string first "## 7. The hold bench against its reference" $text]
    if {$at < 0} { error "docs: no section on the hold bench against its reference" }
    set out {}
    set rows 0
    foreach line [lrange [split [string range $text $at end] \n] 1 end] {
        if {[string match "## *" $line]} { break }
        if {![regexp {^\| ([a-z]{2}_(?:125|27|m40)) \|(.*)$} $line -> corner rest]} { continue }
        set cells [lmap c [lrange [split $rest |] 0 end-1] { string trim $c }]
        if {[llength $cells] != 7} { error "docs: a reference row of [llength $cells] cells: $line" }
        lassign $cells seed bench_float bench_held old_float old_held
        set lobes {}
        foreach pair [list $bench_float $bench_held $old_float $old_held] {
            foreach v [split $pair ,] {
                set v [string trim $v]
                if {![string is double -strict $v]} { error "docs: '$v' is not a number: $line" }
                lappend lobes $v
            }
        }
        if {[llength $lobes] != 8} { error "docs: a reference row without four lobes each: $line" }
        set where [expr {$seed eq "-" ? $corner : "$corner seed $seed"}]
        foreach name {"floating q = 0" "floating q = 1" "held q = 0" "held q = 1"} \
                new [lrange $lobes 0 3] old [lrange $lobes 4 7] {
            if {abs($new - $old) > $tol + 1e-9} {
                lappend out "$where: $name $new mV against the reference's $old mV"
            }
        }
        incr rows
    }
    if {!$rows} { error "docs: no row in the section on the hold bench against its reference" }
    return [list $out $rows]
}

test docs-hold-reference {the hold bench's lobes lie within 2 mV of its reference pass's at every
        corner and at the least sample of each Monte Carlo corner} -body {
    reference_problems [ngspice::read_file [file join $::root doc characterisation.md]]
} -result {{} 18}

test docs-hold-reference-cases {a lobe 2.01 mV over or under the reference fails, 2.00 passes; a
        garbled figure and a missing section are errors} -body {
    set head "## 7. The hold bench against its reference\n\n"
    set row {| fs_125 | 15 | 83.41, 90.00 | 300.00, 301.00 | 83.40, 90.00 | 300.00, 301.00 | 0.01 | a, b |}
    set at [string map {"| 83.41, 90.00 |" "| 83.41, 92.00 |"} $row]
    set over [string map {"| 83.41, 90.00 |" "| 83.41, 92.01 |"} $row]
    set under [string map {"| 83.41, 90.00 |" "| 83.41, 87.99 |"} $row]
    set garbled [string map {"300.00, 301.00 | 83.40" "300.00, 3.01.00 | 83.40"} $row]
    list [reference_problems "$head$row\n"] [reference_problems "$head$at\n"] \
        [lindex [reference_problems "$head$over\n"] 0] \
        [lindex [reference_problems "$head$under\n"] 0] \
        [catch {reference_problems "$head$garbled\n"} a] [string match "*'3.01.00' is not*" $a] \
        [catch {reference_problems "## 6. The column's leakage split\n$row\n"} b] \
        [string match "*no section*" $b]
} -result {{{} 1} {{} 1} {{fs_125 seed 15: floating q = 1 92.01 mV against the reference's 90.00 mV}}\
    {{fs_125 seed 15: floating q = 1 87.99 mV against the reference's 90.00 mV}} 1 1 1 1}

cleanupTests
