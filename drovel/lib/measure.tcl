# ==================================================================================================
# measure.tcl -- what-if runs of an edited sizing
# ==================================================================================================

namespace eval measure {
    # row -> bench, unit, and the factor from the bench's figure to the unit
    variable rows {
        read_snm     {bench read_snm     unit mV factor 1}
        write_margin {bench write_margin unit mV factor 1}
        hold_snm     {bench hold_snm     unit mV factor 1}
        hold_snm_mc  {bench hold_snm_mc  unit mV factor 1}
        standby_cell {bench leak         unit pA factor 1e12}
    }
    # rows of the dict that measure does not run, and why
    variable refused {
        read_snm_mc "the read bench runs no Monte Carlo sample under Drovel"
    }
    variable hold_rows      {hold_snm hold_snm_mc}
    variable default_corner tt_27
    # the kit's least channel length of every flavour the dict allows, um
    variable least_l        0.15
}

# --- arguments ------------------------------------------------------------------------------------

# words of a comma or blank separated LIST
proc measure::words {list} {
    return [lsearch -all -inline -not -exact [split $list ", \t\n"] ""]
}

# rows of TEXT checked against those measure runs; every one of them when TEXT is empty
proc measure::rows_of {spec text} {
    variable rows
    variable refused
    if {$text eq ""} { return [dict keys $rows] }
    set out {}
    foreach row [words $text] {
        if {[dict exists $refused $row]} {
            error "measure: can't run $row: [dict get $refused $row]"
        }
        if {![dict exists $rows $row]} {
            set what [expr {[dict exists $spec rows $row] ? "is not a row of the cell or column"
                            : "is no row"}]
            error "measure: '$row' $what (rows: [join [dict keys $rows] {, }])"
        }
        if {$row ni $out} { lappend out $row }
    }
    if {![llength $out]} { error "measure: --rows names no row" }
    return $out
}

# corners of TEXT checked against the dict's
proc measure::corners_of {spec text} {
    set out {}
    foreach corner [words $text] {
        if {![dict exists $spec corners $corner]} {
            error "measure: '$corner' is no corner of the dict\
                ([join [dict keys [dict get $spec corners]] {, }])"
        }
        if {$corner ni $out} { lappend out $corner }
    }
    if {![llength $out]} { error "measure: --corners names no corner" }
    return $out
}

# --- the sizing -----------------------------------------------------------------------------------

# names of the sizing's variables that the schematics read
proc measure::variables {} {
    set names {}
    foreach device [list {*}$record::cell_devices footer] {
        foreach key {flavour w l nf} { lappend names ${device}_$key }
    }
    lappend names cells_per_footer
    return $names
}

# values of the schematics' variables in the sizing file PATH, dict name -> value
# The file is evaluated in a safe interpreter, so an edited copy can't reach the file system.
proc measure::load {path} {
    if {![file isfile $path]} { error "measure: no sizing file $path" }
    set text [ngspice::read_file $path]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} msg]} {
        interp delete $interp
        error "measure: $path is not a sizing file Tcl can read: $msg"
    }
    set values [dict create]
    foreach name [variables] {
        if {![$interp eval [list info exists ::sizing::$name]]} {
            interp delete $interp
            error "measure: $path sets no $name"
        }
        if {[catch {$interp eval [list set ::sizing::$name]} value]} {
            interp delete $interp
            error "measure: $path: $name is not a plain value: $value"
        }
        dict set values $name $value
    }
    interp delete $interp
    return $values
}

# reason VALUE is not a width or length in um the kit can take, or ""
proc measure::size_fault {value what least} {
    if {[spec::number_fault $value] ne "" || $value <= 0} {
        return "is '$value', not a $what in um"
    }
    if {$value < $least - 1e-9} { return "is $value um, under the kit's least $what of $least um" }
    set nm [expr {$value * 1000.0}]
    if {abs($nm - 5 * round($nm / 5)) > 1e-6} { return "is $value um, off the 5 nm grid" }
    return ""
}

# the sizing file PATH checked, every variable the schematics read; returns {sizes footer per},
# sizes as dict device -> {flavour w l nf}, the footer as {flavour w l nf}
proc measure::sizing {spec path} {
    variable least_l
    set values [load $path]
    set positions [dict merge $record::positions {footer footer}]
    set sizes [dict create]
    dict for {device position} $positions {
        set flavour [dict get $values ${device}_flavour]
        set allowed [dict get $spec flavours $position]
        if {$flavour ni $allowed} {
            error "measure: ${device}_flavour is '$flavour', not one of the dict's $position\
                flavours ([join $allowed {, }])"
        }
        set w [dict get $values ${device}_w]
        set l [dict get $values ${device}_l]
        set nf [dict get $values ${device}_nf]
        set why [size_fault $w width $spec::min_w]
        if {$why ne ""} { error "measure: ${device}_w $why" }
        set least [expr {$flavour eq "pfet_01v8_lvt" ? $spec::lvt_min_l : $least_l}]
        set why [size_fault $l length $least]
        if {$why ne ""} { error "measure: ${device}_l $why" }
        if {[spec::number_fault $nf integer] ne "" || $nf < 1} {
            error "measure: ${device}_nf is '$nf', not a whole number of fingers"
        }
        dict set sizes $device [list $flavour $w $l $nf]
    }
    set footer [dict get $sizes footer]
    dict unset sizes footer

    # cells per footer
    set per [dict get $values cells_per_footer]
    set cells [dict get $spec column_cells]
    if {[spec::number_fault $per integer] ne "" || $per < 1 || $cells % $per} {
        error "measure: cells_per_footer is '$per', not a divisor of the $cells cells of a column"
    }
    return [list $sizes $footer $per]
}

# --- runs -----------------------------------------------------------------------------------------

# runs of ROWS at CORNERS (every row's worst corner in HEADER and tt_27 when CORNERS is empty):
# a list of {row corner seed}, and the lines of the pairs that are not run
proc measure::plan {spec header rows corners} {
    variable default_corner
    set runs {}
    set skipped {}
    foreach row $rows {
        set at $corners
        if {![llength $at]} {
            if {[dict exists $header figures $row corner]} {
                lappend at [dict get $header figures $row corner]
            }
            if {$default_corner ni $at} { lappend at $default_corner }
        }
        set seed ""
        if {$row eq "hold_snm_mc"} {
            if {![dict exists $header figures hold_snm_mc seed]} {
                error "measure: the committed sizing names no hold_snm_mc sample to run"
            }
            set seed [dict get $header figures hold_snm_mc seed]
        }
        set judged [expr {[dict exists $spec rows $row] ? [spec::row_corners $spec $row]
                          : [dict keys [dict get $spec corners]]}]
        foreach corner $at {
            if {$corner ni $judged} {
                lappend skipped [format "  %-13s %-7s not run, not a corner of the row" $row $corner]
                continue
            }
            lappend runs [list $row $corner $seed]
        }
    }
    return [list $runs $skipped]
}

proc measure::progress {done total} {
    puts stderr "measure: $done of $total runs done"
}

# --- report ---------------------------------------------------------------------------------------

# text of one figure in UNIT
proc measure::number {value unit} {
    if {$unit eq "pA"} { return [format "%.4g %s" $value $unit] }
    return [format "%.1f %s" $value $unit]
}

# report line of ROW at CORNER with VALUE in the row's unit, or "lost" with NOTE saying why
# The margin is positive when the limit is met, in the unit and as a percentage of the limit.
proc measure::line {spec row corner value {note ""}} {
    variable rows
    set unit [dict get $rows $row unit]
    set judged [expr {[dict exists $spec rows $row]
                      && [dict get $spec rows $row sense] in {min max}}]
    if {!$judged} {
        set limit none
        set margin -
        set verdict "no limit (not a row of the dict)"
    } else {
        set sense [dict get $spec rows $row sense]
        set bound [dict get $spec rows $row limit]
        set limit "$sense [format %g $bound] $unit"
        if {$value eq "lost"} {
            set margin -
            set verdict "not met"
        } else {
            if {[spec::number_fault $value] ne ""} {
                error "measure: $row at $corner: '$value' is not a number"
            }
            set m [expr {$sense eq "min" ? $value - $bound : $bound - $value}]
            set percent [expr {$bound == 0 ? "" : [format " (%+.1f%%)" \
                [expr {100.0 * $m / abs($bound)}]]}]
            set margin [format "%+.1f %s%s" $m $unit $percent]
            set verdict [expr {$m >= 0 ? "met" : "not met"}]
        }
    }
    set figure [expr {$value eq "lost" ? "lost data" : [number $value $unit]}]
    set out [format "  %-13s %-7s %-12s %-13s %-22s %s" $row $corner $figure $limit $margin \
        $verdict]
    if {$note ne ""} { append out ", $note" }
    return $out
}

# --- the command ----------------------------------------------------------------------------------

# the edited sizing file SIZING run at the ROWS and CORNERS texts (empty for the defaults) under
# BASE/DIGEST, WORKERS runs at once; returns the report's lines
proc measure::run {sizing rows_text corners_text base workers} {
    variable rows
    variable hold_rows
    set spec [spec::read [file join $sweep::root spec bcam16.dict]]
    set header [record::figures_of [file join $sweep::root design sizing.tcl]]
    set asked [rows_of $spec $rows_text]
    set corners [expr {$corners_text eq "" ? {} : [corners_of $spec $corners_text]}]
    lassign [plan $spec $header $asked $corners] runs skipped
    lassign [measure::sizing $spec $sizing] sizes footer per
    # The sizing's cells per footer replaces the dict's, because the leakage deck builds its
    # column group from the dict's while the column netlist is built from the sizing's.
    dict set spec cells_per_footer $per

    # netlists from the copy
    set digest [record::sizing_digest $sizing]
    set dir [file join $base $digest]
    file delete -force $dir
    file mkdir $dir
    set copy [file join $dir sizing.tcl]
    file copy -force $sizing $copy
    set netlist [netlist::xschem bcam_cell $copy $dir]
    set data [dict create name measure sizes $sizes footer $footer netlist $netlist \
        text [ngspice::read_file $netlist]]
    set on_column 0
    foreach r $runs {
        if {[lindex $r 0] in $hold_rows} { set on_column 1 }
    }
    if {$on_column} {
        set column [netlist::column $copy [file join $dir column]]
        dict set data column $column
        dict set data column_text [ngspice::read_file $column]
    }

    # runs
    set jobs {}
    foreach r $runs {
        lassign $r row corner seed
        lappend jobs [lindex [sweep::job $spec [dict get $rows $row bench] $data $corner $dir \
            $seed] 1]
    }
    set outputs [ngspice::run_all $jobs $workers measure::progress]

    # report
    set samples [dict get $spec rows hold_snm_mc samples]
    set lines [list "drovel measure: $sizing, sizing digest $digest, runs under $dir" \
        [format "  %-13s %-7s %-12s %-13s %-22s %s" ROW CORNER FIGURE LIMIT MARGIN VERDICT]]
    foreach r $runs j $jobs output $outputs {
        lassign $r row corner seed
        set bench [dict get $rows $row bench]
        set figures [sweep::figures $spec $bench $output [dict get $j dir]]
        set note ""
        if {$seed ne ""} {
            set least [expr {$corner eq [dict get $header figures $row corner]
                             ? "the committed sizing's least" : "one"}]
            set note "seed $seed only, $least of $samples samples"
        }
        if {[dict exists $figures lost]} {
            set why [dict get $figures lost]
            if {$note ne ""} { set why "$note; $why" }
            lappend lines [line $spec $row $corner lost $why]
            continue
        }
        set value [expr {$bench eq "leak" ? [dict get $figures standby]
                         : [dict get $figures figure]}]
        lappend lines [line $spec $row $corner \
            [expr {$value * [dict get $rows $row factor]}] $note]
    }
    lappend lines {*}$skipped
    lappend lines "These figures are measured on the schematic (xschem netlists) and are not\
        signed off;" "only signoff on the extracted netlists signs a figure off."
    return $lines
}
