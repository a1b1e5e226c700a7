# ==================================================================================================
# engine.test -- drovel size: points, record, guard band, pick order, failing runs, resume
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage leak record netlist sweep characterise verify} {
    source [file join $::root drovel lib $name.tcl]
}

set cases  [file join $::root tests cases]
set drovel [file join $::root drovel bin drovel]
set spec   [spec::read [file join $::root spec bcam16.dict]]
set small  [file join $cases size_small.dict]

# drovel with ENV added, in the root; returns {exit_code output}
proc drovel_run {env args} {
    set code [catch {exec env {*}$env [info nameofexecutable] $::drovel {*}$args 2>@1} out]
    return [list $code $out]
}

# --- points and sizes -----------------------------------------------------------------------------

test engine-points {the cell stage has one point for each S_inv, S_acc and pull-up flavour} -body {
    set p [sweep::points $spec]
    list [llength $p] [lindex $p 0] [lindex $p end]
} -result {50 {S_inv 1.1 S_acc 1.2 pull_up pfet_01v8} {S_inv 1.5 S_acc 1.6 pull_up pfet_01v8_hvt}}

test engine-sizes {a point's sizes are S times the base, snapped, access in two fingers} -body {
    set s [record::sizes $spec {S_inv 1.3 S_acc 1.5 pull_up pfet_01v8}]
    list [dict get $s pu1] [dict get $s pd2] [dict get $s ax1] [dict get $s m3]
} -result {{pfet_01v8 0.52 0.195 1} {nfet_01v8 1.43 0.195 1} {nfet_01v8 0.525 0.225 2}\
    {nfet_01v8_lvt 0.42 0.15 1}}

test engine-off-grid {sizes off the 5 nm grid after snapping are refused} -body {
    set s [record::sizes $spec {S_inv 1.1 S_acc 1.2 pull_up pfet_01v8_hvt}]
    dict set s pd1 {nfet_01v8 1.2125 0.165 1}
    record::check $spec $s
} -returnCodes error -match glob -result {*pd1 w = 1.2125 um is off the 5 nm grid*}

test engine-off-grid-l {a length off the grid is refused too} -body {
    set s [record::sizes $spec {S_inv 1.1 S_acc 1.2 pull_up pfet_01v8_hvt}]
    dict set s ax2 {nfet_01v8 0.42 0.1825 2}
    record::check $spec $s
} -returnCodes error -match glob -result {*ax2 l = 0.1825 um is off the 5 nm grid*}

test engine-lvt-pfet {a pfet_01v8_lvt shorter than 0.35 um is refused, and one at 0.35 um taken} \
    -body {
    set s [record::sizes $spec {S_inv 1.1 S_acc 1.2 pull_up pfet_01v8_hvt}]
    set lvt_spec $spec
    dict set lvt_spec flavours pull_up {pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
    dict set s pu1 {pfet_01v8_lvt 0.44 0.345 1}
    set short [catch {record::check $lvt_spec $s} msg]
    dict set s pu1 {pfet_01v8_lvt 0.44 0.35 1}
    list $short $msg [catch {record::check $lvt_spec $s}]
} -result {1 {record: pu1 is a pfet_01v8_lvt with L = 0.345 um, under 0.35 um} 0}

test engine-narrow {a finger under 0.42 um and a flavour not allowed at its position are refused} \
    -body {
    set s [record::sizes $spec {S_inv 1.1 S_acc 1.2 pull_up pfet_01v8_hvt}]
    set narrow $s
    dict set narrow ax1 {nfet_01v8 0.415 0.18 2}
    set wrong $s
    dict set wrong pd1 {nfet_01v8_lvt 1.21 0.165 1}
    list [catch {record::check $spec $narrow} a] $a [catch {record::check $spec $wrong} b] $b
} -match glob -result {1 {*ax1 w = 0.415 um is under 0.42 um} 1 {*pd1 is nfet_01v8_lvt, not one\
    of the pull_down flavours*}}

test engine-missing-key {a point without its pull-up flavour is refused} -body {
    record::sizes $spec {S_inv 1.1 S_acc 1.2}
} -returnCodes error -match glob -result {*the point has no pull_up*}

# --- guard band and order -------------------------------------------------------------------------

test engine-inside-min {a min row keeps 10% over its limit: 132 mV passes, 131.9 does not} -body {
    list [sweep::inside $spec read_snm 132.0] [sweep::inside $spec read_snm 131.9] \
        [sweep::inside $spec write_margin 330.0] [sweep::inside $spec write_margin 329.99]
} -result {1 0 1 0}

test engine-inside-max {a max row keeps 10% under its limit: 1.8 ns passes, 1.81 does not} -body {
    list [sweep::inside $spec search_delay 1.8] [sweep::inside $spec search_delay 1.81]
} -result {1 0}

test engine-order {less leakage first, in both orders; a tie goes to the smaller area} -body {
    set a {a 1.00e-13 2.0}
    set b {b 1.50e-13 1.0}
    set c {c 1.005e-13 1.5}
    list [lmap x [lsort -command {sweep::by_leakage 0.01} [list $a $b]] { lindex $x 0 }] \
        [lmap x [lsort -command {sweep::by_leakage 0.01} [list $b $a]] { lindex $x 0 }] \
        [lmap x [lsort -command {sweep::by_leakage 0.01} [list $a $c]] { lindex $x 0 }] \
        [lmap x [lsort -command {sweep::by_leakage 0.01} [list $c $a]] { lindex $x 0 }]
} -result {{a b} {a b} {c a} {c a}}

test engine-within {points within twice the stated error of the least are confirmed, one just
        past is not, and too many is an error} -body {
    set e 0.5
    set edge [expr {exp(2 * $e)}]
    set h [dict create a {standby 1.0} b [list standby [expr {$edge * 0.999}]] \
        c [list standby [expr {$edge * 1.001}]]]
    set many [dict create]
    set names {}
    for {set i 0} {$i < 13} {incr i} { dict set many p$i {standby 1.0}; lappend names p$i }
    list [sweep::within $h {a b c} $e] [catch {sweep::within $many $names $e} msg] \
        [string match "*13 points lie within*" $msg]
} -result {{a b} 1 1}

# --- record and header ----------------------------------------------------------------------------

test engine-record {entries come back by digest; a last line cut short by a stop is dropped} -body {
    set path [makeFile {} record_cut.dict]
    file delete $path
    record::append_entry $path d1 {kind run figures {figure 1.5}}
    record::append_entry $path d2 {kind run figures {figure 2.5}}
    set f [open $path a]
    puts -nonewline $f "d3 \{kind run fig"
    close $f
    set r [record::load $path]
    list [dict keys $r] [dict get $r d2 figures figure]
} -result {{d1 d2} 2.5}

test engine-record-garbled {a garbled line inside the record is an error} -body {
    set path [makeFile "d1 {kind run}\nnot an entry at all\nd2 {kind run}\n" record_bad.dict]
    record::load $path
} -returnCodes error -match glob -result {*line 2 is not a record entry*}

test engine-digest {the digest follows netlist, corner and seed, and no comment line} -body {
    set a [record::run_digest read_snm x "* path one\nX1 a b c" tt_27 1]
    list [expr {$a eq [record::run_digest read_snm x "* path two\nX1 a b c" tt_27 1]}] \
        [expr {$a eq [record::run_digest read_snm x "X1 a b d" tt_27 1]}] \
        [expr {$a eq [record::run_digest read_snm x "X1 a b c" fs_125 1]}] \
        [expr {$a eq [record::run_digest read_snm x "X1 a b c" tt_27 2]}]
} -result {1 0 0 0}

test engine-header {the committed sizing names its dict's digest and every figure} -body {
    set h [record::figures_of [file join $::root design sizing.tcl]]
    list [dict get $h dict] [lsort [dict keys [dict get $h figures]]]
} -result {spec/bcam16.dict {hold_snm hold_snm_mc read_snm standby_cell write_margin}}

test engine-header-missing {a sizing without its figures or its digest is refused} -body {
    set t [ngspice::read_file [file join $::root design sizing.tcl]]
    set none [makeFile [regsub -all -line {^# figure .*$} $t ""] sizing_nofig.tcl]
    set nodig [makeFile [regsub -line {^# dict .*$} $t ""] sizing_nodict.tcl]
    list [catch {record::figures_of $none} a] $a [catch {record::figures_of $nodig} b] $b
} -match glob -result {1 {*holds no figure of read_snm} 1 {*names no dict digest*}}

test engine-header-garbled {a figure line whose value is not a number is refused} -body {
    set t [ngspice::read_file [file join $::root design sizing.tcl]]
    regsub -line {^(# figure +read_snm +\S+ +)\S+} $t {\12x5.1} t
    record::figures_of [makeFile $t sizing_garbled.tcl]
} -returnCodes error -match glob -result {*garbled figure line*}

test engine-agrees {verify's tolerance: 10% of the committed figure, in both directions} -body {
    list [verify::agrees 300.0 330.0] [verify::agrees 300.0 330.1] [verify::agrees 300.0 270.0] \
        [verify::agrees 300.0 269.9] [catch {verify::agrees 300.0 nan}]
} -result {1 0 1 0 1}

# --- failing runs ---------------------------------------------------------------------------------

foreach {mode says} {
    die     {*the command * failed in */build/tests/engine_*/size/runs/read_snm_si1.1_sa1.2_*}
    silent  {*ngspice ran no analysis in */build/tests/engine_*/size/runs/*}
    garbled {*failed in */runs/read_snm_*not a number*}
} {
    test engine-fake-$mode "an ngspice that is $mode stops drovel size with the run folder named" \
        -body {
        set build [file join $::root build tests engine_$mode]
        file delete -force $build
        lassign [drovel_run [list FAKE_NGSPICE=$mode \
            PATH=[file join $cases fake_ngspice]:$::env(PATH)] size $small --out $build/out \
            --build $build] code out
        list $code [string match $says $out] [file exists $build/out/design/sizing.tcl] \
            [regexp -line {^drovel: } $out]
    } -cleanup {
        file delete -force $build
    } -result {1 1 0 1}
}

# --- resume ---------------------------------------------------------------------------------------

test engine-resume {a finished sizing resumes with no run; a cut record repeats only what it lost} \
    -body {
    set build [file join $::root build tests engine_resume]
    file delete -force $build
    file mkdir $build
    set count [file join $build calls.txt]
    set run_env [list NGSPICE_COUNT=$count REAL_NGSPICE=[auto_execok ngspice] \
        PATH=[file join $cases count_ngspice]:$::env(PATH)]
    lassign [drovel_run $run_env size $small --cell-only --out $build/out --build $build] code1 out1
    set first [llength [split [string trim [ngspice::read_file $count]] \n]]
    lassign [drovel_run $run_env size $small --cell-only --out $build/out --build $build] code2 out2
    set second [llength [split [string trim [ngspice::read_file $count]] \n]]
    # two runs lost from the record, as by a stop
    set record [file join $build record.dict]
    set lines [split [string trim [ngspice::read_file $record]] \n]
    set f [open $record w]
    puts $f [join [lrange $lines 0 end-2] \n]
    close $f
    lassign [drovel_run $run_env size $small --cell-only --out $build/out --build $build] code3 out3
    set third [llength [split [string trim [ngspice::read_file $count]] \n]]
    list $code1 $code2 $code3 $first [expr {$second - $first}] [expr {$third - $second}] \
        [regexp {6 runs made, 0 taken from the record} $out1] \
        [regexp {0 runs made, 6 taken from the record} $out2] \
        [regexp {2 runs made, 4 taken from the record} $out3] \
        [file exists $build/out/design/sizing.tcl] \
        [regexp -line {^size: corners: 4 of 4 runs done$} $out1] \
        [regexp -line {^size: characterise: 1 runs to make, 1 from the record} $out1]
} -result {0 0 0 6 0 2 1 1 1 1 1 1}

test engine-count {--count gives each stage's expected runs, measured and estimated core-minutes
        and bound, the total and the wall minutes; a count with no record walks the first stage}\
        -body {
    set build [file join $::root build tests engine_resume]
    lassign [drovel_run {} size $small --count --cell-only --build $build] code full
    set empty [file join $::root build tests engine_count_empty]
    file delete -force $empty
    lassign [drovel_run {} size $small --count --cell-only --build $empty] code2 none
    list $code $code2 \
        [regexp -line {^  stage +expected +in the record \(measured\) +new \(estimated\) +bound +from$} \
            $full] \
        [regexp -line {^  total +6 +[\d.]+ +6 +[\d.]+ +0 +0\.0 +10 +[\d.]+$} $full] \
        [regexp -line {^  characterise +1 +[\d.]+ +1 +[\d.]+ +0 +0\.0 +1 +[\d.]+ +record$} $full] \
        [regexp -line {^  the new runs take about 0\.0 wall minutes, \d+ at once} $full] \
        [regexp -line {^  corners +4 +[\d.]+ +0 +0\.0 +4 +[\d.]+ +4 +[\d.]+ +record$} $none] \
        [regexp -line {^  sweep +0 +0\.0 +- +- +0 +0\.0 +0 +0\.0 +characterisation$} $none] \
        [file exists [file join $empty record.dict]]
} -cleanup {
    file delete -force $empty
} -result {0 0 1 1 1 1 1 1 0}

test engine-verify-fresh {drovel verify passes on the sizing that drovel size just wrote} -body {
    set build [file join $::root build tests engine_resume]
    lassign [drovel_run {} verify $build/out/design/sizing.tcl --build $build] code out
    list $code [regexp {every figure within 10%} $out]
} -cleanup {
    file delete -force $build
} -result {0 1}

# --- a point whose worst corner is not the reference's ---------------------------------------------

# The fake ngspice gives write margins by point and temperature and runs the real ngspice for the
# other benches: the reference point fails at its worst corner (fs_m40); si1.3 passes there but
# not at fs_125, its own worst; si1.1 passes at every corner.
test engine-worst-elsewhere {a point that passes at the reference corners and fails at its own
        worst corner is dropped by the confirmation, and the document labels both figures} -body {
    set build [file join $::root build tests engine_worst]
    file delete -force $build
    lassign [drovel_run [list FAKE_NGSPICE=table FAKE_TABLE=[file join $cases size_worst.table] \
        REAL_NGSPICE=[auto_execok ngspice] \
        PATH=[file join $cases fake_ngspice]:$::env(PATH)] \
        size [file join $cases size_worst.dict] --cell-only --out $build/out --build $build] \
        code out
    set doc [ngspice::read_file [file join $build out doc characterisation.md]]
    list $code [regexp {picked si1.1_sa1.2_pfet_01v8_hvt} $out] \
        [regexp {\| Write margin at fs_m40 \(mV\) \|} $doc] \
        [regexp -line {^\| si1.2_sa1.2_pfet_01v8_hvt \| \S+ \| \S+ \| 200.0 \| dropped, sweep:\
            write_margin 200.0 at fs_m40} $doc] \
        [regexp -line {^\| si1.3_sa1.2_pfet_01v8_hvt \| \S+ \| \S+ \| 600.0 \| dropped, confirm:\
            write_margin 310.0 at fs_125 not 10% inside \|$} $doc] \
        [regexp -line {^\| si1.3_sa1.2_pfet_01v8_hvt \|.* \| 310.0 at fs_125 \|$} $doc] \
        [regexp -line {^\| si1.1_sa1.2_pfet_01v8_hvt \|.* \| 600.0 at fs_m40 \|$} $doc]
} -cleanup {
    file delete -force $build
} -result {0 1 1 1 1 1 1}

# --- messages -------------------------------------------------------------------------------------

test engine-unknown-option {an unknown option of size or verify is named, and nothing runs} -body {
    set build [file join $::root build tests engine_option]
    file delete -force $build
    lassign [drovel_run {} size $small --cuont --build $build] c1 o1
    lassign [drovel_run {} verify [file join $::root design sizing.tcl] --fast] c2 o2
    list $c1 [regexp -line {^drovel: size: unknown option --cuont$} $o1] $c2 \
        [regexp -line {^drovel: verify: unknown option --fast$} $o2] [file exists $build]
} -result {1 1 1 1 0}

test engine-verify-missing {verify of a missing sizing file names the file} -body {
    lassign [drovel_run {} verify [file join $::root design missing.tcl]] code out
    list $code [regexp -line {^drovel: verify: no sizing file \S+/design/missing.tcl$} $out]
} -result {1 1}

test engine-hot-corners {the characterisation's hot corners are those of the highest temperature,
        in the dict's order, with the temperatures in either order} -body {
    set a [dict create corners {tt_27 {temp 27} fs_125 {temp 125} ff_125 {temp 125}}]
    set b [dict create corners {ff_125 {temp 125} tt_27 {temp 27} fs_125 {temp 125}}]
    list [characterise::hot $a] [characterise::hot $b]
} -result {{fs_125 ff_125} {ff_125 fs_125}}

cleanupTests
