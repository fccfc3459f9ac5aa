#!/usr/bin/env tclsh
# Clock study of the truth-table bench on the schematic TLMAJ3: tclsh studies/truthclock.tcl

package require Tcl 8.6
source [file join [file dirname [info script]] .. benches truthtable.tcl]

namespace eval truthclock {
    # CLK low and sense-sample times tried, ps
    variable grids {
        typ_1p20V_25C   {lows {100 150 200 250 300} senses {150 200 250 300 350}}
        slow_1p08V_125C {lows {200 250 300 350 400 450} senses {250 400 550 700}}
    }
    variable gate_name TLMAJ3
    variable pattern 011
}

# Least low time from which every longer one is right too.
# results: dict low -> errors
proc truthclock::shortest {results} {
    if {[dict size $results] == 0} {
        truth::fail "no CLK-low results"
    }
    set shortest ""
    foreach low [lsort -real -decreasing [dict keys $results]] {
        set errors [dict get $results $low]
        if {![string is integer -strict $errors] || $errors < 0} {
            truth::fail "CLK low $low ps: '$errors' is not a count of errors"
        }
        if {$errors > 0} {
            break
        }
        set shortest $low
    }
    if {$shortest eq ""} {
        truth::fail "wrong at the longest CLK low tried"
    }
    return $shortest
}

# Header of a corner, with extra lines after it
proc truthclock::header {folder corner {extra {}}} {
    set path [file join $folder header.spice]
    truth::write_text $path [join [list [ngspice::header $corner] {*}$extra ""] "\n"]
    return $path
}

proc truthclock::run {} {
    variable grids
    variable gate_name
    variable pattern
    set gate [truth::gate $gate_name]
    set connections [truth::connections $gate]
    set netlist [file join $truth::root spice $gate_name.spice]
    set lows {}
    set senses {}
    dict for {corner grid} $grids {
        set folder [file join $truth::root build benches truthclock $corner]
        file mkdir $folder
        set header [header $folder $corner]
        set values [ngspice::corner $corner]
        set vdd [dict get $values vdd]
        set clk_low [ngspice::parameter $values clk_low_ps]
        set results [dict create]
        foreach low [dict get $grid lows] {
            set timing [truth::timing $corner $low]
            lassign [ngspice::run $folder table_$low [truth::table_deck $gate $header $netlist \
                $gate_name $connections $timing]] text seconds
            set errors [truth::errors $gate [truth::parse_table $text [truth::sequence $gate]] $vdd]
            dict set results $low $errors
            lappend lows [list $corner $low $errors]
        }
        dict set shortest $corner [shortest $results]
        foreach sense [dict get $grid senses] {
            set timing [dict replace [truth::timing $corner $clk_low] sense $sense]
            lassign [ngspice::run $folder margin_$sense [truth::margin_deck $gate $header $netlist \
                $gate_name $connections $timing $vdd [list $pattern]]] text seconds
            set trials [truth::parse_trials $text [list $pattern] "sense $sense"]
            lassign [truth::margin [dict get $trials $pattern]] margin note
            lappend senses [list $corner $sense [format %.1f [expr {1000 * $margin}]] $note]
        }
    }
    return [list $lows $shortest $senses]
}

proc truthclock::report {lows shortest senses} {
    variable gate_name
    variable pattern
    set lines [list "$gate_name schematic, truth table at zero offset" "" \
        "| corner | CLK low, ps | errors |" "|---|---|---|"]
    foreach row $lows {
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    dict for {corner low} $shortest {
        lappend lines "$corner: shortest CLK low with every longer one right: $low ps"
    }
    lappend lines "" "$gate_name schematic, margin of $pattern" "" \
        "| corner | sense sample, ps | margin, mV | note |" "|---|---|---|---|"
    foreach row $senses {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        puts [truthclock::report {*}[truthclock::run]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
