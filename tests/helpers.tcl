# Shared by the tests

namespace eval tlsynth {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
set ::cases [file join $::tlsynth::root tests cases]

foreach stage {rules spec frame} {
    source [file join $::tlsynth::root synth $stage.tcl]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc kit_rules {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

proc kit_lef {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

proc scratch {name} {
    set folder [file join $::tlsynth::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
