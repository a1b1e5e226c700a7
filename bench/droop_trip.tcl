#!/usr/bin/env tclsh
# ==================================================================================================
# droop_trip.tcl -- DC trip points of ml_sense and the droop margin
# ==================================================================================================
# Runs after each run of bench/droop.sp, in the project's root, with SIGNOFF_DIR the run's folder.

namespace eval droop_trip {
    variable step 0.001
}

# --- run's files ----------------------------------------------------------------------------------

proc droop_trip::slurp {path} {
    if {![file readable $path]} { error "droop_trip: can't read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# lines of the run's deck up to its .include of the cells, and the deck's vdd
proc droop_trip::header {deck_text dir} {
    set out {}
    set vdd ""
    foreach line [split $deck_text \n] {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> v]} { set vdd $v }
        if {[regexp -nocase {^\s*\.include\s+"?cells\.spice"?\s*$} $line]} {
            lappend out ".include \"[file join $dir cells.spice]\""
            if {![string is double -strict $vdd] || $vdd <= 0} {
                error "droop_trip: the run's deck sets no vdd before its cells"
            }
            return [list $out $vdd]
        }
        lappend out $line
    }
    error "droop_trip: the run's deck has no .include of cells.spice"
}

# value of NAME as the run printed it, "name = value"
proc droop_trip::printed {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} {
        error "droop_trip: the run printed $name [expr {[llength $found] / 2}] times, not once"
    }
    set v [lindex $found 1]
    if {![string is double -strict $v]} { error "droop_trip: $name = '$v' is not a number" }
    return $v
}

# --- trip deck ------------------------------------------------------------------------------------

# deck sweeping ml of one ml_sense at VDD and at VDD - 0.1 V, precharge and clamp off
proc droop_trip::deck {header vdd} {
    variable step
    set low [expr {$vdd - 0.1}]
    set out [list "* trip points of ml_sense" {*}$header]
    lappend out "Vtdd tdd 0 $vdd" "Vml  ml  0 0" "xsense ml tdd tdd match tdd 0 ml_sense" \
        "Cmatch match 0 5f" ".option gmin=1e-15" ".control" \
        "dc vml 0 $vdd $step" \
        "meas dc trip_nom_v when v(match)=[expr {$vdd / 2}] rise=1" \
        "alter vtdd dc = $low" \
        "dc vml 0 $vdd $step" \
        "meas dc trip_low_v when v(match)=[expr {$low / 2}] rise=1" \
        ".endc" ".end"
    return [join $out \n]\n
}

# --- figures --------------------------------------------------------------------------------------

# trip points and margin, in mV, from the droop run in DIR
proc droop_trip::figures {dir} {
    set run_text [slurp [file join $dir run.log]]
    set ml_min [printed $run_text ml_min_mv]
    lassign [header [slurp [file join $dir run.sp]] [file normalize $dir]] header vdd

    set trip_dir [file join $dir trip]
    file mkdir $trip_dir
    set f [open [file join $trip_dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set f [open [file join $trip_dir trip.sp] w]
    puts -nonewline $f [deck $header $vdd]
    close $f
    set here [pwd]
    cd $trip_dir
    set rc [catch {exec ngspice -b trip.sp > trip.log 2>@1} msg]
    cd $here
    set log [slurp [file join $trip_dir trip.log]]
    if {$rc} { error "droop_trip: ngspice failed in $trip_dir: $msg" }
    return [margin $ml_min [expr {1000 * [printed $log trip_nom_v]}] \
                [expr {1000 * [printed $log trip_low_v]}]]
}

# figures from the least ml ML_MIN and the trip points NOM and LOW, all in mV: the higher trip
# point counts
proc droop_trip::margin {ml_min nom low} {
    set trip [expr {max($nom, $low)}]
    return [list trip_nom_mv $nom trip_low_mv $low trip_mv $trip margin_mv [expr {$ml_min - $trip}]]
}

# --- command line ---------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} { error "droop_trip: SIGNOFF_DIR is not set" }
        foreach {name value} [droop_trip::figures $env(SIGNOFF_DIR)] {
            puts [format "%s = %.4f" $name $value]
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
