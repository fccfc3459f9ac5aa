#!/usr/bin/env tclsh
# Characteriser: tclsh char/char.tcl [CELL ...]

package require Tcl 8.6

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/ubatl.toml
    variable library ubatl
    variable kinds {inverter tie}
}

foreach part {ngspice decks liberty} {
    source [file join $char::root char $part.tcl]
}
if {![namespace exists ::spec]} {
    source [file join $char::root synth spec.tcl]
}

proc char::fail {message} {
    return -code error -errorcode {CHAR} "char: $message"
}

# Cells

proc char::specs {} {
    variable root
    set specs [dict create]
    foreach file [lsort [glob -directory [file join $root specs] *.spec]] {
        set spec [spec::read $file]
        dict set specs [dict get $spec name] $spec
    }
    return $specs
}

# Cell area from the built LEF's SIZE
proc char::area {name} {
    variable root
    set path [file join $root build cells $name $name.lef]
    if {![file readable $path]} {
        fail "no LEF $path: build the cells first"
    }
    set text [ngspice::read_text $path]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "$path has no SIZE"
    }
    return [expr {round($width * $height * 1e6) / 1e6}]
}

proc char::extract {cells} {
    variable root
    variable config
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    if {[catch {exec -ignorestderr sh -c "cd '$root' && signoff extract $config $cells 2>&1"} message]} {
        fail "signoff extract failed: $message"
    }
    foreach cell $cells {
        if {![file readable [netlist $cell]]} {
            fail "signoff extract wrote no [netlist $cell]"
        }
    }
}

proc char::netlist {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# Jobs: {name deck expected}

proc char::inverter_jobs {cell corner} {
    set jobs {}
    set index 0
    foreach slew $decks::slews {
        lappend jobs [list $cell.$corner.slew$index \
            [decks::inverter_timing $cell [netlist $cell] $corner $slew] \
            [decks::inverter_records]]
        incr index
    }
    set vdd [dict get [decks::corner $corner] vdd]
    lappend jobs [list $cell.$corner.leakage \
        [decks::leakage $cell [netlist $cell] $corner "a y vdd vss vnw" A \
            [list [list 0 {va 0}] [list 1 [list va $vdd]]]] \
        {{leakage 0} {leakage 1}}]
    return $jobs
}

proc char::tie_jobs {cell corner} {
    set vdd [dict get [decks::corner $corner] vdd]
    return [list [list $cell.$corner.leakage \
        [decks::leakage $cell [netlist $cell] $corner "hi lo vdd vss vnw" {} {{held {}}} \
            [list hi $vdd lo 0]] \
        {{leakage held}}]]
}

# Assembly. results: dict of deck name to its records.

# records of the slew decks as one dict per measure, {ROW COLUMN} to value
proc char::grid {results cell corner names} {
    set grid [dict create]
    set row 0
    foreach slew $decks::slews {
        set records [dict get $results $cell.$corner.slew$row]
        dict for {id value} $records {
            lassign $id name column
            if {$name in $names} {
                dict set grid $name [list $row $column] $value
            }
        }
        incr row
    }
    return $grid
}

proc char::scaled {values scale} {
    set rows {}
    foreach row $values {
        set line {}
        foreach value $row {
            lappend line [expr {$value * $scale}]
        }
        lappend rows $line
    }
    return $rows
}

proc char::inverter_cell {cell corner results} {
    set vdd [dict get [decks::corner $corner] vdd]
    set rows [llength $decks::slews]
    set columns [llength $decks::loads]
    set leakage [dict get $results $cell.$corner.leakage]
    set leak_low [expr {[dict get $leakage {leakage 0}] * 1e12}]
    set leak_high [expr {[dict get $leakage {leakage 1}] * 1e12}]

    set grid [char::grid $results $cell $corner \
        {cell_rise cell_fall rise_transition fall_transition energy_rise energy_fall charge_rise charge_fall}]
    set tables [dict create]
    dict for {name values} $grid {
        dict set tables $name [liberty::table $values $rows $columns "$cell $corner $name"]
    }
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $name [scaled [dict get $tables $name] 1e9]
    }

    # internal energy, pJ: the supplies' energy less the load's CV2 on a
    # rising output and the leakage of the state after the edge
    set rise {}
    set fall {}
    foreach rise_row [dict get $tables energy_rise] fall_row [dict get $tables energy_fall] slew $decks::slews {
        set window [decks::window_ns $slew]
        set rise_line {}
        set fall_line {}
        foreach rise_value $rise_row fall_value $fall_row load $decks::loads {
            lappend rise_line [expr {$rise_value * 1e12 - $load * $vdd * $vdd - $leak_low * $window * 1e-9}]
            lappend fall_line [expr {$fall_value * 1e12 - $leak_high * $window * 1e-9}]
        }
        lappend rise $rise_line
        lappend fall $fall_line
    }

    # pin capacitance at the middle grid point, pF; A rises as Y falls
    set middle_row [expr {$rows / 2}]
    set middle_column [expr {$columns / 2}]
    set cap_rise [expr {[lindex [dict get $tables charge_fall] $middle_row $middle_column] / $vdd * 1e12}]
    set cap_fall [expr {[lindex [dict get $tables charge_rise] $middle_row $middle_column] / $vdd * 1e12}]

    set timing [list "related_pin : \"A\";" "timing_sense : negative_unate;" "timing_type : combinational;"]
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend timing {*}[liberty::table_group $name delay_template [dict get $tables $name]]
    }
    set power [list "related_pin : \"A\";"]
    lappend power {*}[liberty::table_group rise_power energy_template $rise]
    lappend power {*}[liberty::table_group fall_power energy_template $fall]

    set body [list "area : [liberty::number [area $cell]];" \
        "cell_leakage_power : [liberty::number [expr {($leak_low + $leak_high) / 2}]];"]
    lappend body {*}[liberty::group 0 "leakage_power ()" [list "when : \"!A\";" "value : [liberty::number $leak_low];"]]
    lappend body {*}[liberty::group 0 "leakage_power ()" [list "when : \"A\";" "value : [liberty::number $leak_high];"]]
    lappend body {*}[liberty::pg_pins]
    lappend body {*}[liberty::group 0 "pin (A)" [list "direction : input;" \
        "related_power_pin : VDD;" "related_ground_pin : VSS;" \
        "capacitance : [liberty::number [liberty::greater $cap_rise $cap_fall]];" \
        "rise_capacitance : [liberty::number $cap_rise];" \
        "fall_capacitance : [liberty::number $cap_fall];" \
        "max_transition : [liberty::number [lindex $decks::slews end]];"]]
    lappend body {*}[liberty::group 0 "pin (Y)" [concat [list "direction : output;" \
        "function : \"!A\";" "related_power_pin : VDD;" "related_ground_pin : VSS;" \
        "max_capacitance : [liberty::number [lindex $decks::loads end]];"] \
        [liberty::group 0 "timing ()" $timing] [liberty::group 0 "internal_power ()" $power]]]
    return [liberty::group 0 "cell ($cell)" $body]
}

proc char::tie_cell {cell corner results} {
    set leakage [expr {[dict get $results $cell.$corner.leakage {leakage held}] * 1e12}]
    set body [list "area : [liberty::number [area $cell]];" \
        "cell_leakage_power : [liberty::number $leakage];"]
    lappend body {*}[liberty::pg_pins]
    foreach {pin function} {HI 1 LO 0} {
        lappend body {*}[liberty::group 0 "pin ($pin)" [list "direction : output;" \
            "function : \"$function\";" "related_power_pin : VDD;" "related_ground_pin : VSS;"]]
    }
    return [liberty::group 0 "cell ($cell)" $body]
}

# Run

proc char::run {names} {
    variable root
    variable library
    variable kinds
    set specs [specs]
    if {[llength $names] == 0} {
        set names [dict keys $specs]
    }
    set cells {}
    set left {}
    foreach name $names {
        if {![dict exists $specs $name]} {
            fail "no spec for $name"
        }
        set kind [dict get $specs $name kind]
        if {$kind in $kinds} {
            lappend cells $name
        } else {
            lappend left "$name ($kind)"
        }
    }
    if {[llength $left] > 0} {
        puts "char: no characterisation yet for [join $left {, }]"
    }
    if {[llength $cells] == 0} {
        fail "no cell to characterise"
    }
    extract $cells

    set jobs {}
    set expected [dict create]
    foreach corner [decks::names] {
        foreach cell $cells {
            foreach job [[dict get $specs $cell kind]_jobs $cell $corner] {
                lassign $job name deck records
                lappend jobs [list $name $deck]
                dict set expected $name $records
            }
        }
    }
    set runs [ngspice::pool $jobs [file join $root build char]]

    set results [dict create]
    set core_seconds 0.0
    set transients 0
    dict for {name run} $runs {
        lassign $run log seconds
        dict set results $name [ngspice::records $log $name [dict get $expected $name]]
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients [regexp -all -line {^\s*tran\s} [lindex [lsearch -inline -index 0 $jobs $name] 1]]
    }

    set folder [file join $root build lib]
    file mkdir $folder
    foreach corner [decks::names] {
        set groups {}
        foreach cell $cells {
            lappend groups [[dict get $specs $cell kind]_cell $cell $corner $results]
        }
        set name ${library}_$corner
        set header [liberty::header $corner [decks::corner $corner] $decks::slews $decks::loads \
            [decks::thresholds]]
        set path [file join $folder $name.lib]
        ngspice::write_text $path [liberty::library $name $header $groups]
        puts "char: wrote build/lib/$name.lib"
    }
    puts [format "char: %d decks, %d transients, %.1f core-s" [llength $jobs] $transients $core_seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
