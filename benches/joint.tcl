#!/usr/bin/env tclsh
# Joint setup and hold of a threshold gate: tclsh benches/joint.tcl NAME
#
# signoff runs it as the [[bench]] joint_NAME at each corner, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gate), SIGNOFF_DIR and
# SIGNOFF_CORNER set. The single-input values come from the corner's
# Liberty file in build/lib.

package require Tcl 8.6

namespace eval joint {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

foreach part {ngspice decks liberty gates sides} {
    if {![namespace exists ::$part]} {
        source [file join $joint::root char $part.tcl]
    }
}

proc joint::fail {message} {
    return -code error -errorcode {JOINT} "joint: $message"
}

proc joint::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The joint move of a gate: {inputs side second}, side the other inputs'
# values, second the pattern with both moved
proc joint::move {gate states} {
    set name [dict get $gate name]
    if {![dict exists $states joint $name]} {
        fail "no joint move for $name in char/sides.txt: run tclsh char/sides.tcl $name"
    }
    lassign [dict get $states joint $name] inputs first second
    set side [dict create]
    foreach input [gates::inputs $gate] bit [split $first ""] {
        if {$input ni $inputs} {
            dict set side $input $bit
        }
    }
    return [list $inputs $side $second]
}

# A single-input constraint of the Liberty cell under a side state such as
# x111, ps: type setup_rising or hold_rising, edge rise or fall
proc joint::single {gate cell input state type edge} {
    set when [gates::side_when $gate $state]
    foreach {condition value} [liberty::constraints $cell $input $type ${edge}_constraint] {
        if {$condition eq $when} {
            return [expr {1000.0 * $value}]
        }
    }
    fail "no $type ${edge}_constraint of $input under '$when'"
}

# Excess of each joint search over the greatest single value of its
# inputs: dict of {kind edge} to {joint single excess}, ps
proc joint::excess {joints singles} {
    set result [dict create]
    dict for {key value} $joints {
        if {![dict exists $singles $key] || [llength [dict get $singles $key]] == 0} {
            fail "no single-input value for [join $key { }]"
        }
        set single [tcl::mathfunc::max {*}[dict get $singles $key]]
        dict set result $key [list $value $single [expr {$value - $single}]]
    }
    return $result
}

proc joint::run {name} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    set gate [gates::gate $name]
    lassign [move $gate [sides::read]] inputs side second
    set cell [liberty::cell [liberty::read [file join $root build lib ubatl_$corner.lib]] $name]

    set joints [dict create]
    set singles [dict create]
    set core 0.0
    set transients 0
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set key ${kind}_$edge
            # each input alone, with the other at its moved value
            foreach input $inputs {
                set position [lsearch [gates::inputs $gate] $input]
                set state [string replace $second $position $position x]
                dict lappend singles [list $kind $edge] [single $gate $cell $input $state ${kind}_rising $edge]
            }

            # first within 50 ps past the greater single value, then over the whole bracket
            set single [tcl::mathfunc::max {*}[dict get $singles [list $kind $edge]]]
            set bracket [gates::seed_bracket $kind [expr {$single + $gates::seed_ps}]]
            set deck [gates::constraint_deck $gate $corner $netlist $key $inputs $side $kind $edge $header $bracket]
            lassign [ngspice::run $folder $key $deck] text seconds
            set core [expr {$core + $seconds}]
            incr transients [expr {3 + [lindex $bracket 2]}]
            set records [ngspice::records $text $key [gates::search_records $key]]
            if {![gates::bracket_held $records $key]} {
                set deck [gates::constraint_deck $gate $corner $netlist $key $inputs $side $kind $edge $header]
                lassign [ngspice::run $folder $key.full $deck] text seconds
                set core [expr {$core + $seconds}]
                incr transients [expr {2 + $gates::steps}]
                set records [ngspice::records $text $key [gates::search_records $key]]
            }
            lassign [gates::search_result $records $key "$name joint $key"] works
            dict set joints [list $kind $edge] [gates::constraint_value $kind $works]
        }
    }
    return [dict create inputs $inputs side $side excess [excess $joints $singles] \
        core_s $core transients $transients]
}

proc joint::report {figures} {
    set lines [list "# [join [dict get $figures inputs] { and }] together, others [dict get $figures side]" \
        "# kind edge joint_ps single_ps excess_ps"]
    set worst ""
    dict for {key entry} [dict get $figures excess] {
        lassign $key kind edge
        lassign $entry value single excess
        lappend lines [format "# %s %s %.1f %.1f %.1f" $kind $edge $value $single $excess]
        if {$worst eq "" || $excess > $worst} {
            set worst $excess
        }
    }
    dict for {key entry} [dict get $figures excess] {
        lappend lines [format "%s_excess_ps = %.2f" [join $key _] [lindex $entry 2]]
    }
    lappend lines [format "excess_ps = %.2f" $worst] "transients = [dict get $figures transients]" \
        [format "core_s = %.1f" [dict get $figures core_s]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/joint.tcl NAME"
        exit 2
    }
    if {[catch {puts [joint::report [joint::run [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
