# Sizing stage: spec to ports and device list

namespace eval sizing {
    variable table [dict create]
}

proc sizing::load {} {
    variable table
    set file [file join $::tlsynth::root synth sizes.tcl]
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend lines $line }
    }
    set table [join $lines "\n"]
    if {[catch {dict size $table}]} {
        error "sizing: $file: garbled"
    }
}

proc sizing::size {args} {
    variable table
    if {[dict size $table] == 0} { load }
    if {![dict exists $table {*}$args]} {
        error "sizing: no size for [join $args { }]"
    }
    return [dict get $table {*}$args]
}

proc sizing::device {name type drain gate source body size} {
    return [dict create name $name type $type d $drain g $gate s $source b $body \
        w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]
}

# Ordered dict of port name to direction
proc sizing::ports {spec} {
    set supplies {VDD inout VSS inout VNW inout}
    switch [dict get $spec kind] {
        inverter { return [dict merge {A input Y output} $supplies] }
        tie      { return [dict merge {HI output LO output} $supplies] }
        tap      { return $supplies }
        default  { error "sizing: kind [dict get $spec kind] is not built yet" }
    }
}

proc sizing::devices {spec} {
    switch [dict get $spec kind] {
        inverter {
            set drive [dict get $spec drive]
            return [list \
                [device MN nmos Y A VSS VSS [size inverter $drive n]] \
                [device MP pmos Y A VDD VNW [size inverter $drive p]]]
        }
        tie {
            # cross-coupled pair: leakage pulls both outputs to their rails
            return [list \
                [device MN nmos LO HI VSS VSS [size tie n]] \
                [device MP pmos HI LO VDD VNW [size tie p]]]
        }
        tap {
            return {}
        }
        default {
            error "sizing: kind [dict get $spec kind] is not built yet"
        }
    }
}

# width of a device in grid units
proc sizing::width {device} {
    return [expr {[dict get $device w] * [frame::g finger_width]}]
}

proc sizing::length {device} {
    return [expr {[dict get $device l] * [rules::g Gat_a]}]
}
