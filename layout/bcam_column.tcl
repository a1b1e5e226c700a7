# ==================================================================================================
# bcam_column.tcl -- Magic generator of the 16-cell column
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up, integer nm. The subcells are read from bcam_cell.mag and sleep_footer.mag in the
# working folder, which the Makefile sets to build/mag.
#   top edge     vss rail of row 15
#   rows 15..0   xr<i>, odd rows mirrored in y, so each pair shares its vdd or vss rail
#   foot         xf0, its vss stripes on the vss rail of row 0, its vgnd stub on the vgnd track
#   edges        m2 straps joining the vdd rails (left) and the vss rails (right)
# bl, blb, sl, slb and vgnd run through the stack on m2 by abutment; wl[i] and ml[i] are the m1
# lines of row i.

namespace eval column_layout {
    variable here  [file dirname [file normalize [info script]]]
    variable cells 16
}
source [file join $::column_layout::here .. design sizing.tcl]

# --- reading the subcells -------------------------------------------------------------------------
namespace eval column_layout {
    # width and height of a cell's FIXED_BBOX and its labels {name {layer x y}}, in nm
    proc mag_cell {name} {
        set path [file join [pwd] $name.mag]
        if {![file exists $path]} { error "bcam_column layout: no $path (draw $name first)" }
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale 1 2$} $text]} { error "bcam_column layout: $path: no magscale 1 2" }
        if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> w h]} {
            error "bcam_column layout: $path has no FIXED_BBOX at the origin"
        }
        set labels [dict create]
        foreach {- layer x y label} [regexp -all -inline -line \
                {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ [0-9]+ (\S+)$} $text] {
            dict set labels $label [list $layer [expr {$x * 5}] [expr {$y * 5}]]
        }
        return [list [expr {$w * 5}] [expr {$h * 5}] $labels]
    }

    proc label_of {labels cell name} {
        if {![dict exists $labels $name]} { error "bcam_column layout: $cell has no label $name" }
        return [dict get $labels $name]
    }

    # A label on LAYER at x, y in nm, over a 140 nm square of that layer. Magic moves a label of the
    # top cell that has no paint of its own under it to space, so the square is painted inside the
    # subcell's line.
    proc metal_label {name layer x y} {
        box values [expr {($x - 70) / 5}] [expr {($y - 70) / 5}] [expr {($x + 70) / 5}] \
            [expr {($y + 70) / 5}]
        paint $layer
        box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
        label $name c $layer
    }

    proc port_label {name layer x y index use} {
        metal_label $name $layer $x $y
        port make $index
        port use $use
        port class inout
    }

    proc build {} {
        variable cells

        # --- groups -------------------------------------------------------------------------------
        # The bitcell's vgnd track runs over its whole height, so abutted cells share one vgnd
        # and the column holds exactly one footer group.
        set per $::sizing::cells_per_footer
        if {$per != $cells} {
            error "bcam_column layout: cells_per_footer $per not drawn (the abutted vgnd tracks\
                make one group of $cells)"
        }

        # --- subcells -----------------------------------------------------------------------------
        lassign [mag_cell bcam_cell] W H cell_labels
        lassign [mag_cell sleep_footer] Wf Hf footer_labels
        if {$Wf != $W} {
            error "bcam_column layout: sleep_footer is [expr {$Wf / 1000.0}] um wide, bcam_cell\
                [expr {$W / 1000.0}] um"
        }
        lassign [label_of $cell_labels bcam_cell vgnd] - cvx -
        lassign [label_of $footer_labels sleep_footer vgnd] - fvx -
        if {$cvx != $fvx} {
            error "bcam_column layout: vgnd of sleep_footer at x $fvx nm, of bcam_cell at $cvx nm"
        }

        # --- placement ----------------------------------------------------------------------------
        box values 0 0 0 0
        getcell sleep_footer
        identify xf0
        for {set i 0} {$i < $cells} {incr i} {
            box values 0 [expr {($Hf + $i * $H) / 5}] 0 [expr {($Hf + $i * $H) / 5}]
            if {$i % 2} { getcell bcam_cell v } else { getcell bcam_cell }
            identify xr$i
        }
        set top [expr {$Hf + $cells * $H}]
        select clear

        # --- supply straps ------------------------------------------------------------------------
        # Each pair of rows has a vdd rail and an n-well of its own, so m2 straps at the left
        # (vdd) and right (vss) edges join the rails through via1 at every row boundary. The
        # straps keep 100 nm from the edges, so neighbouring columns' straps stay 200 nm apart.
        lassign [label_of $cell_labels bcam_cell bl] - blx -
        lassign [label_of $cell_labels bcam_cell blb] - blbx -
        set strap [dict create vdd {100 360} vss [list [expr {$W - 360}] [expr {$W - 100}]]]
        if {$blx - 130 - 140 < 360 || $blbx + 130 + 140 > $W - 360} {
            error "bcam_column layout: no room for the supply straps beside bl and blb"
        }
        for {set j 0} {$j <= $cells} {incr j} {
            set yb [expr {$Hf + $j * $H}]
            set yc [expr {$j == 0 ? $yb + 165 : ($j == $cells ? $yb - 165 : $yb)}]
            lassign [dict get $strap [expr {$j % 2 ? "vdd" : "vss"}]] x1 x2
            box values [expr {$x1 / 5}] [expr {($yc - 130) / 5}] [expr {$x2 / 5}] [expr {($yc + 130) / 5}]
            paint via1
        }
        dict for {net xs} $strap {
            lassign $xs x1 x2
            set y1 [expr {$net eq "vdd" ? $Hf + $H - 165 : $Hf}]
            set y2 [expr {$net eq "vdd" ? $top - $H + 165 : $top}]
            box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
            paint m2
        }

        # --- labels -------------------------------------------------------------------------------
        # Row i's own y of a bitcell label: mirrored rows read it from the top.
        set n 0
        foreach name {bl blb sl slb} {
            lassign [label_of $cell_labels bcam_cell $name] layer x -
            port_label $name $layer $x [expr {$top - 200}] [incr n] signal
        }
        foreach name {wl ml} {
            lassign [label_of $cell_labels bcam_cell $name] layer x y
            for {set i [expr {$cells - 1}]} {$i >= 0} {incr i -1} {
                set yi [expr {$Hf + $i * $H + ($i % 2 ? $H - $y : $y)}]
                port_label $name\[$i\] $layer $x $yi [incr n] signal
            }
        }
        lassign [label_of $footer_labels sleep_footer wake] layer x y
        port_label wake $layer $x $y [incr n] signal
        lassign [label_of $cell_labels bcam_cell vdd] layer x y
        port_label vdd $layer $x [expr {$Hf + $y}] [incr n] power
        lassign [label_of $footer_labels sleep_footer vss] layer x y
        port_label vss $layer $x $y [incr n] ground
        # vgnd0 is no port, but benches probe it by name.
        lassign [label_of $cell_labels bcam_cell vgnd] layer x y
        metal_label vgnd0 $layer $x [expr {$Hf + $y}]

        property FIXED_BBOX [list 0 0 [expr {$W / 5}] [expr {$top / 5}]]
        return [list $W $top]
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) bcam_column
lassign [column_layout::build] W H
puts "bcam_column: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um"
drc on
# save writes bcam_column.mag to the working folder, which the Makefile sets to build/mag.
save bcam_column
file mkdir [file join $::column_layout::here .. build gds]
gds write [file join $::column_layout::here .. build gds bcam_column.gds]
quit -noprompt
