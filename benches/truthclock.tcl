#!/usr/bin/env tclsh
# Clock study of the truth-table bench, on the schematic TLMAJ3
#
#   tclsh benches/truthclock.tcl
#
# For each corner: the truth table at zero offset for a range of CLK low
# times, and the margin of every searched pattern for a range of sense
# sample times. Prints two tables. Run folder: build/benches/truthclock.

package require Tcl 8.6
source [file join [file dirname [info script]] truthtable.tcl]

namespace eval truthclock {
    variable corners {
        typ_1p20V_25C   {process tt temp 25 vdd 1.2
                         lows {100 150 200 250 300} senses {150 200 250 300 350}}
        slow_1p08V_125C {process ss temp 125 vdd 1.08
                         lows {200 250 300 350 400 450} senses {250 400 550 700}}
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

# Header as signoff writes it, with extra lines after it
proc truthclock::header {folder corner {extra {}}} {
    variable corners
    set values [dict get $corners $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set path [file join $folder header.spice]
    truth::write_text $path [join [list "* $corner" \
        ".lib $models mos_[dict get $values process]" ".option seed=1" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ".param fbb=0" \
        {*}$extra ""] "\n"]
    return $path
}

# Run with the corner's clock changed to high, low and sense
proc truthclock::with_clock {corner key value script} {
    set saved $::truth::clocks
    dict set ::truth::clocks $corner $key $value
    set status [catch {uplevel 1 $script} result options]
    set ::truth::clocks $saved
    return -options $options $result
}

proc truthclock::run {} {
    variable corners
    variable gate_name
    variable pattern
    set gate [truth::gate $gate_name]
    set connections [string tolower [truth::ports $gate]]
    set netlist [file join $truth::root spice $gate_name.spice]
    set lows {}
    set senses {}
    dict for {corner values} $corners {
        set folder [file join $truth::root build benches truthclock $corner]
        file mkdir $folder
        set header [header $folder $corner]
        set vdd [dict get $values vdd]
        set results [dict create]
        foreach low [dict get $values lows] {
            set deck [file join $folder table_$low.sp]
            with_clock $corner low $low {
                truth::write_text $deck [truth::table_deck $gate $header $netlist \
                    $gate_name $connections $corner]
            }
            lassign [truth::ngspice $folder $deck] text seconds
            set errors [truth::errors $gate [truth::parse_table $text [truth::sequence $gate]] $vdd]
            dict set results $low $errors
            lappend lows [list $corner $low $errors]
        }
        dict set shortest $corner [shortest $results]
        foreach sense [dict get $values senses] {
            set deck [file join $folder margin_$sense.sp]
            with_clock $corner sense $sense {
                truth::write_text $deck [truth::margin_deck $gate $header $netlist \
                    $gate_name $connections $corner $vdd]
            }
            lassign [truth::ngspice $folder $deck] text seconds
            set trials [truth::parse_trials $text [truth::searched $gate] "sense $sense"]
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
