# Unit tests: tclsh tests/all.tcl [PATTERN]
# Cases named in tests/misses are known misses: they run and are reported,
# and do not fail the run. Each test file runs in its own tclsh, one file a
# worker, the largest files first; the logs are joined in file order.

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set log [file join $root build tests.log]
set folder [file join $root build tests logs]
file mkdir [file dirname $log]
file delete $log
file delete -force $folder
file mkdir $folder
set pattern [expr {[llength $argv] > 0 ? [lindex $argv 0] : ""}]

set files [lsort [glob -directory $here *.test]]
set order [lsort -integer -decreasing -index 1 [lmap file $files {list $file [file size $file]}]]
set workers [exec nproc]
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "all: nproc gave '$workers'"
    exit 1
}

set queue [lmap entry $order {lindex $entry 0}]
set running 0
array set counts {}
array set problems {}

proc start {} {
    global queue running here folder pattern
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set name [file rootname [file tail $file]]
    set channel [open |[list [info nameofexecutable] [file join $here file.tcl] $file \
        [file join $folder $name.log] $pattern 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $name]
    incr running
}

proc finish {channel name} {
    global running counts problems output
    append output($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set problems($name) "exited with an error: $message"
    }
    if {[regexp -line {^counts (\d+) (\d+) (\d+)$} $output($name) -> passed skipped failed]} {
        set counts($name) [list $passed $skipped $failed]
    } elseif {![info exists problems($name)]} {
        set problems($name) "printed no counts"
    }
    incr running -1
    set ::done 1
}

while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $workers} {
        start
    }
    vwait ::done
}

set text ""
foreach file $files {
    set name [file rootname [file tail $file]]
    set path [file join $folder $name.log]
    if {[file isfile $path]} {
        set handle [open $path r]
        append text [read $handle]
        close $handle
    }
    if {[info exists problems($name)]} {
        append text "\n==== $name.test could not run: $problems($name)\n[string trim $output($name)]\n"
    }
}
set handle [open $log w]
puts -nonewline $handle $text
close $handle

set misses {}
set handle [open [file join $here misses] r]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $handle

set failed_names {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text] {
    lappend failed_names $name
}
set failed_names [lsort -unique $failed_names]

set real {}
set missed {}
foreach name $failed_names {
    if {$name in $misses} { lappend missed $name } else { lappend real $name }
}
set passed 0
set skipped 0
foreach name [array names counts] {
    lassign $counts($name) file_passed file_skipped
    incr passed $file_passed
    incr skipped $file_skipped
}
puts [string trimright $text]
puts ""
foreach name $missed { puts "known miss: $name" }
foreach name $real { puts "FAILED: $name" }
foreach name [lsort [array names problems]] { puts "FAILED: $name.test could not run: $problems($name)" }
puts "[llength $missed] known misses, $skipped skipped"
puts "$passed passed, [expr {[llength $real] + [array size problems]}] failed"
exit [expr {[llength $real] > 0 || [array size problems] > 0 || $passed == 0}]
