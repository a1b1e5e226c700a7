# ==================================================================================================
# docs.test -- documents quote the committed sizing only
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

test docs-name-sizing {the generated documents and both plots name the committed sizing} -body {
    set named {}
    foreach name {doc/characterisation.md doc/leakage.md doc/plots/read_butterfly.svg
                  doc/plots/write_trip.svg} {
        set text [ngspice::read_file [file join $::root $name]]
        lappend named [regexp "\\msizing $digest\\M" $text]
    }
    set named
} -result {1 1 1 1}

# --- the check on its own cases -------------------------------------------------------------------

test docs-stale-case {a stale, a garbled and a second digest on one line are found, in order} -body {
    stale_sizings [list [file join $cases doc_sizings.md]] 0123456789ab
} -result {{doc_sizings.md:4 names sizing 5d75070e13d2, not 0123456789ab}\
    {doc_sizings.md:5 names a garbled digest 5d75070e13}\
    {doc_sizings.md:6 names sizing aaaaaaaaaaaa, not 0123456789ab}}

test docs-missing {a document that can't be read is an error} -body {
    stale_sizings [list [file join $cases no_such_document.md]] 0123456789ab
} -returnCodes error -match glob -result {docs: no document */no_such_document.md}

cleanupTests
