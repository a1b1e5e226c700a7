# ==================================================================================================
# snm.test -- signed butterfly SNM, the loop opener and the read bench
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice netlist snm} { source [file join $::root drovel lib $name.tcl] }
source [file join $::root bench snm.tcl]

# bcam_cell.extracted.spice was written by `signoff extract signoff/bcam16.toml bcam_cell` from
# the layout of the first sizing (S_inv 1.1, S_acc 1.2, hvt pull-ups).
set fixtures [file join $::root tests fixtures]
set cases    [file join $::root tests cases]

# --- synthetic butterflies ------------------------------------------------------------------------

# output of an inverter stepping from VDD to 0 over 1 mV above its trip point T
proc step_out {s t vdd} {
    if {$s < $t} { return $vdd }
    if {$s > $t + 0.001} { return 0.0 }
    return [expr {$vdd * ($t + 0.001 - $s) / 0.001}]
}

# inverter pair with steps at trip points TA (qb against q) and TB (q against qb)
proc step_pair {ta tb {vdd 1.8}} {
    set a {}
    set b {}
    for {set i 0} {$i <= 1800} {incr i} {
        set s [expr {$i / 1000.0}]
        lappend a $s [step_out $s $ta $vdd]
        lappend b [step_out $s $tb $vdd] $s
    }
    return [list $a $b]
}

# smooth inverter of gain G about trip point T
proc tanh_curve {t g {swap 0} {vdd 1.8}} {
    set out {}
    for {set i 0} {$i <= 360} {incr i} {
        set s [expr {$i * $vdd / 360.0}]
        set v [expr {$vdd / 2.0 * (1.0 - tanh($g * ($s - $t)))}]
        if {$swap} { lappend out $v $s } else { lappend out $s $v }
    }
    return $out
}

# largest square side in the q = 0 lobe by brute force over square corners on curve B
proc brute_q0 {a b} {
    set best -1
    foreach {xb yb} $b {
        # square from (xb, yb) up-right, side s, its far corner under curve A
        set lo 0.0
        set hi 1.8
        for {set k 0} {$k < 40} {incr k} {
            set s [expr {($lo + $hi) / 2}]
            set x [expr {$xb + $s}]
            set ya [curve_at $a $x]
            if {$ya ne "" && $yb + $s <= $ya} { set lo $s } else { set hi $s }
        }
        if {$xb + $yb < 1.8 && $yb > $xb && $lo > $best} { set best $lo }
    }
    return $best
}

proc curve_at {points x} {
    set last {}
    foreach {px py} $points {
        if {$last ne "" && $px >= $x} {
            lassign $last x0 y0
            return [expr {$y0 + ($py - $y0) * ($x - $x0) / ($px - $x0)}]
        }
        set last [list $px $py]
    }
    return ""
}

test snm-ideal {ideal inverters switching at vdd/2 give vdd/2 in each lobe} -body {
    lassign [step_pair 0.9 0.9] a b
    set l [snm::lobes $a $b]
    list [format %.2f [dict get $l q0]] [format %.2f [dict get $l q1]]
} -result {0.90 0.90}

test snm-unequal-a {trip points 0.7 and 0.9: the q = 0 lobe is 0.7, the q = 1 lobe 0.9} -body {
    lassign [step_pair 0.7 0.9] a b
    set l [snm::lobes $a $b]
    list [format %.3f [dict get $l q0]] [format %.3f [dict get $l q1]] \
        [format %.3f [snm::least $a $b]]
} -result {0.700 0.900 0.700}

test snm-unequal-b {the other order: trip points 0.9 and 0.7 give 0.9 and 0.7} -body {
    lassign [step_pair 0.9 0.7] a b
    set l [snm::lobes $a $b]
    list [format %.3f [dict get $l q0]] [format %.3f [dict get $l q1]] \
        [format %.3f [snm::least $a $b]]
} -result {0.900 0.700 0.700}

test snm-smooth {a smooth butterfly agrees with a brute-force square search within 2 mV} -body {
    set a [tanh_curve 0.85 6.0]
    set b [tanh_curve 0.95 6.0 1]
    set side [dict get [snm::lobes $a $b] q0]
    set brute [brute_q0 $a $b]
    expr {abs($side - $brute) < 0.002 ? "agree" : "$side against $brute"}
} -result agree

test snm-collapsed {a lobe that has vanished gives a negative side, the other stays positive} \
    -body {
    # the qb inverter never pulls qb under 1.0 V, so the q = 1 state does not exist
    set a {}
    for {set i 0} {$i <= 180} {incr i} {
        set s [expr {$i / 100.0}]
        lappend a $s [expr {1.8 - 0.8 * $s / 1.8}]
    }
    set b [tanh_curve 0.9 6.0 1]
    set l [snm::lobes $a $b]
    list [expr {[dict get $l q0] > 0}] [expr {[dict get $l q1] < 0}]
} -result {1 1}

test snm-garbled {a point that is not a number is refused} -body {
    lassign [step_pair 0.9 0.9] a b
    lset a 11 nan
    snm::lobes $a $b
} -returnCodes error -match glob -result {*curve A holds 'nan'*}

test snm-few-points {a curve of two points is refused} -body {
    snm::lobes {0 1.8 1.8 0} {1.8 0 0 1.8}
} -returnCodes error -match glob -result {*at least three points*}

test snm-not-monotonic {a curve that turns back is refused} -body {
    snm::lobes {0 1.8 0.6 0.2 0.5 1.0 1.8 0} [tanh_curve 0.9 6.0 1]
} -returnCodes error -match glob -result {*not monotonic*}

# --- the loop opener ------------------------------------------------------------------------------

proc open_count {path from to} {
    lassign [netlist::open_loop [ngspice::read_file $path] bcam_cell $from $to moved] text n
    return $n
}

test snm-open-xschem {the xschem netlist moves pu2 and pd2 from q, pu1 and pd1 from qb} -setup {
    set nl [file join $::root build netlist bcam_cell.spice]
} -body {
    lassign [netlist::open_loop [ngspice::read_file $nl] bcam_cell q qb qg] text n
    set moved [regexp -all -inline -line {^X\S+ \S+ qg } $text]
    list $n [lsort [regexp -all -inline {X\S+} [join $moved]]] [open_count $nl qb q]
} -result {2 {Xpd2 Xpu2} 2}

test snm-open-extracted {the extracted fixture moves two devices on each side} -body {
    set f [file join $fixtures bcam_cell.extracted.spice]
    list [open_count $f q qb] [open_count $f qb q]
} -result {2 2}

test snm-open-rc {gates on pieces q__N of an rc netlist are moved too} -body {
    open_count [file join $cases snm_rc_pieces.spice] q qb
} -result 2

test snm-open-port {the gate net and q, qb become ports of the cell} -body {
    lassign [netlist::open_loop [ngspice::read_file [file join $fixtures \
        bcam_cell.extracted.spice]] bcam_cell q qb qg] text n
    lrange [regexp -inline -line {^\.subckt .*$} $text] 0 0
} -result {{.subckt bcam_cell bl blb wl sl slb ml vgnd vdd vss q qb qg}}

test snm-open-none {a netlist where q drives no device fails} -body {
    open_count [file join $cases snm_no_q.spice] q qb
} -returnCodes error -match glob -result {*no transistor of bcam_cell has its gate on q*}

test snm-open-no-cell {a netlist without the cell fails} -body {
    netlist::open_loop "* empty\n.end\n" bcam_cell q qb qg
} -returnCodes error -match glob -result {*0 definitions of .subckt bcam_cell*}

test snm-open-count {the bench refuses a netlist that opens fewer fingers than the schematic} \
    -body {
    snm_bench::opened [file join $cases snm_missing_pd2.spice] \
        [file join $::root build netlist bcam_cell.spice]
} -returnCodes error -match glob -result {*opened on 1 2 fingers*schematic's on 2 2*}

# --- the read bench against the second method -----------------------------------------------------

test snm-seevinck {the read bench's butterfly and Seevinck's closed loop agree within 10%} -setup {
    set dir [file join [temporaryDirectory] snm_seevinck]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir header.spice] w]
    puts $f "* tt_27\n.lib [ngspice::kit_lib] tt\n.option seed=1\n.temp 27\n.param vdd=1.8"
    puts $f ".param vret=0.9"
    close $f
} -body {
    set nl [file join $::root build netlist bcam_cell.spice]
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 SIGNOFF_HEADER=$dir/header.spice \
        SIGNOFF_NETLIST=$nl [info nameofexecutable] [file join $::root bench snm.tcl] read $nl \
        --seevinck]
    set values [ngspice::values $out]
    set bad {}
    foreach s [ngspice::figure $values snm_mv 2] v [ngspice::figure $values seevinck_mv 2] {
        if {$s < 100 || abs($v - $s) > 0.1 * $s} { lappend bad "$s against $v" }
    }
    set bad
} -cleanup {
    file delete -force $dir
} -result {}

test snm-bench-unset {the bench stops when a signoff variable is not set} -body {
    exec env -u SIGNOFF_HEADER SIGNOFF_DIR=[temporaryDirectory] SIGNOFF_VDD=1.8 SIGNOFF_NETLIST=x \
        [info nameofexecutable] [file join $::root bench snm.tcl] read x.spice
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
