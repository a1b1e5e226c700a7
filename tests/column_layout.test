# ==================================================================================================
# column_layout.test -- sleep_footer and bcam_column drawn over the footer's range
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
# Every folder of the test is under this one, which cleanupTests removes.
set scratch  [file join [temporaryDirectory] column_layout_test]
file delete -force $scratch
makeDirectory column_layout_test

# --- drawing --------------------------------------------------------------------------------------

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the committed sizing with the values of CHANGES (name value ...) in place of its own
proc sizing_with {changes} {
    set text [slurp [file join $::root design sizing.tcl]]
    foreach {name value} $changes {
        set pattern "(\n    variable $name +)\[^\n\]+"
        if {![regexp $pattern $text]} { error "no $name in design/sizing.tcl" }
        regsub $pattern $text "\\1$value" text
    }
    return $text
}

# CELL's generator in a scratch folder of its own with TEXT as its sizing file and the .mag files
# of SUBCELLS in its build/mag, drawn by Magic as the Makefile runs it. Magic's exit status is
# ignored: the log and the files written are judged.
proc draw {name cell text {subcells {}}} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir [file join $dir layout] [file join $dir design] [file join $dir build mag]
    file copy [file join $::root layout $cell.tcl] [file join $dir layout]
    spit [file join $dir design sizing.tcl] $text
    foreach mag $subcells { file copy $mag [file join $dir build mag] }
    set here [pwd]
    cd [file join $dir build mag]
    catch {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $dir layout $cell.tcl] \
            < /dev/null >& [file join $dir magic.log]
    }
    cd $here
    return $dir
}

proc mag_of {dir cell} { return [file join $dir build mag $cell.mag] }

# 1 if DIR holds a non-empty .mag and .gds of CELL
proc written {dir cell} {
    set mag [mag_of $dir $cell]
    set gds [file join $dir build gds $cell.gds]
    return [expr {[file exists $mag] && [file size $mag] > 0
                  && [file exists $gds] && [file size $gds] > 0}]
}

# --- checks ---------------------------------------------------------------------------------------

# lines of a Magic log that fail a layout: a parameter raised to the kit's minimum, or an error
proc log_faults {path} {
    if {![file exists $path]} { error "no Magic log $path" }
    set faults {}
    foreach line [split [slurp $path] \n] {
        if {[string match "*must be >=*" $line]
                || [regexp -nocase {^error|invalid command|can't read} $line]} {
            lappend faults $line
        }
    }
    return $faults
}

# FIXED_BBOX {x1 y1 x2 y2} of a .mag file, in um (a unit is 5 nm at magscale 1 2)
proc fixed_bbox {path} {
    set text [slurp $path]
    if {![regexp -line {^string FIXED_BBOX (.*)$} $text -> box]} { error "$path: no FIXED_BBOX" }
    return [lmap v $box { expr {$v * 5 / 1000.0} }]
}

# x extent {x1 x2} in um of every rect of a .mag file
proc rect_x {path} {
    set xs {}
    foreach {- x1 x2} [regexp -all -inline -line {^rect (-?[0-9]+) -?[0-9]+ (-?[0-9]+) -?[0-9]+$} \
            [slurp $path]] {
        lappend xs $x1 $x2
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] * 5 / 1000.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] * 5 / 1000.0}]]
}

# section names of a .mag file (its layers)
proc mag_layers {path} {
    set layers {}
    foreach {- name} [regexp -all -inline -line {^<< ([a-z0-9_]+) >>$} [slurp $path]] {
        lappend layers $name
    }
    return $layers
}

# --- the bitcell under every footer ---------------------------------------------------------------

set cell_dir [draw bitcell bcam_cell [slurp [file join $::root design sizing.tcl]]]
set cell_mag [mag_of $cell_dir bcam_cell]

test column-bitcell-drawn {the bitcell of the committed sizing draws cleanly} -body {
    list [written $cell_dir bcam_cell] [log_faults [file join $cell_dir magic.log]]
} -result {1 {}}

# --- the corners of the footer's range ------------------------------------------------------------

set corners {}
foreach flavour {nfet_01v8 nfet_01v8_lvt} {
    foreach w {0.5 6.0} {
        foreach nf {10 60} {
            set name footer_${flavour}_${w}_$nf
            set text [sizing_with [list footer_flavour $flavour footer_w $w footer_nf $nf]]
            lappend corners $flavour $w $nf [draw $name sleep_footer $text [list $cell_mag]]
        }
    }
}

test column-footer-corners {every corner of the footer's range draws, cleanly} -body {
    set out {}
    foreach {flavour w nf dir} $corners {
        lappend out [list $flavour $w $nf [written $dir sleep_footer] \
            [log_faults [file join $dir magic.log]]]
    }
    set out
} -result [list {nfet_01v8 0.5 10 1 {}} {nfet_01v8 0.5 60 1 {}} {nfet_01v8 6.0 10 1 {}} \
    {nfet_01v8 6.0 60 1 {}} {nfet_01v8_lvt 0.5 10 1 {}} {nfet_01v8_lvt 0.5 60 1 {}} \
    {nfet_01v8_lvt 6.0 10 1 {}} {nfet_01v8_lvt 6.0 60 1 {}}]

test column-footer-width {every footer is exactly as wide as the bitcell, and draws inside it} -body {
    lassign [fixed_bbox $cell_mag] - - cell_w -
    set out {}
    foreach {flavour w nf dir} $corners {
        lassign [fixed_bbox [mag_of $dir sleep_footer]] x1 - x2 -
        lassign [rect_x [mag_of $dir sleep_footer]] r1 r2
        lappend out [expr {$x1 == 0 && $x2 == $cell_w && $r1 >= 0 && $r2 <= $cell_w}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test column-footer-grows {the footer grows with the finger width and the number of fingers} -body {
    set height [dict create]
    foreach {flavour w nf dir} $corners {
        dict set height $flavour $w $nf [lindex [fixed_bbox [mag_of $dir sleep_footer]] 3]
    }
    set out {}
    dict for {flavour hs} $height {
        lappend out [expr {[dict get $hs 0.5 10] < [dict get $hs 0.5 60]
                           && [dict get $hs 0.5 60] < [dict get $hs 6.0 60]
                           && [dict get $hs 0.5 10] < [dict get $hs 6.0 10]}]
    }
    set out
} -result {1 1}

test column-footer-flavour {the footer is drawn lvt exactly when its flavour is lvt} -body {
    set out {}
    foreach {flavour w nf dir} $corners {
        set layers [mag_layers [mag_of $dir sleep_footer]]
        lappend out [expr {"nmos" in $layers}] [expr {"nmoslvt" in $layers}]
    }
    set out
} -result {1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1}

# --- fingers that are no multiple of ten ----------------------------------------------------------

test column-footer-three {a footer of three fingers draws, cleanly} -body {
    set dir [draw footer_3 sleep_footer [sizing_with {footer_nf 3}] [list $cell_mag]]
    list [written $dir sleep_footer] [log_faults [file join $dir magic.log]] \
        [regexp {sleep_footer: .* 3 fingers in 1 x 3} [slurp [file join $dir magic.log]]]
} -result {1 {} 1}

# --- sizes the footer refuses ---------------------------------------------------------------------

# the footer's error line, and whether a .mag or a .gds was written
proc refused {name changes} {
    set dir [draw $name sleep_footer [sizing_with $changes] [list $::cell_mag]]
    set text [slurp [file join $dir magic.log]]
    set line [expr {[regexp -line {sleep_footer layout: .*$} $text line] ? $line : ""}]
    return [list $line [file exists [mag_of $dir sleep_footer]] \
        [file exists [file join $dir build gds sleep_footer.gds]]]
}

test column-footer-narrow {a finger narrower than the kit's least is refused, by its value} -body {
    refused narrow {footer_w 0.3}
} -result {{sleep_footer layout: footer_w 0.3 um is below the 0.42 um of nfet_01v8_lvt} 0 0}

test column-footer-off-grid {a finger width off the 5 nm grid is refused, by its value} -body {
    refused off_grid {footer_w 2.0025}
} -result {{sleep_footer layout: footer_w 2.0025 um is not on the 5 nm grid} 0 0}

test column-footer-no-fingers {no fingers, or part of one, is refused, by its value} -body {
    list [lindex [refused nf_0 {footer_nf 0}] 0] [lindex [refused nf_half {footer_nf 2.5}] 0]
} -result [list {sleep_footer layout: footer_nf 0 is not a whole number of fingers} \
    {sleep_footer layout: footer_nf 2.5 is not a whole number of fingers}]

test column-footer-no-bitcell {a footer with no bitcell beside it is refused} -body {
    set dir [draw no_bitcell sleep_footer [sizing_with {}]]
    list [regexp {no .*bcam_cell.mag \(draw bcam_cell first\)} [slurp [file join $dir magic.log]]] \
        [file exists [mag_of $dir sleep_footer]]
} -result {1 0}

# --- the column -----------------------------------------------------------------------------------

set footer_mag [mag_of [lindex $corners 3] sleep_footer]
set column_dir [draw column bcam_column [sizing_with {footer_flavour nfet_01v8 footer_w 0.5
    footer_nf 10}] [list $cell_mag $footer_mag]]
set column_mag [mag_of $column_dir bcam_column]

test column-drawn {the column draws cleanly, with its labels on metal} -body {
    set text [slurp [file join $column_dir magic.log]]
    list [written $column_dir bcam_column] [log_faults [file join $column_dir magic.log]] \
        [regexp {Moving label} $text]
} -result {1 {} 0}

test column-instances {xf0 at the foot, then xr0 to xr15 upwards, odd rows mirrored} -body {
    set out {}
    foreach line [split [slurp $column_mag] \n] {
        regexp {^use \S+ +(\S+)$} $line -> id
        if {[regexp {^transform -?[0-9]+ 0 0 0 (-?[0-9]+) (-?[0-9]+)$} $line -> e f]} {
            lappend out $id [expr {$e < 0 ? "mirrored" : "upright"}] $f
        }
    }
    lassign [fixed_bbox $cell_mag] - - - cell_h
    lassign [fixed_bbox $footer_mag] - - - footer_h
    # rows from the transforms' offsets, in 5 nm units at magscale 1 2
    set rows {}
    foreach {id way f} $out {
        if {$id eq "xf0"} { lappend rows $id $way $f; continue }
        set bottom [expr {$way eq "mirrored" ? $f * 0.005 - $cell_h : $f * 0.005}]
        lappend rows $id $way [expr {round(($bottom - $footer_h) / $cell_h)}]
    }
    set rows
} -result [list xf0 upright 0 xr0 upright 0 xr1 mirrored 1 xr2 upright 2 xr3 mirrored 3 \
    xr4 upright 4 xr5 mirrored 5 xr6 upright 6 xr7 mirrored 7 xr8 upright 8 xr9 mirrored 9 \
    xr10 upright 10 xr11 mirrored 11 xr12 upright 12 xr13 mirrored 13 xr14 upright 14 \
    xr15 mirrored 15]

test column-labels {every port and vgnd0 is labelled on metal in the column} -body {
    set labels [dict create]
    foreach {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} \
            [slurp $column_mag]] {
        dict set labels $name $layer
    }
    set names {bl blb sl slb}
    for {set i 15} {$i >= 0} {incr i -1} { lappend names wl\[$i\] }
    for {set i 15} {$i >= 0} {incr i -1} { lappend names ml\[$i\] }
    lappend names wake vdd vss vgnd0
    lmap name $names {
        expr {[dict exists $labels $name] && [dict get $labels $name] in {metal1 metal2}}
    }
} -result [lrepeat 40 1]

test column-groups {a column of more than one footer group is refused, by its value} -body {
    set dir [draw groups bcam_column [sizing_with {cells_per_footer 8}] \
        [list $cell_mag $footer_mag]]
    list [regexp {bcam_column layout: cells_per_footer 8 not drawn} \
            [slurp [file join $dir magic.log]]] \
        [file exists [mag_of $dir bcam_column]]
} -result {1 0}

cleanupTests
