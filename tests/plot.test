# ==================================================================================================
# plot.test -- SVG writer, drawn squares and the committed plots
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice record plot} { source [file join $::root drovel lib $name.tcl] }

set drovel [file join $::root drovel bin drovel]
set sizing [file join $::root design sizing.tcl]
set cases  [file join $::root tests cases]
set out    [file join [temporaryDirectory] plot_out]
set work   [file join [temporaryDirectory] plot_svg]
file delete -force $work
file mkdir $work

# The rasters are compared at a quarter of their size with a fuzz of 20%, so that the renderers'
# anti-aliasing and line widths cancel; at most this fraction of the pixels may then differ.
set most_differing 0.02

# --- tools ----------------------------------------------------------------------------------------

# drovel plot with ARGS; returns {exit_code output}
proc plot_run {args} {
    set code [catch {exec [info nameofexecutable] $::drovel plot {*}$args \
        2>@1} out]
    return [list $code $out]
}

# NAME on PATH, or an error
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} { error "plot test: no $name on PATH" }
    return $path
}

# 1 when xmllint parses PATH, else an error with its message
proc well_formed {path} {
    exec {*}[tool xmllint] --noout $path 2>@1
    return 1
}

# PATH rendered by rsvg-convert and by ImageMagick into the work folder; returns both PNGs
proc render {path} {
    set stem [file join $::work [file rootname [file tail $path]]]
    exec {*}[tool rsvg-convert] $path -o $stem.rsvg.png 2>@1
    exec {*}[tool magick] $path $stem.magick.png 2>@1
    return [list $stem.rsvg.png $stem.magick.png]
}

# width and height of an image
proc image_size {png} {
    return [exec {*}[tool magick] identify -format "%w %h" $png]
}

# pixels that differ between two images at a quarter of their size: {differing total}
proc differing {first second} {
    set small {}
    foreach png [list $first $second] {
        set to [file rootname $png].quarter.png
        exec {*}[tool magick] $png -scale 25% $to
        lappend small $to
    }
    # compare exits 1 for images that differ, 2 for an error; the count is printed on stderr
    set code [catch {exec {*}[tool magick] compare -metric AE -fuzz 20% {*}$small null: 2>@1} \
        count options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error $count }
    if {$code && [lindex [dict get $options -errorcode] 2] != 1} { error $count }
    if {![regexp {^\s*([0-9.]+(e[-+]?[0-9]+)?)} $count -> count]} {
        error "plot test: compare printed '$count'"
    }
    lassign [image_size [lindex $small 0]] w h
    return [list [expr {int($count)}] [expr {$w * $h}]]
}

# 1 when both images agree within most_differing
proc agree {first second} {
    lassign [differing $first $second] count total
    return [expr {$count <= $::most_differing * $total ? 1 : "$count of $total pixels differ"}]
}

# colour {r g b} of the pixel at X, Y, 0 to 255
proc pixel {png x y} {
    set f "%\[fx:int(255*p{$x,$y}.r)\] %\[fx:int(255*p{$x,$y}.g)\] %\[fx:int(255*p{$x,$y}.b)\]"
    return [exec {*}[tool magick] $png -format $f info:]
}

# --- the small case -------------------------------------------------------------------------------

# 320 by 240 document with every mark of the writer, saved to PATH; the marker's centre is at
# data (0.9, 0.9)
proc small_case {path {curve_a {0 1.8 0.8 1.7 1.0 0.1 1.8 0}}} {
    svg::new doc 320 240
    svg::title doc "<q & qb> 'x' \"y\""
    set a [svg::axes doc {48 44 250 120} {0 1.8} {0 1.8} "q (V)" "qb (V)"]
    svg::polyline doc $a A $curve_a #1f77b4 2
    svg::polyline doc $a B {1.8 0 1.7 0.8 0.1 1.0 0 1.8} #d62728 2 "6 4"
    svg::rectangle doc $a 0.1 1.0 0.8 1.7 black 1.5 "5 3"
    svg::marker doc $a 0.9 0.9 #2ca02c 6
    svg::label doc $a 0.95 0.9 "trip & mark" start 8 4
    svg::legend doc 160 212 300 {A #1f77b4 "" B #d62728 "6 4"}
    svg::save doc $path "Written by plot.test"
    return $a
}

set small [file join $work small.svg]
set small_axes [small_case $small]

test plot-svg-xml {the small case is well-formed XML with one root and its text escaped} -body {
    set text [ngspice::read_file $small]
    list [well_formed $small] [regexp -all {<svg[ >]} $text] [string match *</svg>\n $text] \
        [string match {*>&lt;q &amp; qb&gt; &apos;x&apos; &quot;y&quot;&#8201;</text>*} $text]
} -result {1 1 1 1}

test plot-svg-null {the small case carries no (null)} -body {
    string first (null) [ngspice::read_file $small]
} -result -1

test plot-svg-renderers {both renderers draw the small case at its stated size} -body {
    lmap png [render $small] { image_size $png }
} -result {{320 240} {320 240}}

test plot-svg-agree {the renderers' rasters agree, the marker green and the ground white} -body {
    lassign [render $small] rsvg magick
    set x [expr {round([svg::x $small_axes 0.9])}]
    set y [expr {round([svg::y $small_axes 0.9])}]
    set r [list [agree $rsvg $magick]]
    foreach png [list $rsvg $magick] {
        lassign [pixel $png $x $y] red green blue
        lappend r [expr {$green > 120 && $red < 100 && $blue < 100}] [pixel $png 2 2]
    }
    set r
} -result {1 1 {255 255 255} 1 {255 255 255}}

test plot-svg-disagree {without stroke-opacity ImageMagick drops the strokes, which is caught} \
    -body {
    set path [file join $work bare.svg]
    set f [open $path w]
    puts -nonewline $f [string map {{ stroke-opacity="1"} {}} [ngspice::read_file $small]]
    close $f
    lassign [differing {*}[render $path]] count total
    expr {$count > $::most_differing * $total}
} -result 1

test plot-svg-garbled {a curve with a non-number fails, naming the curve and the value} -body {
    small_case [file join $work garbled.svg] {0 1.8 0.8 abc 1.0 0.1 1.8 0}
} -returnCodes error -result {svg: curve A holds 'abc', not a number}

test plot-svg-nan {a curve with NaN fails} -body {
    small_case [file join $work nan.svg] {0 1.8 0.8 NaN 1.0 0.1 1.8 0}
} -returnCodes error -result {svg: curve A holds 'NaN', not a number}

test plot-svg-odd {a curve with an x and no y fails} -body {
    small_case [file join $work odd.svg] {0 1.8 0.8 1.7 1.0}
} -returnCodes error -match glob -result {svg: curve A needs at least two points*}

# --- squares drawn --------------------------------------------------------------------------------

# The hand-made butterfly of snm.test: on axes of 1 V, the q = 0 square is 1.9 / 6 V on a side and
# the q = 1 square 2.5 / 6 V.
set hand_a {0 1 0.3 1 0.5 0 1 0}
set hand_b {1 0 1 0.4 0 0.6 0 1}

# squares of a butterfly document's TEXT drawn over a plot area of SIDE px for 1 V: the side of
# each rectangle in mV, then the figures of the labels
proc drawn_squares {text side} {
    set out {}
    set square {<rect x="[^"]+" y="[^"]+" width="([^"]+)" height="([^"]+)"[^>]*dasharray="5 3"}
    foreach {- w h} [regexp -all -inline $square $text] {
        if {abs($w - $h) > 0.02} { error "plot test: a square of $w by $h px" }
        lappend out [format %.1f [expr {1000.0 * $w / $side}]]
    }
    foreach {- mv} [regexp -all -inline {>([-0-9.]+) mV</text>} $text] { lappend out $mv }
    return $out
}

test plot-square-hand {the hand-made butterfly's squares are drawn within 1 mV, in both orders} \
    -body {
    set r {}
    set mirror_a [concat {*}[lmap {x y} $hand_b { list $y $x }]]
    set mirror_b [concat {*}[lmap {x y} $hand_a { list $y $x }]]
    foreach {a b} [list $hand_a $hand_b $mirror_a $mirror_b] \
            hand {{316.667 416.667} {416.667 316.667}} {
        lassign [plot::butterfly_svg "hand-made" [list "" $a $b] 1.0] doc -
        set drawn [drawn_squares [svg::document doc] $plot::side]
        foreach mv [lrange $drawn 0 1] side $hand { lappend r [expr {abs($mv - $side) < 1}] }
        lappend r [lrange $drawn 2 end]
    }
    set r
} -result {1 1 {316.7 416.7} 1 1 {416.7 316.7}}

test plot-square-lost {a lobe that has vanished is named lost with its negative side, undrawn} \
    -body {
    # the qb inverter never pulls qb under 1.0 V, so the q = 1 state does not exist
    set a {}
    for {set i 0} {$i <= 18} {incr i} {
        set s [expr {$i / 10.0}]
        lappend a $s [expr {1.8 - 0.8 * $s / 1.8}]
    }
    lassign [plot::butterfly_svg "lost" [list "" $a {1.8 0 1.8 0.8 0 1.0 0 1.8}] 1.8] doc -
    set text [svg::document doc]
    list [lindex [regexp -inline {q = 1 lost, [-0-9.]+ mV} $text] 0] \
        [regexp -all {<rect [^>]*stroke-dasharray="5 3"} $text]
} -result {{q = 1 lost, -180.0 mV} 1}

# --- checks of the plot command -------------------------------------------------------------------

test plot-agree-past {a drawn figure 0.011 mV from the bench's fails, 0.009 mV passes} -body {
    list [catch {plot::agree read_butterfly {0.269571 0.3} {269.56 300.0}} why] \
        [string match {*0.011 mV apart} $why] \
        [format %.3f [plot::agree read_butterfly {0.269569 0.3} {269.56 300.0}]]
} -result {1 1 0.009}

test plot-agree-count {as many drawn figures as the bench printed, else it fails} -body {
    plot::agree hold_butterfly {0.1 0.2 0.3} {100 200 300 400}
} -returnCodes error -result {plot: hold_butterfly drew 3 figures against 4 printed}

test plot-writes-trips {each write's trip lies on its own bitline crossing} -body {
    lmap w [plot::writes [file join $cases write_trip_small.txt] 0 1] {
        format "%s %.3f %.3f" [lindex $w 0] [lindex $w 3] [lindex $w 4]
    }
} -result {{bl_w1 0.650 0.900} {blb_w2 0.750 0.900}}

test plot-writes-no-flip {a write that never flips the cell fails} -body {
    plot::writes [file join $cases write_trip_small.txt] 0 0.35
} -returnCodes error -match glob -result {*the write through bl_w1 never flips the cell}

test plot-writes-garbled {a trip file with a non-number fails} -body {
    set path [file join $work write_trip_garbled.txt]
    set f [open $path w]
    puts -nonewline $f [string map {0.2000 abc} [ngspice::read_file \
        [file join $cases write_trip_small.txt]]]
    close $f
    plot::writes $path 0 1
} -returnCodes error -match glob -result {*'abc' is not a number}

# --- the committed plots --------------------------------------------------------------------------

set committed {read_butterfly read_snm hold_butterfly hold_snm write_trip write_margin}

test plot-committed {each committed plot is well-formed, names its corner and the sizing} -body {
    set digest [record::sizing_digest $sizing]
    set figures [dict get [record::figures_of $sizing] figures]
    set r {}
    foreach {name row} $committed {
        set path [file join $::root doc plots $name.svg]
        set text [ngspice::read_file $path]
        set corner [dict get $figures $row corner]
        lappend r [list [well_formed $path] [string first (null) $text] \
            [regexp {<!-- Generated by `make plots` [^>]*not to be edited. -->} $text] \
            [regexp ", $corner, sizing $digest</text>" $text] \
            [expr {[file size $path] < $plot::most_bytes}]]
    }
    set r
} -result {{1 -1 1 1 1} {1 -1 1 1 1} {1 -1 1 1 1}}

test plot-committed-renders {each committed plot renders alike in both renderers} -body {
    lmap {name row} $committed {
        set pngs [render [file join $::root doc plots $name.svg]]
        list [string equal {*}[lmap png $pngs { image_size $png }]] [agree {*}$pngs]
    }
} -result {{1 1} {1 1} {1 1}}

# --- the command on broken sizings ----------------------------------------------------------------

test plot-missing {a sizing file that does not exist fails, naming it} -body {
    plot_run [file join [temporaryDirectory] no_sizing.tcl] --out $out
} -match glob -result {1 {*no sizing file *no_sizing.tcl*}}

test plot-no-figures {a sizing whose header lacks the figure lines fails before any run} -setup {
    set path [file join [temporaryDirectory] sizing_no_figures.tcl]
    set text [ngspice::read_file $sizing]
    regsub -all -line {^# figure .*\n} $text {} text
    set f [open $path w]
    puts -nonewline $f $text
    close $f
} -body {
    lassign [plot_run $path --out $out] code output
    list $code [regexp {holds no figure of read_snm} $output] [file exists $out]
} -cleanup {
    file delete -force $path
} -result {1 1 0}

test plot-no-hold {a sizing whose header lacks hold_snm fails before any run, naming it} -setup {
    set path [file join [temporaryDirectory] sizing_no_hold.tcl]
    set text [ngspice::read_file $sizing]
    regsub -all -line {^# figure\s+hold_snm\s.*\n} $text {} text
    set f [open $path w]
    puts -nonewline $f $text
    close $f
} -body {
    lassign [plot_run $path --out $out] code output
    list $code [regexp {holds no figure of hold_snm for hold_butterfly} $output] [file exists $out]
} -cleanup {
    file delete -force $path
} -result {1 1 0}

file delete -force $work
cleanupTests
