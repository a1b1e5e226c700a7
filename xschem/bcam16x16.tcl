#!/usr/bin/env tclsh
# ==================================================================================================
# bcam16x16.tcl -- xschem schematic of the 16x16 array, generated
# ==================================================================================================

# --- arguments ------------------------------------------------------------------------------------
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh xschem/bcam16x16.tcl OUT.sch"
    exit 1
}
lassign $argv out
set rows    16
set columns 16

# --- pins of the symbols, relative to the origin --------------------------------------------------
set column_pins {bl -100 -100 blb -100 -60 sl -100 -20 slb -100 20 wl -100 60 wake -100 100
                 ml 100 -100 vdd 100 -60 vss 100 -20}
set sense_pins  {ml -100 -40 mlpre_b -100 0 wake -100 40 match 100 -40 vdd 100 0 vss 100 40}
set driver_pins {s -100 -60 se -100 -20 sl 100 -60 slb 100 -20 vdd 100 20 vss 100 60}

# --- schematic text -------------------------------------------------------------------------------
set rule "* [string repeat - 96]"
set sch [list "v \{xschem version=3.4.7 file_version=1.2" $rule \
    "* bcam16x16.sch -- 16 bcam_column, 16 ml_sense, 16 sl_driver (generated)" $rule "\}" \
    "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
set n 0
proc label {x y flip net} {
    global n sch
    incr n
    lappend sch "C \{lab_pin.sym\} $x $y 0 $flip \{name=l$n sig_type=std_logic lab=$net\}"
}
proc place {symbol name x0 y0 pins nets} {
    global sch
    lappend sch "C \{$symbol.sym\} $x0 $y0 0 0 \{name=$name\}"
    foreach {pin dx dy} $pins {
        set net [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : $pin}]
        label [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$dx > 0}] $net
    }
}

# pins, in the symbol's order
set y -600
foreach {pin net} {ipin wl[15:0] ipin s[15:0] opin match[15:0] iopin bl[15:0] iopin blb[15:0]
                   ipin se ipin mlpre_b ipin wake iopin vdd iopin vss} {
    incr n
    lappend sch "C \{$pin.sym\} -400 $y 0 0 \{name=p$n lab=$net\}"
    incr y 40
}

# columns xcol<j> with their search line drivers xsl<j> above
# The column's schematic is generated beside this one, with a copy of its symbol: xschem takes a
# subcircuit's schematic from its symbol's folder, and writes an empty one when it finds none there.
set column_sym [file join [file dirname [file normalize $out]] bcam_column.sym]
for {set j 0} {$j < $columns} {incr j} {
    set x0 [expr {$j * 300}]
    place sl_driver xsl$j $x0 -300 $driver_pins [list s s\[$j\] sl sl\[$j\] slb slb\[$j\]]
    place [file rootname $column_sym] xcol$j $x0 0 $column_pins [list bl bl\[$j\] blb blb\[$j\] sl sl\[$j\] \
        slb slb\[$j\] wl wl\[15:0\] ml ml\[15:0\]]
}

# match line senses xsense<i>, one a row
for {set i 0} {$i < $rows} {incr i} {
    place ml_sense xsense$i [expr {$columns * 300 + 200}] [expr {$i * 160}] $sense_pins \
        [list ml ml\[$i\] match match\[$i\]]
}
lappend sch "T \{bcam16x16: xcol<j> is column j, xsl<j> drives its sl and slb, xsense<i> senses ml<i>.\}\
    -400 2800 0 0 0.3 0.3 \{\}"

set f [open $out w]
puts $f [join $sch \n]
close $f
