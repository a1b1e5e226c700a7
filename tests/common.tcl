# tests/common.tcl -- shared set-up for tests/*.test: the project root and the sizing.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::root [file normalize [file join [file dirname [info script]] ..]]

# Source a sizing file into a fresh namespace ::sizing; returns its device list.
proc load_sizing {{path ""}} {
    if {$path eq ""} { set path [file join $::root design sizing.tcl] }
    catch {namespace delete ::sizing}
    uplevel #0 [list source $path]
    return $::sizing::devices
}

# True when x (um) is a whole number of 5 nm steps.
proc on_grid {x} {
    set n [expr {$x / 0.005}]
    return [expr {abs($n - round($n)) < 1e-6}]
}
