# ==================================================================================================
# netlist.tcl -- xschem netlists of a sizing and the cell's opened loop
# ==================================================================================================

namespace eval netlist {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# --- xschem ---------------------------------------------------------------------------------------

# xschem rc file of the kit
proc netlist::xschemrc {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk_root sky130A libs.tech xschem xschemrc]
    if {![file readable $rc]} { error "netlist: no xschemrc at $rc (PDK_ROOT)" }
    return $rc
}

# netlist of CELL's schematic with the sizes of SIZING_FILE, written to DIR/CELL.spice; SCH is
# the schematic when it is not xschem/CELL.sch
proc netlist::xschem {cell sizing_file dir {sch ""}} {
    variable root
    set exe [auto_execok xschem]
    if {$exe eq ""} { error "netlist: no xschem on PATH" }
    if {$sch eq ""} { set sch [file join $root xschem $cell.sch] }
    if {![file readable $sch]} { error "netlist: no schematic $sch" }
    set sizing_file [file normalize $sizing_file]
    if {![file readable $sizing_file]} { error "netlist: can't read $sizing_file" }
    set dir [file normalize $dir]
    file mkdir $dir
    if {[info exists ::env(HOME)]} { file mkdir [file join $::env(HOME) .xschem] }
    set out [file join $dir $cell.spice]
    file delete $out
    set tcl "set undo_type memory; set top_is_subckt 1;\
        append XSCHEM_LIBRARY_PATH :[file join $root xschem]; source $sizing_file"
    set log [file join $dir $cell.xschem.log]
    if {[catch {exec {*}$exe -n -s -q -x --rcfile [xschemrc] --tcl $tcl -o $dir -N $cell.spice \
                    $sch > $log 2>@1} msg]} {
        error "netlist: xschem failed on $cell: $msg; see $log"
    }
    if {![file exists $out] || [file size $out] == 0} { error "netlist: xschem wrote no $out" }
    # Refuse a value that is not a number, as the Makefile does: xschem exits 0 even when a
    # tcleval() fails, and writes "?" in its place.
    set text [ngspice::read_file $out]
    foreach line [split $text \n] {
        if {![string match {\**} $line] && [regexp {[?'@]|tcleval} $line]} {
            error "netlist: $out: a value is not a number (tcleval failed): $line"
        }
    }
    if {![regexp -line "^\\.subckt $cell " $text]} { error "netlist: $out has no .subckt $cell" }
    return $out
}

# netlist of bcam_column with the sizes of SIZING_FILE and PER cells a footer (default: the
# sizing's cells_per_footer), its schematic generated into DIR; returns DIR/bcam_column.spice
proc netlist::column {sizing_file dir {per ""}} {
    variable root
    file mkdir $dir
    set sch [file join [file normalize $dir] bcam_column.sch]
    set args [list [file join $root xschem bcam_column.tcl] [file normalize $sizing_file] $sch]
    if {$per ne ""} { lappend args $per }
    if {[catch {exec [info nameofexecutable] {*}$args 2>@1} msg]} {
        error "netlist: the column schematic: $msg"
    }
    return [xschem bcam_column $sizing_file $dir $sch]
}

# netlist of bcam16x16 with the sizes of SIZING_FILE, its schematic and the column's generated into
# DIR beside a copy of the column's symbol, as the Makefile writes them; returns
# DIR/bcam16x16.spice
proc netlist::array {sizing_file dir} {
    variable root
    column $sizing_file $dir
    set dir [file normalize $dir]
    file copy -force [file join $root xschem bcam_column.sym] [file join $dir bcam_column.sym]
    set sch [file join $dir bcam16x16.sch]
    if {[catch {exec [info nameofexecutable] [file join $root xschem bcam16x16.tcl] $sch 2>@1} \
             msg]} {
        error "netlist: the array schematic: $msg"
    }
    set out [xschem bcam16x16 $sizing_file $dir $sch]
    set empty [empty_subckts [ngspice::read_file $out]]
    if {[llength $empty]} {
        error "netlist: $out has an empty subcircuit ([join $empty {, }]), a schematic that xschem\
            did not find"
    }
    return $out
}

# names of the subcircuits of TEXT that hold no element
proc netlist::empty_subckts {text} {
    set out {}
    set name ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            set elements 0
        } elseif {$key eq ".ends"} {
            if {$name ne "" && !$elements} { lappend out $name }
            set name ""
        } elseif {$name ne "" && $key ne "" && ![string match {[*.]*} $key]} {
            incr elements
        }
    }
    return $out
}

# TEXT with NET, a net inside CELL, added as the last port of .subckt CELL
proc netlist::add_port {text cell net} {
    set out {}
    set found 0
    set inside 0
    set used 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                incr found
                if {$net in [lrange $words 2 end]} {
                    error "netlist: $net is a port of $cell already"
                }
                append line " $net"
            }
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside && ![string match {[*.]*} $key] && $net in [lrange $words 1 end]} {
            set used 1
        }
        lappend out $line
    }
    if {$found != 1} { error "netlist: $found definitions of .subckt $cell" }
    if {!$used} { error "netlist: no element of $cell is on $net" }
    return [join $out \n]
}

# --- opening the loop -----------------------------------------------------------------------------

# logical lines of a SPICE text, continuations joined
proc netlist::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# NET or a piece NET__N of it, as "rc" extraction names them
proc netlist::on {node net} {
    return [expr {$node eq $net || [string match ${net}__* $node]
                  && [string is integer -strict [string range $node [string length $net]+2 end]]}]
}

# a kit transistor's line as {name d g s b model params}, or {} for any other line
proc netlist::transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![regexp -nocase {^[xm]} [lindex $words 0]]} { return {} }
    if {![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} { return {} }
    return [list {*}[lrange $words 0 5] [lrange $words 6 end]]
}

# fingers of a transistor line: its nf, or 1
proc netlist::fingers {params} {
    foreach p $params {
        if {[regexp -nocase {^nf=(\S+)$} $p -> nf]} {
            if {![string is integer -strict $nf] || $nf < 1} { error "netlist: nf '$nf'" }
            return $nf
        }
    }
    return 1
}

# TEXT with the gate of every transistor gated by FROM and with its drain or source on TO moved to
# the net GATE, which becomes a port of CELL beside FROM and TO; returns {text fingers_moved}
proc netlist::open_loop {text cell from to gate} {
    set out {}
    set moved 0
    set inside 0
    set found 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                incr found
                foreach port [list $from $to $gate] {
                    if {$port ni [lrange $words 2 end]} { append line " $port" }
                }
            }
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength [set t [transistor $line]]]} {
            lassign $t name d g s b model params
            if {[on $g $from] && ([on $d $to] || [on $s $to])} {
                set line [join [list $name $d $gate $s $b $model {*}$params]]
                incr moved [fingers $params]
            }
        }
        lappend out $line
    }
    if {$found != 1} { error "netlist: $found definitions of .subckt $cell" }
    if {!$moved} { error "netlist: no transistor of $cell has its gate on $from and a drain or\
        source on $to" }
    return [list [join $out \n] $moved]
}
