# ==================================================================================================
# fit.tcl -- subthreshold parameters fitted to the kit's models
# ==================================================================================================

namespace eval fit {
    # bias grid, in each device's own sense (off is vgs <= 0), V
    variable vgs {-0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0}
    variable vds {0.001 0.003 0.01 0.02 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.5 1.8}
    variable vsb {0 0.1 0.2 0.3}
    # gmin far under the least channel current of the sweep (about 1e-21 A at -40 C)
    variable gmin 1e-21
    variable footer_fingers 10
    # sizes that the periphery's choice is compared with, {flavour w l nf}
    variable candidates {
        {pfet_01v8     0.42 0.15 1}
        {pfet_01v8_hvt 0.42 0.15 1}
        {pfet_01v8_hvt 0.42 0.35 1}
        {nfet_01v8     0.42 0.15 1}
        {nfet_01v8     0.42 0.35 1}
    }
}

# --- sizes ----------------------------------------------------------------------------------------

# fit points: the cell's sizes over the dict's ranges, the footer's widths, the periphery's sizes
# and the candidates, a list of {flavour w l nf role}, w one finger's width
proc fit::sizes {spec} {
    set base [dict get $spec base]
    set ranges [dict get $spec ranges]
    set points {}
    foreach role {pull_up pull_down} {
        set b [dict get $base $role]
        foreach s [spec::grid [dict get $ranges S_inv]] {
            foreach flavour [dict get $spec flavours $role] {
                lappend points [list $flavour [spec::snap [expr {$s * [dict get $b w]}]] \
                    [spec::snap [expr {$s * [dict get $b l]}]] [dict get $b nf] $role]
            }
        }
    }
    set b [dict get $base access]
    foreach s [spec::grid [dict get $ranges S_acc]] {
        foreach flavour [dict get $spec flavours access] {
            lappend points [list $flavour [spec::snap [expr {$s * [dict get $b w]}]] \
                [spec::snap [expr {$s * [dict get $b l]}]] [dict get $b nf] access]
        }
    }
    set b [dict get $base search]
    foreach flavour [dict get $spec flavours search] {
        lappend points [list $flavour [dict get $b w] [dict get $b l] [dict get $b nf] search]
    }
    foreach flavour [dict get $spec flavours footer] {
        foreach w [footer_widths $spec $flavour] {
            lappend points [list $flavour $w [dict get $base footer l] $fit::footer_fingers footer]
        }
    }
    lappend points {*}[periphery_sizes $spec]
    foreach c $fit::candidates { lappend points [list {*}$c candidate] }
    # one point per flavour and size
    set seen {}
    set out {}
    foreach p $points {
        set key [lrange $p 0 3]
        if {$key in $seen} { continue }
        lappend seen $key
        lappend out $p
    }
    return $out
}

# sizes of the dict's periphery section, as fit points {flavour w l nf periphery}
proc fit::periphery_sizes {spec} {
    if {![dict exists $spec periphery]} { error "fit: the dict has no periphery section" }
    set points {}
    dict for {block devices} [dict get $spec periphery] {
        dict for {d device} $devices {
            set p {}
            foreach k {flavour w l nf} {
                if {![dict exists $device $k]} { error "fit: periphery $block $d has no $k" }
                set v [dict get $device $k]
                if {$k ne "flavour" && ![string is double -strict $v]} {
                    error "fit: periphery $block $d: $k '$v' is not a number"
                }
                lappend p [expr {$k in {w l} ? [spec::snap $v] : $v}]
            }
            lappend points [list {*}$p periphery]
        }
    }
    return $points
}

# footer finger widths: the grid, and the middle of every bin that the range crosses and no grid
# width falls in
proc fit::footer_widths {spec flavour} {
    set range [dict get $spec ranges footer_w]
    set lo [dict get $range min]
    set hi [dict get $range max]
    set l [dict get $spec base footer l]
    set widths [spec::grid $range]
    foreach bin [bins $flavour] {
        if {$l < [dict get $bin lmin] || $l >= [dict get $bin lmax]} { continue }
        set a [expr {max($lo, [dict get $bin wmin])}]
        set b [expr {min($hi, [dict get $bin wmax])}]
        if {$a >= $b} { continue }
        set inside 0
        foreach w $widths {
            if {$w > $a + 1e-3 && $w < $b - 1e-3} { set inside 1 }
        }
        if {!$inside} { lappend widths [spec::snap [expr {($a + $b) / 2}]] }
    }
    return [lsort -real -unique $widths]
}

# --- model bins -----------------------------------------------------------------------------------

# bins of a flavour in the kit's model file: a list of dicts {model lmin lmax wmin wmax}, in um
proc fit::bins {flavour} {
    variable bin_cache
    if {[info exists bin_cache($flavour)]} { return $bin_cache($flavour) }
    set file [file join [file dirname [ngspice::kit_lib]] continuous models_fet.spice]
    set f [open $file]
    set inside 0
    set bins {}
    set model ""
    set edges {}
    while {[gets $f line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            if {$inside} { break }
            set inside [expr {$name eq "sky130_fd_pr__$flavour"}]
            continue
        }
        if {!$inside} { continue }
        if {[regexp {^\.model\s+(\S+)} $line -> m]} {
            set model $m
            set edges {}
            continue
        }
        foreach key {lmin lmax wmin wmax} {
            if {[regexp "\\m$key\\s*=\\s*(\\S+)" $line -> v]} {
                dict set edges $key [expr {$v * 1e6}]
            }
        }
        if {$model ne "" && [dict size $edges] == 4} {
            lappend bins [dict create model $model {*}$edges]
            set model ""
        }
    }
    close $f
    if {![llength $bins]} { error "fit: the kit's models hold no bins of $flavour" }
    set bin_cache($flavour) $bins
    return $bins
}

# the bin that holds one finger of W by L, by the rule min <= x < max
proc fit::bin_of {flavour w l} {
    foreach bin [bins $flavour] {
        if {$l >= [dict get $bin lmin] && $l < [dict get $bin lmax]
            && $w >= [dict get $bin wmin] && $w < [dict get $bin wmax]} {
            return [dict get $bin model]
        }
    }
    error "fit: no model bin of $flavour holds W $w L $l"
}

# edges {model lmin lmax wmin wmax} of the bin MODEL of a flavour
proc fit::bin_edges {flavour model} {
    foreach bin [bins $flavour] {
        if {[dict get $bin model] eq $model} { return $bin }
    }
    error "fit: the kit's models hold no bin $model of $flavour"
}

# W or L within 1 nm of an edge between two bins, where rounding decides which of them
# ngspice takes
proc fit::on_edge {flavour w l} {
    set d 0.001
    foreach pair [list [list [expr {$w - $d}] $l [expr {$w + $d}] $l] \
                       [list $w [expr {$l - $d}] $w [expr {$l + $d}]]] {
        lassign $pair w1 l1 w2 l2
        if {[catch {bin_of $flavour $w1 $l1} b1] || [catch {bin_of $flavour $w2 $l2} b2]} {
            continue
        }
        if {$b1 ne $b2} { return 1 }
    }
    return 0
}

# --- sweep decks ----------------------------------------------------------------------------------

# instance name of a fit point at one drain bias
# ngspice's show cuts the model column at 21 characters, so the names that it prints are short.
proc fit::instance {i j} { return [expr {$j ? "x${i}_$j" : "x$i"}] }

# device inside the kit's subcircuit, as ngspice names it
proc fit::device {flavour i j} { return m.[instance $i $j].msky130_fd_pr__$flavour }

# the kit symbol's junction areas and perimeters of W (all fingers) and nf
proc fit::geometry {w_total nf} {
    set wf [expr {double($w_total) / $nf}]
    lassign [leakage::drain_geometry $wf $nf] ad pd
    lassign [leakage::source_geometry $wf $nf] as ps
    return [list ad $ad as $as pd $pd ps $ps \
        nrd [expr {0.29 / $w_total}] nrs [expr {0.29 / $w_total}]]
}

# kit device line
proc fit::device_line {name d g s b flavour w l nf} {
    set wt [expr {$w * $nf}]
    set line "$name $d $g $s $b sky130_fd_pr__$flavour L=$l W=[format %.4g $wt] nf=$nf"
    dict for {k v} [geometry $wt $nf] { append line " $k=[format %.6g $v]" }
    return "$line sa=0 sb=0 sd=0 mult=1 m=1"
}

# footer line as the schematic writes it: one finger of W with mult = NF, each finger taking an
# NF-th of the shared junctions
# The model takes its width-dependent threshold shift from the instance's W, so an instance of all
# the fingers with nf = NF leaks more than the drawn fingers.
proc fit::footer_line {name d g s b flavour w l nf} {
    set line "$name $d $g $s $b sky130_fd_pr__$flavour L=$l W=[format %.4g $w] nf=1"
    set whole [geometry [expr {$w * $nf}] $nf]
    foreach k {ad as pd ps} {
        append line " $k=[format %.6g [expr {[dict get $whole $k] / $nf}]]"
    }
    foreach k {nrd nrs} { append line " $k=[format %.6g [expr {0.29 / $w}]]" }
    return "$line sa=0 sb=0 sd=0 mult=$nf m=$nf"
}

# line of a fit point {flavour w l nf role}: the footer in the schematic's form
proc fit::point_line {name d g s b point} {
    lassign $point flavour w l nf role
    set form [expr {$role eq "footer" ? "footer_line" : "device_line"}]
    return [$form $name $d $g $s $b $flavour $w $l $nf]
}

# channel, drain junction and GIDL vectors of point I at every drain bias
proc fit::vectors {flavour i} {
    variable vds
    set out {}
    for {set j 0} {$j < [llength $vds]} {incr j} {
        set m [device $flavour $i $j]
        lappend out @$m\[id\] @$m\[ibd\] @$m\[igidl\]
    }
    return [join $out]
}

# deck of one flavour at one corner; POINTS are {flavour w l nf role}
proc fit::deck {flavour points corner} {
    variable vgs
    variable vds
    variable vsb
    variable gmin
    set p [string match pfet* $flavour]
    set sign [expr {$p ? -1 : 1}]
    set lines [list "* fit of $flavour at [dict get $corner name]" \
        {*}[ngspice::kit_section [dict get $corner process]] \
        ".temp [dict get $corner temp]" \
        ".option gmin=$gmin" \
        "Vg g 0 0" "Vb b 0 0"]
    set j 0
    foreach v $vds {
        lappend lines "Vd$j d$j 0 [expr {$sign * $v}]"
        incr j
    }
    set i 0
    foreach pt $points {
        for {set j 0} {$j < [llength $vds]} {incr j} {
            lappend lines [point_line [instance $i $j] d$j g 0 b $pt]
        }
        incr i
    }
    # Sweeps in the device's own sense: the pfet's gate and drain go below its source.
    set g0 [expr {$sign * [lindex $vgs 0]}]
    set g1 [expr {$sign * [lindex $vgs end]}]
    set gstep [expr {($g1 - $g0) / ([llength $vgs] - 1)}]
    set b1 [expr {-$sign * [lindex $vsb end]}]
    set bstep [expr {$b1 / ([llength $vsb] - 1)}]
    lappend lines .control
    for {set i 0} {$i < [llength $points]} {incr i} {
        lappend lines "save v(g) v(b) [vectors $flavour $i]"
    }
    lappend lines "op"
    for {set i 0} {$i < [llength $points]} {incr i} {
        lappend lines "show [device $flavour $i 0] : id"
    }
    lappend lines "dc Vg $g0 $g1 $gstep Vb 0 $b1 $bstep" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    for {set i 0} {$i < [llength $points]} {incr i} {
        lappend lines "wrdata sweep$i.txt v(b) [vectors $flavour $i]"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# --- reading the sweeps ---------------------------------------------------------------------------

# model bin of each point from the log's show lines, checked against the bin rule
proc fit::bins_seen {log flavour points} {
    set found [regexp -all -inline {model\s+x(\d+):(\S+)} $log]
    set seen {}
    foreach {- i model} $found { dict set seen $i $model }
    set out {}
    set i 0
    foreach pt $points {
        lassign $pt - w l
        if {![dict exists $seen $i]} {
            error "fit: the log names no model bin for $flavour W $w L $l"
        }
        set rule [bin_of $flavour $w $l]
        if {[dict get $seen $i] ne $rule && ![on_edge $flavour $w $l]} {
            error "fit: ngspice took [dict get $seen $i] for $flavour W $w L $l, the bin rule $rule"
        }
        lappend out [dict get $seen $i]
        incr i
    }
    return $out
}

# samples of one point: a list of {vgs vds vsb id ibd igidl}, currents as magnitudes
proc fit::samples {file flavour} {
    variable vds
    set sign [expr {[string match pfet* $flavour] ? -1 : 1}]
    if {![file readable $file]} { error "fit: no sweep $file" }
    set f [open $file]
    set head [gets $f]
    set rows {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        set cols [regexp -all -inline {\S+} $line]
        if {[llength $cols] != 2 + 3 * [llength $vds]} {
            close $f
            error "fit: $file: a row of [llength $cols] columns"
        }
        foreach c $cols {
            if {![string is double -strict $c]} {
                close $f
                error "fit: $file: '$c' is not a number"
            }
        }
        set g [expr {$sign * [lindex $cols 0]}]
        set b [expr {-$sign * [lindex $cols 1]}]
        set j 0
        foreach v $vds {
            set id    [expr {abs([lindex $cols [expr {2 + 3 * $j}]])}]
            set ibd   [expr {abs([lindex $cols [expr {3 + 3 * $j}]])}]
            set igidl [expr {abs([lindex $cols [expr {4 + 3 * $j}]])}]
            lappend rows [list [expr {round($g * 1e4) / 1e4}] $v [expr {round($b * 1e4) / 1e4}] \
                $id $ibd $igidl]
            incr j
        }
    }
    close $f
    if {![llength $rows]} { error "fit: $file holds no samples" }
    return $rows
}

# --- least squares --------------------------------------------------------------------------------

# solution of the normal equations of rows {x1 .. xn y}
proc fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set a 0} {$a < $n} {incr a} {
        for {set b 0} {$b <= $n} {incr b} { set m($a,$b) 0.0 }
    }
    foreach r $rows {
        set y [lindex $r end]
        for {set a 0} {$a < $n} {incr a} {
            set xa [lindex $r $a]
            for {set b 0} {$b < $n} {incr b} {
                set m($a,$b) [expr {$m($a,$b) + $xa * [lindex $r $b]}]
            }
            set m($a,$n) [expr {$m($a,$n) + $xa * $y}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$c)) > abs($m($p,$c))} { set p $r }
        }
        if {abs($m($p,$c)) < 1e-300} { error "fit: the sweep does not determine the parameters" }
        for {set b 0} {$b <= $n} {incr b} {
            set t $m($c,$b); set m($c,$b) $m($p,$b); set m($p,$b) $t
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} { continue }
            set k [expr {$m($r,$c) / $m($c,$c)}]
            for {set b $c} {$b <= $n} {incr b} { set m($r,$b) [expr {$m($r,$b) - $k * $m($c,$b)}] }
        }
    }
    set x {}
    for {set a 0} {$a < $n} {incr a} { lappend x [expr {$m($a,$n) / $m($a,$a)}] }
    return $x
}

# the points (1 / L, 1 / W) of SAMPLES on one line
proc fit::collinear {samples} {
    set points {}
    foreach r $samples {
        set p [list [expr {1.0 / [lindex $r 1]}] [expr {1.0 / [lindex $r 0]}]]
        if {$p ni $points} { lappend points $p }
    }
    if {[llength $points] < 3} { return 1 }
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points 1] x1 y1
    foreach p [lrange $points 2 end] {
        lassign $p x y
        set cross [expr {($x1 - $x0) * ($y - $y0) - ($y1 - $y0) * ($x - $x0)}]
        set scale [expr {hypot($x1 - $x0, $y1 - $y0) * hypot($x - $x0, $y - $y0)}]
        if {abs($cross) > 1e-6 * $scale} { return 0 }
    }
    return 1
}

# coefficients of one bin from SAMPLES {w l w_total temp vgs vds vsb id}, w and l one finger's
# ln(I / (k W / L)) - ln(1 - exp(-Vds / vT)) is fitted as c0 + cg Vgs + cd Vds + cb Vsb, and each
# coefficient as a + al / L + aw / W where the bin's samples hold more than one L or W, as the
# kit's binned parameters vary. The list {by_l by_w {a al aw}(c0) (cg) (cd) (cb)} is returned.
proc fit::coefficients {samples} {
    set ls {}
    set ws {}
    foreach r $samples {
        lappend ls [lindex $r 1]
        lappend ws [lindex $r 0]
    }
    set by_l [expr {[llength [lsort -unique -real $ls]] > 1}]
    set by_w [expr {[llength [lsort -unique -real $ws]] > 1}]
    # Sizes scaled together (W / L fixed) leave 1 / W on a line with 1 / L: L alone is kept.
    if {$by_l && $by_w && [collinear $samples]} { set by_w 0 }
    set rows {}
    foreach r $samples {
        lassign $r w l wt temp vgs vds vsb id
        if {$id <= 0} { error "fit: a channel current of $id A" }
        set vt [leakage::thermal $temp]
        set y [expr {log($id / ($leakage::k * $wt / $l)) - log(1 - exp(-$vds / $vt))}]
        set x {}
        foreach b [list 1.0 $vgs $vds $vsb] {
            lappend x $b
            if {$by_l} { lappend x [expr {$b / $l}] }
            if {$by_w} { lappend x [expr {$b / $w}] }
        }
        lappend rows [list {*}$x $y]
    }
    if {[llength $rows] < 4 * [llength [lindex $rows 0]]} { error "fit: too few samples to fit" }
    set c [least_squares $rows]
    set out [list $by_l $by_w]
    set i 0
    foreach name {c0 cg cd cb} {
        set a [lindex $c $i]; incr i
        set al 0.0
        set aw 0.0
        if {$by_l} { set al [lindex $c $i]; incr i }
        if {$by_w} { set aw [lindex $c $i]; incr i }
        lappend out [list $a $al $aw]
    }
    return $out
}

# samples of the points IDX in the drain bias of REGIME, as rows for coefficients
proc fit::regime_rows {regime idx points data temp} {
    lassign $leakage::blend lo hi
    set range [expr {$regime eq "low" ? [list 0.0 $hi] : [list $lo 2.0]}]
    set rows {}
    foreach i $idx {
        lassign [lindex $points $i] - w l nf
        foreach r [dict get $data $i] {
            lassign $r g d s id
            if {$d < [lindex $range 0] - 1e-9 || $d > [lindex $range 1] + 1e-9} { continue }
            lappend rows [list $w $l [expr {$w * $nf}] $temp $g $d $s $id]
        }
    }
    return $rows
}

# --- error ----------------------------------------------------------------------------------------

# greatest |ln(I_hand / I_ngspice)| of FLAVOUR at CORNER over DATA {index samples} of POINTS, with
# the fitted table in place; returns {error w l vgs vds vsb}
proc fit::worst_error {flavour corner points data} {
    set worst {0.0 {} {} {} {} {}}
    dict for {i rows} $data {
        lassign [lindex $points $i] - w l nf
        foreach r $rows {
            lassign $r vgs vds vsb id
            set hand [leakage::device $flavour $corner $w $l $nf $vgs $vds $vsb]
            set e [expr {abs(log($hand / $id))}]
            if {$e > [lindex $worst 0]} { set worst [list $e $w $l $vgs $vds $vsb] }
        }
    }
    return $worst
}

# --- gate-induced drain leakage -------------------------------------------------------------------

# GIDL of one point: {a b e c error} of I = nf w a x exp(-b / x) Vdb^3 / (c + Vdb^3), x = Vdg - e,
# the form of the kit's BSIM4 models, fitted at Vsb = 0 and Vds from 0.6 V, where the cell's off
# pull-up sits, where it is at least 1e-22 A; {} where the models give none
# e and c are searched on grids, and a and b are then a straight-line fit of the logarithm in 1 / x.
proc fit::gidl {w nf rows} {
    set samples {}
    foreach r $rows {
        lassign $r vgs vds vsb id ibd igidl
        if {$vsb == 0 && $vds >= 0.6 - 1e-9 && $igidl > 1e-22} {
            lappend samples [list [expr {$vds - $vgs}] $vds $igidl]
        }
    }
    if {[llength $samples] < 6} { return {} }
    set best {}
    set vmin [tcl::mathfunc::min {*}[lmap s $samples {lindex $s 0}]]
    foreach c {1 3 10 30 100 300 1000 3000 10000} {
        for {set k -10} {$k <= 10 && $k * 0.05 < $vmin - 0.05} {incr k} {
            set e [expr {$k * 0.05}]
            set lines {}
            foreach s $samples {
                lassign $s v vdb i
                set x [expr {$v - $e}]
                set f [expr {$nf * $w * $x * pow($vdb, 3) / ($c + pow($vdb, 3))}]
                lappend lines [list 1.0 [expr {-1.0 / $x}] [expr {log($i / $f)}]]
            }
            lassign [least_squares $lines] lna b
            set worst 0.0
            foreach s $samples {
                lassign $s v vdb i
                set h [gidl_current [expr {exp($lna)}] $b $e $c $w $nf $v $vdb]
                set worst [expr {max($worst, abs(log($h / $i)))}]
            }
            if {![llength $best] || $worst < [lindex $best 4]} {
                set best [list [expr {exp($lna)}] $b $e $c $worst]
            }
        }
    }
    return $best
}

proc fit::gidl_current {a b e c w nf vdg vdb} {
    set x [expr {$vdg - $e}]
    if {$x <= 0 || $vdb <= 0} { return 0.0 }
    return [expr {$nf * $w * $a * $x * exp(-$b / $x) * pow($vdb, 3) / ($c + pow($vdb, 3))}]
}

# --- junctions ------------------------------------------------------------------------------------

# ja (A/um2) and jp (A/um) of the drain junctions at a reverse bias of 1.8 V, with the greatest
# |ln| of the fit over the points
proc fit::junction {points data} {
    set rows {}
    dict for {i rows_i} $data {
        lassign [lindex $points $i] - w l nf
        lassign [leakage::drain_geometry $w $nf] ad pd
        foreach r $rows_i {
            lassign $r vgs vds vsb id ibd
            if {$vgs == 0 && $vsb == 0 && abs($vds - 1.8) < 1e-9} {
                lappend rows [list $ad $pd $ibd]
            }
        }
    }
    # Weighted by 1 / ibd, so that the relative error is least squared.
    set fit_rows {}
    foreach r $rows {
        lassign $r ad pd ibd
        lappend fit_rows [list [expr {$ad / $ibd}] [expr {$pd / $ibd}] 1.0]
    }
    lassign [least_squares $fit_rows] ja jp
    set worst 0.0
    foreach r $rows {
        lassign $r ad pd ibd
        set e [expr {abs(log(($ja * $ad + $jp * $pd) / $ibd))}]
        if {$e > $worst} { set worst $e }
    }
    return [dict create ja $ja jp $jp error $worst]
}

# --- the whole fit --------------------------------------------------------------------------------

# sweeps and fits of every flavour of SPEC at every corner; writes the table to OUT
proc fit::run {spec base workers out {source ""}} {
    variable vgs
    variable vds
    variable vsb
    set points [sizes $spec]
    set flavours {}
    foreach p $points {
        if {[lindex $p 0] ni $flavours} { lappend flavours [lindex $p 0] }
    }
    set jobs {}
    set keys {}
    dict for {cname c} [dict get $spec corners] {
        set corner [spec::corner $spec $cname]
        foreach flavour $flavours {
            set mine [lsearch -all -inline -index 0 $points $flavour]
            set dir [ngspice::rundir $base fit_${flavour}_$cname]
            lappend jobs [dict create dir $dir deck [deck $flavour $mine $corner] \
                              temp [dict get $c temp]]
            lappend keys [list $flavour $corner $mine $dir]
        }
    }
    puts stderr "fit: [llength $jobs] ngspice runs, $workers at once"
    set logs [ngspice::run_all $jobs $workers fit::progress]

    set table {}
    set errors {}
    set bin_errors {}
    set junctions {}
    set gidls {}
    foreach key $keys log $logs {
        lassign $key flavour corner mine dir
        set cname [dict get $corner name]
        set temp [dict get $corner temp]
        set bins [bins_seen $log $flavour $mine]
        set data {}
        set members {}
        set i 0
        foreach p $mine {
            dict set data $i [samples [file join $dir sweep$i.txt] $flavour]
            dict lappend members [lindex $bins $i] $i
            incr i
        }
        set entry {}
        dict for {bin idx} $members {
            set edges [bin_edges $flavour $bin]
            set b [dict create lmin [dict get $edges lmin] lmax [dict get $edges lmax] \
                       wmin [dict get $edges wmin] wmax [dict get $edges wmax] sizes {}]
            foreach regime {low high} {
                dict set b $regime [coefficients [regime_rows $regime $idx $mine $data $temp]]
            }
            # each fitted size has its own parameters as well
            foreach i $idx {
                lassign [lindex $mine $i] - w l
                set own {}
                foreach regime {low high} {
                    dict set own $regime [leakage::at_size \
                        [coefficients [regime_rows $regime [list $i] $mine $data $temp]] $w $l]
                }
                dict lappend b sizes [list $w $l $own]
            }
            dict set entry $bin $b
        }
        dict set table $flavour $cname $entry
        set leakage::fit $table
        dict set errors $flavour $cname [worst_error $flavour $corner $mine $data]
        set leakage::own_sizes 0
        dict set bin_errors $flavour $cname [worst_error $flavour $corner $mine $data]
        set leakage::own_sizes 1
        dict set junctions $flavour $cname [junction $mine $data]
        set g {}
        dict for {i rows} $data {
            lassign [lindex $mine $i] - w l nf
            set fit_g [gidl $w $nf $rows]
            if {[llength $fit_g]} { lappend g [list $w $l {*}$fit_g] }
        }
        dict set gidls $flavour $cname $g
    }
    write_table $out $table $errors $bin_errors $junctions $gidls $points $source
    return $errors
}

proc fit::progress {done total} {
    puts stderr "fit: $done of $total runs done"
}

# --- table file -----------------------------------------------------------------------------------

proc fit::write_table {out table errors bin_errors junctions gidls points source} {
    variable vgs
    variable vds
    variable vsb
    set rule "# [string repeat = 98]"
    set lines [list $rule "# leakage_fit.tcl -- fitted subthreshold and junction parameters" $rule]
    lappend lines \
        "# Generated by `make leakage-fit` ($source)" \
        "# from DC sweeps of the kit's models in ngspice under signoff's start-up lines." \
        "# Not to be edited by hand." \
        "#" \
        "# Stated error: the greatest |ln(I_hand / I_ngspice)| of the channel current\
            over every fitted" \
        "# size and the bias grid (Vgs [lindex $vgs 0] to [lindex $vgs end] V,\
            Vds [lindex $vds 0] to [lindex $vds end] V,\
            Vsb [lindex $vsb 0] to [lindex $vsb end] V)," \
        "# by flavour. A fitted size takes its own parameters; another size inside\
            a fitted bin takes" \
        "# the bin's fit, whose error at the fitted sizes is the second figure."
    dict for {flavour byc} $errors {
        lassign [greatest_error $byc] e at w l g d s
        lassign [greatest_error [dict get $bin_errors $flavour]] be bat
        lappend lines [format "#   %-14s %.3f at %s (W %s L %s, Vgs %s Vds %s Vsb %s),\
            bin fit %.3f at %s" $flavour $e $at $w $l $g $d $s $be $bat]
    }
    # junction and GIDL fits
    set worst_j 0.0
    dict for {flavour byc} $junctions {
        dict for {cname j} $byc { set worst_j [expr {max($worst_j, [dict get $j error])}] }
    }
    set worst_g 0.0
    dict for {flavour byc} $gidls {
        dict for {cname g} $byc {
            foreach size $g { set worst_g [expr {max($worst_g, [lindex $size end])}] }
        }
    }
    lappend lines \
        [format "# Drain junctions at 1.8 V: greatest |ln| %.3f over the fitted sizes." $worst_j] \
        [format "# GIDL of the pfets at Vsb 0 and Vds from 0.6 V: greatest |ln| %.2g." $worst_g]
    lappend lines "" "namespace eval leakage {"
    lappend lines "    # fitted sizes, {flavour w l nf role}, w one finger's"
    lappend lines "    variable sizes {"
    foreach p $points { lappend lines "        {$p}" }
    lappend lines "    }" ""
    foreach {name what data} [list error "fitted sizes" $errors bin_error "bin fits" $bin_errors] {
        lappend lines "    # greatest |ln| error of the $what, flavour -> corner ->\
            {error w l vgs vds vsb}"
        lappend lines "    variable $name {"
        dict for {flavour byc} $data {
            lappend lines "        $flavour {"
            dict for {cname e} $byc {
                lassign $e x w l g d s
                lappend lines [format "            %-6s {%.4f %s %s %s %s %s}" \
                    $cname $x $w $l $g $d $s]
            }
            lappend lines "        }"
        }
        lappend lines "    }" ""
    }
    lappend lines "    # drain junctions at 1.8 V reverse bias, flavour -> corner ->\
        {ja A/um2 jp A/um error}"
    lappend lines "    variable junction {"
    dict for {flavour byc} $junctions {
        lappend lines "        $flavour {"
        dict for {cname j} $byc {
            lappend lines [format "            %-6s {ja %.6g jp %.6g error %.4f}" $cname \
                [dict get $j ja] [dict get $j jp] [dict get $j error]]
        }
        lappend lines "        }"
    }
    lappend lines "    }" ""
    lappend lines "    # GIDL at Vsb = 0, flavour -> corner -> {{w l a b e c error} ..},"
    lappend lines "    # I = nf w a x exp(-b / x) Vdb^3 / (c + Vdb^3) with x = Vdg - e;\
        a flavour without GIDL in"
    lappend lines "    # the kit's models has no sizes"
    lappend lines "    variable gidl {"
    dict for {flavour byc} $gidls {
        lappend lines "        $flavour {"
        dict for {cname g} $byc {
            lappend lines "            $cname {[lmap x $g {lmap y $x {format %.5g $y}}]}"
        }
        lappend lines "        }"
    }
    lappend lines "    }" ""
    lappend lines "    # flavour -> corner -> bin -> {edges, low and high coefficients\
        {by_l by_w c0 cg cd cb}, each"
    lappend lines "    # c {a al aw}, and fitted sizes {w l {low {vt0 s eta gamma} high {..}}}}"
    lappend lines "    variable fit {"
    dict for {flavour byc} $table {
        lappend lines "  $flavour {"
        dict for {cname bins} $byc {
            lappend lines "    $cname {"
            dict for {bin b} $bins {
                lappend lines "      $bin {lmin [dict get $b lmin] lmax [dict get $b lmax]\
 wmin [dict get $b wmin] wmax [dict get $b wmax]"
                foreach regime {low high} {
                    set c [dict get $b $regime]
                    set text [lrange $c 0 1]
                    foreach part [lrange $c 2 end] {
                        append text " {[lmap x $part {format %.5g $x}]}"
                    }
                    lappend lines "        $regime {$text}"
                }
                lappend lines "        sizes {"
                foreach size [dict get $b sizes] {
                    lassign $size w l own
                    set text "{$w $l {"
                    foreach regime {low high} {
                        append text "$regime {[lmap x [dict get $own $regime] {format %.5g $x}]} "
                    }
                    lappend lines "          [string trimright $text]}}"
                }
                lappend lines "        }" "      }"
            }
            lappend lines "    }"
        }
        lappend lines "  }"
    }
    lappend lines "    }" "}"
    set tmp $out.tmp
    set f [open $tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $tmp $out
}

# greatest of a corner -> {error ...} dict: {error corner w l vgs vds vsb}
proc fit::greatest_error {byc} {
    set worst {-1}
    dict for {cname e} $byc {
        if {[lindex $e 0] > [lindex $worst 0]} {
            set worst [list [lindex $e 0] $cname {*}[lrange $e 1 end]]
        }
    }
    return $worst
}
