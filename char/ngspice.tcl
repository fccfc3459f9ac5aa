# ngspice runs for the characteriser and the benches: corners, deck
# headers, one deck or a pool of decks, and the check of every log

namespace eval ngspice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff corners.toml]

    # Model sections by process, as signoff loads them; res, cap and hbt
    # come from the corner and default to typ
    variable mos {tt mos_tt ss mos_ss ff mos_ff}
    variable diodes {tt dio_tt ss dio_ss ff dio_ff}

    # Lines that void a run, whatever was measured
    variable voiding {
        {^\s*(error|fatal)}
        {simulation interrupted}
        {measure.*fail|fail.*measure}
        {no such vector}
        {timestep too small}
        {singular matrix}
        {doAnalyses: .*abort}
    }

    variable cache [dict create]
    variable prefixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable state
}

proc ngspice::fail {message} {
    return -code error -errorcode {NGSPICE} $message
}

proc ngspice::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ngspice::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Corners

# Every [[corner]] of a limits file: dict of name to {process vdd temp res
# cap hbt params}
proc ngspice::corners {{path ""}} {
    variable limits
    variable cache
    if {$path eq ""} {
        set path $limits
    }
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    set result [dict create]
    foreach corner [toml $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $result $name]} {
            fail "$path: corner $name is given twice"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "$path: corner $name: $key '[dict get $corner $key]' is not a number"
            }
        }
        set entry [dict create process [dict get $corner process] \
                       vdd [dict get $corner vdd] temp [dict get $corner temp] params {}]
        foreach key {res cap hbt} {
            dict set entry $key [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        }
        if {[dict exists $corner params]} {
            dict for {key value} [dict get $corner params] {
                if {![string is double -strict $value]} {
                    fail "$path: corner $name: parameter $key '$value' is not a number"
                }
                dict set entry params $key $value
            }
        }
        dict set result $name $entry
    }
    if {[dict size $result] == 0} {
        fail "$path has no corner"
    }
    dict set cache $path $result
    return $result
}

# The tables of one array of a TOML file, as a list of dicts. tclsh has
# no TOML reader, so Python's tomllib reads it.
proc ngspice::toml {path key} {
    if {![file isfile $path]} {
        fail "no limits file $path"
    }
    package require json
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb")).get(sys.argv[2], [])))}
    if {[catch {exec python3 -c $script $path $key 2>@1} text]} {
        fail "$path: [lindex [split $text \n] end]"
    }
    return [json::json2dict $text]
}

proc ngspice::corner {name {path ""}} {
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        fail "no corner '$name', expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# One corner parameter, a number
proc ngspice::parameter {corner key} {
    if {![dict exists $corner params $key]} {
        fail "the corner has no parameter $key"
    }
    return [dict get $corner params $key]
}

# Header as signoff writes it for a corner
proc ngspice::header {name {path ""}} {
    variable mos
    variable diodes
    set corner [corner $name $path]
    set process [dict get $corner process]
    if {![dict exists $mos $process]} {
        fail "corner $name: no model sections for process '$process'"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* $name"]
    foreach {file section} [list cornerMOSlv.lib [dict get $mos $process] \
            cornerMOShv.lib [dict get $mos $process] cornerRES.lib res_[dict get $corner res] \
            cornerCAP.lib cap_[dict get $corner cap] cornerHBT.lib hbt_[dict get $corner hbt] \
            cornerDIO.lib [dict get $diodes $process]] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".option seed=1" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {key value} [dict get $corner params] {
        lappend lines ".param $key=$value"
    }
    return "[join $lines \n]\n"
}

# Output

# A SPICE number, with or without a scale prefix (12.5p, 3e-12, 1meg)
proc ngspice::number {text what} {
    variable prefixes
    set text [string trim $text]
    if {[regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa prefix]} {
        set scale 1.0
        if {$prefix ne ""} {
            set scale [dict get $prefixes [string tolower $prefix]]
        }
        return [expr {double($mantissa) * $scale}]
    }
    fail "$what: '$text' is not a number"
}

proc ngspice::check_log {text what} {
    variable voiding
    foreach line [split $text "\n"] {
        foreach pattern $voiding {
            if {[regexp -nocase $pattern $line]} {
                fail "$what: ngspice says: [string trim $line]"
            }
        }
    }
}

# Records "measure NAME KEY VALUE", one for each expected {NAME KEY}, after
# the log check. With names, records of other names are left alone.
# Returns a dict of {NAME KEY} to value.
proc ngspice::records {text what expected {names {}}} {
    check_log $text $what
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^measure(\s|$)} $line]} continue
        if {[catch {llength $line} count] || $count != 4} {
            fail "$what: garbled record '$line'"
        }
        lassign $line - name key value
        if {[llength $names] > 0 && $name ni $names} continue
        set id [list $name $key]
        if {$id ni $expected} {
            fail "$what: record $name at $key was not asked for"
        }
        if {[dict exists $values $id]} {
            fail "$what: record $name at $key is given twice"
        }
        dict set values $id [number $value "$what: $name at $key"]
    }
    foreach id $expected {
        if {![dict exists $values $id]} {
            lassign $id name key
            fail "$what: no record $name at $key"
        }
    }
    return $values
}

# Running

# The kit's set-up file loads the device models' OSDI libraries
proc ngspice::spiceinit {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        fail "no ngspice set-up file $path"
    }
    return "[read_text $path]\nset num_threads=1\n"
}

proc ngspice::tools {} {
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
}

# Shell line for deck NAME.sp in its folder, one thread, timed by GNU time;
# prefix goes before ngspice (taskset -c 1)
proc ngspice::command {folder name {prefix {}}} {
    return "cd '$folder' && exec /usr/bin/time -f '%U %S' -o '$name.time' $prefix\
        env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b '$name.sp' > '$name.log' 2>&1"
}

# Log and CPU seconds of a finished run, after the log check
proc ngspice::finish {folder name} {
    set log [file join $folder $name.log]
    if {![file isfile $log]} {
        fail "$name: no log $log"
    }
    set text [read_text $log]
    check_log $text $name
    set times [file join $folder $name.time]
    set fields {}
    if {[file isfile $times]} {
        set fields [split [string trim [read_text $times]] " "]
    }
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
        fail "$name: no CPU time in $times"
    }
    return [list $text [expr {[lindex $fields 0] + [lindex $fields 1]}]]
}

# One deck, text deck, as NAME.sp in folder: {log core_seconds}
proc ngspice::run {folder name deck {prefix {}}} {
    tools
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spiceinit]
    write_text [file join $folder $name.sp] $deck
    if {[catch {exec -ignorestderr sh -c [command $folder $name $prefix]} message]} {
        fail "ngspice failed on $name: [string range $message 0 200], see [file join $folder $name.log]"
    }
    return [finish $folder $name]
}

proc ngspice::cores {} {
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

# Every job {name deck} in parallel, one run folder a worker: dict of name
# to {log core_seconds}. A failed deck fails the whole, with its name, once
# the decks already started have ended.
proc ngspice::pool {jobs root {workers 0}} {
    variable state
    if {$workers == 0} {
        set workers [cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "worker count '$workers' is not a positive integer"
    }
    tools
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
    set state(decks) [dict create {*}[concat {*}$jobs]]
    set state(results) [dict create]
    set state(root) $root
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $root worker$worker]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] $init
    }
    set failures [side_by_side $names $workers ::ngspice::deck_command ::ngspice::deck_finished]
    if {[llength $failures] > 0} {
        fail "ngspice failed on [join $failures {, }]"
    }
    return $state(results)
}

# The worker's folder emptied, the deck written, and its command line
proc ngspice::deck_command {name worker} {
    variable state
    set folder [file join $state(root) worker$worker]
    foreach old [glob -nocomplain -directory $folder *] {
        file delete -force $old
    }
    write_text [file join $folder $name.sp] [dict get $state(decks) $name]
    return [list sh -c [command $folder $name]]
}

proc ngspice::deck_finished {name worker status output} {
    variable state
    set folder [file join $state(root) worker$worker]
    set log [file join $folder $name.log]
    if {$status} {
        return "$name (exit: [string range $output 0 120]; see $log)"
    }
    if {[catch {finish $folder $name} result]} {
        return "$name ($result)"
    }
    dict set state(results) $name $result
    return ""
}

# Jobs side by side on at most workers at once. prepare NAME WORKER gives a
# job's command line, and finish NAME WORKER STATUS OUTPUT records the job
# and returns "" or what went wrong. After a failure no job starts, unless
# keep_going is set. Returns the failures once every started job has ended.
proc ngspice::side_by_side {names workers prepare finish {keep_going 0}} {
    variable runner
    array unset runner
    set runner(queue) $names
    set runner(free) {}
    for {set worker 1} {$worker <= $workers} {incr worker} {
        lappend runner(free) $worker
    }
    set runner(running) 0
    set runner(failures) {}
    set runner(prepare) $prepare
    set runner(finish) $finish
    set runner(keep_going) $keep_going
    launch
    while {$runner(running) > 0} {
        vwait ::ngspice::runner(running)
    }
    return $runner(failures)
}

proc ngspice::launch {} {
    variable runner
    while {[llength $runner(free)] > 0 && [llength $runner(queue)] > 0
            && ($runner(keep_going) || [llength $runner(failures)] == 0)} {
        set runner(queue) [lassign $runner(queue) name]
        set runner(free) [lassign $runner(free) worker]
        set status [catch {{*}$runner(prepare) $name $worker} command]
        if {$status} {
            lappend runner(failures) "$name ($command)"
            lappend runner(free) $worker
            continue
        }
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set runner(output,$name) ""
        fileevent $channel readable [list ::ngspice::finished $channel $worker $name]
        incr runner(running)
    }
}

proc ngspice::finished {channel worker name} {
    variable runner
    append runner(output,$name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output $runner(output,$name)
    if {$status} {
        append output $message
    }
    set problem [{*}$runner(finish) $name $worker $status $output]
    unset runner(output,$name)
    if {$problem ne ""} {
        lappend runner(failures) $problem
    }
    lappend runner(free) $worker
    launch
    incr runner(running) -1
}
