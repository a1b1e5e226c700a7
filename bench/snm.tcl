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

# pwl points of a ramp from 0 to V over T with a corner at each step
# Each corner is a breakpoint, after which ngspice restarts from a short time step, and the step
# is held to a thirtieth of a corner's spacing. With a plain ramp and steps of up to a whole
# spacing (22 us), steps of 1 to 4 us jumped across the trip and landed on a solution with other
# cells flipped (5 of 30 Monte Carlo samples at fs_125, 2 of 30 at ff_125). With a tenth,
# second-order gear integration still flipped 4 other samples at ff_125 in a 60 ns step, first
# order (backward Euler) one of them; a thirtieth with first order flipped none.
proc snm_bench::corners {t v} {
    variable hold_points
    set out {}
    for {set i 0} {$i <= $hold_points} {incr i} {
        lappend out [format %.6g [expr {$t * $i / $hold_points}]] \
            [format %.6g [expr {$v * $i / $hold_points}]]
    }
    return [join $out]
}

# Hold deck of the opened column at VRET, footer off (wake = 0). One column serves both readings,
# so a Monte Carlo sample keeps its mismatch: the gate nets are behavioural sources selected by ka
# (s_qg = sw) and kb (s_qbg = sw), otherwise closed on q and qb plus the noise source vn times sa
# and sb; kh holds vgnd0 at vs through 1 mS, and kh = 0 leaves it floating. CASE is butterfly (the
# four ramps of sw) or s0 and s1 (Seevinck's closed loop losing q = 0 or q = 1 as vn ramps up).
proc snm_bench::hold_deck {header kind ports neighbours vret ramp case} {
    variable column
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
        butterfly { set runs {float_a 1 0 0 0 0  float_b 0 1 0 0 0  held_a 1 0 0 0 1
                              held_b  0 1 0 0 1} }
        s0        { set runs {float_s0 0 0 1 -1 0  held_s0 0 0 1 -1 1}
                    lappend nodes "v(s_q)=0 v(s_qb)=$vret" }
        s1        { set runs {float_s1 0 0 -1 1 0  held_s1 0 0 -1 1 1}
                    lappend nodes "v(s_q)=$vret v(s_qb)=0" }
        default   { error "hold deck case '$case'" }
    }
    set deck [list "* hold SNM of $column, one cell's loop opened" \
        ".include \"$header\"" \
        ".include \"column_open.spice\"" \
        ".option gmin=1e-15 reltol=1e-4 method=gear maxord=1" \
        "Vvdd  vdd  0 $vret" \
        "Vvss  vss  0 0" \
        "Vwake wake 0 0" \
        "Vbl   bl   0 $vret" \
        "Vblb  blb  0 $vret" \
        "Vsl   sl   0 0" \
        "Vslb  slb  0 0" \
        "Vwl   wl   0 0" \
        "Vml   ml   0 0" \
        "Vsw   sw   0 pwl([corners $ramp $vret])" \
        "Vvn   vn   0 pwl([corners $ramp [expr {$vret / 2.0}]])" \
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
    variable hold_points
    set step [expr {double($ramp) / $hold_points}]
    set probe "v(sw) v(vn) v(s_q) v(s_qb) v(vgnd0) [join $probes]"
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    set first 1
    foreach {name ka kb sa sb kh} $runs {
        lappend deck "alter Vka dc = $ka" "alter Vkb dc = $kb" "alter Vsa dc = $sa" \
            "alter Vsb dc = $sb" "alter Vkh dc = $kh"
        lappend deck "tran $step $ramp 0 [expr {$step / 30.0}]" "wrdata $name.txt $probe"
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

# columns of a hold run's wrdata file, after a check of every neighbour at every point: each must
# hold its stored sign with |q - qb| of at least 90% of vdd - vgnd0
# up to time UNTIL
proc snm_bench::hold_columns {path neighbours vret {until ""}} {
    set want [list sw vn s_q s_qb vgnd0]
    foreach n $neighbours { lappend want ${n}_q ${n}_qb }
    set c [columns $path $want]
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
    set want [list sw vn s_q s_qb vgnd0]
    foreach n $neighbours { lappend want ${n}_q ${n}_qb }
    set c [columns $path $want]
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

proc snm_bench::hold_main {dir vret netlist header schematic seevinck} {
    variable column
    variable hold_ramp
    lassign [hold_opened $netlist $schematic] text kind
    set f [open [file join $dir column_open.spice] w]
    puts $f $text
    close $f
    set neighbours [neighbours $schematic]
    set ports [ports $text $column]
    set log [ngspice::run $dir [hold_deck $header $kind $ports $neighbours $vret $hold_ramp \
        butterfly]]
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
    if {![regexp -line {^vgnd_settled\s*=\s*(\S+)} $log -> vs]} {
        error "the run printed no vgnd_settled"
    }
    lappend out vgnd_mv $vs
    if {$seevinck} {
        # one run a stored state, each in a folder of its own under the bench's
        foreach state {0 1} {
            set sub [file join $dir s$state]
            file mkdir $sub
            file copy -force [file join $dir column_open.spice] $sub
            ngspice::run $sub [hold_deck $header $kind $ports $neighbours $vret $hold_ramp \
                s$state]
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
    if {$mode ni {read hold} || $schematic eq "" || [llength $argv] > 2 + $seevinck} {
        snm_bench::fail "usage: tclsh bench/snm.tcl read|hold SCHEMATIC \[--seevinck\]"
    }
    set dir [snm_bench::env SIGNOFF_DIR]
    set netlist [snm_bench::env SIGNOFF_NETLIST]
    set header [snm_bench::env SIGNOFF_HEADER]
    set supply [snm_bench::env [expr {$mode eq "read" ? "SIGNOFF_VDD" : "SIGNOFF_VRET"}]]
    if {![string is double -strict $supply] || $supply <= 0} {
        snm_bench::fail "supply '$supply' (SIGNOFF_VDD or SIGNOFF_VRET)"
    }
    if {[catch {
        snm_bench::${mode}_main $dir $supply $netlist $header $schematic $seevinck
    } figures]} {
        snm_bench::fail $figures
    }
    foreach {name v} $figures { puts [format "%s = %.2f" $name [expr {1000 * $v}]] }
}
