# ==================================================================================================
# layout.test -- bcam_cell drawn at the corners of the cell stage's range
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach n {spec record} { source [file join $::root drovel lib $n.tcl] }

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set spec     [spec::read [file join $::root spec bcam16.dict]]
# Every folder of the test is under this one, which cleanupTests removes.
set scratch  [file join [temporaryDirectory] layout_test]
file delete -force $scratch
makeDirectory layout_test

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

# sizing file of a point, its footer as in design/sizing.tcl
proc point_sizing {s_inv s_acc pull_up} {
    load_sizing
    set footer [lmap k {flavour w l nf} { set ::sizing::footer_$k }]
    set point [dict create S_inv $s_inv S_acc $s_acc pull_up $pull_up]
    return [record::sizing_text $::spec $point [record::sizes $::spec $point] $footer \
        [list "layout test point"]]
}

# The generator in a scratch folder of its own with TEXT as its sizing file, drawn by Magic as the
# Makefile runs it. Magic's exit status is ignored: the log and the files written are judged.
proc draw {name text} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir [file join $dir layout] [file join $dir design] [file join $dir build mag]
    file copy [file join $::root layout bcam_cell.tcl] [file join $dir layout]
    spit [file join $dir design sizing.tcl] $text
    set here [pwd]
    cd [file join $dir build mag]
    catch {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $dir layout bcam_cell.tcl] \
            < /dev/null >& [file join $dir magic.log]
    }
    cd $here
    return $dir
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

# bounding box {x1 y1 x2 y2} in um of every rect of a .mag file
# At magscale 1 2 a unit of the sky130A technology is 5 nm.
proc mag_box {path} {
    if {![file exists $path]} { error "no layout $path" }
    set text [slurp $path]
    if {![regexp -line {^magscale 1 2$} $text]} { error "$path: no magscale 1 2" }
    set box {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline -line \
            {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $text] {
        if {$box eq ""} { set box [list $x1 $y1 $x2 $y2]; continue }
        lassign $box a b c d
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] \
            [expr {max($d, $y2)}]]
    }
    if {$box eq ""} { error "$path: no rect" }
    return [lmap v $box { expr {$v * 5 / 1000.0} }]
}

proc box_area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# 1 if the area of LARGE is greater than that of SMALL
proc grows {small large} {
    return [expr {[box_area $large] > [box_area $small]}]
}

# section names of a .mag file (its layers)
proc mag_layers {path} {
    set layers {}
    foreach {- name} [regexp -all -inline -line {^<< ([a-z0-9_]+) >>$} [slurp $path]] {
        lappend layers $name
    }
    return $layers
}

# --- the checks on made-up input ------------------------------------------------------------------

set fake [file join $scratch fake]
file mkdir $fake

test layout-log-clean {a log with only Magic's notes has no fault} -body {
    spit [file join $fake clean.log] \
        "Loading sky130A Device Generator Menu ...\nbcam_cell: 3.54 um x 5.29 um\n"
    log_faults [file join $fake clean.log]
} -result {}

test layout-log-raised {a raised parameter is a fault} -body {
    spit [file join $fake raised.log] "bcam_cell: 3.54 um x 5.29 um\nW must be >= 0.42\n"
    log_faults [file join $fake raised.log]
} -result {{W must be >= 0.42}}

test layout-log-error {an error line is a fault} -body {
    spit [file join $fake error.log] "Error while reading cell bcam_cell\nbcam_cell: 3 um x 5 um\n"
    llength [log_faults [file join $fake error.log]]
} -result 1

test layout-log-missing {a missing log fails} -body {
    log_faults [file join $fake none.log]
} -returnCodes error -match glob -result {no Magic log *}

test layout-box {the box spans every rect, in um} -body {
    spit [file join $fake two.mag] [join {magic {tech sky130A} {magscale 1 2} {<< nwell >>}
        {rect 0 906 780 1214} {<< metal1 >>} {rect -10 0 700 62}} \n]\n
    mag_box [file join $fake two.mag]
} -result {-0.05 0.0 3.9 6.07}

test layout-box-garbled {a .mag file without rects or at another scale fails} -body {
    set head "magic\ntech sky130A\n"
    spit [file join $fake norect.mag] "${head}magscale 1 2\n<< nwell >>\nrect 0 9x6 7 1\n"
    spit [file join $fake scale.mag] "${head}magscale 1 1\n<< nwell >>\nrect 0 0 2 2\n"
    list [catch {mag_box [file join $fake norect.mag]} a] $a \
        [catch {mag_box [file join $fake scale.mag]} b] [string match {*no magscale 1 2} $b] \
        [catch {mag_box [file join $fake none.mag]}]
} -match glob -result {1 {*: no rect} 1 1 1}

test layout-grows-order {a box grows to a larger one, not to a smaller or an equal one} -body {
    list [grows {0 0 3 5} {0 0 4 6}] [grows {0 0 4 6} {0 0 3 5}] [grows {0 0 3 5} {1 1 4 6}]
} -result {1 0 0}

# --- the four corners of the range ----------------------------------------------------------------

set s_inv [spec::scales $spec pull_up]
set s_acc [spec::scales $spec access]
set drawn [dict create]
foreach size {least greatest} si [list [lindex $s_inv 0] [lindex $s_inv end]] \
        sa [list [lindex $s_acc 0] [lindex $s_acc end]] {
    foreach pu [dict get $spec flavours pull_up] {
        dict set drawn $size $pu [draw ${si}_${sa}_$pu [point_sizing $si $sa $pu]]
    }
}

test layout-corners-drawn {the least and greatest points draw with either pull-up, cleanly} -body {
    set out {}
    dict for {size flavours} $drawn {
        dict for {pu dir} $flavours {
            set ok [expr {[file size [file join $dir build mag bcam_cell.mag]] > 0
                          && [file size [file join $dir build gds bcam_cell.gds]] > 0}]
            lappend out $size $pu $ok [log_faults [file join $dir magic.log]]
        }
    }
    set out
} -result [list least pfet_01v8 1 {} least pfet_01v8_hvt 1 {} \
              greatest pfet_01v8 1 {} greatest pfet_01v8_hvt 1 {}]

test layout-corners-grow {the drawn box grows from the least to the greatest point} -body {
    set out {}
    foreach pu [dict get $spec flavours pull_up] {
        set small [mag_box [file join [dict get $drawn least $pu] build mag bcam_cell.mag]]
        set large [mag_box [file join [dict get $drawn greatest $pu] build mag bcam_cell.mag]]
        lappend out $pu [grows $small $large]
    }
    set out
} -result {pfet_01v8 1 pfet_01v8_hvt 1}

test layout-pull-up-flavour {the pull-ups are drawn hvt exactly when their flavour is hvt} -body {
    set out {}
    dict for {size flavours} $drawn {
        dict for {pu dir} $flavours {
            set layers [mag_layers [file join $dir build mag bcam_cell.mag]]
            lappend out $pu [expr {"pmos" in $layers}] [expr {"pmoshvt" in $layers}]
        }
    }
    set out
} -result {pfet_01v8 1 0 pfet_01v8_hvt 0 1 pfet_01v8 1 0 pfet_01v8_hvt 0 1}

# --- a sizing off the 5 nm grid -------------------------------------------------------------------

test layout-off-grid {a pull-up width 2.5 nm off the grid is refused and nothing is written} -body {
    set text [point_sizing [lindex $s_inv 0] [lindex $s_acc 0] pfet_01v8_hvt]
    set from [format "    variable %-16s %s\n" pu1_w 0.44]
    if {[string first $from $text] < 0} { error "no pu1_w 0.44 in the sizing" }
    set to [format "    variable %-16s %s\n" pu1_w 0.4425]
    set dir [draw off_grid [string map [list $from $to] $text]]
    list [regexp {0.4425 um is not on the 5 nm grid} [slurp [file join $dir magic.log]]] \
        [file exists [file join $dir build mag bcam_cell.mag]] \
        [file exists [file join $dir build gds bcam_cell.gds]]
} -result {1 0 0}

cleanupTests
