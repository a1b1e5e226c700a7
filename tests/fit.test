# ==================================================================================================
# fit.test -- the fit of the hand equations, on known and broken inputs
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage fit} { source [file join $::root drovel lib $name.tcl] }

set spec [spec::read [file join $::root spec bcam16.dict]]

# --- helpers --------------------------------------------------------------------------------------

# samples of equation (1) with P {vt0 s eta gamma} at one size, as fit::coefficients takes them
proc synthetic {p w l nf temp} {
    set rows {}
    foreach vgs {-0.3 -0.2 -0.1 0} {
        foreach vds {0.1 0.5 0.9 1.8} {
            foreach vsb {0 0.15 0.3} {
                set id [leakage::equation $p $temp $w $l $nf $vgs $vds $vsb]
                lappend rows [list $w $l [expr {$w * $nf}] $temp $vgs $vds $vsb $id]
            }
        }
    }
    return $rows
}

# sweep file of one point with COLUMNS columns a row
proc sweep_file {name text} {
    return [makeFile $text $name]
}

# --- least squares and the coefficients -----------------------------------------------------------

test fit-least-squares {a straight line through exact points is recovered} -body {
    # y = 2 + 3 x
    lmap c [fit::least_squares {{1 0 2} {1 1 5} {1 2 8} {1 3 11}}] {format %.9f $c}
} -result {2.000000000 3.000000000}

test fit-recovers {samples of equation (1) with known parameters give those parameters back} -body {
    set p {0.55 0.09 0.06 0.25}
    set c [fit::coefficients [synthetic $p 1.21 0.165 1 125]]
    lmap x [leakage::at_size $c 1.21 0.165] {format %.6f $x}
} -result {0.550000 0.090000 0.060000 0.250000}

test fit-recovers-by-length {two lengths in one bin give each length's parameters back} -body {
    # vt0 = 0.4 + 0.015 / L, the form of a binned threshold
    set rows [concat [synthetic [list [expr {0.4 + 0.015 / 0.15}] 0.09 0.06 0.25] 1.0 0.15 10 27] \
                     [synthetic [list [expr {0.4 + 0.015 / 0.165}] 0.09 0.06 0.25] 1.21 0.165 1 27]]
    set c [fit::coefficients $rows]
    list [format %.6f [lindex [leakage::at_size $c 1.0 0.15] 0]] \
         [format %.6f [lindex [leakage::at_size $c 1.21 0.165] 0]]
} -result {0.500000 0.490909}

test fit-too-few {too few samples are refused} -body {
    fit::coefficients [lrange [synthetic {0.5 0.09 0.06 0.25} 1.0 0.15 1 27] 0 5]
} -returnCodes error -match glob -result {*too few samples*}

test fit-no-current {a sample with no channel current is refused} -body {
    set rows [synthetic {0.5 0.09 0.06 0.25} 1.0 0.15 1 27]
    lset rows 3 end 0.0
    fit::coefficients $rows
} -returnCodes error -match glob -result {*channel current of 0.0 A*}

test fit-gidl-recovers {GIDL samples of the kit's form give a, b, e and c back} -body {
    set rows {}
    foreach vgs {-0.3 -0.2 -0.1 0} {
        foreach vds {0.6 0.9 1.2 1.5 1.8} {
            set i [fit::gidl_current 1e-7 12.7 0.1 300 0.44 1 [expr {$vds - $vgs}] $vds]
            lappend rows [list $vgs $vds 0 1e-12 1e-15 $i]
        }
    }
    lassign [fit::gidl 0.44 1 $rows] a b e c error
    list [format %.3g $a] [format %.3f $b] [format %.2f $e] $c [expr {$error < 1e-6}]
} -result {1e-07 12.700 0.10 300 1}

test fit-gidl-none {a flavour whose models give no GIDL has no GIDL fit} -body {
    fit::gidl 0.44 1 [lmap v {0.6 0.9 1.2 1.8} {list 0 $v 0 1e-12 1e-15 0}]
} -result {}

test fit-junction {drain junctions of known ja and jp are fitted back} -body {
    set points {{nfet_01v8 1.21 0.165 1 pull_down} {nfet_01v8 0.5 0.15 10 footer}}
    set data {}
    set i 0
    foreach p $points {
        lassign $p - w l nf
        lassign [leakage::drain_geometry $w $nf] ad pd
        dict set data $i [list [list 0 1.8 0 1e-12 [expr {2e-12 * $ad + 3e-13 * $pd}] 0]]
        incr i
    }
    set j [fit::junction $points $data]
    list [format %.3g [dict get $j ja]] [format %.3g [dict get $j jp]] \
        [expr {[dict get $j error] < 1e-9}]
} -result {2e-12 3e-13 1}

# --- reading the sweeps ---------------------------------------------------------------------------

test fit-samples-read {a sweep row gives one sample a drain bias, in the device's own sense} -body {
    set n [llength $fit::vds]
    set row "-0.1 -0.2"
    for {set j 0} {$j < $n} {incr j} { append row " 1e-12 -2e-15 3e-16" }
    set s [fit::samples [sweep_file sweep_p.txt "head\n$row\n"] pfet_01v8_hvt]
    list [llength $s] [lindex $s 0]
} -result [list [llength $fit::vds] {0.1 0.001 -0.2 1e-12 2e-15 3e-16}]

test fit-samples-garbled {a garbled or short sweep row, an empty sweep and a missing one are\
        refused} -body {
    set n [llength $fit::vds]
    set row "-0.1 0"
    for {set j 0} {$j < $n} {incr j} { append row " 1e-12 2e-15 0" }
    set short [string range $row 0 end-8]
    set bad [string replace $row end end x]
    list [catch {fit::samples [sweep_file s1.txt "head\n$short\n"] nfet_01v8} m1] \
         [catch {fit::samples [sweep_file s2.txt "head\n$bad\n"] nfet_01v8} m2] \
         [catch {fit::samples [sweep_file s3.txt "head\n"] nfet_01v8} m3] \
         [catch {fit::samples [file join [temporaryDirectory] nosuch.txt] nfet_01v8} m4] \
         [string match "*columns*" $m1] [string match "*not a number*" $m2] \
         [string match "*no samples*" $m3] [string match "*no sweep*" $m4]
} -result {1 1 1 1 1 1 1 1}

# --- model bins -----------------------------------------------------------------------------------

test fit-bins {the kit's bins of nfet_01v8 at L 0.15 um hold the footer's fingers by the bin\
        rule} -body {
    list [fit::bin_of nfet_01v8 0.5 0.15] [fit::bin_of nfet_01v8 2.0 0.15] \
        [fit::bin_of nfet_01v8 0.42 0.18] [catch {fit::bin_of nfet_01v8 0.2 0.15}]
} -result {nshort_model.48 nshort_model.32 nshort_model.47 1}

test fit-bins-seen {the log's model lines give each point's bin; a missing line or another bin is\
        refused} -body {
    set points {{nfet_01v8 0.5 0.15 10 footer} {nfet_01v8 2.0 0.15 10 footer}}
    set good "      model x0:nshort_model.48\n      model x1:nshort_model.32\n"
    set wrong "      model x0:nshort_model.48\n      model x1:nshort_model.24\n"
    list [fit::bins_seen $good nfet_01v8 $points] \
        [catch {fit::bins_seen "      model x0:nshort_model.48\n" nfet_01v8 $points} m1] \
        [catch {fit::bins_seen $wrong nfet_01v8 $points} m2] \
        [string match "*names no model bin*" $m1] [string match "*the bin rule*" $m2]
} -result {{nshort_model.48 nshort_model.32} 1 1 1 1}

test fit-bin-edge {ngspice's own bin stands for a fitted size on a bin edge; an unfitted size there\
        is refused} -body {
    set c [dict create name tt_27 temp 27]
    list [expr {[leakage::device nfet_01v8 $c 3.0 0.15 10 0 0.05 0] > 0}] \
        [catch {leakage::device nfet_01v8 $c 3.0004 0.15 10 0 0.05 0} msg] \
        [string match "*outside the fitted bins*" $msg] \
        [expr {[leakage::device nfet_01v8 $c 2.25 0.15 10 0 0.05 0] > 0}]
} -result {1 1 1 1}

test fit-footer-widths {the footer's fit widths hold the grid and one width in every bin that it\
        crosses without a grid width} -body {
    set w [fit::footer_widths $spec nfet_01v8]
    list [expr {[lsearch -real $w 0.5] >= 0 && [lsearch -real $w 6.0] >= 0}] \
        [llength [lmap x $w {expr {$x > 0.55 && $x < 1.0 ? $x : [continue]}}]]
} -result {1 1}

# --- periphery sizes ------------------------------------------------------------------------------

test fit-periphery-sizes {every size of the dict's periphery and every candidate is a fit point,\
        each size once} -body {
    set points [fit::sizes $spec]
    set keys [lmap p $points {lrange $p 0 3}]
    set missing {}
    dict for {block devices} [dict get $spec periphery] {
        dict for {d device} $devices {
            set key [list [dict get $device flavour] [spec::snap [dict get $device w]] \
                         [spec::snap [dict get $device l]] [dict get $device nf]]
            if {$key ni $keys} { lappend missing "$block $d" }
        }
    }
    foreach c $fit::candidates {
        if {[lrange $c 0 3] ni $keys} { lappend missing $c }
    }
    list $missing [expr {[llength $keys] == [llength [lsort -unique $keys]]}]
} -result {{} 1}

test fit-periphery-garbled {a dict without a periphery section, a device without nf and a garbled\
        width are refused} -body {
    set no_nf $spec
    dict unset no_nf periphery ml_sense clamp nf
    set bad_w $spec
    dict set bad_w periphery sl_driver drive_p w 0.5.0
    list [catch {fit::sizes [dict remove $spec periphery]} m1] \
        [catch {fit::sizes $no_nf} m2] [catch {fit::sizes $bad_w} m3] \
        [string match "*no periphery section*" $m1] [string match "*clamp has no nf*" $m2] \
        [string match "*w '0.5.0' is not a number*" $m3]
} -result {1 1 1 1 1 1}

# --- greatest error -------------------------------------------------------------------------------

test fit-greatest-error {the greatest error is found with unequal values in both orders} -body {
    list [lrange [fit::greatest_error {tt_27 {0.2 a} ff_125 {0.5 b}}] 0 1] \
         [lrange [fit::greatest_error {ff_125 {0.5 b} tt_27 {0.2 a}}] 0 1]
} -result {{0.5 ff_125} {0.5 ff_125}}

cleanupTests
