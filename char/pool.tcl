# Worker pool: ngspice decks in parallel, one thread and one run folder a worker

namespace eval pool {
    variable state
}

proc pool::fail {message} {
    return -code error -errorcode {CHAR POOL} $message
}

proc pool::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc pool::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The kit's set-up file loads the device models' OSDI libraries
proc pool::spiceinit {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        fail "no ngspice set-up file $path"
    }
    return "[read_text $path]\nset num_threads=1\n"
}

proc pool::cores {} {
    if {[info exists ::env(CHAR_WORKERS)]} {
        set count $::env(CHAR_WORKERS)
    } elseif {[catch {exec nproc} count]} {
        fail "nproc failed: $count"
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "worker count '$count' is not a positive integer"
    }
    return $count
}

# Runs every job {name deck} and returns a dict of name to {log core_seconds}.
# Needs measure.tcl.
# A deck that ngspice fails on fails the run, with the deck's name, after
# the decks already started have ended.
proc pool::run {jobs root {workers 0}} {
    variable state
    if {$workers == 0} {
        set workers [cores]
    }
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    set names {}
    foreach job $jobs {
        lassign $job name
        if {$name in $names || ![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            fail "deck name '$name' is repeated or not a plain file name"
        }
        lappend names $name
    }

    set init [spiceinit]
    array unset state
    set state(queue) $jobs
    set state(free) {}
    set state(running) 0
    set state(results) [dict create]
    set state(failures) {}
    set state(root) $root
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $root worker$worker]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] $init
        lappend state(free) $worker
    }

    launch
    while {$state(running) > 0} {
        vwait ::pool::state(running)
    }
    if {[llength $state(failures)] > 0} {
        fail "ngspice failed on [join $state(failures) {, }]"
    }
    return $state(results)
}

proc pool::launch {} {
    variable state
    while {[llength $state(free)] > 0 && [llength $state(queue)] > 0
            && [llength $state(failures)] == 0} {
        set state(queue) [lassign $state(queue) job]
        set state(free) [lassign $state(free) worker]
        lassign $job name deck
        set folder [file join $state(root) worker$worker]
        foreach old [glob -nocomplain -directory $folder *] {
            file delete -force $old
        }
        write_text [file join $folder $name.sp] $deck
        set script "cd '$folder' && exec /usr/bin/time -f '%U %S' -o '$name.time'\
            env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b '$name.sp' > '$name.log' 2>&1"
        set channel [open |[list sh -c $script] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::pool::finished $channel $worker $name]
        incr state(running)
    }
}

proc pool::finished {channel worker name} {
    variable state
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set folder [file join $state(root) worker$worker]
    set log [file join $folder $name.log]
    if {$status} {
        lappend state(failures) "$name (exit: [string range $message 0 120]; see $log)"
    } elseif {[catch {finish $folder $name} result]} {
        lappend state(failures) "$name ($result)"
    } else {
        dict set state(results) $name $result
    }
    lappend state(free) $worker
    launch
    incr state(running) -1
}

proc pool::finish {folder name} {
    set text [read_text [file join $folder $name.log]]
    measure::check_log $text $name
    set times [split [string trim [read_text [file join $folder $name.time]]] " "]
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]]
            || ![string is double -strict [lindex $times 1]]} {
        error "no CPU time"
    }
    return [list $text [expr {[lindex $times 0] + [lindex $times 1]}]]
}
