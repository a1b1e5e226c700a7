# ==================================================================================================
# ml_sense_layout.test -- ml_sense drawn against the bitcell's row edge
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
# Every folder of the test is under this one, which cleanupTests removes.
set scratch  [file join [temporaryDirectory] ml_sense_layout_test]
file delete -force $scratch
makeDirectory ml_sense_layout_test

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

# CELL's generator in a scratch folder of its own with TEXT as its sizing file and, unless it is
# empty, BITCELL as the text of build/mag/bcam_cell.mag, drawn by Magic as the Makefile runs it.
# Magic's exit status is ignored: the log and the files written are judged.
proc draw {name cell text {bitcell ""}} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir [file join $dir layout] [file join $dir design] [file join $dir build mag]
    file copy [file join $::root layout $cell.tcl] [file join $dir layout]
    spit [file join $dir design sizing.tcl] $text
    if {$bitcell ne ""} { spit [file join $dir build mag bcam_cell.mag] $bitcell }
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
proc fixed_bbox {text} {
    if {![regexp -line {^magscale 1 2$} $text]} { error "no magscale 1 2" }
    if {![regexp -line {^string FIXED_BBOX (.*)$} $text -> box]} { error "no FIXED_BBOX" }
    return [lmap v $box { expr {$v * 5} }]
}

# Merged y intervals {y1 y2 ...} in nm of the rects of LAYERS that overlap the strip lo <= x < hi
# (nm), from the text of a .mag file; with AXIS x, the x intervals of those that overlap lo <= y <
# hi. A rect line that can't be read is an error.
proc profile {text layers lo hi {axis y}} {
    set spans {}
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} { set on [expr {$name in $layers}]; continue }
        if {!$on || ![string match rect* $line]} { continue }
        if {![regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            error "garbled rect: $line"
        }
        if {$axis eq "x"} { lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2 }
        if {$x1 * 5 < $hi && $x2 * 5 > $lo} { lappend spans [list [expr {$y1 * 5}] [expr {$y2 * 5}]] }
    }
    set merged {}
    foreach s [lsort -integer -index 0 $spans] {
        lassign $s a b
        if {[llength $merged] && $a <= [lindex $merged end]} {
            lset merged end [expr {max([lindex $merged end], $b)}]
        } else {
            lappend merged $a $b
        }
    }
    return $merged
}

# labels of a .mag file as name -> {layer x y port}, x and y in nm, port 0 for none
proc labels {text} {
    set out [dict create]
    set last ""
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ -?[0-9]+ [0-9]+ (\S+)$} $line -> \
                layer x y name]} {
            dict set out $name [list $layer [expr {$x * 5}] [expr {$y * 5}] 0]
            set last $name
        } elseif {[regexp {^port ([0-9]+) } $line -> n] && $last ne ""} {
            dict set out $last [lreplace [dict get $out $last] 3 3 $n]
        }
    }
    return $out
}

# the interval of PROFILE that holds Y
proc span_at {profile y} {
    foreach {a b} $profile {
        if {$a <= $y && $y <= $b} { return [list $a $b] }
    }
    error "no interval at $y in {$profile}"
}

# TEXT with its one line OLD replaced by NEW, or an error when there is not exactly one
proc replace_line {text old new} {
    set n [regsub -all -line "^[string map {\[ \\\[ \] \\\]} $old]\$" $text $new text]
    if {$n != 1} { error "$n lines '$old'" }
    return $text
}

# the generator's error line, and whether a .mag or a .gds was written
proc refused {name changes {bitcell ""}} {
    if {$bitcell eq ""} { set bitcell $::cell_text }
    set dir [draw $name ml_sense [sizing_with $changes] $bitcell]
    set text [slurp [file join $dir magic.log]]
    set line [expr {[regexp -line {ml_sense layout: .*$} $text line] ? $line : ""}]
    return [list $line [file exists [mag_of $dir ml_sense]] \
        [file exists [file join $dir build gds ml_sense.gds]]]
}

# cell width in nm of a drawn sense
proc width {dir} { return [lindex [fixed_bbox [slurp [mag_of $dir ml_sense]]] 2] }

# --- the checks on made-up input ------------------------------------------------------------------

test sense-profile-merge {touching and overlapping rects merge, others stay apart, in any order} -body {
    set text [join {{<< metal1 >>} {rect 0 62 20 80} {rect 0 0 20 62} {rect 0 70 10 90}
        {rect 30 100 40 120} {rect 0 200 4 210} {<< metal2 >>} {rect 0 300 20 310}} \n]
    profile $text metal1 0 100
} -result {0 450 1000 1050}

test sense-profile-x {the x intervals of rects across a y strip} -body {
    set text [join {{<< metal2 >>} {rect 0 0 10 200} {rect 8 0 12 4} {rect 30 0 40 200}} \n]
    list [profile $text metal2 0 1000 x] [profile $text metal2 50 1000 x]
} -result {{0 60 150 200} {0 50 150 200}}

test sense-profile-garbled {a rect line that can't be read fails} -body {
    profile "<< metal1 >>\nrect 0 6x 20 80\n" metal1 0 100
} -returnCodes error -result {garbled rect: rect 0 6x 20 80}

# --- the bitcell and the committed sense ----------------------------------------------------------

set sizing    [sizing_with {}]
set cell_dir  [draw bitcell bcam_cell $sizing]
set cell_text [slurp [mag_of $cell_dir bcam_cell]]
lassign [fixed_bbox $cell_text] - - cell_w cell_h
set cell_labels [labels $cell_text]
set cell_m1 [profile $cell_text metal1 [expr {$cell_w - 5}] $cell_w]
set cell_nw [profile $cell_text nwell [expr {$cell_w - 5}] $cell_w]
set ml_span [span_at $cell_m1 [lindex [dict get $cell_labels ml] 2]]
set wl_span [span_at $cell_m1 [lindex [dict get $cell_labels wl] 2]]

# the bitcell's m1 at its right edge but for wl
set edge_m1 {}
foreach {a b} $cell_m1 {
    if {[list $a $b] ne $wl_span} { lappend edge_m1 $a $b }
}

set sense_dir  [draw sense ml_sense $sizing $cell_text]
set sense_text [slurp [mag_of $sense_dir ml_sense]]
set sense_labels [labels $sense_text]

test sense-drawn {the committed sizing draws cleanly, as tall as the bitcell, under 10 um wide} -body {
    lassign [fixed_bbox $sense_text] x1 y1 x2 y2
    list [written $sense_dir ml_sense] [log_faults [file join $sense_dir magic.log]] \
        $x1 $y1 [expr {$y2 == $cell_h}] [expr {$x2 < 10000}]
} -result {1 {} 0 0 1 1}

# The row's wl line ends at the sense's left edge, so only the rails and ml may come near it.
test sense-edge-metal1 {m1 within 140 nm of the left edge is the bitcell's rails and ml line} -body {
    profile $sense_text metal1 0 140
} -result $edge_m1

test sense-edge-nwell {the n-well at the left edge is the bitcell's n-well at its right edge} -body {
    profile $sense_text nwell 0 5
} -result $cell_nw

test sense-m2-lines {mlpre_b and wake run on m2 over the whole height, and m2 holds only them} -body {
    set out {}
    set lines {}
    foreach name {mlpre_b wake} {
        lassign [dict get $sense_labels $name] layer x
        lappend out $name $layer [profile $sense_text {metal2 via1} $x [expr {$x + 5}]]
        lappend lines [expr {$x - 130}] [expr {$x + 130}]
    }
    lappend out [expr {[profile $sense_text {metal2 via1} 0 $cell_h x] eq [lsort -integer $lines]}]
} -result [list mlpre_b metal2 [list 0 $cell_h] wake metal2 [list 0 $cell_h] 1]

test sense-ports {the six ports are labelled on metal in the schematic's order, ml on the ml line} -body {
    set out {}
    foreach name {ml mlpre_b wake match vdd vss} {
        lassign [dict get $sense_labels $name] layer - y port
        lappend out $name $layer $port
    }
    lassign [dict get $sense_labels ml] - - y
    lassign $ml_span a b
    lappend out [expr {$a <= $y && $y <= $b}]
} -result {ml metal1 1 mlpre_b metal2 2 wake metal2 3 match metal1 4 vdd metal1 5 vss metal1 6 1}

# --- the row height -------------------------------------------------------------------------------

test sense-pfet-fit {a pfet as wide as the n-well band draws, 5 nm more is refused by name} -body {
    set dir [draw pfet_fit ml_sense [sizing_with {match_p_w 0.48}] $cell_text]
    list [written $dir ml_sense] [log_faults [file join $dir magic.log]] \
        [refused pfet_past {match_p_w 0.485}]
} -result [list 1 {} [list {ml_sense layout: match_p does not fit the row height: match_p_w 0.485 um,\
    and the n-well band holds pfets of at most 0.48 um} 0 0]]

test sense-nfet-fit {an nfet fits up to the room its column's pfet leaves, and 5 nm more is refused} -body {
    set out {}
    foreach {name changes} {clamp {clamp_w 2.61} beside_wide {pre_w 0.48 clamp_w 2.55}} {
        set dir [draw nfet_$name ml_sense [sizing_with $changes] $cell_text]
        lappend out [written $dir ml_sense] [log_faults [file join $dir magic.log]]
    }
    lappend out [lindex [refused clamp_past {clamp_w 2.615}] 0] \
        [lindex [refused beside_wide_past {pre_w 0.48 clamp_w 2.555}] 0]
} -result [list 1 {} 1 {} \
    {ml_sense layout: clamp does not fit the row height: clamp_w 2.615 um, and beside pre_w 0.42 um it can be at most 2.61 um} \
    {ml_sense layout: clamp does not fit the row height: clamp_w 2.555 um, and beside pre_w 0.48 um it can be at most 2.55 um}]

# With the n-well band lowered to 3.5 um, the well, not the gate contacts, bounds the nfets.
test sense-nfet-well {an nfet keeps the well spacing from a lower n-well band} -body {
    lassign $cell_nw a b
    set low [replace_line $cell_text "rect 0 [expr {$a / 5}] [expr {$cell_w / 5}] [expr {$b / 5}]" \
        "rect 0 700 [expr {$cell_w / 5}] [expr {$b / 5}]"]
    set dir [draw well_fit ml_sense [sizing_with {wake_n_w 2.58}] $low]
    list [written $dir ml_sense] [lindex [refused well_past {wake_n_w 2.585} $low] 0]
} -result {1 {ml_sense layout: wake_n does not fit the row height: wake_n_w 2.585 um, and beside wake_p_w 0.42 um it can be at most 2.58 um}}

# --- gate lengths ---------------------------------------------------------------------------------

test sense-length-order {a column is as wide as its longer gate, the pfet's or the nfet's} -body {
    set base [width $sense_dir]
    set out {}
    foreach {name changes} {p {sense_p_l 0.35} n {sense_n_l 0.35} both {sense_p_l 0.35 sense_n_l 0.35}} {
        set dir [draw long_$name ml_sense [sizing_with $changes] $cell_text]
        lappend out $name [log_faults [file join $dir magic.log]] [expr {[width $dir] - $base}]
    }
    set out
} -result {p {} 200 n {} 200 both {} 200}

# --- sizes and bitcells refused -------------------------------------------------------------------

test sense-refuse-sizes {fingers, a narrow or short device, an off-grid or garbled value, by name} -body {
    set out {}
    foreach {name changes} {fingers {sense_n_nf 2} narrow {wake_n_w 0.415} short {pre_l 0.145}
            grid {sense_p_w 0.423} garbled {sense_p_w 0.4x} flavour {match_n_flavour pfet_01v8}} {
        lappend out {*}[refused $name $changes]
    }
    set out
} -result [list \
    {ml_sense layout: sense_n_nf is 2; every device is drawn as one finger} 0 0 \
    {ml_sense layout: wake_n_w 0.415 um is below the 0.42 um of nfet_01v8} 0 0 \
    {ml_sense layout: pre_l 0.145 um is below 0.15 um} 0 0 \
    {ml_sense layout: sense_p_w 0.423 um is not on the 5 nm grid} 0 0 \
    {ml_sense layout: sense_p_w 0.4x is not a number} 0 0 \
    {ml_sense layout: flavour pfet_01v8 of match_n is not drawn} 0 0]

test sense-refuse-missing {a sizing without one of the sense's variables is refused, by name} -body {
    regsub {\n    variable match_n_l +[^\n]+} [sizing_with {}] {} text
    set dir [draw missing ml_sense $text $cell_text]
    list [regexp -line -inline {ml_sense layout: .*$} [slurp [file join $dir magic.log]]] \
        [file exists [mag_of $dir ml_sense]]
} -result {{{ml_sense layout: design/sizing.tcl has no match_n_l}} 0}

test sense-refuse-bitcell {no bitcell, one without its ml label, or an ml line at the pfets} -body {
    set dir [draw no_bitcell ml_sense [sizing_with {}]]
    set out [list [regexp {no .*bcam_cell.mag \(draw bcam_cell first\)} \
        [slurp [file join $dir magic.log]]] [file exists [mag_of $dir ml_sense]]]
    lassign [dict get $cell_labels ml] - mx my
    set label "rlabel metal1 [expr {$mx / 5}] [expr {$my / 5}] [expr {$mx / 5}] [expr {$my / 5}] 0 ml"
    lappend out [lindex [refused no_ml {} [replace_line $cell_text $label ""]] 0]
    # the ml line and its label moved up to y 3600 .. 3840 nm, where it merges with wl
    lassign $ml_span a b
    set high [replace_line $cell_text "rect 0 [expr {$a / 5}] [expr {$cell_w / 5}] [expr {$b / 5}]" \
        "rect 0 720 [expr {$cell_w / 5}] 768"]
    set high [replace_line $high $label [string map [list " [expr {$my / 5}] " " 744 "] $label]]
    lappend out [lindex [refused high_ml {} $high] 0]
} -match glob -result {1 0 {ml_sense layout: */bcam_cell.mag has no ml label on metal1}\
    {ml_sense layout: the gate contact of wake_p comes within 0.14 um of the ml line of bcam_cell (y 3600 to 3905 nm)}}

cleanupTests
