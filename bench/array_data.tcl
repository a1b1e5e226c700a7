#!/usr/bin/env tclsh
# ==================================================================================================
# array_data.tcl -- stored words and .ic blocks of the array decks
# ==================================================================================================

namespace eval array_data {
    variable rows    16
    variable columns 16
}

# --- stored words ---------------------------------------------------------------------------------
# Row 0 holds A (1 in the even columns), the odd rows its inverse, the other even rows A with
# columns 8 to 15 inverted, so a key equal to A matches row 0 alone and misses every other row in
# 8 or 16 bits. checkerboard holds q = 1 where row + column is even.

# bit of row I, column J of PATTERN
proc array_data::bit {pattern i j} {
    switch -- $pattern {
        search {
            set a [expr {$j % 2 == 0}]
            if {$i == 0} { return $a }
            if {$i % 2} { return [expr {!$a}] }
            return [expr {$j >= 8 ? !$a : $a}]
        }
        checkerboard { return [expr {($i + $j) % 2 == 0}] }
        default { error "array_data: no pattern '$pattern' (search, checkerboard)" }
    }
}

# key bit J of KEY: match (row 0's word) or miss (row 0's word with column 0 inverted)
proc array_data::key {key j} {
    set a [bit search 0 $j]
    switch -- $key {
        match   { return $a }
        miss    { return [expr {$j == 0 ? !$a : $a}] }
        default { error "array_data: no key '$key' (match, miss)" }
    }
}

# --- deck lines -----------------------------------------------------------------------------------

# .ic or .nodeset lines (KIND) holding PATTERN on xdut, two cells a line; NAMES is hier for the
# schematic's nets (xdut.xcol0.xr0.q) or flat for the extracted ones (xdut.xcol0_xr0_q)
# .ic sets q alone: the cell's own inverter sets qb in the operating point before the transient,
# and every .ic entry cost about 70 ms of that operating point on the extracted array (36 s for
# 512 entries, ff_125). .nodeset, a guess for a DC operating point, gives both nodes.
proc array_data::lines {kind pattern {names hier}} {
    variable rows
    variable columns
    if {$kind ni {.ic .nodeset}} { error "array_data: kind '$kind' is not .ic or .nodeset" }
    switch -- $names {
        hier    { set dot . }
        flat    { set dot _ }
        default { error "array_data: names '$names' are neither hier nor flat" }
    }
    set out {}
    for {set j 0} {$j < $columns} {incr j} {
        for {set i 0} {$i < $rows} {incr i 2} {
            set line $kind
            foreach r [list $i [expr {$i + 1}]] {
                set b [bit $pattern $r $j]
                set q  [expr {$b ? "{vdd}" : "0"}]
                set qb [expr {$b ? "0" : "{vdd}"}]
                set cell xdut.xcol$j${dot}xr$r
                append line " v($cell${dot}q)=$q"
                if {$kind eq ".nodeset"} { append line " v($cell${dot}qb)=$qb" }
            }
            lappend out $line
        }
    }
    return $out
}

# let lines filling held[k] with the swing that cell k holds in PATTERN, q - qb where it stores 1
# and qb - q where it stores 0, k = 16 * column + row
proc array_data::held_lines {pattern} {
    variable rows
    variable columns
    set out {}
    for {set j 0} {$j < $columns} {incr j} {
        for {set i 0} {$i < $rows} {incr i} {
            set q  "v(xdut.xcol$j.xr$i.q)"
            set qb "v(xdut.xcol$j.xr$i.qb)"
            set pair [expr {[bit $pattern $i $j] ? "$q - $qb" : "$qb - $q"}]
            lappend out [format "let held\[%d\] = %s" [expr {$j * $rows + $i}] $pair]
        }
    }
    return $out
}

# the s pins of KEY as deck nodes, s[15] first: hi for 1, low for 0
proc array_data::key_nodes {key} {
    variable columns
    set out {}
    for {set j [expr {$columns - 1}]} {$j >= 0} {incr j -1} {
        lappend out [expr {[key $key $j] ? "hi" : "low"}]
    }
    return $out
}

# --- command line ---------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 0] eq "held")} {
        puts stderr "usage: tclsh bench/array_data.tcl .ic|.nodeset|held search|checkerboard\
            \[hier|flat\]"
        exit 1
    }
    lassign $argv kind pattern names
    if {$names eq ""} { set names hier }
    set command [expr {$kind eq "held" ? [list array_data::held_lines $pattern] \
                                        : [list array_data::lines $kind $pattern $names]}]
    if {[catch {puts [join [{*}$command] \n]} msg]} {
        puts stderr $msg
        exit 1
    }
}
