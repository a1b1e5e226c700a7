# ==================================================================================================
# measure.test -- drovel measure on edited copies of the sizing
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice record measure} { source [file join $::root drovel lib $name.tcl] }

set drovel [file join $::root drovel bin drovel]
set spec   [spec::read [file join $::root spec bcam16.dict]]

# drovel measure with ARGS; returns {exit_code output}
proc measure_run {args} {
    set code [catch {exec [info nameofexecutable] $::drovel measure {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $code $out]
}

# the committed sizing with every line matching RE changed by regsub to TO, written to NAME
proc edited {name re to} {
    set text [ngspice::read_file [file join $::root design sizing.tcl]]
    if {![regsub -all -line $re $text $to text]} { error "edited: no line matches $re" }
    set path [file join [temporaryDirectory] $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# whether drovel measure made a run folder for the sizing file PATH
proc made {path} {
    set digest [record::sizing_digest $path]
    return [file exists [file join $::root build drovel measure $digest]]
}

set wider [edited measure_pd143.tcl {^(    variable pd[12]_w +)\S+$} {\11.43}]

# --- refused inputs -------------------------------------------------------------------------------

test measure-no-file {a sizing file that does not exist fails} -body {
    measure_run [file join [temporaryDirectory] no_such_sizing.tcl]
} -match glob -result {1 {drovel: measure: no sizing file */no_such_sizing.tcl}}

test measure-garbled-w {a width that is not a number fails naming its variable, before xschem} \
        -body {
    set path [edited measure_garbled.tcl {^(    variable pd1_w +)\S+$} {\1abc}]
    lassign [measure_run $path] code out
    list $code $out [made $path]
} -result {1 {drovel: measure: pd1_w is 'abc', not a width in um} 0}

test measure-missing-variable {a sizing without pd2_w fails naming it} -body {
    set path [edited measure_missing.tcl {^    variable pd2_w .*\n} {}]
    lassign [measure_run $path] code out
    list $code [regexp {^drovel: measure: \S+ sets no pd2_w$} $out] [made $path]
} -result {1 1 0}

test measure-bad-flavour {a flavour that the dict does not allow at its position fails naming it} \
        -body {
    set path [edited measure_flavour.tcl {^(    variable pd1_flavour +)\S+$} {\1nfet_01v8_lvt}]
    lassign [measure_run $path] code out
    list $code $out [made $path]
} -result {1 {drovel: measure: pd1_flavour is 'nfet_01v8_lvt', not one of the dict's pull_down\
    flavours (nfet_01v8)} 0}

test measure-bad-row {a --rows name that is no row fails naming it} -body {
    measure_run $wider --rows read_snm,hold_snmm
} -result {1 {drovel: measure: 'hold_snmm' is no row (rows: read_snm, write_margin, hold_snm,\
    hold_snm_mc, standby_cell)}}

test measure-refused-row {read_snm_mc is refused by name} -body {
    measure_run $wider --rows read_snm_mc
} -result {1 {drovel: measure: can't run read_snm_mc: the read bench runs no Monte Carlo sample\
    under Drovel}}

test measure-bad-corner {a --corners name that is not a corner of the dict fails naming it} -body {
    lassign [measure_run $wider --corners "tt_27 tt_28"] code out
    list $code [regexp {^drovel: measure: 'tt_28' is no corner of the dict \(tt_m40, } $out]
} -result {1 1}

# --- a run ----------------------------------------------------------------------------------------

test measure-run {read_snm and write_margin of pull-downs of 1.43 um at tt_27, two lines each
        with its limit and a margin, and the note that they are not signed off} -body {
    lassign [measure_run $wider --rows read_snm,write_margin --corners tt_27] code out
    set number {[+-]\d+\.\d mV \([+-]\d+\.\d%\)}
    list $code \
        [regexp -line "^  read_snm +tt_27 +\[\\d.\]+ mV +min 120 mV +$number +(met|not met)$" $out] \
        [regexp -line "^  write_margin +tt_27 +\[\\d.\]+ mV +min 300 mV +$number +(met|not met)$" \
            $out] \
        [llength [regexp -all -line -inline {^  [a-z_]+ +[a-z]{2}_m?\d+ } $out]] \
        [regexp {not signed off;\nonly signoff on the extracted netlists} $out] \
        [made $wider]
} -result {0 1 1 2 1 1}

# --- default corners ------------------------------------------------------------------------------

test measure-plan {each row at its worst corner in the header and at tt_27, once where they are the
        same; the Monte Carlo sample at the header's seed, and not at a corner outside its row} \
        -body {
    set header {figures {read_snm {corner sf_125} write_margin {corner tt_27}
                         hold_snm_mc {corner fs_125 seed 15}}}
    list [measure::plan $spec $header {read_snm write_margin hold_snm_mc} {}] \
        [measure::plan $spec $header {hold_snm_mc} {ss_m40 ff_125}]
} -result [list \
    [list [list {read_snm sf_125 {}} {read_snm tt_27 {}} {write_margin tt_27 {}} \
           {hold_snm_mc fs_125 15} {hold_snm_mc tt_27 15}] {}] \
    [list {{hold_snm_mc ff_125 15}} \
        [list "  hold_snm_mc   ss_m40  not run, not a corner of the row"]]]

# --- margins --------------------------------------------------------------------------------------

test measure-margin-sign {a figure just under a min limit is not met with a negative margin, one
        just over it is met with a positive margin} -body {
    list [measure::line $spec read_snm tt_27 119.9] [measure::line $spec read_snm tt_27 120.1]
} -result [list \
    "  read_snm      tt_27   119.9 mV     min 120 mV    -0.1 mV (-0.1%)        not met" \
    "  read_snm      tt_27   120.1 mV     min 120 mV    +0.1 mV (+0.1%)        met"]

test measure-margin-lost {a hold run in which another cell lost its data is not met, with why} \
        -body {
    measure::line $spec hold_snm fs_125 lost "xr3 lost its data"
} -result "  hold_snm      fs_125  lost data    min 60 mV     -                      not met,\
    xr3 lost its data"

test measure-margin-garbled {a figure that is not a number is an error, not a margin} -body {
    measure::line $spec read_snm tt_27 nan
} -returnCodes error -result {measure: read_snm at tt_27: 'nan' is not a number}

foreach name {measure_pd143 measure_garbled measure_missing measure_flavour} {
    file delete [file join [temporaryDirectory] $name.tcl]
}
cleanupTests
