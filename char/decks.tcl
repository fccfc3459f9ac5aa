# ngspice decks around the extracted netlists

namespace eval decks {
    # Thresholds, shares of the swing. An input ramp is straight, so its
    # 20 to 80% time is the table's slew and it runs 0 to 100% in slew / 0.6.
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Grids: input slew in ns, load in pF
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.001 0.004 0.012 0.035 0.1}

    # Transient timing, ns: first edge, settling after a ramp, and the
    # settling per pF of load
    variable start_ns 0.1
    variable settle_ns 1.0
    variable settle_ns_per_pF 20.0
    variable step_ps 1
}

proc decks::fail {message} {
    return -code error -errorcode {CHAR DECK} $message
}

# Corners of the specification, VNW at vdd - fbb
proc decks::names {} {
    return [dict keys [ngspice::corners]]
}

proc decks::corner {name} {
    set corner [ngspice::corner $name]
    dict set corner fbb [ngspice::parameter $corner fbb]
    return $corner
}

proc decks::header {name} {
    return [string trimright [ngspice::header $name] "\n"]
}

proc decks::supplies {} {
    return [join {
        "Vdd vdd 0 {vdd}"
        "Vnw vnw 0 {vdd-fbb}"
        "Vss vss 0 0"
    } "\n"]
}

# Time a ramp of this 20 to 80% slew takes from rail to rail
proc decks::full_ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

proc decks::format_ns {value} {
    return [format %.6gn $value]
}

proc decks::thresholds {} {
    variable delay_share
    variable slew_low
    variable slew_high
    return [dict create delay $delay_share low $slew_low high $slew_high]
}

# Time from one input edge to the next, ns
proc decks::window_ns {slew} {
    variable loads
    variable settle_ns
    variable settle_ns_per_pF
    return [expr {[full_ramp $slew] + $settle_ns + $settle_ns_per_pF * [lindex $loads end]}]
}

# Both edges of an inverting cell at one input slew, a transient for each
# load: input up at start, down at middle. Energy windows run from each
# edge to the next.
proc decks::inverter_timing {cell netlist corner_name slew} {
    variable loads
    variable start_ns
    variable step_ps
    variable delay_share
    variable slew_low
    variable slew_high
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set vnw [expr {$vdd - [dict get $corner fbb]}]
    set ramp [full_ramp $slew]
    set window [window_ns $slew]
    set rise_start $start_ns
    set fall_start [expr {$start_ns + $window}]
    set stop [expr {$fall_start + $window}]

    set lines [list "* $cell $corner_name, input slew $slew ns" [header $corner_name] \
        ".include $netlist" [supplies] \
        ".param load=[lindex $loads 0]p" \
        "Va a 0 pwl(0 0 [format_ns $rise_start] 0 [format_ns [expr {$rise_start + $ramp}]] {vdd}\
            [format_ns $fall_start] {vdd} [format_ns [expr {$fall_start + $ramp}]] 0)" \
        "Cload y 0 {load}" \
        "Xdut a y vdd vss vnw $cell" \
        ".control"]
    set middle [expr {$vdd * $delay_share}]
    set low [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    # the input rises in the fall window and falls in the rise window
    set windows [list fall [format_ns $rise_start] [format_ns $fall_start] -1 \
        rise [format_ns $fall_start] [format_ns $stop] 1]
    set index 0
    foreach load $loads {
        lappend lines "alterparam load=${load}p" reset \
            "tran ${step_ps}p [format_ns $stop]" \
            "meas tran cell_fall trig v(a) val=$middle rise=1 targ v(y) val=$middle fall=1" \
            "meas tran cell_rise trig v(a) val=$middle fall=1 targ v(y) val=$middle rise=1" \
            "meas tran fall_transition trig v(y) val=$high fall=1 targ v(y) val=$low fall=1" \
            "meas tran rise_transition trig v(y) val=$low rise=1 targ v(y) val=$high rise=1"
        foreach {edge from to sign} $windows {
            lappend lines \
                "meas tran vdd_$edge integ i(vdd) from=$from to=$to" \
                "meas tran vnw_$edge integ i(vnw) from=$from to=$to" \
                "meas tran input_$edge integ i(va) from=$from to=$to" \
                "let energy_$edge = -($vdd * vdd_$edge + $vnw * vnw_$edge)" \
                "let charge_$edge = $sign * input_$edge"
        }
        foreach name {cell_fall cell_rise fall_transition rise_transition
                energy_fall energy_rise charge_fall charge_rise} {
            lappend lines "echo \"measure $name $index \$&$name\""
        }
        incr index
    }
    lappend lines ".endc" ".end" ""
    return [join $lines "\n"]
}

proc decks::inverter_records {} {
    variable loads
    set expected {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        foreach name {cell_fall cell_rise fall_transition rise_transition
                energy_fall energy_rise charge_fall charge_rise} {
            lappend expected [list $name $index]
        }
    }
    return $expected
}

# Leakage power from every supply, one operating point a state. states is
# a list of {key source_settings} where each setting is {SOURCE VOLTS}.
proc decks::leakage {cell netlist corner_name connections inputs states {nodesets {}}} {
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set vnw [expr {$vdd - [dict get $corner fbb]}]
    set lines [list "* $cell $corner_name, leakage" [header $corner_name] \
        ".include $netlist" [supplies]]
    foreach input $inputs {
        lappend lines "V[string tolower $input] [string tolower $input] 0 0"
    }
    lappend lines "Xdut $connections $cell"
    foreach {node volts} $nodesets {
        lappend lines ".nodeset v($node)=$volts"
    }
    lappend lines ".control"
    foreach state $states {
        lassign $state key settings
        foreach {source volts} $settings {
            lappend lines "alter $source dc=$volts"
        }
        lappend lines op \
            "let leakage = -($vdd * i(vdd) + $vnw * i(vnw))" \
            "echo \"measure leakage $key \$&leakage\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines "\n"]
}
