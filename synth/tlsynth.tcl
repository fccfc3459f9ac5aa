# tlsynth driver, run inside Magic by bin/tlsynth

namespace eval tlsynth {
    variable root $::env(TLSYNTH_ROOT)
}

foreach stage {rules spec frame draw sizing schematic layout gate views} {
    source [file join $::tlsynth::root synth $stage.tcl]
}

proc tlsynth::main {} {
    variable root
    set outdir $::env(TLSYNTH_OUT)
    file mkdir $outdir
    set failed 0
    if {[catch {rules::load; frame::load; frame::assert_sound} message]} {
        puts stderr "tlsynth: $message"
        return 1
    }
    foreach file $::env(TLSYNTH_SPECS) {
        if {[catch {
            set spec [spec::read $file]
            views::build $spec $outdir
        } message]} {
            puts stderr "tlsynth: $message"
            puts stdout $::errorInfo
            set failed 1
        } else {
            puts stderr "tlsynth: [dict get $spec name] built from $file"
        }
    }
    return $failed
}

set tlsynth_status [tlsynth::main]
exit $tlsynth_status
