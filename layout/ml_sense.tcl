# ==================================================================================================
# ml_sense.tcl -- Magic generator of one row's match-line sense
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up, integer nm on the 5 nm grid. The cell sits at the right end of a row of bcam_cell,
# mirrored in y as the row is, so its height, rails, n-well and ml line are those of the bitcell,
# read from bcam_cell.mag in the working folder.
#   top edge     ntap + vdd rail (m1), shared with the cell mirrored above
#   pfet strip   tops aligned, inside the row's n-well band
#   channel      poly contacts and li hook-ups; ml (m1) from the left edge to the ml drains
#   nfet strip   bottoms aligned
#   bottom edge  ptap + vss rail (m1), shared with the cell mirrored below
# Four columns, each [source] gate [drain] in both strips, left to right:
#   wake    wake_p, wake_n    gate wake (m2 line)                  drain wake_b
#   pre     pre, clamp        gates mlpre_b (m2 line) and wake_b   drain ml
#   sense   sense_p, sense_n  gate ml                              drain ml_b
#   match   match_p, match_n  gate ml_b                            drain match (m1)
# A column's drain stripe (li) runs from its nfet to its pfet. Each gate's poly contact sits over
# its own column's source region, whose li goes only to the rail, and li joins it to the drain
# stripe of the column on its left. mlpre_b and wake are m2 lines over the whole height, so the
# cells of a column of rows join them by abutment.

namespace eval sense_layout {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::sense_layout::here .. design sizing.tcl]

# --- rules and drawing procs ----------------------------------------------------------------------
namespace eval sense_layout {
    # sky130 rules used, nm
    variable CW    170   ;# licon / mcon size
    variable CG     55   ;# diffusion contact to gate
    variable CEND  285   ;# diffusion end with a contact: 60 + 170 + 55
    variable DSP   270   ;# diffusion and tap spacing
    variable MARG  180   ;# n-well enclosure of pdiff, at the cell's left and right edges
    variable NWN   340   ;# n-well to ndiff
    variable PCD   270   ;# poly contact to diffusion: 190, and the 80 nm li pad beyond it
    variable PSP   210   ;# poly spacing
    variable MSP   140   ;# m1 spacing
    variable ENDC  130   ;# poly end cap beyond diffusion
    variable WMIN  420   ;# least finger width
    variable LMIN  150   ;# least gate length

    variable columns {
        wake   wake_p   wake_n
        pre    pre      clamp
        sense  sense_p  sense_n
        match  match_p  match_n
    }

    # um to nm, refusing values off the 5 nm grid
    proc nm {name um} {
        if {![string is double -strict $um]} { error "ml_sense layout: $name $um is not a number" }
        set v [expr {round($um * 1000.0)}]
        if {abs($v - $um * 1000.0) > 1e-6 || $v % 5 != 0} {
            error "ml_sense layout: $name $um um is not on the 5 nm grid"
        }
        return $v
    }

    # a sizing variable, refusing one that is missing
    proc size {name} {
        if {![info exists ::sizing::$name]} { error "ml_sense layout: design/sizing.tcl has no $name" }
        return [set ::sizing::$name]
    }

    # rectangle, corners in nm
    proc r {layer x1 y1 x2 y2} {
        foreach v [list $x1 $y1 $x2 $y2] {
            if {$v % 5 != 0} { error "ml_sense layout: $layer edge $v nm off the 5 nm grid" }
        }
        if {$x2 <= $x1 || $y2 <= $y1} { error "ml_sense layout: empty $layer box $x1 $y1 $x2 $y2" }
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        paint $layer
    }

    # y of contacts of size CW at PITCH, centred in [y1, y2] and at least 60 nm from its ends
    proc stack {y1 y2 pitch} {
        variable CW
        set n [expr {max(1, ($y2 - $y1 - 2 * 60 - $CW) / $pitch + 1)}]
        set span [expr {($n - 1) * $pitch + $CW}]
        set y [expr {$y1 + (($y2 - $y1 - $span) / 2) / 5 * 5}]
        set ys {}
        for {set i 0} {$i < $n} {incr i} { lappend ys $y; incr y $pitch }
        return $ys
    }

    # A poly contact centred at yc, left edge x1, with its poly pad (50 nm around, 80 nm more in
    # y) drawn on to the gate line at GATE_X, and its li pad (80 nm in y).
    proc polycontact {x1 yc gate_x} {
        variable CW
        r poly [expr {$x1 - 50}] [expr {$yc - 165}] $gate_x [expr {$yc + 165}]
        r pc $x1 [expr {$yc - 85}] [expr {$x1 + $CW}] [expr {$yc + 85}]
        r li $x1 [expr {$yc - 165}] [expr {$x1 + $CW}] [expr {$yc + 165}]
    }

    # mcon, m1 pad and via1 at the centre xc, yc
    proc via_up {xc yc} {
        r mcon [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]
        r m1 [expr {$xc - 130}] [expr {$yc - 165}] [expr {$xc + 130}] [expr {$yc + 165}]
        r via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    }

    # Merged y intervals {y1 y2 ...} in nm of the rects of LAYER that cross the vertical line at x
    # = X - 1 unit, from the text of a .mag file.
    proc edge_profile {text layer x} {
        set u [expr {$x / 5}]
        set spans {}
        set on 0
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> name]} { set on [expr {$name eq $layer}]; continue }
            if {$on && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> \
                    x1 y1 x2 y2] && $x1 < $u && $x2 >= $u} {
                lappend spans [list [expr {$y1 * 5}] [expr {$y2 * 5}]]
            }
        }
        set merged {}
        foreach s [lsort -integer -index 0 $spans] {
            lassign $s a b
            if {[llength $merged] && $a <= [lindex $merged end]} {
                lset merged end [expr {max([lindex $merged end], $b)}]
            } else {
                lappend merged $a $b
            }
        }
        return $merged
    }

    # the interval {y1 y2} of PROFILE that holds Y, or an error naming WHAT
    proc span_at {profile y what path} {
        foreach {a b} $profile {
            if {$a <= $y && $y <= $b} { return [list $a $b] }
        }
        error "ml_sense layout: $path has no $what at its right edge"
    }

    # height, rails, ml line and n-well of the bitcell's right edge, in nm, from its .mag file
    proc bitcell {path} {
        if {![file exists $path]} { error "ml_sense layout: no $path (draw bcam_cell first)" }
        set f [open $path]
        set text [read $f]
        close $f
        if {![regexp -line {^magscale 1 2$} $text]} { error "ml_sense layout: $path: no magscale 1 2" }
        if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> w h]} {
            error "ml_sense layout: $path has no FIXED_BBOX at the origin"
        }
        if {![regexp -line {^rlabel metal1 -?[0-9]+ ([0-9]+) -?[0-9]+ [0-9]+ [0-9]+ ml$} $text -> mly]} {
            error "ml_sense layout: $path has no ml label on metal1"
        }
        set W [expr {$w * 5}]
        set H [expr {$h * 5}]
        set metal [edge_profile $text metal1 $W]
        lassign [span_at $metal 0 "vss rail" $path] - yr1
        lassign [span_at $metal $H "vdd rail" $path] yt0 -
        lassign [span_at $metal [expr {$mly * 5}] "ml line" $path] yml1 yml2
        lassign [span_at [edge_profile $text nwell $W] [expr {$H - 1}] "n-well" $path] nw1 nw2
        if {!($yr1 < $yml1 && $yml2 < $nw1 && $nw1 < $yt0 && $yt0 < $H && $nw2 >= $H)} {
            error "ml_sense layout: $path: rails $yr1 and $yt0, ml $yml1 to $yml2 and n-well\
                $nw1 to $nw2 nm are out of order"
        }
        return [list $H $yr1 $yt0 $yml1 $yml2 $nw1 $nw2]
    }

    proc build {} {
        variable CW; variable CG; variable CEND; variable DSP; variable MARG; variable NWN
        variable PCD; variable PSP; variable MSP; variable ENDC; variable WMIN; variable LMIN
        variable columns

        # --- sizes --------------------------------------------------------------------------------
        foreach {col p n} $columns {
            foreach d [list $p $n] kind {p n} {
                set flavour [size ${d}_flavour]
                switch -- "$kind $flavour" {
                    "n nfet_01v8"     { dict set gate $d nfet }
                    "n nfet_01v8_lvt" { dict set gate $d nfetlvt }
                    "p pfet_01v8"     { dict set gate $d pfet }
                    "p pfet_01v8_hvt" { dict set gate $d pfethvt }
                    default           { error "ml_sense layout: flavour $flavour of $d is not drawn" }
                }
                set nf [size ${d}_nf]
                if {![string is integer -strict $nf] || $nf != 1} {
                    error "ml_sense layout: ${d}_nf is $nf; every device is drawn as one finger"
                }
                dict set w $d [nm ${d}_w [size ${d}_w]]
                dict set l $d [nm ${d}_l [size ${d}_l]]
                if {[dict get $w $d] < $WMIN} {
                    error "ml_sense layout: ${d}_w [size ${d}_w] um is below the\
                        [expr {$WMIN / 1000.0}] um of $flavour"
                }
                if {[dict get $l $d] < $LMIN} {
                    error "ml_sense layout: ${d}_l [size ${d}_l] um is below\
                        [expr {$LMIN / 1000.0}] um"
                }
            }
        }
        lassign [bitcell [file join [pwd] bcam_cell.mag]] H yr1 yt0 yml1 yml2 nw1 nw2

        # --- y plan -------------------------------------------------------------------------------
        # Every pfet stands in the row's n-well band and every nfet below it, with the column's
        # gate contacts between them, so a finger too wide for that room does not fit the row
        # height and is refused here, by the device's name.
        set yn0 [expr {$yr1 + $DSP}]           ;# nfet strip bottom
        set yp1 [expr {$yt0 - $DSP}]           ;# pfet strip top
        set ypmin [expr {$nw1 + $MARG}]        ;# lowest pdiff in the band
        foreach {col p n} $columns {
            set yp0_col [expr {$yp1 - [dict get $w $p]}]
            if {$yp0_col < $ypmin} {
                error "ml_sense layout: $p does not fit the row height: ${p}_w [size ${p}_w] um,\
                    and the n-well band holds pfets of at most [expr {($yp1 - $ypmin) / 1000.0}] um"
            }
            # two contacts' poly pads and the poly spacing between the strips
            set room [expr {min($nw1 - $NWN, $yp0_col - 2 * ($PCD + 85) - 330 - $PSP) - $yn0}]
            if {[dict get $w $n] > $room} {
                error "ml_sense layout: $n does not fit the row height: ${n}_w [size ${n}_w] um,\
                    and beside ${p}_w [size ${p}_w] um it can be at most [expr {$room / 1000.0}] um"
            }
            dict set yn1 $col [expr {$yn0 + [dict get $w $n]}]
            dict set yp0 $col $yp0_col
            dict set pc_n $col [expr {[dict get $yn1 $col] + $PCD + 85}]   ;# gate contact over the nfet
            dict set pc_p $col [expr {$yp0_col - $PCD - 85}]               ;# gate contact under the pfet
        }
        # The m1 pads of the wake and mlpre_b contacts keep clear of the ml line.
        foreach {col d} {wake wake_p pre pre} {
            if {[dict get $pc_p $col] - 165 < $yml2 + $MSP} {
                error "ml_sense layout: the gate contact of $d comes within\
                    [expr {$MSP / 1000.0}] um of the ml line of bcam_cell (y $yml1 to $yml2 nm)"
            }
        }
        set ymlc [expr {($yml1 + $yml2) / 2 / 5 * 5}]

        # --- x plan -------------------------------------------------------------------------------
        set x $MARG
        foreach {col p n} $columns {
            set L [expr {max([dict get $l $p], [dict get $l $n])}]
            dict set left   $col $x                                 ;# strip left end
            dict set src    $col [expr {$x + 60}]                   ;# source and gate contacts
            dict set gate_x $col [expr {$x + $CEND}]                ;# gate left edge
            dict set drain  $col [expr {$x + $CEND + $L + $CG}]     ;# drain contacts
            dict set right  $col [expr {$x + $CEND + $L + $CEND}]   ;# strip right end
            set x [expr {[dict get $right $col] + $DSP}]
        }
        set W [expr {[dict get $right match] + $MARG}]

        # --- substrate tap and vss rail -----------------------------------------------------------
        r psd 0 0 $W $yr1
        set tapx {}
        for {set tx 200} {$tx + 170 <= $W - 200} {incr tx 500} { lappend tapx $tx }
        foreach tx $tapx {
            r psc $tx 95 [expr {$tx + 170}] [expr {$yr1 - 45}]
            r mcon $tx 95 [expr {$tx + 170}] [expr {$yr1 - 45}]
        }
        r li 0 0 $W [expr {$yr1 - 45}]
        r m1 0 0 $W $yr1

        # --- n-well, n tap and vdd rail -----------------------------------------------------------
        r nwell 0 $nw1 $W $nw2
        r nsd 180 $yt0 [expr {$W - 180}] $H
        foreach tx $tapx {
            if {$tx < 400 || $tx + 170 > $W - 400} { continue }
            r nsc $tx [expr {$H - 265}] [expr {$tx + 170}] [expr {$H - 95}]
            r mcon $tx [expr {$H - 265}] [expr {$tx + 170}] [expr {$H - 95}]
        }
        r li 180 [expr {$H - 265}] [expr {$W - 180}] $H
        r m1 0 $yt0 $W $H

        # --- devices ------------------------------------------------------------------------------
        set contacts [dict create]
        foreach {col p n} $columns {
            set x0 [dict get $left $col]
            set x1 [dict get $right $col]
            set g [dict get $gate_x $col]
            foreach d [list $n $p] kind {n p} {
                if {$kind eq "n"} {
                    set y0 $yn0
                    set y1 [dict get $yn1 $col]
                } else {
                    set y0 [dict get $yp0 $col]
                    set y1 $yp1
                }
                r ${kind}diff $x0 $y0 $x1 $y1
                r [dict get $gate $d] $g $y0 [expr {$g + [dict get $l $d]}] $y1
                set ys [stack $y0 $y1 340]
                foreach cx [list [dict get $src $col] [dict get $drain $col]] {
                    foreach y $ys { r ${kind}dc $cx $y [expr {$cx + $CW}] [expr {$y + $CW}] }
                }
                dict set contacts $col $kind $ys
            }
        }

        # --- sources to the rails -----------------------------------------------------------------
        foreach {col p n} $columns {
            set cx [dict get $src $col]
            r li $cx 0 [expr {$cx + $CW}] [expr {[lindex [dict get $contacts $col n] end] + $CW + 80}]
            r li $cx [expr {[lindex [dict get $contacts $col p] 0] - 80}] [expr {$cx + $CW}] $H
        }

        # --- drain stripes ------------------------------------------------------------------------
        foreach {col p n} $columns {
            set cx [dict get $drain $col]
            set ybot [expr {[lindex [dict get $contacts $col n] 0] - 80}]
            set ytop [expr {[lindex [dict get $contacts $col p] end] + $CW + 80}]
            r li $cx $ybot [expr {$cx + $CW}] $ytop
            dict set stripe $col [list $ybot $ytop]
        }

        # --- gates --------------------------------------------------------------------------------
        # Each inverter's gate is one line from the nfet to the pfet, each device's part as long as
        # its own gate. The pre and clamp gates are two lines, each up or down to its contact.
        foreach {col p n} $columns {
            set g [dict get $gate_x $col]
            set ln [dict get $l $n]
            set lp [dict get $l $p]
            set y1n [dict get $yn1 $col]
            set y0p [dict get $yp0 $col]
            if {$col eq "pre"} {
                r poly $g [expr {$yn0 - $ENDC}] [expr {$g + $ln}] [dict get $pc_n $col]
                r poly $g [dict get $pc_p $col] [expr {$g + $lp}] [expr {$yp1 + $ENDC}]
            } else {
                r poly $g [expr {$yn0 - $ENDC}] [expr {$g + $ln}] [expr {$y1n + $ENDC}]
                r poly $g [expr {$y0p - $ENDC}] [expr {$g + $lp}] [expr {$yp1 + $ENDC}]
                r poly $g $y1n [expr {$g + min($ln, $lp)}] $y0p
            }
        }

        # --- gate contacts ------------------------------------------------------------------------
        # wake and mlpre_b contacts under the pfets, up to their m2 lines; the others over the
        # nfets, on li to the drain stripe of the column on their left.
        set m2x [dict create]
        foreach {col net side from} {
            wake   wake     p  -
            pre    mlpre_b  p  -
            pre    wake_b   n  wake
            sense  ml       n  pre
            match  ml_b     n  sense
        } {
            set cx [dict get $src $col]
            set yc [dict get [expr {$side eq "p" ? $pc_p : $pc_n}] $col]
            polycontact $cx $yc [expr {[dict get $gate_x $col] + 5}]
            if {$from eq "-"} {
                via_up [expr {$cx + 85}] $yc
                dict set m2x $net [expr {$cx + 85}]
            } else {
                r li [dict get $drain $from] [expr {$yc - 85}] [expr {$cx + $CW}] [expr {$yc + 85}]
            }
        }
        dict for {net xc} $m2x {
            r m2 [expr {$xc - 130}] 0 [expr {$xc + 130}] $H
        }

        # --- ml line ------------------------------------------------------------------------------
        set cx [dict get $drain pre]
        lassign [dict get $stripe pre] ybot ytop
        if {$ymlc - 85 < $ybot || $ymlc + 85 > $ytop} {
            error "ml_sense layout: the ml line at y $ymlc nm misses the drain stripe of pre"
        }
        r mcon $cx [expr {$ymlc - 85}] [expr {$cx + $CW}] [expr {$ymlc + 85}]
        r m1 0 $yml1 [expr {$cx + $CW + 60}] $yml2

        # --- match on m1 --------------------------------------------------------------------------
        set cx [dict get $drain match]
        set ys {}
        foreach kind {n p} {
            set cs [dict get $contacts match $kind]
            lappend ys {*}[stack [lindex $cs 0] [expr {[lindex $cs end] + $CW}] 380]
        }
        foreach y $ys { r mcon $cx $y [expr {$cx + $CW}] [expr {$y + $CW}] }
        set ybot [expr {[lindex $ys 0] - 60}]
        set ytop [expr {[lindex $ys end] + $CW + 60}]
        r m1 [expr {$cx - 30}] $ybot [expr {$cx + $CW + 30}] $ytop
        set match_x [expr {$cx + 85}]
        set match_y [expr {($ybot + $ytop) / 2 / 5 * 5}]

        # --- labels -------------------------------------------------------------------------------
        set ymid [expr {$H / 2 / 5 * 5}]
        set i 0
        foreach {name layer x y class use} [list \
            ml       m1  100                      $ymlc              inout   signal \
            mlpre_b  m2  [dict get $m2x mlpre_b]  $ymid              input   signal \
            wake     m2  [dict get $m2x wake]     $ymid              input   signal \
            match    m1  $match_x                 $match_y           output  signal \
            vdd      m1  100                      [expr {$H - 155}]  inout   power \
            vss      m1  100                      155                inout   ground] {
            incr i
            box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
            label $name c $layer
            port make $i
            port use $use
            port class $class
        }
        foreach {name col} {wake_b wake ml_b sense} {
            set x [expr {[dict get $drain $col] + 85}]
            box values [expr {$x / 5}] [expr {$ymid / 5}] [expr {$x / 5}] [expr {$ymid / 5}]
            label $name c li
        }
        property FIXED_BBOX [list 0 0 [expr {$W / 5}] [expr {$H / 5}]]
        return [list $W $H]
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) ml_sense
lassign [sense_layout::build] W H
puts "ml_sense: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um"
drc on
# save writes ml_sense.mag to the working folder, which the Makefile sets to build/mag.
save ml_sense
file mkdir [file join $::sense_layout::here .. build gds]
gds write [file join $::sense_layout::here .. build gds ml_sense.gds]
quit -noprompt
