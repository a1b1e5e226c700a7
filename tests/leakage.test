# ==================================================================================================
# leakage.test -- hand equations against fresh ngspice runs
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage fit leak} { source [file join $::root drovel lib $name.tcl] }

set base   [file join $::root build tests leakage]
file delete -force $base
set spec   [spec::read [file join $::root spec bcam16.dict]]
set cells  [file join $::root build netlist bcam_cell.spice]
lassign [leak::sizing [file join $::root design sizing.tcl]] sizes footer
set tt27   [dict create name tt_27 process tt temp 27]
set tt125  [dict create name tt_125 process tt temp 125]
set ln2    [expr {log(2)}]

# --- helpers --------------------------------------------------------------------------------------

# stated error of FLAVOUR at CORNER
proc stated {flavour corner} {
    if {![dict size $leakage::error]} { leakage::load_fit }
    return [lindex [dict get $leakage::error $flavour $corner] 0]
}

# |ln(a / b)|
proc lnratio {a b} { return [expr {abs(log(double($a) / $b))}] }

# ngspice run of BODY at CORNER in a fresh folder; returns the values printed
proc spice {tag body corner {cells_file ""}} {
    set dir [ngspice::rundir $::base $tag]
    set c [dict merge [ngspice::corner [dict get $corner name]] $corner]
    set include {}
    if {$cells_file ne ""} {
        file copy -force $cells_file [file join $dir cells.spice]
        set include cells.spice
    } else {
        set f [open [file join $dir cells.spice] w]
        puts $f "* no cells"
        close $f
        set include cells.spice
    }
    set log [ngspice::run $dir [ngspice::deck $body $include $c] {} [dict get $c temp]]
    return [ngspice::values $log]
}

# one device of each flavour at a point, {flavour w l nf vgs vds vsb}
set points {
    {nfet_01v8      1.21 0.165 1 0    0.9 0.1}
    {nfet_01v8_lvt  0.42 0.15  1 -0.1 1.2 0}
    {pfet_01v8      0.44 0.165 1 0    0.9 0}
    {pfet_01v8_hvt  0.44 0.165 1 -0.05 1.8 0}
}

# deck of the points, each device's channel, drain junction and GIDL printed
proc point_deck {points} {
    set lines [list "* one device of each flavour" ".option gmin=1e-21"]
    set prints {}
    set i 0
    foreach p $points {
        lassign $p flavour w l nf vgs vds vsb
        set s [expr {[string match pfet* $flavour] ? -1 : 1}]
        lappend lines "Vg$i g$i 0 [expr {$s * $vgs}]" "Vd$i d$i 0 [expr {$s * $vds}]" \
            "Vb$i b$i 0 [expr {-$s * $vsb}]" [fit::device_line x$i d$i g$i 0 b$i $flavour $w $l $nf]
        set m "@m.x$i.msky130_fd_pr__$flavour"
        lappend prints "let id_$i = abs($m\[id\])" "print id_$i" \
            "let ibd_$i = abs($m\[ibd\])" "print ibd_$i" \
            "let igidl_$i = abs($m\[igidl\])" "print igidl_$i"
        incr i
    }
    return [join [list {*}$lines .control op {*}$prints .endc] \n]
}

# --- the equation by hand -------------------------------------------------------------------------

test leakage-equation-hand {equation (1) at one point equals the figure worked by hand} -body {
    # vt0 0.5, s 0.1, eta 0.05, gamma 0.2, W/L 2, Vgs 0, Vds 0.9, Vsb 0.1, 27 C:
    # Vt = 0.5 - 0.045 + 0.02 = 0.475,
    # I = 1e-7 * 2 * 10^(-4.75) * (1 - exp(-0.9/0.025852)) = 3.557e-12 A
    set i [leakage::equation {0.5 0.1 0.05 0.2} 27 0.3 0.15 1 0 0.9 0.1]
    expr {abs($i / 3.5566e-12 - 1) < 1e-3}
} -result 1

# --- one device against ngspice -------------------------------------------------------------------

set point_values [spice points [point_deck $points] $tt27]

test leakage-device-ngspice {each flavour's channel current agrees with ngspice within its stated\
        error, which is under ln 2} -body {
    set bad {}
    set i 0
    foreach p $points {
        lassign $p flavour w l nf vgs vds vsb
        set hand [leakage::device $flavour $tt27 $w $l $nf $vgs $vds $vsb]
        set spice [ngspice::figure $point_values id_$i 1]
        set e [lnratio $hand $spice]
        set tol [stated $flavour tt_27]
        if {$e > $tol || $tol >= $::ln2} { lappend bad "$flavour: |ln| $e, stated $tol" }
        incr i
    }
    set bad
} -result {}

test leakage-device-swapped {an nfet's parameters for a pfet, and the reverse, miss ngspice by more\
        than the stated error} -body {
    set bad {}
    foreach {i j} {0 3 3 0 1 2 2 1} {
        lassign [lindex $points $i] flavour w l nf vgs vds vsb
        lassign [lindex $points $j] other
        # the other flavour's parameters at this device's size and bias
        set hand [leakage::equation [leakage::parameters $other tt_27 high \
            {*}[lrange [lindex $points $j] 1 2]] 27 $w $l $nf $vgs $vds $vsb]
        set e [lnratio $hand [ngspice::figure $point_values id_$i 1]]
        if {$e <= [stated $flavour tt_27]} { lappend bad "$flavour with $other's: |ln| $e" }
    }
    set bad
} -result {}

test leakage-device-double {twice the hand current misses ngspice by more than the stated\
        error} -body {
    set bad {}
    set i 0
    foreach p $points {
        lassign $p flavour w l nf vgs vds vsb
        set hand [expr {2 * [leakage::device $flavour $tt27 $w $l $nf $vgs $vds $vsb]}]
        if {[lnratio $hand [ngspice::figure $point_values id_$i 1]] <= [stated $flavour tt_27]} {
            lappend bad $flavour
        }
        incr i
    }
    set bad
} -result {}

test leakage-gidl-ngspice {the pfets' GIDL agrees with ngspice within 10%; the nfets have\
        none} -body {
    set out {}
    set i 0
    foreach p $points {
        lassign $p flavour w l nf vgs vds vsb
        set hand [leakage::gidl $flavour $tt27 $w $l $nf [expr {$vds - $vgs}] [expr {$vds + $vsb}]]
        set spice [ngspice::figure $point_values igidl_$i 1]
        if {[string match nfet* $flavour]} {
            lappend out [expr {$hand == 0 && $spice == 0}]
        } else {
            lappend out [expr {$spice > 0 && [lnratio $hand $spice] < 0.1}]
        }
        incr i
    }
    set out
} -result {1 1 1 1}

test leakage-junction-ngspice {each drain junction agrees with ngspice within the junction fit's\
        error} -body {
    set bad {}
    set i 0
    foreach p $points {
        lassign $p flavour w l nf vgs vds vsb
        lassign [leakage::drain_geometry $w $nf] ad pd
        # the fit is at 1.8 V, where the reverse current has saturated
        set scale [expr {1 - exp(-($vds + $vsb) / [leakage::thermal 27])}]
        set hand [expr {$scale * [leakage::junction_current $flavour $tt27 $ad $pd]}]
        set e [lnratio $hand [ngspice::figure $point_values ibd_$i 1]]
        set tol [expr {[dict get $leakage::junction $flavour tt_27 error] + 0.05}]
        if {$e > $tol} { lappend bad "$flavour: |ln| $e against $tol" }
        incr i
    }
    set bad
} -result {}

test leakage-zero-area-junction {a kit device written without junction geometry still holds\
        a junction of 1e-14 A} -body {
    set body [join [list "* one nfet without ad, as, pd and ps" ".option gmin=1e-21" \
        "Vd d 0 0.9" "Vb b 0 -0.3" "X1 d 0 0 b sky130_fd_pr__nfet_01v8 L=0.165 W=1.21 nf=1" \
        .control op "let ibs = abs(@m.x1.msky130_fd_pr__nfet_01v8\[ibs\])" "print ibs" .endc] \n]
    set v [spice zero_area $body $tt27]
    expr {abs([ngspice::figure $v ibs 1] / 1e-14 - 1) < 0.01}
} -result 1

# --- shape ----------------------------------------------------------------------------------------

test leakage-monotonic {the hand current rises with Vgs and with Vds, in every flavour at tt_27 and\
        tt_125} -body {
    set bad {}
    foreach corner [list $tt27 $tt125] {
        foreach p $points {
            lassign $p flavour w l nf
            foreach vds {0.05 0.5 0.9 1.8} {
                set prev 0
                foreach vgs {-0.3 -0.2 -0.1 0 0.05} {
                    set i [leakage::device $flavour $corner $w $l $nf $vgs $vds 0]
                    if {$i <= $prev} { lappend bad "$flavour vgs $vgs vds $vds" }
                    set prev $i
                }
            }
            foreach vgs {-0.2 0} {
                set prev 0
                foreach vds {0.01 0.05 0.2 0.45 0.6 0.75 0.9 1.2 1.8} {
                    set i [leakage::device $flavour $corner $w $l $nf $vgs $vds 0.1]
                    if {$i <= $prev} { lappend bad "$flavour vds $vds vgs $vgs" }
                    set prev $i
                }
            }
        }
    }
    set bad
} -result {}

test leakage-outside-bins {a size outside the fitted bins is refused; another inside a fitted bin\
        is taken} -body {
    list [catch {leakage::device nfet_01v8 $tt27 0.42 0.5 1 0 0.9 0} msg] \
        [string match "*outside the fitted bins*" $msg] \
        [expr {[leakage::device nfet_01v8 $tt27 1.25 0.165 1 0 0.9 0] > 0}] \
        [catch {leakage::device nfet_01v8 $tt27 8.0 0.15 1 0 0.9 0}]
} -result {1 1 1 1}

test leakage-fit-covers-dict {the committed table was fitted at every size that the dict's ranges\
        give} -body {
    set fitted [lmap p $leakage::sizes {lrange $p 0 3}]
    set missing {}
    foreach p [fit::sizes $spec] {
        if {[lrange $p 0 3] ni $fitted} { lappend missing $p }
    }
    set missing
} -result {}

test leakage-fingers-ngspice {a footer finger's off current per um against the pull-down's, as\
        drovel leak prints it, agrees with a fresh ngspice run at fs_125} -body {
    set fs125 [dict create name fs_125 process fs temp 125]
    lassign [dict get $sizes pd1] pd_flavour pd_w pd_l pd_nf
    set body [join [list "* footer finger and pull-down" ".option gmin=1e-21" "Vd d 0 0.9" \
        [fit::footer_line XF d 0 0 0 nfet_01v8 5.0 0.15 10] \
        [fit::device_line XP d 0 0 0 $pd_flavour $pd_w $pd_l $pd_nf] .control op \
        "let finger = @m.xf.msky130_fd_pr__nfet_01v8\[id\] / 50" \
        "let pull_down = @m.xp.msky130_fd_pr__${pd_flavour}\[id\] / [expr {$pd_w * $pd_nf}]" \
        "let ratio = finger / pull_down" "print ratio" .endc] \n]
    set v [spice fingers $body $fs125]
    # the nfet_01v8 table's fs_125 row, at 5.0 um
    set row [lindex [split [leak::fingers $spec $sizes fs_125] \n] 2]
    set columns [lmap x [split [string trim $row |] |] {string trim $x}]
    set widths [spec::grid [dict get $spec ranges footer_w]]
    set hand [lindex $columns [expr {1 + [lsearch -real $widths 5.0]}]]
    expr {[lnratio $hand [ngspice::figure $v ratio 1]] < 2 * [stated nfet_01v8 fs_125]}
} -result 1

# --- stack of two devices -------------------------------------------------------------------------

set stack_body [join [list "* two off nfets in series" ".option gmin=1e-21" \
    "Vd d 0 0.9" "Vd1 d1 0 0.9" \
    [fit::device_line XT d 0 m 0 nfet_01v8 1.21 0.165 1] \
    [fit::device_line XB m 0 0 0 nfet_01v8 1.21 0.165 1] \
    [fit::device_line XS d1 0 0 0 nfet_01v8 1.21 0.165 1] \
    .control op "let stack_i = @m.xt.msky130_fd_pr__nfet_01v8\[id\]" "print stack_i" \
    "let stack_vm = v(m)" "print stack_vm" "let single_i = @m.xs.msky130_fd_pr__nfet_01v8\[id\]" \
    "print single_i" .endc] \n]

test leakage-stack {a stack of two off devices leaks less than one, and agrees with ngspice within\
        the stated error at tt_125} -body {
    set v [spice stack $stack_body $tt125]
    set device {nfet_01v8 1.21 0.165 1 0}
    set s [leakage::stack $tt125 $device $device 0.9]
    set one [leakage::device nfet_01v8 $tt125 1.21 0.165 1 0 0.9 0]
    set tol [stated nfet_01v8 tt_125]
    list [expr {[dict get $s current] < $one}] \
        [expr {[ngspice::figure $v stack_i 1] < [ngspice::figure $v single_i 1]}] \
        [expr {[lnratio [dict get $s current] [ngspice::figure $v stack_i 1]] <= $tol}] \
        [expr {abs([dict get $s vm] / [ngspice::figure $v stack_vm 1] - 1) < 0.1}]
} -result {1 1 1 1}

# --- column: vgnd against cells per footer and footer width ---------------------------------------

# deck of column groups, each {name n nf}, at 0.9 V with the footer off (wake low)
proc columns_deck {groups footer} {
    lassign $footer ff wf lf
    set lines [list "* column groups at 0.9 V" ".option gmin=1e-21" "Vss vss 0 0" "Vdd vdd 0 0.9" \
        "Vbl bl 0 0.9" "Vblb blb 0 0.9"]
    set nodesets {}
    set prints {}
    foreach g $groups {
        lassign $g name n nf
        for {set i 0} {$i < $n} {incr i} {
            lappend lines "x${name}_$i bl blb 0 0 0 0 vg_$name vdd vss bcam_cell"
            lappend nodesets "v(x${name}_$i.q)=[expr {$i % 2 ? 0 : 0.9}]" \
                "v(x${name}_$i.qb)=[expr {$i % 2 ? 0.9 : 0}]"
        }
        lappend lines [fit::footer_line xf_$name vg_$name vss vss vss $ff $wf $lf $nf]
        lappend prints "let vgnd_$name = v(vg_$name)" "print vgnd_$name"
    }
    return [join [list {*}$lines ".nodeset [join $nodesets]" .control op {*}$prints .endc] \n]
}

set groups {{n4 4 30} {n8 8 30} {n16 16 30} {w10 16 10} {w20 16 20}}

test leakage-column-trends {vgnd rises with cells per footer and falls as the footer widens, by\
        hand and by ngspice at tt_125} -body {
    set v [spice columns [columns_deck $groups $footer] $tt125 $cells]
    lassign $footer ff wf lf
    foreach g $groups {
        lassign $g name n nf
        set by_hand($name) [dict get [leakage::column $sizes [list $ff $wf $lf $nf] \
                                          $tt125 0.9 $n] vgnd]
        set by_spice($name) [ngspice::figure $v vgnd_$name 1]
    }
    set out {}
    foreach method {by_hand by_spice} {
        upvar 0 $method vg
        lappend out [expr {$vg(n4) < $vg(n8) && $vg(n8) < $vg(n16)}] \
                    [expr {$vg(w10) > $vg(w20) && $vg(w20) > $vg(n16)}]
    }
    set out
} -result {1 1 1 1}

# --- the table and the first invariant ------------------------------------------------------------

lassign [leak::compare $spec $base 4 [file join $::root design sizing.tcl] $cells {}] table

test leakage-falls-with-vdd {leakage falls as vdd steps 1.8, 1.5, 1.2 and 0.9 V, by hand and by\
        ngspice, at every corner} -body {
    set bad {}
    dict for {cname r} $table {
        foreach method {hand ngspice} {
            set n [leak::not_falling [dict get $r $method]]
            if {[llength $n]} { lappend bad "$cname $method $n" }
        }
    }
    set bad
} -result {}

test leakage-cell-agrees {one cell's leakage by hand is within a factor of 2 of ngspice at every\
        supply and corner} -body {
    set bad {}
    dict for {cname r} $table {
        foreach v $leak::supplies {
            set e [lnratio [dict get $r hand cell_$v] [dict get $r ngspice cell_$v]]
            if {$e >= $ln2} { lappend bad "$cname $v V: [format %.2f $e]" }
        }
    }
    set bad
} -result {}

test leakage-column-agrees {the column group's leakage by hand is within a factor of 2 of ngspice\
        at every corner} -body {
    set bad {}
    dict for {cname r} $table {
        set e [lnratio [dict get $r hand column] [dict get $r ngspice column]]
        if {$e >= $ln2} { lappend bad "$cname: [format %.2f $e]" }
    }
    set bad
} -result {}

test leakage-device-sums {the device sums of the deck equal its sources' currents where these are\
        resolved (27 and 125 C)} -body {
    set bad {}
    foreach cname {tt_27 tt_125 ff_125 fs_125 ss_125} {
        set sums [dict get $table $cname ngspice]
        foreach v $leak::supplies {
            if {abs([dict get $sums source_$v] / [dict get $sums cell_$v] - 1) > 0.01} {
                lappend bad "$cname $v V"
            }
        }
        if {abs([dict get $sums column_source] / [dict get $sums column] - 1) > 0.01} {
            lappend bad "$cname column"
        }
    }
    set bad
} -result {}

test leakage-bin-fit-error {the bin fits, taken off the fitted sizes, are within ln 2 of ngspice at\
        the fitted sizes} -body {
    set bad {}
    dict for {flavour byc} $leakage::bin_error {
        dict for {cname e} $byc {
            if {[lindex $e 0] >= $ln2} { lappend bad "$flavour $cname [format %.2f [lindex $e 0]]" }
        }
    }
    llength $bad
} -result 0

test leakage-ratio-tt27 {at tt_27 leakage falls more than 20 times from 1.8 V to 0.9 V, by both\
        methods} -body {
    set r [dict get $table tt_27]
    list [expr {[dict get $r hand cell_1.8] / [dict get $r hand cell_0.9] > 20}] \
        [expr {[dict get $r ngspice cell_1.8] / [dict get $r ngspice cell_0.9] > 20}]
} -result {1 1}

test leakage-not-falling {the invariant's check names a step that does not fall, in either\
        order} -body {
    list [leak::not_falling {cell_1.8 4 cell_1.5 3 cell_1.2 2 cell_0.9 1}] \
        [leak::not_falling {cell_1.8 4 cell_1.5 3 cell_1.2 3 cell_0.9 1}] \
        [leak::not_falling {cell_1.8 1 cell_1.5 2 cell_1.2 3 cell_0.9 4}]
} -result {{} 1.5->1.2 {1.8->1.5 1.5->1.2 1.2->0.9}}

# --- periphery ------------------------------------------------------------------------------------

set periphery [dict get $spec periphery]
set vret      [dict get $spec vret]
set vdd       [dict get $spec vdd]

# cases of the periphery deck, {name block mode vdd mlpre_b}
set periphery_cases [list \
    [list ml_standby ml_sense  standby $vret $vret] \
    [list ml_mlpre   ml_sense  standby $vret $vdd] \
    [list ml_idle    ml_sense  idle    $vdd  0] \
    [list sl_standby sl_driver standby $vret {}] \
    [list sl_idle    sl_driver idle    $vdd  {}]]

# one file of the xschem netlists of ml_sense and sl_driver
proc periphery_cells {} {
    set path [file join $::base periphery_cells.spice]
    set f [open $path w]
    foreach cell {ml_sense sl_driver} {
        puts $f [ngspice::read_file [file join $::root build netlist $cell.spice]]
    }
    close $f
    return $path
}

# deck of CASES, each block on a supply of its own, its supply current printed as current_NAME
proc periphery_deck {cases} {
    set lines [list "* ml_sense and sl_driver in standby and idle" \
        ".option gmin=1e-21 abstol=1e-18" "Vss vss 0 0"]
    set prints {}
    foreach c $cases {
        lassign $c name block mode v mlpre_b
        set wake [expr {$mode eq "idle" ? $v : 0}]
        lappend lines "Vdd_$name vdd_$name 0 $v"
        if {$block eq "ml_sense"} {
            lappend lines "Vpre_$name pre_$name 0 $mlpre_b" "Vwake_$name wake_$name 0 $wake" \
                "x_$name ml_$name pre_$name wake_$name match_$name vdd_$name vss ml_sense"
        } else {
            lappend lines "x_$name sl_$name slb_$name vss vss vdd_$name vss sl_driver"
        }
        lappend prints "let current_$name = -i(Vdd_$name)" "print current_$name"
    }
    foreach net {ml_ml_standby match_ml_standby x_ml_standby.ml_b x_ml_standby.wake_b
                 x_sl_standby.sl_stack x_sl_standby.slb_stack sl_sl_standby slb_sl_standby} {
        set name [string map {. _} $net]
        lappend prints "let v_$name = v($net)" "print v_$name"
    }
    return [join [list {*}$lines .control op {*}$prints .endc] \n]
}

# hand figure of one case at CORNER
proc periphery_hand {c corner} {
    lassign $c name block mode v mlpre_b
    if {$block eq "ml_sense"} {
        set pre [expr {$mode eq "standby" ? $mlpre_b : ""}]
        return [dict get [leakage::ml_sense $::periphery $corner $v $mode $pre] total]
    }
    return [dict get [leakage::sl_driver $::periphery $corner $v $mode] total]
}

# flavours of BLOCK in the dict's periphery
proc block_flavours {block} {
    set out {}
    dict for {d device} [dict get $::periphery $block] {
        if {[dict get $device flavour] ni $out} { lappend out [dict get $device flavour] }
    }
    return $out
}

set periphery_values [spice periphery [periphery_deck $periphery_cases] $tt27 [periphery_cells]]

test leakage-ml-sense-ngspice {one ml_sense's supply current in standby at tt_27 by hand agrees\
        with ngspice within the stated error of its flavours, which is under ln 2, and twice or\
        half the hand figure does not} -body {
    set hand [periphery_hand [lindex $periphery_cases 0] $tt27]
    set spice [ngspice::figure $periphery_values current_ml_standby 1]
    set tol [leakage::corner_error [block_flavours ml_sense] tt_27]
    list [expr {[lnratio $hand $spice] <= $tol}] [expr {$tol < $ln2}] \
        [expr {[lnratio [expr {2 * $hand}] $spice] > $tol}] \
        [expr {[lnratio [expr {$hand / 2}] $spice] > $tol}]
} -result {1 1 1 1}

test leakage-periphery-ngspice {ml_sense with mlpre_b at vdd in standby and in idle, and sl_driver\
        in standby and idle, agree with ngspice at tt_27 within the stated error of their\
        flavours} -body {
    set bad {}
    foreach c [lrange $periphery_cases 1 end] {
        lassign $c name block
        set hand [periphery_hand $c $tt27]
        set spice [ngspice::figure $periphery_values current_$name 1]
        set e [lnratio $hand $spice]
        set tol [leakage::corner_error [block_flavours $block] tt_27]
        if {$e > $tol} { lappend bad "$name: |ln| [format %.3f $e] against $tol" }
    }
    set bad
} -result {}

test leakage-periphery-states {in standby the inner nets sit where the hand equations take them:\
        ml, match, sl, slb and slb_stack at vss, ml_b and wake_b at vdd, and sl_stack at the hand\
        stack's middle node within 10%} -body {
    set out {}
    foreach name {ml_ml_standby match_ml_standby x_sl_standby_slb_stack sl_sl_standby
                  slb_sl_standby} {
        lappend out [expr {abs([ngspice::figure $periphery_values v_$name 1]) < 1e-3}]
    }
    foreach name {x_ml_standby_ml_b x_ml_standby_wake_b} {
        lappend out [expr {abs([ngspice::figure $periphery_values v_$name 1] - $vret) < 1e-3}]
    }
    set nand [list {*}[leakage::periphery_device $periphery sl_driver nand_n] 0]
    set vm [dict get [leakage::stack $tt27 $nand $nand $vret] vm]
    lappend out [expr {abs($vm / [ngspice::figure $periphery_values v_x_sl_standby_sl_stack 1]
                           - 1) < 0.1}]
} -result {1 1 1 1 1 1 1 1}

test leakage-array-column {one column's part of the array by hand agrees with\
        bench/column_leakage.sp at tt_27 within the stated error, in standby with the footer in\
        use and in idle with ml at vdd} -body {
    set c [spec::corner $spec tt_27]
    set v [ngspice::simulate [file join $::root bench column_leakage.sp] \
        [file join $::root build netlist bcam_column.spice] $c $base]
    lassign [ngspice::figure $v total_na 3] on off idle
    set a [leakage::array $sizes $footer $periphery $tt27 $vdd $vret]
    set columns $leakage::column_cells
    set standby [expr {[dict get $a standby cells] / $columns}]
    set busy [expr {([dict get $a idle cells] + [dict get $a idle ml_pull_down]) / $columns}]
    set flavours {}
    foreach row [list {*}[dict values $sizes] $footer] {
        if {[lindex $row 0] ni $flavours} { lappend flavours [lindex $row 0] }
    }
    set tol [leakage::corner_error $flavours tt_27]
    list [expr {[lnratio $standby [expr {$on * 1e-9}]] <= $tol}] \
        [expr {[lnratio $busy [expr {$idle * 1e-9}]] <= $tol}]
} -result {1 1}

test leakage-array-sums {the array's totals are the sums of their parts, the shares are the\
        periphery's part of each total and the ratio is standby over idle} -body {
    set a [leakage::array $sizes $footer $periphery $tt27 $vdd $vret]
    set bad {}
    foreach {mode parts} {standby {cells ml_sense sl_driver} idle {cells ml_pull_down ml_sense
                                                                   sl_driver}} {
        set d [dict get $a $mode]
        set sum [tcl::mathop::+ {*}[lmap k $parts {dict get $d $k}]]
        set periphery_part [expr {[dict get $d ml_sense] + [dict get $d sl_driver]}]
        if {abs($sum / [dict get $d total] - 1) > 1e-12} { lappend bad "$mode total" }
        if {abs($periphery_part / [dict get $d periphery] - 1) > 1e-12} {
            lappend bad "$mode periphery"
        }
        if {abs([dict get $d share] * [dict get $d total] / $periphery_part - 1) > 1e-12} {
            lappend bad "$mode share"
        }
    }
    set ratio [expr {[dict get $a standby total] / [dict get $a idle total]}]
    if {abs([dict get $a ratio] / $ratio - 1) > 1e-12} { lappend bad ratio }
    set bad
} -result {}

test leakage-array-budget {at tt_27 the periphery draws less than the 256 cells in standby and\
        the ratio with the stated error stays under the row's limit; a pfet_01v8 0.42/0.15\
        precharge draws more than the cells} -body {
    set limit [dict get $spec rows standby_leakage limit]
    set a [leakage::array $sizes $footer $periphery $tt27 $vdd $vret]
    set other $periphery
    dict set other ml_sense pre {flavour pfet_01v8 w 0.42 l 0.15 nf 1}
    set b [leakage::array $sizes $footer $other $tt27 $vdd $vret]
    list [expr {[dict get $a standby periphery] <= [dict get $a standby cells]}] \
        [expr {[dict get $a ratio] * exp([leakage::stated_error]) <= $limit}] \
        [expr {[dict get $b standby periphery] <= [dict get $b standby cells]}]
} -result {1 1 0}

test leakage-array-per-footer {groups of 8 cells take 32 groups' standby; a divisor of 16 is taken,\
        and 17, 0, 3 and a garbled count are refused} -body {
    set a [leakage::array $sizes $footer $periphery $tt27 $vdd $vret {per_footer 8}]
    set group [dict get [leakage::column $sizes $footer $tt27 $vret 8] total]
    list [expr {abs([dict get $a standby cells] / (32 * $group) - 1) < 1e-12}] \
        [catch {leakage::array $sizes $footer $periphery $tt27 $vdd $vret {per_footer 16}}] \
        {*}[lmap n {17 0 3 8x} {
            expr {[catch {leakage::array $sizes $footer $periphery $tt27 $vdd $vret \
                              [list per_footer $n]} m] && [string match "*do not divide*" $m]}
        }]
} -result {1 0 1 1 1 1}

test leakage-periphery-supply {a supply of 1.8 V, the fit's greatest drain bias, is taken; 1.81 V,\
        0 and a garbled supply are refused by each block and by the array} -body {
    set out {}
    foreach v {1.8 1.81 0 0.9x} {
        lappend out [catch {leakage::ml_sense $periphery $tt27 $v idle}] \
            [catch {leakage::sl_driver $periphery $tt27 $v idle}] \
            [catch {leakage::array $sizes $footer $periphery $tt27 $v $vret}]
    }
    set out
} -result {0 0 0 1 1 1 1 1 1 1 1 1}

test leakage-periphery-mlpre {mlpre_b at vdd and at 1.8 V is taken in standby; 10 mV under vdd,\
        1.81 V, a garbled value and a high mlpre_b in idle are refused} -body {
    list [catch {leakage::ml_sense $periphery $tt27 0.9 standby 0.9}] \
        [catch {leakage::ml_sense $periphery $tt27 0.9 standby 1.8}] \
        [catch {leakage::ml_sense $periphery $tt27 0.9 standby 0.89} m1] \
        [string match "*turns the precharge on*" $m1] \
        [catch {leakage::ml_sense $periphery $tt27 0.9 standby 1.81}] \
        [catch {leakage::ml_sense $periphery $tt27 0.9 standby 0.9x}] \
        [catch {leakage::ml_sense $periphery $tt27 1.8 idle 1.8}]
} -result {0 0 1 1 1 1 1}

test leakage-periphery-mode {a mode other than standby or idle is refused by both blocks} -body {
    list [catch {leakage::ml_sense $periphery $tt27 0.9 sleep} m1] \
        [catch {leakage::sl_driver $periphery $tt27 0.9 Standby} m2] \
        [string match "*neither standby nor idle*" $m1] [string match "*neither*" $m2]
} -result {1 1 1 1}

test leakage-periphery-garbled {a missing block or device, a device without nf, a garbled width and\
        a garbled entry are refused, naming the device} -body {
    set no_block [dict remove $periphery sl_driver]
    set no_device $periphery
    dict unset no_device ml_sense match_n
    set no_nf $periphery
    dict unset no_nf ml_sense clamp nf
    set bad_w $periphery
    dict set bad_w sl_driver drive_p w 0.5.0
    set bad_entry $periphery
    dict set bad_entry ml_sense pre {flavour pfet_01v8_hvt w}
    list [catch {leakage::sl_driver $no_block $tt27 0.9 standby} m1] \
        [catch {leakage::ml_sense $no_device $tt27 0.9 standby} m2] \
        [catch {leakage::ml_sense $no_nf $tt27 0.9 idle} m3] \
        [catch {leakage::sl_driver $bad_w $tt27 0.9 standby} m4] \
        [catch {leakage::ml_sense $bad_entry $tt27 0.9 standby} m5] \
        [string match "*no sl_driver inv_p*" $m1] [string match "*no ml_sense match_n*" $m2] \
        [string match "*clamp has no nf*" $m3] [string match "*drive_p: w '0.5.0'*" $m4] \
        [string match "*pre: * is garbled*" $m5]
} -result {1 1 1 1 1 1 1 1 1 1}

test leakage-array-limits {vret at vdd is taken; vret 10 mV over vdd, an unknown option, garbled\
        options and cell sizes without m3 are refused} -body {
    list [catch {leakage::array $sizes $footer $periphery $tt27 0.9 0.9}] \
        [catch {leakage::array $sizes $footer $periphery $tt27 0.9 0.91} m1] \
        [string match "*over vdd*" $m1] \
        [catch {leakage::array $sizes $footer $periphery $tt27 $vdd $vret {cells 8}} m2] \
        [string match "*no option 'cells'*" $m2] \
        [catch {leakage::array $sizes $footer $periphery $tt27 $vdd $vret {per_footer}} m3] \
        [string match "*garbled*" $m3] \
        [catch {leakage::array [dict remove $sizes m3] $footer $periphery $tt27 $vdd $vret} m4] \
        [string match "*no m3*" $m4]
} -result {0 1 1 1 1 1 1 1 1}

test leakage-corner-error {the tolerance of a block is the greatest channel or junction error of\
        its flavours, with unequal values in both orders; a flavour without a stated error, or a\
        garbled one, is an error} -setup {
    set kept_error $leakage::error
    set kept_junction $leakage::junction
    set leakage::error {a {tt_27 {0.2 1 1 0 1 0}} b {tt_27 {0.5 1 1 0 1 0}} c {tt_27 {x 1 1 0 1 0}}}
    set leakage::junction {a {tt_27 {ja 1 jp 1 error 0.6}} b {tt_27 {ja 1 jp 1 error 0.1}}
                           c {tt_27 {ja 1 jp 1 error 0.1}}}
} -body {
    list [leakage::corner_error {a b} tt_27] [leakage::corner_error {b a} tt_27] \
        [leakage::corner_error b tt_27] \
        [catch {leakage::corner_error {a d} tt_27}] [catch {leakage::corner_error a ff_125}] \
        [catch {leakage::corner_error {b c} tt_27}] [catch {leakage::corner_error {} tt_27}]
} -cleanup {
    set leakage::error $kept_error
    set leakage::junction $kept_junction
} -result {0.6 0.6 0.5 1 1 1 1}

# --- failures -------------------------------------------------------------------------------------

test leakage-run-fails {a failed ngspice run is an error that names its run folder} -body {
    set dir [ngspice::rundir $base broken]
    set jobs [list [dict create dir $dir deck "* broken\nx1 a 0 nosuch\n.op\n.end\n"]]
    list [catch {ngspice::run_all $jobs 2} msg] [string match "*$dir*" $msg]
} -result {1 1}

test leakage-hold-check {a cell that does not hold its value fails the leakage deck's check} -body {
    set v [dict create q_c18 0.9 qb_c18 0.9 cell_18_supply 1e-12 cell_18_bitline 0]
    catch {leak::measured $v 0.9 0 here} msg
    string match "*does not hold*" $msg
} -result 1

test leakage-bench {a hand estimate is at least 1000 times cheaper than one ngspice operating\
        point} -body {
    set b [leak::bench $spec $base [file join $::root design sizing.tcl] $cells 500]
    expr {[dict get $b ratio] >= 1000}
} -result 1

cleanupTests
