# One test file, for tests/all.tcl: tclsh tests/file.tcl FILE LOG [PATTERN]
# Writes the file's tcltest output to LOG, then prints its counts.

package require tcltest
namespace import tcltest::*

lassign $argv file log pattern
configure -outfile $log -errfile $log -verbose {body pass error}
if {$pattern ne ""} {
    configure -match $pattern
}
source $file
flush [outputChannel]
puts "counts $tcltest::numTests(Passed) $tcltest::numTests(Skipped) $tcltest::numTests(Failed)"
