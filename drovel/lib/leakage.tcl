# ==================================================================================================
# leakage.tcl -- subthreshold leakage hand equations
# ==================================================================================================

namespace eval leakage {
    # current of one square at Vgs = Vt (the constant-current threshold), A
    variable k          1e-7
    variable q_over_k   11604.518
    # fitted table, filled by leakage_fit.tcl
    variable fit        {}
    variable junction   {}
    variable gidl       {}
    variable error      {}
    variable bin_error  {}
    # drain bias where the low and high fits are blended, V
    variable blend      {0.45 0.9}
    # fitted sizes take their own parameters (0 only to measure the bins' own error)
    variable own_sizes  1
    # fitted tables loaded so far
    variable loads      0
    variable here       [file dirname [file normalize [info script]]]
}

# --- one device -----------------------------------------------------------------------------------

# thermal voltage kT/q at TEMP C
proc leakage::thermal {temp} {
    return [expr {($temp + 273.15) / $leakage::q_over_k}]
}

# channel current with parameters P {vt0 s eta gamma}, W and L one finger's, by equation (1) of
# "Ultra Low Leakage 90nm Content Addressable Memory Design for Wireless Sensor Network
# Applications" (section III) with a DIBL term and a body term in the threshold:
#   I = k (W / L) 10^((Vgs - Vt) / s) (1 - exp(-Vds / vT)),   Vt = Vt0 - eta Vds + gamma Vsb
# Voltages are in the device's own sense (an off device has Vgs <= 0, a pfet's are measured down
# from its source) and currents are magnitudes.
proc leakage::equation {p temp w l nf vgs vds vsb} {
    variable k
    lassign $p vt0 s eta gamma
    set vt [expr {$vt0 - $eta * $vds + $gamma * $vsb}]
    return [expr {$k * $nf * $w / $l * pow(10, ($vgs - $vt) / $s)
                  * (1 - exp(-$vds / [thermal $temp]))}]
}

# parameters {vt0 s eta gamma} of one finger of W by L from a bin's coefficients C
proc leakage::at_size {c w l} {
    foreach name {c0 cg cd cb} part [lrange $c 2 end] {
        lassign $part a al aw
        set $name [expr {$a + $al / $l + $aw / $w}]
    }
    if {$cg <= 0} { error "leakage: the fit gives no subthreshold slope at W $w L $l" }
    return [list [expr {-$c0 / $cg}] [expr {log(10) / $cg}] [expr {$cd / $cg}] [expr {-$cb / $cg}]]
}

# parameters {vt0 s eta gamma} of FLAVOUR at CORNER in REGIME (low or high Vds) for one finger of
# W by L: a fitted size has its own, another size in a fitted bin takes the bin's fit, and a size
# outside every fitted bin is refused
proc leakage::parameters {flavour corner regime w l} {
    variable fit
    variable own_sizes
    if {![dict size $fit]} { load_fit }
    if {![dict exists $fit $flavour $corner]} {
        error "leakage: no fit of $flavour at $corner (make leakage-fit)"
    }
    set bins [dict get $fit $flavour $corner]
    dict for {bin b} $bins {
        foreach size [dict get $b sizes] {
            if {abs([lindex $size 0] - $w) < 1e-6 && abs([lindex $size 1] - $l) < 1e-6} {
                if {$own_sizes} { return [dict get [lindex $size 2] $regime] }
                return [at_size [dict get $b $regime] $w $l]
            }
        }
    }
    # Within 1 nm of an edge between two bins rounding decides ngspice's bin, so only fitted sizes
    # stand there. The least L of the bins is the kit's own least length, an edge with no bin
    # under it.
    set lleast [tcl::mathfunc::min {*}[lmap {bin b} $bins {dict get $b lmin}]]
    dict for {bin b} $bins {
        set lmin [dict get $b lmin]
        set lo [expr {abs($lmin - $lleast) < 1e-9 ? $lmin : $lmin + 1e-3}]
        if {$l >= $lo && $l < [dict get $b lmax] - 1e-3
            && $w >= [dict get $b wmin] + 1e-3 && $w < [dict get $b wmax] - 1e-3} {
            return [at_size [dict get $b $regime] $w $l]
        }
    }
    set names {}
    dict for {bin b} $bins {
        lappend names "L [dict get $b lmin]-[dict get $b lmax]\
            W [dict get $b wmin]-[dict get $b wmax]"
    }
    error "leakage: $flavour W $w L $l is outside the fitted bins of $corner ([join $names {, }])"
}

# channel current of one device of NF fingers of W by L, at CORNER {name temp ...}
# Two fits cover the drain bias, one to 0.9 V (footer) and one from 0.45 V (cell); between 0.45
# and 0.9 V the logarithms of the two are blended, so the current stays smooth and monotonic.
proc leakage::device {flavour corner w l nf vgs vds vsb} {
    variable blend
    if {$vds < 0} {
        # source and drain change places
        return [expr {-[device $flavour $corner $w $l $nf \
                            [expr {$vgs - $vds}] [expr {-$vds}] [expr {$vsb + $vds}]]}]
    }
    if {$vds == 0} { return 0.0 }
    lassign $blend lo hi
    set name [dict get $corner name]
    set temp [dict get $corner temp]
    if {$vds <= $lo} {
        return [equation [parameters $flavour $name low $w $l] $temp $w $l $nf $vgs $vds $vsb]
    }
    set ih [equation [parameters $flavour $name high $w $l] $temp $w $l $nf $vgs $vds $vsb]
    if {$vds >= $hi} { return $ih }
    set il [equation [parameters $flavour $name low $w $l] $temp $w $l $nf $vgs $vds $vsb]
    set t [expr {($vds - $lo) / ($hi - $lo)}]
    return [expr {exp((1 - $t) * log($il) + $t * log($ih))}]
}

# reverse current of one junction of area AD (um2) and perimeter PD (um), as fitted at 1.8 V
proc leakage::junction_current {flavour corner ad pd} {
    variable junction
    if {![dict size $junction]} { load_fit }
    set name [dict get $corner name]
    if {![dict exists $junction $flavour $name]} {
        error "leakage: no junction fit of $flavour at $name"
    }
    set j [dict get $junction $flavour $name]
    return [expr {[dict get $j ja] * $ad + [dict get $j jp] * $pd}]
}

# the kit symbol's drain area and perimeter of NF fingers of W
proc leakage::drain_geometry {w nf} {
    set ad [expr {int(($nf + 1) / 2) * $w * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($w + 0.29)}]
    return [list $ad $pd]
}

proc leakage::source_geometry {w nf} {
    set as [expr {int(($nf + 2) / 2) * $w * 0.29}]
    set ps [expr {2 * int(($nf + 2) / 2) * ($w + 0.29)}]
    return [list $as $ps]
}

# gate-induced drain leakage of one device at drain-to-gate VDG and drain-to-body VDB, from the
# fitted size of its flavour nearest in L and then in W; zero for a flavour whose models hold none
proc leakage::gidl {flavour corner w l nf vdg vdb} {
    variable gidl
    if {![dict size $gidl]} { load_fit }
    set name [dict get $corner name]
    if {![dict exists $gidl $flavour $name]} { error "leakage: no GIDL fit of $flavour at $name" }
    set sizes [dict get $gidl $flavour $name]
    if {![llength $sizes]} { return 0.0 }
    set best {}
    foreach size $sizes {
        set d [list [expr {abs([lindex $size 1] - $l)}] [expr {abs([lindex $size 0] - $w)}]]
        if {![llength $best] || [lindex $d 0] < [lindex $best 0] - 1e-9
            || (abs([lindex $d 0] - [lindex $best 0]) < 1e-9 && [lindex $d 1] < [lindex $best 1])} {
            set best [list {*}$d $size]
        }
    }
    lassign [lindex $best 2] - - a b e c
    set x [expr {$vdg - $e}]
    if {$x <= 0 || $vdb <= 0} { return 0.0 }
    return [expr {$nf * $w * $a * $x * exp(-$b / $x) * pow($vdb, 3) / ($c + pow($vdb, 3))}]
}

# --- stack of two devices -------------------------------------------------------------------------

# current and middle node of TOP over BOTTOM, each {flavour w l nf vg}, from VD to the rail
# Voltages are measured from the rail that holds both bodies. The middle node is found by bisection
# to 1 uV, where the top channel's current equals the bottom channel's and the two junctions on the
# middle node (top source, bottom drain), which take a large part of it at 125 C.
proc leakage::stack {corner top bottom vd} {
    lassign $top ft wt lt nt gt
    lassign $bottom fb wb lb nb gb
    lassign [source_geometry $wt $nt] as ps
    lassign [drain_geometry $wb $nb] ad pd
    set js [expr {[junction_current $ft $corner $as $ps] + [junction_current $fb $corner $ad $pd]}]
    set vt [thermal [dict get $corner temp]]
    set lo 0.0
    set hi [expr {double($vd)}]
    for {set i 0} {$i < 60 && $hi - $lo > 1e-6} {incr i} {
        set vm [expr {($lo + $hi) / 2}]
        set it [device $ft $corner $wt $lt $nt [expr {$gt - $vm}] [expr {$vd - $vm}] $vm]
        set ib [expr {[device $fb $corner $wb $lb $nb $gb $vm 0] + $js * (1 - exp(-$vm / $vt))}]
        if {$it > $ib} { set lo $vm } else { set hi $vm }
    }
    set vm [expr {($lo + $hi) / 2}]
    return [dict create vm $vm \
        current  [device $ft $corner $wt $lt $nt [expr {$gt - $vm}] [expr {$vd - $vm}] $vm] \
        bottom   [device $fb $corner $wb $lb $nb $gb $vm 0] \
        junction [expr {$js * (1 - exp(-$vm / $vt))}]]
}

# --- one cell -------------------------------------------------------------------------------------

# supply, bitline and vgnd currents of one cell in standby (wl, sl, slb and ml low, bl and blb at
# VDD), storing q = 1, with its pull-downs' sources at VGND
# SIZES is a dict device -> {flavour w l nf}. The cell is symmetric, so q = 0 gives the same
# figures with the sides exchanged. The channel parts are equation (1); the junction parts are the
# reverse-biased drains at vdd (against vss) and at vgnd (against the n-well at vdd).
proc leakage::cell {sizes corner vdd vgnd} {
    foreach d {pu2 pd1 pd2 ax1 ax2} {
        lassign [dict get $sizes $d] flavour($d) w($d) l($d) nf($d)
    }
    set off [expr {$vdd - $vgnd}]
    # channels: pu2 (vdd to qb), pd1 (q to vgnd), ax2 (blb to qb)
    set pu2 [device $flavour(pu2) $corner $w(pu2) $l(pu2) $nf(pu2) 0 $off 0]
    set pd1 [device $flavour(pd1) $corner $w(pd1) $l(pd1) $nf(pd1) 0 $off $vgnd]
    set ax2 [device $flavour(ax2) $corner $w(ax2) $l(ax2) $nf(ax2) [expr {-$vgnd}] $off $vgnd]
    # junctions at vdd against vss: pd1's drain and ax1's two sides on q and bl, ax2's drain on blb
    lassign [drain_geometry $w(pd1) $nf(pd1)] a p
    set j_q [junction_current $flavour(pd1) $corner $a $p]
    lassign [source_geometry $w(ax1) $nf(ax1)] a p
    set j_q [expr {$j_q + [junction_current $flavour(ax1) $corner $a $p]}]
    lassign [drain_geometry $w(ax1) $nf(ax1)] a p
    set j_bl [junction_current $flavour(ax1) $corner $a $p]
    lassign [drain_geometry $w(ax2) $nf(ax2)] a p
    set j_bl [expr {$j_bl + [junction_current $flavour(ax2) $corner $a $p]}]
    # pu2's drain on qb at vgnd, against the n-well at vdd
    lassign [drain_geometry $w(pu2) $nf(pu2)] a p
    set j_qb [junction_current $flavour(pu2) $corner $a $p]
    # Junctions at a reverse bias under a few vT conduct less; their fit is at 1.8 V.
    set scale [expr {1 - exp(-$off / [thermal [dict get $corner temp]])}]
    set j_qb [expr {$j_qb * $scale}]
    # GIDL: pu2 and pd1 with vdd - vgnd from drain to gate, ax1 and ax2 with vdd
    set g_qb [gidl $flavour(pu2) $corner $w(pu2) $l(pu2) $nf(pu2) $off $off]
    set g_q  [gidl $flavour(pd1) $corner $w(pd1) $l(pd1) $nf(pd1) $off $vdd]
    set g_bl [expr {[gidl $flavour(ax1) $corner $w(ax1) $l(ax1) $nf(ax1) $vdd $vdd]
                    + [gidl $flavour(ax2) $corner $w(ax2) $l(ax2) $nf(ax2) $vdd $vdd]}]
    # qb sits at vgnd, so pd2's drain and ax2's source junctions take part of qb's current to vss
    lassign [drain_geometry $w(pd2) $nf(pd2)] a p
    set s_qb [junction_current $flavour(pd2) $corner $a $p]
    lassign [source_geometry $w(ax2) $nf(ax2)] a p
    set s_qb [expr {($s_qb + [junction_current $flavour(ax2) $corner $a $p])
                    * (1 - exp(-$vgnd / [thermal [dict get $corner temp]]))}]
    set channel [expr {$pu2 + $pd1 + $ax2}]
    set junction [expr {$j_q + $j_bl + $j_qb}]
    set drain_gidl [expr {$g_qb + $g_q + $g_bl}]
    return [dict create \
        supply   [expr {$pu2 + $pd1 + $j_q + $j_qb + $g_qb + $g_q}] \
        bitline  [expr {$ax2 + $j_bl + $g_bl}] \
        vgnd     [expr {$pu2 + $pd1 + $ax2 + $j_qb + $g_qb - $s_qb}] \
        channel  $channel \
        junction $junction \
        gidl     $drain_gidl \
        total    [expr {$channel + $junction + $drain_gidl}]]
}

# --- column ---------------------------------------------------------------------------------------

# N cells over one footer FOOTER {flavour w l nf} with its gate low, at VDD: the stack voltage vgnd
# at which the cells' current into vgnd equals what leaves it, by bisection to 1 uV
# vgnd is left by the footer's channel, the footer's drain junction and the pull-downs' source
# junctions, all against vss.
proc leakage::column {sizes footer corner vdd n} {
    set lo 0.0
    set hi [expr {double($vdd)}]
    for {set i 0} {$i < 60 && $hi - $lo > 1e-6} {incr i} {
        set v [expr {($lo + $hi) / 2}]
        set into [expr {$n * [dict get [cell $sizes $corner $vdd $v] vgnd]}]
        if {$into > [dict get [sink $sizes $footer $corner $v $n] total]} {
            set lo $v
        } else {
            set hi $v
        }
    }
    set v [expr {($lo + $hi) / 2}]
    set c [cell $sizes $corner $vdd $v]
    set out [sink $sizes $footer $corner $v $n]
    return [dict create vgnd $v \
        supply   [expr {$n * [dict get $c supply]}] \
        bitline  [expr {$n * [dict get $c bitline]}] \
        footer   [dict get $out channel] \
        sink     [dict get $out junction] \
        junction [expr {$n * [dict get $c junction]}] \
        total    [expr {$n * [dict get $c total]}]]
}

# current out of vgnd at V: the footer's channel and the junctions on vgnd
proc leakage::sink {sizes footer corner v n} {
    lassign $footer ff wf lf nff
    set channel [device $ff $corner $wf $lf $nff 0 $v 0]
    set scale [expr {1 - exp(-$v / [thermal [dict get $corner temp]])}]
    lassign [drain_geometry $wf $nff] a p
    set j [junction_current $ff $corner $a $p]
    foreach d {pd1 pd2} {
        lassign [dict get $sizes $d] fd wd ld nd
        lassign [source_geometry $wd $nd] a p
        set j [expr {$j + $n * [junction_current $fd $corner $a $p]}]
    }
    set j [expr {$j * $scale}]
    return [dict create channel $channel junction $j total [expr {$channel + $j}]]
}

# --- periphery ------------------------------------------------------------------------------------

namespace eval leakage {
    # the array's cells on one ml (a row) and on one sl pair (a column)
    variable row_cells     16
    variable column_cells  16
    # the greatest drain bias of the fit's grid, V
    variable vds_greatest  1.8
}

# VALUE of the supply or input NAME, a voltage above 0 within the fit's drain bias grid
proc leakage::need_supply {name value} {
    variable vds_greatest
    if {![string is double -strict $value] || $value <= 0} {
        error "leakage: $name '$value' is not a voltage above 0"
    }
    if {$value > $vds_greatest + 1e-9} {
        error "leakage: $name $value V is over the fit's greatest drain bias, $vds_greatest V"
    }
    return $value
}

# size {flavour w l nf} of DEVICE of BLOCK in PERIPHERY, the dict's periphery section
proc leakage::periphery_device {periphery block device} {
    if {[catch {dict exists $periphery $block $device} found] || !$found} {
        error "leakage: the periphery has no $block $device"
    }
    set entry [dict get $periphery $block $device]
    if {[catch {dict size $entry}]} {
        error "leakage: periphery $block $device: '$entry' is garbled"
    }
    set out {}
    foreach k {flavour w l nf} {
        if {![dict exists $entry $k]} { error "leakage: periphery $block $device has no $k" }
        set v [dict get $entry $k]
        if {$k ne "flavour" && (![string is double -strict $v] || $v <= 0)} {
            error "leakage: periphery $block $device: $k '$v' is not a number above 0"
        }
        lappend out $v
    }
    return $out
}

# reverse current of the drain junction of DEVICE {flavour w l nf} at a bias of V
proc leakage::drain_junction {device corner v} {
    lassign $device flavour w l nf
    lassign [drain_geometry $w $nf] a p
    return [expr {[junction_current $flavour $corner $a $p]
                  * (1 - exp(-$v / [thermal [dict get $corner temp]]))}]
}

# supply current of one off DEVICE {flavour w l nf} whose source and body sit on one rail, with
# gate and drain at VGS and VDS from that rail in its own sense: channel, GIDL and drain junction
proc leakage::off {device corner vgs vds} {
    lassign $device flavour w l nf
    set channel [device $flavour $corner $w $l $nf $vgs $vds 0]
    set drain_gidl [gidl $flavour $corner $w $l $nf [expr {$vds - $vgs}] $vds]
    return [expr {$channel + $drain_gidl + [drain_junction $device $corner $vds]}]
}

# supply current of one ml_sense in MODE (standby or idle) at VDD, by device, with total
# In standby wake is low, so wake_b is high, the clamp holds ml at vss, ml_b is high and match
# low; mlpre_b sits at MLPRE_B, vdd unless given. In idle wake is high and mlpre_b low, so the
# precharge holds ml at vdd, ml_b is low and match high. Every off device has vdd across it.
proc leakage::ml_sense {periphery corner vdd mode {mlpre_b ""}} {
    need_supply vdd $vdd
    set names {pre clamp wake_p wake_n sense_p sense_n match_p match_n}
    set out [dict create]
    foreach d $names {
        set size($d) [periphery_device $periphery ml_sense $d]
        dict set out $d 0.0
    }
    switch -- $mode {
        standby {
            if {$mlpre_b eq ""} { set mlpre_b $vdd }
            need_supply mlpre_b $mlpre_b
            if {$mlpre_b < $vdd - 1e-9} {
                error "leakage: mlpre_b $mlpre_b V under vdd $vdd V turns the precharge on"
            }
            # A gate over its source is beyond the fit's Vgs grid, so the channel is extrapolated;
            # GIDL, in the models' own form, then carries the precharge's current.
            dict set out pre     [off $size(pre) $corner [expr {$vdd - $mlpre_b}] $vdd]
            dict set out wake_n  [off $size(wake_n) $corner 0 $vdd]
            dict set out sense_n [off $size(sense_n) $corner 0 $vdd]
            dict set out match_p [off $size(match_p) $corner 0 $vdd]
        }
        idle {
            if {$mlpre_b ne "" && $mlpre_b != 0} {
                error "leakage: mlpre_b is low in idle, not $mlpre_b V"
            }
            dict set out clamp   [off $size(clamp) $corner 0 $vdd]
            dict set out wake_p  [off $size(wake_p) $corner 0 $vdd]
            dict set out sense_p [off $size(sense_p) $corner 0 $vdd]
            dict set out match_n [off $size(match_n) $corner 0 $vdd]
        }
        default { error "leakage: mode '$mode' is neither standby nor idle" }
    }
    dict set out total [tcl::mathop::+ {*}[dict values $out]]
    return $out
}

# supply current of one sl_driver in MODE (standby or idle) at VDD, by device, with total
# se and s are low in both modes, so s_b, sl_b and slb_b are high and sl and slb low. The sl
# nand's two nfets are both off, a stack whose current is given under the upper one, nsl_ne,
# where it enters. The slb nand's lower nfet has s_b on its gate, so it holds slb_stack at vss
# and nslb_ne alone has vdd across it.
proc leakage::sl_driver {periphery corner vdd mode} {
    need_supply vdd $vdd
    if {$mode ni {standby idle}} { error "leakage: mode '$mode' is neither standby nor idle" }
    foreach d {inv_p inv_n nand_p nand_n drive_p drive_n} {
        set size($d) [periphery_device $periphery sl_driver $d]
    }
    set out [dict create]
    foreach d {inv_p inv_n nsl_pe nsl_ps nsl_ne nsl_ns dsl_p dsl_n
               nslb_pe nslb_ps nslb_ne nslb_ns dslb_p dslb_n} {
        dict set out $d 0.0
    }
    dict set out inv_n [off $size(inv_n) $corner 0 $vdd]

    # sl nand stack
    set nand [list {*}$size(nand_n) 0]
    set stack [stack $corner $nand $nand $vdd]
    dict set out nsl_ne [expr {[dict get $stack current]
                               + [drain_junction $size(nand_n) $corner $vdd]}]
    dict set out nslb_ne [off $size(nand_n) $corner 0 $vdd]

    # drivers, gates high
    dict set out dsl_p  [off $size(drive_p) $corner 0 $vdd]
    dict set out dslb_p [off $size(drive_p) $corner 0 $vdd]
    dict set out total [tcl::mathop::+ {*}[dict values $out]]
    return $out
}

# current of one cell's m3 in idle, with ml at VDD and g at vss (sl and slb low, and m1 or m2 on):
# its channel and its drain junction on ml
proc leakage::ml_pull_down {sizes corner vdd} {
    if {![dict exists $sizes m3]} { error "leakage: the cell's sizes have no m3" }
    return [off [dict get $sizes m3] $corner 0 $vdd]
}

# --- array ----------------------------------------------------------------------------------------

# standby and idle supply currents of the array over their parts, with the periphery's share of
# each and the ratio standby / idle
# The array is 16 columns of 16 cells, a sleep footer FOOTER under every group of per_footer cells
# (OPTIONS, 16 unless given), one ml_sense a row and one sl_driver a column; the write drivers
# are not counted. Standby is at VRET with wake low, so each group's vgnd floats (leakage::column).
# Idle is at VDD with wake high, so vgnd sits at vss and each cell is leakage::cell at vgnd 0, and
# ml is at vdd, so each cell's m3 conducts from ml as well. OPTIONS may give mlpre_b in standby.
# Within this namespace, array names this proc; Tcl's own command is ::array.
proc leakage::array {sizes footer periphery corner vdd vret {options {}}} {
    variable row_cells
    variable column_cells
    need_supply vdd $vdd
    need_supply vret $vret
    if {$vret > $vdd + 1e-9} { error "leakage: vret $vret V is over vdd $vdd V" }
    set per_footer $column_cells
    set mlpre_b ""
    if {[catch {dict size $options}]} { error "leakage: array options '$options' are garbled" }
    dict for {key value} $options {
        switch -- $key {
            per_footer { set per_footer $value }
            mlpre_b    { set mlpre_b $value }
            default    { error "leakage: array takes no option '$key'" }
        }
    }
    if {![string is integer -strict $per_footer] || $per_footer < 1
        || $column_cells % $per_footer} {
        error "leakage: $per_footer cells per footer do not divide a column of $column_cells"
    }
    set cells [expr {$row_cells * $column_cells}]

    # standby
    set group [column $sizes $footer $corner $vret $per_footer]
    set standby [dict create \
        cells     [expr {$cells / $per_footer * [dict get $group total]}] \
        ml_sense  [expr {$row_cells * [dict get [ml_sense $periphery $corner $vret standby \
                                                     $mlpre_b] total]}] \
        sl_driver [expr {$column_cells \
                         * [dict get [sl_driver $periphery $corner $vret standby] total]}]]

    # idle
    set idle [dict create \
        cells        [expr {$cells * [dict get [cell $sizes $corner $vdd 0.0] total]}] \
        ml_pull_down [expr {$cells * [ml_pull_down $sizes $corner $vdd]}] \
        ml_sense     [expr {$row_cells \
                            * [dict get [ml_sense $periphery $corner $vdd idle] total]}] \
        sl_driver    [expr {$column_cells \
                            * [dict get [sl_driver $periphery $corner $vdd idle] total]}]]

    # sums and shares
    foreach mode {standby idle} {
        upvar 0 $mode parts
        set periphery_part [expr {[dict get $parts ml_sense] + [dict get $parts sl_driver]}]
        set total [tcl::mathop::+ {*}[dict values $parts]]
        dict set parts periphery $periphery_part
        dict set parts total $total
        dict set parts share [expr {$periphery_part / $total}]
    }
    dict set standby vgnd [dict get $group vgnd]
    return [dict create standby $standby idle $idle \
        ratio [expr {[dict get $standby total] / [dict get $idle total]}]]
}

# --- stated error ---------------------------------------------------------------------------------

# greatest |ln(hand / ngspice)| of the fitted sizes over every flavour and corner of the table
proc leakage::stated_error {} {
    variable error
    set worst {}
    dict for {flavour corners} $error {
        dict for {corner row} $corners {
            set e [lindex $row 0]
            if {![string is double -strict $e]} {
                error "leakage: error of $flavour at $corner: '$e'"
            }
            if {$worst eq "" || $e > $worst} { set worst $e }
        }
    }
    if {$worst eq ""} { error "leakage: the fitted table states no error (make leakage-fit)" }
    return $worst
}

# greatest of the channel's stated error and the junction fit's error over FLAVOURS at CORNER,
# the tolerance of a block's hand figure against ngspice
proc leakage::corner_error {flavours corner} {
    variable error
    variable junction
    if {![dict size $error] || ![dict size $junction]} { load_fit }
    if {![llength $flavours]} { error "leakage: corner_error takes at least one flavour" }
    set worst {}
    foreach flavour $flavours {
        if {![dict exists $error $flavour $corner] || ![dict exists $junction $flavour $corner]} {
            error "leakage: the fitted table states no error of $flavour at $corner"
        }
        foreach e [list [lindex [dict get $error $flavour $corner] 0] \
                       [dict get $junction $flavour $corner error]] {
            if {![string is double -strict $e]} {
                error "leakage: error of $flavour at $corner: '$e'"
            }
            if {$worst eq "" || $e > $worst} { set worst $e }
        }
    }
    return $worst
}

# --- fitted table ---------------------------------------------------------------------------------

proc leakage::load_fit {} {
    variable here
    set file [file join $here leakage_fit.tcl]
    if {![file readable $file]} { error "leakage: no fitted table $file (make leakage-fit)" }
    uplevel #0 [list source $file]
    incr leakage::loads
}
