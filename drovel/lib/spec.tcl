# ==================================================================================================
# spec.tcl -- reader and checks of Drovel's input dict
# ==================================================================================================

namespace eval spec {
    variable number  {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable integer {^[-+]?\d+$}
    variable octal   {^[-+]?0\d+$}

    # --- keys of the dict -------------------------------------------------------------------------
    variable top         {kit block vdd vret column_cells cells_per_footer corners rows base ranges
                          flavours periphery}
    variable corner_keys {process temp}
    variable row_keys    {figure sense limit unit samples corners}
    variable device_keys {w l nf}
    variable footer_keys {l}
    variable positions   {pull_up pull_down access search footer}
    variable range_names {S_inv S_acc footer_w footer_nf}
    variable range_keys  {min max step}
    variable blocks      {ml_sense  {pre pfet clamp nfet wake_p pfet wake_n nfet sense_p pfet
                                     sense_n nfet match_p pfet match_n nfet}
                          sl_driver {inv_p pfet inv_n nfet nand_p pfet nand_n nfet drive_p pfet
                                     drive_n nfet}}
    variable fixed_keys  {flavour w l nf}

    # --- kit and rules ----------------------------------------------------------------------------
    variable kits        {sky130}
    variable kinds       {pull_up pfet pull_down nfet access nfet search nfet footer nfet}
    variable scale       {pull_up S_inv pull_down S_inv access S_acc search {} footer {}}
    variable min_w       0.42
    variable lvt_min_l   0.35
    variable most_values 10000
    variable corner_name {^(tt|ss|ff|sf|fs)_(m?)(\d+)$}
    variable figure_name {^[A-Za-z_]\w*\.[A-Za-z_]\w*$}

    # model file -> flavours it defines
    variable models [dict create]
}

# --- faults and numbers ---------------------------------------------------------------------------

proc spec::fail {key reason} {
    error "spec: $key: $reason" {} [list SPEC $key]
}

# reason VALUE is not a number (or not an integer), or ""
# An integer written with a leading zero is refused because expr reads it as octal.
proc spec::number_fault {value {kind real}} {
    variable number
    variable integer
    variable octal
    set re [expr {$kind eq "integer" ? $integer : $number}]
    if {![regexp $re $value]} {
        return [expr {$kind eq "integer" && [regexp $number $value]
                      ? "'$value' is not an integer" : "'$value' is not a number"}]
    }
    if {[regexp $octal $value]} { return "'$value' has a leading zero (Tcl reads it as octal)" }
    return ""
}

# VALUE at KEY, checked to be a number of KIND
proc spec::need_number {key value {kind real}} {
    set why [number_fault $value $kind]
    if {$why ne ""} { fail $key $why }
    return $value
}

# VALUE at KEY, a number above 0
proc spec::need_positive {key value {kind real}} {
    need_number $key $value $kind
    if {$value <= 0} { fail $key "$value is not above 0" }
    return $value
}

# --- sizes and grids ------------------------------------------------------------------------------

# X rounded to a multiple of 5 nm, as a clean decimal
# The rounding is done on whole femtometres so that a product such as 1.1 * 0.15 lands on 0.165.
proc spec::snap {x} {
    if {[number_fault $x] ne ""} { error "spec: snap: [number_fault $x]" }
    set n [expr {(round($x * 1e9) + 2500000) / 5000000}]
    return [expr {$n * 5 / 1000.0}]
}

# number of values of a range dict {min max step}
proc spec::count {range} {
    foreach k {min max step} {
        if {![dict exists $range $k]} { error "spec: grid: the range has no $k: $range" }
        set why [number_fault [dict get $range $k]]
        if {$why ne ""} { error "spec: grid: $k: $why" }
    }
    dict with range {}
    if {$step <= 0} { error "spec: grid: step $step is not above 0" }
    if {$min > $max} { error "spec: grid: empty, min $min is above max $max" }
    return [expr {int(floor(($max - $min) / $step + 1e-9)) + 1}]
}

# values min, min + step, ... up to max inclusive
proc spec::grid {range} {
    variable integer
    variable most_values
    set n [count $range]
    if {$n > $most_values} { error "spec: grid: $n values, more than $most_values" }
    dict with range {}
    set whole [expr {[regexp $integer $min] && [regexp $integer $step]}]
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        if {$whole} {
            lappend values [expr {$min + $i * $step}]
        } else {
            lappend values [expr {round(($min + $i * $step) * 1e9) / 1e9}]
        }
    }
    return $values
}

# S values of a device position: its range's grid, or 1 for an unscaled device
proc spec::scales {spec position} {
    variable scale
    set range [dict get $scale $position]
    if {$range eq ""} { return 1 }
    return [grid [dict get $spec ranges $range]]
}

# --- reading --------------------------------------------------------------------------------------

# checked dict of the file at PATH
proc spec::read {path} {
    set spec [load $path]
    check_keys     $spec
    check_numbers  $spec
    check_corners  $spec
    check_rows     $spec
    check_names    $spec
    check_flavours $spec
    check_column   $spec
    check_ranges   $spec
    check_lengths  $spec
    check_widths   $spec
    check_periphery $spec
    return $spec
}

# text of the file with its comment lines blanked, checked to be a dict
# Comment lines are blanked before the text is parsed, so a brace in a comment does not count.
proc spec::load {path} {
    if {![file exists $path]} { fail $path "no such file" }
    if {![file isfile $path]} { fail $path "not a file" }
    if {[catch {open $path r} f]} { fail $path "can't read: $f" }
    set text [::read $f]
    close $f
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} { set line "" }
        lappend kept $line
    }
    set text [join $kept \n]
    if {[catch {llength $text} msg]} { fail $path "not a dict: $msg" }
    if {[llength $text] % 2} { fail $path "not a dict: odd number of elements ([llength $text])" }
    return $text
}

# dict at KEY with exactly the keys NAMES; "*" takes any names, at least one
proc spec::fields {key value names} {
    set prefix [expr {$key eq "" ? "" : "$key."}]
    if {[catch {llength $value} msg]} { fail $key "not a dict: $msg" }
    if {[llength $value] % 2} { fail $key "not a dict: odd number of elements ([llength $value])" }
    set seen {}
    foreach {k -} $value {
        if {$k in $seen} { fail $prefix$k "given twice" }
        lappend seen $k
        if {$names ne "*" && $k ni $names} { fail $prefix$k "unknown key (known: [join $names])" }
    }
    if {$names eq "*"} {
        if {![llength $seen]} { fail $key "empty" }
        return
    }
    foreach k $names {
        if {$k ni $seen} { fail $prefix$k "missing" }
    }
}

# --- checks ---------------------------------------------------------------------------------------

proc spec::check_keys {spec} {
    variable top
    variable corner_keys
    variable row_keys
    variable device_keys
    variable footer_keys
    variable positions
    variable range_names
    variable range_keys

    # top level
    fields "" $spec $top

    # corners and rows
    fields corners [dict get $spec corners] *
    dict for {name corner} [dict get $spec corners] {
        fields corners.$name $corner $corner_keys
    }
    fields rows [dict get $spec rows] *
    dict for {name row} [dict get $spec rows] {
        fields rows.$name $row $row_keys
    }

    # base sizes
    fields base [dict get $spec base] $positions
    foreach position $positions {
        set keys [expr {$position eq "footer" ? $footer_keys : $device_keys}]
        fields base.$position [dict get $spec base $position] $keys
    }

    # ranges and flavours
    fields ranges [dict get $spec ranges] $range_names
    foreach name $range_names {
        fields ranges.$name [dict get $spec ranges $name] $range_keys
    }
    fields flavours [dict get $spec flavours] $positions

    # periphery
    variable blocks
    variable fixed_keys
    fields periphery [dict get $spec periphery] [dict keys $blocks]
    dict for {block devices} $blocks {
        fields periphery.$block [dict get $spec periphery $block] [dict keys $devices]
        foreach d [dict keys $devices] {
            fields periphery.$block.$d [dict get $spec periphery $block $d] $fixed_keys
        }
    }
}

proc spec::check_numbers {spec} {
    variable positions
    variable range_names
    variable range_keys

    # supplies
    set vdd  [need_positive vdd  [dict get $spec vdd]]
    set vret [need_positive vret [dict get $spec vret]]
    if {$vret >= $vdd} { fail vret "$vret is not below vdd $vdd" }

    # column
    need_positive column_cells     [dict get $spec column_cells]     integer
    need_positive cells_per_footer [dict get $spec cells_per_footer] integer

    # corner temperatures
    dict for {name corner} [dict get $spec corners] {
        need_number corners.$name.temp [dict get $corner temp]
    }

    # base sizes
    foreach position $positions {
        set device [dict get $spec base $position]
        if {$position ne "footer"} {
            need_positive base.$position.w  [dict get $device w]
            need_positive base.$position.nf [dict get $device nf] integer
        }
        need_positive base.$position.l [dict get $device l]
    }

    # ranges
    foreach name $range_names {
        set kind [expr {$name eq "footer_nf" ? "integer" : "real"}]
        foreach k $range_keys {
            need_number ranges.$name.$k [dict get $spec ranges $name $k] $kind
        }
    }
}

proc spec::check_corners {spec} {
    variable corner_name
    dict for {name corner} [dict get $spec corners] {
        if {![regexp $corner_name $name -> process minus digits]} {
            fail corners.$name "not a corner name (process_temp, e.g. tt_27 or ss_m40)"
        }
        set temp [scan $digits %d]
        if {$minus eq "m"} { set temp [expr {-$temp}] }
        set given [dict get $corner process]
        if {$given ne $process} {
            fail corners.$name.process "'$given' is not the process of the name ($process)"
        }
        set given [dict get $corner temp]
        if {$given != $temp} {
            fail corners.$name.temp "$given is not the temperature of the name ($temp)"
        }
    }
}

proc spec::check_rows {spec} {
    variable figure_name
    set all [dict keys [dict get $spec corners]]
    dict for {name row} [dict get $spec rows] {
        set key     rows.$name
        set figure  [dict get $row figure]
        set sense   [dict get $row sense]
        set limit   [dict get $row limit]
        set corners [dict get $row corners]

        # figure and sense
        if {![regexp $figure_name $figure]} {
            fail $key.figure "'$figure' is not of the form bench.figure"
        }
        if {$sense ni {min max stretch}} {
            fail $key.sense "'$sense' is not min, max or stretch"
        }

        # limit and samples
        if {$sense eq "stretch"} {
            if {$limit ne ""} { fail $key.limit "a stretch row has no limit, '$limit' given" }
        } else {
            need_number $key.limit $limit
        }
        set samples [need_number $key.samples [dict get $row samples] integer]
        if {$samples < 0} { fail $key.samples "$samples is below 0" }

        # corners
        if {$corners eq "all"} { continue }
        if {[catch {llength $corners} msg]} { fail $key.corners "not a list: $msg" }
        if {![llength $corners] && ![string match *.area_um2 $figure]} {
            fail $key.corners "empty, which only a layout figure (.area_um2) may be"
        }
        set seen {}
        foreach c $corners {
            if {$c ni $all} { fail $key.corners "'$c' is not in corners" }
            if {$c in $seen} { fail $key.corners "$c given twice" }
            lappend seen $c
        }
    }
}

# kit and block
proc spec::check_names {spec} {
    variable kits
    set kit [dict get $spec kit]
    if {$kit ni $kits} { fail kit "'$kit' is not a kit on this machine ([join $kits {, }])" }
    set block [dict get $spec block]
    if {![regexp {^\w+$} $block]} { fail block "'$block' is not a single word" }
}

# flavours that the kit's model file defines, read once a process
proc spec::kit_flavours {} {
    variable models
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set file [file join $pdk_root sky130A libs.tech combined continuous models_fet.spice]
    if {![dict exists $models $file]} {
        if {[catch {open $file r} f]} {
            fail kit "can't read the kit's model file $file (PDK_ROOT)"
        }
        set text [::read $f]
        close $f
        set names {}
        set re {^[ \t]*\.subckt[ \t]+sky130_fd_pr__(\S+)}
        foreach {- name} [regexp -all -inline -line $re $text] {
            lappend names $name
        }
        dict set models $file $names
    }
    return [dict get $models $file]
}

proc spec::check_flavours {spec} {
    variable positions
    variable kinds
    set have [kit_flavours]
    foreach position $positions {
        set key flavours.$position
        set list [dict get $spec flavours $position]
        if {[catch {llength $list} msg]} { fail $key "not a list: $msg" }
        if {![llength $list]} { fail $key "no flavour given" }
        set kind [dict get $kinds $position]
        set article [expr {$kind eq "nfet" ? "an" : "a"}]
        set seen {}
        foreach f $list {
            if {![string match ${kind}_* $f]} {
                fail $key "$f is not $article $kind ($position takes ${kind}s)"
            }
            if {$f ni $have} { fail $key "the kit has no $f" }
            if {$f in $seen} { fail $key "$f given twice" }
            lappend seen $f
        }
    }
}

proc spec::check_column {spec} {
    set cells  [dict get $spec column_cells]
    set footer [dict get $spec cells_per_footer]
    if {$cells % $footer} { fail cells_per_footer "$footer does not divide column_cells $cells" }
}

proc spec::check_ranges {spec} {
    variable range_names
    variable most_values
    foreach name $range_names {
        set key ranges.$name
        set range [dict get $spec ranges $name]
        dict with range {}
        if {$step <= 0} { fail $key.step "$step is not above 0" }
        if {$min > $max} { fail $key "empty, min $min is above max $max" }
        if {$min <= 0} { fail $key.min "$min is not above 0" }
        set n [count $range]
        if {$n > $most_values} { fail $key "$n values, more than $most_values" }
        if {$name eq "footer_nf"} {
            foreach k {min max step} {
                if {[set $k] % 10} { fail $key.$k "[set $k] is not a multiple of 10" }
            }
        }
    }
}

# L = S * l snapped, over the S values of every position
proc spec::check_lengths {spec} {
    variable positions
    variable scale
    variable lvt_min_l
    foreach position $positions {
        set key base.$position.l
        set l [dict get $spec base $position l]
        set range [dict get $scale $position]
        set lvt [expr {"pfet_01v8_lvt" in [dict get $spec flavours $position]}]
        foreach S [scales $spec $position] {
            set L [snap [expr {$S * $l}]]
            set at [expr {$range eq "" ? "" : " at $range $S"}]
            if {$L <= 0} { fail $key "L snaps to 0$at" }
            if {$lvt && $L < $lvt_min_l - 1e-9} {
                fail $key "pfet_01v8_lvt needs L of at least $lvt_min_l um, L is $L um$at"
            }
        }
    }
}

# W = S * w snapped, one finger, over the S values; the footer's W over its own grid
proc spec::check_widths {spec} {
    variable scale
    variable min_w
    foreach position {pull_up pull_down access search} {
        set key base.$position.w
        set w [dict get $spec base $position w]
        set range [dict get $scale $position]
        foreach S [scales $spec $position] {
            set W [snap [expr {$S * $w}]]
            if {$W < $min_w - 1e-9} {
                set at [expr {$range eq "" ? "" : " at $range $S"}]
                fail $key "W is $W um$at, under $min_w um"
            }
        }
    }
    foreach value [grid [dict get $spec ranges footer_w]] {
        set W [snap $value]
        if {$W < $min_w - 1e-9} { fail ranges.footer_w.min "W is $W um, under $min_w um" }
    }
}

# --- periphery ------------------------------------------------------------------------------------

# Fixed periphery sizes: a kit flavour of the device's kind, on the 5 nm grid, at least the least width, and a pfet_01v8_lvt no shorter than its least length
proc spec::check_periphery {spec} {
    variable blocks
    variable min_w
    variable lvt_min_l
    set have [kit_flavours]
    dict for {block devices} $blocks {
        dict for {d kind} $devices {
            set key periphery.$block.$d
            set device [dict get $spec periphery $block $d]
            set flavour [dict get $device flavour]
            set article [expr {$kind eq "nfet" ? "an" : "a"}]
            if {![string match ${kind}_* $flavour]} {
                fail $key.flavour "$flavour is not $article $kind"
            }
            if {$flavour ni $have} { fail $key.flavour "the kit has no $flavour" }
            foreach k {w l} {
                set v [need_positive $key.$k [dict get $device $k]]
                if {abs($v - [snap $v]) > 1e-9} { fail $key.$k "$v um is off the 5 nm grid" }
                set $k $v
            }
            need_positive $key.nf [dict get $device nf] integer
            if {$w < $min_w - 1e-9} { fail $key.w "$w um is under $min_w um" }
            if {$flavour eq "pfet_01v8_lvt" && $l < $lvt_min_l - 1e-9} {
                fail $key.l "pfet_01v8_lvt needs L of at least $lvt_min_l um, L is $l um"
            }
        }
    }
}

# --- corners --------------------------------------------------------------------------------------

# corner NAME of SPEC as a dict {name process temp vdd params}, the form the runner takes
proc spec::corner {spec name} {
    if {![dict exists $spec corners $name]} { fail corners.$name "no such corner" }
    set c [dict get $spec corners $name]
    return [dict create name $name process [dict get $c process] temp [dict get $c temp] \
                vdd [dict get $spec vdd] params [list vret [dict get $spec vret]]]
}

# --- rows -----------------------------------------------------------------------------------------

# corners of ROW, with all expanded to every corner in the dict's order
proc spec::row_corners {spec row} {
    if {![dict exists $spec rows $row]} { fail rows.$row "no such row" }
    set corners [dict get $spec rows $row corners]
    if {$corners eq "all"} { return [dict keys [dict get $spec corners]] }
    return $corners
}

# {corner value} of the worst of VALUES (corner -> number) for a min or max row
# Ties keep the corner that comes first in the dict's corners, whatever the order of VALUES.
proc spec::worst {spec row values} {
    set key rows.$row
    set corners [row_corners $spec $row]
    set sense [dict get $spec rows $row sense]
    if {$sense eq "stretch"} { fail $key "a stretch row has no worst corner" }
    if {[catch {dict size $values} size]} { fail $key "the values are not a dict" }
    if {!$size} { fail $key "no values given" }

    # values given
    dict for {c v} $values {
        if {$c ni $corners} { fail $key "$c is not a corner of the row" }
        set why [number_fault $v]
        if {$why ne ""} { fail $key "$why at $c" }
    }

    # worst in the dict's corner order
    set worst {}
    foreach c [dict keys [dict get $spec corners]] {
        if {$c ni $corners} { continue }
        if {![dict exists $values $c]} { fail $key "no value at $c" }
        set v [dict get $values $c]
        if {$worst eq ""
            || ($sense eq "min" && $v < [lindex $worst 1])
            || ($sense eq "max" && $v > [lindex $worst 1])} {
            set worst [list $c $v]
        }
    }
    return $worst
}
