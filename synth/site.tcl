# Site LEF of the row template: tclsh synth/site.tcl OUT.lef

namespace eval tlsynth {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $::tlsynth::root synth rules.tcl]
source [file join $::tlsynth::root synth frame.tcl]

proc site_lef {} {
    set name [frame::value site_name]
    set width [rules::to_microns [frame::g site_width]]
    set height [rules::to_microns [frame::g row_height]]
    return [join [list "VERSION [rules::version] ;" "SITE $name" "  CLASS CORE ;" "  SYMMETRY Y ;" \
        "  SIZE $width BY $height ;" "END $name" "END LIBRARY" ""] "\n"]
}

if {[catch {
    rules::load
    frame::load
    frame::assert_sound
    set handle [open [lindex $argv 0] w]
    puts -nonewline $handle [site_lef]
    close $handle
} message]} {
    puts stderr "site: $message"
    exit 1
}
