# ==================================================================================================
# plot.tcl -- read butterfly and write trip drawn by ngspice
# ==================================================================================================

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    bench snm.tcl]

namespace eval plot {
    variable cell       bcam_cell
    # background, text and grid, then the curves in order
    variable colours    {white black red blue #FF8C00 #008000}
    variable font       sans-serif
    variable most_bytes 100000
    # plot -> header row, title and svg_intopts (width, height, font size, font width from the
    # size, colour mode, stroke width, grid width). The butterfly is 702 by 700 to make its frame
    # square, because ngspice leaves margins of 116 and 114. The write trip takes colour mode 2,
    # dashes with the colours, because both writes of a symmetric cell draw the same curves.
    variable plots {
        read_butterfly {row read_snm     title "read butterfly" intopts {702 700 14 0 1 2 1}}
        write_trip     {row write_margin title "write trip"     intopts {800 600 14 0 2 2 1}}
    }
}

# --- decks ----------------------------------------------------------------------------------------

# control lines that set ngspice's SVG hardcopy with INTOPTS
proc plot::style {intopts} {
    variable colours
    variable font
    set lines [list "set hcopydevtype=svg" "set svg_intopts = ( $intopts )" \
        "setcs svg_stropts = ( [lindex $colours 0] $font $font )" "set nounits" \
        "set xbrushwidth=[lindex $intopts 5]" "set xgridwidth=[lindex $intopts 6]"]
    set i 0
    foreach colour $colours { lappend lines "set color$i=$colour"; incr i }
    return $lines
}

# hardcopy line of FILE: CURVES {y x ...} on axes 0 to VDD in volts
proc plot::hardcopy {file curves title xlabel ylabel vdd} {
    set words [list hardcopy $file]
    foreach {y x} $curves { lappend words $y vs $x }
    lappend words title '$title' xlabel '$xlabel' ylabel '$ylabel' xlimit 0 $vdd ylimit 0 $vdd
    return [join $words]
}

# TEXT with LINES put before its last .endc line
proc plot::before_endc {text lines} {
    set all [split $text \n]
    set found [lsearch -all -exact [lmap line $all { string tolower [string trim $line] }] .endc]
    if {![llength $found]} { error "plot: the deck has no .endc" }
    return [join [linsert $all [lindex $found end] {*}$lines] \n]
}

# read deck of the SNM bench on the opened netlist, drawing both curves of its butterfly
# Curve A is qb of the qb inverter against its input q; curve B is q of the q inverter against its
# input qb, drawn with qb on the y axis, so both lie on the usual butterfly axes.
proc plot::read_butterfly_job {netlist corner title intopts base} {
    set vdd [dict get $corner vdd]
    set dir [ngspice::rundir $base read_butterfly_[dict get $corner name]]
    set header [file join $dir header.spice]
    set f [open $header w]
    puts -nonewline $f [ngspice::header_text $corner $sweep::seed]
    close $f
    set f [open [file join $dir cells_open.spice] w]
    puts $f [snm_bench::opened $netlist $netlist]
    close $f
    set lines [style $intopts]
    lappend lines "let a_qb_against_q = v(a_qb)" "let b_q_against_qb = v(sw)" \
        [hardcopy read_butterfly.svg {a_qb_against_q v(sw) b_q_against_qb v(b_q)} $title \
            "q (V)" "qb (V)" $vdd]
    set deck [before_endc [snm_bench::read_deck $header $vdd 0] $lines]
    return [dict create dir $dir deck $deck temp [dict get $corner temp]]
}

# write margin deck drawing q and qb of each write against its falling bitline
proc plot::write_trip_job {netlist corner title intopts base} {
    set dir [ngspice::rundir $base write_trip_[dict get $corner name]]
    set bench [ngspice::read_file [file join $sweep::root bench write_margin.sp]]
    set lines [style $intopts]
    foreach name {write1_q write1_qb write2_q write2_qb} \
            node {xw1.q xw1.qb xw2.q xw2.qb} {
        lappend lines "let $name = v($node)"
    }
    lappend lines [hardcopy write_trip.svg \
        {write1_q v(bl_w1) write1_qb v(bl_w1) write2_q v(blb_w2) write2_qb v(blb_w2)} $title \
        "falling bitline, bl_w1 in write 1 and blb_w2 in write 2 (V)" "q, qb (V)" \
        [dict get $corner vdd]]
    set deck [before_endc [ngspice::deck $bench $netlist $corner] $lines]
    return [dict create dir $dir deck $deck temp [dict get $corner temp]]
}

# --- figures --------------------------------------------------------------------------------------

# figure of PLOT's run in DIR with log OUTPUT, mV: the least of its two lobes or writes
proc plot::figure {plot dir output} {
    switch -- $plot {
        read_butterfly {
            lassign [snm_bench::curves [file join $dir butterfly.txt]] a b
            set lobes [snm::lobes $a $b]
            return [expr {1000 * min([dict get $lobes q0], [dict get $lobes q1])}]
        }
        write_trip {
            return [ngspice::least [ngspice::figure [ngspice::values $output] wm_mv 2]]
        }
    }
    error "plot: no plot $plot"
}

# --- files ----------------------------------------------------------------------------------------

# ngspice's SVG in DIR with the generated notice after its XML declaration, written to PATH
proc plot::publish {dir name path sizing} {
    variable most_bytes
    set svg [file join $dir $name.svg]
    if {![file exists $svg]} { error "plot: ngspice wrote no $name.svg in $dir; see run.log" }
    set text [ngspice::read_file $svg]
    if {![regexp {^<\?xml [^\n]*\?>\n} $text declaration] || ![string match *</svg>\n $text]} {
        error "plot: $svg is not a whole SVG file"
    }
    set notice "<!-- Generated by `make plots` (drovel plot $sizing, drovel/lib/plot.tcl) from\
        ngspice's hardcopy; not to be edited. -->\n"
    set text $declaration$notice[string range $text [string length $declaration] end]
    if {[string length $text] > $most_bytes} {
        error "plot: $name.svg is [string length $text] bytes, over $most_bytes"
    }
    set f [open $path.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.tmp $path
}

# --- command --------------------------------------------------------------------------------------

# both plots of SIZING at its rows' worst corners into OUT, runs under BASE; returns report lines
proc plot::run {sizing out base workers} {
    variable cell
    variable plots
    if {![file isfile $sizing]} { error "plot: no sizing file $sizing" }
    set header [record::figures_of $sizing]
    set digest [record::sizing_digest $sizing]
    set spec [spec::read [record::dict_path $header]]
    file delete -force $base
    set netlist [netlist::xschem $cell $sizing $base]

    # one run a plot
    set jobs {}
    dict for {plot entry} $plots {
        set name [dict get $header figures [dict get $entry row] corner]
        set corner [spec::corner $spec $name]
        set title "$cell [dict get $entry title], $name, sizing $digest"
        lappend jobs [${plot}_job $netlist $corner $title [dict get $entry intopts] $base]
    }
    set outputs [ngspice::run_all $jobs $workers]

    # figures against the header
    set lines {}
    set bad {}
    foreach {plot entry} $plots job $jobs output $outputs {
        set row [dict get $entry row]
        set stated [dict get $header figures $row]
        set drawn [figure $plot [dict get $job dir] $output]
        set ok [verify::agrees [dict get $stated value] $drawn]
        lappend lines [format "  %-18s %-13s %-7s %8.2f mV drawn, %8.2f in the header %s" \
            $plot.svg $row [dict get $stated corner] $drawn [dict get $stated value] \
            [expr {$ok ? "agrees" : "DIFFERS"}]]
        if {!$ok} {
            lappend bad "$row at [dict get $stated corner]: $drawn against [dict get $stated value]"
        }
    }
    if {[llength $bad]} {
        error "plot: the runs do not give the header's figures, [join $bad {; }]\
            \n[join $lines \n]"
    }

    # files
    file mkdir $out
    foreach plot [dict keys $plots] job $jobs {
        publish [dict get $job dir] $plot [file join $out $plot.svg] $sizing
    }
    return $lines
}
