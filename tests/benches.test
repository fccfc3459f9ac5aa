# Bench scripts

source [file join [file dirname [info script]] helpers.tcl]

proc tie_start {args} {
    set script [file join $::tlsynth::root benches tie_start.sh]
    set status [catch {exec env TIE_WORK=[scratch tie_start] {*}$args $script 2>@1} output]
    return [list $status $output]
}

test benches-1.1 {TIE leaves the wrong state at every corner and temperature} -body {
    lassign [tie_start] status output
    set bad {}
    foreach line [lrange [split $output "\n"] 1 end] {
        lassign $line corner temp hi lo settle
        if {$hi < 1.08 || $lo > 0.12} { lappend bad $line }
    }
    list $status [llength [split $output "\n"]] $bad
} -result {0 10 {}}

test benches-1.2 {a garbled TIE netlist fails} -body {
    lassign [tie_start TIE_NETLIST=[file join $::cases synth tie_garbled.spice]] status output
    list $status [regexp {tie_start: (ngspice failed|no result)} $output]
} -result {1 1}

test benches-1.3 {a missing TIE netlist fails} -body {
    lassign [tie_start TIE_NETLIST=[file join $::cases synth absent.spice]] status output
    list $status [regexp {tie_start: no netlist} $output]
} -result {1 1}
