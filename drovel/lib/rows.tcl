# ==================================================================================================
# rows.tcl -- table of the specification's rows after extraction
# ==================================================================================================

package require json
package require csv
source [file join [file dirname [file normalize [info script]]] toml.tcl]

namespace eval rows {
    variable root       [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable number     {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable csv_header {row where value unit netlist}
    variable row_keys   {name about figure min max unit corners reason cell stretch samples
                         out_of_reach}

    # statuses of the report's table that need no open item
    variable settled    {met {measured (stretch)}}

    # results of a fault item of the report
    variable caught     {pass caught fail {not caught}}
}

# --- inputs ---------------------------------------------------------------------------------------

# text of the file at PATH; WHAT names it in the error when it is missing
proc rows::read_file {path what} {
    if {![file isfile $path]} { error "rows: $what $path is missing" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# one row of a [[spec]] table SPEC from FILE, with its kind
proc rows::row {spec file kind} {
    variable row_keys
    variable number
    if {![dict exists $spec name]} { error "rows: $file: a \[\[spec\]\] has no name" }
    set name [dict get $spec name]
    foreach key [dict keys $spec] {
        if {$key ni $row_keys} {
            error "rows: $file: row $name has the key $key, which the table does not read"
        }
    }
    if {![dict exists $spec figure]} { error "rows: $file: row $name has no figure" }
    foreach bound {min max} {
        if {[dict exists $spec $bound] && ![regexp $number [dict get $spec $bound]]} {
            error "rows: $file: $bound '[dict get $spec $bound]' of row $name is not a number"
        }
    }
    if {[dict exists $spec min] && [dict exists $spec max]} {
        error "rows: $file: row $name has both min and max, which the table does not read"
    }
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
    if {$stretch} { set kind [expr {$kind eq "project" ? "project, stretch" : "stretch"}] }
    if {!$stretch && ![dict exists $spec min] && ![dict exists $spec max]} {
        error "rows: $file: row $name is binding but has no limit"
    }
    set r [dict create name $name kind $kind stretch $stretch figure [dict get $spec figure] \
        about $name unit "" corners {} samples 0 bound "" limit ""]
    foreach key {about unit corners samples} {
        if {[dict exists $spec $key]} { dict set r $key [dict get $spec $key] }
    }
    foreach bound {min max} {
        if {[dict exists $spec $bound]} {
            dict set r bound $bound
            dict set r limit [dict get $spec $bound]
        }
    }
    return $r
}

# rows, corners, cells, faults and name of the limits file LIMITS and of CONFIG, which includes it
proc rows::specification {limits config} {
    variable root
    set locked [toml::read $limits]
    set own [toml::read $config]

    if {![dict exists $own include]} { error "rows: $config includes no limits file" }
    set included [file normalize [file join $root [dict get $own include]]]
    if {$included ne [file normalize $limits]} {
        error "rows: $config includes [dict get $own include], not $limits"
    }
    if {![dict exists $own name]} { error "rows: $config has no name" }

    set corners {}
    if {[dict exists $locked corner]} {
        set corners [lmap c [dict get $locked corner] { dict get $c name }]
    }
    if {![llength $corners]} { error "rows: $limits has no \[\[corner\]\]" }

    set rows {}
    set names {}
    foreach {file doc kind} [list $limits $locked binding $config $own project] {
        if {![dict exists $doc spec]} { continue }
        foreach spec [dict get $doc spec] {
            set r [row $spec $file $kind]
            if {[dict get $r name] in $names} {
                error "rows: row [dict get $r name] is given twice"
            }
            foreach corner [dict get $r corners] {
                if {$corner ni $corners} {
                    error "rows: $file: corner $corner of row [dict get $r name] is not a corner"
                }
            }
            lappend names [dict get $r name]
            lappend rows $r
        }
    }
    if {![llength $rows]} { error "rows: $limits has no \[\[spec\]\]" }

    set cells {}
    if {[dict exists $own cell]} { set cells [lmap c [dict get $own cell] { dict get $c name }] }
    set rows [lmap r $rows {
        dict set r layout [expr {[lindex [split [dict get $r figure] .] 0] in $cells}]
    }]
    set faults {}
    if {[dict exists $own fault]} { set faults [dict get $own fault] }
    return [dict create name [dict get $own name] rows $rows corners $corners cells $cells \
        faults $faults]
}

# report.json at PATH as a dict
proc rows::report {path} {
    set text [read_file $path report]
    if {[catch {json::json2dict $text} report]} { error "rows: $path is not JSON: $report" }
    foreach key {name verdict checks} {
        if {[catch {dict exists $report $key} has] || !$has} {
            error "rows: $path has no $key"
        }
    }
    if {[catch {dict get $report checks spec items}]} {
        error "rows: $path has no spec check with items"
    }
    return $report
}

# layout values of spec/values.csv at PATH: dict row -> list of {value where}, in the file's order
# A row or unit that the specification does not give, or a value that is not a number, is an error
# naming its line. Values measured on the schematic are left out.
proc rows::values {path spec} {
    variable csv_header
    variable number
    set lines [split [string trimright [read_file $path values] \n] \n]
    if {[lindex $lines 0] ne [join $csv_header ,]} {
        error "rows: $path: the header is not '[join $csv_header ,]'"
    }
    set units [dict create]
    set layout [dict create]
    set corners [dict create]
    foreach r [dict get $spec rows] {
        set row [dict get $r name]
        dict set units $row [dict get $r unit]
        dict set layout $row [dict get $r layout]
        dict set corners $row [expr {[llength [dict get $r corners]]
            ? [dict get $r corners] : [dict get $spec corners]}]
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $csv_header]} {
            error "rows: $path line $n: not [llength $csv_header] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $units $row]} {
            error "rows: $path line $n: $row is not a row of the specification"
        }
        if {![regexp $number $value]} {
            error "rows: $path line $n: value '$value' of $row is not a number"
        }
        if {$unit ne [dict get $units $row]} {
            error "rows: $path line $n: unit '$unit' of $row is not the row's\
                '[dict get $units $row]'"
        }
        switch -- $netlist {
            layout    {
                if {[catch {place $where [dict get $corners $row] [dict get $layout $row]} shown]} {
                    error "rows: $path line $n: $row at $shown"
                }
                dict lappend out $row [list $value $shown]
            }
            schematic {}
            default   { error "rows: $path line $n: netlist '$netlist' is neither layout nor\
                            schematic" }
        }
    }
    return $out
}

# status of each row in the report's table at PATH: dict about -> status
proc rows::statuses {path} {
    set lines [split [string trimright [read_file $path table] \n] \n]
    set head [lmap cell [split [string trim [lindex $lines 0] |] |] { string trim $cell }]
    set row_at [lsearch -exact $head Row]
    set status_at [lsearch -exact $head Status]
    if {$row_at < 0 || $status_at < 0} {
        error "rows: $path: the table has no Row and Status columns"
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [lindex $lines 1]]} {
        error "rows: $path line 2: not the rule under the table's head: [lindex $lines 1]"
    }
    set out [dict create]
    set n 2
    foreach line [lrange $lines 2 end] {
        incr n
        set cells [lmap cell [split [string trim $line |] |] { string trim $cell }]
        if {![string match |*| $line] || [llength $cells] != [llength $head]} {
            error "rows: $path line $n: not a row of [llength $head] cells: $line"
        }
        set about [lindex $cells $row_at]
        if {[dict exists $out $about]} { error "rows: $path line $n: '$about' is given twice" }
        dict set out $about [lindex $cells $status_at]
    }
    return $out
}

# figures of the header of the sizing at PATH: dict figures (row -> {corner value unit seed
# bench}) and digest (the sizing line's, or "")
proc rows::sizing_header {path} {
    variable number
    set figures [dict create]
    set digest ""
    set n 0
    foreach line [split [read_file $path sizing] \n] {
        incr n
        if {[string index $line 0] ne "#"} { break }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 1] {
            figure {
                if {[lindex $words 2] eq "ROW"} { continue }
                lassign $words - - row corner value unit seed
                set bench [lrange $words 7 end]
                if {![regexp $number $value] || ![string is digit -strict $seed]
                        || ![llength $bench]} {
                    error "rows: $path line $n: not a figure line: $line"
                }
                if {[dict exists $figures $row]} {
                    error "rows: $path line $n: $row is given twice"
                }
                dict set figures $row [list $corner $value $unit $seed $bench]
            }
            sizing {
                if {![regexp {^# sizing ([0-9a-f]{12})(?:,.*)?$} $line -> digest]} {
                    error "rows: $path line $n: not a sizing line: $line"
                }
            }
        }
    }
    if {![dict size $figures]} { error "rows: $path: the header holds no figure line" }
    return [dict create figures $figures digest $digest]
}

# open items of PATH: list of {key reason}, in the file's order
proc rows::pending {path} {
    set out {}
    set keys {}
    set n 0
    foreach line [split [read_file $path pending] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "rows: $path line $n: an open item without its reason: $line"
        }
        if {$key in $keys} { error "rows: $path line $n: $key is given twice" }
        lappend keys $key
        lappend out [list $key $reason]
    }
    return $out
}

# open item {key reason} of the row or fault ITEM of CHECK in PENDING, or ""
# A stretch row is judged by nobody, so its open item is the project's own one whose reason names
# "the stretch row ROW".
proc rows::open_item {pending name check item stretch} {
    set found [lsearch -inline -exact -index 0 $pending $name:$check:$item]
    if {$found ne "" || !$stretch} { return $found }
    set named {}
    foreach entry $pending {
        if {[regexp "\\mstretch row $item\\M" [lindex $entry 1]]} { lappend named $entry }
    }
    if {[llength $named] > 1} {
        error "rows: [join [lmap entry $named { lindex $entry 0 }] " and "] both name the\
            stretch row $item"
    }
    return [lindex $named 0]
}

# --- figures --------------------------------------------------------------------------------------

# worst of VALUES ({value where} pairs) for BOUND min or max, the first of equal values
proc rows::worst {values bound} {
    set best ""
    foreach pair $values {
        set v [lindex $pair 0]
        if {$best eq ""
                || ($bound eq "min" && $v < [lindex $best 0])
                || ($bound eq "max" && $v > [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# margin of VALUE from LIMIT of BOUND, in percent of the limit and positive when met
# A limit of 0 gives the margin in UNIT, because it has no percentage.
proc rows::margin {value bound limit unit} {
    set distance [expr {$bound eq "min" ? double($value) - $limit : $limit - double($value)}]
    if {$limit == 0} {
        set text [format %+g $distance]
        if {$unit ne ""} { append text " $unit" }
        return "$text (limit 0, no percentage)"
    }
    set percent [expr {100.0 * $distance / abs(double($limit))}]
    if {$percent == 0 || abs($percent) >= 0.1} { return [format %+.1f%% $percent] }
    return [format %+.2g%% $percent]
}

# WHERE of a value as the table prints it, checked against the row's CORNERS unless the row's
# figure is taken from the layout
proc rows::place {where corners layout} {
    if {$layout} { return $where }
    if {![regexp {^(\S+)( sample ([1-9][0-9]*))?$} $where -> corner - sample]
            || $corner ni $corners} {
        error "'$where', which is neither a corner of the row nor such a corner and a sample"
    }
    return [expr {$sample eq "" ? $corner : "$corner, sample $sample"}]
}

# --- collect --------------------------------------------------------------------------------------

# every row and fault of the sign-off run at REPORT (report.json), as dicts for the table
proc rows::collect {report_path limits config pending_path sizing_path} {
    variable settled
    variable caught
    set spec [specification $limits $config]
    set report [report $report_path]
    set dir [file dirname $report_path]
    set values [values [file join $dir spec values.csv] $spec]
    set statuses [statuses [file join $dir spec table.md]]
    set header [sizing_header $sizing_path]
    set pending [pending $pending_path]
    set name [dict get $spec name]
    if {[dict get $report name] ne $name} {
        error "rows: $report_path is the report of [dict get $report name], not $name"
    }

    # items and stretch notes of the spec check
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] [dict get $item status]
    }
    set notes {}
    if {[dict exists $report checks spec notes]} { set notes [dict get $report checks spec notes] }

    set rows {}
    foreach r [dict get $spec rows] {
        set row [dict get $r name]
        set about [dict get $r about]
        set stretch [dict get $r stretch]

        # status as the report gives it
        if {$stretch} {
            if {[lsearch -glob $notes "stretch row $row, *"] < 0} {
                error "rows: $report_path names no stretch row $row"
            }
        } elseif {![dict exists $items $row]} {
            error "rows: $report_path has no item $row in its spec check"
        }
        if {![dict exists $statuses $about]} {
            error "rows: the report's table has no row '$about' ($row)"
        }
        set status [dict get $statuses $about]
        if {!$stretch && ([dict get $items $row] eq "pass") != ($status eq "met")} {
            error "rows: $row is [dict get $items $row] in $report_path but '$status' in its table"
        }

        # worst figure after extraction
        dict set r status $status
        dict set r worst {}
        dict set r range {}
        dict set r margin ""
        if {[dict exists $values $row]} {
            set list [dict get $values $row]
            if {[dict get $r bound] eq ""} {
                set ends [list [worst $list min] [worst $list max]]
                dict set r range $ends
            } else {
                lassign [worst $list [dict get $r bound]] value where
                if {![dict exists $report figures spec.$row]} {
                    error "rows: $report_path has values of $row but no figure spec.$row"
                }
                set figure [dict get $report figures spec.$row]
                if {$value != $figure} {
                    error "rows: the worst value of $row is $value in values.csv but $figure in\
                        $report_path"
                }
                dict set r worst [list $value $where]
                dict set r margin [margin $value [dict get $r bound] [dict get $r limit] \
                    [dict get $r unit]]
            }
        } elseif {$status in $settled} {
            error "rows: $row is '$status' but values.csv holds no layout value of it"
        }

        # schematic figure and open item
        dict set r schematic {}
        if {[dict exists $header figures $row]} {
            dict set r schematic [dict get $header figures $row]
        }
        dict set r open [open_item $pending $name spec $row $stretch]
        if {$status ni $settled && [dict get $r open] eq ""} {
            error "rows: $row is '$status' and has no open item on $pending_path"
        }
        lappend rows $r
    }

    # faults
    set results [dict create]
    if {[llength [dict get $spec faults]]} {
        if {[catch {dict get $report checks faults items} fault_items]} {
            error "rows: $report_path has no faults check with items"
        }
        foreach item $fault_items { dict set results [dict get $item name] [dict get $item status] }
    }
    set faults {}
    foreach fault [dict get $spec faults] {
        set fault_name [dict get $fault name]
        if {![dict exists $results $fault_name]} {
            error "rows: $report_path has no item $fault_name in its faults check"
        }
        set status [dict get $results $fault_name]
        if {![dict exists $caught $status]} {
            error "rows: fault $fault_name is '$status' in $report_path, neither pass nor fail"
        }
        set open [open_item $pending $name faults $fault_name 0]
        if {$status ne "pass" && $open eq ""} {
            error "rows: fault $fault_name is not caught and has no open item on $pending_path"
        }
        lappend faults [dict create name $fault_name fails [dict get $fault fails] \
            result [dict get $caught $status] open $open]
    }
    foreach fault_name [dict keys $results] {
        if {$fault_name ni [lmap fault $faults { dict get $fault name }]} {
            error "rows: fault $fault_name of $report_path is not a \[\[fault\]\] of $config"
        }
    }

    return [dict create rows $rows faults $faults verdict [dict get $report verdict] \
        corners [llength [dict get $spec corners]] digest [dict get $header digest]]
}

# --- document -------------------------------------------------------------------------------------

# VALUE with its UNIT
proc rows::with_unit {value unit} {
    return [expr {$unit eq "" ? $value : "$value $unit"}]
}

# table cell of row R's limit
proc rows::limit_cell {r} {
    switch -- [dict get $r bound] {
        min     { return "at least [with_unit [dict get $r limit] [dict get $r unit]]" }
        max     { return "at most [with_unit [dict get $r limit] [dict get $r unit]]" }
        default { return "no limit" }
    }
}

# table cell of row R's corners, out of COUNT
proc rows::corners_cell {r count} {
    if {[dict get $r layout]} { return "layout, no corner" }
    set text [expr {[llength [dict get $r corners]]
        ? [join [dict get $r corners] ", "] : "all $count"}]
    if {[dict get $r samples] > 0} { append text ", [dict get $r samples] samples each" }
    return $text
}

# table cell of row R's worst figure after extraction
proc rows::worst_cell {r} {
    set unit [dict get $r unit]
    if {[llength [dict get $r worst]]} {
        lassign [dict get $r worst] value where
        return "[with_unit $value $unit] at $where"
    }
    if {[llength [dict get $r range]]} {
        lassign [dict get $r range] least greatest
        if {$least eq $greatest} {
            return "[with_unit [lindex $least 0] $unit] at [lindex $least 1]"
        }
        return "from [with_unit [lindex $least 0] $unit] at [lindex $least 1]\
            to [with_unit [lindex $greatest 0] $unit] at [lindex $greatest 1]"
    }
    return "-"
}

# table cell of row R's schematic figure from the sizing's header
proc rows::schematic_cell {r} {
    if {![llength [dict get $r schematic]]} { return "-" }
    lassign [dict get $r schematic] corner value unit seed
    set text "[with_unit $value $unit] at $corner"
    if {[dict get $r samples] > 0} { append text ", seed $seed" }
    return $text
}

# markdown table of HEAD (a list of titles) and ROWS (lists of cells)
proc rows::table {head rows} {
    set lines [list "| [join $head " | "] |" "|[string repeat ---| [llength $head]]"]
    foreach cells $rows {
        lappend lines "| [join [lmap cell $cells { string map {| \\|} $cell }] " | "] |"
    }
    return [join $lines \n]
}

# doc/rows.md of the collected rows C, made at REVISION from the run in FOLDER written at MADE
proc rows::document {c revision folder made} {
    set when [clock format $made -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set digest [dict get $c digest]
    set sizing [expr {$digest eq "" ? "" : " (sizing $digest)"}]

    set lines [list "# Rows of the specification after extraction" ""]
    lappend lines "Generated by `make rows` (`drovel/lib/rows.tcl`) from the sign-off report, and\
        not to be edited. It was made at $revision from the sign-off run in `$folder`, whose\
        report was written at $when with the verdict [dict get $c verdict]." ""

    # rows
    lappend lines "## 1. Rows" ""
    lappend lines "Every row of the specification is listed below with its limit and its worst\
        figure on the extracted netlists. A row of the locked specification is binding or\
        stretch, and a row that the project adds is marked project. The status is the sign-off\
        report's own. The schematic figure is the pick's figure in the header of\
        `design/sizing.tcl`$sizing. The margin is the distance of the worst figure from the\
        limit as a percentage of the limit, and it is positive when the limit is met. A limit of\
        0 has no percentage, so its margin is given in the row's unit. A row without a limit\
        gives its least and greatest figure." ""
    set cells {}
    foreach r [dict get $c rows] {
        set open [expr {[llength [dict get $r open]] ? "`[lindex [dict get $r open] 0]`" : "-"}]
        lappend cells [list "`[dict get $r name]`" [dict get $r kind] [limit_cell $r] \
            [corners_cell $r [dict get $c corners]] [worst_cell $r] \
            [expr {[dict get $r margin] eq "" ? "-" : [dict get $r margin]}] [dict get $r status] \
            [schematic_cell $r] $open]
    }
    lappend lines [table {Row Kind Limit Corners {Worst after extraction} Margin Status \
        {Schematic figure} {Open item}} $cells] ""

    # open items of the rows
    set cells {}
    foreach r [dict get $c rows] {
        if {[llength [dict get $r open]]} {
            lassign [dict get $r open] key reason
            lappend cells [list "`[dict get $r name]`" "`$key`" $reason]
        }
    }
    lappend lines "## 2. Open items of the rows" ""
    if {[llength $cells]} {
        lappend lines "Each row below stands on the list of open items (`signoff/pending`) with\
            the reason given there." "" [table {Row {Open item} Reason} $cells] ""
    } else {
        lappend lines "No row stands on the list of open items." ""
    }

    # faults
    lappend lines "## 3. Faults" ""
    if {[llength [dict get $c faults]]} {
        lappend lines "Each planted fault must make sign-off fail the row it names. The result is\
            the report's, and a fault that is not caught stands on the list of open items." ""
        set cells {}
        foreach fault [dict get $c faults] {
            lassign [dict get $fault open] key reason
            lappend cells [list "`[dict get $fault name]`" "`[dict get $fault fails]`" \
                [dict get $fault result] [expr {$key eq "" ? "-" : "`$key`"}] \
                [expr {$reason eq "" ? "-" : $reason}]]
        }
        lappend lines [table {Fault {Must fail} Result {Open item} Reason} $cells]
    } else {
        lappend lines "The sign-off configuration plants no fault."
    }
    return "[join $lines \n]\n"
}

# --- run ------------------------------------------------------------------------------------------

# git paths of the tree's state: the project without OUT
# OUT is left out, so that a second run on the same tree names the same state.
proc rows::state_paths {out} {
    variable root
    set paths .
    set out [file normalize $out]
    if {[string first $root/ $out] == 0} {
        lappend paths ":(exclude)[string range $out [string length $root/] end]"
    }
    return $paths
}

# commit of the project, with local changes when a tracked file other than OUT differs
proc rows::revision {out} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        error "rows: the commit can't be read: $head"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no -- \
            {*}[state_paths $out]} changes]} {
        error "rows: the state of the tree can't be read: $changes"
    }
    return [expr {$changes eq "" ? "commit $head" : "commit $head with local changes"}]
}

# PATH relative to the project when it lies inside it
proc rows::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# doc/rows.md written to OUT from the sign-off run's REPORT and the project's files
# The file is written beside OUT and renamed, so a failed run leaves the last table in place.
proc rows::run {report limits config pending sizing out} {
    set c [collect $report $limits $config $pending $sizing]
    set text [document $c [revision $out] [shown [file dirname $report]] [file mtime $report]]
    set partial $out.partial
    set f [open $partial w]
    puts -nonewline $f $text
    close $f
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh drovel/lib/rows.tcl REPORT LIMITS CONFIG PENDING SIZING OUT"
        exit 2
    }
    if {[catch {rows::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "rows: [lindex $argv end] written"
}
