# ==================================================================================================
# sleep_footer.tcl -- Magic generator of the column sleep footer
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up, integer nm on the 5 nm grid. The cell is exactly as wide as bcam_cell, whose width
# and vgnd track are read from bcam_cell.mag in the working folder.
#   top edge     vss m1 stripes reach it and join the vss rail of the bitcell above
#   vgnd bar     m2 across the vgnd stripes, with a stub up to the bitcell's vgnd track
#   finger rows  footer_nf / k rows of k fingers, each row a diffusion strip footer_w high
#   gate bar     poly bar under the rows, poly contacts, li bar, up to the wake line (m2)
#   bottom edge  ptap + vss rail (m1)
#   sides        ptap strips, which join those of the neighbouring columns
# Every poly line is vertical and runs through all the rows, so the k source/drain regions of one
# row sit above those of the next: each region has one li and one m1 stripe over every row.
# Even regions are vss (m1 stripes down to the rail and up to the top edge), odd regions vgnd.
# k is the largest divisor of footer_nf that fits the width, so every row is full.

namespace eval footer_layout {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::footer_layout::here .. design sizing.tcl]

# --- rules and drawing procs ----------------------------------------------------------------------
namespace eval footer_layout {
    # sky130 rules used, nm
    variable CW    170   ;# licon / mcon size
    variable CG     55   ;# diffusion contact to gate
    variable CEND  285   ;# diffusion end with a contact: 60 + 170 + 55
    variable CREG  280   ;# contact region between two gates: 55 + 170 + 55
    variable TAPW  295   ;# side tap strip: licon 85 nm in from the edge, 40 nm enclosure
    variable XT    565   ;# side tap strip and the diffusion-to-tap spacing
    variable RGAP  270   ;# diffusion spacing between rows
    variable WMIN  420   ;# least finger width of nfet_01v8 and nfet_01v8_lvt
    variable LMIN  150   ;# least gate length

    # um to nm, refusing values off the 5 nm grid
    proc nm {name um} {
        if {![string is double -strict $um]} {
            error "sleep_footer layout: $name $um is not a number"
        }
        set v [expr {round($um * 1000.0)}]
        if {abs($v - $um * 1000.0) > 1e-6 || $v % 5 != 0} {
            error "sleep_footer layout: $name $um um is not on the 5 nm grid"
        }
        return $v
    }

    # rectangle, corners in nm
    proc r {layer x1 y1 x2 y2} {
        foreach v [list $x1 $y1 $x2 $y2] {
            if {$v % 5 != 0} { error "sleep_footer layout: $layer edge $v nm off the 5 nm grid" }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "sleep_footer layout: empty $layer box $x1 $y1 $x2 $y2"
        }
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        paint $layer
    }

    # y of N contacts of size CW at PITCH, centred in [y1, y2] and at least END nm from its ends
    proc stack {y1 y2 end pitch} {
        variable CW
        set n [expr {max(1, ($y2 - $y1 - 2 * $end - $CW) / $pitch + 1)}]
        set span [expr {($n - 1) * $pitch + $CW}]
        set y [expr {$y1 + (($y2 - $y1 - $span) / 2) / 5 * 5}]
        set ys {}
        for {set i 0} {$i < $n} {incr i} { lappend ys $y; incr y $pitch }
        return $ys
    }

    # mcon (when asked), m1 pad and via1 at the centre xc, yc
    proc via_pad {xc yc {mcon 1}} {
        if {$mcon} { r mcon [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}] }
        r m1 [expr {$xc - 130}] [expr {$yc - 165}] [expr {$xc + 130}] [expr {$yc + 165}]
        r via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    }

    # width, height and vgnd track x of the bitcell, in nm, from its .mag file
    proc bitcell {path} {
        if {![file exists $path]} {
            error "sleep_footer layout: no $path (draw bcam_cell first)"
        }
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale 1 2$} $text]} { error "sleep_footer layout: $path: no magscale 1 2" }
        if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> w h]} {
            error "sleep_footer layout: $path has no FIXED_BBOX at the origin"
        }
        if {![regexp -line {^rlabel metal2 ([0-9]+) [0-9]+ [0-9]+ [0-9]+ [0-9]+ vgnd$} $text -> vx]} {
            error "sleep_footer layout: $path has no vgnd label on metal2"
        }
        return [list [expr {$w * 5}] [expr {$h * 5}] [expr {$vx * 5}]]
    }

    # fingers a row: the largest divisor of NF with KMAX or fewer
    proc row_fingers {nf kmax} {
        for {set k [expr {min($nf, $kmax)}]} {$k > 1} {incr k -1} {
            if {$nf % $k == 0} { return $k }
        }
        return 1
    }

    proc build {} {
        variable CW; variable CG; variable CEND; variable CREG; variable TAPW; variable XT
        variable RGAP; variable WMIN; variable LMIN

        # --- sizes --------------------------------------------------------------------------------
        set flavour $::sizing::footer_flavour
        switch -- $flavour {
            nfet_01v8     { set gate nfet }
            nfet_01v8_lvt { set gate nfetlvt }
            default       { error "sleep_footer layout: footer_flavour $flavour is not drawn" }
        }
        set w [nm footer_w $::sizing::footer_w]
        set L [nm footer_l $::sizing::footer_l]
        set nf $::sizing::footer_nf
        if {![string is integer -strict $nf] || $nf < 1} {
            error "sleep_footer layout: footer_nf $nf is not a whole number of fingers"
        }
        if {$w < $WMIN} {
            error "sleep_footer layout: footer_w $::sizing::footer_w um is below the\
                [expr {$WMIN / 1000.0}] um of $flavour"
        }
        if {$L < $LMIN} {
            error "sleep_footer layout: footer_l $::sizing::footer_l um is below\
                [expr {$LMIN / 1000.0}] um"
        }
        lassign [bitcell [file join [pwd] bcam_cell.mag]] W - vgx

        # --- x plan -------------------------------------------------------------------------------
        set kmax [expr {($W - 2 * $XT - 2 * $CEND + $CREG) / ($L + $CREG)}]
        if {$kmax < 1} {
            error "sleep_footer layout: footer_l $::sizing::footer_l um leaves no finger in the\
                [expr {$W / 1000.0}] um of bcam_cell"
        }
        set k [row_fingers $nf $kmax]
        set rows [expr {$nf / $k}]
        set D [expr {2 * $CEND + $k * $L + ($k - 1) * $CREG}]
        set x0 [expr {($W - $D) / 2 / 5 * 5}]
        set gates {}     ;# left edges of the poly lines
        set cxs {}       ;# contact x of each region, left to right
        set x $x0
        lappend cxs [expr {$x + 60}]
        incr x $CEND
        for {set j 0} {$j < $k} {incr j} {
            lappend gates $x
            incr x $L
            lappend cxs [expr {$x + $CG}]
            if {$j < $k - 1} { incr x $CREG }
        }
        incr x $CEND
        set x1 $x

        # --- y plan -------------------------------------------------------------------------------
        set yr1  310                          ;# ptap and vss rail: 0 .. 310
        set ygc  630                          ;# gate contacts, 235 from the p tap
        set y0   [expr {$ygc + 355}]          ;# first row, its li stripes 170 above the gate bar
        set pitch [expr {$w + $RGAP}]
        set ytop [expr {$y0 + $rows * $w + ($rows - 1) * $RGAP}]
        set yv   [expr {$ytop + 200}]         ;# vgnd bar
        set H    [expr {$ytop + 510}]         ;# m1 spacing of the vgnd pads from the rail above

        # --- substrate tap and vss rail -----------------------------------------------------------
        r psd 0 0 $W $yr1
        for {set tx 200} {$tx + 170 <= $W - 200} {incr tx 500} {
            r psc $tx 95 [expr {$tx + 170}] 265
            r mcon $tx 95 [expr {$tx + 170}] 265
        }
        r li 0 0 $W 265
        r m1 0 0 $W $yr1

        # --- side tap strips ----------------------------------------------------------------------
        # Run a p tap up each side, so that no diffusion is more than 15 um from a tap (LU.2) in a
        # footer of any height. Neighbouring columns' strips merge, so their li keeps 85 nm from
        # the edge.
        foreach {tx0 tx1 lx} [list 0 $TAPW 85 [expr {$W - $TAPW}] $W [expr {$W - 85 - $CW}]] {
            r psd $tx0 0 $tx1 $H
            foreach y [stack $yr1 $H 130 340] {
                r psc $lx $y [expr {$lx + $CW}] [expr {$y + $CW}]
            }
            r li $lx 0 [expr {$lx + $CW}] $H
        }

        # --- finger rows --------------------------------------------------------------------------
        for {set row 0} {$row < $rows} {incr row} {
            set ya [expr {$y0 + $row * $pitch}]
            r ndiff $x0 $ya $x1 [expr {$ya + $w}]
        }
        foreach g $gates {
            r poly $g [expr {$ygc - 165}] [expr {$g + $L}] [expr {$ytop + 130}]
            for {set row 0} {$row < $rows} {incr row} {
                set ya [expr {$y0 + $row * $pitch}]
                r $gate $g $ya [expr {$g + $L}] [expr {$ya + $w}]
            }
        }

        # --- source and drain stripes -------------------------------------------------------------
        set region 0
        set vgnd_x {}
        foreach cx $cxs {
            set lis {}
            for {set row 0} {$row < $rows} {incr row} {
                set ya [expr {$y0 + $row * $pitch}]
                foreach y [stack $ya [expr {$ya + $w}] 60 340] {
                    r ndc $cx $y [expr {$cx + $CW}] [expr {$y + $CW}]
                    lappend lis $y
                }
                foreach y [stack $ya [expr {$ya + $w}] 60 380] {
                    r mcon $cx $y [expr {$cx + $CW}] [expr {$y + $CW}]
                }
            }
            r li $cx [expr {[lindex $lis 0] - 80}] [expr {$cx + $CW}] [expr {[lindex $lis end] + $CW + 80}]
            if {$region % 2 == 0} {
                r m1 [expr {$cx - 30}] 0 [expr {$cx + $CW + 30}] $H
            } else {
                r m1 [expr {$cx - 30}] $y0 [expr {$cx + $CW + 30}] $yv
                lappend vgnd_x [expr {$cx + 85}]
            }
            incr region
        }

        # --- gate bar and wake line ---------------------------------------------------------------
        set px0 [expr {[lindex $cxs 0] - 50}]
        set px1 [expr {[lindex $cxs end] + $CW + 50}]
        r poly $px0 [expr {$ygc - 165}] $px1 [expr {$ygc + 165}]
        foreach cx $cxs {
            r pc $cx [expr {$ygc - 85}] [expr {$cx + $CW}] [expr {$ygc + 85}]
        }
        r li [lindex $cxs 0] [expr {$ygc - 165}] [expr {[lindex $cxs end] + $CW}] [expr {$ygc + 165}]
        foreach xc $vgnd_x { via_pad $xc $ygc }
        r m2 0 [expr {$ygc - 165}] $W [expr {$ygc + 165}]

        # --- vgnd bar and stub to the bitcell's track ---------------------------------------------
        foreach xc $vgnd_x { via_pad $xc $yv 0 }
        set bx0 [expr {min([lindex $vgnd_x 0], $vgx) - 165}]
        set bx1 [expr {max([lindex $vgnd_x end], $vgx) + 165}]
        r m2 $bx0 [expr {$yv - 165}] $bx1 [expr {$yv + 165}]
        r m2 [expr {$vgx - 130}] [expr {$yv - 165}] [expr {$vgx + 130}] $H

        # --- labels -------------------------------------------------------------------------------
        set i 0
        foreach {name layer x y use} [list \
            vgnd m2 $vgx [expr {$H - 100}] ground \
            wake m2 100 $ygc signal \
            vss m1 100 155 ground] {
            incr i
            box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
            label $name c $layer
            port make $i
            port use $use
            port class inout
        }
        property FIXED_BBOX [list 0 0 [expr {$W / 5}] [expr {$H / 5}]]
        return [list $W $H $k $rows]
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) sleep_footer
lassign [footer_layout::build] W H k rows
puts "sleep_footer: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um, [expr {$rows * $k}] fingers in $rows x $k"
drc on
# save writes sleep_footer.mag to the working folder, which the Makefile sets to build/mag.
save sleep_footer
file mkdir [file join $::footer_layout::here .. build gds]
gds write [file join $::footer_layout::here .. build gds sleep_footer.gds]
quit -noprompt
