# Mends to Magic's .mag and LEF output

source [file join [file dirname [info script]] helpers.tcl]
foreach stage {draw views} {
    source [file join $::tlsynth::root synth $stage.tcl]
}
set ::ports {A input VDD inout VNW inout}

proc mended_lef {case ports} {
    set path [file join [scratch views] $case]
    file copy -force [file join $::cases views $case] $path
    views::fix_lef $path $ports
    return [read_text $path]
}

test views-1.1 {cut and poly shapes leave the pins, and stay in OBS} -body {
    set text [mended_lef magic_pins.lef {A input VDD inout}]
    regexp {PIN A.*END A} $text pin
    list [regexp {Via1|GatPoly} $pin] [regexp {Metal1} $pin] [regexp {Metal2} $pin] [regexp {OBS\s+LAYER Via1} $text]
} -result {0 1 1 1}

test views-1.2 {VNW is added as a power pin before OBS} -body {
    set text [mended_lef magic_pins.lef $::ports]
    list [regexp {PIN VNW\s+DIRECTION INOUT ;\s+USE POWER ;\s+END VNW\s+OBS} $text]
} -result 1

test views-1.3 {VNW is added before the macro end when there is no OBS} -body {
    set text [mended_lef no_obs.lef $::ports]
    list [regexp {END VNW\s+END CELL\s+END LIBRARY} $text]
} -result 1

test views-1.4 {a LEF missing a signal pin fails} -body {
    mended_lef magic_pins.lef {A input Y output VDD inout}
} -returnCodes error -match glob -result "views: */magic_pins.lef: LEF has no pin Y"

test views-1.5 {a missing LEF fails} -body {
    views::fix_lef [file join $::cases views absent.lef] $::ports
} -returnCodes error -match glob -result "couldn't open*absent.lef*"

proc mended_mag {case hints width} {
    set path [file join [scratch views] $case]
    file copy -force [file join $::cases views $case] $path
    set draw::psd_hints $hints
    views::fix_mag $path $width
    return [read_text $path]
}

test views-2.1 {the pSD strip is written into the .mag in its own units} -body {
    regexp -line -inline {^string MASKHINTS_PSD.*$} [mended_mag no_hints.mag {{0 504 288 1008}} 288]
} -result {{string MASKHINTS_PSD 0 504 288 1008}}

test views-2.2 {the strip follows the file's scale} -body {
    regexp -line -inline {^string MASKHINTS_PSD.*$} [mended_mag no_hints.mag {{0 1008 576 2016}} 576]
} -result {{string MASKHINTS_PSD 0 504 288 1008}}

test views-2.3 {an empty hint line is dropped when there is no strip} -body {
    regexp {MASKHINTS} [mended_mag no_hints.mag {} 288]
} -result 0

test views-2.4 {a .mag with no FIXED_BBOX fails} -body {
    mended_mag no_bbox.mag {{0 504 288 1008}} 288
} -returnCodes error -match glob -result "views: */no_bbox.mag has no FIXED_BBOX"

test views-2.5 {a .mag with no hint line to mend fails} -body {
    mended_mag no_hint_line.mag {{0 504 288 1008}} 288
} -returnCodes error -match glob -result "views: */no_hint_line.mag: Magic saved no MASKHINTS_PSD line"
