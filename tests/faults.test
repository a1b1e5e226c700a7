# ==================================================================================================
# faults.test -- planted fault patches against the committed tree
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set faults [file join $::root tests faults]
set cases  [file join $::root tests cases]

# --- checks ---------------------------------------------------------------------------------------

# every problem of one patch against the tree at root; {} when it applies exactly
# Offset and fuzz are refused: a patch that no longer applies leaves its fault item failing, and a
# listed miss would excuse that.
proc fault_problems {patch root} {
    if {![file readable $patch]} { return [list "no patch $patch"] }
    set f [open $patch]
    set text [read $f]
    close $f
    set bad {}
    if {![string match "Deliberate test bug*" $text]} { lappend bad "first line is not 'Deliberate test bug'" }
    if {![regexp -line {^@@ } $text]} { lappend bad "no hunk" }
    set rc [catch {exec patch -d $root --dry-run -p1 --batch --forward -F0 -i $patch 2>@1} out]
    if {$rc} {
        lappend bad "does not apply: [string trim [lindex [split $out \n] end]]"
    } elseif {[regexp -nocase {offset|fuzz} $out]} {
        lappend bad "applies only loosely: [string trim $out]"
    }
    return $bad
}

# patch with every hunk header moved down N lines, in a file of its own
proc shifted {patch n name} {
    set f [open $patch]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^@@ -(\d+),(\d+) \+(\d+),(\d+) @@(.*)$} $line -> a b c d rest]} {
            set line "@@ -[expr {$a + $n}],$b +[expr {$c + $n}],$d @@$rest"
        }
        lappend out $line
    }
    return [makeFile [join $out \n] $name]
}

# sizing after one patch, applied to a scratch copy and loaded into ::sizing
proc patched_sizing {patch} {
    set dir [file join [temporaryDirectory] patched_[file rootname [file tail $patch]]]
    file delete -force $dir
    file mkdir [file join $dir design]
    file copy [file join $::root design sizing.tcl] [file join $dir design sizing.tcl]
    exec patch -d $dir -p1 --batch --forward -F0 -i $patch
    load_sizing [file join $dir design sizing.tcl]
    file delete -force $dir
}

# --- the committed patches ------------------------------------------------------------------------

test faults-listed {every fault of signoff/bcam16.toml names a patch under tests/faults} -body {
    set f [open [file join $::root signoff bcam16.toml]]
    set toml [read $f]
    close $f
    set names [lmap {- p} [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"} $toml] { set p }]
    list [llength $names] [lmap p $names { file exists [file join $::root $p] }]
} -result {4 {1 1 1 1}}

test faults-apply {every patch under tests/faults applies exactly to the committed tree} -body {
    set bad {}
    foreach p [lsort [glob -directory $faults *.patch]] {
        foreach why [fault_problems $p $::root] { lappend bad "[file tail $p]: $why" }
    }
    set bad
} -result {}

test faults-effect {each access patch changes its own nf from 2 to 1 and nothing else} -body {
    load_sizing
    set base [sizing_dict]
    set r {}
    foreach dev {ax1 ax2} {
        patched_sizing [file join $faults ${dev}_half.patch]
        set changed {}
        dict for {d keys} [sizing_dict] {
            dict for {k v} $keys {
                set was [dict get $base $d $k]
                if {$v ne $was} { lappend changed ${d}_$k $was $v }
            }
        }
        lappend r $dev $changed
    }
    set r
} -result {ax1 {ax1_nf 2 1} ax2 {ax2_nf 2 1}}

# --- the check itself -----------------------------------------------------------------------------

test faults-stale {a patch written against an earlier sizing is refused} -body {
    fault_problems [file join $cases fault_stale.patch] $::root
} -match glob -result {{does not apply: *}}

test faults-offset {a patch that applies only one line away is refused} -body {
    fault_problems [shifted [file join $faults ax1_half.patch] 1 shifted_ax1.patch] $::root
} -match glob -result {{applies only loosely: *offset -1 lines*}}

test faults-unmarked {a patch whose first line does not say it is a deliberate test bug is refused} -body {
    set f [open [file join $faults ax2_half.patch]]
    set text [read $f]
    close $f
    set path [makeFile [string range $text [string first "--- a/" $text] end] unmarked.patch]
    fault_problems $path $::root
} -result {{first line is not 'Deliberate test bug'}}

test faults-missing {a missing patch file is refused} -body {
    fault_problems [file join $faults no_such.patch] $::root
} -match glob -result {{no patch *no_such.patch}}

test faults-garbled {a file with no hunk is refused} -body {
    fault_problems [makeFile "Deliberate test bug: garbled, no hunk.\nnot a diff\n" garbled.patch] $::root
} -match glob -result {{no hunk} *}

# --- listed misses --------------------------------------------------------------------------------

# fault miss rows of a pending TEXT that name no sizing digest, or another than DIGEST
proc stale_misses {text digest} {
    set stale {}
    foreach line [split $text \n] {
        if {![regexp {^(bcam16:faults:\S+)\s+miss:} $line -> key]} { continue }
        if {![regexp {on sizing ([0-9a-f]{12})\M} $line -> named]} {
            lappend stale "$key names no sizing"
        } elseif {$named ne $digest} {
            lappend stale "$key names sizing $named, not $digest"
        }
    }
    return $stale
}

test faults-miss-sizing {every fault listed as a miss names the committed sizing's digest} -body {
    source [file join $::root drovel lib ngspice.tcl]
    source [file join $::root drovel lib record.tcl]
    set digest [record::sizing_digest [file join $::root design sizing.tcl]]
    set f [open [file join $::root signoff pending]]
    set text [read $f]
    close $f
    stale_misses $text $digest
} -result {}

test faults-miss-stale {a miss row of another sizing, or of none, is found} -body {
    stale_misses "bcam16:faults:a miss: x on sizing 0123456789ab (run)\nbcam16:faults:b miss:\
        no digest\nbcam16:faults:c miss: on sizing 5d75070e13d2\ndrovel:x miss: on sizing 0" \
        5d75070e13d2
} -result {{bcam16:faults:a names sizing 0123456789ab, not 5d75070e13d2}\
    {bcam16:faults:b names no sizing}}

cleanupTests
