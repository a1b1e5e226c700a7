# ==================================================================================================
# svg.tcl -- small SVG writer of line plots
# ==================================================================================================

# A document is a dict held in the caller's variable: its width and height in pixels and its
# elements as text. Axes map data to pixels; every coordinate is checked for a number on the way.
#
# ImageMagick's own SVG renderer starts every element with a stroke opacity of 0, so every stroked
# element states stroke-opacity="1". It drops rotated text, so the y label stands level above its
# axis, and it closes a polyline with round joins that turns back sharply, so joins are bevelled.
# It drops a quote that ends a text, so such a text ends in a thin space.
namespace eval svg {
    variable font       "DejaVu Sans"
    variable text_size  12
    variable title_size 15
    variable tick_size  11
    variable ink        black
    variable grid       #d9d9d9
    variable tick       5
    # points of a polyline closer than this to the last one kept are left out, px
    variable resolution 0.5
    # largest number of tick intervals on an axis
    variable intervals  10
    # legend: space between entries and height of a row, px
    variable gap        24
    variable row_height 18
}

# --- text and numbers -----------------------------------------------------------------------------

# TEXT escaped for XML character data and attribute values
proc svg::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot; ' &apos;} $text]
}

# VALUE if it is a finite number, else an error naming WHAT
proc svg::number {value what} {
    if {!([string is double -strict $value] && $value == $value && abs($value) < 1e300)} {
        error "svg: $what holds '$value', not a number"
    }
    return $value
}

# pixel coordinate, two decimals at most
proc svg::px {value} {
    set text [format %.2f $value]
    regsub {\.?0+$} $text {} text
    if {$text in {"" "-" "-0"}} { return 0 }
    return $text
}

# attributes {name value ...} as XML text, values escaped
proc svg::attributes {pairs} {
    set out {}
    foreach {name value} $pairs { append out " $name=\"[escape $value]\"" }
    return $out
}

# --- document -------------------------------------------------------------------------------------

# new document of WIDTH by HEIGHT pixels on a white ground in the caller's variable DOC
proc svg::new {doc width height} {
    upvar $doc d
    foreach v [list $width $height] {
        if {![string is integer -strict $v] || $v < 1} { error "svg: size $width by $height" }
    }
    set d [dict create width $width height $height body {}]
    element d rect [list x 0 y 0 width $width height $height fill white]
}

# one element NAME with ATTRIBUTES and, when given, TEXT
proc svg::element {doc name pairs {text ""}} {
    upvar $doc d
    set line "<$name[attributes $pairs]"
    if {$text eq ""} {
        append line "/>"
    } else {
        set tail [expr {[string index $text end] in {' \"} ? "&#8201;" : ""}]
        append line ">[escape $text]$tail</$name>"
    }
    dict lappend d body $line
}

# text at pixel X, Y: ANCHOR start, middle or end
proc svg::text {doc x y text {anchor start} {size ""} {colour ""} {weight normal}} {
    upvar $doc d
    variable font
    variable text_size
    variable ink
    if {$size eq ""} { set size $text_size }
    if {$colour eq ""} { set colour $ink }
    set pairs [list x [px [number $x "text x"]] y [px [number $y "text y"]] \
        font-family $font font-size $size fill $colour text-anchor $anchor]
    if {$weight ne "normal"} { lappend pairs font-weight $weight }
    element d text $pairs $text
}

# title centred across the top
proc svg::title {doc text} {
    upvar $doc d
    variable title_size
    text d [expr {[dict get $d width] / 2.0}] 24 $text middle $title_size "" bold
}

# text of the whole document, NOTICE as a comment after the XML declaration
proc svg::document {doc {notice ""}} {
    upvar $doc d
    if {[string match *--* $notice]} { error "svg: a comment can't hold '--': $notice" }
    set w [dict get $d width]
    set h [dict get $d height]
    set out [list {<?xml version="1.0" encoding="UTF-8"?>}]
    if {$notice ne ""} { lappend out "<!-- $notice -->" }
    lappend out "<svg[attributes [list xmlns http://www.w3.org/2000/svg version 1.1 \
        width $w height $h viewBox "0 0 $w $h"]]>"
    lappend out {*}[dict get $d body] </svg>
    return [join $out \n]\n
}

# the document written to PATH through a temporary file
proc svg::save {doc path {notice ""}} {
    upvar $doc d
    set text [document d $notice]
    set f [open $path.tmp w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $path.tmp $path
    return [string length $text]
}

# --- axes -----------------------------------------------------------------------------------------

# tick values from LO to HI at a step of 1, 2 or 5 times a power of ten; {step values}
proc svg::ticks {lo hi} {
    variable intervals
    set span [expr {double($hi) - $lo}]
    set power [expr {10.0 ** floor(log10($span / $intervals))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$span / $step <= $intervals + 1e-9} { break }
    }
    set values {}
    for {set i [expr {int(ceil($lo / $step - 1e-9))}]} {$i * $step <= $hi + 1e-9 * $step} {incr i} {
        lappend values [expr {$i * $step}]
    }
    return [list $step $values]
}

# decimals that show every tick of STEP
proc svg::decimals {step} {
    return [expr {max(0, int(ceil(-log10($step) - 1e-9)))}]
}

# axes in the plot area LEFT TOP WIDTH HEIGHT (px) over XRANGE and YRANGE {lo hi}, with grid,
# ticks and labels; returns the axes, a dict used to place data
proc svg::axes {doc box xrange yrange xlabel ylabel} {
    upvar $doc d
    variable ink
    variable grid
    variable tick
    variable tick_size
    lassign $box left top width height
    lassign $xrange xlo xhi
    lassign $yrange ylo yhi
    foreach v [list $left $top $width $height $xlo $xhi $ylo $yhi] {
        number $v "an axis"
    }
    if {$xhi <= $xlo || $yhi <= $ylo || $width <= 0 || $height <= 0} {
        error "svg: empty axes, x $xrange, y $yrange, box $box"
    }
    set a [dict create left $left top $top width $width height $height \
        xlo $xlo xhi $xhi ylo $ylo yhi $yhi]
    set bottom [expr {$top + $height}]
    set right [expr {$left + $width}]

    # grid and ticks
    lassign [ticks $xlo $xhi] step values
    set places [decimals $step]
    foreach v $values {
        set x [x $a $v]
        line d $x $top $x $bottom $grid
        line d $x $bottom $x [expr {$bottom + $tick}] $ink
        text d $x [expr {$bottom + $tick + 13}] [format %.*f $places $v] middle $tick_size
    }
    lassign [ticks $ylo $yhi] step values
    set places [decimals $step]
    foreach v $values {
        set y [y $a $v]
        line d $left $y $right $y $grid
        line d [expr {$left - $tick}] $y $left $y $ink
        text d [expr {$left - $tick - 3}] [expr {$y + 4}] [format %.*f $places $v] end $tick_size
    }

    # frame and labels
    element d rect [list x [px $left] y [px $top] width [px $width] height [px $height] \
        fill none stroke $ink stroke-width 1 stroke-opacity 1]
    text d [expr {$left + $width / 2.0}] [expr {$bottom + $tick + 32}] $xlabel middle
    text d $left [expr {$top - 8}] $ylabel middle
    return $a
}

# pixel x of data X on axes A
proc svg::x {a value} {
    number $value "an x value"
    dict with a {
        return [expr {$left + ($value - $xlo) * $width / ($xhi - $xlo)}]
    }
}

# pixel y of data Y on axes A
proc svg::y {a value} {
    number $value "a y value"
    dict with a {
        return [expr {$top + $height - ($value - $ylo) * $height / ($yhi - $ylo)}]
    }
}

# --- marks ----------------------------------------------------------------------------------------

# straight line between pixel points
proc svg::line {doc x1 y1 x2 y2 colour {width 1} {dash ""}} {
    upvar $doc d
    set pairs [list x1 [px $x1] y1 [px $y1] x2 [px $x2] y2 [px $y2] fill none stroke $colour \
        stroke-width $width stroke-opacity 1]
    if {$dash ne ""} { lappend pairs stroke-dasharray $dash }
    element d line $pairs
}

# polyline through POINTS {x y ...} in data units on axes A, named NAME in errors
proc svg::polyline {doc a name points colour {width 1.5} {dash ""}} {
    upvar $doc d
    variable resolution
    if {[llength $points] % 2 || [llength $points] < 4} {
        error "svg: curve $name needs at least two points (x y pairs), got [llength $points] values"
    }
    set kept {}
    set last {}
    set n [llength $points]
    set i 0
    foreach {vx vy} $points {
        incr i 2
        foreach v [list $vx $vy] { number $v "curve $name" }
        set x [x $a $vx]
        set y [y $a $vy]
        if {$last ne "" && $i < $n
                && hypot($x - [lindex $last 0], $y - [lindex $last 1]) < $resolution} {
            continue
        }
        lappend kept "[px $x],[px $y]"
        set last [list $x $y]
    }
    set pairs [list points [join $kept] fill none stroke $colour stroke-width $width \
        stroke-opacity 1 stroke-linejoin bevel]
    if {$dash ne ""} { lappend pairs stroke-dasharray $dash }
    element d polyline $pairs
}

# rectangle between data corners (X0, Y0) and (X1, Y1) on axes A, outlined
proc svg::rectangle {doc a x0 y0 x1 y1 colour {width 1.5} {dash ""}} {
    upvar $doc d
    set left [expr {min([x $a $x0], [x $a $x1])}]
    set top [expr {min([y $a $y0], [y $a $y1])}]
    set pairs [list x [px $left] y [px $top] \
        width [px [expr {abs([x $a $x1] - [x $a $x0])}]] \
        height [px [expr {abs([y $a $y1] - [y $a $y0])}]] \
        fill none stroke $colour stroke-width $width stroke-opacity 1]
    if {$dash ne ""} { lappend pairs stroke-dasharray $dash }
    element d rect $pairs
}

# filled circle at data (X, Y) on axes A, ringed in white to stand off the curves
proc svg::marker {doc a vx vy colour {radius 5}} {
    upvar $doc d
    element d circle [list cx [px [x $a $vx]] cy [px [y $a $vy]] r $radius fill $colour \
        stroke white stroke-width 1.5 stroke-opacity 1]
}

# text at data (X, Y) on axes A, moved by DX, DY pixels
proc svg::label {doc a vx vy text {anchor start} {dx 0} {dy 0} {colour ""}} {
    upvar $doc d
    text d [expr {[x $a $vx] + $dx}] [expr {[y $a $vy] + $dy}] $text $anchor "" $colour
}

# legend rows of ENTRIES {text colour dash ...} within WIDTH pixels: a list of rows, each a list of
# {text colour dash width}
proc svg::legend_rows {entries width} {
    variable text_size
    variable gap
    set rows {}
    set row {}
    set used 0
    foreach {label colour dash} $entries {
        # DejaVu Sans averages about 0.56 of its size a character
        set w [expr {34 + 0.56 * $text_size * [string length $label]}]
        if {[llength $row] && $used + $gap + $w > $width} {
            lappend rows $row
            set row {}
            set used 0
        }
        set used [expr {$used + ([llength $row] ? $gap : 0) + $w}]
        lappend row [list $label $colour $dash $w]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

# legend of ENTRIES {text colour dash ...} in rows within WIDTH pixels, each row centred on pixel X,
# the first row's top at Y; returns the height taken
proc svg::legend {doc x y width entries} {
    upvar $doc d
    variable gap
    variable row_height
    set rows [legend_rows $entries $width]
    set middle [expr {$y + 8}]
    foreach row $rows {
        set total [expr {$gap * ([llength $row] - 1)}]
        foreach entry $row { set total [expr {$total + [lindex $entry 3]}] }
        set left [expr {$x - $total / 2.0}]
        foreach entry $row {
            lassign $entry label colour dash w
            line d $left $middle [expr {$left + 28}] $middle $colour 2 $dash
            text d [expr {$left + 34}] [expr {$middle + 4}] $label
            set left [expr {$left + $w + $gap}]
        }
        set middle [expr {$middle + $row_height}]
    }
    return [expr {$row_height * [llength $rows]}]
}
