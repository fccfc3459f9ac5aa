# Unit tests: tclsh tests/all.tcl [PATTERN]
# Cases named in tests/misses are known misses: they run and are reported,
# and do not fail the run.

package require tcltest
namespace import tcltest::*

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
set log [file join $root build tests.log]
file mkdir [file dirname $log]
file delete $log
configure -outfile $log -errfile $log -verbose {body pass error}
if {[llength $argv] > 0} {
    configure -match [lindex $argv 0]
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set misses {}
set handle [open [file join $here misses] r]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $handle

flush [outputChannel]
set handle [open $log r]
set text [read $handle]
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
puts [string trimright $text]
puts ""
foreach name $missed { puts "known miss: $name" }
foreach name $real { puts "FAILED: $name" }
set passed $tcltest::numTests(Passed)
set failures [llength $real]
puts "[llength $missed] known misses, $tcltest::numTests(Skipped) skipped"
puts "$passed passed, $failures failed"
exit [expr {$failures > 0 || $passed == 0}]
