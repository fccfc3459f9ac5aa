# Sizing stage: spec to ports and device list

namespace eval sizing {
    variable table [dict create]
}

proc sizing::load {} {
    variable table
    set table [spec::data [file join $::tlsynth::root synth sizes.tcl] sizing]
}

proc sizing::size {args} {
    variable table
    if {[dict size $table] == 0} { load }
    if {![dict exists $table {*}$args]} {
        error "sizing: no size for [join $args { }]"
    }
    return [dict get $table {*}$args]
}

proc sizing::device {name type drain gate source body size {role ""}} {
    return [dict create name $name type $type d $drain g $gate s $source b $body \
        w [dict get $size w] l [dict get $size l] nf [dict get $size nf] role $role]
}

# Ordered dict of port name to direction
proc sizing::ports {spec} {
    set supplies {VDD inout VSS inout VNW inout}
    switch [dict get $spec kind] {
        inverter { return [dict merge {A input Y output} $supplies] }
        tie      { return [dict merge {HI output LO output} $supplies] }
        tap      { return $supplies }
        fill     { return $supplies }
        decap    { return $supplies }
        threshold {
            set ports {CLK input}
            foreach pair [spec::inputs $spec] {
                dict set ports [lindex $pair 0] input
            }
            return [dict merge $ports {Q output QN output} $supplies]
        }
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
        tap - fill {
            return {}
        }
        decap {
            return [decap $spec]
        }
        threshold {
            return [threshold $spec]
        }
        default {
            error "sizing: kind [dict get $spec kind] is not built yet"
        }
    }
}

# NMOS gated by VDD and PMOS gated by VSS, each with source and drain on
# its own rail, at the longest gate the cell's width holds
proc sizing::decap {spec} {
    set length [layout::decap_length [dict get $spec sites]]
    if {$length < 1} {
        error "sizing: [dict get $spec file]: sites: a decap of [dict get $spec sites] sites holds no gate, the least is [layout::decap_least_sites]"
    }
    set list {}
    foreach {name type rail gate body} {MN nmos VSS VDD VSS MP pmos VDD VSS VNW} {
        set size [dict replace [size decap [string index $type 0]] l $length]
        lappend list [device $name $type $rail $gate $rail $body $size]
    }
    return $list
}

# width of a device in grid units
proc sizing::width {device} {
    return [expr {[dict get $device w] * [frame::g finger_width]}]
}

proc sizing::length {device} {
    return [expr {[dict get $device l] * [rules::g Gat_a]}]
}

# Bank gate nets, each a finger of finger_width. Order runs from the bridge
# outward: VDD-gated constant, inputs in spec order, then VSS-gated padding.
proc sizing::banks {spec} {
    set left {}
    set right {}
    foreach pair [spec::inputs $spec] {
        lassign $pair input weight
        set count [expr {2 * abs($weight)}]
        for {set index 0} {$index < $count} {incr index} {
            if {$weight > 0} { lappend left $input } else { lappend right $input }
        }
    }

    # constant 2T - 1 in fingers: threshold bank when positive, else input bank
    set constant [expr {2 * int([dict get $spec threshold]) - 1}]
    set vdd {}
    for {set index 0} {$index < abs($constant)} {incr index} { lappend vdd VDD }
    if {$constant > 0} {
        set right [concat $vdd $right]
    } else {
        set left [concat $vdd $left]
    }

    set count [expr {max([llength $left], [llength $right])}]
    while {[llength $left] < $count} { lappend left VSS }
    while {[llength $right] < $count} { lappend right VSS }
    return [list $left $right]
}

# Split a size into nf equal fingers of one device each
proc sizing::fingers {name type drain gate source body size role} {
    set count [dict get $size nf]
    set total [dict get $size w]
    if {$total % $count != 0} {
        error "sizing: $name: width $total does not split into $count whole fingers"
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set finger [dict replace $size nf 1 w [expr {$total / $count}]]
        set label [expr {$count > 1 ? "${name}_$index" : $name}]
        lappend result [device $label $type $drain $gate $source $body $finger [concat $role $index]]
    }
    return $result
}

# Latch PMOS and precharge of the sense amplifier, from the first row of
# the sense_p table that holds a bank of this many fingers
proc sizing::sense_pmos {fingers} {
    set rows [size threshold sense_p]
    foreach bound [lsort -integer [dict keys $rows]] {
        if {$fingers <= $bound} {
            return [dict get $rows $bound]
        }
    }
    error "sizing: no sense PMOS size for a bank of $fingers fingers, the table ends at [lindex [lsort -integer [dict keys $rows]] end]"
}

# Sense amplifier, banks, bridge, output latch and output inverters.
# The left side (SL, input bank) wins when the weighted sum reaches T.
proc sizing::threshold {spec} {
    lassign [banks $spec] left right
    set list {}
    set index 0
    foreach gate $left {
        incr index
        lappend list [device MBL$index nmos BL $gate VSS VSS [size threshold finger] [list bank L $index]]
    }
    set index 0
    foreach gate $right {
        incr index
        lappend list [device MBR$index nmos BR $gate VSS VSS [size threshold finger] [list bank R $index]]
    }
    lappend list [device MX nmos BL VDD BR VSS [size threshold bridge] {bridge}]
    set sense_p [sense_pmos [llength $left]]

    foreach {side sense other bank drain} {L SL SR BL DL R SR SL BR DR} {
        lappend list {*}[fingers MF$side nmos $drain CLK $bank VSS [size threshold footer] [list footer $side]]
        lappend list {*}[fingers MN$side nmos $sense $other $drain VSS [size threshold latch_n] [list latch_n $side]]
        lappend list {*}[fingers MP$side pmos $sense $other VDD VNW [dict get $sense_p latch_p] [list latch_p $side]]
        lappend list {*}[fingers MC$side pmos $sense CLK VDD VNW [dict get $sense_p precharge] [list precharge $side]]
    }

    # output latch: LQ = !(SL & LQN), LQN = !(SR & LQ); Q = !LQN, QN = !LQ
    set n [size threshold nand_n]
    set p [size threshold nand_p]
    lappend list [device MSN1 nmos LQ SL MS VSS $n {nand L top}]
    lappend list [device MSN2 nmos MS LQN VSS VSS $n {nand L bottom}]
    lappend list [device MSP1 pmos LQ SL VDD VNW $p {nand L sense}]
    lappend list [device MSP2 pmos LQ LQN VDD VNW $p {nand L cross}]
    lappend list [device MRN1 nmos LQN SR MR VSS $n {nand R top}]
    lappend list [device MRN2 nmos MR LQ VSS VSS $n {nand R bottom}]
    lappend list [device MRP1 pmos LQN SR VDD VNW $p {nand R sense}]
    lappend list [device MRP2 pmos LQN LQ VDD VNW $p {nand R cross}]

    set drive [dict get $spec drive]
    lappend list [device MQN nmos Q LQN VSS VSS [size threshold output $drive n] {output Q}]
    lappend list [device MQP pmos Q LQN VDD VNW [size threshold output $drive p] {output Q}]
    lappend list [device MQBN nmos QN LQ VSS VSS [size threshold output $drive n] {output QN}]
    lappend list [device MQBP pmos QN LQ VDD VNW [size threshold output $drive p] {output QN}]
    return $list
}
