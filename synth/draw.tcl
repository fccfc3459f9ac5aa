# Magic painting in grid units

namespace eval draw {
    variable psd_hints {}
}

proc draw::reset {} {
    variable psd_hints
    set psd_hints {}
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# ports: ordered dict of port name to direction (input, output, inout)
proc draw::pin {name layer x1 y1 x2 y2 ports} {
    if {![dict exists $ports $name]} {
        error "draw: $name is not a port of this cell"
    }
    set index [expr {[lsearch -exact [dict keys $ports] $name] + 1}]
    set use signal
    if {$name in {VDD VNW}} { set use power }
    if {$name eq "VSS"} { set use ground }
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name FreeSans [rules::to_microns [rules::g M1_a]]um 0 0 0 c $layer
    port make $index
    port use $use
    port class [dict get $ports $name]
}

# Name of an inner net, for probes of the extracted netlist; no port
proc draw::net_label {name layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
}

# Full-width pSD strip. Magic keeps the hint in memory, and views.tcl
# writes it into the .mag because Magic saves the property empty.
proc draw::psd_strip {x1 y1 x2 y2} {
    variable psd_hints
    lappend psd_hints [list $x1 $y1 $x2 $y2]
    set values {}
    foreach hint $psd_hints {
        foreach coordinate $hint {
            lappend values [rules::to_microns $coordinate]
        }
    }
    property MASKHINTS_PSD [join $values]
}
