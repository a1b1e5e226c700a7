# ==================================================================================================
# netlist.test -- xschem netlist of bcam_cell against the sizing
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice netlist} { source [file join $::root drovel lib $name.tcl] }

namespace eval nlcheck {
    variable cell bcam_cell
    variable ports {bl blb wl sl slb ml vgnd vdd vss}
    # nets of each device in the kit's pin order: drain gate source body
    variable nets {
        pu1 {q qb vdd vdd}   pu2 {qb q vdd vdd}
        pd1 {q qb vgnd vss}  pd2 {qb q vgnd vss}
        ax1 {bl wl q vss}    ax2 {blb wl qb vss}
        m1  {sl qb g vss}    m2  {slb q g vss}    m3 {ml g vss vss}
    }
    # devices whose drain and source may be exchanged (bl <-> q, sl <-> g)
    variable symmetric {ax1 ax2 m1 m2}
    variable keys {W L nf nrd nrs}
    # junction sizes, checked as totals on each node against the drawn cell
    variable junction_keys {ad as pd ps}
    # relative difference of a node's junction total from the drawn one
    variable junction_tol 0.005
}

# plain decimal number
proc nlcheck::num {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

# logical lines, continuations joined
proc nlcheck::lines {text} {
    set out {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# words of a line, quotes kept whole
proc nlcheck::words {line} {
    regexp -all -inline {\S+='[^']*'|\S+} $line
}

# ports of .subckt CELL
proc nlcheck::ports {lines cell} {
    foreach l $lines {
        set w [words $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $cell"
}

# kit instances by name, one entry a line
# A device written twice shows twice, so that the check can count it.
proc nlcheck::devices {lines} {
    set d [dict create]
    foreach l $lines {
        if {![string match -nocase x* $l]} continue
        set w [words $l]
        set pos {}
        set params [dict create]
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend pos $t }
        }
        dict lappend d [string range [lindex $w 0] 1 end] [list [lrange $pos 0 end-1] [lindex $pos end] $params]
    }
    return $d
}

# expected W, L, nf and junction sizes
proc nlcheck::expected {w l nf} {
    set W [expr {$w * $nf}]
    set a [expr {int(($nf + 1) / 2)}]
    set b [expr {int(($nf + 2) / 2)}]
    dict create W $W L $l nf $nf \
        ad [expr {$a * $W / $nf * 0.29}] as [expr {$b * $W / $nf * 0.29}] \
        pd [expr {2 * $a * ($W / $nf + 0.29)}] ps [expr {2 * $b * ($W / $nf + 0.29)}] \
        nrd [expr {0.29 / $W}] nrs [expr {0.29 / $W}]
}

# junction totals of each node by body: {NODE/BODY {area perimeter}}, nodes renamed by MAP
proc nlcheck::junctions {lines {map {}}} {
    set out [dict create]
    foreach l $lines {
        if {![string match -nocase x* $l]} continue
        set pos {}
        set params [dict create]
        foreach t [lrange [words $l] 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend pos $t
            }
        }
        if {[llength $pos] != 5} { error "junctions: not a transistor line: $l" }
        set nodes [lmap n [lrange $pos 0 3] { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }]
        lassign $nodes d - s b
        foreach {node ka kp} [list $d ad pd $s as ps] {
            foreach k [list $ka $kp] {
                if {![dict exists $params $k]} { error "junctions: no $k in: $l" }
                if {![num [dict get $params $k]]} { error "junctions: $k not a number in: $l" }
            }
            set key $node/$b
            if {![dict exists $out $key]} { dict set out $key {0.0 0.0} }
            lassign [dict get $out $key] a p
            dict set out $key [list [expr {$a + [dict get $params $ka]}] [expr {$p + [dict get $params $kp]}]]
        }
    }
    if {[dict size $out] == 0} { error "junctions: no transistor" }
    return $out
}

# nodes whose junction totals differ from the drawn ones by more than junction_tol
proc nlcheck::junction_problems {got drawn} {
    variable junction_tol
    set bad {}
    foreach key [lsort -unique [concat [dict keys $got] [dict keys $drawn]]] {
        foreach what {area perimeter} i {0 1} {
            set g [expr {[dict exists $got $key] ? [lindex [dict get $got $key] $i] : 0.0}]
            set w [expr {[dict exists $drawn $key] ? [lindex [dict get $drawn $key] $i] : 0.0}]
            if {abs($g - $w) > $junction_tol * max(abs($w), 1e-3)} {
                lappend bad "$key $what [format %.5g $g], drawn [format %.5g $w]"
            }
        }
    }
    return $bad
}

# junction totals of a netlist file; with ROW, the devices of cell xrROW of the column fixture
proc nlcheck::junction_file {path {row ""}} {
    set f [open $path]
    set lines [lines [read $f]]
    close $f
    if {$row eq ""} { return [junctions $lines] }
    set map [dict create ml\[$row\] ml wl\[$row\] wl vgnd0 vgnd]
    set mine {}
    foreach l $lines {
        if {![string match -nocase x* $l]} continue
        if {[regexp "\\mxr${row}_" $l]} { lappend mine [regsub -all "\\mxr${row}_" $l ""] }
    }
    return [junctions $mine $map]
}

# every problem of a netlist file
proc nlcheck::problems {path sizing} {
    variable cell
    variable ports
    variable nets
    variable symmetric
    variable keys
    set f [open $path]
    set lines [lines [read $f]]
    close $f
    if {[catch {ports $lines $cell} got]} { return [list $got] }
    set bad {}
    if {$got ne $ports} { lappend bad "ports $got" }
    set inside 0
    foreach l $lines {
        set w [string tolower [lindex [words $l] 0]]
        if {$w eq ".subckt"} { set inside 1 } elseif {$w eq ".ends"} { set inside 0 } elseif {!$inside} {
            lappend bad "outside .subckt: $l"
        }
    }
    set devs [devices $lines]
    foreach d [dict keys $devs] {
        if {![dict exists $sizing $d]} { lappend bad "extra $d" }
    }
    dict for {d s} $sizing {
        if {![dict exists $devs $d]} { lappend bad "missing $d"; continue }
        set n [llength [dict get $devs $d]]
        if {$n != 1} { lappend bad "$d $n times"; continue }
        lassign [lindex [dict get $devs $d] 0] dn model params
        if {$model ne "sky130_fd_pr__[dict get $s flavour]"} {
            lappend bad "$d model $model, sizing [dict get $s flavour]"
        }
        set want [dict get $nets $d]
        set swapped [lreplace $want 0 2 [lindex $want 2] [lindex $want 1] [lindex $want 0]]
        if {$dn ne $want && !($d in $symmetric && $dn eq $swapped)} { lappend bad "$d nets $dn" }
        dict for {k v} $params {
            if {![num $v]} { lappend bad "$d $k not a number: $v" }
        }
        set e [expected [dict get $s w] [dict get $s l] [dict get $s nf]]
        foreach k $keys {
            if {![dict exists $params $k]} { lappend bad "$d $k missing"; continue }
            set v [dict get $params $k]
            if {[num $v] && abs($v - [dict get $e $k]) > 1e-9} {
                lappend bad "$d $k $v, sizing [dict get $e $k]"
            }
        }
    }
    return $bad
}

# instances of a .sch
proc nlcheck::sch_instances {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set d [dict create]
    foreach {- sym name prop} [regexp -all -inline -line \
            {^C \{([^\}]+)\} [-0-9.]+ [-0-9.]+ [0-9] [0-9] \{name=(\S+)((?:\n[^C].*)*)} $text] {
        dict set d $name [list $sym $prop]
    }
    return $d
}

# pins of a .sym in file order
proc nlcheck::sym_pins {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set pins {}
    foreach {- n} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+)} $text] { lappend pins $n }
    return $pins
}

set netlist [file join $::root build netlist bcam_cell.spice]
set cases [file join $::root tests cases]
# sizing of the case netlists, apart from sizing.tcl
set case_sizing {
    pu1 {flavour pfet_01v8_hvt w 0.44 l 0.165 nf 1}  pu2 {flavour pfet_01v8_hvt w 0.44 l 0.165 nf 1}
    pd1 {flavour nfet_01v8 w 1.21 l 0.165 nf 1}      pd2 {flavour nfet_01v8 w 1.21 l 0.165 nf 1}
    ax1 {flavour nfet_01v8 w 0.42 l 0.18 nf 2}       ax2 {flavour nfet_01v8 w 0.42 l 0.18 nf 2}
    m1  {flavour nfet_01v8_lvt w 0.42 l 0.15 nf 1}   m2  {flavour nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    m3  {flavour nfet_01v8_lvt w 0.42 l 0.15 nf 1}
}
proc case {name} { file join $::cases netlist_$name.spice }

# --- the built netlist ----------------------------------------------------------------------------
# The build runs in a copy of the sources, because other test files read build/netlist at the
# same time.
test netlist-build {make -B netlists, with an empty HOME, writes the netlist} -body {
    set copy [file join [temporaryDirectory] netlist_build]
    set home [file join $copy home]
    file delete -force $copy
    file mkdir $home
    foreach part {Makefile xschem design} { file copy [file join $::root $part] $copy }
    exec env HOME=$home make -B -C $copy netlists 2>@1
    file size [file join $copy build netlist bcam_cell.spice]
} -cleanup {
    file delete -force $copy
} -match regexp -result {^[1-9][0-9]*$}

# xschem writes an empty subcircuit, and exits 0, for a symbol whose schematic it does not find;
# the copy's array schematic is made to place the column by the symbol in xschem/, beside no
# schematic of the column.
test netlist-empty-subcircuit {an array netlist with an empty bcam_column fails and is deleted} -body {
    set copy [file join [temporaryDirectory] netlist_empty]
    set home [file join $copy home]
    file delete -force $copy
    file mkdir $home
    foreach part {Makefile xschem design} { file copy [file join $::root $part] $copy }
    exec env HOME=$home make -C $copy build/xschem/bcam16x16.sch 2>@1
    set sch [file join $copy build xschem bcam16x16.sch]
    set f [open $sch]
    set text [read $f]
    close $f
    set f [open $sch w]
    puts -nonewline $f [regsub -all {C \{[^\}]*/build/xschem/bcam_column\.sym\}} $text {C {bcam_column.sym}}]
    close $f
    set code [catch {exec env HOME=$home make -C $copy -o build/xschem/bcam16x16.sch \
        build/netlist/bcam16x16.spice 2>@1} out]
    list $code [regexp {empty subcircuit bcam_column} $out] \
        [file exists [file join $copy build netlist bcam16x16.spice]]
} -cleanup {
    file delete -force $copy
} -result {1 1 0}

test netlist-ports {.subckt bcam_cell has the cell's ports in their fixed order} -body {
    set f [open $netlist]
    set p [nlcheck::ports [nlcheck::lines [read $f]] bcam_cell]
    close $f
    set p
} -result {bl blb wl sl slb ml vgnd vdd vss}

test netlist-sizing {nine devices once each: model, nets, numeric sizes of design/sizing.tcl} -body {
    load_sizing
    nlcheck::problems $netlist [sizing_dict]
} -result {}

test netlist-sym-pins {the symbol's pins are in the same order} -body {
    nlcheck::sym_pins [file join $::root xschem bcam_cell.sym]
} -result {bl blb wl sl slb ml vgnd vdd vss}

test netlist-sch-tcleval {every device sets model, W, L, nf, ad ... nrs by tcleval() from ::sizing} -body {
    set bad {}
    set inst [nlcheck::sch_instances [file join $::root xschem bcam_cell.sch]]
    foreach d {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3} {
        if {![dict exists $inst $d]} { lappend bad "missing $d"; continue }
        set prop [lindex [dict get $inst $d] 1]
        foreach k [list model {*}$nlcheck::keys] {
            if {![regexp "\n$k=\"?tcleval\\(\[^\n\]*\\\$sizing::${d}_" $prop]} { lappend bad $d.$k }
        }
    }
    set bad
} -result {}

test netlist-sch-junctions {the schematic's junction totals equal the drawn cell's at two sizings} -body {
    load_sizing
    set dir [file join $::root build tests netlist_junctions]
    set bad {}
    foreach {sizing fixture row} [list sizing_first bcam_cell.extracted {} sizing_column bcam_column.extracted 0] {
        set out [netlist::xschem bcam_cell [file join $cases $sizing.tcl] [file join $dir $sizing]]
        set got [nlcheck::junction_file $out]
        set drawn [nlcheck::junction_file [file join $::root tests fixtures $fixture.spice] $row]
        lappend bad {*}[lmap p [nlcheck::junction_problems $got $drawn] { list $sizing $p }]
    }
    set bad
} -result {}

# --- the checks themselves, on small netlists -----------------------------------------------------
test netlist-num {plain numbers pass; garbled values and expressions do not} -body {
    lmap v {0.84 1 1e-3 -.5 0.8x4 ? 0.42u 'W/nf' {}} { nlcheck::num $v }
} -result {1 1 1 1 0 0 0 0 0}

test netlist-case-good {the copy of a right netlist passes} -body {
    nlcheck::problems [case good] $case_sizing
} -result {}

test netlist-case-swapped-ports {ports in another order fail} -body {
    nlcheck::problems [case swapped_ports] $case_sizing
} -result {{ports blb bl wl sl slb ml vgnd vdd vss}}

test netlist-case-w-step {a W one 5 nm step off fails} -body {
    nlcheck::problems [case w_step] $case_sizing
} -result {{ax1 W 0.845, sizing 0.84}}

test netlist-case-missing {a missing device fails} -body {
    nlcheck::problems [case missing_device] $case_sizing
} -result {{missing m3}}

test netlist-case-duplicate {a device written twice fails} -body {
    nlcheck::problems [case duplicate_device] $case_sizing
} -result {{m2 2 times}}

test netlist-case-garbled-w {a garbled W fails} -body {
    nlcheck::problems [case garbled_w] $case_sizing
} -result {{ax1 W not a number: 0.8x4}}

test netlist-case-wrong-model {a model other than the sizing's flavour fails} -body {
    nlcheck::problems [case wrong_model] $case_sizing
} -result {{m1 model sky130_fd_pr__nfet_01v8, sizing nfet_01v8_lvt}}

test netlist-case-symbol-default {the kit symbol's default expressions fail} -body {
    lmap p [nlcheck::problems [case symbol_default] $case_sizing] { lrange [split $p] 0 1 }
} -result {{pu1 ad} {pu1 as} {pu1 pd} {pu1 ps} {pu1 nrd} {pu1 nrs}}

test netlist-case-junctions-good {the drawn junctions of the right netlist pass} -body {
    nlcheck::junction_problems [nlcheck::junction_file [case good]] \
        [nlcheck::junction_file [file join $::root tests fixtures bcam_cell.extracted.spice]]
} -result {}

test netlist-case-junctions-kit {the kit symbol's unshared junctions fail on q, qb and vgnd} -body {
    set bad [nlcheck::junction_problems [nlcheck::junction_file [case kit_junctions]] \
        [nlcheck::junction_file [file join $::root tests fixtures bcam_cell.extracted.spice]]]
    lsort -unique [lmap p $bad { lindex [split [lindex $p 0] /] 0 }]
} -match glob -result {*q qb*vgnd*}

test netlist-case-junctions-past {a q junction 1% over the drawn one fails} -body {
    nlcheck::junction_problems [nlcheck::junction_file [case junction_past]] \
        [nlcheck::junction_file [file join $::root tests fixtures bcam_cell.extracted.spice]]
} -result {{q/vss area 0.47869, drawn 0.47396}}

test netlist-case-junctions-garbled {a garbled junction perimeter is an error} -body {
    nlcheck::junction_file [case junction_garbled]
} -returnCodes error -match glob -result {junctions: ps not a number*}

test netlist-case-no-file {a missing netlist is an error, not a pass} -body {
    nlcheck::problems [case no_such] $case_sizing
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
