# ==================================================================================================
# sl_driver.tcl -- Magic generator of the search line drivers
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up, integer nm on the 5 nm grid. The cell is exactly as wide as bcam_cell, whose width
# and m2 tracks are read from bcam_cell.mag in the working folder, and sits on a column's top edge.
#   top edge     ntap + vdd rail (m1)
#   drive p      [vdd] sl_b [sl] sl_b [vdd] slb_b [slb] slb_b [vdd]      (drive_p_nf fingers a side)
#   gate bars    a poly bar under each half, contacted by the sl_b and slb_b lines from below
#   drive n      [sl] sl_b [vss] slb_b [slb]                              (drive_n_nf fingers a side)
#   middle       vss rail above a vdd rail (m1), tied to the edge rails by the m2 straps
#   nand p       [vdd] se [sl_b] s [vdd] s [s_b]   [vdd] s_b [slb_b] se [vdd]
#   gate track   s, s_b and the sl_b / slb_b joins (li); the se line (m1) above them
#   nand n       [sl_b] se [ ] s [vss] s [s_b]     [vss] s_b [ ] se [slb_b]
#   bottom edge  ptap + vss rail (m1), merged with the column's top rail
# The second s gate of each nand strip is the inverter's. sl_b and slb_b leave the nand pfets on li
# and climb past the drive nfets to the gate bars; sl and slb leave both drivers on m2.
# bl, blb, sl, slb, the column's straps and s keep the bitcell's m2 tracks.

namespace eval sl_layout {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::sl_layout::here .. design sizing.tcl]

# --- rules and drawing procs ----------------------------------------------------------------------
namespace eval sl_layout {
    # sky130 rules used, nm
    variable CW     170   ;# licon / mcon size
    variable CEND   285   ;# diffusion end with a contact: 60 + 170 + 55 to the gate
    variable CREG   280   ;# contact region between two gates: 55 + 170 + 55
    variable DGAP   270   ;# diffusion to diffusion, and diffusion to tap
    variable NMARG  135   ;# nfet diffusion to the cell's side, half of DGAP
    variable PMARG  180   ;# pfet diffusion to the cell's side, the n-well's enclosure
    variable PCD    190   ;# poly contact to diffusion
    variable PCP    235   ;# poly contact to p diffusion: 110 to the p implant, which grows 125
    variable PCS    470   ;# poly contact to poly contact: 270 between their nitride cuts, 100 each
    variable VTS    740   ;# lvt nfet to hvt pfet: their implants' spacing and enclosures
    variable LIS    170   ;# li spacing
    variable LIX     20   ;# reach of a contact stack's li past its diffusion: 80 - 60
    variable PSP    210   ;# poly spacing
    variable M1S    140   ;# m1 spacing
    variable M2S    140   ;# m2 spacing
    variable RAIL   310   ;# rail height
    variable WMIN   420   ;# least finger width drawn
    variable LMIN   150   ;# least gate length

    # the column's m2 straps: vdd at the left side, vss mirrored at the right
    variable STRAP  {100 360}
    variable M2W    260   ;# width of the bitcell's m2 tracks

    # um to nm, refusing values off the 5 nm grid
    proc nm {name um} {
        if {![string is double -strict $um]} { error "sl_driver layout: $name $um is not a number" }
        set v [expr {round($um * 1000.0)}]
        if {abs($v - $um * 1000.0) > 1e-6 || $v % 5 != 0} {
            error "sl_driver layout: $name $um um is not on the 5 nm grid"
        }
        return $v
    }

    # rectangle, corners in nm
    proc r {layer x1 y1 x2 y2} {
        foreach v [list $x1 $y1 $x2 $y2] {
            if {$v % 5 != 0} { error "sl_driver layout: $layer edge $v nm off the 5 nm grid" }
        }
        if {$x2 <= $x1 || $y2 <= $y1} { error "sl_driver layout: empty $layer box $x1 $y1 $x2 $y2" }
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        paint $layer
    }

    # flavour layer, w, l and nf of device NAME, which must be a KIND (n or p) fet of one finger
    # unless MULTI is set
    proc device {name kind {multi 0}} {
        variable WMIN; variable LMIN
        foreach k {flavour w l nf} {
            if {![info exists ::sizing::${name}_$k]} {
                error "sl_driver layout: the sizing has no ${name}_$k"
            }
        }
        set flavour [set ::sizing::${name}_flavour]
        switch -- $flavour {
            nfet_01v8     { lassign {nfet n} layer type }
            nfet_01v8_lvt { lassign {nfetlvt n} layer type }
            pfet_01v8     { lassign {pfet p} layer type }
            pfet_01v8_hvt { lassign {pfethvt p} layer type }
            default       { error "sl_driver layout: flavour $flavour of $name is not drawn" }
        }
        if {$type ne $kind} { error "sl_driver layout: $name is $flavour, not a ${kind}fet" }
        set w [nm ${name}_w [set ::sizing::${name}_w]]
        set l [nm ${name}_l [set ::sizing::${name}_l]]
        set nf [set ::sizing::${name}_nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "sl_driver layout: ${name}_nf $nf is not a whole number of fingers"
        }
        if {!$multi && $nf != 1} { error "sl_driver layout: $name must have one finger" }
        if {$w < $WMIN} {
            error "sl_driver layout: ${name}_w [expr {$w / 1000.0}] um is below [expr {$WMIN / 1000.0}] um"
        }
        if {$l < $LMIN} {
            error "sl_driver layout: ${name}_l [expr {$l / 1000.0}] um is below [expr {$LMIN / 1000.0}] um"
        }
        return [dict create layer $layer w $w l $l nf $nf]
    }

    # width and m2 track centres {net x} of the bitcell in nm, from its .mag file
    proc bitcell {path} {
        if {![file exists $path]} { error "sl_driver layout: no $path (draw bcam_cell first)" }
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale 1 2$} $text]} { error "sl_driver layout: $path: no magscale 1 2" }
        if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> w -]} {
            error "sl_driver layout: $path has no FIXED_BBOX at the origin"
        }
        set tracks [dict create]
        foreach net {bl sl vgnd slb blb} {
            if {![regexp -line "^rlabel metal2 (\[0-9\]+) \[0-9\]+ \[0-9\]+ \[0-9\]+ \[0-9\]+ $net\$" \
                    $text -> x]} {
                error "sl_driver layout: $path has no $net label on metal2"
            }
            dict set tracks $net [expr {$x * 5}]
        }
        return [list [expr {$w * 5}] $tracks]
    }

    # Places ITEMS from x: {r WIDTH} a diffusion region, {g WIDTH} a gate slot, {gap WIDTH} the
    # space between two islands. Returns the islands, each a list of {r|g x1 x2}.
    proc plan {x items} {
        set islands {}
        set island {}
        foreach item $items {
            lassign $item kind width
            if {$kind eq "gap"} {
                lappend islands $island
                set island {}
            } else {
                lappend island [list $kind $x [expr {$x + $width}]]
            }
            incr x $width
        }
        lappend islands $island
        return $islands
    }

    # contact x of every region of ISLANDS, in order: 60 nm in from an island's ends, centred
    # between two gates
    proc contact_xs {islands} {
        variable CW
        set xs {}
        foreach island $islands {
            set n [llength $island]
            for {set i 0} {$i < $n} {incr i} {
                lassign [lindex $island $i] kind x1 x2
                if {$kind ne "r"} { continue }
                if {$i == 0} {
                    lappend xs [expr {$x1 + 60}]
                } elseif {$i == $n - 1} {
                    lappend xs [expr {$x2 - 60 - $CW}]
                } else {
                    lappend xs [expr {$x1 + ($x2 - $x1 - $CW) / 2 / 5 * 5}]
                }
            }
        }
        return $xs
    }

    # left edges of every gate slot of ISLANDS, in order
    proc gate_xs {islands} {
        set xs {}
        foreach island $islands {
            foreach item $island {
                lassign $item kind x1
                if {$kind eq "g"} { lappend xs $x1 }
            }
        }
        return $xs
    }

    # Diffusion of TYPE under every island, from y0 to y0 + w.
    proc diffusion {type islands y0 w} {
        foreach island $islands {
            r $type [lindex $island 0 1] $y0 [lindex $island end 2] [expr {$y0 + $w}]
        }
    }

    # Contacts of LAYER stacked at x over [y0, y0 + w], 60 nm in from the ends. Returns the y of
    # the lowest contact's bottom and the highest contact's top.
    proc contacts {layer x y0 w} {
        variable CW
        set n [expr {max(1, ($w - 120 + $CW) / 340)}]
        set span [expr {$n * $CW + ($n - 1) * 170}]
        set y [expr {$y0 + ($w - $span) / 2 / 5 * 5}]
        set y1 $y
        for {set i 0} {$i < $n} {incr i} {
            r $layer $x $y [expr {$x + $CW}] [expr {$y + $CW}]
            incr y 340
        }
        return [list $y1 [expr {$y - 170}]]
    }

    # A poly contact at x, centred on yc, with its poly pad and an li pad 80 nm longer in y.
    proc polycontact {x yc} {
        variable CW
        r poly [expr {$x - 50}] [expr {$yc - 165}] [expr {$x + $CW + 50}] [expr {$yc + 165}]
        r pc $x [expr {$yc - 85}] [expr {$x + $CW}] [expr {$yc + 85}]
        r li $x [expr {$yc - 165}] [expr {$x + $CW}] [expr {$yc + 165}]
    }

    # via1 on an m2 track centred on xc at yc, inside a rail, which is its m1 pad
    proc via {xc yc} {
        r via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    }

    # A tap contact with its mcon at x in a rail from y0, both 70 nm in from the rail's edges.
    proc tap {layer x y0} {
        variable CW; variable RAIL
        set y1 [expr {$y0 + ($RAIL - $CW) / 2}]
        r $layer $x $y1 [expr {$x + $CW}] [expr {$y1 + $CW}]
        r mcon $x $y1 [expr {$x + $CW}] [expr {$y1 + $CW}]
    }

    # The regions and gates of a driver with NF fingers a side: its outer regions are SUPPLY when
    # NF is even, and its middle region is always SUPPLY.
    proc driver {nf L supply} {
        variable CEND; variable CREG
        set items [list [list r $CEND]]
        set nets [list [expr {$nf % 2 ? "sl" : $supply}]]
        set gates {}
        for {set j 0} {$j < 2 * $nf} {incr j} {
            lappend items [list g $L] [list r [expr {$j == 2 * $nf - 1 ? $CEND : $CREG}]]
            lappend gates [expr {$j < $nf ? "sl_b" : "slb_b"}]
            set k [expr {$j + 1}]
            lappend nets [expr {($nf - $k) % 2 == 0 ? $supply : ($k < $nf ? "sl" : "slb")}]
        }
        return [list $items $nets $gates]
    }

    # The x plan of a driver centred between x1 and x2, as {islands nets gates}.
    proc driver_plan {name nf L supply x1 x2} {
        lassign [driver $nf $L $supply] items nets gates
        set len 0
        foreach item $items { incr len [lindex $item 1] }
        if {$len > $x2 - $x1} {
            error "sl_driver layout: $name needs [expr {$len / 1000.0}] um, more than the\
                [expr {($x2 - $x1) / 1000.0}] um that the pitch leaves"
        }
        return [list [plan [expr {$x1 + ($x2 - $x1 - $len) / 2 / 5 * 5}] $items] $nets $gates]
    }

    # An m1 bar at yc joining the contact stacks at XS, each over [ya, yb], to the m2 track centred
    # on xc, through a via1. Returns the bar's x span. The mcons keep a pitch of 380 nm, wider than
    # the contacts' 340, for their own spacing.
    proc output {xs ya yb yc xc} {
        variable CW
        set x1 [expr {$xc - 130}]
        set x2 [expr {$xc + 130}]
        foreach x $xs {
            for {set y $ya} {$y + $CW <= $yb} {incr y 380} {
                r mcon $x $y [expr {$x + $CW}] [expr {$y + $CW}]
            }
            r m1 [expr {$x - 30}] [expr {$ya - 60}] [expr {$x + $CW + 30}] [expr {$yb + 60}]
            set x1 [expr {min($x1, $x - 30)}]
            set x2 [expr {max($x2, $x + $CW + 30)}]
        }
        r m1 $x1 [expr {$yc - 165}] $x2 [expr {$yc + 165}]
        r via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
        return [list $x1 $x2]
    }

    # Fails unless every li stripe {x1 x2} of STRIPES keeps LIS from the stripe LANE.
    proc clear_of {what lane stripes} {
        variable LIS
        lassign $lane a b
        foreach stripe $stripes {
            lassign $stripe x1 x2
            if {$x1 < $b + $LIS && $x2 > $a - $LIS} {
                error "sl_driver layout: the $what line at x $a nm comes within the li spacing of\
                    a contact at x $x1 nm"
            }
        }
    }

    proc build {} {
        variable CW; variable CEND; variable CREG; variable DGAP; variable NMARG; variable PMARG
        variable PCD; variable PCP; variable PCS; variable VTS; variable LIS; variable LIX
        variable PSP; variable M1S; variable M2S; variable RAIL; variable STRAP; variable M2W

        # --- sizes --------------------------------------------------------------------------------
        foreach d {inv_n nand_n} { set $d [device $d n] }
        foreach d {inv_p nand_p} { set $d [device $d p] }
        set drive_n [device drive_n n 1]
        set drive_p [device drive_p p 1]
        foreach {a b} {inv_n nand_n inv_p nand_p} {
            foreach {k what} {w widths layer flavours} {
                if {[dict get [set $a] $k] ne [dict get [set $b] $k]} {
                    error "sl_driver layout: $a and $b must have equal $what (they share a diffusion)"
                }
            }
        }
        set wB [dict get $nand_n w]
        set wC [dict get $nand_p w]
        set wA [dict get $drive_n w]
        set wD [dict get $drive_p w]

        # --- the pitch ----------------------------------------------------------------------------
        lassign [bitcell [file join [pwd] bcam_cell.mag]] W tracks
        set half [expr {$M2W / 2}]
        lassign $STRAP v1 v2
        set m2 [list vdd $v1 $v2 vss [expr {$W - $v2}] [expr {$W - $v1}]]
        foreach net {bl sl vgnd slb blb} {
            set x [dict get $tracks $net]
            lappend m2 $net [expr {$x - $half}] [expr {$x + $half}]
        }
        set last {}
        foreach {net x1 x2} [lsort -integer -stride 3 -index 1 $m2] {
            if {$last ne "" && $x1 < [lindex $last 1] + $M2S} {
                error "sl_driver layout: m2 $net at x $x1 nm is within $M2S nm of\
                    [lindex $last 0] in the [expr {$W / 1000.0}] um pitch"
            }
            set last [list $net $x2]
        }
        set slx  [dict get $tracks sl]
        set slbx [dict get $tracks slb]
        set sx   [dict get $tracks vgnd]    ;# s leaves on the vgnd track, which ends below the cell

        # --- x plan of the nand gates and the inverter --------------------------------------------
        # One gate slot serves the nfet and the pfet of a column, so it is as long as the longer.
        set Lnand [expr {max([dict get $nand_n l], [dict get $nand_p l])}]
        set Linv  [expr {max([dict get $inv_n l], [dict get $inv_p l])}]
        set items [list [list r $CEND] [list g $Lnand] [list r $CREG] [list g $Lnand] \
            [list r $CREG] [list g $Linv] [list r $CEND] [list gap $DGAP] [list r $CEND] \
            [list g $Lnand] [list r $CREG] [list g $Lnand] [list r $CEND]]
        set len 0
        foreach item $items { incr len [lindex $item 1] }
        if {$len > $W - 2 * $PMARG} {
            error "sl_driver layout: the nand gates and the inverter need [expr {$len / 1000.0}] um,\
                more than the [expr {($W - 2 * $PMARG) / 1000.0}] um that the pitch leaves"
        }
        set nand [plan [expr {$PMARG + ($W - 2 * $PMARG - $len) / 2 / 5 * 5}] $items]
        set ncx [contact_xs $nand]
        set ngx [gate_xs $nand]
        lassign $ncx cx0 cx1 cx2 cx3 cx4 cx5 cx6
        lassign $ngx g_se1 g_s g_inv g_sb g_se2
        set nmos [list $nand_n $nand_n $inv_n $nand_n $nand_n]
        set pmos [list $nand_p $nand_p $inv_p $nand_p $nand_p]
        set slots [list $Lnand $Lnand $Linv $Lnand $Lnand]

        # --- y plan -------------------------------------------------------------------------------
        # A contact's li pad (330 nm tall) keeps the li spacing from the strips' contact stacks.
        set pad  [expr {165 + $LIS + $LIX}]
        set yB0  [expr {$RAIL + $DGAP}]             ;# nand nfets
        set yB1  [expr {$yB0 + $wB}]
        set yJ   [expr {$yB1 + $pad}]               ;# gate track: s, s_b and the output joins
        set ySE  [expr {$yJ + 420}]                 ;# se line, 140 nm over the s pad (m1)
        set yC0  [expr {$ySE + max($pad, 85 + $PCP)}]   ;# nand pfets
        set yC1  [expr {$yC0 + $wC}]
        set yV0  [expr {$yC1 + $DGAP}]              ;# middle vdd rail
        set yS0  [expr {$yV0 + $RAIL + 180 + 130}]  ;# middle vss rail: n-well enclosure, p tap space
        set yA0  [expr {$yS0 + $RAIL + $DGAP}]      ;# drive nfets
        set yA1  [expr {$yA0 + $wA}]
        set yG   [expr {$yA1 + $PCD + 85}]          ;# gate bars
        set yD0  [expr {$yG + max($pad, 85 + $PCP)}]    ;# drive pfets
        if {[dict get $drive_n layer] eq "nfetlvt" && [dict get $drive_p layer] eq "pfethvt"} {
            set yD0 [expr {max($yD0, $yA1 + $VTS)}]
        }
        set yD1  [expr {$yD0 + $wD}]
        set yT0  [expr {$yD1 + $DGAP}]              ;# ntap and vdd rail
        set H    [expr {$yT0 + $RAIL}]

        # --- x plan of the drivers ----------------------------------------------------------------
        lassign [driver_plan drive_p [dict get $drive_p nf] [dict get $drive_p l] vdd \
            $PMARG [expr {$W - $PMARG}]] dp dp_nets dp_gates
        lassign [driver_plan drive_n [dict get $drive_n nf] [dict get $drive_n l] vss \
            $NMARG [expr {$W - $NMARG}]] dn dn_nets dn_gates
        set dpcx [contact_xs $dp]
        set dncx [contact_xs $dn]
        # sl_b and slb_b climb from the nand pfets' output contacts past the drive nfets.
        set lanes [dict create sl_b [list $cx1 [expr {$cx1 + $CW}]] \
                               slb_b [list $cx5 [expr {$cx5 + $CW}]]]
        set dn_stripes [lmap x $dncx { list $x [expr {$x + $CW}] }]
        dict for {net lane} $lanes { clear_of $net $lane $dn_stripes }

        # --- substrate tap and vss rail -----------------------------------------------------------
        r psd 0 0 $W $RAIL
        for {set tx 200} {$tx + $CW <= $W - 200} {incr tx 500} {
            r psc $tx 95 [expr {$tx + $CW}] 265
            r mcon $tx 95 [expr {$tx + $CW}] 265
        }
        r li 0 0 $W 265
        r m1 0 0 $W $RAIL

        # --- nand and inverter strips -------------------------------------------------------------
        diffusion ndiff $nand $yB0 $wB
        diffusion pdiff $nand $yC0 $wC
        r nwell 0 [expr {$yC0 - 180}] $W [expr {$yV0 + $RAIL + 180}]
        # Each column runs the whole slot between the strips, so that no pad of the gate track
        # leaves a notch beside the shorter gate.
        foreach g $ngx n $nmos p $pmos slot $slots {
            set Ln [dict get $n l]
            set Lp [dict get $p l]
            r poly $g [expr {$yB0 - 130}] [expr {$g + $Ln}] [expr {$yB1 + 130}]
            r poly $g [expr {$yB1 + 130}] [expr {$g + $slot}] [expr {$yC0 - 130}]
            r poly $g [expr {$yC0 - 130}] [expr {$g + $Lp}] [expr {$yC1 + 130}]
            r [dict get $n layer] $g $yB0 [expr {$g + $Ln}] $yB1
            r [dict get $p layer] $g $yC0 [expr {$g + $Lp}] $yC1
        }
        # diffusion contacts, none on the stack nodes
        set nstack {}
        foreach x [list $cx0 $cx2 $cx3 $cx4 $cx6] {
            lappend nstack $x [contacts ndc $x $yB0 $wB]
        }
        set pstack {}
        foreach x $ncx {
            lappend pstack $x [contacts pdc $x $yC0 $wC]
        }

        # --- gate track: s, s_b and the output joins ----------------------------------------------
        # s: a poly bar over the vss / vdd region joins the nand's s gate and the inverter's, and
        # its contact takes s down from the m2 track through m1.
        set slot2 [lindex $slots 2]
        set sbx [expr {max($g_inv + $slot2 + $PSP + 50, $cx3, $cx2 + $CW + $PCS)}]
        if {$sbx + $CW + 50 > $g_sb + [lindex $slots 3]} {
            error "sl_driver layout: no room for the s_b contact between the inverter and its nand"
        }
        if {$cx2 - $cx1 - $CW < $LIS || $cx3 - $cx2 - $CW < $LIS || $cx5 - $sbx - $CW < $LIS} {
            error "sl_driver layout: the s and s_b contacts leave no li spacing in the gate track"
        }
        r poly $g_s [expr {$yJ - 165}] [expr {$g_inv + $slot2}] [expr {$yJ + 165}]
        polycontact $cx2 $yJ
        r mcon $cx2 [expr {$yJ - 85}] [expr {$cx2 + $CW}] [expr {$yJ + 85}]
        r m1 [expr {min($cx2 - 30, $sx - 130)}] [expr {$yJ - 165}] \
            [expr {max($cx2 + $CW + 30, $sx + 130)}] [expr {$yJ + 165}]
        r via1 [expr {$sx - 130}] [expr {$yJ - 130}] [expr {$sx + 130}] [expr {$yJ + 130}]
        r m2 [expr {$sx - 130}] [expr {$yJ - 165}] [expr {$sx + 130}] $H
        # s_b: the inverter's drains on one li stripe, over to a poly pad of the s_b gate; the pad
        # keeps the poly spacing from the inverter's gate, its contact the npc spacing from s's.
        r li $cx3 [expr {[lindex [dict get $nstack $cx3] 0] - 80}] [expr {$cx3 + $CW}] \
            [expr {[lindex [dict get $pstack $cx3] 1] + 80}]
        r poly [expr {$sbx - 50}] [expr {$yJ - 165}] [expr {$g_sb + [lindex $slots 3]}] \
            [expr {$yJ + 165}]
        polycontact $sbx $yJ
        r li $cx3 [expr {$yJ - 165}] [expr {$sbx + $CW}] [expr {$yJ + 165}]
        # sl_b and slb_b: nfet output up to the gate track, across to the pfet output's stripe
        foreach {nx px} [list $cx0 $cx1 $cx6 $cx5] {
            r li $nx [expr {[lindex [dict get $nstack $nx] 0] - 80}] [expr {$nx + $CW}] \
                [expr {$yJ + 85}]
            r li [expr {min($nx, $px)}] [expr {$yJ - 85}] [expr {max($nx, $px) + $CW}] \
                [expr {$yJ + 85}]
        }

        # --- se line ------------------------------------------------------------------------------
        # Each se contact sits outside the pfet output stripe that passes it, at the li spacing.
        set se1 [expr {$cx1 - $LIS - $CW}]
        set se2 [expr {$cx5 + $CW + $LIS}]
        if {$se1 - 50 < $PSP / 2 || $se2 + $CW + 50 > $W - $PSP / 2} {
            error "sl_driver layout: no room for the se contacts beside the nand gates"
        }
        r poly [expr {$se1 - 50}] [expr {$ySE - 165}] [expr {$g_se1 + [lindex $slots 0]}] \
            [expr {$ySE + 165}]
        r poly $g_se2 [expr {$ySE - 165}] [expr {$se2 + $CW + 50}] [expr {$ySE + 165}]
        foreach x [list $se1 $se2] {
            polycontact $x $ySE
            r mcon $x [expr {$ySE - 85}] [expr {$x + $CW}] [expr {$ySE + 85}]
        }
        r m1 0 [expr {$ySE - 115}] $W [expr {$ySE + 115}]

        # --- supplies of the nand strips and the middle rails -------------------------------------
        foreach x [list $cx2 $cx4] {
            r li $x 0 [expr {$x + $CW}] [expr {[lindex [dict get $nstack $x] 1] + 80}]
        }
        # The n tap keeps 180 nm from the cell's sides for the n-well's enclosure at the array's
        # ends, so its contacts sit only where it encloses them by 120 nm in x.
        r nsd 180 $yV0 [expr {$W - 180}] [expr {$yV0 + $RAIL}]
        r m1 0 $yV0 $W [expr {$yV0 + $RAIL}]
        foreach x [list $cx0 $cx2 $cx4 $cx6] {
            set yt [expr {$yV0 + ($RAIL - $CW) / 2}]
            if {$x >= 180 + 120 && $x + $CW <= $W - 180 - 120} {
                r nsc $x $yt [expr {$x + $CW}] [expr {$yt + $CW}]
            }
            r mcon $x $yt [expr {$x + $CW}] [expr {$yt + $CW}]
            r li $x [expr {[lindex [dict get $pstack $x] 0] - 80}] [expr {$x + $CW}] \
                [expr {$yt + $CW + 80}]
        }
        r psd 0 $yS0 $W [expr {$yS0 + $RAIL}]
        r m1 0 $yS0 $W [expr {$yS0 + $RAIL}]

        # --- drive nfets --------------------------------------------------------------------------
        diffusion ndiff $dn $yA0 $wA
        set Ln [dict get $drive_n l]
        foreach g [gate_xs $dn] {
            r poly $g [expr {$yA0 - 130}] [expr {$g + $Ln}] $yG
            r [dict get $drive_n layer] $g $yA0 [expr {$g + $Ln}] $yA1
        }
        set outs [dict create sl {} slb {}]
        foreach x $dncx net $dn_nets {
            lassign [contacts ndc $x $yA0 $wA] lo hi
            if {$net eq "vss"} {
                tap psc $x $yS0
                r li $x [expr {$yS0 + ($RAIL - $CW) / 2 - 80}] [expr {$x + $CW}] [expr {$hi + 80}]
            } else {
                r li $x [expr {$lo - 80}] [expr {$x + $CW}] [expr {$hi + 80}]
                dict lappend outs $net $x
            }
        }
        set yc [expr {$yA0 + $wA / 2 / 5 * 5}]
        lassign [output [dict get $outs sl] $lo $hi $yc $slx] - a
        lassign [output [dict get $outs slb] $lo $hi $yc $slbx] b -
        if {$b - $a < $M1S} { error "sl_driver layout: the drive nfets' sl and slb bars meet" }

        # --- drive pfets --------------------------------------------------------------------------
        diffusion pdiff $dp $yD0 $wD
        r nwell 0 [expr {$yD0 - 180}] $W [expr {$H + 180}]
        set Lp [dict get $drive_p l]
        foreach g [gate_xs $dp] {
            r poly $g $yG [expr {$g + $Lp}] [expr {$yD1 + 130}]
            r [dict get $drive_p layer] $g $yD0 [expr {$g + $Lp}] $yD1
        }
        set outs [dict create sl {} slb {}]
        foreach x $dpcx net $dp_nets {
            lassign [contacts pdc $x $yD0 $wD] lo hi
            if {$net eq "vdd"} {
                r li $x [expr {$lo - 80}] [expr {$x + $CW}] [expr {$H - 265}]
            } else {
                r li $x [expr {$lo - 80}] [expr {$x + $CW}] [expr {$hi + 80}]
                dict lappend outs $net $x
            }
        }
        set yc [expr {$yD0 + $wD / 2 / 5 * 5}]
        lassign [output [dict get $outs sl] $lo $hi $yc $slx] - a
        lassign [output [dict get $outs slb] $lo $hi $yc $slbx] b -
        if {$b - $a < $M1S} { error "sl_driver layout: the drive pfets' sl and slb bars meet" }
        foreach x [list $slx $slbx] {
            r m2 [expr {$x - 130}] 0 [expr {$x + 130}] [expr {$yc + 165}]
        }

        # --- gate bars ----------------------------------------------------------------------------
        # Each bar spans its half's gates of both drivers and the contact of its line from below.
        set bars {}
        foreach net {sl_b slb_b} {
            lassign [dict get $lanes $net] lx -
            set x1 [expr {$lx - 50}]
            set x2 [expr {$lx + $CW + 50}]
            foreach g [gate_xs $dp] gnet $dp_gates {
                if {$gnet eq $net} {
                    set x1 [expr {min($x1, $g)}]
                    set x2 [expr {max($x2, $g + $Lp)}]
                }
            }
            foreach g [gate_xs $dn] gnet $dn_gates {
                if {$gnet eq $net} {
                    set x1 [expr {min($x1, $g)}]
                    set x2 [expr {max($x2, $g + $Ln)}]
                }
            }
            lappend bars $x1 $x2
            r poly $x1 [expr {$yG - 165}] $x2 [expr {$yG + 165}]
            polycontact $lx $yG
            r li $lx [expr {$yJ - 85}] [expr {$lx + $CW}] $yG
        }
        if {[lindex $bars 2] - [lindex $bars 1] < $PSP} {
            error "sl_driver layout: the sl_b and slb_b gate bars meet"
        }

        # --- n-well tap and vdd rail --------------------------------------------------------------
        r nsd 180 $yT0 [expr {$W - 180}] $H
        for {set tx 200} {$tx + $CW <= $W - 200} {incr tx 500} {
            if {$tx < 400 || $tx + $CW > $W - 400} { continue }
            r nsc $tx [expr {$H - 265}] [expr {$tx + $CW}] [expr {$H - 95}]
            r mcon $tx [expr {$H - 265}] [expr {$tx + $CW}] [expr {$H - 95}]
        }
        r li 180 [expr {$H - 265}] [expr {$W - 180}] $H
        r m1 0 $yT0 $W $H

        # --- m2 tracks and straps -----------------------------------------------------------------
        foreach net {bl blb} {
            set x [dict get $tracks $net]
            r m2 [expr {$x - 130}] 0 [expr {$x + 130}] $H
        }
        # vdd: from the column's strap to the top rail, via1 on the middle vdd rail and the top rail
        set vx [expr {($v1 + $v2) / 2}]
        r m2 $v1 0 $v2 $H
        via $vx [expr {$yV0 + $RAIL / 2}]
        via $vx [expr {$H - 165}]
        # vss: from the column's strap up to the middle vss rail, via1 on it and the bottom rail
        set wx [expr {$W - $vx}]
        r m2 [expr {$W - $v2}] 0 [expr {$W - $v1}] [expr {$yS0 + $RAIL / 2 + 165}]
        via $wx 165
        via $wx [expr {$yS0 + $RAIL / 2}]

        # --- labels -------------------------------------------------------------------------------
        set i 0
        foreach {name layer x y use} [list \
            sl  m2 $slx 155 signal \
            slb m2 $slbx 155 signal \
            s   m2 $sx [expr {$H - 200}] signal \
            se  m1 [expr {$W / 2}] $ySE signal \
            vdd m1 100 [expr {$yT0 + 155}] power \
            vss m1 100 155 ground] {
            incr i
            box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
            label $name c $layer
            port make $i
            port use $use
            port class inout
        }
        # bl and blb pass through; the array's pins go on these labels.
        foreach net {bl blb} {
            set x [dict get $tracks $net]
            box values [expr {$x / 5}] [expr {($H - 200) / 5}] [expr {$x / 5}] [expr {($H - 200) / 5}]
            label $net c m2
        }
        property FIXED_BBOX [list 0 0 [expr {$W / 5}] [expr {$H / 5}]]
        return [list $W $H]
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) sl_driver
lassign [sl_layout::build] W H
puts "sl_driver: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um"
drc on
# save writes sl_driver.mag to the working folder, which the Makefile sets to build/mag.
save sl_driver
file mkdir [file join $::sl_layout::here .. build gds]
gds write [file join $::sl_layout::here .. build gds sl_driver.gds]
quit -noprompt
