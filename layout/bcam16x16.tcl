# ==================================================================================================
# bcam16x16.tcl -- Magic generator of the 16x16 array
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up, integer nm. The subcells are read from the .mag files of the working folder, which
# the Makefile sets to build/mag.
#   columns      xcol<j> at x = j * W, abutted, each with its sleep footer at y 0
#   top          xsl<j> on the top edge of column j, its vss rail on the column's top vss rail
#   right        xsense<i> beside row i, odd rows mirrored in y as in the column, so the rails, ml
#                and the n-well of row i run on into it
#   joins        m2 from each column's vdd strap up to its top edge, where the sl_driver's vdd strap
#                starts; m2 from the footers' wake band to the senses' wake line
# The senses' mlpre_b and wake lines and the drivers' se line and rails are continuous by
# abutment. The edges that abut are read from the subcells and checked before anything is placed.

namespace eval array_layout {
    variable here    [file dirname [file normalize [info script]]]
    variable columns 16
    variable rows    16
    variable space   140   ;# least m1 and m2 width and spacing, nm

    # layers of one plane of the .mag files, a contact counting as metal on both its planes
    variable planes {
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        nwell  {nwell}
    }
}

# --- reading the subcells -------------------------------------------------------------------------
namespace eval array_layout {
    proc fail {message} { error "bcam16x16 layout: $message" }

    # A cell's FIXED_BBOX (w, h), its labels {name {layer x y}} and its own paint {layer {rects}},
    # in nm. The paint of its subcells is not read.
    proc mag_cell {name} {
        set path [file join [pwd] $name.mag]
        if {![file exists $path]} { fail "no $path (draw $name first)" }
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale 1 2$} $text]} { fail "$path: no magscale 1 2" }
        if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> w h]} {
            fail "$path has no FIXED_BBOX at the origin"
        }
        set labels [dict create]
        foreach {- layer x y label} [regexp -all -inline -line \
                {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ [0-9]+ (\S+)$} $text] {
            dict set labels $label [list $layer [expr {$x * 5}] [expr {$y * 5}]]
        }
        set paint [dict create]
        set layer ""
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                dict lappend paint $layer [list [expr {$x1 * 5}] [expr {$y1 * 5}] [expr {$x2 * 5}] \
                    [expr {$y2 * 5}]]
            }
        }
        return [dict create name $name w [expr {$w * 5}] h [expr {$h * 5}] labels $labels \
            paint $paint]
    }

    proc label_of {cell name} {
        set labels [dict get $cell labels]
        if {![dict exists $labels $name]} { fail "[dict get $cell name] has no label $name" }
        return [dict get $labels $name]
    }

    # the cell's own rects on the plane of LAYER
    proc plane_of {cell layer} {
        variable planes
        if {![dict exists $planes $layer]} { fail "no plane for layer $layer" }
        set rects {}
        foreach type [dict get $planes $layer] {
            if {[dict exists $cell paint $type]} { lappend rects {*}[dict get $cell paint $type] }
        }
        return $rects
    }
}

# --- geometry -------------------------------------------------------------------------------------
namespace eval array_layout {
    # 1 if the union of RECTS covers the box {x1 y1 x2 y2}
    proc covers {rects box} {
        lassign $box bx1 by1 bx2 by2
        set xs [list $bx1 $bx2]
        set clipped {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$x2 <= $bx1 || $x1 >= $bx2 || $y2 <= $by1 || $y1 >= $by2} { continue }
            set x1 [expr {max($x1, $bx1)}]
            set x2 [expr {min($x2, $bx2)}]
            lappend clipped [list $x1 [expr {max($y1, $by1)}] $x2 [expr {min($y2, $by2)}]]
            lappend xs $x1 $x2
        }
        set xs [lsort -integer -unique $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            set spans {}
            foreach r $clipped {
                lassign $r x1 y1 x2 y2
                if {$x1 <= $xa && $x2 >= $xb} { lappend spans [list $y1 $y2] }
            }
            set reach $by1
            foreach span [lsort -integer -index 0 $spans] {
                lassign $span y1 y2
                if {$y1 > $reach} { return 0 }
                set reach [expr {max($reach, $y2)}]
            }
            if {$reach < $by2} { return 0 }
        }
        return 1
    }

    # the first of RECTS that overlaps the inside of BOX, or {}
    proc overlap {rects box} {
        lassign $box bx1 by1 bx2 by2
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} { return $r }
        }
        return {}
    }

    # Merged intervals, along the edge, of the RECTS that reach the right edge (x = AT) or the
    # bottom edge (y = 0) of a cell.
    proc edge_bands {rects side {at 0}} {
        set spans {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            switch -- $side {
                right  { if {$x2 >= $at} { lappend spans [list $y1 $y2] } }
                bottom { if {$y1 <= 0} { lappend spans [list $x1 $x2] } }
                default { fail "no edge $side" }
            }
        }
        set bands {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a b
            if {[llength $bands] && $a <= [lindex $bands end 1]} {
                lset bands end 1 [expr {max([lindex $bands end 1], $b)}]
            } else {
                lappend bands [list $a $b]
            }
        }
        return $bands
    }

    # the band that holds V, or {}
    proc band_at {bands v} {
        foreach band $bands {
            lassign $band a b
            if {$a <= $v && $v <= $b} { return $band }
        }
        return {}
    }

    # Vertical runs {x1 y1 x2 y2} of RECTS: rects of the same x extent whose y extents touch.
    # Magic stores paint as horizontal strips, so a vertical line is a stack of equal-width rects.
    proc vertical_runs {rects} {
        set runs [dict create]
        foreach r [lsort -integer -index 1 $rects] {
            lassign $r x1 y1 x2 y2
            set spans [expr {[dict exists $runs $x1,$x2] ? [dict get $runs $x1,$x2] : {}}]
            if {[llength $spans] && [lindex $spans end 1] >= $y1} {
                lset spans end 1 [expr {max([lindex $spans end 1], $y2)}]
            } else {
                lappend spans [list $y1 $y2]
            }
            dict set runs $x1,$x2 $spans
        }
        set out {}
        dict for {xs spans} $runs {
            lassign [split $xs ,] x1 x2
            foreach span $spans { lappend out [list $x1 [lindex $span 0] $x2 [lindex $span 1]] }
        }
        return $out
    }

    # the label NAME of CELL on metal: a 140 nm square of its layer's plane around it is painted
    proc check_on_metal {cell name} {
        variable space
        lassign [label_of $cell $name] layer x y
        if {$layer ni {metal1 metal2}} {
            fail "[dict get $cell name]: label $name is on $layer, not on metal1 or metal2"
        }
        set half [expr {$space / 2}]
        if {![covers [plane_of $cell $layer] [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]]} {
            fail "[dict get $cell name]: label $name at $x $y nm has no $space nm square of $layer\
                under it"
        }
        return [list $layer $x $y]
    }

    proc span {a b} { return "$a-$b nm" }

    # y of a bitcell label at y in row i of the column: odd rows are mirrored, read from the top
    proc row_y {i y} {
        variable Hf
        variable H
        return [expr {$Hf + $i * $H + ($i % 2 ? $H - $y : $y)}]
    }
}

# --- drawing --------------------------------------------------------------------------------------
namespace eval array_layout {
    proc rect {layer x1 y1 x2 y2} {
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        paint $layer
    }

    # A label on LAYER at x, y in nm, over a 140 nm square of that layer. Magic moves a label of the
    # top cell that has no paint of its own under it to space, so the square is painted inside the
    # subcell's metal.
    proc metal_label {name layer x y} {
        rect $layer [expr {$x - 70}] [expr {$y - 70}] [expr {$x + 70}] [expr {$y + 70}]
        box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
        label $name c $layer
    }

    proc port_label {name layer x y index class use} {
        metal_label $name $layer $x $y
        port make $index
        port use $use
        port class $class
    }

    proc place {cell id x y mirrored} {
        box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
        if {$mirrored} { getcell $cell v } else { getcell $cell }
        identify $id
    }
}

# --- the array ------------------------------------------------------------------------------------
namespace eval array_layout {
    proc build {} {
        variable columns
        variable rows
        variable space
        variable Hf
        variable H

        set cell   [mag_cell bcam_cell]
        set footer [mag_cell sleep_footer]
        set column [mag_cell bcam_column]
        set sense  [mag_cell ml_sense]
        set driver [mag_cell sl_driver]
        set W  [dict get $cell w]
        set H  [dict get $cell h]
        set Hf [dict get $footer h]
        set Hc [dict get $column h]
        set Ws [dict get $sense w]
        set Hd [dict get $driver h]

        # --- pitches ------------------------------------------------------------------------------
        if {[dict get $column w] != $W || $Hc != $Hf + $rows * $H} {
            fail "bcam_column is [dict get $column w] x $Hc nm, not $W x [expr {$Hf + $rows * $H}]\
                nm (sleep_footer and $rows rows of bcam_cell)"
        }
        if {[dict get $driver w] != $W} {
            fail "sl_driver is [dict get $driver w] nm wide, the column $W nm"
        }
        if {[dict get $sense h] != $H} {
            fail "ml_sense is [dict get $sense h] nm tall, the row of bcam_cell $H nm"
        }

        # --- rows of the column -------------------------------------------------------------------
        foreach name {wl ml} {
            lassign [label_of $cell $name] - - y
            for {set i 0} {$i < $rows} {incr i} {
                lassign [label_of $column $name\[$i\]] - - yc
                if {$yc != [row_y $i $y]} {
                    fail "bcam_column: $name\[$i\] at y $yc nm, row $i of bcam_cell puts it at\
                        [row_y $i $y] nm"
                }
            }
        }

        # The wl ports are labelled at the array's left edge.
        lassign [label_of $cell wl] layer - y
        if {![covers [plane_of $cell $layer] [list 0 [expr {$y - 70}] $space [expr {$y + 70}]]]} {
            fail "bcam_cell: its wl line does not reach its left edge"
        }

        # --- the row's right edge against the sense's left edge -----------------------------------
        set row_m1 [edge_bands [plane_of $cell metal1] right $W]
        set lines [dict create]
        foreach name {vss ml wl vdd} {
            lassign [label_of $cell $name] - - y
            set band [band_at $row_m1 $y]
            if {$band eq ""} { fail "bcam_cell: its $name line does not reach its right edge" }
            dict set lines $name $band
        }
        set sense_m1 [plane_of $sense metal1]
        foreach name {vss ml vdd} {
            lassign [dict get $lines $name] y1 y2
            if {![covers $sense_m1 [list 0 $y1 5 $y2]]} {
                fail "ml_sense: no m1 at its left edge over the row's $name (y [span $y1 $y2])"
            }
        }
        foreach r $sense_m1 {
            lassign $r x1 y1 x2 y2
            if {$x1 >= $space} { continue }
            set inside 0
            foreach name {vss ml vdd} {
                lassign [dict get $lines $name] b1 b2
                if {$y1 >= $b1 && $y2 <= $b2} { set inside 1 }
            }
            if {!$inside} {
                fail "ml_sense: m1 at x [span $x1 $x2], y [span $y1 $y2] lies\
                    within $space nm of its left edge outside the rails and ml"
            }
        }
        foreach band [edge_bands [plane_of $cell nwell] right $W] {
            lassign $band y1 y2
            if {![covers [plane_of $sense nwell] [list 0 $y1 5 $y2]]} {
                fail "ml_sense: its n-well does not cover the row's n-well (y [span $y1 $y2]) at\
                    its left edge"
            }
        }

        # --- the sense's vertical lines -----------------------------------------------------------
        set sense_m2 [plane_of $sense metal2]
        set vertical [dict create]
        foreach name {mlpre_b wake} {
            lassign [check_on_metal $sense $name] layer x -
            if {$layer ne "metal2"} { fail "ml_sense: $name is on $layer, not metal2" }
            set band [band_at [edge_bands $sense_m2 bottom] $x]
            lassign [concat $band {0 0}] x1 x2
            if {$band eq "" || ![covers $sense_m2 [list $x1 0 $x2 $H]]} {
                fail "ml_sense: $name is no straight m2 line from its bottom to its top edge"
            }
            dict set vertical $name $band
        }
        check_on_metal $sense match

        # --- the column's top edge against the driver's bottom edge -------------------------------
        # Row 15 is mirrored, so the bitcell's bottom edge is the column's top edge.
        set top_m2 [edge_bands [plane_of $cell metal2] bottom]
        set driver_m2 [plane_of $driver metal2]
        foreach name {bl sl vgnd slb blb} {
            lassign [label_of $cell $name] - x -
            set band [band_at $top_m2 $x]
            if {$band eq ""} { fail "bcam_cell: its $name line does not reach its bottom edge" }
            dict set lines $name $band
        }
        foreach name {sl slb} {
            lassign [dict get $lines $name] x1 x2
            if {![covers $driver_m2 [list $x1 0 $x2 5]]} {
                fail "sl_driver: no m2 at its bottom edge over the column's $name line\
                    (x [span $x1 $x2])"
            }
        }
        # bl and blb pass through the driver to the array's pins at its top.
        foreach name {bl blb} {
            lassign [dict get $lines $name] x1 x2
            if {![covers $driver_m2 [list $x1 0 $x2 $Hd]]} {
                fail "sl_driver: $name is no straight m2 line from its bottom to its top edge over\
                    the column's $name line (x [span $x1 $x2])"
            }
        }
        lassign [dict get $lines vgnd] x1 x2
        set r [overlap $driver_m2 [list [expr {$x1 - $space}] 0 [expr {$x2 + $space}] $space]]
        if {$r ne ""} {
            fail "sl_driver: m2 at x [span [lindex $r 0] [lindex $r 2]] comes within $space nm\
                of the column's vgnd line (x [span $x1 $x2]) at its bottom edge"
        }
        if {![covers [plane_of $driver metal1] [list 0 0 $W 5]]} {
            fail "sl_driver: its bottom edge is not m1 over the whole width (the vss rail)"
        }
        foreach name {bl blb s se} { check_on_metal $driver $name }

        # --- supply straps ------------------------------------------------------------------------
        # The column's own m2 runs longer than a row are its supply straps: vss reaches the top
        # edge, vdd stops at the vdd rail of row 15 and is carried on to the top edge here.
        set straps [dict create vss {} vdd {}]
        foreach run [vertical_runs [plane_of $column metal2]] {
            lassign $run x1 y1 x2 y2
            if {$y2 - $y1 <= $H} { continue }
            dict lappend straps [expr {$y2 >= $Hc ? "vss" : "vdd"}] $run
        }
        if {[llength [dict get $straps vss]] != 1 || [llength [dict get $straps vdd]] != 1} {
            fail "bcam_column: its own m2 holds [llength [dict get $straps vss]] straps that reach\
                the top edge and [llength [dict get $straps vdd]] that stop below it, not one each"
        }
        dict for {net runs} $straps { dict set straps $net [lindex $runs 0] }
        dict for {net run} $straps {
            lassign $run x1 - x2 -
            if {![covers $driver_m2 [list $x1 0 $x2 5]]} {
                fail "sl_driver: no m2 at its bottom edge over the column's $net strap\
                    (x [span $x1 $x2])"
            }
        }

        # --- the footers' wake band against the senses' wake line ---------------------------------
        lassign [label_of $footer wake] - - y
        set band [band_at [edge_bands [plane_of $footer metal2] right $W] $y]
        if {$band eq ""} { fail "sleep_footer: its wake band does not reach its right edge" }
        lassign $band wy1 wy2

        # --- placement ----------------------------------------------------------------------------
        set Wa [expr {$columns * $W}]
        for {set j 0} {$j < $columns} {incr j} {
            place bcam_column xcol$j [expr {$j * $W}] 0 0
            place sl_driver xsl$j [expr {$j * $W}] $Hc 0
        }
        for {set i 0} {$i < $rows} {incr i} {
            place ml_sense xsense$i $Wa [expr {$Hf + $i * $H}] [expr {$i % 2}]
        }
        select clear

        # --- joins --------------------------------------------------------------------------------
        lassign [dict get $straps vdd] x1 - x2 y2
        for {set j 0} {$j < $columns} {incr j} {
            rect metal2 [expr {$j * $W + $x1}] $y2 [expr {$j * $W + $x2}] $Hc
        }
        lassign [dict get $vertical wake] x1 x2
        rect metal2 $Wa $wy1 [expr {$Wa + $x2}] $wy2
        rect metal2 [expr {$Wa + $x1}] $wy1 [expr {$Wa + $x2}] $Hf

        # --- labels -------------------------------------------------------------------------------
        # Port order of the schematic: wl, s, match, bl, blb (index 15 first), se, mlpre_b, wake,
        # vdd, vss.
        set n 0
        for {set i [expr {$rows - 1}]} {$i >= 0} {incr i -1} {
            lassign [label_of $column wl\[$i\]] layer - y
            port_label wl\[$i\] $layer 70 $y [incr n] input signal
        }
        for {set j [expr {$columns - 1}]} {$j >= 0} {incr j -1} {
            lassign [label_of $driver s] layer x y
            port_label s\[$j\] $layer [expr {$j * $W + $x}] [expr {$Hc + $y}] [incr n] input signal
        }
        for {set i [expr {$rows - 1}]} {$i >= 0} {incr i -1} {
            lassign [label_of $sense match] layer x y
            port_label match\[$i\] $layer [expr {$Wa + $x}] [row_y $i $y] [incr n] output signal
        }
        foreach name {bl blb} {
            for {set j [expr {$columns - 1}]} {$j >= 0} {incr j -1} {
                lassign [label_of $driver $name] layer x y
                port_label $name\[$j\] $layer [expr {$j * $W + $x}] [expr {$Hc + $y}] [incr n] \
                    inout signal
            }
        }
        lassign [label_of $driver se] layer x y
        port_label se $layer $x [expr {$Hc + $y}] [incr n] input signal
        lassign [label_of $sense mlpre_b] layer x y
        port_label mlpre_b $layer [expr {$Wa + $x}] [row_y 0 $y] [incr n] input signal
        foreach {name use} {wake signal vdd power vss ground} {
            lassign [label_of $column $name] layer x y
            port_label $name $layer $x $y [incr n] [expr {$name eq "wake" ? "input" : "inout"}] $use
        }

        set width  [expr {$Wa + $Ws}]
        set height [expr {$Hc + $Hd}]
        property FIXED_BBOX [list 0 0 [expr {$width / 5}] [expr {$height / 5}]]
        return [list $width $height]
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) bcam16x16
lassign [array_layout::build] W H
puts "bcam16x16: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um"
drc on
# save writes bcam16x16.mag to the working folder, which the Makefile sets to build/mag.
save bcam16x16
file mkdir [file join $::array_layout::here .. build gds]
gds write [file join $::array_layout::here .. build gds bcam16x16.gds]
quit -noprompt
