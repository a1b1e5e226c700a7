# ==================================================================================================
# snm.tcl -- signed static noise margin of a butterfly, per lobe
# ==================================================================================================

namespace eval snm {
    variable root2 [expr {sqrt(2.0)}]
}

# --- curves ---------------------------------------------------------------------------------------

# points {x y ...} as a list of {u v} in increasing u; an error unless u is strictly monotonic
# Turned by 45 degrees, u = (q - qb) / sqrt 2 and v = (q + qb) / sqrt 2, both curves are functions
# of u, and the diagonal of a lobe's largest square is the greatest difference of their v at one u.
proc snm::turned {name points} {
    variable root2
    if {[llength $points] % 2 || [llength $points] < 6} {
        error "snm: curve $name needs at least three points (x y pairs),\
            got [llength $points] values"
    }
    set out {}
    foreach {x y} $points {
        foreach v [list $x $y] {
            if {![string is double -strict $v] || $v != $v} {
                error "snm: curve $name holds '$v', not a number"
            }
        }
        lappend out [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    if {[lindex $out 0 0] > [lindex $out end 0]} { set out [lreverse $out] }
    set last {}
    foreach p $out {
        if {$last ne "" && [lindex $p 0] <= $last} {
            error "snm: curve $name is not monotonic in q - qb (a curve with a rising part?)"
        }
        set last [lindex $p 0]
    }
    return $out
}

# v of a turned curve at U, linear between its points
proc snm::at {curve u} {
    set n [llength $curve]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $curve $mid 0] <= $u} { set lo $mid } else { set hi $mid }
    }
    lassign [lindex $curve $lo] u0 v0
    lassign [lindex $curve $hi] u1 v1
    if {$u1 == $u0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# --- lobes ----------------------------------------------------------------------------------------

# largest square of each lobe, dict {q0 SQUARE q1 SQUARE}, each {side S x X y Y} in the unit of the
# points, (X, Y) being the square's lower left corner
# A: {q qb q qb ...} with qb driven from q; B: {q qb ...} with q driven from qb.
# Lobe q0 lies at u < 0, where A stands above B, and lobe q1 at u > 0, where B stands above A. The
# square's diagonal runs along q = qb from the lower curve to the upper one, so its corner lies on
# B in lobe q0 and on A in lobe q1. A lobe that has vanished leaves the other curve above, so its
# side comes out negative.
proc snm::squares {a b} {
    variable root2
    set ca [turned A $a]
    set cb [turned B $b]
    set lo [expr {max([lindex $ca 0 0], [lindex $cb 0 0])}]
    set hi [expr {min([lindex $ca end 0], [lindex $cb end 0])}]
    if {$lo >= 0 || $hi <= 0} {
        error "snm: the curves do not overlap on both sides of q = qb (u from $lo to $hi)"
    }
    # The difference is linear between breakpoints, so its extremes lie on them.
    set us [list $lo 0.0 $hi]
    foreach p [concat $ca $cb] {
        set u [lindex $p 0]
        if {$u > $lo && $u < $hi} { lappend us $u }
    }
    set q0 {}
    set q1 {}
    foreach u $us {
        set va [at $ca $u]
        set vb [at $cb $u]
        set d [expr {$va - $vb}]
        if {$u <= 0 && ($q0 eq "" || $d > [lindex $q0 0])} { set q0 [list $d $u $vb] }
        if {$u >= 0 && ($q1 eq "" || -$d > [lindex $q1 0])} { set q1 [list [expr {-$d}] $u $va] }
    }
    set out [dict create]
    foreach lobe {q0 q1} best [list $q0 $q1] {
        lassign $best d u v
        dict set out $lobe [dict create side [expr {$d / $root2}] x [expr {($u + $v) / $root2}] \
            y [expr {($v - $u) / $root2}]]
    }
    return $out
}

# signed side of each lobe, dict {q0 SIDE q1 SIDE} in the unit of the points
proc snm::lobes {a b} {
    set squares [squares $a $b]
    return [dict create q0 [dict get $squares q0 side] q1 [dict get $squares q1 side]]
}

# the lesser lobe's side
proc snm::least {a b} {
    set l [lobes $a $b]
    return [expr {min([dict get $l q0], [dict get $l q1])}]
}
