# Schematic stage: device list to SPICE, never from the layout

namespace eval schematic {}

proc schematic::model {type} {
    return [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} $type]
}

proc schematic::write {spec ports devices path} {
    set name [dict get $spec name]
    set lines {}
    lappend lines "* $name, written by tlsynth from [file tail [dict get $spec file]]"
    lappend lines ".subckt $name [dict keys $ports]"
    foreach device $devices {
        set w [rules::to_microns [sizing::width $device]]
        set l [rules::to_microns [sizing::length $device]]
        lappend lines [format "X%s %s %s %s %s %s w=%su l=%su ng=%s" \
            [dict get $device name] [dict get $device d] [dict get $device g] \
            [dict get $device s] [dict get $device b] [model [dict get $device type]] \
            $w $l [dict get $device nf]]
    }
    lappend lines ".ends $name"
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}
