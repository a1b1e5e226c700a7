# ==================================================================================================
# verify.tcl -- the committed sizing's figures re-measured
# ==================================================================================================

namespace eval verify {
    variable tolerance 0.10
}

# whether NEW agrees with OLD within the tolerance of OLD
proc verify::agrees {old new} {
    variable tolerance
    foreach v [list $old $new] {
        if {![string is double -strict $v] || $v != $v} { error "verify: '$v' is not a number" }
    }
    return [expr {abs($new - $old) <= $tolerance * abs($old)}]
}

# the header of SIZING checked and its figures re-measured under BASE; returns report lines
proc verify::run {sizing base workers} {
    set h [record::figures_of $sizing]
    set dict_path [dict get $h dict]
    set full [record::dict_path $h]
    if {![file readable $full]} { error "verify: the dict $dict_path named in $sizing is missing" }
    set sha [record::sha [ngspice::read_file $full]]
    if {$sha ne [dict get $h sha]} {
        error "verify: $dict_path has digest [string range $sha 0 11], not the\
            [string range [dict get $h sha] 0 11] that $sizing was sized from (make size)"
    }
    set digest [record::sizing_digest $sizing]
    if {[dict get $h sizing] eq ""} {
        error "verify: $sizing names no sizing digest in its header (written before make size\
            put it there?)"
    }
    if {$digest ne [dict get $h sizing]} {
        error "verify: $sizing has sizing digest $digest, not the [dict get $h sizing] of its\
            header (edited after make size?)"
    }
    set lines [list \
        [format "  %-13s %-22s %s  as in the header" "dict digest" $dict_path [string range $sha 0 11]] \
        [format "  %-13s %-22s %s  as in the header" "sizing digest" [file tail $sizing] $digest]]
    set spec [spec::read $full]
    lassign [leak::sizing $sizing] sizes footer point
    file delete -force $base
    set netlist [netlist::xschem bcam_cell $sizing $base]
    set data [dict create point $point sizes $sizes footer $footer netlist $netlist \
        text [ngspice::read_file $netlist]]
    set benches {read_snm read_snm write_margin write_margin standby_cell leak}
    # hold SNM at its worst corner on the column; the Monte Carlo row is not re-measured
    if {[dict exists $h figures hold_snm]} {
        set column [netlist::column $sizing [file join $base column]]
        dict set data name verify
        dict set data column $column
        dict set data column_text [ngspice::read_file $column]
        dict set benches hold_snm hold_snm
    }
    set jobs {}
    dict for {row bench} $benches {
        set corner [dict get $h figures $row corner]
        lappend jobs [lindex [sweep::job $spec $bench $data $corner $base] 1]
    }
    set outputs [ngspice::run_all $jobs $workers]
    set bad {}
    foreach {row bench} $benches j $jobs output $outputs {
        set f [dict get $h figures $row]
        set figures [sweep::figures $spec $bench $output [dict get $j dir]]
        if {[dict exists $figures lost]} {
            lappend bad "$row at [dict get $f corner]: [dict get $figures lost]"
            continue
        }
        set new [expr {$bench eq "leak" ? [dict get $figures standby] * 1e12
                       : [dict get $figures figure]}]
        set old [dict get $f value]
        set ok [agrees $old $new]
        lappend lines [format "  %-13s %-7s %10.4g against %10.4g %s  %s" $row \
            [dict get $f corner] $new $old [dict get $f unit] [expr {$ok ? "agrees" : "DIFFERS"}]]
        if {!$ok} { lappend bad "$row at [dict get $f corner]: $new against $old" }
    }
    if {[dict exists $h figures hold_snm_mc]} {
        lappend lines [format "  %-13s %-7s not re-measured (the Monte Carlo is drovel size's)" \
            hold_snm_mc [dict get $h figures hold_snm_mc corner]]
    }
    if {[llength $bad]} {
        error "verify: [join $bad {; }] (more than [expr {round(100 * $verify::tolerance)}]%)\
            \n[join $lines \n]"
    }
    return $lines
}
