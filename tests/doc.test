# Generated documents match their generators

source [file join [file dirname [info script]] helpers.tcl]

test doc-1.1 {doc/template.md is what doc/template.tcl writes now} -body {
    set written [exec tclsh [file join $::tlsynth::root doc template.tcl]]
    expr {[string trim $written] eq [string trim [read_text [file join $::tlsynth::root doc template.md]]]}
} -result 1
