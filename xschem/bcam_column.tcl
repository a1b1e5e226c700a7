#!/usr/bin/env tclsh
# ==================================================================================================
# bcam_column.tcl -- xschem schematic of the column, written per footer group
# ==================================================================================================

# --- arguments ------------------------------------------------------------------------------------
if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh xschem/bcam_column.tcl SIZING OUT.sch \[CELLS_PER_FOOTER\]"
    exit 1
}
lassign $argv sizing out per
source $sizing
if {$per eq ""} {
    if {![info exists ::sizing::cells_per_footer]} {
        puts stderr "bcam_column: $sizing sets no cells_per_footer"
        exit 1
    }
    set per $::sizing::cells_per_footer
}
set cells 16
if {![string is integer -strict $per] || $per < 1 || $cells % $per != 0} {
    puts stderr "bcam_column: cells per footer '$per' does not divide $cells"
    exit 1
}
set groups [expr {$cells / $per}]

# --- pins of bcam_cell.sym and sleep_footer.sym, relative to the origin ---------------------------
set cell_pins   {bl -100 -100 blb -100 -60 wl -100 -20 sl -100 20 slb -100 60
                 ml 100 -100 vgnd 100 -60 vdd 100 -20 vss 100 20}
set footer_pins {vgnd 0 -80 wake -80 0 vss 0 80}

# --- schematic text -------------------------------------------------------------------------------
set rule "* [string repeat - 96]"
set sch [list "v \{xschem version=3.4.7 file_version=1.2" $rule \
    "* bcam_column.sch -- 16 bcam_cell, $per a sleep_footer (generated)" $rule "\}" \
    "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
set n 0
proc label {x y flip net} {
    global n sch
    incr n
    lappend sch "C \{lab_pin.sym\} $x $y 0 $flip \{name=l$n sig_type=std_logic lab=$net\}"
}

# pins, in the symbol's order
set y -400
foreach {pin net} {iopin bl iopin blb ipin sl ipin slb ipin wl[15:0] iopin ml[15:0] ipin wake
                   iopin vdd iopin vss} {
    incr n
    lappend sch "C \{$pin.sym\} -400 $y 0 0 \{name=p$n lab=$net\}"
    incr y 40
}

# cells: xr<i> in row i, group i / per
for {set i 0} {$i < $cells} {incr i} {
    set x0 [expr {($i % 4) * 500}]
    set y0 [expr {($i / 4) * 400}]
    lappend sch "C \{bcam_cell.sym\} $x0 $y0 0 0 \{name=xr$i\}"
    set g [expr {$i / $per}]
    foreach {pin dx dy} $cell_pins {
        switch -- $pin {
            wl      { set net wl\[$i\] }
            ml      { set net ml\[$i\] }
            vgnd    { set net vgnd$g }
            default { set net $pin }
        }
        label [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$dx > 0}] $net
    }
}

# footers: xf<g> under group g
for {set g 0} {$g < $groups} {incr g} {
    set x0 [expr {$g * 300}]
    set y0 1800
    lappend sch "C \{sleep_footer.sym\} $x0 $y0 0 0 \{name=xf$g\}"
    foreach {pin dx dy} $footer_pins {
        set net [expr {$pin eq "vgnd" ? "vgnd$g" : $pin}]
        label [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$dx > 0 || $dy != 0}] $net
    }
}
lappend sch "T \{bcam_column: xr<i> is row i; group g = i / $per shares vgnd<g> over footer xf<g>.\}\
    -400 2000 0 0 0.3 0.3 \{\}"

set f [open $out w]
puts $f [join $sch \n]
close $f
