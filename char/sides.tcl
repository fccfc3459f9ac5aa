#!/usr/bin/env tclsh
# Side states and joint moves: tclsh char/sides.tcl [GATE ...]
#
# Each input's setup and hold is taken in every side state in which it
# decides Q. The joint bench's moves come from schematic margins at
# typ_1p20V_25C: run once, and again when a gate is added. Writes
# char/sides.txt.

package require Tcl 8.6

namespace eval sides {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner typ_1p20V_25C
    variable path [file join $root char sides.txt]
}

if {![namespace exists ::truth]} {
    source [file join $sides::root benches truthtable.tcl]
}

proc sides::fail {message} {
    return -code error -errorcode {CHAR SIDES} "sides: $message"
}

# Side patterns in which input decides Q: the pattern string with x at the
# input, then the two patterns it joins
proc sides::deciding {gate input} {
    set position [lsearch [dict get $gate inputs] $input]
    set result {}
    foreach pattern [truth::patterns $gate] {
        if {[string index $pattern $position] ne "0"} continue
        set other [string replace $pattern $position $position 1]
        if {[truth::expected $gate $pattern] != [truth::expected $gate $other]} {
            lappend result [list [string replace $pattern $position $position x] $pattern $other]
        }
    }
    if {[llength $result] == 0} {
        fail "[dict get $gate name]: $input never decides Q"
    }
    return $result
}

# Joint moves: two inputs that rise together from first to second, where
# Q changes only when both have moved: {inputs first second margin}, the
# one of least margin over its two patterns. Ties go to the lower second
# pattern, then the lower first.
proc sides::joint {gate margins} {
    set inputs [dict get $gate inputs]
    set candidates {}
    foreach first [truth::patterns $gate] {
        set value [truth::expected $gate $first]
        for {set one 0} {$one < [llength $inputs]} {incr one} {
            for {set two [expr {$one + 1}]} {$two < [llength $inputs]} {incr two} {
                if {[string index $first $one] ne "0" || [string index $first $two] ne "0"} continue
                set alone_one [string replace $first $one $one 1]
                set alone_two [string replace $first $two $two 1]
                set second [string replace $alone_one $two $two 1]
                if {[truth::expected $gate $second] == $value} continue
                if {[truth::expected $gate $alone_one] != $value || [truth::expected $gate $alone_two] != $value} continue
                foreach pattern [list $first $second] {
                    if {![dict exists $margins $pattern]} {
                        fail "[dict get $gate name]: no margin for pattern $pattern"
                    }
                }
                set margin [expr {min([dict get $margins $first], [dict get $margins $second])}]
                lappend candidates [list [list [lindex $inputs $one] [lindex $inputs $two]] $first $second $margin]
            }
        }
    }
    if {[llength $candidates] == 0} {
        return {}
    }
    return [lindex [lsort -real -index 3 [lsort -index 2 [lsort -index 1 $candidates]]] 0]
}

# Schematic margins of every pattern: dict of pattern to V
proc sides::margins {gate folder} {
    variable root
    variable corner
    set name [dict get $gate name]
    set ports [truth::ports $gate]
    set header [file join $folder header.spice]
    truth::write_text $header [ngspice::header $corner]
    set schematic [file join $folder $name.spice]
    truth::write_text $schematic [truth::subcircuit [file join $root spice $name.spice] $name $ports]
    set vdd [dict get [ngspice::corner $corner] vdd]
    set low [ngspice::parameter [ngspice::corner $corner] clk_low_ps]
    set patterns [truth::patterns $gate]
    lassign [ngspice::run $folder $name [truth::margin_deck $gate $header $schematic $name \
        [truth::connections $gate] [truth::timing $corner $low] $vdd $patterns]] text
    set margins [dict create]
    dict for {pattern trials} [truth::parse_trials $text $patterns "$name schematic margins"] {
        dict set margins $pattern [lindex [truth::margin $trials] 0]
    }
    return $margins
}

proc sides::run {names} {
    variable root
    variable path
    variable corner
    if {[llength $names] == 0} {
        foreach file [lsort [glob -directory [file join $root specs] *.spec]] {
            set text [truth::read_text $file]
            if {[regexp -line {^kind\s+threshold\s*$} $text]} {
                regexp -line {^name\s+(\S+)} $text -> name
                lappend names $name
            }
        }
    }
    set joints {}
    foreach name $names {
        set gate [truth::gate $name]
        set folder [file join $root build char sides $name]
        file mkdir $folder
        set margins [margins $gate $folder]
        set pair [joint $gate $margins]
        if {$pair ne ""} {
            lassign $pair inputs first second margin
            lappend joints [format "joint %s %s %s %s %.1f" $name [join $inputs ,] $first $second [expr {1000 * $margin}]]
        }
        puts "sides: $name done"
    }
    set lines [list "# Joint moves for the joint setup and hold bench: two inputs that must both" \
        "# rise to change Q, of least schematic margin over both patterns at" \
        "# $corner. Written by char/sides.tcl." "# joint gate inputs from to margin_mV" {*}$joints]
    truth::write_text $path "[join $lines \n]\n"
    puts "sides: wrote char/sides.txt"
}

# The joint moves of a file: dict with joint, dict of gate to {inputs
# first second}
proc sides::read {{file ""}} {
    variable path
    if {$file eq ""} {
        set file $path
    }
    if {![file isfile $file]} {
        fail "no joint moves $file: run tclsh char/sides.tcl"
    }
    set result [dict create]
    foreach line [split [truth::read_text $file] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "joint"} {
            if {[llength $line] != 6 || ![regexp {^[01]+$} [lindex $line 3]] || ![regexp {^[01]+$} [lindex $line 4]]
                    || [llength [split [lindex $line 2] ,]] != 2} {
                fail "$file: garbled line '$line'"
            }
            lassign $line - gate inputs first second
            dict set result joint $gate [list [split $inputs ,] $first $second]
            continue
        }
        fail "$file: garbled line '$line'"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sides::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
