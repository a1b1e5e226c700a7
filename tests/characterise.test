# ==================================================================================================
# characterise.test -- the array's runs, checks and section of the characterisation
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
foreach name {spec ngspice leakage fit leak record netlist sweep characterise} {
    source [file join $::root drovel lib $name.tcl]
}
leakage::load_fit

set cases [file join $::root tests cases]
set spec  [spec::read [file join $::root spec bcam16.dict]]
lassign [leak::sizing [file join $::root design sizing.tcl]] sizes footer

# --- recorded figures -----------------------------------------------------------------------------

# figures of one leakage run of the array at the levels of bench/leakage.sp, with CHANGES
proc leak_figures {standby_pa {changes {}}} {
    set f [dict create standby_ratio [expr {$standby_pa / 800.0}] \
        standby_na [expr {$standby_pa / 1000.0}] standby_pa $standby_pa idle_pa 800.0 \
        periphery_standby_pa 1.0 periphery_idle_pa 140.0 lost_bits 0 floating_ml 0 \
        standby_vdd_v 0.9 standby_bl_v 0.9 standby_wake_v 0 standby_mlpre_b_v 0.9 \
        standby_se_v 0 standby_s_wl_v 0 idle_vdd_v 1.8 idle_bl_v 1.8 idle_wake_v 1.8 \
        idle_mlpre_b_v 0 idle_se_v 0 idle_s_wl_v 0]
    return [dict merge $f $changes]
}

# hand figures of leakage::array's form, in A
proc leak_hand {standby_pa} {
    set s [expr {$standby_pa * 1e-12}]
    return [dict create ratio [expr {$standby_pa / 800.0}] \
        standby [dict create total $s periphery 0.9e-12] \
        idle [dict create total 800e-12 periphery 150e-12]]
}

# the array's part of drovel size's result, every figure recorded, with CHANGES {path value ...}
proc array_result {{changes {}}} {
    global spec
    set a [dict create leakage {} trips {} drives {} search {}]
    set i 0
    foreach c [spec::row_corners $spec standby_current] {
        set pa [expr {6.5 * (1 + $i)}]
        dict set a leakage $c [dict create figures [leak_figures $pa] hand [leak_hand $pa] \
            error 0.45 dir /runs/array_leak_f_$c.1.[incr i]]
    }
    set i 0
    foreach c [dict keys [dict get $spec corners]] {
        incr i
        dict set a trips $c [dict create figures [list trip_mv [expr {780.0 + $i}] \
            trip_low_mv [expr {740.0 + $i}]] dir /runs/sense_trip_f_$c.1.$i]
        dict set a drives $c [dict create figures [list sl_ns [expr {0.30 + 0.01 * $i}] \
            slb_ns [expr {0.31 + 0.01 * $i}]] dir /runs/sl_drive_f_$c.1.$i]
    }
    dict set a search ss_125 [dict create \
        search {delay_ns 0.846 g_ns 0.437} \
        stack {stack_ua 100.14 g_v 1.5465 ml_v 1.30115 q_v 0.0 qb_v 1.8} \
        cap {c_ml_ff 21.13 off_na 0.41} trip_mv 802.3 hand_ns 0.2105 bench_ns 0.409 \
        ratio 0.5147 search_dir /runs/search_f_ss_125.1.1 \
        stack_dir /runs/search_stack_f_ss_125.1.2 cap_dir /runs/ml_cap_f_ss_125.1.3]
    foreach {path value} $changes { dict set a {*}$path $value }
    return $a
}

# text of the array's section for the array figures A
proc section {a} {
    global spec
    return [join [characterise::array_section $spec [dict create array $a] 8] \n]
}

# the table row of CORNER in TEXT, below the heading HEAD
proc row {text head corner} {
    set at [string first $head $text]
    if {$at < 0} { error "no heading $head" }
    regexp -line -start $at "^\\| $corner \\|.*\$" $text line
    return $line
}

# --- the section ----------------------------------------------------------------------------------

test characterise-array-text {the array's section from recorded figures: its three parts, one row
        a corner with its run, the hand figure with ln beside each leakage figure} -body {
    set text [section [array_result]]
    set leak [row $text "### 8.1" tt_125]
    list [regexp -all -line {^### 8\.[123] } $text] \
        [string match "| tt_125 | 0.0163 | 0.0163 (0.00) | 13.0 | 0.0130 | 13.0 (0.00) | 800 |\
            800 (0.00) | 1.00 (7.7%) | 0.900 (-0.11) | 140 (17.5%) | 150 (0.07) | 0 | 0 | 0.45 |\
            array_leak_f_tt_125.1.2 |" $leak] \
        [llength [regexp -all -inline -line {^\| [a-z]{2}_m?\d+ \| [\d.]+ \| [\d.]+ \| sense_trip} \
            $text]] \
        [llength [regexp -all -inline -line {^\| [a-z]{2}_m?\d+ \| [\d.]+ \| [\d.]+ \| sl_drive} \
            $text]] \
        [regexp {\| hand / bench \| 0\.51 \| - \|} $text] \
        [regexp {Rows of the specification after extraction\*, section 1} $text]
} -result {3 1 15 15 1 1}

test characterise-array-levels {the input levels of both points are read from the runs} -body {
    set text [section [array_result]]
    set other [section [array_result {{leakage tt_27 figures standby_mlpre_b_v} 0.0
        {leakage tt_125 figures standby_mlpre_b_v} 0.0 {leakage ff_125 figures standby_mlpre_b_v}
        0.0 {leakage fs_125 figures standby_mlpre_b_v} 0.0
        {leakage sf_125 figures standby_mlpre_b_v} 0.0}]]
    list [regexp {In standby vdd, bl, blb and mlpre_b sit at 0\.9 V and wake, se, s and wl at 0 V\.\
            In idle vdd, bl, blb and wake sit at 1\.8 V and mlpre_b, se, s and wl at 0 V\.} $text] \
        [regexp {In standby vdd, bl and blb sit at 0\.9 V and wake, mlpre_b, se, s and wl at 0 V\.}\
            $other]
} -result {1 1}

test characterise-array-levels-differ {levels that differ between corners are an error} -body {
    section [array_result {{leakage ff_125 figures idle_wake_v} 1.7}]
} -returnCodes error -result {characterise: idle_wake_v of the array's leakage runs is 1.8 V at\
    tt_27 and 1.7 at ff_125}

test characterise-array-greatest {the greatest standby current and periphery share are picked,
        with unequal values in either order} -body {
    set one [array_result {{leakage tt_27 figures standby_na} 0.050
        {leakage ff_125 figures standby_na} 0.040 {leakage tt_27 figures periphery_standby_pa} 2.0
        {leakage ff_125 figures periphery_standby_pa} 3.0}]
    set two [array_result {{leakage tt_27 figures standby_na} 0.040
        {leakage ff_125 figures standby_na} 0.050 {leakage tt_27 figures periphery_standby_pa} 3.0
        {leakage ff_125 figures periphery_standby_pa} 2.0}]
    set out {}
    foreach a [list $one $two] {
        regexp {is greatest at (\S+), (\S+) nA\. The periphery draws at most (\S+) pA in standby\
            \(at (\S+)\)} [section $a] -> c v p pc
        lappend out $c $v $p $pc
    }
    set out
} -result {tt_27 0.0500 3.00 ff_125 ff_125 0.0500 3.00 tt_27}

test characterise-array-trip-drive {the least and greatest trip point and drop, and the slowest
        and fastest line, with unequal values in either order} -body {
    set one [array_result {{trips ss_m40 figures trip_mv} 700.0 {trips ff_m40 figures trip_mv} 900.0
        {drives fs_125 figures slb_ns} 0.90 {drives tt_m40 figures sl_ns} 0.10}]
    set two [array_result {{trips ss_m40 figures trip_mv} 900.0 {trips ff_m40 figures trip_mv} 700.0
        {drives fs_125 figures slb_ns} 0.10 {drives tt_m40 figures sl_ns} 0.90}]
    set out {}
    foreach a [list $one $two] {
        set text [section $a]
        regexp {trip point lies between (\S+) mV \((\S+)\) and (\S+) mV \((\S+)\)\. A supply 0\.1 V\
            lower lowers it by (\S+) mV \((\S+)\) to (\S+) mV \((\S+)\)} $text -> a b c d e f g h
        regexp {slowest rise is (\S+) ns \(([^)]*)\), the fastest (\S+) ns \(([^)]*)\)} $text -> i j k l
        lappend out [list $a $b $c $d $e $f $g $h $i $j $k $l]
    }
    set out
} -result {{700.0 ss_m40 900.0 ff_m40 -44.0 ss_m40 153.0 ff_m40 0.900 {slb at fs_125} 0.100\
    {sl at tt_m40}} {700.0 ff_m40 900.0 ss_m40 -47.0 ff_m40 156.0 ss_m40 0.900 {sl at tt_m40}\
    0.100 {slb at fs_125}}}

test characterise-array-beyond {a hand figure beyond the stated error is named with its corner,
        just past it, and one at it is not} -body {
    set at [expr {13.0 * exp(0.45) * 0.9999}]
    set past [expr {13.0 * exp(0.45) * 1.0002}]
    set out {}
    foreach v [list $at $past] {
        set a [array_result [list {leakage tt_125 hand standby total} [expr {$v * 1e-12}]]]
        lappend out [regexp {lies within the stated error for every figure} [section $a]] \
            [regexp {beyond the stated error for standby at tt_125 \(0\.45\)} [section $a]]
    }
    set out
} -result {1 0 0 1}

test characterise-array-garbled {a missing or garbled figure of the array fails} -body {
    set missing [array_result]
    dict unset missing leakage tt_125 figures standby_na
    set out [list [catch {section $missing} a] [string match "*standby_na*" $a]]
    foreach change {{{leakage tt_27 figures idle_pa} x1.0} {{trips tt_27 figures trip_mv} 7.8.0}
                    {{leakage fs_125 figures periphery_idle_pa} 0}} {
        lappend out [catch {section [array_result $change]}]
    }
    set out
} -result {1 1 1 1 1}

test characterise-periphery-table {every device of the dict's periphery is listed with its sizes
        and state; a device with no known state fails} -body {
    set text [section [array_result]]
    lassign [leakage::periphery_device [dict get $spec periphery] sl_driver drive_p] flavour w l nf
    set other $spec
    dict set other periphery ml_sense keeper {flavour pfet_01v8_hvt w 0.42 l 1.0 nf 1}
    list [regexp -all -line {^\| (ml_sense|sl_driver) \|} $text] \
        [expr {"| sl_driver | drive_p | mdsl_p, mdslb_p | $flavour | [spec::snap $w] |\
            [spec::snap $l] | $nf | off |" in [split $text \n]}] \
        [catch {characterise::array_section $other [dict create array [array_result]] 8} msg] $msg
} -result {14 1 1 {characterise: no state in standby is known for ml_sense keeper}}

test characterise-runs-array {the Runs section counts the array's runs and is numbered after the
        array's} -body {
    set result [dict create array [array_result] tally {} wall_seconds 60.0 workers 2]
    set text [join [characterise::runs $result 9] \n]
    list [regexp {^\n## 9\. Runs} $text] [regexp {holds the array's 38 runs: the leakage deck at 5\
        corners, the sense's trip point at 15, the sl driver's rise at 15, and the search, the\
        search stack and the match line's capacitance at 1\.} $text]
} -result {1 1}

# --- the checks -----------------------------------------------------------------------------------

test characterise-lost-bits {a leakage run that lost one bit or left one ml floating stops the
        sizing, naming the corner; none passes} -body {
    list [sweep::array_leak_check tt_27 {lost_bits 0 floating_ml 0} /r/a.1] \
        [catch {sweep::array_leak_check fs_125 {lost_bits 1 floating_ml 0} /r/a.2} a] $a \
        [catch {sweep::array_leak_check ff_125 {lost_bits 0 floating_ml 1} /r/a.3} b] $b \
        [catch {sweep::array_leak_check tt_27 {lost_bits nan floating_ml 0} /r/a.4} c] $c
} -result {{} 1 {sweep: the array's leakage run at fs_125 is void: 1 cell(s) lost their stored bit\
    (run a.2)} 1 {sweep: the array's leakage run at ff_125 is void: 1 match line(s) floated off\
    their rail (run a.3)} 1 {sweep: lost_bits 'nan' of the array at tt_27}}

test characterise-search-factor {the hand time and the bench's agree within a factor of 2 either
        way: at the factor it passes, just past it it stops the sizing} -body {
    set out {}
    foreach {hand bench} {2.0 1.0 1.0 2.0 2.002 1.0 1.0 2.002} {
        lappend out [catch {sweep::search_check ss_125 $hand $bench} msg]
    }
    lappend out $msg [catch {sweep::search_check ss_125 0.3 -0.1} msg] $msg \
        [catch {sweep::search_check ss_125 0.3x 0.4}]
} -result {0 0 1 1 {sweep: the hand time of the match line's fall at ss_125, 1.000 ns, and the\
    search bench's delay_ns - g_ns, 2.002 ns, differ by more than a factor of 2 (ratio 0.500)} 1\
    {sweep: delay_ns - g_ns '-0.1' at ss_125 is not a time above 0} 1}

test characterise-ml-fall {the hand time is C_ml (vdd - trip) / I_stack; a garbled or missing
        figure, or a trip over vdd, fails} -body {
    list [format %.4f [sweep::ml_fall 20.0 1.8 800.0 100.0]] \
        [catch {sweep::ml_fall 20.0 1.8 800.0 0}] [catch {sweep::ml_fall 20.0 1.8 800.0 ""}] \
        [catch {sweep::ml_fall 2.0.0 1.8 800.0 100.0}] \
        [catch {sweep::ml_fall 20.0 1.8 1900.0 100.0} msg] $msg
} -result {0.2000 1 1 1 1 {sweep: the trip point 1900.0 mV is not under vdd 1.8 V}}

# --- the array's figures --------------------------------------------------------------------------

# what each array deck prints, as bench/*.sp print it
set printed {
    sense_trip   "frac_nom = 4.4e-01\nfrac_low = 4.5e-01\ntrip_mv = 802.296\ntrip_low_mv = 764.796\n"
    sl_drive     "vdd_v = 1.8\nt_se = 1.05e-09\nsl_ns = 0.417073\nslb_ns = 0.41707\n"
    search       "delay_ns = 0.846\ng_ns = 0.437\n"
    search_stack "stack_ua = 100.1421\ng_v = 1.546539\nml_v = 1.30115\nq_v = 1.57e-08\nqb_v = 1.8\n"
    ml_cap       "v_start = 1.8\ni_mid = 2.1e-06\nc_ml_ff = 21.12953\noff_na = 0.41\n"
}

test characterise-figures {each array deck's figures are read once each} -body {
    set out {}
    dict for {bench text} $printed {
        lappend out [sweep::array_figures $spec $bench $text /run]
    }
    set out
} -result {{trip_mv 802.296 trip_low_mv 764.796} {sl_ns 0.417073 slb_ns 0.41707}\
    {delay_ns 0.846 g_ns 0.437} {stack_ua 100.1421 g_v 1.546539 ml_v 1.30115 q_v 1.57e-8 qb_v 1.8}\
    {c_ml_ff 21.12953 off_na 0.41}}

test characterise-figures-garbled {a garbled, missing or repeated figure of an array deck fails,
        and so does a search stack whose cell did not hold q = 0} -body {
    set trip [dict get $printed sense_trip]
    set stack [dict get $printed search_stack]
    list [catch {sweep::array_figures $spec sense_trip [string map {802.296 80.2.296} $trip] /r} a] \
        [string match "*sense_trip in /r*garbled*" $a] \
        [catch {sweep::array_figures $spec sense_trip [string map {"trip_low_mv = 764.796\n" ""} \
            $trip] /r} b] [string match "*no figure trip_low_mv*" $b] \
        [catch {sweep::array_figures $spec sl_drive "sl_ns = 0.4\nslb_ns = 0.4\nsl_ns = 0.4\n" /r} c] \
        [string match "*sl_ns was printed 2 times*" $c] \
        [catch {sweep::array_figures $spec search "" /r}] \
        [catch {sweep::array_figures $spec search_stack [string map {"qb_v = 1.8" "qb_v = 1.6"} \
            $stack] /r} d] [string match "*holds 1.600 V from qb to q, under 90% of vdd" $d] \
        [catch {sweep::array_figures $spec array_leak "standby_ratio = 0.008\n" /r} e] \
        [string match "*no figure standby_na*" $e]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# --- the decks on the schematic -------------------------------------------------------------------

set deck_base [file join $::root build tests characterise]
file delete -force $deck_base
set array_netlist [netlist::array [file join $::root design sizing.tcl] [file join $deck_base array]]
set array_text [ngspice::read_file $array_netlist]

# figures of DECK at tt_27 on the array's netlist with MAP applied to its text
proc deck_run {deck {map {}}} {
    global deck_base array_text
    set path [file join $deck_base cells_[incr ::deck_runs].spice]
    set f [open $path w]
    puts -nonewline $f [string map $map $array_text]
    close $f
    return [ngspice::simulate [file join $::root bench $deck] $path [ngspice::corner tt_27] \
        [file join $deck_base runs]]
}

test characterise-sense-trip-deck {the trip deck gives both trip points between the rails; with no
        ml_sense, or a sense whose match never rises, it fails} -body {
    set v [deck_run sense_trip.sp]
    set trip [lindex [ngspice::figure $v trip_mv 1] 0]
    set low [lindex [ngspice::figure $v trip_low_mv 1] 0]
    list [expr {$trip > 300 && $trip < 1500 && $low < $trip}] \
        [catch {deck_run sense_trip.sp {".subckt ml_sense " ".subckt no_sense "}} a] \
        [string match "*ngspice failed*" $a] \
        [catch {deck_run sense_trip.sp {"Xmmatch_p match ml_b vdd vdd" "Xmmatch_p match vdd vdd vdd"}} b] \
        [string match "*the measure frac_nom failed*" $b]
} -result {1 1 1 1 1}

test characterise-sl-drive-deck {the drive deck gives both lines' rise; with no column, or a driver
        whose sl pull-up never turns on, it fails} -body {
    set v [deck_run sl_drive.sp]
    set sl [lindex [ngspice::figure $v sl_ns 1] 0]
    set slb [lindex [ngspice::figure $v slb_ns 1] 0]
    list [expr {$sl > 0.05 && $sl < 2 && $slb > 0.05 && $slb < 2}] \
        [catch {deck_run sl_drive.sp {".subckt bcam_column " ".subckt no_column "}} a] \
        [string match "*ngspice failed*" $a] \
        [catch {deck_run sl_drive.sp {"Xmdsl_p sl sl_b vdd vdd" "Xmdsl_p sl vdd vdd vdd"}} b] \
        [string match "*the measure t_sl failed*" $b]
} -result {1 1 1 1 1}

# --- requests and bound ---------------------------------------------------------------------------

test characterise-array-requests {the first round asks for the leakage deck at the corners of
        standby_current, the trip point and the drive at every corner and the search at ss_125;
        the bound adds the search stack and the capacitance} -body {
    set sweep::state(record) [dict create]
    set r [sweep::array_requests $spec]
    set benches {}
    foreach request $r { dict incr benches [lindex $request 1] }
    list [llength $r] $benches [lmap x [lsearch -all -inline -index 1 $r array_leak] {lindex $x 2}] \
        [lindex [sweep::array_bound $spec] 0]
} -result {36 {array_leak 5 sense_trip 15 sl_drive 15 search 1}\
    {tt_27 tt_125 ff_125 fs_125 sf_125} 38}

# --- the extracted array --------------------------------------------------------------------------

test characterise-extracted-check {the extracted array's m3 and precharge on ml[0] must be the
        pick's: a wrong width, a wrong model or a missing m3 fails} -body {
    set text [ngspice::read_file [file join $cases extracted_ml0.spice]]
    set periphery [dict get $spec periphery]
    set wide $sizes
    dict set wide m3 {nfet_01v8_lvt 0.84 0.15 1}
    set flavour $sizes
    dict set flavour m3 {nfet_01v8 0.42 0.15 1}
    set short [regsub -line {^X15 .*$} $text ""]
    list [sweep::extracted_check $text $sizes $periphery case] \
        [catch {sweep::extracted_check $text $wide $periphery case} a] \
        [string match "*its m3 on ml\\\[0\\\] is 16 device(s) of 6.720 um in all, against 16 of\
            nfet_01v8_lvt, 1 x 0.84 um*" $a] \
        [catch {sweep::extracted_check $text $flavour $periphery case} b] \
        [string match "*(sky130_fd_pr__nfet_01v8_lvt L 0.15)*" $b] \
        [catch {sweep::extracted_check $short $sizes $periphery case} c] \
        [string match "*is 15 device(s) of 6.300 um*" $c]
} -result {{} 1 1 1 1 1 1}

test characterise-add-port {ml[0] becomes the last port of the array; a net on no element, a port
        already there or a missing cell fails} -body {
    set text ".subckt top a b\nX1 a n1 b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    list [lindex [split [netlist::add_port $text top n1] \n] 0] \
        [catch {netlist::add_port $text top n2} a] $a \
        [catch {netlist::add_port $text top a} b] $b \
        [catch {netlist::add_port $text other n1} c] $c
} -result {{.subckt top a b n1} 1 {netlist: no element of top is on n2} 1\
    {netlist: a is a port of top already} 1 {netlist: 0 definitions of .subckt other}}

test characterise-empty-subckt {an empty subcircuit is found, a full one is not} -body {
    netlist::empty_subckts ".subckt a x\n* nothing\n.ends\n.subckt b x\nR1 x 0 1\n.ends\n"
} -result a

cleanupTests
