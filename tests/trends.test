# ==================================================================================================
# trends.test -- trend checker, footer trends and the vgnd_tied fault
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib trends.tcl]
# tcltest takes anything on stderr for a test file error
set trends::verbose 0

# --- checker --------------------------------------------------------------------------------------

test trends-clean {a falling list with every step past the resolution passes} -body {
    lmap s [trends::falling {101.0 93.25 83.86 78.35} 2.0] { format %.2f $s }
} -result {7.75 9.39 5.51}

test trends-equal {equal neighbours are refused} -body {
    trends::falling {101.0 93.25 93.25 78.35} 2.0
} -returnCodes error -result {trends: figures 2 and 3 are equal (93.25)}

test trends-reversed {a rising step is refused} -body {
    trends::falling {78.35 83.86} 2.0
} -returnCodes error -result {trends: figure 2 rises from 78.35 to 83.86}

test trends-reversed-order {the same two figures in the other order pass} -body {
    lmap s [trends::falling {83.86 78.35} 2.0] { format %.2f $s }
} -result {5.51}

test trends-under {a step just under the resolution is refused} -body {
    trends::falling {100.0 98.01} 2.0
} -returnCodes error -match glob -result {*falls from 100 to 98.01, by 1.99, not more than the resolution 2}

test trends-at {a step equal to the resolution is refused} -body {
    trends::falling {100.0 98.0} 2.0
} -returnCodes error -match glob -result {*by 2, not more than the resolution 2}

test trends-over {a step just over the resolution passes} -body {
    lmap s [trends::falling {100.0 97.99} 2.0] { format %.2f $s }
} -result {2.01}

test trends-missing {a missing figure is refused} -body {
    trends::falling {101.0 {} 78.35} 2.0
} -returnCodes error -result {trends: figure '' is not a number}

test trends-one {a single figure makes no trend} -body {
    trends::falling {101.0} 2.0
} -returnCodes error -result {trends: a trend needs at least two figures, not 1}

test trends-garbled {a garbled figure is refused} -body {
    list [catch {trends::falling {101.0 9x.25 78.35} 2.0} a] $a \
        [catch {trends::falling {101.0 nan 78.35} 2.0} b] $b
} -result {1 {trends: figure '9x.25' is not a number} 1 {trends: figure 'nan' is not a number}}

test trends-resolution {a resolution that is not a positive number is refused} -body {
    list [catch {trends::falling {101.0 78.35} two} a] $a \
        [catch {trends::falling {101.0 78.35} 0} b] $b
} -result {1 {trends: resolution 'two' is not a positive number}\
    1 {trends: resolution '0' is not a positive number}}

test trends-form {an unknown form is refused before any run} -body {
    trends::run medium [temporaryDirectory]
} -returnCodes error -result {trends: no form 'medium' (one of full, short, narrow)}

test trends-workers {more workers than the most allowed are refused before any run} -body {
    trends::run short [temporaryDirectory] 5
} -returnCodes error -result {trends: '5' workers, not 1 to 4}

test trends-jobs {a DROVEL_JOBS that is not a count of workers is refused before any run} -setup {
    set jobs_saved [expr {[info exists ::env(DROVEL_JOBS)] ? $::env(DROVEL_JOBS) : ""}]
    set ::env(DROVEL_JOBS) x
} -body {
    trends::run short [temporaryDirectory]
} -cleanup {
    if {$jobs_saved eq ""} { unset ::env(DROVEL_JOBS) } else { set ::env(DROVEL_JOBS) $jobs_saved }
} -returnCodes error -result {trends: 'x' workers, not 1 to 4}

# --- short and narrow forms on the committed cell -------------------------------------------------

# result of FORM, run once for the tests below
proc form_result {form} {
    global form_results
    if {![info exists form_results($form)]} {
        set base [file join [temporaryDirectory] trends_$form]
        file delete -force $base
        set form_results($form) [trends::run $form $base]
        puts [trends::report $form_results($form)]
    }
    return $form_results($form)
}

# "falls", or the problem, of TREND at every corner of FORM
proc verdicts {form trend} {
    set out {}
    foreach t [dict get [form_result $form] trends] {
        lassign $t name corner labels list unit res steps problem
        if {$name eq $trend} { lappend out $corner [expr {$problem eq "" ? "falls" : $problem}] }
    }
    return $out
}

test trends-short-snm-nf {hold SNM falls as the footer narrows, nf 60, 20, 10} -body {
    verdicts short snm_nf
} -result {fs_125 falls}

test trends-short-snm-per {hold SNM falls as cells per footer rise, 4, 8, 16} -body {
    verdicts short snm_per
} -result {fs_125 falls}

test trends-short-leak-per {leakage per cell falls as cells share one footer, 4, 8, 16} -body {
    verdicts short leak_per
} -result {fs_125 falls}

# The narrow form's footer (fingers of 0.5 um) at tt_125, where vgnd0 stays within 26 mV of vss.
test trends-narrow-snm-nf {with fingers of 0.5 um, hold SNM falls as the footer narrows} -body {
    verdicts narrow snm_nf
} -result {tt_125 falls}

test trends-narrow-snm-per {with fingers of 0.5 um, hold SNM falls as cells per footer rise} -body {
    verdicts narrow snm_per
} -result {tt_125 falls}

test trends-narrow-leak-per {with fingers of 0.5 um, leakage per cell falls as cells share one
        footer} -body {
    verdicts narrow leak_per
} -result {tt_125 falls}

# --- vgnd tied to vss -----------------------------------------------------------------------------

test trends-vgnd-tied {with every vgnd tied to vss the footer trends fail} -setup {
    set copy [file join [temporaryDirectory] vgnd_tied]
    file delete -force $copy
    file mkdir $copy
    foreach folder {drovel bench xschem design} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    exec patch -d $copy -p1 --batch --forward -F0 \
        -i [file join $::root tests faults vgnd_tied.patch]
} -body {
    set rc [catch {
        exec [info nameofexecutable] [file join $copy drovel lib trends.tcl] short \
            2> [file join $copy trends.err]
    } out]
    puts $out
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    set verdicts {}
    foreach {- name corner verdict} [regexp -all -inline -line \
            {^trend (\S+) (\S+) \(.*: (falls|FAILS)} $out] {
        lappend verdicts $name $verdict
    }
    list $code $verdicts
} -cleanup {
    file delete -force $copy
} -result {1 {snm_nf FAILS snm_per FAILS leak_per FAILS}}

file delete -force [file join [temporaryDirectory] trends_short] \
    [file join [temporaryDirectory] trends_narrow]
cleanupTests
