# ==================================================================================================
# slots.tcl -- machine-wide ngspice slots, sized by memory and cores
# ==================================================================================================

namespace eval slots {
    # memory of one run by the cell it simulates, its measured peak with margin, bytes
    # Peaks on the extracted cells: write margin and read SNM 37 MiB, hold SNM 155 MiB (its reference
    # pass 436 MiB), column leakage 361 MiB; on the extracted array, search 2.05 GiB and droop
    # 2.05 GiB (ss_125 and ff_125), the schematic array's leakage deck 1.81 GiB.
    variable slot_bytes    [dict create \
        cell   [expr {512 * 1024 ** 2}] \
        column [expr {1024 ** 3}] \
        array  [expr {5 * 1024 ** 3 / 2}]]
    # kind of the runs that Drovel and signoff make today, the largest of them
    variable kind          array
    # memory kept for the system and the sessions' own processes, bytes
    variable reserve_bytes [expr {4 * 1024 ** 3}]
    variable machine_dir   /var/tmp/drovel-slots
    variable meminfo       /proc/meminfo
    # exit status of flock when the slot is busy
    variable busy_status   75
    # tries of slots::wait and the pause between them, ms
    variable tries         7200
    variable pause_ms      500
}

# --- commands -------------------------------------------------------------------------------------

# full path of NAME on PATH
# PATH is searched on every call, not through auto_execok, whose cache outlives a change of PATH.
proc slots::command {name} {
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach dir [split $path :] {
        if {$dir eq ""} { continue }
        set exe [file join $dir $name]
        if {[file isfile $exe] && [file executable $exe]} { return $exe }
    }
    error "slots: no $name command on PATH"
}

# --- count ----------------------------------------------------------------------------------------

# slots for CORES and MEMORY bytes and runs of KIND: min(cores, floor((memory - reserve) /
# slot)), at least 1
proc slots::count {cores memory {kind ""}} {
    variable slot_bytes
    variable reserve_bytes
    if {$kind eq ""} { set kind $slots::kind }
    if {![dict exists $slot_bytes $kind]} {
        error "slots: no kind of run '$kind' (one of [join [dict keys $slot_bytes] {, }])"
    }
    if {![string is entier -strict $cores] || $cores < 1} {
        error "slots: '$cores' is not a count of cores"
    }
    if {![string is entier -strict $memory] || $memory < 1} {
        error "slots: '$memory' is not a memory size in bytes"
    }
    set by_memory [expr {($memory - $reserve_bytes) / [dict get $slot_bytes $kind]}]
    return [expr {max(1, min($cores, $by_memory))}]
}

# cores of this machine, from nproc
proc slots::cores {} {
    set exe [command nproc]
    if {[catch {exec $exe 2>@1} out]} { error "slots: nproc failed: $out" }
    set out [string trim $out]
    if {![string is entier -strict $out] || $out < 1} {
        error "slots: nproc printed '$out', not a count of cores"
    }
    return $out
}

# MemTotal of a meminfo file, bytes
proc slots::memory {{path ""}} {
    variable meminfo
    if {$path eq ""} { set path $meminfo }
    if {[catch {open $path} f]} { error "slots: can't read $path: $f" }
    set text [read $f]
    close $f
    if {![regexp -line {^MemTotal:\s+(\d+) kB\s*$} $text -> kib] || $kib < 1} {
        error "slots: $path has no MemTotal line in kB"
    }
    return [expr {$kib * 1024}]
}

# slots of this machine
proc slots::total {} {
    return [count [cores] [memory]]
}

# --- slot files -----------------------------------------------------------------------------------

# slot folder: $DROVEL_SLOTS, else the machine's own
proc slots::folder {} {
    variable machine_dir
    if {[info exists ::env(DROVEL_SLOTS)] && $::env(DROVEL_SLOTS) ne ""} {
        return [file normalize $::env(DROVEL_SLOTS)]
    }
    return $machine_dir
}

# slot files slot.0 ... slot.N-1, made when missing
# The folder is opened to every user and sticky, like /tmp, so that every session shares it. Its
# maker makes every slot file too: under fs.protected_regular, flock's O_CREAT open of a file in a
# sticky folder is refused when the file's owner is neither the opener nor the folder's owner.
proc slots::files {} {
    set dir [folder]
    if {![file isdirectory $dir]} {
        if {[catch {file mkdir $dir} msg]} { error "slots: can't make the slot folder $dir: $msg" }
        if {[file owned $dir]} { file attributes $dir -permissions 01777 }
    }
    set n [total]
    set files {}
    for {set i 0} {$i < $n} {incr i} {
        set file [file join $dir slot.$i]
        if {![file exists $file]} {
            if {[catch {close [open $file {WRONLY CREAT} 0644]} msg]} {
                error "slots: can't make $file: $msg"
            }
        }
        lappend files $file
    }
    return $files
}

# --- take and give --------------------------------------------------------------------------------

# handle of the slot FILE, or "" when another process holds it
# The lock is held by a child flock for as long as its pipe is open, so the slot is given back when
# its handle is closed or when the Tcl process that holds it dies.
# The child prints "taken" once it holds the lock and then waits on its stdin. flock exits at
# once with busy_status when the lock is held elsewhere, which reads as end of file.
proc slots::lock {file} {
    variable busy_status
    set exe [command flock]
    set holder {echo taken; exec cat}
    set chan [open |[list $exe -n -E $busy_status $file sh -c $holder 2>@1] r+]
    if {[gets $chan line] >= 0 && $line eq "taken"} { return $chan }
    set rest [read $chan]
    catch {close $chan} msg options
    set status [dict get $options -errorcode]
    if {$line eq "" && $rest eq "" && [lindex $status 0] eq "CHILDSTATUS"
            && [lindex $status 2] == $busy_status} {
        return ""
    }
    error "slots: flock on $file failed: [string trim "$line $rest $msg"]"
}

# handle of a free slot, or "" when every slot is busy
proc slots::take {} {
    foreach file [files] {
        set handle [lock $file]
        if {$handle ne ""} { return $handle }
    }
    return ""
}

# slot of HANDLE given back
# Closing the pipe ends the child's cat, so flock exits and its lock is freed before close returns.
proc slots::give {handle} {
    if {[catch {close $handle} msg]} {
        error "slots: the lock of $handle ended before it was given back: $msg"
    }
}

# handle of a slot, trying every slot up to TRIES times with PAUSE_MS between
proc slots::wait {{tries ""} {pause_ms ""}} {
    if {$tries eq ""} { set tries $slots::tries }
    if {$pause_ms eq ""} { set pause_ms $slots::pause_ms }
    for {set i 0} {$i < $tries} {incr i} {
        set handle [take]
        if {$handle ne ""} { return $handle }
        after $pause_ms
    }
    error "slots: no slot of [folder] came free in $tries tries"
}

# slots free now, each tried and given back at once
proc slots::free {} {
    set n 0
    foreach file [files] {
        set handle [lock $file]
        if {$handle ne ""} {
            give $handle
            incr n
        }
    }
    return $n
}
