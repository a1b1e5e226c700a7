# ==================================================================================================
# sizing.test -- grid, minimum width and flavours of the sizing
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set allowed {
    pu1 {pfet_01v8 pfet_01v8_hvt} pu2 {pfet_01v8 pfet_01v8_hvt}
    pd1 nfet_01v8 pd2 nfet_01v8 ax1 nfet_01v8 ax2 nfet_01v8
    m1 {nfet_01v8 nfet_01v8_lvt} m2 {nfet_01v8 nfet_01v8_lvt} m3 {nfet_01v8 nfet_01v8_lvt}
}

test sizing-devices {sizing.tcl names the nine devices of the cell} -body {
    lsort [load_sizing]
} -result [lsort {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3}]

test sizing-grid {every w and l is a multiple of 5 nm} -body {
    set bad {}
    foreach d [load_sizing] {
        foreach k {w l} {
            set v [set ::sizing::${d}_$k]
            if {![on_grid $v]} { lappend bad ${d}_$k=$v }
        }
    }
    set bad
} -result {}

test sizing-minw {every finger is at least 0.42 um wide} -body {
    set bad {}
    foreach d [load_sizing] {
        set v [set ::sizing::${d}_w]
        if {$v < 0.42 - 1e-9} { lappend bad ${d}_w=$v }
    }
    set bad
} -result {}

test sizing-flavours {each device has a flavour allowed at its position} -body {
    set bad {}
    foreach d [load_sizing] {
        set f [set ::sizing::${d}_flavour]
        if {$f ni [dict get $allowed $d]} { lappend bad $d=$f }
    }
    set bad
} -result {}

test sizing-access-fingers {ax1 and ax2 have two equal fingers each} -body {
    load_sizing
    list $::sizing::ax1_nf $::sizing::ax2_nf [expr {$::sizing::ax1_w == $::sizing::ax2_w}]
} -result {2 2 1}

test sizing-scaling {pu, pd, ax sizes are S * W0 and S * 0.15 snapped to 5 nm} -body {
    load_sizing
    set snap {x {expr {round($x / 0.005) * 0.005}}}
    set bad {}
    foreach {d S W0} [list pu1 $::sizing::S_inv $::sizing::W0pu pu2 $::sizing::S_inv $::sizing::W0pu \
                         pd1 $::sizing::S_inv $::sizing::W0pd pd2 $::sizing::S_inv $::sizing::W0pd \
                         ax1 $::sizing::S_acc $::sizing::W0ax ax2 $::sizing::S_acc $::sizing::W0ax] {
        if {abs([apply $snap [expr {$S * $W0}]] - [set ::sizing::${d}_w]) > 1e-9} { lappend bad ${d}_w }
        if {abs([apply $snap [expr {$S * 0.15}]] - [set ::sizing::${d}_l]) > 1e-9} { lappend bad ${d}_l }
    }
    set bad
} -result {}

# --- the checks themselves ------------------------------------------------------------------------
test sizing-grid-past {a size 1 nm off the grid is refused, one on it passes} -body {
    list [on_grid 0.171] [on_grid 0.1725] [on_grid 0.170] [on_grid 0.42]
} -result {0 0 1 1}

test sizing-garbled {a sizing file with a garbled number fails to load or to check} -body {
    set f [makeFile {namespace eval sizing { variable devices ax1; variable ax1_w 0.4x2 }} bad_sizing.tcl]
    load_sizing $f
    on_grid $::sizing::ax1_w
} -returnCodes error -match glob -result *

cleanupTests
