# ==================================================================================================
# spec.test -- input dict reader, its checks and its drift from sign-off
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib spec.tcl]
source [file join $::root drovel lib toml.tcl]

set committed [file join $::root spec bcam16.dict]
set locked    [file join $::root signoff bcam16.limits.toml]
set cases     [file join $::root tests cases]
set good      [spec::read $committed]

# --- helpers --------------------------------------------------------------------------------------

# read of the committed dict after EDITS, each a dict set or unset: ok or the error line
proc outcome {name args} {
    set d $::good
    foreach edit $args { dict [lindex $edit 0] d {*}[lrange $edit 1 end] }
    if {[catch {spec::read [makeFile $d spec_$name.dict]} msg]} { return $msg }
    return ok
}

# every file and folder under DIR
proc files {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $f] in {. ..}} { continue }
        lappend out $f
        if {[file isdirectory $f] && [file type $f] ne "link"} { lappend out {*}[files $f] }
    }
    return $out
}

# equal as numbers when both are numbers, else as strings
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    return [expr {$a eq $b}]
}

# value at KEY of D, or DEFAULT
proc get {d key default} {
    return [expr {[dict exists $d $key] ? [dict get $d $key] : $default}]
}

# differences between the rows and corners of SPEC and those of the locked LIMITS, one line each
proc drift {spec limits} {
    set out     {}
    set corners [dict get $limits corner]
    set specs   [dict get $limits spec]

    # row names
    set names {}
    foreach s $specs { lappend names [dict get $s name] }
    set rows [dict keys [dict get $spec rows]]
    foreach n $names {
        if {$n ni $rows} { lappend out "$n: no row in the dict" }
    }
    foreach n $rows {
        if {$n ni $names} { lappend out "$n: no spec in the limits" }
    }

    # sign-off's corners for a row without its own
    set all     {}
    set typical {}
    foreach c $corners {
        lappend all [dict get $c name]
        if {$typical eq "" && [dict get $c process] eq "tt"} { set typical [dict get $c name] }
    }

    # rows
    foreach s $specs {
        set n [dict get $s name]
        if {$n ni $rows} { continue }
        set row [dict get $spec rows $n]
        set stretch [expr {[get $s stretch false] eq "true"}]
        set sides   [expr {[dict exists $s min] + [dict exists $s max] + $stretch}]
        if {$sides != 1} {
            lappend out "$n: the limits give no single min, max or stretch"
            continue
        }
        if {$stretch} {
            set want [list stretch ""]
        } elseif {[dict exists $s min]} {
            set want [list min [dict get $s min]]
        } else {
            set want [list max [dict get $s max]]
        }
        set samples [get $s samples 0]
        if {[dict exists $s corners]} {
            set want_corners [dict get $s corners]
        } elseif {[string match *.area_um2 [dict get $s figure]]} {
            set want_corners {}
        } elseif {$samples > 0} {
            set want_corners $typical
        } else {
            set want_corners $all
        }
        foreach {field wanted} [list figure [dict get $s figure] sense [lindex $want 0] \
                                    limit [lindex $want 1] unit [get $s unit ""] samples $samples] {
            set given [dict get $row $field]
            if {![same $given $wanted]} {
                lappend out "$n.$field: '$given' in the dict, '$wanted' in the limits"
            }
        }
        set given [spec::row_corners $spec $n]
        if {[list {*}$given] ne [list {*}$want_corners]} {
            lappend out "$n.corners: '$given' in the dict, '$want_corners' in the limits"
        }
    }

    # corners
    set given [dict keys [dict get $spec corners]]
    if {$given ne $all} { lappend out "corners: '$given' in the dict, '$all' in the limits" }
    foreach c $corners {
        set n [dict get $c name]
        if {![dict exists $spec corners $n]} { continue }
        foreach {key given wanted} [list \
                corners.$n.process [dict get $spec corners $n process] [dict get $c process] \
                corners.$n.temp    [dict get $spec corners $n temp]    [dict get $c temp] \
                vdd                [dict get $spec vdd]                [dict get $c vdd] \
                vret               [dict get $spec vret]    [get [get $c params {}] vret ""]] {
            if {![same $given $wanted]} {
                lappend out "$key: '$given' in the dict, '$wanted' in the limits at $n"
            }
        }
    }
    return $out
}

# --- committed dict, sizes and grids --------------------------------------------------------------

test spec-committed {the committed dict reads without error} -body {
    set s [spec::read $committed]
    list [dict get $s kit] [dict size [dict get $s rows]] [dict size [dict get $s corners]]
} -result {sky130 12 15}

test spec-snap {sizes snap to 5 nm as clean decimals, a half step up} -body {
    list [spec::snap [expr {1.1 * 0.15}]] [spec::snap 0.16499999] [spec::snap 0.1675] \
        [spec::snap [expr {1.05 * 0.4}]] [spec::snap 0.41525] [spec::snap 0.418]
} -result {0.165 0.165 0.17 0.42 0.415 0.42}

test spec-grid {grids run from min to max inclusive; min equal to max gives one value} -body {
    list [spec::grid {min 1.1 max 1.5 step 0.1}] [spec::grid {min 10 max 60 step 10}] \
        [spec::grid {min 1.3 max 1.3 step 0.1}] [llength [spec::grid {min 0.5 max 6.0 step 0.5}]]
} -result {{1.1 1.2 1.3 1.4 1.5} {10 20 30 40 50 60} 1.3 12}

test spec-grid-errors {an empty range, a step of 0 and a garbled number are errors} -body {
    list [catch {spec::grid {min 1.6 max 1.5 step 0.1}}] [catch {spec::grid {min 1 max 2 step 0}}] \
        [catch {spec::grid {min 1 max 2 step 0.1.1}}]
} -result {1 1 1}

test spec-row-corners {all is every corner in the dict's order; a list is kept} -body {
    set c [spec::row_corners $good hold_snm]
    list [llength $c] [lindex $c 0] [lindex $c end] [spec::row_corners $good pattern] \
        [spec::row_corners $good cell_area]
} -result {15 tt_m40 fs_125 {tt_27 ss_125 ff_m40} {}}

# --- file and text --------------------------------------------------------------------------------

test spec-no-file {a missing file is refused by name} -body {
    spec::read [file join [temporaryDirectory] nosuch.dict]
} -returnCodes error -match glob -result {spec: */nosuch.dict: no such file}

test spec-garbled {an unbalanced brace is refused by the file's name} -body {
    spec::read [file join $cases spec_garbled.dict]
} -returnCodes error -match glob \
    -result {spec: */spec_garbled.dict: not a dict: unmatched open brace*}

test spec-odd {a key without a value is refused by the file's name} -body {
    spec::read [file join $cases spec_odd.dict]
} -returnCodes error -match glob \
    -result {spec: */spec_odd.dict: not a dict: odd number of elements*}

test spec-comment-in-block {a comment line inside a block is dropped, brace and all} -body {
    set f [open $committed]
    set text [read $f]
    close $f
    set text [string map [list "rows \{\n" "rows \{\n    # an open brace \{ in a comment\n"] $text]
    spec::read [makeFile $text spec_comment.dict]
    list ok
} -result ok

# --- keys -----------------------------------------------------------------------------------------

test spec-key-missing {a missing key is refused by its path} -body {
    list [outcome no_vret {unset vret}] [outcome no_temp {unset corners tt_27 temp}] \
        [outcome no_samples {unset rows hold_snm samples}] \
        [outcome no_footer_l {unset base footer l}] \
        [outcome no_step {unset ranges S_acc step}] [outcome no_search {unset flavours search}] \
        [outcome no_footer_nf {unset ranges footer_nf}]
} -result [list {spec: vret: missing} {spec: corners.tt_27.temp: missing} \
               {spec: rows.hold_snm.samples: missing} {spec: base.footer.l: missing} \
               {spec: ranges.S_acc.step: missing} {spec: flavours.search: missing} \
               {spec: ranges.footer_nf: missing}]

test spec-key-unknown {an unknown key is refused by its path} -body {
    list [outcome vddd {set vddd 1.8}] [outcome corner_vdd {set corners tt_27 vdd 1.8}] \
        [outcome limits {set rows hold_snm limits 60}] \
        [outcome latch {set base latch {w 1 l 1 nf 1}}] \
        [outcome footer_w {set base footer w 1}] [outcome stp {set ranges S_inv stp 0.1}] \
        [outcome sense_amp {set flavours sense_amp nfet_01v8}]
} -match glob -result [list {spec: vddd: unknown key*} {spec: corners.tt_27.vdd: unknown key*} \
                           {spec: rows.hold_snm.limits: unknown key*} \
                           {spec: base.latch: unknown key*} \
                           {spec: base.footer.w: unknown key (known: l)} \
                           {spec: ranges.S_inv.stp: unknown key (known: min max step)} \
                           {spec: flavours.sense_amp: unknown key*}]

test spec-one-line {a fault is one line, even where the known keys span two in the source} -body {
    set msg [outcome one_line {set vddd 1.8}]
    list [string first \n $msg] [string match {spec: vddd: unknown key (known: kit block *)} $msg]
} -result {-1 1}

# --- numbers --------------------------------------------------------------------------------------

test spec-garbled-number {a garbled number is refused by its path; a plain one passes} -body {
    list [outcome vdd {set vdd 1.8.1}] [outcome limit {set rows hold_snm limit six}] \
        [outcome pull_up_w {set base pull_up w ""}] [outcome temp {set corners ss_27 temp abc}] \
        [outcome step {set ranges footer_w step 1.8.1}] [outcome vdd_ok {set vdd 1.80}]
} -result [list {spec: vdd: '1.8.1' is not a number} \
               {spec: rows.hold_snm.limit: 'six' is not a number} \
               {spec: base.pull_up.w: '' is not a number} \
               {spec: corners.ss_27.temp: 'abc' is not a number} \
               {spec: ranges.footer_w.step: '1.8.1' is not a number} ok]

test spec-integers {a fraction where an integer is expected is refused; an integer passes} -body {
    list [outcome nf {set base access nf 2.0}] \
        [outcome samples {set rows hold_snm_mc samples 30.5}] \
        [outcome cells {set column_cells 16.0}] [outcome nf_min {set ranges footer_nf min 10.0}] \
        [outcome octal {set column_cells 016}] [outcome nf_ok {set base access nf 3}]
} -result [list {spec: base.access.nf: '2.0' is not an integer} \
               {spec: rows.hold_snm_mc.samples: '30.5' is not an integer} \
               {spec: column_cells: '16.0' is not an integer} \
               {spec: ranges.footer_nf.min: '10.0' is not an integer} \
               {spec: column_cells: '016' has a leading zero (Tcl reads it as octal)} ok]

# --- periphery ------------------------------------------------------------------------------------

test spec-periphery-limits {a periphery width just under 0.42 um, a size off the grid, a device of
        the wrong kind and a missing or unknown device are refused by their paths} -body {
    list [outcome narrow {set periphery ml_sense pre w 0.415}] \
        [outcome least {set periphery ml_sense pre w 0.42}] \
        [outcome off_grid {set periphery sl_driver drive_p l 0.152}] \
        [outcome kind {set periphery ml_sense clamp flavour pfet_01v8}] \
        [outcome no_kit {set periphery ml_sense clamp flavour nfet_01v8_hvt}] \
        [outcome lvt_short {set periphery ml_sense match_p flavour pfet_01v8_lvt} \
            {set periphery ml_sense match_p l 0.345}] \
        [outcome no_device {unset periphery sl_driver drive_n}] \
        [outcome extra {set periphery sl_driver keeper {flavour pfet_01v8 w 0.42 l 0.15 nf 1}}] \
        [outcome nf {set periphery sl_driver drive_p nf 1.5}]
} -result [list {spec: periphery.ml_sense.pre.w: 0.415 um is under 0.42 um} ok \
               {spec: periphery.sl_driver.drive_p.l: 0.152 um is off the 5 nm grid} \
               {spec: periphery.ml_sense.clamp.flavour: pfet_01v8 is not an nfet} \
               {spec: periphery.ml_sense.clamp.flavour: the kit has no nfet_01v8_hvt} \
               {spec: periphery.ml_sense.match_p.l: pfet_01v8_lvt needs L of at least 0.35 um, L is 0.345 um} \
               {spec: periphery.sl_driver.drive_n: missing} \
               {spec: periphery.sl_driver.keeper: unknown key (known: inv_p inv_n nand_p nand_n drive_p drive_n)} \
               {spec: periphery.sl_driver.drive_p.nf: '1.5' is not an integer}]

test spec-supplies {vdd and vret are above 0 and vret is below vdd} -body {
    list [outcome vret_eq {set vret 1.8}] [outcome vret_below {set vret 1.79}] \
        [outcome vdd_zero {set vdd 0}] [outcome vret_neg {set vret -0.9}]
} -result [list {spec: vret: 1.8 is not below vdd 1.8} ok {spec: vdd: 0 is not above 0} \
               {spec: vret: -0.9 is not above 0}]

# --- kit and flavours -----------------------------------------------------------------------------

test spec-kit {a kit other than sky130 is refused} -body {
    outcome nokit {set kit nokit}
} -result {spec: kit: 'nokit' is not a kit on this machine (sky130)}

test spec-flavour-kit {a flavour the kit lacks is refused; one it has passes} -body {
    list [outcome hvt {set flavours footer {nfet_01v8 nfet_01v8_hvt}}] \
        [outcome lvt {set flavours footer {nfet_01v8_lvt}}]
} -result {{spec: flavours.footer: the kit has no nfet_01v8_hvt} ok}

test spec-flavour-kind {pull-ups are pfets, other positions nfets; an empty list is refused} -body {
    list [outcome access_p {set flavours access {nfet_01v8 pfet_01v8}}] \
        [outcome pull_up_n {set flavours pull_up nfet_01v8}] \
        [outcome empty {set flavours search {}}]
} -result [list {spec: flavours.access: pfet_01v8 is not an nfet (access takes nfets)} \
               {spec: flavours.pull_up: nfet_01v8 is not a pfet (pull_up takes pfets)} \
               {spec: flavours.search: no flavour given}]

test spec-model-file {whole names after any blanks; the model file is read once} -setup {
    set old [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set pdk [makeDirectory pdk_fake]
    set dir [file join $pdk sky130A libs.tech combined continuous]
    file mkdir $dir
    set models [makeFile [join {
        {.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1}
        {.subckt     sky130_fd_pr__nfet_01v8_lvt_x d g s b}
        {* .subckt sky130_fd_pr__nfet_01v8_lvt d g s b}
        {.subckt sky130_fd_pr__pfet_01v8 d g s b}
        ".subckt\tsky130_fd_pr__pfet_01v8_hvt d g s b"
    } \n] models_fet.spice $dir]
    set ::env(PDK_ROOT) $pdk
} -body {
    set nmos {{set flavours search nfet_01v8} {set flavours footer nfet_01v8}}
    set first [outcome fake_ok {*}$nmos]
    set lvt [outcome fake_lvt {set flavours search {nfet_01v8 nfet_01v8_lvt}}]
    file delete $models
    list $first $lvt [outcome fake_cached {*}$nmos]
} -cleanup {
    if {$old eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $old }
} -result {ok {spec: flavours.search: the kit has no nfet_01v8_lvt} ok}

test spec-no-model-file {a kit without its model file is refused} -setup {
    set old [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [makeDirectory pdk_empty]
} -body {
    outcome no_models
} -cleanup {
    if {$old eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $old }
} -match glob -result {spec: kit: can't read the kit's model file */models_fet.spice (PDK_ROOT)}

test spec-lvt-length {a pfet_01v8_lvt pull-up of L 0.345 is refused, 0.35 passes} -body {
    set lvt {set flavours pull_up {pfet_01v8 pfet_01v8_lvt}}
    list [outcome lvt_short $lvt {set base pull_up l 0.3136}] \
        [outcome lvt_long $lvt {set base pull_up l 0.3182}]
} -result [list {spec: base.pull_up.l: pfet_01v8_lvt needs L of at least 0.35 um, L is 0.345 um\
                     at S_inv 1.1} ok]

# --- column and ranges ----------------------------------------------------------------------------

test spec-column {cells_per_footer divides column_cells} -body {
    list [outcome cpf5 {set cells_per_footer 5}] [outcome cpf4 {set cells_per_footer 4}] \
        [outcome cpf8 {set cells_per_footer 8}] [outcome cpf0 {set cells_per_footer 0}]
} -result [list {spec: cells_per_footer: 5 does not divide column_cells 16} ok ok \
               {spec: cells_per_footer: 0 is not above 0}]

test spec-range-empty {min just above max is refused; min equal to max gives one value} -body {
    list [outcome empty {set ranges S_inv min 1.51}] [outcome one {set ranges S_inv min 1.5}] \
        [spec::grid {min 1.5 max 1.5 step 0.1}]
} -result {{spec: ranges.S_inv: empty, min 1.51 is above max 1.5} ok 1.5}

test spec-range-step {a step of 0 or below is refused; footer_nf keeps to multiples of 10} -body {
    list [outcome step0 {set ranges S_acc step 0}] [outcome step_neg {set ranges S_acc step -0.1}] \
        [outcome nf5 {set ranges footer_nf step 5}] [outcome nf15 {set ranges footer_nf min 15}] \
        [outcome nf20 {set ranges footer_nf step 20}] [outcome fine {set ranges S_inv step 1e-6}]
} -result [list {spec: ranges.S_acc.step: 0 is not above 0} \
               {spec: ranges.S_acc.step: -0.1 is not above 0} \
               {spec: ranges.footer_nf.step: 5 is not a multiple of 10} \
               {spec: ranges.footer_nf.min: 15 is not a multiple of 10} ok \
               {spec: ranges.S_inv: 400001 values, more than 10000}]

# --- widths ---------------------------------------------------------------------------------------

test spec-width-inv {a pull-up or pull-down snapping to 0.415 um is refused, 0.42 passes} -body {
    list [outcome inv_415 {set ranges S_inv min 1.0375}] \
        [outcome inv_42 {set ranges S_inv min 1.05}] \
        [outcome pd_415 {set base pull_down w 0.3775}] [outcome pd_42 {set base pull_down w 0.38}]
} -result [list {spec: base.pull_up.w: W is 0.415 um at S_inv 1.0375, under 0.42 um} ok \
               {spec: base.pull_down.w: W is 0.415 um at S_inv 1.1, under 0.42 um} ok]

test spec-width-acc {an access finger snapping to 0.415 um is refused, 0.42 passes} -body {
    list [outcome acc_w {set base access w 0.346}] [outcome acc_min {set ranges S_acc min 1.19}] \
        [outcome acc_42 {set base access w 0.35} {set ranges S_acc min 1.2}]
} -result [list {spec: base.access.w: W is 0.415 um at S_acc 1.2, under 0.42 um} \
               {spec: base.access.w: W is 0.415 um at S_acc 1.19, under 0.42 um} ok]

test spec-width-search {a search device 0.415 um wide is refused, 0.42 passes} -body {
    list [outcome search_415 {set base search w 0.415}] [outcome search_42 {set base search w 0.42}]
} -result {{spec: base.search.w: W is 0.415 um, under 0.42 um} ok}

test spec-width-footer {a footer_w min snapping to 0.415 um is refused, 0.42 passes} -body {
    list [outcome footer_415 {set ranges footer_w min 0.416}] \
        [outcome footer_42 {set ranges footer_w min 0.42}]
} -result {{spec: ranges.footer_w.min: W is 0.415 um, under 0.42 um} ok}

# --- corners and rows -----------------------------------------------------------------------------

test spec-corners {a corner's name, process and temperature agree} -body {
    list [outcome tt27 {set corners tt27 {process tt temp 27}}] \
        [outcome process {set corners ss_27 process tt}] \
        [outcome minus {set corners ss_m40 temp 40}] \
        [outcome real_temp {set corners ss_m40 temp -40.0}]
} -result [list {spec: corners.tt27: not a corner name (process_temp, e.g. tt_27 or ss_m40)} \
               {spec: corners.ss_27.process: 'tt' is not the process of the name (ss)} \
               {spec: corners.ss_m40.temp: 40 is not the temperature of the name (-40)} ok]

test spec-row-sense {sense is min, max or stretch; a limit only for min and max} -body {
    list [outcome least {set rows hold_snm sense least}] \
        [outcome stretch_limit {set rows cell_area limit 5}] \
        [outcome min_no_limit {set rows hold_snm limit {}}] \
        [outcome stretch_row {set rows hold_snm sense stretch} {set rows hold_snm limit {}}]
} -result [list {spec: rows.hold_snm.sense: 'least' is not min, max or stretch} \
               {spec: rows.cell_area.limit: a stretch row has no limit, '5' given} \
               {spec: rows.hold_snm.limit: '' is not a number} ok]

test spec-row-samples {samples is an integer of 0 or more} -body {
    list [outcome samples_neg {set rows hold_snm samples -1}] \
        [outcome samples_0 {set rows hold_snm_mc samples 0}]
} -result {{spec: rows.hold_snm.samples: -1 is below 0} ok}

test spec-row-corners-check {a row names defined corners; only a layout figure has none} -body {
    list [outcome xx {set rows pattern corners {tt_27 xx_1}}] \
        [outcome twice {set rows pattern corners {tt_27 tt_27}}] \
        [outcome none {set rows pattern corners {}}] [outcome all {set rows pattern corners all}] \
        [outcome area_all {set rows cell_area corners all}]
} -result [list {spec: rows.pattern.corners: 'xx_1' is not in corners} \
               {spec: rows.pattern.corners: tt_27 given twice} \
               {spec: rows.pattern.corners: empty, which only a layout figure (.area_um2) may be} \
               ok ok]

test spec-row-figure {a figure is bench.figure} -body {
    list [outcome one_name {set rows hold_snm figure hold_snm}] \
        [outcome three_names {set rows hold_snm figure hold_snm.snm.mv}]
} -result [list {spec: rows.hold_snm.figure: 'hold_snm' is not of the form bench.figure} \
               {spec: rows.hold_snm.figure: 'hold_snm.snm.mv' is not of the form bench.figure}]

# --- nothing written ------------------------------------------------------------------------------

# The places Drovel writes are watched, not the whole of build/, where other test files write at
# the same time.
test spec-writes-nothing {a failing read and a good read leave tmp and Drovel's outputs as they\
        were} -body {
    set d $good
    set bad [makeFile [dict set d ranges footer_w min 0.416] spec_late_fault.dict]
    set dirs [list [temporaryDirectory] [file join $::root build drovel] \
        [file join $::root design] [file join $::root doc] [file join $::root tests faults]]
    set before [lmap d $dirs { files $d }]
    set rc [catch {spec::read $bad}]
    spec::read $committed
    set after [lmap d $dirs { files $d }]
    list $rc [expr {$before eq $after}] [expr {[llength [lindex $before 0]] > 0}]
} -result {1 1 1}

# --- worst corner ---------------------------------------------------------------------------------

test spec-worst-orders {the worst of unequal values is the same in both orders} -body {
    list [spec::worst $good hold_snm_mc {tt_27 70 ff_125 55 fs_125 62}] \
        [spec::worst $good hold_snm_mc {fs_125 62 ff_125 55 tt_27 70}] \
        [spec::worst $good pattern {tt_27 0 ss_125 2 ff_m40 1}] \
        [spec::worst $good pattern {ff_m40 1 ss_125 2 tt_27 0}]
} -result {{ff_125 55} {ff_125 55} {ss_125 2} {ss_125 2}}

test spec-worst-ties {a tie keeps the corner that comes first in the dict's corners} -body {
    list [spec::worst $good hold_snm_mc {fs_125 55 ff_125 55 tt_27 70}] \
        [spec::worst $good hold_snm_mc {fs_125 61 ff_125 60 tt_27 60}] \
        [spec::worst $good pattern {ff_m40 1 ss_125 1 tt_27 0}]
} -result {{ff_125 55} {tt_27 60} {ss_125 1}}

test spec-worst-errors {a stretch row, a missing, extra or garbled value, no values} -body {
    lmap {row values} {
        cell_area   {tt_27 1}
        hold_snm_mc {tt_27 70 ff_125 55}
        hold_snm_mc {tt_27 70 ff_125 55 fs_125 62 ss_27 1}
        hold_snm_mc {tt_27 7.0.1 ff_125 55 fs_125 62}
        hold_snm_mc {}
        nosuch      {tt_27 1}
    } { catch {spec::worst $good $row $values} msg; set msg }
} -result [list {spec: rows.cell_area: a stretch row has no worst corner} \
               {spec: rows.hold_snm_mc: no value at fs_125} \
               {spec: rows.hold_snm_mc: ss_27 is not a corner of the row} \
               {spec: rows.hold_snm_mc: '7.0.1' is not a number at tt_27} \
               {spec: rows.hold_snm_mc: no values given} {spec: rows.nosuch: no such row}]

# --- drift from sign-off --------------------------------------------------------------------------

test spec-toml-read {the locked limits read as 15 corners and 12 rows} -body {
    set t [toml::read $locked]
    list [dict get $t kit] [llength [dict get $t corner]] [llength [dict get $t spec]] \
        [dict get [lindex [dict get $t corner] 3] params]
} -result {sky130 15 12 {vret 0.9}}

test spec-toml-values {strings, numbers, booleans, arrays, inline tables and comments} -body {
    toml::parse [join {
        {# a comment}
        {a = "x # y"  # after the value}
        {b = ["p", "q\"r", ]}
        {c = {vret = 0.9, n = -3, ok = true}}
        {[[t]]}
        {d = 1e-3}
        {[[t]]}
        {d = false}
    } \n]
} -result {a {x # y} b {p q\"r} c {vret 0.9 n -3 ok true} t {{d 1e-3} {d false}}}

test spec-toml-garbled {a line the reader can't parse is an error naming its line} -body {
    set f [open $locked]
    set lines [split [read $f] \n]
    close $f
    set n [lsearch $lines {max = 0.25}]
    lset lines $n {max = 0.2.5}
    set path [makeFile [join $lines \n] garbled_limits.toml]
    set want "toml: $path:[incr n]: can't parse: max = 0.2.5 (not a value: 0.2.5)"
    list [catch {toml::read $path} msg] [expr {$msg eq $want}] \
        [catch {toml::parse {[corner]}}] [catch {toml::parse "a = \[\n\"b\"\]"}]
} -result {1 1 1 1}

test spec-toml-line {the garbled line is named by its number} -body {
    set text "kind = \"analog\"\n\n# note\nkit = sky130\n"
    catch {toml::parse $text limits} msg
    set msg
} -result {toml: limits:4: can't parse: kit = sky130 (not a value: sky130)}

test spec-drift {the dict's rows, limits and corners equal the locked limits} -body {
    drift $good [toml::read $locked]
} -result {}

test spec-drift-limit {a dict with one limit changed fails the comparison} -body {
    set d $good
    dict set d rows write_margin limit 290
    drift $d [toml::read $locked]
} -result {{write_margin.limit: '290' in the dict, '300' in the limits}}

test spec-drift-catches {changed corners, samples, vret or temperature, a lost row} -body {
    set limits [toml::read $locked]
    lmap edit {
        {set rows hold_snm corners {tt_27}}
        {set rows hold_snm_mc samples 0}
        {set vret 0.8}
        {set corners tt_125 temp 120}
        {unset rows pattern}
    } {
        set d $good
        dict {*}[linsert $edit 1 d]
        lsort -unique [lmap line [drift $d $limits] { lindex [split $line :] 0 }]
    }
} -result {hold_snm.corners hold_snm_mc.samples vret corners.tt_125.temp pattern}

test spec-drift-default {a Monte Carlo row without corners in the limits is at the first tt} -body {
    set limits [toml::read $locked]
    set specs [dict get $limits spec]
    set n [lsearch -index 1 $specs hold_snm_mc]
    lset specs $n [dict remove [lindex $specs $n] corners]
    dict set limits spec $specs
    lmap corners {tt_m40 tt_27} {
        set d $good
        dict set d rows hold_snm_mc corners $corners
        llength [drift $d $limits]
    }
} -result {0 1}

test spec-corner {a corner of the dict as the runner takes it; a corner it lacks is refused} -body {
    set c [spec::corner $good fs_m40]
    list [dict get $c name] [dict get $c process] [dict get $c temp] [dict get $c vdd] \
        [dict get $c params] [catch {spec::corner $good tt_85} msg] $msg
} -result {fs_m40 fs -40 1.8 {vret 0.9} 1 {spec: corners.tt_85: no such corner}}

cleanupTests
