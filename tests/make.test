# ==================================================================================================
# make.test -- netlists and layouts never start a sizing
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

proc dry_run {targets} {
    return [exec make -n -B -C $::root {*}$targets 2>@1]
}

test make-no-sizing {make -n -B netlists layout runs xschem and Magic and no drovel} -body {
    set out [dry_run {netlists layout}]
    list [regexp {xschem } $out] [regexp {magic } $out] [regexp {drovel} $out]
} -result {1 1 0}

test make-prereqs {the netlist and the layout depend on their source and design/sizing.tcl only} -body {
    set out [exec make -p -n -C $::root build/netlist/bcam_cell.spice build/gds/bcam_cell.gds 2>@1]
    set deps {}
    foreach line [split $out \n] {
        if {[regexp {^(build/(?:netlist|gds)/bcam_cell\.(?:spice|gds)):\s*(.*)$} $line -> t d]} {
            dict set deps $t [lsort $d]
        }
    }
    lsort -stride 2 $deps
} -result [list build/gds/bcam_cell.gds {design/sizing.tcl layout/bcam_cell.tcl} build/netlist/bcam_cell.spice {design/sizing.tcl xschem/bcam_cell.sch xschem/bcam_cell.sym}]

test make-cells-per-footer {the column's cells per footer in the sizing equal the dict's} -body {
    source [file join $::root drovel lib spec.tcl]
    set spec [spec::read [file join $::root spec bcam16.dict]]
    load_sizing
    expr {$::sizing::cells_per_footer == [dict get $spec cells_per_footer]}
} -result 1

cleanupTests
