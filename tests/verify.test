# ==================================================================================================
# verify.test -- drovel verify on a cleaned copy and on altered headers
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {ngspice record} { source [file join $::root drovel lib $name.tcl] }

set drovel [file join $::root drovel bin drovel]
set copy   [file join [temporaryDirectory] verify_copy]

# drovel in DIR's own tree; returns {exit_code output}
proc verify_run {dir args} {
    set tool [file join $dir drovel bin drovel]
    set code [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} out]
    return [list $code $out]
}

# the working tree without build/, then git clean -xfd, as a fresh clone holds it
proc clean_copy {dir} {
    file delete -force $dir
    file mkdir $dir
    exec tar --exclude=./build -C $::root -cf - . | tar -C $dir -xf -
    exec git -C $dir clean -xfdq
    return $dir
}

# the copy's sizing with one header line changed by regsub RE -> TO, written to NAME
proc altered {dir re to name} {
    set f [open [file join $dir design sizing.tcl]]
    set text [read $f]
    close $f
    if {![regsub -line $re $text $to text]} { error "altered: no line matches $re" }
    set path [file join $dir design $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test verify-clean {drovel verify passes on a copy of the tree after git clean -xfd, with hold_snm
        re-measured at its worst corner, the Monte Carlo left and both digests printed} -body {
    clean_copy $copy
    lassign [verify_run $copy verify [file join $copy design sizing.tcl]] code out
    set corner [dict get [record::figures_of [file join $copy design sizing.tcl]] figures \
        hold_snm corner]
    list $code [regexp {every figure within 10%} $out] [llength [regexp -all -inline agrees $out]] \
        [file exists [file join $copy build drovel verify bcam_cell.spice]] \
        [regexp -line "^  hold_snm +$corner +\\S+ against +\\S+ mV  agrees$" $out] \
        [regexp -line {^  hold_snm_mc +\S+ +not re-measured} $out] \
        [regexp -line "^  dict digest +spec/bcam16.dict +\[0-9a-f\]{12}  as in the header$" $out] \
        [regexp -line "^  sizing digest +sizing.tcl +\[0-9a-f\]{12}  as in the header$" $out]
} -result {0 1 4 1 1 1 1 1}

test verify-digest {a dict whose digest differs from the header's fails before any run} -body {
    set path [altered $copy {^(# dict \S+ sha256 )[0-9a-f]{4}} {\1ffff} sizing_digest.tcl]
    lassign [verify_run $copy verify $path] code out
    list $code [regexp {has digest \w+, not the ffff} $out] [regexp agrees $out]
} -result {1 1 0}

test verify-sizing-digest {a sizing digest in the header other than the file's own fails before
        any run, and a header without one fails} -body {
    set path [altered $copy {^(# sizing )[0-9a-f]{4}} {\1ffff} sizing_other.tcl]
    lassign [verify_run $copy verify $path] code out
    set path [altered $copy {^# sizing .*$} {} sizing_none.tcl]
    lassign [verify_run $copy verify $path] code2 out2
    list $code [regexp {has sizing digest [0-9a-f]{12}, not the ffff[0-9a-f]{8} of its header} $out] \
        [regexp agrees $out] $code2 [regexp {names no sizing digest} $out2]
} -result {1 1 0 1 1}

test verify-sizing-edited {a size edited after make size fails on the digest, naming both} -body {
    set path [altered $copy {^(    variable pd1_w +)\S+} {\11.43} sizing_edited.tcl]
    set stated [dict get [record::figures_of $path] sizing]
    lassign [verify_run $copy verify $path] code out
    list $code [regexp "has sizing digest \[0-9a-f\]{12}, not the $stated" $out] \
        [expr {[record::sizing_digest $path] ne $stated}]
} -result {1 1 1}

test verify-figure {a header figure 20% over the measured one fails, naming its row} -body {
    set path [altered $copy {^(# figure  write_margin  \S+\s+)(\d+)} {\1999} sizing_figure.tcl]
    lassign [verify_run $copy verify $path] code out
    list $code [regexp {write_margin at \S+: [\d.]+ against 999} $out] [regexp DIFFERS $out]
} -result {1 1 1}

test verify-no-figures {a sizing whose header lacks its figures fails} -body {
    set path [altered $copy {^# figure  read_snm .*$} {} sizing_short.tcl]
    lassign [verify_run $copy verify $path] code out
    list $code [regexp {holds no figure of read_snm} $out]
} -cleanup {
    file delete -force $copy
} -result {1 1}

cleanupTests
