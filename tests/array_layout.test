# ==================================================================================================
# array_layout.test -- bcam16x16 drawn from the column and stub periphery cells
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
# Every folder of the test is under this one, which cleanupTests removes.
set scratch  [file join [temporaryDirectory] array_layout_test]
file delete -force $scratch
makeDirectory array_layout_test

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

# CELL's generator in a scratch folder of its own with the committed sizing and the .mag files of
# SUBCELLS (name text ...) in its build/mag, drawn by Magic as the Makefile runs it. Magic's exit
# status is ignored: the log and the files written are judged.
proc draw {name cell {subcells {}}} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir [file join $dir layout] [file join $dir design] [file join $dir build mag]
    file copy [file join $::root layout $cell.tcl] [file join $dir layout]
    file copy [file join $::root design sizing.tcl] [file join $dir design]
    foreach {sub text} $subcells { spit [file join $dir build mag $sub.mag] $text }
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

# --- stub periphery cells -------------------------------------------------------------------------
# An ml_sense and an sl_driver that hold only the edges of the floor plan, in nm. Each piece is
# named, so that a case can move or drop one. The base stubs sit exactly at the limits that the
# generator checks: the sense's match m1 is 140 nm from its left edge, and the driver's s line
# starts 140 nm above its bottom edge, over the column's vgnd line.

set sense_pieces {
    vss     {metal1 0 0 3000 310}
    vdd     {metal1 0 5130 3000 5440}
    ml      {metal1 0 1505 1000 1745}
    match   {metal1 140 3700 340 3900}
    well    {nwell 0 4200 3000 5620}
    mlpre_b {metal2 1800 0 2060 5440}
    wake    {metal2 2400 0 2660 5440}
}
set sense_labels {
    ml      {metal1 500 1625}
    mlpre_b {metal2 1930 2720}
    wake    {metal2 2530 2720}
    match   {metal1 240 3800}
    vdd     {metal1 100 5285}
    vss     {metal1 100 155}
}
set driver_pieces {
    vss     {metal1 0 0 3570 310}
    vdd     {metal1 0 2690 3570 3000}
    se      {metal1 0 1500 3570 1740}
    bl      {metal2 610 0 870 3000}
    blb     {metal2 2700 0 2960 3000}
    sl      {metal2 1135 0 1395 1000}
    slb     {metal2 2145 0 2405 1000}
    s       {metal2 1655 140 1915 3000}
    vss_m2  {metal2 3210 0 3470 310}
    vdd_m2  {metal2 100 0 360 3000}
}
set driver_labels {
    bl      {metal2 740 2900}
    blb     {metal2 2830 2900}
    s       {metal2 1785 2900}
    se      {metal1 100 1620}
    vdd     {metal1 100 2845}
    vss     {metal1 100 155}
}

# .mag text of a stub W x H nm with PIECES and LABELS as above, CHANGES (name piece ...) applied
# to PIECES and LABEL_CHANGES to LABELS; an empty piece or label drops it
proc stub {w h pieces labels {changes {}} {label_changes {}} {bbox 1}} {
    foreach {name piece} $changes { dict set pieces $name $piece }
    foreach {name label} $label_changes { dict set labels $name $label }
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set by_layer [dict create]
    dict for {name piece} $pieces {
        if {$piece eq ""} { continue }
        dict lappend by_layer [lindex $piece 0] [lrange $piece 1 end]
    }
    dict for {layer rects} $by_layer {
        append text "<< $layer >>\n"
        foreach r $rects { append text "rect [join [lmap v $r { expr {$v / 5} }] { }]\n" }
    }
    append text "<< labels >>\n"
    dict for {name label} $labels {
        if {$label eq ""} { continue }
        lassign $label layer x y
        set x [expr {$x / 5}]
        set y [expr {$y / 5}]
        append text "rlabel $layer $x $y $x $y 0 $name\n"
    }
    append text "<< properties >>\n"
    if {$bbox} { append text "string FIXED_BBOX 0 0 [expr {$w / 5}] [expr {$h / 5}]\n" }
    append text "<< end >>\n"
    return $text
}

proc sense_stub {args} { stub 3000 5440 $::sense_pieces $::sense_labels {*}$args }
proc driver_stub {args} { stub 3570 3000 $::driver_pieces $::driver_labels {*}$args }

# --- the column under the stubs -------------------------------------------------------------------

set cell_dir   [draw bitcell bcam_cell]
set footer_dir [draw footer sleep_footer [list bcam_cell [slurp [mag_of $cell_dir bcam_cell]]]]
set own [dict create]
foreach {name dir} [list bcam_cell $cell_dir sleep_footer $footer_dir] {
    dict set own $name [slurp [mag_of $dir $name]]
}
set column_dir [draw column bcam_column $own]
dict set own bcam_column [slurp [mag_of $column_dir bcam_column]]

test array-column-drawn {the bitcell, the footer and the column draw cleanly} -body {
    lmap {cell dir} [list bcam_cell $cell_dir sleep_footer $footer_dir bcam_column $column_dir] {
        list [written $dir $cell] [log_faults [file join $dir magic.log]]
    }
} -result {{1 {}} {1 {}} {1 {}}}

# The array in a folder NAME, with the project's own cells (OWN_CHANGES name text ... in their
# place) and SENSE and DRIVER as the stubs; an empty text leaves that .mag out.
proc draw_array {name sense driver {own_changes {}}} {
    set subcells [dict merge $::own [dict create ml_sense $sense sl_driver $driver] $own_changes]
    dict for {cell text} $subcells {
        if {$text eq ""} { dict unset subcells $cell }
    }
    return [draw $name bcam16x16 $subcells]
}

# the generator's error line, and whether a .mag or a .gds was written
proc refused {name sense driver {own_changes {}}} {
    set dir [draw_array $name $sense $driver $own_changes]
    set text [slurp [file join $dir magic.log]]
    set line [expr {[regexp -line {bcam16x16 layout: .*$} $text line] ? $line : ""}]
    return [list $line [file exists [mag_of $dir bcam16x16]] \
        [file exists [file join $dir build gds bcam16x16.gds]]]
}

# --- the array from the base stubs ----------------------------------------------------------------

set array_dir [draw_array base [sense_stub] [driver_stub]]
set array_mag [mag_of $array_dir bcam16x16]

test array-drawn {the array draws cleanly from the base stubs, and prints its size} -body {
    set text [slurp [file join $array_dir magic.log]]
    list [written $array_dir bcam16x16] [log_faults [file join $array_dir magic.log]] \
        [regexp {Moving label} $text] [regexp -line {^bcam16x16: 60.12 um x 96.805 um$} $text]
} -result {1 {} 0 1}

test array-instances {columns abut, drivers sit on them, senses follow the rows} -body {
    set out {}
    foreach line [split [slurp $array_mag] \n] {
        regexp {^use \S+ +(\S+)$} $line -> id
        if {[regexp {^transform (-?[0-9]+) 0 (-?[0-9]+) 0 (-?[0-9]+) (-?[0-9]+)$} $line \
                -> a c e f]} {
            dict set out $id [list $a $c $e $f]
        }
    }
    # bottom-left corners in nm from the transforms (5 nm units), mirrored cells from their top
    set bad {}
    for {set j 0} {$j < 16} {incr j} {
        foreach {id x y} [list xcol$j [expr {$j * 3570}] 0 xsl$j [expr {$j * 3570}] 93805] {
            if {[dict get $out $id] ne [list 1 [expr {$x / 5}] 1 [expr {$y / 5}]]} {
                lappend bad $id [dict get $out $id]
            }
        }
    }
    for {set i 0} {$i < 16} {incr i} {
        set y [expr {6765 + $i * 5440 + ($i % 2 ? 5440 : 0)}]
        set want [list 1 11424 [expr {$i % 2 ? -1 : 1}] [expr {$y / 5}]]
        if {[dict get $out xsense$i] ne $want} { lappend bad xsense$i [dict get $out xsense$i] }
    }
    list [dict size $out] $bad
} -result {48 {}}

# port labels of a .mag file, {index name layer x y} in the order of their indices, in nm
proc ports_of {path} {
    set ports {}
    foreach {- layer x y name index} [regexp -all -inline -line \
            {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ [0-9]+ (\S+)\nport ([0-9]+) } \
            [slurp $path]] {
        lappend ports [list $index $name $layer [expr {$x * 5}] [expr {$y * 5}]]
    }
    return [lsort -integer -index 0 $ports]
}

test array-port-order {the array's ports are numbered in the order of its signoff entry} -body {
    set toml [slurp [file join $::root signoff bcam16.toml]]
    regexp {name\s*=\s*"bcam16x16"\s*\n[^\[]*?ports\s*=\s*"([^"]+)"} $toml -> order
    set ports [ports_of $array_mag]
    list [llength $ports] [expr {[join [lmap p $ports { lindex $p 1 }]] eq $order}] \
        [expr {[lmap p $ports { lindex $p 0 }] eq [lmap k [lsearch -all $order *] { incr k }]}]
} -result {85 1 1}

test array-port-places {wl at the left edge, match on its sense, the top pins on the drivers} -body {
    set at [dict create]
    foreach p [ports_of $array_mag] {
        lassign $p - name layer x y
        dict set at $name [list $layer $x $y]
    }
    # rows from the column's own labels: wl 3790 nm up an upright row, match 3800 nm in its sense
    list [dict get $at wl\[0\]] [dict get $at wl\[1\]] [dict get $at match\[0\]] \
        [dict get $at match\[1\]] [dict get $at s\[15\]] [dict get $at bl\[1\]] \
        [dict get $at blb\[0\]] [dict get $at se] [dict get $at mlpre_b]
} -result [list {metal1 70 10555} {metal1 70 13855} {metal1 57360 10565} {metal1 57360 13845} \
    {metal2 55335 96705} {metal2 4310 96705} {metal2 2830 96705} {metal1 100 95425} \
    {metal2 59050 9485}]

test array-joins {m2 from every column's vdd strap to its top edge, and the wake join} -body {
    set text [slurp $array_mag]
    regexp {<< metal2 >>\n((?:rect [^\n]*\n)*)} $text -> rects
    # the top cell's m2 beyond its 140 nm label squares (28 units of 5 nm)
    set long {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline -line {^rect (\S+) (\S+) (\S+) (\S+)$} $rects] {
        if {$y2 - $y1 > 28 || $x2 - $x1 > 28} {
            lappend long [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * 5} }]
        }
    }
    set vdd [lsearch -all -inline -index 3 $long 93805]
    list [llength $vdd] [lindex $vdd 0] [lindex $vdd end] \
        [lsearch -all -inline -not -index 3 $long 93805]
} -result {16 {100 88530 360 93805} {53650 88530 53910 93805}\
    {{59520 795 59780 6765} {57120 465 59780 795}}}

# --- pitches --------------------------------------------------------------------------------------

test array-sense-tall {a sense 5 nm taller or shorter than the row is refused} -body {
    list [refused sense_tall [stub 3000 5445 $sense_pieces $sense_labels] [driver_stub]] \
        [refused sense_short [stub 3000 5435 $sense_pieces $sense_labels] [driver_stub]]
} -result {{{bcam16x16 layout: ml_sense is 5445 nm tall, the row of bcam_cell 5440 nm} 0 0}\
{{bcam16x16 layout: ml_sense is 5435 nm tall, the row of bcam_cell 5440 nm} 0 0}}

test array-driver-wide {a driver 5 nm wider or narrower than the column is refused} -body {
    list [lindex [refused driver_wide [sense_stub] \
            [stub 3575 3000 $driver_pieces $driver_labels]] 0] \
        [lindex [refused driver_narrow [sense_stub] \
            [stub 3565 3000 $driver_pieces $driver_labels]] 0]
} -result {{bcam16x16 layout: sl_driver is 3575 nm wide, the column 3570 nm}\
{bcam16x16 layout: sl_driver is 3565 nm wide, the column 3570 nm}}

test array-column-row {a column whose row label is 5 nm off its row is refused} -body {
    set column [dict get $own bcam_column]
    regexp -line {^rlabel metal1 (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ 0 wl\[4\]$} $column \
        line x y
    set moved "rlabel metal1 $x [incr y] $x $y 0 wl\[4\]"
    set column [string map [list $line $moved] $column]
    set want "bcam_column: wl\[4\] at y [expr {$y * 5}] nm, row 4 of bcam_cell puts it at\
        [expr {$y * 5 - 5}] nm"
    expr {[lindex [refused column_row [sense_stub] [driver_stub] [list bcam_column $column]] 0]
          eq "bcam16x16 layout: $want"}
} -result 1

# --- the sense's left edge ------------------------------------------------------------------------

test array-sense-near-edge {sense m1 135 nm from its left edge, beside the row's wl, is refused} -body {
    refused sense_near [sense_stub {match {metal1 135 3700 335 3900}} {match {metal1 235 3800}}] \
        [driver_stub]
} -result {{bcam16x16 layout: ml_sense: m1 at x 135-335 nm, y 3700-3900 nm lies within 140 nm of\
its left edge outside the rails and ml} 0 0}

test array-sense-ml-short {a sense ml that starts 5 nm in from its left edge is refused} -body {
    lindex [refused sense_ml [sense_stub {ml {metal1 5 1505 1000 1745}}] [driver_stub]] 0
} -result {bcam16x16 layout: ml_sense: no m1 at its left edge over the row's ml (y 1505-1745 nm)}

test array-sense-well {a sense n-well 5 nm short of the row's n-well is refused} -body {
    lindex [refused sense_well [sense_stub {well {nwell 0 4205 3000 5620}}] [driver_stub]] 0
} -match glob -result {bcam16x16 layout: ml_sense: its n-well does not cover the row's n-well (y *-5620 nm)*}

test array-sense-wake {a wake line 5 nm short of the sense's top edge is refused} -body {
    lindex [refused sense_wake [sense_stub {wake {metal2 2400 0 2660 5435}}] [driver_stub]] 0
} -result {bcam16x16 layout: ml_sense: wake is no straight m2 line from its bottom to its top edge}

# --- the driver's bottom edge ---------------------------------------------------------------------

test array-driver-vgnd {driver m2 135 nm above the column's vgnd line is refused} -body {
    lindex [refused driver_vgnd [sense_stub] [driver_stub {s {metal2 1655 135 1915 3000}}]] 0
} -result {bcam16x16 layout: sl_driver: m2 at x 1655-1915 nm comes within 140 nm of the column's\
vgnd line (x 1655-1915 nm) at its bottom edge}

test array-driver-strap {a driver vdd strap that starts 5 nm above its bottom edge is refused} -body {
    lindex [refused driver_strap [sense_stub] [driver_stub {vdd_m2 {metal2 100 5 360 3000}}]] 0
} -result {bcam16x16 layout: sl_driver: no m2 at its bottom edge over the column's vdd strap (x 100-360 nm)}

test array-driver-bl {a bl line broken 5 nm short of the driver's top edge is refused} -body {
    lindex [refused driver_bl [sense_stub] [driver_stub {bl {metal2 610 0 870 2995}}]] 0
} -result {bcam16x16 layout: sl_driver: bl is no straight m2 line from its bottom to its top edge over\
the column's bl line (x 610-870 nm)}

test array-driver-rail {a driver vss rail 5 nm short of its right edge is refused} -body {
    lindex [refused driver_rail [sense_stub] [driver_stub {vss {metal1 0 0 3565 310}}]] 0
} -result {bcam16x16 layout: sl_driver: its bottom edge is not m1 over the whole width (the vss rail)}

# --- missing and garbled subcells -----------------------------------------------------------------

test array-no-sense {an array with no ml_sense.mag is refused} -body {
    lassign [refused no_sense "" [driver_stub]] line mag gds
    list [regexp {^bcam16x16 layout: no .*/build/mag/ml_sense.mag \(draw ml_sense first\)$} $line] \
        $mag $gds
} -result {1 0 0}

test array-no-bbox {a driver with no FIXED_BBOX is refused} -body {
    lindex [refused no_bbox [sense_stub] [driver_stub {} {} 0]] 0
} -match glob -result {bcam16x16 layout: */sl_driver.mag has no FIXED_BBOX at the origin}

test array-no-match {a sense with no match label is refused} -body {
    lindex [refused no_match [sense_stub {} {match {}}] [driver_stub]] 0
} -result {bcam16x16 layout: ml_sense has no label match}

test array-match-li {a sense whose match label is on li is refused} -body {
    lindex [refused match_li [sense_stub {} {match {locali 240 3800}}] [driver_stub]] 0
} -result {bcam16x16 layout: ml_sense: label match is on locali, not on metal1 or metal2}

test array-label-off {a driver label 5 nm too near its line's edge for a label square is refused} -body {
    lindex [refused label_off [sense_stub] [driver_stub {} {s {metal2 1720 2900}}]] 0
} -result {bcam16x16 layout: sl_driver: label s at 1720 2900 nm has no 140 nm square of metal2 under it}

cleanupTests
