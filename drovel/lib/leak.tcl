# ==================================================================================================
# leak.tcl -- standby leakage by hand and by ngspice
# ==================================================================================================

namespace eval leak {
    variable supplies {1.8 1.5 1.2 0.9}
    # far under the least current measured, so that the figures at -40 C are the devices' and not
    # gmin's
    variable gmin     1e-21
    variable swing    0.9
    # hand figures by their inputs, filled by leak::hand
    variable kept
    array set kept {}
}

# --- sizing ---------------------------------------------------------------------------------------

# devices of design/sizing.tcl as a dict device -> {flavour w l nf}, the footer, and the point
# {S_inv S_acc pull_up}
proc leak::sizing {file} {
    if {![file readable $file]} { error "leak: can't read $file" }
    set code [catch {
        namespace eval ::leak_sizing [list source $file]
    } msg]
    if {$code} { error "leak: $file: $msg" }
    set sizes {}
    foreach d [set ::leak_sizing::sizing::devices] {
        set row {}
        foreach k {flavour w l nf} { lappend row [set ::leak_sizing::sizing::${d}_$k] }
        dict set sizes $d $row
    }
    set footer {}
    foreach k {flavour w l nf} { lappend footer [set ::leak_sizing::sizing::footer_$k] }
    set point [dict create S_inv $::leak_sizing::sizing::S_inv \
        S_acc $::leak_sizing::sizing::S_acc pull_up $::leak_sizing::sizing::pu1_flavour]
    namespace delete ::leak_sizing
    return [list $sizes $footer $point]
}

# --- hand estimates -------------------------------------------------------------------------------

# hand figures at CORNER: cell totals at each supply with the footer off, and the column of N cells
# with the footer in use at VRET
# A result is kept by its inputs and the fit it came from, because the footer stage, and each
# replay of it by --count, asks for the same candidates' estimates again (4 ms a column).
proc leak::hand {sizes footer corner vret n} {
    variable supplies
    variable kept
    set key [list $sizes $footer $corner $vret $n $leakage::own_sizes $leakage::loads]
    if {[info exists kept($key)]} { return $kept($key) }
    set r {}
    foreach v $supplies {
        dict set r cell_$v [dict get [leakage::cell $sizes $corner $v 0.0] total]
    }
    set c [leakage::column $sizes $footer $corner $vret $n]
    dict set r column [dict get $c total]
    dict set r vgnd [dict get $c vgnd]
    set kept($key) $r
    return $r
}

# --- ngspice deck ---------------------------------------------------------------------------------

# deck body: one cell at each supply with vgnd at vss, and a column of N cells over FOOTER at VRET
# holding a checkerboard; wl, sl, slb and ml are low, bl and blb at the cell's supply
proc leak::deck {sizes footer vret n} {
    variable supplies
    variable gmin
    set lines [list "* standby leakage of bcam_cell and of one column group" \
        ".option gmin=$gmin" "Vss vss 0 0"]
    set nodesets {}
    set prints {}
    foreach v $supplies {
        set t [tag $v]
        lappend lines "" "* one cell at $v V, footer off" \
            "Vdd$t vdd$t 0 $v" "Vbl$t bl$t 0 $v" "Vblb$t blb$t 0 $v" \
            "xc$t bl$t blb$t 0 0 0 0 0 vdd$t vss bcam_cell"
        lappend nodesets "v(xc$t.q)=$v" "v(xc$t.qb)=0"
        lappend prints "let cell_${t}_supply = [supply_sum $sizes xc$t]" \
            "let cell_${t}_bitline = [bitline_sum $sizes xc$t]" \
            "let cell_${t}_source = -i(Vdd$t) - i(Vbl$t) - i(Vblb$t)" \
            "let q_c$t = v(xc$t.q)" "let qb_c$t = v(xc$t.qb)"
    }
    lappend lines "" "* column group of $n cells at $vret V, footer on (wake low)" \
        "Vddk vddk 0 $vret" "Vblk blk 0 $vret" "Vblbk blbk 0 $vret"
    set supply {}
    set bitline {}
    for {set i 0} {$i < $n} {incr i} {
        lappend lines "xk$i blk blbk 0 0 0 0 vgndk vddk vss bcam_cell"
        if {$i % 2} {
            lappend nodesets "v(xk$i.q)=0" "v(xk$i.qb)=$vret"
        } else {
            lappend nodesets "v(xk$i.q)=$vret" "v(xk$i.qb)=0"
        }
        lappend prints "let q_k$i = v(xk$i.q)" "let qb_k$i = v(xk$i.qb)"
        lappend supply "([supply_sum $sizes xk$i])"
        lappend bitline "([bitline_sum $sizes xk$i])"
    }
    lassign $footer ff wf lf nff
    lappend lines [fit::footer_line xfoot vgndk vss vss vss $ff $wf $lf $nff]
    # one let a cell, so that no control line grows too long
    lappend prints "let column_supply = 0" "let column_bitline = 0"
    foreach part $supply {
        lappend prints "let column_supply = column_supply + $part"
    }
    foreach part $bitline {
        lappend prints "let column_bitline = column_bitline + $part"
    }
    lappend prints "let column_source = -i(Vddk) - i(Vblk) - i(Vblbk)" "let column_vgnd = v(vgndk)"
    lappend lines "" ".nodeset [join $nodesets]" "" ".control" "op"
    set printed {}
    foreach p $prints {
        lappend lines $p
        set name [string trim [lindex [split [lindex $p 1] =] 0]]
        if {$name ni $printed} { lappend printed $name }
    }
    foreach name $printed { lappend lines "print $name" }
    lappend lines ".endc"
    return [join $lines \n]\n
}

# device path of DEVICE of cell instance X
proc leak::device_path {sizes x device} {
    return "@m.$x.x$device.msky130_fd_pr__[lindex [dict get $sizes $device] 0]"
}

# current drawn from vdd by cell X: the pull-ups' channels, GIDL and drain junctions
# The devices' own currents are summed because the deck's voltage sources are resolved to about
# 1e-16 A only, under a cell's current at -40 C.
proc leak::supply_sum {sizes x} { return [device_sum $sizes $x {pu1 pu2}] }

# current drawn from bl and blb by cell X: the access devices' channels, GIDL and drain junctions
proc leak::bitline_sum {sizes x} { return [device_sum $sizes $x {ax1 ax2}] }

# expression of the channel, GIDL and drain junction currents of DEVICES of cell X
proc leak::device_sum {sizes x devices} {
    set terms {}
    foreach d $devices {
        set m [device_path $sizes $x $d]
        lappend terms "abs($m\[id\])" "abs($m\[igidl\])" "abs($m\[ibd\])"
    }
    return [join $terms " + "]
}

# node name part of a supply: 1.8 -> 18
proc leak::tag {v} { return [string map {. {}} [format %.1f $v]] }

# ngspice figures of one run's values: the same keys as leak::hand, after the hold check
# A run counts only when every cell holds its sign with at least the swing fraction of its vdd less
# its vgnd, because .nodeset can leave a cell at q = qb.
proc leak::measured {values vret n dir} {
    variable supplies
    variable swing
    set r {}
    foreach v $supplies {
        set t [tag $v]
        set q  [ngspice::figure $values q_c$t 1]
        set qb [ngspice::figure $values qb_c$t 1]
        if {$q - $qb < $swing * $v} {
            error "leak: the cell at $v V does not hold q = 1 (q $q V, qb $qb V) in $dir"
        }
        set s [ngspice::figure $values cell_${t}_supply 1]
        set b [ngspice::figure $values cell_${t}_bitline 1]
        dict set r cell_$v [expr {$s + $b}]
        dict set r source_$v [ngspice::figure $values cell_${t}_source 1]
    }
    set vgnd [ngspice::figure $values column_vgnd 1]
    for {set i 0} {$i < $n} {incr i} {
        set q  [ngspice::figure $values q_k$i 1]
        set qb [ngspice::figure $values qb_k$i 1]
        set held [expr {$i % 2 ? $qb - $q : $q - $qb}]
        if {$held < $swing * ($vret - $vgnd)} {
            error "leak: column cell $i does not hold its value\
                (q $q V, qb $qb V, vgnd $vgnd V) in $dir"
        }
    }
    dict set r column [expr {[ngspice::figure $values column_supply 1]
                             + [ngspice::figure $values column_bitline 1]}]
    dict set r column_source [ngspice::figure $values column_source 1]
    dict set r vgnd $vgnd
    return $r
}

# --- the table ------------------------------------------------------------------------------------

# hand and ngspice figures at every corner of SPEC; returns corner -> {hand {..} ngspice {..}}
proc leak::compare {spec base workers sizing_file cells {progress leak::progress}} {
    lassign [sizing $sizing_file] sizes footer
    if {![file readable $cells]} { error "leak: no cell netlist $cells (make netlists)" }
    set vret [dict get $spec vret]
    set n [dict get $spec cells_per_footer]
    set jobs {}
    set names {}
    dict for {cname c} [dict get $spec corners] {
        set corner [spec::corner $spec $cname]
        set dir [ngspice::rundir $base leak_$cname]
        file copy -force $cells [file join $dir cells.spice]
        set text [ngspice::deck [deck $sizes $footer $vret $n] cells.spice $corner]
        lappend jobs [dict create dir $dir deck $text temp [dict get $c temp]]
        lappend names $cname $corner $dir
    }
    if {$progress ne ""} { puts stderr "leak: [llength $jobs] ngspice runs, $workers at once" }
    set logs [ngspice::run_all $jobs $workers $progress]
    set out {}
    foreach {cname corner dir} $names log $logs {
        set m [measured [ngspice::values $log] $vret $n $dir]
        set h [hand $sizes $footer $corner $vret $n]
        dict set out $cname [dict create hand $h ngspice $m dir $dir]
    }
    return [list $out $sizes $footer]
}

proc leak::progress {done total} {
    puts stderr "leak: $done of $total runs done"
}

# markdown tables of compare's result, one per corner and a summary
proc leak::tables {result footer n vret} {
    variable supplies
    set lines {}
    lassign $footer ff wf lf nff
    dict for {cname r} $result {
        set h [dict get $r hand]
        set m [dict get $r ngspice]
        lappend lines "" "Corner $cname (run [file tail [dict get $r dir]])." "" \
            "| Figure | Hand | ngspice | Hand / ngspice |" "|---|---|---|---|"
        foreach v $supplies {
            lappend lines [row "One cell, $v V, footer off (pA)" \
                               [expr {[dict get $h cell_$v] * 1e12}] \
                               [expr {[dict get $m cell_$v] * 1e12}]]
        }
        lappend lines [row "Ratio, 1.8 V over 0.9 V" \
                           [expr {[dict get $h cell_1.8] / [dict get $h cell_0.9]}] \
                           [expr {[dict get $m cell_1.8] / [dict get $m cell_0.9]}]]
        lappend lines [row "$n cells over the footer, $vret V, footer on (pA)" \
                           [expr {[dict get $h column] * 1e12}] \
                           [expr {[dict get $m column] * 1e12}]]
        lappend lines [row "vgnd of the $n cells (mV)" [expr {[dict get $h vgnd] * 1e3}] \
                           [expr {[dict get $m vgnd] * 1e3}]]
        lappend lines [format "| %s | | %s | |" \
            "$n cells, the sources' currents in place of the device sums (pA)" \
            [number [expr {[dict get $m column_source] * 1e12}]]]
    }
    return [join $lines \n]
}

proc leak::row {label hand measured} {
    return [format "| %s | %s | %s | %.2f |" $label [number $hand] [number $measured] \
                [expr {$hand / $measured}]]
}

# three significant figures without an exponent where it reads well
proc leak::number {x} {
    if {$x == 0} { return 0 }
    set a [expr {abs($x)}]
    if {$a >= 1000 || $a < 0.001} { return [format %.3g $x] }
    set digits [expr {max(0, 2 - int(floor(log10($a))))}]
    return [format %.${digits}f $x]
}

# --- invariant ------------------------------------------------------------------------------------

# supplies at which a key's leakage does not fall as vdd steps down; empty when it always falls
proc leak::not_falling {figures} {
    variable supplies
    set bad {}
    for {set i 1} {$i < [llength $supplies]} {incr i} {
        set hi [lindex $supplies [expr {$i - 1}]]
        set lo [lindex $supplies $i]
        if {!([dict get $figures cell_$lo] < [dict get $figures cell_$hi])} {
            lappend bad "$hi->$lo"
        }
    }
    return $bad
}

# --- benchmark ------------------------------------------------------------------------------------

# cost of a hand estimate of one cell against one ngspice operating point of the same cell
proc leak::bench {spec base sizing_file cells {count 2000}} {
    lassign [sizing $sizing_file] sizes footer
    if {![file readable $cells]} { error "leak: no cell netlist $cells (make netlists)" }
    set corner [spec::corner $spec tt_27]
    set vret [dict get $spec vret]
    # the fitted table is loaded once, before the clock starts
    leakage::cell $sizes $corner $vret 0.0
    set t0 [clock microseconds]
    for {set i 0} {$i < $count} {incr i} { leakage::cell $sizes $corner $vret 0.0 }
    set hand_us [expr {double([clock microseconds] - $t0) / $count}]

    set dir [ngspice::rundir $base bench_tt_27]
    file copy -force $cells [file join $dir cells.spice]
    set body [join [list "* one cell at $vret V" ".option gmin=$leak::gmin" "Vss vss 0 0" \
        "Vdd vdd 0 $vret" "Vbl bl 0 $vret" "Vblb blb 0 $vret" \
        "x1 bl blb 0 0 0 0 0 vdd vss bcam_cell" ".nodeset v(x1.q)=$vret v(x1.qb)=0" \
        ".control" "op" "let cell_supply = -i(Vdd)" "print cell_supply" ".endc"] \n]
    set t0 [clock microseconds]
    ngspice::run $dir [ngspice::deck $body cells.spice $corner] {} 27
    set spice_us [expr {double([clock microseconds] - $t0)}]
    set ratio [expr {$spice_us / $hand_us}]
    return [dict create hand_us $hand_us ngspice_us $spice_us ratio $ratio count $count dir $dir]
}

# --- parts of the hand estimate -------------------------------------------------------------------

# the shares of junctions and GIDL at every corner, by hand: one cell at 1.8 V and 0.9 V (footer
# off), and the footer's drain junction against its channel at vgnd, for the sizing's footer and for
# the widest footer of the dict's range in each flavour, over the dict's cells per footer
proc leak::parts {spec sizes footer} {
    set vret [dict get $spec vret]
    set n [dict get $spec cells_per_footer]
    set wmax [dict get $spec ranges footer_w max]
    set nfmax [dict get $spec ranges footer_nf max]
    set l [dict get $spec base footer l]
    set footers [list $footer]
    foreach flavour [dict get $spec flavours footer] {
        lappend footers [list $flavour $wmax $l $nfmax]
    }
    set head "| Corner | Junctions, cell at 1.8 V | GIDL, cell at 1.8 V |"
    append head " Junctions, cell at $vret V | GIDL, cell at $vret V |"
    set sep "|---|---|---|---|---|"
    foreach f $footers {
        lassign $f ff wf lf nff
        append head " $ff [format %g [expr {$wf * $nff}]] um: vgnd (mV), junction / channel |"
        append sep "---|"
    }
    set lines [list $head $sep]
    dict for {cname c} [dict get $spec corners] {
        set corner [spec::corner $spec $cname]
        set row "| $cname |"
        foreach v [list [dict get $spec vdd] $vret] {
            set x [leakage::cell $sizes $corner $v 0.0]
            set total [dict get $x total]
            append row [format " %.1f%% | %.1f%% |" [expr {100 * [dict get $x junction] / $total}] \
                [expr {100 * [dict get $x gidl] / $total}]]
        }
        foreach f $footers {
            set col [leakage::column $sizes $f $corner $vret $n]
            set vg [dict get $col vgnd]
            lassign $f ff wf lf nff
            lassign [leakage::drain_geometry $wf $nff] a p
            set vt [leakage::thermal [dict get $corner temp]]
            set j [expr {[leakage::junction_current $ff $corner $a $p] * (1 - exp(-$vg / $vt))}]
            append row [format " %.2f, %.2f |" [expr {$vg * 1e3}] \
                [expr {$j / [dict get $col footer]}]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# one line a corner: the cell at 1.8 and 0.9 V, the ratio, the column group and its vgnd
proc leak::summary {result} {
    set head "| Corner | Cell 1.8 V, hand (pA) | ngspice (pA) |"
    append head " Cell 0.9 V, hand (pA) | ngspice (pA) |"
    append head " Ratio 1.8 / 0.9, hand | ngspice |"
    append head " Column group, hand (pA) | ngspice (pA) |"
    append head " vgnd, hand (mV) | ngspice (mV) |"
    set lines [list $head "|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {cname r} $result {
        set h [dict get $r hand]
        set m [dict get $r ngspice]
        set row "| $cname |"
        foreach key {cell_1.8 cell_0.9} {
            append row " [number [expr {[dict get $h $key] * 1e12}]] |"
            append row " [number [expr {[dict get $m $key] * 1e12}]] |"
        }
        append row " [number [expr {[dict get $h cell_1.8] / [dict get $h cell_0.9]}]] |\
 [number [expr {[dict get $m cell_1.8] / [dict get $m cell_0.9]}]] |"
        append row " [number [expr {[dict get $h column] * 1e12}]] |"
        append row " [number [expr {[dict get $m column] * 1e12}]] |"
        append row " [number [expr {[dict get $h vgnd] * 1e3}]] |"
        append row " [number [expr {[dict get $m vgnd] * 1e3}]] |"
        lappend lines $row
    }
    return [join $lines \n]
}

# --- footer fingers -------------------------------------------------------------------------------

# off current per um of every footer finger width of the dict against the cell's pull-down, by
# hand at Vgs 0 and Vds 0.9 V, at CORNERS: one table a footer flavour
proc leak::fingers {spec sizes {corners {tt_125 ff_125 fs_125}}} {
    lassign [dict get $sizes pd1] fp wp lp nfp
    set l [dict get $spec base footer l]
    set widths [spec::grid [dict get $spec ranges footer_w]]
    set out {}
    foreach flavour [dict get $spec flavours footer] {
        set head "| $flavour, L $l um | [join [lmap w $widths {format "%s um" $w}] { | }] |"
        lappend out "" $head "|---|[string repeat ---| [llength $widths]]"
        foreach cname $corners {
            set corner [spec::corner $spec $cname]
            set pd [expr {[leakage::device $fp $corner $wp $lp $nfp 0 0.9 0] / ($wp * $nfp)}]
            set row "| $cname |"
            foreach w $widths {
                set i [leakage::device $flavour $corner $w $l 10 0 0.9 0]
                append row [format " %.2f |" [expr {$i / ($w * 10) / $pd}]]
            }
            lappend out $row
        }
    }
    return [join [lrange $out 1 end] \n]
}
