# ==================================================================================================
# common.tcl -- shared set-up of the test files
# ==================================================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*
set ::root [file normalize [file join [file dirname [info script]] ..]]

# sizing file into a fresh ::sizing
proc load_sizing {{path ""}} {
    if {$path eq ""} { set path [file join $::root design sizing.tcl] }
    catch {namespace delete ::sizing}
    uplevel #0 [list source $path]
    return $::sizing::devices
}

# sizing of ::sizing as a dict dev -> {flavour w l nf}
proc sizing_dict {} {
    set s [dict create]
    foreach d $::sizing::devices {
        foreach k {flavour w l nf} { dict set s $d $k [set ::sizing::${d}_$k] }
    }
    return $s
}

# on the 5 nm grid
proc on_grid {x} {
    set n [expr {$x / 0.005}]
    return [expr {abs($n - round($n)) < 1e-6}]
}
