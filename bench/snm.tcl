#!/usr/bin/env tclsh
# ==================================================================================================
# snm.tcl -- butterfly SNM bench of bcam_cell, signed per lobe
# ==================================================================================================

set bench_dir [file dirname [file normalize [info script]]]
set lib [file join [file dirname $bench_dir] drovel lib]
foreach name {ngspice netlist snm} { source [file join $lib $name.tcl] }

namespace eval snm_bench {
    variable cell  bcam_cell
    # sweep step of the butterfly and of the noise sources, V
    variable step  0.001
}

proc snm_bench::fail {message} {
    puts stderr "snm bench: $message"
    exit 1
}

proc snm_bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "\$$name is not set" }
    return $::env($name)
}

# --- opened netlist -------------------------------------------------------------------------------

# cell netlist with both inverters' inputs on ports qg (for q) and qbg (for qb), checked against
# the fingers moved in the schematic
proc snm_bench::opened {netlist schematic} {
    variable cell
    set counts {}
    foreach {which path} [list netlist $netlist schematic $schematic] {
        set text [ngspice::read_file $path]
        lassign [netlist::open_loop $text $cell q qb qg] text n1
        lassign [netlist::open_loop $text $cell qb q qbg] text n2
        dict set counts $which [list $n1 $n2]
        if {$which eq "netlist"} { set out $text }
    }
    if {[dict get $counts netlist] ne [dict get $counts schematic]} {
        error "the loop opened on [dict get $counts netlist] fingers (gate q, gate qb), the\
            schematic's on [dict get $counts schematic]"
    }
    return $out
}

# --- deck -----------------------------------------------------------------------------------------

# read deck: wl, bl and blb at vdd, vgnd at vss; xa sweeps q into the qb inverter, xb sweeps qb into
# the q inverter; xs0 and xs1 are closed loops with noise sources against each stored state
proc snm_bench::read_deck {header vdd seevinck} {
    variable cell
    variable step
    set half [expr {$vdd / 2.0}]
    set deck [list "* read SNM of $cell" \
        ".include \"$header\"" \
        ".include \"cells_open.spice\"" \
        "Vvdd  vdd  0 {vdd}" \
        "Vvss  vss  0 0" \
        "Vvgnd vgnd 0 0" \
        "Vwl   wl   0 {vdd}" \
        "Vbl   bl   0 {vdd}" \
        "Vblb  blb  0 {vdd}" \
        "Vsl   sl   0 0" \
        "Vslb  slb  0 0" \
        "Vml   ml   0 {vdd}" \
        "Vsw   sw   0 0" \
        "xa bl blb wl sl slb ml vgnd vdd vss a_q a_qb sw a_qb $cell" \
        "xb bl blb wl sl slb ml vgnd vdd vss b_q b_qb b_q sw $cell"]
    if {$seevinck} {
        lappend deck \
            "Vvn   vn   0 0" \
            "E0q   s0_qg  s0_q  vn 0 1" \
            "E0qb  s0_qb  s0_qbg vn 0 1" \
            "E1q   s1_q   s1_qg vn 0 1" \
            "E1qb  s1_qbg s1_qb vn 0 1" \
            "xs0 bl blb wl sl slb ml vgnd vdd vss s0_q s0_qb s0_qg s0_qbg $cell" \
            "xs1 bl blb wl sl slb ml vgnd vdd vss s1_q s1_qb s1_qg s1_qbg $cell" \
            ".nodeset v(s0_q)=0 v(s0_qb)={vdd} v(s1_q)={vdd} v(s1_qb)=0"
    }
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "dc Vsw 0 $vdd $step" \
        "wrdata butterfly.txt v(a_q) v(a_qb) v(b_q) v(b_qb)"
    if {$seevinck} {
        lappend deck "dc Vvn [expr {-$half / 2.0}] $half $step" \
            "wrdata seevinck.txt v(s0_q) v(s0_qb) v(s1_q) v(s1_qb)"
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]\n
}

# --- results --------------------------------------------------------------------------------------

# columns of a wrdata file as a dict name -> list; the scale is the first column
proc snm_bench::columns {path want} {
    set text [string trim [ngspice::read_file $path]]
    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != [llength $want] + 1} {
        error "$path has columns '$names', not a scale and $want"
    }
    set r [dict create]
    set n 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "$path: garbled line '$line'" }
        foreach name [list scale {*}$want] v $values {
            if {![string is double -strict $v]} { error "$path: '$v' is not a number" }
            dict lappend r $name $v
        }
        incr n
    }
    if {$n < 3} { error "$path holds $n points" }
    return $r
}

# butterfly curves A {q qb ...} and B {q qb ...} of a butterfly.txt
proc snm_bench::curves {path} {
    set c [columns $path {a_q a_qb b_q b_qb}]
    set a {}
    set b {}
    foreach s [dict get $c scale] qb [dict get $c a_qb] q [dict get $c b_q] {
        lappend a $s $qb
        lappend b $q $s
    }
    return [list $a $b]
}

# noise source at which each closed loop loses its state: {q0 q1}, V
proc snm_bench::flips {path} {
    set c [columns $path {s0_q s0_qb s1_q s1_qb}]
    set r {}
    foreach lobe {s0 s1} sense {1 -1} {
        set found {}
        set last {}
        foreach vn [dict get $c scale] q [dict get $c ${lobe}_q] qb [dict get $c ${lobe}_qb] {
            set d [expr {$sense * ($qb - $q)}]
            if {$last ne "" && [lindex $last 1] > 0 && $d <= 0} {
                lassign $last v0 d0
                set found [expr {$v0 + ($vn - $v0) * $d0 / ($d0 - $d)}]
                break
            }
            set last [list $vn $d]
        }
        if {$found eq ""} {
            error "$path: the loop $lobe never lost its state, or held none at the first point"
        }
        lappend r $found
    }
    return $r
}

# --- main -----------------------------------------------------------------------------------------
# drovel runs the bench with the same SIGNOFF_* variables as signoff.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode schematic
    set seevinck [expr {"--seevinck" in $argv}]
    if {$mode ne "read" || $schematic eq "" || [llength $argv] > 2 + $seevinck} {
        snm_bench::fail "usage: tclsh bench/snm.tcl read SCHEMATIC \[--seevinck\]"
    }
    set dir [snm_bench::env SIGNOFF_DIR]
    set vdd [snm_bench::env SIGNOFF_VDD]
    set netlist [snm_bench::env SIGNOFF_NETLIST]
    set header [snm_bench::env SIGNOFF_HEADER]
    if {![string is double -strict $vdd] || $vdd <= 0} { snm_bench::fail "SIGNOFF_VDD '$vdd'" }
    if {[catch {
        set text [snm_bench::opened $netlist $schematic]
        set f [open [file join $dir cells_open.spice] w]
        puts $f $text
        close $f
        set deck [snm_bench::read_deck $header $vdd $seevinck]
        ngspice::run $dir $deck
        lassign [snm_bench::curves [file join $dir butterfly.txt]] a b
        set lobes [snm::lobes $a $b]
        if {$seevinck} { set flips [snm_bench::flips [file join $dir seevinck.txt]] }
    } msg]} {
        snm_bench::fail $msg
    }
    foreach lobe {q0 q1} { puts [format "snm_mv = %.2f" [expr {1000 * [dict get $lobes $lobe]}]] }
    if {$seevinck} {
        foreach v $flips { puts [format "seevinck_mv = %.2f" [expr {1000 * $v}]] }
    }
}
