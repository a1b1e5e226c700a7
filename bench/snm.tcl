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

# --- hold case: the opened column -----------------------------------------------------------------

# The swept cell is xr0. Its q and qb, the gate nets s_qg (inputs gated by q) and s_qbg (inputs
# gated by qb) and vgnd0 become ports of bcam_column, in that order, in both kinds of netlist.
namespace eval snm_bench {
    variable column  bcam_column
    variable swept   xr0
    variable hold_ports {s_q s_qb s_qg s_qbg vgnd0}
    # Each ramp lasts 10 ms in 450 steps. At 125 C, where the footer sets vgnd0, a floating ramp of
    # 0.1 to 1 s moved the figure by under 2 mV. Below 125 C vgnd0 settles in ms to s, so there the
    # floating reading is the response to a 10 ms disturbance, and at -40 C the cell's own nodes
    # lag too (held reading 289.7 mV against 275.2 mV from a DC sweep at sf_m40).
    variable hold_ramp   10e-3
    variable hold_points 450
}

# port names of .subckt NAME in TEXT
proc snm_bench::ports {text name} {
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "no .subckt $name"
}

# TEXT with .subckt NAME's ports extended by NETS not already there
proc snm_bench::add_ports {text name nets} {
    set out {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            foreach net $nets { if {$net ni [lrange $words 2 end]} { append line " $net" } }
        }
        lappend out $line
    }
    return [join $out \n]
}

# the text of .subckt NAME ... .ends in TEXT
proc snm_bench::subckt {text name} {
    set out {}
    set inside 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $name} { set inside 1 }
        if {$inside} { lappend out $line }
        if {$inside && $key eq ".ends"} { return [join $out \n] }
    }
    error "no .subckt $name"
}

# Column netlist TEXT with the swept cell's loop opened; returns {text kind fingers}, kind "flat"
# for an extracted netlist (nets xr<i>_q) and "cells" for xschem's (bcam_cell instances).
proc snm_bench::open_column {text} {
    variable cell
    variable column
    variable swept
    variable hold_ports
    if {[regexp -line "^\\.subckt $cell " $text]} {
        # xschem: the swept instance gets an opened copy of the cell
        set open [string map [list ".subckt $cell " ".subckt ${cell}_open "] [subckt $text $cell]]
        lassign [netlist::open_loop $open ${cell}_open q qb qg] open n1
        lassign [netlist::open_loop $open ${cell}_open qb q qbg] open n2
        set found 0
        set out {}
        foreach line [netlist::lines $text] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq $swept && [lindex $words end] eq $cell} {
                set line [join [list {*}[lrange $words 0 end-1] {*}[lrange $hold_ports 0 3] \
                    ${cell}_open]]
                incr found
            }
            lappend out $line
        }
        if {$found != 1} { error "$found instances $swept of $cell in the column" }
        set text [add_ports [join $out \n] $column $hold_ports]\n$open\n
        return [list $text cells [list $n1 $n2]]
    }
    lassign [netlist::open_loop $text $column ${swept}_q ${swept}_qb s_qg] text n1
    lassign [netlist::open_loop $text $column ${swept}_qb ${swept}_q s_qbg] text n2
    set text [add_ports $text $column vgnd0]
    set text [rename_nets $text $column [list ${swept}_q s_q ${swept}_qb s_qb]]
    set tail [lrange [ports $text $column] end-4 end]
    if {$tail ne $hold_ports} { error "the opened column ends in ports '$tail'" }
    return [list $text\n flat [list $n1 $n2]]
}

# TEXT with nets renamed inside .subckt NAME by the map FROM TO ..., pieces NET__N too
proc snm_bench::rename_nets {text name map} {
    set out {}
    set inside 0
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $words 1] eq $name}] }
        if {$key eq ".ends"} { set inside 0 }
        if {$inside && ![string match {\**} [lindex $words 0]]} {
            set first [expr {$key eq ".subckt" ? 2 : 0}]
            set new [lrange $words 0 [expr {$first - 1}]]
            foreach w [lrange $words $first end] {
                foreach {from to} $map {
                    if {[netlist::on $w $from]} { set w $to[string range $w [string length $from] end] }
                }
                lappend new $w
            }
            set line [join $new]
        }
        lappend out $line
    }
    return [join $out \n]
}

# the opened column of NETLIST, with its fingers checked against the SCHEMATIC's; {text kind}
proc snm_bench::hold_opened {netlist schematic} {
    lassign [open_column [ngspice::read_file $netlist]] text kind n
    lassign [open_column [ngspice::read_file $schematic]] - - ns
    if {$n ne $ns} {
        error "the loop opened on $n fingers (gate q, gate qb), the schematic's on $ns"
    }
    return [list $text $kind]
}

# names of the column's cells other than the swept one, from the schematic, xr1 ... xr15
proc snm_bench::neighbours {schematic} {
    variable column
    variable swept
    variable cell
    set text [subckt [ngspice::read_file $schematic] $column]
    set out {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] eq $cell && [regexp {^xr\d+$} [lindex $words 0]]
            && [lindex $words 0] ne $swept} {
            lappend out [lindex $words 0]
        }
    }
    if {[llength $out] < 1} { error "the column holds no cell other than $swept" }
    return [lsort -dictionary $out]
}

# node of CELL's NET inside the column instance xc, as ngspice names it
proc snm_bench::node {kind cell net} {
    return [expr {$kind eq "flat" ? "xc.${cell}_$net" : "xc.$cell.$net"}]
}

# stored q of a neighbour in the checkerboard: 1 in odd rows
proc snm_bench::stored {name} {
    return [expr {[string range $name 2 end] % 2}]
}

# --- hold case: deck -------------------------------------------------------------------------------

# Each reading is a 10 ms ramp run in passes. A coarse pass finds the time at which the swept cell
# trips, and a fine pass runs the ramp again with pwl corners packed about that trip: ngspice
# restarts from a short time step after every corner, so the fine pass steps at most a twelfth of
# a ramp step there and one ramp step elsewhere. Large steps across the trip land on solutions with
# other cells flipped (extracted column at fs_125: 11 of 30 Monte Carlo samples with steps of up to
# four ramp steps, 1 of 30 with one). A reading whose fine trip falls outside its window runs
# again about that trip, and one that loses a neighbour runs again with backward Euler, at most
# twice; what still misses its window takes the reference pass, which holds the step to a
# thirtieth of a ramp step along the whole ramp with backward Euler.
namespace eval snm_bench {
    # time step limit of the coarse pass and of the fine pass outside the window, ramp steps
    variable coarse_steps  4
    variable fine_steps    1
    # half-width of the window about the coarse trip, ramp steps, and pwl corners a ramp step in it
    variable window_steps  5
    variable window_corners 12
    # ramp steps on each side of the fine trip that must lie inside the window
    variable check_steps   2
    # Integration order of the coarse and fine passes. Below 27 C the swept cell's output lags the
    # ramp, and backward Euler at one ramp step read a floating lobe 1.9 mV over the reference (tt_27,
    # sample 20) and 1.2 mV under it (ss_m40). Second order lost a neighbour's data at the trip
    # where the reference did not (3 of 30 samples at ff_125), which the backward Euler pass
    # settles.
    variable order         2
    # fine passes of a reading at most, before the reference pass
    variable passes        3
}

# readings of a case, each {name ka kb sa sb kh}
proc snm_bench::readings {case} {
    switch -- $case {
        butterfly { return {{float_a 1 0 0 0 0} {float_b 0 1 0 0 0} {held_a 1 0 0 0 1}
                            {held_b 0 1 0 0 1}} }
        s0        { return {{float_s0 0 0 1 -1 0} {held_s0 0 0 1 -1 1}} }
        s1        { return {{float_s1 0 0 -1 1 0} {held_s1 0 0 -1 1 1}} }
        default   { error "hold deck case '$case'" }
    }
}

# pwl points of a ramp from 0 to V over T with a corner at each of the ramp's steps
proc snm_bench::corners {t v} {
    variable hold_points
    set out {}
    for {set i 0} {$i <= $hold_points} {incr i} {
        lappend out [format %.6g [expr {$t * $i / $hold_points}]] \
            [format %.6g [expr {$v * $i / $hold_points}]]
    }
    return [join $out]
}

# pwl points of a ramp from 0 to V over T with corners every SPACING from LO to HI
proc snm_bench::window_corners {t v lo hi spacing} {
    set out [list 0 0]
    set n [expr {int(ceil(($hi - $lo) / $spacing - 1e-9))}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {min($hi, $lo + $i * $spacing)}]
        if {$x <= 0 || $x >= $t} { continue }
        lappend out [format %.9g $x] [format %.9g [expr {$v * $x / $t}]]
    }
    lappend out [format %.9g $t] [format %.9g $v]
    return [join $out]
}

# {sw vn tmax} of a reading in PASS: reference, coarse, or fine or euler (the fine ramps with
# backward Euler) with the reading's WINDOW {lo hi}, s
proc snm_bench::plan {pass ramp vret window} {
    variable hold_points
    variable coarse_steps
    variable fine_steps
    variable window_corners
    set step [expr {double($ramp) / $hold_points}]
    set half [expr {$vret / 2.0}]
    switch -- $pass {
        reference { return [list [corners $ramp $vret] [corners $ramp $half] [expr {$step / 30.0}]] }
        coarse    { return [list "0 0 $ramp $vret" "0 0 $ramp $half" [expr {$step * $coarse_steps}]] }
        fine - euler {
            lassign $window lo hi
            set spacing [expr {$step / $window_corners}]
            return [list [window_corners $ramp $vret $lo $hi $spacing] \
                [window_corners $ramp $half $lo $hi $spacing] [expr {$step * $fine_steps}]]
        }
        default { error "hold deck pass '$pass'" }
    }
}

# Hold deck of the opened column at VRET, footer off (wake = 0). One column serves both readings,
# so a Monte Carlo sample keeps its mismatch: the gate nets are behavioural sources selected by ka
# (s_qg = sw) and kb (s_qbg = sw), otherwise closed on q and qb plus the noise source vn times sa
# and sb; kh holds vgnd0 at vs through 1 mS, and kh = 0 leaves it floating. CASE is butterfly (the
# four ramps of sw) or s0 and s1 (Seevinck's closed loop losing q = 0 or q = 1 as vn ramps up).
# PASS sets the ramps; WINDOWS gives the fine pass's window of each reading by name; NAMES limits
# the readings run; VS, when given, is the held vgnd0.
proc snm_bench::hold_deck {header kind ports neighbours vret ramp case {pass reference}
        {windows {}} {names {}} {vs ""}} {
    variable column
    variable hold_points
    variable order
    set readings [readings $case]
    set conn {}
    foreach p $ports {
        if {[regexp {^wl\[} $p]} { lappend conn wl } elseif {[regexp {^ml\[} $p]} {
            lappend conn ml } else { lappend conn $p }
    }
    set nodes {}
    set probes {}
    foreach n $neighbours {
        set q [node $kind $n q]
        set qb [node $kind $n qb]
        set one [stored $n]
        lappend nodes "v($q)=[expr {$one ? $vret : 0}] v($qb)=[expr {$one ? 0 : $vret}]"
        lappend probes "v($q)" "v($qb)"
    }
    switch -- $case {
        s0 { lappend nodes "v(s_q)=0 v(s_qb)=$vret" }
        s1 { lappend nodes "v(s_q)=$vret v(s_qb)=0" }
    }
    lassign [plan $pass $ramp $vret [lindex [dict values $windows] 0]] sw0 vn0
    set deck [list "* hold SNM of $column, one cell's loop opened" \
        ".include \"$header\"" \
        ".include \"column_open.spice\"" \
        ".option gmin=1e-15 reltol=1e-4 method=gear maxord=[expr {$pass in {coarse fine} ? $order : 1}]" \
        "Vvdd  vdd  0 $vret" \
        "Vvss  vss  0 0" \
        "Vwake wake 0 0" \
        "Vbl   bl   0 $vret" \
        "Vblb  blb  0 $vret" \
        "Vsl   sl   0 0" \
        "Vslb  slb  0 0" \
        "Vwl   wl   0 0" \
        "Vml   ml   0 0" \
        "Vsw   sw   0 pwl($sw0)" \
        "Vvn   vn   0 pwl($vn0)" \
        "Vka   ka   0 1" \
        "Vkb   kb   0 0" \
        "Vsa   sa   0 0" \
        "Vsb   sb   0 0" \
        "Vkh   kh   0 0" \
        "Vvs   vs   0 0" \
        "Bqg   s_qg  0 V = v(ka)*v(sw) + (1-v(ka))*(v(s_q) + v(sa)*v(vn))" \
        "Bqbg  s_qbg 0 V = v(kb)*v(sw) + (1-v(kb))*(v(s_qb) + v(sb)*v(vn))" \
        "Bh    vgnd0 0 I = v(kh)*1m*(v(vgnd0) - v(vs))" \
        "xc [join $conn] $column" \
        ".nodeset [join $nodes]"]
    set step [expr {double($ramp) / $hold_points}]
    set probe "v(sw) v(vn) v(s_q) v(s_qb) v(vgnd0) [join $probes]"
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    if {$vs ne ""} {
        lappend deck "let vgnd_settled = $vs" "print vgnd_settled" "alter Vvs dc = vgnd_settled"
    }
    set first [expr {$vs eq ""}]
    foreach reading $readings {
        lassign $reading name ka kb sa sb kh
        if {[llength $names] && $name ni $names} { continue }
        set window [expr {[dict exists $windows $name] ? [dict get $windows $name] : {}}]
        if {$pass in {fine euler} && $window eq ""} { error "hold deck: no window for $name" }
        lassign [plan $pass $ramp $vret $window] sw vn tmax
        lappend deck "alter Vka dc = $ka" "alter Vkb dc = $kb" "alter Vsa dc = $sa" \
            "alter Vsb dc = $sb" "alter Vkh dc = $kh"
        if {$pass in {fine euler}} {
            lappend deck "alter @Vsw\[pwl\] = \[ $sw \]" "alter @Vvn\[pwl\] = \[ $vn \]"
        }
        lappend deck "tran $step $ramp 0 $tmax" "wrdata $name.txt $probe"
        # The held readings hold vgnd0 where the first floating ramp started, the standby
        # operating point with every cell holding its data.
        if {$first} {
            lappend deck "let vgnd_settled = v(vgnd0)\[0\]" "print vgnd_settled" \
                "alter Vvs dc = vgnd_settled"
            set first 0
        }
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

# --- hold case: results ---------------------------------------------------------------------------

# columns of a hold run's wrdata file after its scale: sw, vn, the swept pair, vgnd0 and every
# neighbour's q and qb
proc snm_bench::hold_want {neighbours} {
    set want [list sw vn s_q s_qb vgnd0]
    foreach n $neighbours { lappend want ${n}_q ${n}_qb }
    return $want
}

# columns of a hold run's wrdata file, after a check of every neighbour at every point: each must
# hold its stored sign with |q - qb| of at least 90% of vdd - vgnd0
# up to time UNTIL
proc snm_bench::hold_columns {path neighbours vret {until ""}} {
    set c [columns $path [hold_want $neighbours]]
    set worst {}
    foreach n $neighbours {
        set sense [expr {[stored $n] ? 1 : -1}]
        foreach t [dict get $c scale] q [dict get $c ${n}_q] qb [dict get $c ${n}_qb] \
                g [dict get $c vgnd0] {
            if {$until ne "" && $t > $until} { break }
            set swing [expr {$vret - $g}]
            set ratio [expr {$swing > 0 ? $sense * ($q - $qb) / $swing : -1.0}]
            if {$worst eq "" || $ratio < [lindex $worst 0]} { set worst [list $ratio $n $t] }
        }
    }
    lassign $worst ratio n t
    if {$ratio < 0.9} {
        error "[file tail $path]: cell $n lost its data ([format %.3f $ratio] of its swing at\
            t = $t s), so the figure would be that of a collapsed column"
    }
    return $c
}

# signed lobes {q0 q1} of the butterfly of two hold files A (qb against sw) and B (q against sw)
proc snm_bench::hold_lobes {fa fb neighbours vret} {
    set ca [hold_columns $fa $neighbours $vret]
    set cb [hold_columns $fb $neighbours $vret]
    set a {}
    set b {}
    foreach s [dict get $ca sw] qb [dict get $ca s_qb] { lappend a $s $qb }
    foreach s [dict get $cb sw] q [dict get $cb s_q] { lappend b $q $s }
    return [snm::lobes [unique $a] [unique $b]]
}

# points {x y ...} that advance in x - y, each beyond every point kept before it
# As a floating vgnd0 settles after the trip, the low output can rise by a few mV while sw rises,
# which turns the curve back in x - y; such points are dropped, and so is a repeated time point.
proc snm_bench::unique {points} {
    set first [expr {[lindex $points 0] - [lindex $points 1]}]
    set last [expr {[lindex $points end-1] - [lindex $points end]}]
    set sense [expr {$last >= $first ? 1 : -1}]
    set out {}
    set reach {}
    foreach {x y} $points {
        set u [expr {$sense * ($x - $y)}]
        if {$reach ne "" && $u <= $reach} { continue }
        lappend out $x $y
        set reach $u
    }
    return $out
}

# noise source at which a closed-loop hold file loses state 0 (q low) or 1, V
# The neighbours are judged up to the flip: the flip's own current surge lifts vgnd0 at once.
proc snm_bench::hold_flip {path neighbours vret state} {
    set c [columns $path [hold_want $neighbours]]
    set sense [expr {$state ? 1 : -1}]
    set last {}
    foreach t [dict get $c scale] vn [dict get $c vn] q [dict get $c s_q] qb [dict get $c s_qb] {
        set d [expr {$sense * ($q - $qb)}]
        if {$last ne "" && [lindex $last 2] > 0 && $d <= 0} {
            lassign $last t0 v0 d0
            hold_columns $path $neighbours $vret $t0
            return [expr {$v0 + ($vn - $v0) * $d0 / ($d0 - $d)}]
        }
        set last [list $t $vn $d]
    }
    error "[file tail $path]: the loop never lost state $state, or held none at the first point"
}

# --- hold case: the trip and its window ----------------------------------------------------------

# index of the first point of columns C at which the swept pair's s_qb - s_q has left the sign of
# the first point, or -1 when it never does
proc snm_bench::trip_index {c} {
    set first {}
    set i 0
    foreach q [dict get $c s_q] qb [dict get $c s_qb] {
        set d [expr {$qb - $q}]
        if {$first eq ""} {
            if {$d == 0} { return -1 }
            set first $d
        } elseif {$first * $d <= 0} {
            return $i
        }
        incr i
    }
    return -1
}

# time at which the swept pair crosses in columns C, between the points about the trip, s
proc snm_bench::trip_time {c i} {
    set t0 [lindex [dict get $c scale] $i-1]
    set t1 [lindex [dict get $c scale] $i]
    set d0 [expr {[lindex [dict get $c s_qb] $i-1] - [lindex [dict get $c s_q] $i-1]}]
    set d1 [expr {[lindex [dict get $c s_qb] $i] - [lindex [dict get $c s_q] $i]}]
    return [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
}

# time of the first point of columns C at which a neighbour holds less than 90% of vdd - vgnd0,
# or "" when none does
proc snm_bench::first_loss {c neighbours vret} {
    set first ""
    foreach n $neighbours {
        set sense [expr {[stored $n] ? 1 : -1}]
        foreach t [dict get $c scale] q [dict get $c ${n}_q] qb [dict get $c ${n}_qb] \
                g [dict get $c vgnd0] {
            if {$first ne "" && $t >= $first} { break }
            set swing [expr {$vret - $g}]
            if {$swing <= 0 || $sense * ($q - $qb) < 0.9 * $swing} {
                set first $t
                break
            }
        }
    }
    return $first
}

# window {lo hi} about the trip of a run's columns C, s, or "" when the swept pair never crosses
# A run with coarse steps can land on a solution with other cells flipped at the trip, after which
# the swept pair crosses late, so the window is placed about the first neighbour lost when that
# comes before the crossing.
proc snm_bench::hold_window {c neighbours vret ramp} {
    variable hold_points
    variable window_steps
    set i [trip_index $c]
    if {$i < 1} { return "" }
    set t [trip_time $c $i]
    set lost [first_loss $c $neighbours $vret]
    if {$lost ne "" && $lost < $t} { set t $lost }
    set half [expr {$window_steps * double($ramp) / $hold_points}]
    return [list [expr {max(0.0, $t - $half)}] [expr {min(double($ramp), $t + $half)}]]
}

# an error unless the fine run in columns C met its trip inside its window: every time step within
# check_steps ramp steps of the swept pair's crossing, and of the first neighbour lost if any, no
# longer than the window's corner spacing
proc snm_bench::fine_check {name c neighbours vret ramp} {
    variable hold_points
    variable check_steps
    variable window_corners
    set step [expr {double($ramp) / $hold_points}]
    set spacing [expr {$step / $window_corners}]
    set i [trip_index $c]
    if {$i < 1} { error "$name: the swept pair never crossed" }
    set events [list "the trip" [trip_time $c $i]]
    set lost [first_loss $c $neighbours $vret]
    if {$lost ne ""} { lappend events "the first neighbour lost" $lost }
    foreach {event at} $events {
        set lo [expr {$at - $check_steps * $step}]
        set hi [expr {$at + $check_steps * $step}]
        set last {}
        foreach t [dict get $c scale] {
            if {$last ne "" && $t > $lo && $last < $hi && $t - $last > 1.001 * $spacing} {
                error "$name: a time step of [format %.3g [expr {$t - $last}]] s at\
                    t = [format %.6g $last] s, within $check_steps ramp steps of $event at\
                    [format %.6g $at] s, is longer than the window's corner spacing\
                    [format %.3g $spacing] s"
            }
            set last $t
        }
    }
}

# Readings of CASE run in DIR, which holds column_open.spice; returns the held vgnd0, V.
# The coarse pass runs in DIR/coarse and the first fine pass in DIR. After each fine pass a reading
# whose trip or first lost neighbour fails fine_check runs again with its window about them, and a
# reading that lost a neighbour inside its window runs again with backward Euler, each in
# DIR/passN (DIR/passN_euler), at most `passes` fine passes in all. A reading whose swept pair never
# crossed, or that still fails fine_check, runs in the reference pass in DIR/reference. The file of
# a later pass replaces the reading's file in DIR. With REFERENCE every reading takes the reference
# pass in DIR.
proc snm_bench::hold_run {dir header kind ports neighbours vret case reference} {
    variable hold_ramp
    variable passes
    set run [list $header $kind $ports $neighbours $vret $hold_ramp $case]
    if {$reference} { return [settled [ngspice::run $dir [hold_deck {*}$run reference]]] }
    set vs [settled [ngspice::run [pass_dir $dir coarse] [hold_deck {*}$run coarse]]]

    # readings by the fine pass they take next: name -> {pass window}
    set todo [dict create]
    set missed {}
    foreach name [lmap r [readings $case] { lindex $r 0 }] {
        set c [columns [file join $dir coarse $name.txt] [hold_want $neighbours]]
        set window [hold_window $c $neighbours $vret $hold_ramp]
        if {$window eq ""} { lappend missed $name } else { dict set todo $name [list fine $window] }
    }

    for {set n 1} {$n <= $passes && [dict size $todo]} {incr n} {
        set next [dict create]
        foreach pass {fine euler} {
            set windows [dict create]
            dict for {name plan} $todo {
                if {[lindex $plan 0] eq $pass} { dict set windows $name [lindex $plan 1] }
            }
            if {![dict size $windows]} { continue }
            set folder [expr {$n == 1 ? $dir : [pass_dir $dir pass$n[expr {
                $pass eq "euler" ? "_euler" : ""}]]}]
            ngspice::run $folder [hold_deck {*}$run $pass $windows [dict keys $windows] $vs]
            dict for {name window} $windows {
                set path [file join $folder $name.txt]
                set c [columns $path [hold_want $neighbours]]
                if {[catch {fine_check $name $c $neighbours $vret $hold_ramp} why]} {
                    puts stderr "snm bench: pass $n: $why"
                    set window [hold_window $c $neighbours $vret $hold_ramp]
                    if {$window eq ""} { lappend missed $name } else {
                        dict set next $name [list $pass $window]
                    }
                    continue
                }
                if {$pass eq "fine" && [first_loss $c $neighbours $vret] ne ""} {
                    puts stderr "snm bench: pass $n: $name lost a neighbour's data, so it runs\
                        again with backward Euler"
                    dict set next $name [list euler $window]
                    continue
                }
                if {$folder ne $dir} { file copy -force $path [file join $dir $name.txt] }
            }
        }
        set todo $next
    }
    lappend missed {*}[dict keys $todo]

    if {[llength $missed]} {
        puts stderr "snm bench: the reference pass runs [join $missed {, }]"
        set folder [pass_dir $dir reference]
        ngspice::run $folder [hold_deck {*}$run reference {} $missed $vs]
        foreach name $missed {
            file copy -force [file join $folder $name.txt] [file join $dir $name.txt]
        }
    }
    return $vs
}

# folder DIR/PASS holding a copy of DIR's opened column
proc snm_bench::pass_dir {dir pass} {
    set folder [file join $dir $pass]
    file mkdir $folder
    file copy -force [file join $dir column_open.spice] $folder
    return $folder
}

# vgnd_settled of a hold run's log, V
proc snm_bench::settled {log} {
    if {![regexp -line {^vgnd_settled\s*=\s*(\S+)} $log -> vs] || ![string is double -strict $vs]} {
        error "the run printed no vgnd_settled"
    }
    return $vs
}

# --- main -----------------------------------------------------------------------------------------

proc snm_bench::read_main {dir vdd netlist header schematic seevinck} {
    set text [opened $netlist $schematic]
    set f [open [file join $dir cells_open.spice] w]
    puts $f $text
    close $f
    ngspice::run $dir [read_deck $header $vdd $seevinck]
    lassign [curves [file join $dir butterfly.txt]] a b
    set out {}
    set lobes [snm::lobes $a $b]
    foreach lobe {q0 q1} { lappend out snm_mv [dict get $lobes $lobe] }
    if {$seevinck} {
        foreach v [flips [file join $dir seevinck.txt]] { lappend out seevinck_mv $v }
    }
    return $out
}

proc snm_bench::hold_main {dir vret netlist header schematic seevinck {reference 0}} {
    variable column
    lassign [hold_opened $netlist $schematic] text kind
    set f [open [file join $dir column_open.spice] w]
    puts $f $text
    close $f
    set neighbours [neighbours $schematic]
    set ports [ports $text $column]
    set vs [hold_run $dir $header $kind $ports $neighbours $vret butterfly $reference]
    set lobes {}
    foreach reading {float held} {
        dict set lobes $reading [hold_lobes [file join $dir ${reading}_a.txt] \
            [file join $dir ${reading}_b.txt] $neighbours $vret]
    }
    set out {}
    foreach reading {float held} {
        foreach lobe {q0 q1} { lappend out snm_mv [dict get $lobes $reading $lobe] }
    }
    foreach reading {float held} name {floating_mv held_mv} {
        foreach lobe {q0 q1} { lappend out $name [dict get $lobes $reading $lobe] }
    }
    lappend out vgnd_mv $vs
    if {$seevinck} {
        # one run a stored state, each in a folder of its own under the bench's
        foreach state {0 1} {
            set sub [file join $dir s$state]
            file mkdir $sub
            file copy -force [file join $dir column_open.spice] $sub
            hold_run $sub $header $kind $ports $neighbours $vret s$state $reference
        }
        foreach reading {float held} name {seevinck_floating_mv seevinck_held_mv} {
            foreach state {0 1} {
                lappend out $name [hold_flip [file join $dir s$state ${reading}_s$state.txt] \
                    $neighbours $vret $state]
            }
        }
    }
    return $out
}

# drovel runs the bench with the same SIGNOFF_* variables as signoff.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode schematic
    set seevinck [expr {"--seevinck" in $argv}]
    set reference [expr {"--reference" in $argv}]
    if {$mode ni {read hold} || $schematic eq "" || [string match -* $schematic]
            || [llength $argv] > 2 + $seevinck + $reference || ($reference && $mode ne "hold")} {
        snm_bench::fail "usage: tclsh bench/snm.tcl read|hold SCHEMATIC \[--seevinck\]\
            \[--reference (hold)\]"
    }
    set dir [file normalize [snm_bench::env SIGNOFF_DIR]]
    set netlist [file normalize [snm_bench::env SIGNOFF_NETLIST]]
    set header [file normalize [snm_bench::env SIGNOFF_HEADER]]
    set supply [snm_bench::env [expr {$mode eq "read" ? "SIGNOFF_VDD" : "SIGNOFF_VRET"}]]
    if {![string is double -strict $supply] || $supply <= 0} {
        snm_bench::fail "supply '$supply' (SIGNOFF_VDD or SIGNOFF_VRET)"
    }
    set options [list $seevinck]
    if {$mode eq "hold"} { lappend options $reference }
    if {[catch {
        snm_bench::${mode}_main $dir $supply $netlist $header $schematic {*}$options
    } figures]} {
        snm_bench::fail $figures
    }
    foreach {name v} $figures { puts [format "%s = %.2f" $name [expr {1000 * $v}]] }
}
