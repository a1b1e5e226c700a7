# ==================================================================================================
# sl_driver_layout.test -- sl_driver on the bitcell's pitch, and the sizes refused
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
# Every folder of the test is under this one, which cleanupTests removes.
set scratch  [file join [temporaryDirectory] sl_driver_layout_test]
file delete -force $scratch
makeDirectory sl_driver_layout_test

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

# the committed sizing with the values of CHANGES (name value ...) in place of its own; a value
# of "-" removes the variable
proc sizing_with {changes} {
    set text [slurp [file join $::root design sizing.tcl]]
    foreach {name value} $changes {
        set pattern "(\n    variable $name +)\[^\n\]+"
        if {![regexp $pattern $text]} { error "no $name in design/sizing.tcl" }
        if {$value eq "-"} {
            regsub "\n    variable $name +\[^\n\]+" $text "" text
        } else {
            regsub $pattern $text "\\1$value" text
        }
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

# FIXED_BBOX {x1 y1 x2 y2} of a .mag file, in nm (a unit is 5 nm at magscale 1 2)
proc fixed_bbox {path} {
    set text [slurp $path]
    if {![regexp -line {^magscale 1 2$} $text]} { error "$path: no magscale 1 2" }
    if {![regexp -line {^string FIXED_BBOX (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $text \
            -> x1 y1 x2 y2]} {
        error "$path: no FIXED_BBOX"
    }
    return [lmap v [list $x1 $y1 $x2 $y2] { expr {$v * 5} }]
}

# rects {x1 y1 x2 y2} in nm of the sections LAYERS of a .mag file, or of every section
proc rects {path {layers {}}} {
    set out {}
    set take 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set take [expr {$layers eq "" ? $section ni {labels properties end} : $section in $layers}]
            continue
        }
        if {$take && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> a b c d]} {
            lappend out [lmap v [list $a $b $c $d] { expr {$v * 5} }]
        } elseif {$take && $line ne ""} {
            error "$path: unread line in a layer: $line"
        }
    }
    if {$out eq ""} { error "$path: no rect" }
    return $out
}

# labels {name {layer x y port}} of a .mag file, x and y in nm, port 0 for a plain label
proc labels {path} {
    set out [dict create]
    set last ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ [0-9]+ (\S+)$} $line \
                -> layer x y name]} {
            dict set out $name [list $layer [expr {$x * 5}] [expr {$y * 5}] 0]
            set last $name
        } elseif {$last ne "" && [regexp {^port ([0-9]+) } $line -> index]} {
            dict set out $last [lreplace [dict get $out $last] 3 3 $index]
        }
    }
    return $out
}

# x spans {x1 x2} of the m2 of a .mag file that reaches the height Y, sorted
proc m2_at {path y} {
    set spans {}
    foreach box [rects $path {metal2 via1}] {
        lassign $box x1 y1 x2 y2
        if {$y1 <= $y && $y2 >= $y && [list $x1 $x2] ni $spans} { lappend spans [list $x1 $x2] }
    }
    return [lsort -integer -index 0 $spans]
}

# the least y of the m2 of a .mag file within GAP nm of the x span {A B}
proc m2_lowest_near {path a b gap} {
    set low ""
    foreach box [rects $path {metal2 via1}] {
        lassign $box x1 y1 x2 y2
        if {$x2 > $a - $gap && $x1 < $b + $gap && ($low eq "" || $y1 < $low)} { set low $y1 }
    }
    if {$low eq ""} { error "$path: no m2 near $a .. $b" }
    return $low
}

# --- the checks on made-up input ------------------------------------------------------------------

set fake [file join $scratch fake]
file mkdir $fake
set head "magic\ntech sky130A\nmagscale 1 2\n"

test sl-driver-rects-garbled {a layer line that is no rect fails, and so does a file with none} -body {
    spit [file join $fake garbled.mag] "$head<< metal2 >>\nrect 0 0 52 9x\n<< end >>\n"
    spit [file join $fake empty.mag] "$head<< labels >>\n<< end >>\n"
    list [catch {rects [file join $fake garbled.mag]} a] [string match {*unread line*} $a] \
        [catch {rects [file join $fake empty.mag]} b] [string match {*no rect} $b] \
        [catch {rects [file join $fake none.mag]}]
} -result {1 1 1 1 1}

test sl-driver-bbox-missing {a .mag file with no FIXED_BBOX or at another scale fails} -body {
    spit [file join $fake nobox.mag] "$head<< metal2 >>\nrect 0 0 52 90\n<< end >>\n"
    spit [file join $fake scale.mag] [join {magic {tech sky130A} {magscale 1 1} {<< properties >>}
        {string FIXED_BBOX 0 0 714 1203} {<< end >>}} \n]\n
    list [catch {fixed_bbox [file join $fake nobox.mag]} a] $a \
        [catch {fixed_bbox [file join $fake scale.mag]} b] [string match {*no magscale 1 2} $b]
} -match glob -result {1 {*: no FIXED_BBOX} 1 1}

test sl-driver-m2-spans {m2 spans at a height, and the lowest m2 near a track} -body {
    spit [file join $fake m2.mag] $head[join {{<< via1 >>} {rect 20 0 72 52} {<< metal2 >>}
        {rect 120 0 172 500} {rect 331 300 383 600} {rect 20 52 72 600} {<< end >>}} \n]\n
    set path [file join $fake m2.mag]
    list [m2_at $path 0] [m2_at $path 2000] [m2_lowest_near $path 1655 1915 140] \
        [catch {m2_lowest_near $path 3000 3100 140}]
} -result {{{100 360} {600 860}} {{100 360} {600 860} {1655 1915}} 1500 1}

# --- the committed sizing -------------------------------------------------------------------------

set cell_dir [draw bitcell bcam_cell [slurp [file join $::root design sizing.tcl]]]
set cell_mag [mag_of $cell_dir bcam_cell]
set dir      [draw committed sl_driver [sizing_with {}] [list $cell_mag]]
set mag      [mag_of $dir sl_driver]

test sl-driver-drawn {the committed sizing draws cleanly and the log gives the size} -body {
    list [written $dir sl_driver] [log_faults [file join $dir magic.log]] \
        [regexp {sl_driver: 3.57 um x [0-9.]+ um} [slurp [file join $dir magic.log]]]
} -result {1 {} 1}

test sl-driver-pitch {the cell is exactly as wide as the bitcell and draws inside that width} -body {
    lassign [fixed_bbox $cell_mag] - - cell_w -
    lassign [fixed_bbox $mag] x1 y1 x2 -
    set xs {}
    foreach box [rects $mag] { lappend xs [lindex $box 0] [lindex $box 2] }
    list [expr {$x1 == 0 && $y1 == 0 && $x2 == $cell_w}] \
        [expr {[tcl::mathfunc::min {*}$xs] >= 0 && [tcl::mathfunc::max {*}$xs] <= $cell_w}]
} -result {1 1}

test sl-driver-ports {the ports in the schematic's order, and bl and blb as plain labels} -body {
    set out {}
    dict for {name label} [labels $mag] {
        lassign $label layer - - port
        lappend out [list $port $name $layer]
    }
    lsort -integer -index 0 $out
} -result {{0 bl metal2} {0 blb metal2} {1 sl metal2} {2 slb metal2} {3 s metal2} {4 se metal1}\
    {5 vdd metal1} {6 vss metal1}}

test sl-driver-tracks {bl, blb, sl and slb are labelled on the bitcell's tracks, s on vgnd's} -body {
    set cell [labels $cell_mag]
    set own [labels $mag]
    set out {}
    foreach {name track} {bl bl blb blb sl sl slb slb s vgnd} {
        lappend out $name [expr {[lindex [dict get $own $name] 1] == [lindex [dict get $cell $track] 1]}]
    }
    set out
} -result {bl 1 blb 1 sl 1 slb 1 s 1}

test sl-driver-bottom-edge {m2 at the bottom edge is the column's: straps, bl, sl, slb and blb} -body {
    lassign [fixed_bbox $cell_mag] - - W -
    set cell [labels $cell_mag]
    set expected [list {100 360}]
    foreach name {bl sl slb blb} {
        set x [lindex [dict get $cell $name] 1]
        lappend expected [list [expr {$x - 130}] [expr {$x + 130}]]
    }
    lappend expected [list [expr {$W - 360}] [expr {$W - 100}]]
    expr {[m2_at $mag 0] eq $expected}
} -result 1

test sl-driver-vgnd-clear {no m2 comes within 140 nm of the column's vgnd line below 140 nm} -body {
    set x [lindex [dict get [labels $cell_mag] vgnd] 1]
    expr {[m2_lowest_near $mag [expr {$x - 130}] [expr {$x + 130}] 140] >= 140}
} -result 1

test sl-driver-top-edge {m2 at the top edge: the vdd strap, bl, s and blb} -body {
    lassign [fixed_bbox $mag] - - - H
    set cell [labels $cell_mag]
    set expected [list {100 360}]
    foreach name {bl vgnd blb} {
        set x [lindex [dict get $cell $name] 1]
        lappend expected [list [expr {$x - 130}] [expr {$x + 130}]]
    }
    expr {[m2_at $mag $H] eq $expected}
} -result 1

# --- sizes at the pitch's limits ------------------------------------------------------------------

# the generator's error line, and whether a .mag or a .gds was written
proc refused {name changes} {
    set dir [draw $name sl_driver [sizing_with $changes] [list $::cell_mag]]
    set text [slurp [file join $dir magic.log]]
    set line [expr {[regexp -line {sl_driver layout: .*$} $text line] ? $line : ""}]
    return [list $line [file exists [mag_of $dir sl_driver]] \
        [file exists [file join $dir build gds sl_driver.gds]]]
}

# whether the generator drew the sizing with CHANGES, and its log's faults
proc fits {name changes} {
    set dir [draw $name sl_driver [sizing_with $changes] [list $::cell_mag]]
    return [list [written $dir sl_driver] [log_faults [file join $dir magic.log]]]
}

test sl-driver-drive-p-long {drive pfets of 0.45 um fill the pitch; 0.455 um is refused} -body {
    list [fits drive_p_450 {drive_p_l 0.45}] [refused drive_p_455 {drive_p_l 0.455}]
} -result {{1 {}} {{sl_driver layout: drive_p needs 3.23 um, more than the 3.21 um that the pitch leaves} 0 0}}

test sl-driver-drive-p-fingers {three drive pfet fingers a side of 0.35 um are refused} -body {
    lindex [refused drive_p_3 {drive_p_nf 3 drive_p_l 0.35}] 0
} -result {sl_driver layout: drive_p needs 4.07 um, more than the 3.21 um that the pitch leaves}

test sl-driver-drive-n-long {drive nfets of 0.305 um leave room for sl_b; 0.31 um is refused} -body {
    lassign [refused drive_n_310 {drive_n_l 0.31}] line mag gds
    list [fits drive_n_305 {drive_n_l 0.305}] \
        [string match {*the sl_b line at x * comes within the li spacing*} $line] $mag $gds
} -result {{1 {}} 1 0 0}

test sl-driver-drive-n-fingers {two drive nfet fingers a side cover the sl_b line, refused} -body {
    string match {*the sl_b line at x * comes within the li spacing*} \
        [lindex [refused drive_n_2 {drive_n_nf 2}] 0]
} -result 1

test sl-driver-nand-long {nand gates of 0.2 um fit beside the inverter; 0.205 um is refused} -body {
    list [fits nand_200 {nand_p_l 0.2}] [refused nand_205 {nand_p_l 0.205}]
} -result {{1 {}} {{sl_driver layout: the nand gates and the inverter need 3.22 um, more than the 3.21 um that the pitch leaves} 0 0}}

# --- sizes refused --------------------------------------------------------------------------------

test sl-driver-shared-width {an inverter nfet 5 nm wider than the nand's is refused} -body {
    refused inv_wide {inv_n_w 0.425}
} -result {{sl_driver layout: inv_n and nand_n must have equal widths (they share a diffusion)} 0 0}

test sl-driver-narrow {a drive nfet 5 nm under the least width is refused, by its value} -body {
    lindex [refused drive_narrow {drive_n_w 0.415}] 0
} -result {sl_driver layout: drive_n_w 0.415 um is below 0.42 um}

test sl-driver-one-finger {a nand nfet of two fingers is refused} -body {
    lindex [refused nand_nf_2 {nand_n_nf 2}] 0
} -result {sl_driver layout: nand_n must have one finger}

test sl-driver-flavour {an nfet flavour for the inverter's pfet is refused} -body {
    lindex [refused inv_p_n {inv_p_flavour nfet_01v8}] 0
} -result {sl_driver layout: inv_p is nfet_01v8, not a pfet}

test sl-driver-shared-flavour {an inverter pfet of another flavour than the nand's is refused} -body {
    lindex [refused inv_p_svt {inv_p_flavour pfet_01v8}] 0
} -result {sl_driver layout: inv_p and nand_p must have equal flavours (they share a diffusion)}

test sl-driver-garbled {a garbled width, a width off the grid and a missing size are refused} -body {
    list [lindex [refused garbled {drive_p_w 0.5x}] 0] \
        [lindex [refused off_grid {drive_p_w 0.5025}] 0] \
        [lindex [refused missing {drive_n_nf -}] 0]
} -result [list {sl_driver layout: drive_p_w 0.5x is not a number} \
    {sl_driver layout: drive_p_w 0.5025 um is not on the 5 nm grid} \
    {sl_driver layout: the sizing has no drive_n_nf}]

test sl-driver-no-bitcell {a driver with no bitcell to take its pitch from is refused} -body {
    set dir [draw no_bitcell sl_driver [sizing_with {}]]
    list [regexp {no .*bcam_cell.mag \(draw bcam_cell first\)} [slurp [file join $dir magic.log]]] \
        [file exists [mag_of $dir sl_driver]]
} -result {1 0}

cleanupTests
