# ==================================================================================================
# toml.tcl -- minimal TOML reader for the sign-off files
# ==================================================================================================

namespace eval toml {
    variable key_re    {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*(.*)$}
    variable number_re {^([-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$}
    variable string_re {^"((?:[^"\\]|\\.)*)"(.*)$}
    variable end_re    {^($|[ \t,\]\}#])}
}

# dict of the file at PATH
proc toml::read {path} {
    if {[catch {open $path r} f]} { error "toml: can't read $path: $f" }
    set text [::read $f]
    close $f
    return [parse $text $path]
}

# dict of TEXT; NAME is given in errors
# Only the subset that the sign-off files use is read: key = value lines and [[name]]
# arrays of tables. Any other line is an error naming its line. An array of tables comes back as a
# list of dicts under its name.
proc toml::parse {text {name toml}} {
    variable key_re
    set doc    [dict create]
    set arrays {}
    set table  ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }

        # array of tables
        if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\][ \t]*(#.*)?$} $t -> array]} {
            if {$table ne ""} { dict lappend doc $table $current }
            if {[dict exists $doc $array] && $array ni $arrays} {
                error "toml: $name:$n: '$array' is already a key"
            }
            if {$array ni $arrays} { lappend arrays $array }
            set table   $array
            set current [dict create]
            continue
        }

        # key = value
        if {![regexp $key_re $t -> key rest]} { error "toml: $name:$n: can't parse: $t" }
        if {[catch {value $rest} result]} { error "toml: $name:$n: can't parse: $t ($result)" }
        lassign $result v rest
        if {![regexp {^[ \t]*(#.*)?$} $rest]} {
            error "toml: $name:$n: can't parse: $t (text after the value)"
        }
        if {$table eq ""} {
            if {[dict exists $doc $key]} { error "toml: $name:$n: $key given twice" }
            dict set doc $key $v
        } else {
            if {[dict exists $current $key]} { error "toml: $name:$n: $key given twice" }
            dict set current $key $v
        }
    }
    if {$table ne ""} { dict lappend doc $table $current }
    return $doc
}

# {value rest} of the value at the start of TEXT
proc toml::value {text} {
    variable key_re
    variable number_re
    variable string_re
    variable end_re
    set s [string trimleft $text " \t"]
    switch -- [string index $s 0] {
        "\"" {
            if {![regexp $string_re $s -> body rest]} { error "unterminated string" }
            foreach e [regexp -all -inline {\\.} $body] {
                if {$e ni {\\\\ \\\" \\n \\t}} { error "unknown escape $e" }
            }
            return [list [string map {\\\\ \\ \\\" \" \\n \n \\t \t} $body] $rest]
        }
        "\[" {
            set items {}
            set s [string trimleft [string range $s 1 end] " \t"]
            while {[string index $s 0] ne "\]"} {
                if {$s eq ""} { error "unterminated array" }
                lassign [value $s] v s
                lappend items $v
                set s [string trimleft $s " \t"]
                if {[string index $s 0] eq ","} {
                    set s [string trimleft [string range $s 1 end] " \t"]
                } elseif {[string index $s 0] ne "\]"} {
                    error "expected , or \] in an array"
                }
            }
            return [list $items [string range $s 1 end]]
        }
        "\{" {
            set table [dict create]
            set s [string trimleft [string range $s 1 end] " \t"]
            while {[string index $s 0] ne "\}"} {
                if {![regexp $key_re $s -> key s]} {
                    error "expected key = value in an inline table"
                }
                lassign [value $s] v s
                if {[dict exists $table $key]} { error "$key given twice in an inline table" }
                dict set table $key $v
                set s [string trimleft $s " \t"]
                if {[string index $s 0] eq ","} {
                    set s [string trimleft [string range $s 1 end] " \t"]
                } elseif {[string index $s 0] ne "\}"} {
                    error "expected , or \} in an inline table"
                }
            }
            return [list $table [string range $s 1 end]]
        }
    }

    # booleans and numbers
    if {[regexp {^(true|false)(.*)$} $s -> v rest] && [regexp $end_re $rest]} {
        return [list $v $rest]
    }
    if {[regexp $number_re $s -> v rest] && [regexp $end_re $rest]} {
        return [list $v $rest]
    }
    error "not a value: $s"
}
