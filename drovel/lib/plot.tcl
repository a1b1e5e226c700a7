# ==================================================================================================
# plot.tcl -- butterflies and write trip of a sizing, as SVG
# ==================================================================================================

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    bench snm.tcl]
source [file join [file dirname [file normalize [info script]]] svg.tcl]

namespace eval plot {
    variable cell       bcam_cell
    variable column     bcam_column
    # plot -> row of the sizing's header whose worst corner it is drawn at
    variable plots      {read_butterfly read_snm hold_butterfly hold_snm write_trip write_margin}
    variable colours    {a #1f77b4 b #d62728 square black write1 #1f77b4 write2 #d62728}
    variable most_bytes 100000
    # A drawn square or trip may differ from the bench's printed figure by this much, mV; the
    # SNM bench prints two decimals.
    variable agreement  0.01

    # plot area of a butterfly panel, px, and the margins about it
    variable side       460
    variable left       62
    variable right      28
    variable top        62
    variable bottom     84
    # extra top margin of a panel with a heading, px
    variable heading    26
    # plot area of the write trip, px, and the bitline ramp of bench/write_margin.sp, s
    variable trip_box   {560 400}
    variable ramp       {200e-9 9.2e-6}
}

# --- butterflies ----------------------------------------------------------------------------------

# butterfly document titled TITLE of PANELS {heading a b ...} side by side, curves in V on axes 0 to
# VDD; returns {document squares}, the squares of each panel in order as snm::squares gives them
proc plot::butterfly_svg {title panels vdd} {
    variable side
    variable left
    variable right
    variable top
    variable bottom
    variable heading
    set count [expr {[llength $panels] / 3}]
    set headed 0
    foreach {text - -} $panels { if {$text ne ""} { set headed 1 } }
    set inner_top [expr {$top + ($headed ? $heading : 0)}]
    set width [expr {$count * ($left + $side + $right)}]
    set rows [llength [svg::legend_rows [butterfly_legend] [expr {$width - 20}]]]
    svg::new doc $width [expr {$inner_top + $side + $bottom + $svg::row_height * ($rows - 1)}]
    svg::title doc $title
    set all {}
    set i 0
    foreach {text a b} $panels {
        set x [expr {$i * ($left + $side + $right) + $left}]
        lappend all [butterfly_panel doc [list $x $inner_top $side $side] $a $b $vdd $text]
        incr i
    }
    svg::legend doc [expr {$width / 2.0}] [expr {$inner_top + $side + 54}] [expr {$width - 20}] \
        [butterfly_legend]
    return [list $doc $all]
}

# legend entries of a butterfly
proc plot::butterfly_legend {} {
    variable colours
    return [list "qb against q (qb inverter)" [dict get $colours a] "" \
        "q against qb (q inverter)" [dict get $colours b] "" \
        "largest square of each lobe" [dict get $colours square] "5 3"]
}

# one butterfly of curves A (qb against q) and B (q against qb) in the plot area BOX, with both
# SNM squares; returns the squares
proc plot::butterfly_panel {doc box a b vdd text} {
    upvar $doc d
    variable colours
    set squares [snm::squares $a $b]
    lassign $box x0 y0 width
    if {$text ne ""} {
        svg::text d [expr {$x0 + $width / 2.0}] [expr {$y0 - 30}] $text middle 13 "" bold
    }
    set axes [svg::axes d $box [list 0 $vdd] [list 0 $vdd] "q (V)" "qb (V)"]
    svg::polyline d $axes A $a [dict get $colours a] 1.75
    svg::polyline d $axes B $b [dict get $colours b] 1.75

    # squares and lobe labels
    foreach lobe {q0 q1} stored {0 1} {
        foreach key {side x y} { set $key [dict get $squares $lobe $key] }
        set mv [format %.1f [expr {1000 * $side}]]
        if {$side <= 0} {
            # a lost lobe is named where it would lie
            set at [expr {$stored ? 0.75 : 0.25}]
            svg::label d $axes [expr {$at * $vdd}] [expr {(1 - $at) * $vdd}] \
                "q = $stored lost, $mv mV" middle
            continue
        }
        svg::rectangle d $axes $x $y [expr {$x + $side}] [expr {$y + $side}] \
            [dict get $colours square] 1.5 "5 3"
        set cx [expr {$x + $side / 2.0}]
        set cy [expr {$y + $side / 2.0}]
        set pixels [expr {[svg::x $axes $side] - [svg::x $axes 0]}]
        if {$pixels >= 0.6 * $svg::text_size * [string length "$mv mV"] + 6} {
            svg::label d $axes $cx $cy "q = $stored" middle 0 -3
            svg::label d $axes $cx $cy "$mv mV" middle 0 12
        } else {
            svg::label d $axes [expr {$x + $side}] $cy "q = $stored, $mv mV" start 5 4
        }
    }

    return $squares
}

# --- write trip -----------------------------------------------------------------------------------

# control lines added to the write margin deck: both writes' nodes against time, into write_trip.txt
proc plot::write_lines {} {
    return [list "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "wrdata write_trip.txt v(bl_w1) v(xw1.q) v(xw1.qb) v(blb_w2) v(xw2.q) v(xw2.qb)"]
}

# TEXT with LINES put before its last .endc line
proc plot::before_endc {text lines} {
    set all [split $text \n]
    set found [lsearch -all -exact [lmap line $all { string tolower [string trim $line] }] .endc]
    if {![llength $found]} { error "plot: the deck has no .endc" }
    return [join [linsert $all [lindex $found end] {*}$lines] \n]
}

# both writes of the trip file PATH during the bitline ramp from START to STOP s: a list of
# {bitline falling rising trip_x trip_y}, curves {x y ...} in V and the trip where falling - rising
# first crosses 0
proc plot::writes {path start stop} {
    set c [snm_bench::columns $path {bl_w1 w1_q w1_qb blb_w2 w2_q w2_qb}]
    set out {}
    foreach bitline {bl_w1 blb_w2} falling {w1_q w2_qb} rising {w1_qb w2_q} {
        set down {}
        set up {}
        set trip {}
        set last {}
        foreach t [dict get $c scale] x [dict get $c $bitline] yf [dict get $c $falling] \
                yr [dict get $c $rising] {
            if {$t < $start || $t > $stop} { continue }
            lappend down $x $yf
            lappend up $x $yr
            set dq [expr {$yf - $yr}]
            if {$trip eq "" && $last ne "" && [lindex $last 0] > 0 && $dq <= 0} {
                lassign $last d0 x0 y0
                set k [expr {$d0 / ($d0 - $dq)}]
                set trip [list [expr {$x0 + ($x - $x0) * $k}] [expr {$y0 + ($yf - $y0) * $k}]]
            }
            set last [list $dq $x $yf]
        }
        if {$trip eq ""} { error "plot: $path: the write through $bitline never flips the cell" }
        lappend out [list $bitline $down $up {*}$trip]
    }
    return $out
}

# write trip document titled TITLE of WRITES as plot::writes gives them, axes 0 to VDD
proc plot::write_svg {title writes vdd} {
    variable left
    variable right
    variable top
    variable bottom
    variable trip_box
    variable colours
    lassign $trip_box width height
    set entries [list \
        "write 1 (bl falls): q falls, qb rises" [dict get $colours write1] "" \
        "write 2 (blb falls): qb falls, q rises" [dict get $colours write2] "6 4"]
    set total [expr {$left + $width + $right}]
    set rows [llength [svg::legend_rows $entries [expr {$total - 20}]]]
    svg::new doc $total [expr {$top + $height + $bottom + $svg::row_height * ($rows - 1)}]
    svg::title doc $title
    set axes [svg::axes doc [list $left $top $width $height] [list 0 $vdd] [list 0 $vdd] \
        "bitline (V), bl in write 1 and blb in write 2" "q, qb (V)"]

    # curves: write 2 dashed over write 1, because the writes of a symmetric cell coincide
    set styles [list write1 2.5 "" write2 1.5 "6 4"]
    foreach w $writes {colour stroke dash} $styles {
        lassign $w bitline down up
        foreach curve [list $down $up] {
            svg::polyline doc $axes $bitline $curve [dict get $colours $colour] $stroke $dash
        }
    }

    # trips, write 1 labelled above its mark and write 2 below
    set n 0
    foreach w $writes {colour - -} $styles node {bl blb} dy {-10 20} radius {6.5 4} {
        incr n
        lassign $w - - - x y
        svg::marker doc $axes $x $y [dict get $colours $colour] $radius
        svg::label doc $axes $x $y "write $n trip at $node = [format %.1f [expr {1000 * $x}]] mV" \
            start 10 $dy [dict get $colours $colour]
    }
    svg::legend doc [expr {$total / 2.0}] [expr {$top + $height + 54}] [expr {$total - 20}] \
        $entries
    return $doc
}

# --- runs -----------------------------------------------------------------------------------------

# curves A and B of one hold reading (float or held) in DIR, as the hold bench reads them
proc plot::hold_curves {dir reading neighbours vret} {
    set ca [snm_bench::hold_columns [file join $dir ${reading}_a.txt] $neighbours $vret]
    set cb [snm_bench::hold_columns [file join $dir ${reading}_b.txt] $neighbours $vret]
    set a {}
    set b {}
    foreach s [dict get $ca sw] qb [dict get $ca s_qb] { lappend a $s $qb }
    foreach s [dict get $cb sw] q [dict get $cb s_q] { lappend b $q $s }
    return [list [snm_bench::unique $a] [snm_bench::unique $b]]
}

# an error unless the drawn SIDES (V) and the bench's PRINTED figures (mV) of PLOT agree; returns
# the largest difference, mV
proc plot::agree {plot sides printed} {
    variable agreement
    if {[llength $sides] != [llength $printed]} {
        error "plot: $plot drew [llength $sides] figures against [llength $printed] printed"
    }
    set most 0.0
    foreach side $sides value $printed {
        set most [expr {max($most, abs(1000 * $side - $value))}]
    }
    if {$most > $agreement} {
        error "plot: $plot drew [lmap s $sides { format %.3f [expr {1000 * $s}] }] mV against\
            the bench's $printed, [format %.3f $most] mV apart"
    }
    return $most
}

# sides of SQUARES, a list of snm::squares results, in panel and lobe order
proc plot::sides {squares} {
    set out {}
    foreach s $squares { foreach lobe {q0 q1} { lappend out [dict get $s $lobe side] } }
    return $out
}

# --- command --------------------------------------------------------------------------------------

# the three plots of SIZING at their rows' worst corners into OUT, runs under BASE; returns report
# lines
proc plot::run {sizing out base workers} {
    variable cell
    variable column
    variable plots
    variable most_bytes
    variable ramp
    if {![file isfile $sizing]} { error "plot: no sizing file $sizing" }
    set header [record::figures_of $sizing]
    foreach {plot row} $plots {
        if {![dict exists $header figures $row]} {
            error "plot: $sizing holds no figure of $row for $plot"
        }
    }
    set digest [record::sizing_digest $sizing]
    set spec [spec::read [record::dict_path $header]]
    file delete -force $base
    set netlist [netlist::xschem $cell $sizing $base]
    set schematic [netlist::column $sizing [file join $base column]]
    set data [dict create name plot netlist $netlist text [ngspice::read_file $netlist] \
        column $schematic column_text [ngspice::read_file $schematic]]

    # each plot's own bench, the write margin deck writing its curves
    set jobs {}
    foreach {plot row} $plots {
        lassign [sweep::job $spec $row $data [dict get $header figures $row corner] $base] - job
        if {$plot eq "write_trip"} {
            dict set job deck [before_endc [dict get $job deck] [write_lines]]
        }
        lappend jobs $job
    }
    set outputs [ngspice::run_all $jobs $workers]

    # documents, checked against the bench and the header
    set lines {}
    set bad {}
    set docs {}
    foreach {plot row} $plots job $jobs output $outputs {
        set dir [dict get $job dir]
        set stated [dict get $header figures $row]
        set name [dict get $stated corner]
        set corner [spec::corner $spec $name]
        set vdd [dict get $corner vdd]
        set figures [sweep::figures $spec $row $output $dir]
        if {[dict exists $figures lost]} { error "plot: $plot in $dir: [dict get $figures lost]" }
        set printed [dict get $figures values]
        switch -- $plot {
            read_butterfly {
                lassign [snm_bench::curves [file join $dir butterfly.txt]] a b
                lassign [butterfly_svg "$cell read butterfly, $name, sizing $digest" \
                    [list "" $a $b] $vdd] doc squares
                set sides [sides $squares]
            }
            hold_butterfly {
                set vret [dict get $corner params vret]
                set neighbours [snm_bench::neighbours $schematic]
                set panels {}
                foreach reading {float held} text [list "vgnd0 floating" \
                        "vgnd0 held at [format %.1f [dict get $figures vgnd_mv]] mV"] {
                    lappend panels $text {*}[hold_curves $dir $reading $neighbours $vret]
                }
                lassign [butterfly_svg "$column hold butterfly of xr0 at vret $vret V, $name,\
                    sizing $digest" $panels $vret] doc squares
                set sides [sides $squares]
            }
            write_trip {
                set writes [writes [file join $dir write_trip.txt] {*}$ramp]
                set doc [write_svg "$cell write trip, $name, sizing $digest" $writes $vdd]
                set sides [lmap w $writes { lindex $w 3 }]
            }
        }
        set apart [agree $plot $sides $printed]
        set drawn [expr {1000 * [tcl::mathfunc::min {*}$sides]}]
        set ok [verify::agrees [dict get $stated value] $drawn]
        lappend lines [format "  %-19s %-13s %-7s %8.2f mV drawn, %8.2f in the header %s,\
            bench %.4f mV apart" $plot.svg $row $name $drawn [dict get $stated value] \
            [expr {$ok ? "agrees" : "DIFFERS"}] $apart]
        if {!$ok} { lappend bad "$row at $name: $drawn against [dict get $stated value]" }
        lappend docs $plot $doc
    }
    if {[llength $bad]} {
        error "plot: the runs do not give the header's figures, [join $bad {; }]\
            \n[join $lines \n]"
    }

    # files
    file mkdir $out
    set notice "Generated by `make plots` (drovel plot $sizing, drovel/lib/plot.tcl);\
        not to be edited."
    foreach {plot doc} $docs {
        set text [svg::document doc $notice]
        if {[string length $text] > $most_bytes} {
            error "plot: $plot.svg is [string length $text] bytes, over $most_bytes"
        }
    }
    foreach {plot doc} $docs { svg::save doc [file join $out $plot.svg] $notice }
    return $lines
}
