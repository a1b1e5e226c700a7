# ==================================================================================================
# bcam_cell.tcl -- Magic generator of the 9T bitcell
# ==================================================================================================

# --- floor plan -----------------------------------------------------------------------------------
# x right, y up; every poly line is vertical and diffusion strips run in x. Coordinates are integer
# nm on the 5 nm grid.
#   top edge     ntap + vdd rail (m1), shared with the cell mirrored above
#   pfet strip   [q] pu1 [vdd] pu2 [qb]                          (in the n-well)
#   upper gap    cross-coupling on li: q -> P_q at y_a, qb -> P_qb at y_b; wl (m1) across
#   storage      [q'] ax1 [bl] ax1 [q] pd1 [vgnd] pd2 [qb] ax2 [blb] ax2 [qb']
#   lower gap    ml (m1) across
#   search       [sl] m1 [g] m2 [slb]    [ml] m3 [vss]
#   bottom edge  ptap + vss rail (m1), shared with the cell mirrored below
# P_qb (gate of pu1, pd1, m1) and P_q (gate of pu2, pd2, m2) are single vertical poly lines.
# bl, blb, sl, slb and vgnd run on m2 across the cell; wl, ml, vdd and vss on m1.
# The taps sit 95 nm inside the top and bottom edges, so mirrored neighbours tile clean.

# --- sizes ----------------------------------------------------------------------------------------
namespace eval bcam_layout {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::bcam_layout::here .. design sizing.tcl]

# --- rules and drawing procs ----------------------------------------------------------------------
namespace eval bcam_layout {
    # sky130 rules used, nm
    variable CW   170   ;# licon / mcon size
    variable CG    55   ;# diffusion contact to gate
    variable CEND 285   ;# diffusion end with a contact: 60 + 170 + 55
    variable CREG 280   ;# contact region between two gates: 55 + 170 + 55
    variable QREG 345   ;# q/qb region next to a width step: 80 + 40 + 170 + 55
    variable VREG 400   ;# vgnd region: wide enough for the offset poly contacts above it
    variable MARG 135   ;# half the diffusion spacing, at the cell's left and right edges

    # um to nm, refusing values off the 5 nm grid
    proc nm {um} {
        set v [expr {round($um * 1000.0)}]
        if {abs($v - $um * 1000.0) > 1e-6 || $v % 5 != 0} {
            error "bcam_cell layout: $um um is not on the 5 nm grid"
        }
        return $v
    }
    proc dev {d k} { return [set ::sizing::${d}_$k] }

    # rectangle, corners in nm
    proc r {layer x1 y1 x2 y2} {
        foreach v [list $x1 $y1 $x2 $y2] {
            if {$v % 5 != 0} { error "bcam_cell layout: $layer edge $v nm off the 5 nm grid" }
        }
        if {$x2 <= $x1 || $y2 <= $y1} { error "bcam_cell layout: empty $layer box $x1 $y1 $x2 $y2" }
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        paint $layer
    }

    # Diffusion contacts stacked in y inside [y1, y2] at x [x1, x1 + CW], at least END nm from the
    # ends.
    proc contacts {type x1 y1 y2 {end 60}} {
        variable CW
        set ys [contacts_y $y1 $y2 $end]
        foreach y $ys { r $type $x1 $y [expr {$x1 + $CW}] [expr {$y + $CW}] }
        return $ys
    }

    # A poly contact with its poly pad (50 nm around, 80 nm more in y) and li pad (80 nm in y).
    proc polycontact {x1 yc} {
        variable CW
        set y1 [expr {$yc - 85}]
        r poly [expr {$x1 - 50}] [expr {$y1 - 80}] [expr {$x1 + $CW + 50}] [expr {$y1 + $CW + 80}]
        r pc $x1 $y1 [expr {$x1 + $CW}] [expr {$y1 + $CW}]
        r li $x1 [expr {$y1 - 80}] [expr {$x1 + $CW}] [expr {$y1 + $CW + 80}]
    }

    # mcon + via1 stack to a vertical m2 line of width 260 centred on xc, at contact y yc.
    proc via_up {xc yc} {
        set x1 [expr {$xc - 85}]
        r mcon $x1 [expr {$yc - 85}] [expr {$x1 + 170}] [expr {$yc + 85}]
        r m1 [expr {$xc - 130}] [expr {$yc - 165}] [expr {$xc + 130}] [expr {$yc + 165}]
        r via1 [expr {$xc - 130}] [expr {$yc - 130}] [expr {$xc + 130}] [expr {$yc + 130}]
    }

    proc build {} {
        variable CW; variable CG; variable CEND; variable CREG; variable QREG; variable VREG
        variable MARG

        foreach d {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3} {
            foreach k {w l} { set $d$k [nm [dev $d $k]] }
            set ${d}nf [dev $d nf]
            if {[dev $d nf] < 1} { error "bcam_cell layout: $d has nf < 1" }
        }
        foreach d {pu1 pu2 pd1 pd2 m1 m2 m3} {
            if {[dev $d nf] != 1} { error "bcam_cell layout: $d must have one finger" }
        }
        foreach d {ax1 ax2} {
            if {[dev $d nf] ni {1 2}} { error "bcam_cell layout: $d must have one or two fingers" }
        }
        foreach p {{pu1 pu2} {pd1 pd2} {ax1 ax2}} {
            lassign $p a b
            if {[set ${a}w] != [set ${b}w] || [set ${a}l] != [set ${b}l]} {
                error "bcam_cell layout: $a and $b must have equal sizes"
            }
        }
        if {$pu1l != $pd1l || $pu2l != $pd2l} { error "bcam_cell layout: pu and pd lengths must match" }
        if {$m1w != $m2w} { error "bcam_cell layout: m1 and m2 must have equal widths" }
        set flav [dict create]
        foreach d {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3} {
            set f [dev $d flavour]
            switch -- $f {
                nfet_01v8     { dict set flav $d nfet }
                nfet_01v8_lvt { dict set flav $d nfetlvt }
                pfet_01v8     { dict set flav $d pfet }
                pfet_01v8_hvt { dict set flav $d pfethvt }
                default       { error "bcam_cell layout: flavour $f of $d is not drawn" }
            }
        }

        # --- x plan of the storage strip ----------------------------------------------------------
        set x [expr {$MARG}]
        set sx0 $x
        set gates1 {} ;# left edges of ax1 fingers, left to right
        set regs1 {}  ;# contact regions of the ax1 side: {x1 x2 net}
        set net [expr {$ax1nf % 2 == 0 ? "q" : "bl"}]
        lappend regs1 [list $x [expr {$x + $CEND}] $net]
        incr x $CEND
        for {set i 0} {$i < $ax1nf} {incr i} {
            lappend gates1 $x
            incr x $ax1l
            set net [expr {$net eq "q" ? "bl" : "q"}]
            if {$i < $ax1nf - 1} {
                lappend regs1 [list $x [expr {$x + $CREG}] $net]
                incr x $CREG
            }
        }
        set qx $x                      ;# q region, step of width 80 nm right of the last ax1 gate
        incr x $QREG
        set x1L $x                     ;# P_qb: pd1, pu1, m1
        incr x $pd1l
        set vx $x
        incr x $VREG
        set x2L $x                     ;# P_q: pd2, pu2, m2
        incr x $pd2l
        set qbx $x
        incr x $QREG
        set gates2 {}
        set regs2 {}
        set net qb
        for {set i 0} {$i < $ax2nf} {incr i} {
            lappend gates2 $x
            incr x $ax2l
            set net [expr {$net eq "qb" ? "blb" : "qb"}]
            if {$i < $ax2nf - 1} {
                lappend regs2 [list $x [expr {$x + $CREG}] $net]
                incr x $CREG
            }
        }
        lappend regs2 [list $x [expr {$x + $CEND}] $net]
        incr x $CEND
        set sx1 $x

        # --- x plan of the search strip: [sl] m1 [g] m2 [slb]   [ml] m3 [vss] ---------------------
        set slx [expr {$x1L - $CEND}]
        set gx1 [expr {$x1L + $m1l}]
        set gx2 $x2L
        if {$gx2 - $gx1 < $CREG} { error "bcam_cell layout: g region too narrow" }
        set slbx [expr {$x2L + $m2l}]
        set ix0 [expr {$slbx + $CEND + 270}]
        set m3L [expr {$ix0 + $CEND}]
        set ix1 [expr {$m3L + $m3l + $CEND}]

        set W [expr {max($sx1, $ix1) + $MARG}]
        set W [expr {($W + 4) / 5 * 5}]

        # --- y plan -------------------------------------------------------------------------------
        set yr1 310                        ;# ptap and vss rail: 0 .. 310
        set ygc [expr {$yr1 + 235 + 85}]   ;# poly contact of m3 (g), 235 from the p tap
        set ym0 [expr {$ygc + 85 + 190}]   ;# search strip
        set ymw [expr {max($m1w, $m3w)}]
        set ym1 [expr {$ym0 + $ymw}]
        set ys0 [expr {$ym1 + 600}]        ;# storage strip (lvtn spacing, ml in between)
        set yax1 [expr {$ys0 + $ax1w}]
        set ys1 [expr {$ys0 + max($pd1w, $ax1w)}]
        set yb [expr {$ys1 + 190 + 85}]    ;# P_qb contact (qb), ax1 wl contact
        set ya [expr {$yb + 540}]          ;# P_q contact (q), ax2 wl contact
        set yw [expr {($ya + $yb) / 2 / 5 * 5}]
        set yp0 [expr {$ya + 85 + 235}]    ;# pfet strip
        set yp1 [expr {$yp0 + max($pu1w, $pu2w)}]
        set yt0 [expr {$yp1 + 270}]        ;# ntap and vdd rail
        set H [expr {$yt0 + 310}]

        # --- substrate tap and vss rail -----------------------------------------------------------
        r psd 0 0 $W $yr1
        set tapx {}
        for {set tx 200} {$tx + 170 <= $W - 200} {incr tx 500} { lappend tapx $tx }
        foreach tx $tapx {
            r psc $tx 95 [expr {$tx + 170}] 265
            r mcon $tx 95 [expr {$tx + 170}] 265
        }
        r li 0 0 $W 265
        r m1 0 0 $W $yr1

        # --- n-well, n tap and vdd rail -----------------------------------------------------------
        r nwell 0 [expr {$yp0 - 180}] $W [expr {$H + 180}]
        r nsd 180 $yt0 [expr {$W - 180}] $H
        foreach tx $tapx {
            if {$tx < 400 || $tx + 170 > $W - 400} { continue }
            r nsc $tx [expr {$H - 265}] [expr {$tx + 170}] [expr {$H - 95}]
            r mcon $tx [expr {$H - 265}] [expr {$tx + 170}] [expr {$H - 95}]
        }
        r li 180 [expr {$H - 265}] [expr {$W - 180}] $H
        r m1 0 $yt0 $W $H

        # --- storage strip ------------------------------------------------------------------------
        set stepL [expr {$qx + 80}]
        set stepR [expr {$qbx + $QREG - 80}]
        r ndiff $sx0 $ys0 $sx1 $yax1
        r ndiff $stepL $ys0 $stepR $ys1
        # gates
        foreach g $gates1 {
            r poly $g [expr {$ys0 - 130}] [expr {$g + $ax1l}] [expr {$yb + 165}]
            r [dict get $flav ax1] $g $ys0 [expr {$g + $ax1l}] $yax1
        }
        foreach g $gates2 {
            r poly $g [expr {$ys0 - 130}] [expr {$g + $ax2l}] [expr {$ya + 165}]
            r [dict get $flav ax2] $g $ys0 [expr {$g + $ax2l}] $yax1
        }
        # P_qb and P_q run from the search strip to the pfet strip
        foreach {xl L Ls dn} [list $x1L $pd1l $m1l pd1 $x2L $pd2l $m2l pd2] {
            r poly $xl $ym1 [expr {$xl + min($L, $Ls)}] [expr {$yp1 + 130}]
            r poly $xl [expr {$ys0 - 130}] [expr {$xl + $L}] [expr {$yp1 + 130}]
            r [dict get $flav $dn] $xl $ys0 [expr {$xl + $L}] $ys1
        }
        # contacts of the ax regions (net by region)
        set cy0 [expr {$ys0 + ($ax1w - $CW) / 2 / 5 * 5}]
        set net_x [dict create]
        foreach reg [concat $regs1 $regs2] {
            lassign $reg a b net
            if {$b - $a == $CEND} {
                set cx [expr {$a == $sx0 ? $a + 60 : $a + $CG}]
            } else {
                set cx [expr {$a + $CG}]
            }
            r ndc $cx $cy0 [expr {$cx + $CW}] [expr {$cy0 + $CW}]
            dict lappend net_x $net $cx
        }
        # q, vgnd, qb regions: contacts stacked over the pull-down width
        set qcx [expr {$qx + 120}]
        set qbcx [expr {$qbx + $CG}]
        set vcx [expr {$vx + ($VREG - $CW) / 2 / 5 * 5}]
        set ysq [contacts ndc $qcx $ys0 $ys1]
        # The vgnd stack keeps 140 nm from the strip's ends, so that its li ends 60 nm inside the
        # diffusion and 170 nm under the P_qb contact pad. At 60 nm, pull-downs of 1.32, 1.43 and
        # 1.65 um brought that li within the li spacing of the pad.
        set ysv [contacts ndc $vcx $ys0 $ys1 140]
        contacts ndc $qbcx $ys0 $ys1

        # --- pfet strip ---------------------------------------------------------------------------
        set pqx [expr {$x1L - $CEND}]
        set pqbx [expr {$x2L + $pu2l + $CEND}]
        r pdiff $pqx $yp0 $pqbx $yp1
        r [dict get $flav pu1] $x1L $yp0 [expr {$x1L + $pu1l}] $yp1
        r [dict get $flav pu2] $x2L $yp0 [expr {$x2L + $pu2l}] $yp1
        set pcy [expr {$yp0 + (($yp1 - $yp0) - $CW) / 2 / 5 * 5}]
        set pq_cx [expr {$pqx + 60}]
        set pqb_cx [expr {$x2L + $pu2l + $CG}]
        set pv_cx [expr {$x1L + $pu1l + (($x2L - $x1L - $pu1l) - $CW) / 2 / 5 * 5}]
        foreach cx [list $pq_cx $pv_cx $pqb_cx] {
            r pdc $cx $pcy [expr {$cx + $CW}] [expr {$pcy + $CW}]
        }
        if {$pq_cx != $qcx || $pqb_cx != $qbcx} {
            error "bcam_cell layout: q/qb contacts of the pfet and storage strips do not line up"
        }

        # --- search strip -------------------------------------------------------------------------
        r ndiff $slx $ym0 [expr {$slbx + $CEND}] [expr {$ym0 + $m1w}]
        r poly $x1L [expr {$ym0 - 130}] [expr {$x1L + $m1l}] $ym1
        r poly $x2L [expr {$ym0 - 130}] [expr {$x2L + $m2l}] $ym1
        r [dict get $flav m1] $x1L $ym0 [expr {$x1L + $m1l}] [expr {$ym0 + $m1w}]
        r [dict get $flav m2] $x2L $ym0 [expr {$x2L + $m2l}] [expr {$ym0 + $m2w}]
        set scy [expr {$ym0 + ($m1w - $CW) / 2 / 5 * 5}]
        set sl_cx [expr {$slx + 60}]
        set g_cx [expr {$gx1 + (($gx2 - $gx1) - $CW) / 2 / 5 * 5}]
        set slb_cx [expr {$slbx + $CG}]
        foreach cx [list $sl_cx $g_cx $slb_cx] {
            r ndc $cx $scy [expr {$cx + $CW}] [expr {$scy + $CW}]
        }
        # m3 island
        r ndiff $ix0 $ym0 $ix1 [expr {$ym0 + $m3w}]
        r poly $m3L [expr {$ygc - 165}] [expr {$m3L + $m3l}] [expr {$ym0 + $m3w + 130}]
        r [dict get $flav m3] $m3L $ym0 [expr {$m3L + $m3l}] [expr {$ym0 + $m3w}]
        set m3cy [expr {$ym0 + ($m3w - $CW) / 2 / 5 * 5}]
        set ml_cx [expr {$ix0 + 60}]
        set vss_cx [expr {$m3L + $m3l + $CG}]
        foreach cx [list $ml_cx $vss_cx] {
            r ndc $cx $m3cy [expr {$cx + $CW}] [expr {$m3cy + $CW}]
        }
        # m3 gate contact below the ml contact, poly pad reaching the gate line
        set gpcx $ml_cx
        r poly [expr {$gpcx - 80}] [expr {$ygc - 135}] [expr {$m3L + $m3l}] [expr {$ygc + 135}]
        r pc $gpcx [expr {$ygc - 85}] [expr {$gpcx + $CW}] [expr {$ygc + 85}]

        # --- local interconnect -------------------------------------------------------------------
        # q: storage q contacts up to the pfet q contact; q' (if any) up to y_a; q across at y_a
        set qtop [expr {$pcy + $CW}]
        set qbot [expr {[lindex $ysq 0] - 80}]
        r li $qcx $qbot [expr {$qcx + $CW}] [expr {$qtop + 80}]
        r li $qbcx $qbot [expr {$qbcx + $CW}] [expr {$qtop + 80}]
        r li $vcx [expr {[lindex $ysv 0] - 80}] [expr {$vcx + $CW}] \
            [expr {[lindex $ysv end] + $CW + 80}]
        # P_q contact (gate of pu2, pd2, m2) offset left of P_q, P_qb contact offset right of P_qb
        set pq_pc [expr {$qbcx - 170 - $CW}]
        set pqb_pc [expr {$qcx + $CW + 170}]
        polycontact $pq_pc $ya
        polycontact $pqb_pc $yb
        r poly [expr {$pq_pc - 50}] [expr {$ya - 165}] [expr {$x2L + $pd2l}] [expr {$ya + 165}]
        r poly $x1L [expr {$yb - 165}] [expr {$pqb_pc + $CW + 50}] [expr {$yb + 165}]
        # q across at y_a from the leftmost q contact to the P_q contact
        set qxs [concat [expr {[dict exists $net_x q] ? [dict get $net_x q] : {}}] $qcx]
        set qleft [tcl::mathfunc::min {*}$qxs]
        r li $qleft [expr {$ya - 85}] [expr {$pq_pc + $CW}] [expr {$ya + 85}]
        foreach cx [expr {[dict exists $net_x q] ? [dict get $net_x q] : {}}] {
            r li $cx [expr {$cy0 - 80}] [expr {$cx + $CW}] [expr {$ya + 85}]
        }
        # qb across at y_b from the P_qb contact to the rightmost qb contact
        set qbxs [concat [expr {[dict exists $net_x qb] ? [dict get $net_x qb] : {}}] $qbcx]
        set qbright [tcl::mathfunc::max {*}$qbxs]
        r li $pqb_pc [expr {$yb - 85}] [expr {$qbright + $CW}] [expr {$yb + 85}]
        foreach cx [expr {[dict exists $net_x qb] ? [dict get $net_x qb] : {}}] {
            r li $cx [expr {$cy0 - 80}] [expr {$cx + $CW}] [expr {$yb + 85}]
        }
        # vdd: pfet middle contact up to the n tap
        r li $pv_cx [expr {$pcy - 80}] [expr {$pv_cx + $CW}] [expr {$H - 95}]
        # g: search middle contact down and across to the m3 gate contact
        r li $g_cx [expr {$ygc - 85}] [expr {$g_cx + $CW}] [expr {$scy + $CW + 80}]
        r li $g_cx [expr {$ygc - 85}] [expr {$gpcx + $CW + 80}] [expr {$ygc + 85}]
        # m3 source to the ptap
        r li $vss_cx 40 [expr {$vss_cx + $CW}] [expr {$m3cy + $CW + 80}]
        # li pads on the remaining diffusion contacts (80 nm more in y)
        foreach {cx cy} [list $sl_cx $scy $slb_cx $scy $ml_cx $m3cy] {
            r li $cx [expr {$cy - 80}] [expr {$cx + $CW}] [expr {$cy + $CW + 80}]
        }
        foreach net {bl blb} {
            if {![dict exists $net_x $net]} { continue }
            foreach cx [dict get $net_x $net] {
                r li $cx [expr {$cy0 - 80}] [expr {$cx + $CW}] [expr {$cy0 + $CW + 80}]
            }
        }

        # --- wl: poly bars over the ax fingers, contacts at y_b (ax1) and y_a (ax2) ---------------
        # With two fingers the contact sits on the bar over the bitline region between them. With one
        # (a half-width access device) it sits beside the gate, away from the q and qb contacts.
        foreach {gs L yc side} [list $gates1 $ax1l $yb left $gates2 $ax2l $ya right] {
            set a [lindex $gs 0]
            set b [expr {[lindex $gs end] + $L}]
            if {[llength $gs] == 2} {
                set cx [expr {(($a + $b) / 2 - 85) / 5 * 5}]
                r poly $a [expr {$yc - 165}] $b [expr {$yc + 165}]
            } elseif {$side eq "left"} {
                set cx [expr {$a - 40 - $CW}]
                r poly [expr {$cx - 50}] [expr {$yc - 165}] $b [expr {$yc + 165}]
            } else {
                set cx [expr {$b + 40}]
                r poly $a [expr {$yc - 165}] [expr {$cx + $CW + 50}] [expr {$yc + 165}]
            }
            r pc $cx [expr {$yc - 85}] [expr {$cx + $CW}] [expr {$yc + 85}]
            r li $cx [expr {$yc - 165}] [expr {$cx + $CW}] [expr {$yc + 165}]
            r mcon $cx [expr {$yc - 85}] [expr {$cx + $CW}] [expr {$yc + 85}]
            r m1 [expr {$cx - 30}] [expr {min($yc - 145, $yw - 115)}] [expr {$cx + $CW + 30}] \
                [expr {max($yc + 145, $yw + 115)}]
        }
        r m1 0 [expr {$yw - 115}] $W [expr {$yw + 115}]

        # --- m2 verticals and their via stacks ----------------------------------------------------
        set m2x [dict create]
        foreach {net cy} [list bl [expr {$cy0 + 85}] blb [expr {$cy0 + 85}]] {
            set cx [lindex [dict get $net_x $net] 0]
            dict set m2x $net [expr {$cx + 85}]
            foreach c [dict get $net_x $net] { via_up [expr {$c + 85}] $cy }
        }
        dict set m2x sl [expr {$sl_cx + 85}]
        dict set m2x slb [expr {$slb_cx + 85}]
        dict set m2x vgnd [expr {$vcx + 85}]
        via_up [expr {$sl_cx + 85}] [expr {$scy + 85}]
        via_up [expr {$slb_cx + 85}] [expr {$scy + 85}]
        set vmid [lindex $ysv [expr {[llength $ysv] / 2}]]
        via_up [expr {$vcx + 85}] [expr {$vmid + 85}]
        dict for {net xc} $m2x {
            r m2 [expr {$xc - 130}] 0 [expr {$xc + 130}] $H
        }

        # --- ml: m3 drain up to a horizontal m1 line in the lower gap -----------------------------
        set yml [expr {($ym1 + $ys0) / 2 / 5 * 5}]
        r mcon $ml_cx $m3cy [expr {$ml_cx + $CW}] [expr {$m3cy + $CW}]
        r m1 [expr {$ml_cx - 45}] [expr {$m3cy - 60}] [expr {$ml_cx + $CW + 45}] [expr {$yml + 120}]
        r m1 0 [expr {$yml - 120}] $W [expr {$yml + 120}]

        # --- labels -------------------------------------------------------------------------------
        set i 0
        foreach {name layer x y} [list \
            bl m2 [dict get $m2x bl] $yp0 \
            blb m2 [dict get $m2x blb] $yp0 \
            wl m1 [expr {$W / 2}] $yw \
            sl m2 [dict get $m2x sl] $yp0 \
            slb m2 [dict get $m2x slb] $yp0 \
            ml m1 [expr {$W / 2}] $yml \
            vgnd m2 [dict get $m2x vgnd] $yp0 \
            vdd m1 100 [expr {$yt0 + 155}] \
            vss m1 100 155] {
            incr i
            box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
            label $name c $layer
            port make $i
            port use [expr {$name in {vdd} ? "power" : ($name in {vss vgnd} ? "ground" : "signal")}]
            port class inout
        }
        foreach {name x y} [list q [expr {$qcx + 85}] [expr {$ya}] qb [expr {$qbcx + 85}] $yb \
                                g [expr {$g_cx + 85}] $ygc] {
            box values [expr {$x / 5}] [expr {$y / 5}] [expr {$x / 5}] [expr {$y / 5}]
            label $name c li
        }
        property FIXED_BBOX [list 0 0 [expr {$W / 5}] [expr {$H / 5}]]
        return [list $W $H]
    }

    # The y of each stacked contact that `contacts` places in [y1, y2], END nm from the ends.
    proc contacts_y {y1 y2 {end 60}} {
        variable CW
        set n [expr {max(1, ($y2 - $y1 - 2 * $end + 170) / 340)}]
        set span [expr {$n * $CW + ($n - 1) * 170}]
        set y [expr {$y1 + (($y2 - $y1 - $span) / 2) / 5 * 5}]
        set ys {}
        for {set i 0} {$i < $n} {incr i} { lappend ys $y; incr y 340 }
        return $ys
    }
}

# --- draw and write -------------------------------------------------------------------------------
drc off
snap internal
cellname rename (UNNAMED) bcam_cell
lassign [bcam_layout::build] W H
puts "bcam_cell: [expr {$W / 1000.0}] um x [expr {$H / 1000.0}] um"
drc on
# save writes bcam_cell.mag to the working folder, which the Makefile sets to build/mag.
save bcam_cell
file mkdir [file join $::bcam_layout::here .. build gds]
gds write [file join $::bcam_layout::here .. build gds bcam_cell.gds]
quit -noprompt
