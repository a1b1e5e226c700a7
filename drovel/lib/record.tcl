# ==================================================================================================
# record.tcl -- sizing points, the sizing file and the run record
# ==================================================================================================

namespace eval record {
    variable digests      [dict create]
    variable cell_devices {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3}
    variable positions    {pu1 pull_up pu2 pull_up pd1 pull_down pd2 pull_down
                           ax1 access ax2 access m1 search m2 search m3 search}
}

# --- sizes of a point -----------------------------------------------------------------------------

# device sizes of a point: dict device -> {flavour w l nf}; w is one finger's width
# POINT is a dict with S_inv, S_acc and pull_up (flavour), and optionally search (flavour).
proc record::sizes {spec point} {
    variable positions
    foreach key {S_inv S_acc pull_up} {
        if {![dict exists $point $key]} { error "record: the point has no $key: $point" }
    }
    set search [expr {[dict exists $point search] ? [dict get $point search] : "nfet_01v8_lvt"}]
    set base [dict get $spec base]
    set sizes {}
    foreach {d position} $positions {
        set b [dict get $base $position]
        switch -- $position {
            pull_up   { set s [dict get $point S_inv]; set flavour [dict get $point pull_up] }
            pull_down { set s [dict get $point S_inv]; set flavour nfet_01v8 }
            access    { set s [dict get $point S_acc]; set flavour nfet_01v8 }
            search    { set s 1.0; set flavour $search }
        }
        set w [spec::snap [expr {$s * [dict get $b w]}]]
        set l [spec::snap [expr {$s * [dict get $b l]}]]
        dict set sizes $d [list $flavour $w $l [dict get $b nf]]
    }
    check $spec $sizes
    return $sizes
}

# refuse sizes that no layout or model takes: off the 5 nm grid, under the least width, a flavour
# not allowed at its position, a pfet_01v8_lvt shorter than 0.35 um
proc record::check {spec sizes} {
    variable positions
    set lvt_pfet_l $spec::lvt_min_l
    set min_w $spec::min_w
    foreach {d position} $positions {
        if {![dict exists $sizes $d]} { error "record: no size for $d" }
        lassign [dict get $sizes $d] flavour w l nf
        foreach {k v} [list w $w l $l] {
            if {![string is double -strict $v]} { error "record: $d $k '$v' is not a number" }
            set nm [expr {$v * 1000.0}]
            if {abs($nm - 5 * round($nm / 5)) > 1e-6} {
                error "record: $d $k = $v um is off the 5 nm grid"
            }
        }
        if {$w < $min_w - 1e-9} { error "record: $d w = $w um is under $min_w um" }
        if {![string is integer -strict $nf] || $nf < 1} { error "record: $d nf '$nf'" }
        if {$flavour ni [dict get $spec flavours $position]} {
            error "record: $d is $flavour, not one of the $position flavours\
                [dict get $spec flavours $position]"
        }
        if {$flavour eq "pfet_01v8_lvt" && $l < $lvt_pfet_l - 1e-9} {
            error "record: $d is a pfet_01v8_lvt with L = $l um, under $lvt_pfet_l um"
        }
    }
}

# --- the sizing file ------------------------------------------------------------------------------

# text of design/sizing.tcl for POINT, its SIZES and FOOTER {flavour w l nf}, under HEADER lines
proc record::sizing_text {spec point sizes footer header} {
    set base [dict get $spec base]
    variable cell_devices
    set rule "# [string repeat = 98]"
    set out [list $rule "# sizing.tcl -- device sizes of bcam_cell, its footer and periphery" $rule]
    foreach line $header { lappend out [string trimright "# $line"] }
    lappend out "" "namespace eval sizing \{"
    lappend out "    # scale factors and base widths"
    lappend out [format "    variable %-16s %s" S_inv [dict get $point S_inv]]
    lappend out [format "    variable %-16s %s" S_acc [dict get $point S_acc]]
    foreach {name position} {W0pu pull_up W0pd pull_down W0ax access} {
        lappend out [format "    variable %-16s %s" $name [dict get $base $position w]]
    }
    lappend out ""
    set groups {pu1 "pull-ups" pd1 "pull-downs, sources on vgnd"
                ax1 "access, two equal fingers each"
                m1 "search stack: m1 sl-g (gate qb), m2 slb-g (gate q), m3 ml-vss (gate g)"}
    foreach d $cell_devices {
        if {[dict exists $groups $d]} {
            if {$d ne "pu1"} { lappend out "" }
            lappend out "    # [dict get $groups $d]"
        }
        lassign [dict get $sizes $d] flavour w l nf
        foreach k {flavour w l nf} v [list $flavour $w $l $nf] {
            lappend out [format "    variable %-16s %s" ${d}_$k $v]
        }
    }
    lappend out "" [format "    variable %-16s \{%s\}" devices $cell_devices] ""
    lappend out "    # sleep footer of one column group, gate wake, from vgnd to vss"
    foreach k {flavour w l nf} v $footer {
        lappend out [format "    variable %-16s %s" footer_$k $v]
    }
    lappend out [format "    variable %-16s %s" cells_per_footer [dict get $spec cells_per_footer]]
    set about {ml_sense  "ml_sense: ml precharge, standby clamp, wake, sense and match inverters"
               sl_driver "sl_driver: s inverter, nand gates and the sl and slb drivers"}
    dict for {block devices} [dict get $spec periphery] {
        lappend out "" "    # [dict get $about $block]"
        dict for {d device} $devices {
            foreach k {flavour w l nf} {
                set v [dict get $device $k]
                if {$k in {w l}} { set v [spec::snap $v] }
                lappend out [format "    variable %-16s %s" ${d}_$k $v]
            }
        }
    }
    lappend out "\}"
    return [join $out \n]\n
}

# sizing file of POINT with SIZES and FOOTER written into DIR under HEADER, and its xschem
# netlist there; returns the netlist's path
proc record::netlist {spec point sizes footer dir header} {
    file mkdir $dir
    set sizing [file join $dir sizing.tcl]
    set f [open $sizing w]
    puts -nonewline $f [sizing_text $spec $point $sizes $footer $header]
    close $f
    return [netlist::xschem bcam_cell $sizing $dir]
}

# --- digests --------------------------------------------------------------------------------------

# sha256 of TEXT in hex
proc record::sha {text} {
    package require sha256
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# text without its comment lines, so that a path or a date in a comment changes no digest
proc record::content {text} {
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*[*#]} $line]} { lappend kept [string trimright $line] }
    }
    return [join $kept \n]
}

# digest of one run: the bench and the netlist without comments, the corner and the seed
# Each digest is kept by its texts for the life of the process, because drovel size walks every
# run twice, first to count it, and tcllib's sha256 in plain Tcl takes 0.2 s for a column run.
proc record::run_digest {bench bench_text netlist_text corner seed} {
    variable digests
    set key [list $bench $bench_text $netlist_text $corner $seed]
    if {![dict exists $digests $key]} {
        dict set digests $key [sha [join [list $bench [content $bench_text] \
            [content $netlist_text] $corner $seed] \n--\n]]
    }
    return [dict get $digests $key]
}

# digest of a sizing file's text: its lines that are not comments, so the header may hold it
proc record::text_digest {text} {
    return [string range [sha [content $text]] 0 11]
}

proc record::sizing_digest {path} {
    return [text_digest [ngspice::read_file $path]]
}

# --- the run record -------------------------------------------------------------------------------

# entries of a record file, dict digest -> entry; a missing file is an empty record
# Each line is a list {digest entry}. A last line cut short by a stop is dropped; any other line
# that is not a pair is an error.
proc record::load {path} {
    set r [dict create]
    if {![file exists $path]} { return $r }
    set lines [split [string trimright [ngspice::read_file $path] \n] \n]
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq ""} { continue }
        if {[catch {llength $line} size] || $size != 2 || [catch {dict size [lindex $line 1]}]} {
            if {$n == [llength $lines]} { break }
            error "record: $path line $n is not a record entry"
        }
        dict set r [lindex $line 0] [lindex $line 1]
    }
    return $r
}

# one entry appended to a record file and flushed, so that a stop loses no finished run
proc record::append_entry {path digest entry} {
    file mkdir [file dirname $path]
    set f [open $path a]
    puts $f [list $digest $entry]
    close $f
}

# --- the generated header -------------------------------------------------------------------------

# header lines of design/sizing.tcl for the RESULT of drovel size, whose sizing DIGEST is
# text_digest of the file's text
proc record::header {spec dict_path source result digest} {
    set point [dict get $result point]
    lassign [dict get $result footer] ff fw fl fnf
    set lines [list \
        "Generated by `drovel size $dict_path` (make size), $source;" \
        "not to be edited." \
        "dict $dict_path sha256 [sha [ngspice::read_file $dict_path]]" \
        "sizing $digest, the sha256 of the lines below that are not comments, as documents cite it" \
        "pick S_inv [dict get $point S_inv] S_acc [dict get $point S_acc]\
            pull_up [dict get $point pull_up]; footer $ff, $fnf fingers of $fw um" \
        "<dev>_w is the width of one finger and <dev>_nf the number of fingers, so the kit's W is" \
        "<dev>_w * <dev>_nf. Every W and L is S times the dict's base size, snapped to 5 nm." \
        "" \
        "Figures of the pick on its xschem netlist, each at its row's worst corner (hold_snm_mc" \
        "at its least sample), as measured by drovel size; drovel verify re-measures all but" \
        "hold_snm_mc." \
        [format "%-7s %-13s %-7s %-10s %-4s %-4s %s" figure ROW CORNER VALUE UNIT SEED BENCH]]
    foreach row {read_snm write_margin hold_snm hold_snm_mc standby_cell} {
        if {![dict exists $result figures $row]} { continue }
        set f [dict get $result figures $row]
        set seed [expr {[dict exists $f seed] ? [dict get $f seed] : $sweep::seed}]
        switch -- $row {
            read_snm     { set v [format %.2f [dict get $f value]]; set unit mV
                           set bench "bench/snm.tcl read" }
            write_margin { set v [format %.2f [dict get $f value]]; set unit mV
                           set bench "bench/write_margin.sp" }
            hold_snm     { set v [format %.2f [dict get $f value]]; set unit mV
                           set bench "bench/snm.tcl hold" }
            hold_snm_mc  { set v [format %.2f [dict get $f value]]; set unit mV
                           set bench "bench/snm.tcl hold, least of the Monte Carlo" }
            standby_cell { set v [format %.5g [expr {[dict get $f value] * 1e12}]]; set unit pA
                           set bench "drovel leak deck, column / cells" }
        }
        lappend lines [format "%-7s %-13s %-7s %-10s %-4s %-4s %s" figure $row \
            [dict get $f corner] $v $unit $seed $bench]
    }
    return $lines
}

# figures and digests of a generated sizing file: dict {dict PATH sha HEX sizing HEX figures {ROW
# {corner value unit seed bench}}}, sizing empty when the header names none; an error when the header
# lacks the dict's digest or a figure
proc record::figures_of {path} {
    set text [ngspice::read_file $path]
    if {![regexp -line {^# dict (\S+) sha256 ([0-9a-f]{64})$} $text -> dict_path sha]} {
        error "record: $path names no dict digest (not written by drovel size?)"
    }
    set sizing ""
    if {[regexp -line {^# sizing (\S+),} $text -> sizing]
        && ![regexp {^[0-9a-f]{12}$} $sizing]} {
        error "record: $path: garbled sizing digest '$sizing'"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match "# figure *" $line]} { continue }
        if {![regexp {^# figure\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.+)$} $line \
                  -> row corner value unit seed bench]} {
            error "record: $path: garbled figure line: $line"
        }
        if {$row eq "ROW"} { continue }
        if {![string is double -strict $value] || ![string is integer -strict $seed]} {
            error "record: $path: garbled figure line: $line"
        }
        dict set figures $row [dict create corner $corner value $value unit $unit seed $seed \
            bench [string trim $bench]]
    }
    foreach row {read_snm write_margin standby_cell} {
        if {![dict exists $figures $row]} { error "record: $path holds no figure of $row" }
    }
    return [dict create dict $dict_path sha $sha sizing $sizing figures $figures]
}

# path of the dict that the header of a generated sizing file names, from the project's root when
# it is relative
proc record::dict_path {figures} {
    set path [dict get $figures dict]
    if {[file pathtype $path] ne "relative"} { return $path }
    return [file join $sweep::root $path]
}

# --- fault patches --------------------------------------------------------------------------------

namespace eval record {
    # fault name -> {device divisor of its fingers, description with %1$s and %2$s for the fingers
    # before and after}
    variable faults {
        ax1_half {ax1 2 "ax1 at half width (nf %1$s -> %2$s, one finger instead of two), a weak\
            access device planted for the write margin bench."}
        ax2_half {ax2 2 "ax2 at half width (nf %1$s -> %2$s, one finger instead of two), a weak\
            access device planted for the write margin bench."}
        footer_tenth {footer 10 "the sleep footer at a tenth of its width (footer_nf %1$s ->\
            %2$s), a weak footer planted for the hold SNM bench."}
    }
}

# text of a fault patch of design/sizing.tcl against TEXT, the sizing file as written
proc record::fault_patch {name text} {
    variable faults
    if {![dict exists $faults $name]} { error "record: no fault $name" }
    lassign [dict get $faults $name] device divisor about
    set re "(?n)^(    variable ${device}_nf +)(\\S+)$"
    if {![regexp $re $text -> - old]} { error "record: the sizing has no ${device}_nf" }
    if {![string is integer -strict $old] || $old % $divisor != 0 || $old < $divisor} {
        error "record: ${device}_nf $old can't be divided by $divisor for $name"
    }
    set nf [expr {$old / $divisor}]
    set about [format $about $old $nf]
    regsub $re $text "\\1$nf" patched
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        drovel_patch_[pid]]
    file mkdir [file join $tmp a] [file join $tmp b]
    foreach side {a b} body [list $text $patched] {
        set f [open [file join $tmp $side sizing.tcl] w]
        puts -nonewline $f $body
        close $f
    }
    # diff exits 1 when the files differ, which is the case wanted here
    set script {diff -u --label a/design/sizing.tcl --label b/design/sizing.tcl "$1" "$2"
                test $? -le 1}
    set rc [catch {exec sh -c $script sh [file join $tmp a sizing.tcl] \
                       [file join $tmp b sizing.tcl]} diff]
    file delete -force $tmp
    if {$rc || ![string match "--- a/design/sizing.tcl*" $diff]} {
        error "record: diff gave no patch for $name: $diff"
    }
    set head "Deliberate test bug: [string map {"  " " "} $about] signoff applies it to a copy of\
        the project. Generated by drovel size against the sizing it wrote."
    return "[wrap $head]\n\n[string trimright $diff \n]\n"
}

# TEXT broken into lines of at most 100 characters
proc record::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

