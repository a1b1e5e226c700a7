# ==================================================================================================
# count.test -- drovel size --count: expected runs, bounds, sources, layout
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage fit leak record netlist sweep characterise count} {
    source [file join $::root drovel lib $name.tcl]
}
leakage::load_fit

set cases  [file join $::root tests cases]
set drovel [file join $::root drovel bin drovel]
set spec   [spec::read [file join $::root spec bcam16.dict]]
set small  [file join $cases size_small.dict]
set base   [file join $::root build tests count]
file delete -force $base
file mkdir $base

# drovel with ENV added; returns {exit_code output}
proc drovel_run {env args} {
    set code [catch {exec env {*}$env [info nameofexecutable] $::drovel {*}$args 2>@1} out]
    return [list $code $out]
}

# --- inputs ---------------------------------------------------------------------------------------

# a record of the six runs of size_small.dict with --cell-only, written to PATH, every run of
# SECONDS; the runs of the benches in CHANGED are recorded under another digest and 90 s, as after
# an edit of their bench, and those in LOST are left out
proc small_record {path seconds {changed {}} {lost {}}} {
    set spec [spec::read $::small]
    set point [lindex [sweep::points $spec] 0]
    set prepared [sweep::prepare $spec [list $point] [file join $::base points]]
    set data [dict get $prepared [sweep::tag $point]]
    set hand [sweep::hand $spec [dict get $data sizes]]
    set runs [list read_snm tt_27 read_snm fs_125 write_margin tt_27 write_margin fs_125 \
        leak tt_27 leak fs_125]
    file delete $path
    foreach {bench corner} $runs {
        if {[list $bench $corner] in $lost} { continue }
        switch -- $bench {
            read_snm     { set figures {values {250.0 260.0} figure 250.0} }
            write_margin { set figures {values {600.0 610.0} figure 600.0} }
            leak {
                set figures [dict create standby [dict get $hand standby] \
                    idle [dict get $hand idle] column_source 1.0]
            }
        }
        set digest [sweep::digest $spec $bench $data $corner]
        set s $seconds
        if {$bench in $changed} {
            set digest changed_$digest
            set s 90.0
        }
        record::append_entry $path $digest [dict create kind run bench $bench corner $corner \
            seed 1 point $point sizes [dict get $data sizes] footer [dict get $data footer] \
            figures $figures dir [file join $::base runs $bench$corner] seconds $s]
    }
}

# an output folder OUT with the test characterisation, its TEXT changed by MAP, and a sizing file
# that names DICT
proc committed {out dict {map {}}} {
    file delete -force $out
    file mkdir [file join $out doc] [file join $out design]
    set text [string map $map [ngspice::read_file [file join $::cases count_characterisation.md]]]
    set f [open [file join $out doc characterisation.md] w]
    puts -nonewline $f $text
    close $f
    set sizing [ngspice::read_file [file join $::root design sizing.tcl]]
    regsub -line {^# dict (\S+) sha256 [0-9a-f]{64}$} $sizing \
        "# dict $dict sha256 [record::sha [ngspice::read_file $dict]]" sizing
    set f [open [file join $out design sizing.tcl] w]
    puts -nonewline $f $sizing
    close $f
    return $out
}

# TEXT with the notes' continuation lines joined to their first
proc flat {text} {
    return [regsub -all {\n    (?=\S)} $text " "]
}

# the start of every cell of a table line
proc starts {line} {
    return [lmap pair [regexp -all -inline -indices {\S+} $line] { lindex $pair 0 }]
}

# --- with a record --------------------------------------------------------------------------------

test count-record {with every run in the record, each stage is walked on it, the runs and
        core-minutes are the record's, and no characterisation is read} -body {
    set build [file join $base record]
    file mkdir $build
    small_record [file join $build record.dict] 30.0
    lassign [drovel_run {} size $small --count --cell-only --build $build \
        --out [file join $base nowhere]] code out
    list $code \
        [regexp -line {^  corners +4 +2\.0 +4 +2\.0 +0 +0\.0 +4 +[\d.]+ +record$} $out] \
        [regexp -line {^  sweep +0 +0\.0 +0 +0\.0 +0 +0\.0 +0 +0\.0 +record$} $out] \
        [regexp -line {^  leakage +1 +0\.5 +1 +0\.5 +0 +0\.0 +1 +[\d.]+ +record$} $out] \
        [regexp -line {^  characterise +1 +0\.5 +1 +0\.5 +0 +0\.0 +1 +[\d.]+ +record$} $out] \
        [regexp -line {^  total +6 +3\.0 +6 +3\.0 +0 +0\.0 +10 +[\d.]+$} $out] \
        [regexp -line {^  record: .* on the 6 runs of \S+/record.dict\.$} [flat $out]] \
        [regexp {characterisation} $out]
} -result {0 1 1 1 1 1 1 0}

test count-changed {a run whose bench text changed is new, estimated at its recorded twin's
        seconds, and the walk goes on with the twin's figures} -body {
    set build [file join $base changed]
    file mkdir $build
    small_record [file join $build record.dict] 30.0 read_snm
    lassign [drovel_run {} size $small --count --cell-only --build $build \
        --out [file join $base nowhere]] code out
    list $code \
        [regexp -line {^  corners +4 +4\.0 +2 +1\.0 +2 +3\.0 +4 +[\d.]+ +record$} $out] \
        [regexp -line {^  characterise +1 +0\.5 +1 +0\.5 +0 +0\.0 +1 +[\d.]+ +record$} $out] \
        [regexp {changed: 2 of the new runs remake recorded runs whose bench or netlist text\
            has changed since \(read_snm 2\)} [flat $out]]
} -result {0 1 1 1}

test count-stopped {a run that neither the record nor a twin holds stops the walk in its stage,
        and the later stages are expected from the committed sizing} -body {
    set build [file join $base stopped]
    file mkdir $build
    small_record [file join $build record.dict] 30.0 {} {{write_margin fs_125}}
    set out [committed [file join $base stopped_out] $small]
    lassign [drovel_run {} size $small --count --cell-only --build $build --out $out] code text
    list $code \
        [regexp -line {^  corners +4 +[\d.]+ +3 +1\.5 +1 +[\d.]+ +4 +[\d.]+ +record$} $text] \
        [regexp -line {^  leakage +1 +0\.1 +- +- +1 +0\.1 +1 +[\d.]+ +characterisation$} $text] \
        [regexp {The walk stopped in stage corners} [flat $text]] \
        [regexp {a dict other than} [flat $text]]
} -result {0 1 1 1 0}

# --- without a record -----------------------------------------------------------------------------

test count-no-record {with no record the first stage is walked, and every later stage takes the
        committed sizing's runs, at most its bound, with the source named} -body {
    set build [file join $base empty]
    set out [committed [file join $base empty_out] [file join $::root spec bcam16.dict]]
    lassign [drovel_run {} size $small --count --cell-only --build $build --out $out] code text
    list $code \
        [regexp -line {^  corners +4 +[\d.]+ +0 +0\.0 +4 +[\d.]+ +4 +[\d.]+ +record$} $text] \
        [regexp -line {^  sweep +0 +0\.0 +- +- +0 +0\.0 +0 +0\.0 +characterisation$} $text] \
        [regexp -line {^  leakage +1 +0\.1 +- +- +1 +0\.1 +1 +[\d.]+ +characterisation$} $text] \
        [regexp -line {^  confirm +3 +0\.3 +- +- +3 +0\.3 +4 +[\d.]+ +characterisation$} $text] \
        [regexp -line {^  footer +0 +0\.0 +- +- +0 +0\.0 +0 +0\.0 +characterisation$} $text] \
        [regexp -line {^  characterise +1 +[\d.]+ +- +- +1 +[\d.]+ +1 +[\d.]+ +characterisation$} \
            $text] \
        [regexp -line {^  total +9 +} $text] \
        [regexp {an empty record \(\S+/record.dict holds no run\)} [flat $text]] \
        [regexp {Runs section of \S+/empty_out/doc/characterisation.md, the committed sizing of\
            tests/cases/size_small.dict at commit 0000000, a dict other than the one counted}\
            [flat $text]] \
        [file exists [file join $build record.dict]]
} -result {0 1 1 1 1 1 1 1 1 1 0}

test count-characterisation-garbled {--count fails with the reason on a garbled or missing Runs
        section, and a sizing only notes it} -body {
    set build [file join $base garbled]
    set out [committed [file join $base garbled_out] $small {"| leakage | 1 | 1 |" "| leakage | 1 | l |"}]
    lassign [drovel_run {} size $small --count --cell-only --build $build --out $out] c1 o1
    lassign [drovel_run {} size $small --count --cell-only --build $build \
        --out [file join $base nowhere]] c2 o2
    set counted [dict create points 1 kept 1 reached corners stopped 1 recorded 0 changed {} \
        count [list [dict create stage corners bound 4 bound_minutes 0.1 from record runs 4 \
            minutes 0.1 reused 0 measured 0.0 new 4 estimated 0.1 changed 0] \
            [dict create stage sweep bound 0 bound_minutes 0.0 from ""]]]
    set lines [count::lines $counted 1 1 /none/record.dict $small [file join $base nowhere] 0]
    list $c1 [regexp -line {^drovel: characterise: garbled row in the Runs section of \S+: \| leakage\
            \| 1 \| l \|} $o1] \
        $c2 [regexp -line {^drovel: characterise: no characterisation \S+/nowhere/doc/} $o2] \
        [catch {count::lines $counted 1 1 /none/record.dict $small [file join $base nowhere]}] \
        [regexp -line {^  sweep +- +- +- +- +- +- +0 +0\.0 +-$} [join $lines \n]] \
        [regexp {no expectation past stage corners, where the walk stopped: characterise: no\
            characterisation} [flat [join $lines \n]]] \
        [regexp {take at least} [join $lines \n]]
} -result {1 1 1 1 1 1 1 1}

test count-runs-section {the Runs section is read back, and a missing section, table, stage or
        total, a garbled row and a total that is not the sum fail} -body {
    set good [ngspice::read_file [file join $cases count_characterisation.md]]
    set cuts [list \
        none     [string map {"## 8. Runs" "## 8. Run times"} $good] \
        table    [string map {"| Core-minutes |" "| Minutes |"} $good] \
        stage    [regsub -line {^\| confirm \|.*\n} $good ""] \
        twice    [string map {"| confirm | 3 |" "| leakage | 3 |"} $good] \
        garbled  [string map {"| 0.3 |" "| 0.3x |"} $good] \
        cells    [string map {"| 0.3 |" "|"} $good] \
        total    [regsub -line {^\| total \|.*\n} $good ""] \
        sum      [string map {"| 24 | 24 | 24 |" "| 24 | 25 | 24 |"} $good] \
        minutes  [string map {"| 2.0 |" "| 2.31 |"} $good] \
        unnamed  [string map {"Generated by" "Written by"} $good]]
    set out {}
    dict for {name text} $cuts {
        set path [makeFile $text count_$name.md]
        lappend out $name [catch {characterise::committed_runs $path} msg] \
            [lindex [regexp -inline {(no Runs section|no table|no runs of stage confirm|confirm\
                twice|garbled row|stage leakage twice|no total row|not the sum|does not name)} \
                $msg] 1]
    }
    set within [makeFile [string map {"| 2.0 |" "| 2.29 |"} $good] count_within.md]
    lappend out [dict get [characterise::committed_runs $within] stages confirm] \
        [catch {characterise::committed_runs [file join $base missing.md]} msg] \
        [string match "*no characterisation*missing.md" $msg]
} -result {none 1 {no Runs section} table 1 {no table} stage 1 {no runs of stage confirm}\
    twice 1 {stage leakage twice} garbled 1 {garbled row} cells 1 {garbled row} total 1\
    {no total row} sum 1 {not the sum} minutes 1 {not the sum} unnamed 1 {does not name}\
    {3 0.3} 1 1}

test count-committed-runs {the committed characterisation gives the distinct runs and minutes of
        every stage, and its total} -body {
    set c [characterise::committed_runs [file join $::root doc characterisation.md]]
    set runs 0
    dict for {stage pair} [dict get $c stages] { incr runs [lindex $pair 0] }
    list [dict get $c dict] [lsort [dict keys [dict get $c stages]]] [expr {$runs > 0}]
} -result {spec/bcam16.dict {characterise confirm corners footer leakage sweep} 1}

# --- bounds ---------------------------------------------------------------------------------------

test count-bounds {the bound of each stage is the engine's limit: 72 footers walked and confirmed
        at most, fewer when the grid holds fewer} -body {
    set sweep::state(record) [dict create]
    set kept [lrepeat 50 p]
    set b [sweep::bounds $spec $kept]
    set runs [concat {*}[lmap {stage pair} $b { list $stage [lindex $pair 0] }]]
    set grid {}
    foreach n {71 72 73} {
        set s $spec
        dict set s flavours footer nfet_01v8_lvt
        dict set s ranges footer_w {min 0.5 max 0.5 step 0.5}
        dict set s ranges footer_nf [list min 1 max $n step 1]
        lappend grid [lindex [dict get [sweep::bounds $s $kept] footer] 0]
    }
    set few [sweep::bounds $spec [lrepeat 5 p]]
    list $runs $grid [lindex [dict get $few leakage] 0] [lindex [dict get $few confirm] 0] \
        [lindex [dict get [sweep::bounds $spec $kept 1] footer] 0]
} -result {{corners 30 sweep 98 leakage 12 confirm 360 characterise 85 footer 7704}\
    {7597 7704 7704} 5 150 0}

test count-bound-column {the bound column holds the engine's bound of each stage and their sum}\
        -body {
    set build [file join $base bound]
    file mkdir $build
    small_record [file join $build record.dict] 30.0
    lassign [drovel_run {} size $small --count --cell-only --build $build] code text
    set sweep::state(record) [record::load [file join $build record.dict]]
    set b [sweep::bounds [spec::read $small] p 1]
    set bad {}
    set sum 0
    dict for {stage pair} $b {
        set n [lindex $pair 0]
        incr sum $n
        if {![regexp -line "^  $stage +(\\S+ +){6}$n +\\S+ +record\$" $text]} { lappend bad $stage }
    }
    list $code $bad $sum [regexp -line "^  total +(\\S+ +){6}$sum +\\S+\$" $text]
} -result {0 {} 10 1}

# --- stopped in a stage of rounds -----------------------------------------------------------------

test count-rounds {a walk stopped in the footer stage keeps at least the runs it has seen there,
        with the committed sizing's runs either more or fewer; a stage of one round is walked} \
        -body {
    set sweep::state(record) [dict create]
    set sweep::state(tally) [dict create \
        corners {asked 30 repeated 0 reused 30 measured 60.0} \
        sweep   {asked 100 repeated 2 reused 98 measured 120.0} \
        leakage {asked 5 reused 5 measured 6.0} confirm {asked 30 repeated 30} \
        footer  {asked 60 repeated 2 reused 50 new 8 measured 3000.0 estimated 480.0}]
    set rows [sweep::count_rows $spec [lrepeat 50 p] footer 1]
    set committed {corners {30 0.6} sweep {98 2.3} leakage {5 0.1} confirm {0 0.0}
                   characterise {47 35.2}}
    set out {}
    foreach footer {{431 117.1} {40 10.0}} {
        dict set committed footer $footer
        set r [lindex [sweep::expected_rows $rows $committed] 4]
        lappend out [dict get $r runs] [dict get $r reused] [dict get $r new] \
            [format %.1f [dict get $r minutes]] [format %.1f [dict get $r estimated]]
    }
    set sweep::state(tally) [dict create corners {asked 30 reused 30} sweep {asked 98 new 3}]
    set single [lindex [sweep::count_rows $spec [lrepeat 50 p] sweep 1] 1]
    lappend out [dict get [lindex $rows 1] from] [dict get [lindex $rows 5] from] \
        [dict get $single from] [dict get $single runs]
} -result {431 50 381 117.1 67.1 58 50 8 58.0 8.0 record {} record 98}

# --- layout ---------------------------------------------------------------------------------------

test count-align {every line of the table starts its columns at the same offsets, with a long
        stage name or a big number first or last} -body {
    set bad {}
    set long characterise_with_a_long_name
    foreach order {first last} {
        set rows [list [list "" runs minutes runs minutes]]
        set body [list [list $long 1234567 98765.4 0 0.0 record] [list a 1 0.1 22 2.2 x]]
        if {$order eq "last"} { set body [lreverse $body] }
        lappend rows {*}$body [list total 1234568 98765.5 22 2.2 ""]
        set lines [count::table {{0 1 stage} {1 2 expected} {3 2 "in the record (measured)"}
            {5 1 from}} $rows]
        set data [lrange $lines 2 end]
        set columns [starts [lindex $data 0]]
        foreach line $data {
            if {[lrange [starts $line] 0 end] ne [lrange $columns 0 [llength [starts $line]]-1]} {
                lappend bad $order:$line
            }
        }
        set head [lindex $lines 0]
        foreach {title column} {stage 0 expected 1 "in the record (measured)" 3 from 5} {
            if {[string first $title $head] != [lindex $columns $column]} {
                lappend bad $order:$title
            }
        }
        if {[starts [lindex $lines 1]] ne [lrange $columns 1 4]} { lappend bad $order:units }
    }
    set bad
} -result {}

test count-align-output {every table line of the count of the committed dict starts its columns
        at the offsets of the header's titles} -body {
    set build [file join $base align]
    lassign [drovel_run {} size [file join $::root spec bcam16.dict] --count --build $build] \
        code text
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^  stage }]
    set head [lindex $lines $at]
    set rows [lrange $lines $at+2 $at+8]
    set columns [starts [lindex $rows 0]]
    set bad {}
    foreach line [lrange $rows 0 end-1] {
        if {[starts $line] ne $columns} { lappend bad $line }
    }
    if {[starts [lindex $rows end]] ne [lrange $columns 0 end-1]} { lappend bad total }
    foreach {title column} {stage 0 expected 1 "in the record (measured)" 3 "new (estimated)" 5
                            bound 7 from 9} {
        if {[string first $title $head] != [lindex $columns $column]} { lappend bad $title }
    }
    set doc [ngspice::read_file [file join $::root doc characterisation.md]]
    regexp -line {^\| footer \| \d+ \| (\d+) \|} $doc -> runs
    list $code [llength $rows] $bad [regexp -line "^  footer +$runs " $text]
} -result {0 7 {} 1}

file delete -force $base
cleanupTests
