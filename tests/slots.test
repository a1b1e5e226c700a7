# ==================================================================================================
# slots.test -- machine-wide ngspice slots, their count and their locks
# ==================================================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $::root drovel lib slots.tcl]

set slot_dir [file join [temporaryDirectory] slots]
file delete -force $slot_dir
set ::env(DROVEL_SLOTS) $slot_dir
set gib [expr {1024 ** 3}]
set array [expr {5 * $gib / 2}]

# --- helpers --------------------------------------------------------------------------------------

# every handle of LIST given back
proc give_all {handles} {
    foreach h $handles { slots::give $h }
}

# slots free once they reach WANT, polled at most TRIES times; the last count otherwise
proc free_reaching {want {tries 100}} {
    for {set i 0} {$i < $tries} {incr i} {
        set n [slots::free]
        if {$n == $want} { break }
        after 50
    }
    return $n
}

# folder holding only links to the commands NAMES, for a PATH that lacks the others
proc bin_with {folder names} {
    file delete -force $folder
    file mkdir $folder
    foreach name $names { file link -symbolic [file join $folder $name] [slots::command $name] }
    return $folder
}

# --- count ----------------------------------------------------------------------------------------

test slots-count-memory {memory for exactly N array slots gives N, one byte under gives N - 1} \
        -body {
    set count_exact [expr {4 * $gib + 6 * $array}]
    list [slots::count 64 $count_exact array] [slots::count 64 [expr {$count_exact - 1}] array] \
        [slots::count 64 [expr {4 * $gib + $array}] array] \
        [slots::count 64 [expr {4 * $gib + $array - 1}] array]
} -result {6 5 1 1}

test slots-count-cores {the least of cores and memory, in both orders and at the cores'\
        limit} -body {
    set count_six [expr {4 * $gib + 6 * $array}]
    list [slots::count 2 $count_six array] [slots::count 5 $count_six array] \
        [slots::count 6 $count_six array] [slots::count 7 $count_six array] \
        [slots::count 8 [expr {4 * $gib + 3 * $array}] array]
} -result {2 5 6 6 3}

test slots-count-kinds {a column run takes 1 GiB and a cell run 0.5 GiB, exactly N and one byte\
        under; the array's is the default} -body {
    set column_ten [expr {4 * $gib + 10 * $gib}]
    list [slots::count 64 $column_ten column] [slots::count 64 [expr {$column_ten - 1}] column] \
        [slots::count 64 $column_ten cell] [slots::count 64 [expr {$column_ten - 1}] cell] \
        [slots::count 64 $column_ten]
} -result {10 9 20 19 4}

test slots-count-machine {8 cores and 23 GiB run 8 cell or column runs at once and 7 array runs} \
        -body {
    set memory [expr {23 * $gib}]
    list [slots::count 8 $memory cell] [slots::count 8 $memory column] \
        [slots::count 8 $memory array]
} -result {8 8 7}

test slots-count-kind-unknown {a kind of run that has no slot size is an error} -body {
    slots::count 8 [expr {23 * $gib}] bitcell
} -returnCodes error -result {slots: no kind of run 'bitcell' (one of cell, column, array)}

test slots-count-least {too little memory still gives one slot} -body {
    list [slots::count 8 1] [slots::count 8 [expr {4 * $gib}]] [slots::count 1 [expr {64 * $gib}]]
} -result {1 1 1}

test slots-count-garbled {a garbled or missing count of cores or memory is an error} -body {
    set count_mem [expr {22 * $gib}]
    list [catch {slots::count "" $count_mem}] [catch {slots::count 8.5 $count_mem}] \
        [catch {slots::count 0 $count_mem}] [catch {slots::count eight $count_mem}] \
        [catch {slots::count 8 ""}] [catch {slots::count 8 22G}] [catch {slots::count 8 -1}] \
        [catch {slots::count 8 0}]
} -result {1 1 1 1 1 1 1 1}

# --- machine inputs -------------------------------------------------------------------------------

test slots-meminfo {MemTotal in kB is read as bytes} -body {
    slots::memory [makeFile "MemFree:  1000 kB\nMemTotal:       24682300 kB\nSwapTotal: 0 kB" \
                       meminfo_good]
} -result 25274675200

test slots-meminfo-garbled {a garbled, missing or absent MemTotal is an error, never one\
        slot} -body {
    set meminfo_codes {}
    foreach {meminfo_name meminfo_text} {
        meminfo_lots  "MemTotal:       lots kB"
        meminfo_mb    "MemTotal:       24103 MB"
        meminfo_zero  "MemTotal:       0 kB"
        meminfo_none  "MemFree:        1000 kB"
        meminfo_empty ""
    } {
        lappend meminfo_codes [catch {slots::memory [makeFile $meminfo_text $meminfo_name]}]
    }
    lappend meminfo_codes [catch {slots::memory [file join [temporaryDirectory] no_meminfo]}]
    catch {slots::memory [makeFile "MemTotal:       lots kB" meminfo_lots]} meminfo_msg
    list $meminfo_codes \
        [string match "slots: *meminfo_lots has no MemTotal line in kB" $meminfo_msg]
} -result {{1 1 1 1 1 1} 1}

test slots-machine {cores from nproc and the total from the count of this machine} -body {
    set machine_cores [slots::cores]
    list [expr {$machine_cores == [string trim [exec nproc]]}] \
        [expr {[slots::total] == [slots::count $machine_cores [slots::memory]]}] \
        [expr {[slots::total] >= 1}]
} -result {1 1 1}

test slots-no-nproc {a missing nproc is an error} -setup {
    set nproc_path $::env(PATH)
    set ::env(PATH) [bin_with [file join [temporaryDirectory] bin_none] {}]
} -body {
    slots::cores
} -cleanup {
    set ::env(PATH) $nproc_path
} -returnCodes error -result {slots: no nproc command on PATH}

test slots-nproc-garbled {nproc printing other than a count of cores is an error} -setup {
    set garbled_path $::env(PATH)
    set garbled_bin [bin_with [file join [temporaryDirectory] bin_garbled] {}]
    set garbled_file [open [file join $garbled_bin nproc] w]
    puts $garbled_file "#!/bin/sh\necho eight"
    close $garbled_file
    file attributes [file join $garbled_bin nproc] -permissions 0755
    set ::env(PATH) $garbled_bin
} -body {
    slots::cores
} -cleanup {
    set ::env(PATH) $garbled_path
} -returnCodes error -result {slots: nproc printed 'eight', not a count of cores}

# --- folder ---------------------------------------------------------------------------------------

test slots-folder {DROVEL_SLOTS names the folder, else the machine's own} -setup {
    set folder_saved $::env(DROVEL_SLOTS)
} -body {
    set folder_ours [slots::folder]
    unset ::env(DROVEL_SLOTS)
    list [expr {$folder_ours eq [file normalize $slot_dir]}] [slots::folder]
} -cleanup {
    set ::env(DROVEL_SLOTS) $folder_saved
} -result {1 /var/tmp/drovel-slots}

test slots-files {a new folder is open to all and sticky, and holds every slot file} -body {
    set files_made [slots::files]
    set files_want {}
    for {set i 0} {$i < [slots::total]} {incr i} {
        lappend files_want [file join $slot_dir slot.$i]
    }
    list [format %o [expr {[file attributes $slot_dir -permissions] & 07777}]] \
        [expr {$files_made eq $files_want}] \
        [expr {[lsort [glob -directory $slot_dir *]] eq [lsort $files_want]}]
} -result {1777 1 1}

# --- take and give --------------------------------------------------------------------------------

test slots-take-all {every slot taken leaves none free, the next take gets none, one given back\
        frees exactly one} -setup {
    set all_handles {}
} -body {
    set all_total [slots::total]
    for {set i 0} {$i < $all_total} {incr i} {
        set h [slots::take]
        if {$h eq ""} { break }
        lappend all_handles $h
    }
    set all_result [list [expr {[llength $all_handles] == $all_total}] [slots::free] \
                        [slots::take]]
    slots::give [lindex $all_handles 0]
    set all_handles [lrange $all_handles 1 end]
    lappend all_result [slots::free]
    set h [slots::take]
    lappend all_handles $h
    lappend all_result [expr {$h ne ""}] [slots::take]
} -cleanup {
    give_all $all_handles
} -result {1 0 {} 1 1 {}}

test slots-give-all {every slot given back is free again} -body {
    set back_handles {}
    for {set i 0} {$i < [slots::total]} {incr i} { lappend back_handles [slots::take] }
    give_all $back_handles
    expr {[slots::free] == [slots::total]}
} -result 1

test slots-other-process {a slot locked by another process is busy} -setup {
    set other_file [file join $slot_dir slot.0]
    set other_chan [open |[list flock $other_file sh -c {echo $$; exec sleep 60} 2>@1] r]
    gets $other_chan other_pid
} -body {
    set other_handles {}
    set other_free [slots::free]
    for {set i 0} {$i < [slots::total]} {incr i} {
        set h [slots::take]
        if {$h ne ""} { lappend other_handles $h }
    }
    list [expr {$other_free == [slots::total] - 1}] \
        [expr {[llength $other_handles] == [slots::total] - 1}]
} -cleanup {
    give_all $other_handles
    exec kill $other_pid
    catch {close $other_chan}
} -result {1 1}

test slots-killed-holder {a slot held by a Tcl process that is killed is freed} -setup {
    set killed_script [makeFile [join [list \
        [list source [file join $::root drovel lib slots.tcl]] \
        {puts [expr {[slots::take] ne ""}]} \
        {flush stdout} \
        {vwait forever}] \n] killed_holder.tcl]
    set killed_chan [open |[list [info nameofexecutable] $killed_script 2>@1] r]
} -body {
    set killed_took [gets $killed_chan]
    set killed_held [slots::free]
    exec kill -KILL [pid $killed_chan]
    catch {close $killed_chan}
    list $killed_took [expr {$killed_held == [slots::total] - 1}] \
        [expr {[free_reaching [slots::total]] == [slots::total]}]
} -result {1 1 1}

test slots-wait {wait takes a free slot, and with none free fails after its tries naming the\
        folder} -setup {
    set wait_handles {}
} -body {
    lappend wait_handles [slots::wait 3 10]
    while {[set h [slots::take]] ne ""} { lappend wait_handles $h }
    list [expr {[llength $wait_handles] == [slots::total]}] \
        [catch {slots::wait 3 10} msg] $msg
} -cleanup {
    give_all $wait_handles
} -result [list 1 1 "slots: no slot of [file normalize $slot_dir] came free in 3 tries"]

test slots-no-flock {a missing flock command is an error, for take and for free} -setup {
    set flock_path $::env(PATH)
    set ::env(PATH) [bin_with [file join [temporaryDirectory] bin_nproc] nproc]
} -body {
    list [catch {slots::take} msg] $msg [catch {slots::free} msg] $msg
} -cleanup {
    set ::env(PATH) $flock_path
} -result {1 {slots: no flock command on PATH} 1 {slots: no flock command on PATH}}

# --- signoff's hold ------------------------------------------------------------------------------

test slots-hold {drovel slots --hold runs a command holding every free slot, {n} their number,
        and passes its exit code on} -body {
    set tool [file join $::root drovel bin drovel]
    set held_one [slots::take]
    set script {echo "n=$1"; tclsh "$2" slots --free; exit 3}
    set code [catch {exec [info nameofexecutable] $tool slots --hold sh -c $script sh {{n}} \
        $tool} out options]
    give_all [list $held_one]
    set printed [lrange [split [string trim $out] \n] 0 1]
    list $code [lindex [dict get $options -errorcode] 2] $printed [slots::free]
} -result [list 1 3 [list n=[expr {[slots::total] - 1}] 0] [slots::total]]

# --- clean-up -------------------------------------------------------------------------------------
foreach scratch {slots bin_none bin_nproc bin_garbled} {
    file delete -force [file join [temporaryDirectory] $scratch]
}

cleanupTests
