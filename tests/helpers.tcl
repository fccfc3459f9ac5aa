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

# Runs script with ngspice on PATH replaced by tests/cases/ngspice/bin/ngspice,
# which spoils the real one's output: fault is add LINE, drop REGEX or
# repeat REGEX. Returns {status message}.
proc with_spoiled_ngspice {fault script} {
    set real [auto_execok ngspice]
    if {$real eq ""} {
        error "ngspice is not installed"
    }
    lassign $fault kind value
    set path $::env(PATH)
    set ::env(FAKE_NGSPICE_REAL) [lindex $real 0]
    set ::env(FAKE_NGSPICE_[string toupper $kind]) $value
    set ::env(PATH) "[file join $::cases ngspice bin]:$path"
    auto_reset
    set status [catch {uplevel 1 $script} message]
    set ::env(PATH) $path
    unset ::env(FAKE_NGSPICE_REAL) ::env(FAKE_NGSPICE_[string toupper $kind])
    auto_reset
    return [list $status $message]
}

# The log faults that every ngspice caller must fail on
set ::log_faults {
    {add "Error: no such device xyz"}
    {add "Warning: singular matrix:  check node a"}
    {add "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22: cause unrecorded."}
}
