# Liberty: tables, the writer and a reader of our own files

namespace eval liberty {
    # Units of the written files: time ns, capacitance pF, energy pJ, leakage pW
    variable digits 6
}

proc liberty::fail {message} {
    return -code error -errorcode {CHAR LIBERTY} $message
}

proc liberty::number {value} {
    variable digits
    if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
        fail "'$value' is not a finite number"
    }
    return [format %.${digits}g $value]
}

# Table from a dict of {ROW COLUMN} to value; every cell of the rows by
# columns must be present, and rows come out in index order
proc liberty::table {values rows columns what} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $values [list $row $column]]} {
                fail "$what: no value at row $row, column $column"
            }
            lappend line [dict get $values [list $row $column]]
        }
        lappend table $line
    }
    if {[dict size $values] != $rows * $columns} {
        fail "$what: [dict size $values] values for a $rows by $columns table"
    }
    return $table
}

proc liberty::greater {first second} {
    return [expr {$first >= $second ? $first : $second}]
}

proc liberty::quoted_list {numbers} {
    set items {}
    foreach value $numbers {
        lappend items [number $value]
    }
    return "\"[join $items {, }]\""
}

# Indented group text
proc liberty::group {indent head body} {
    set pad [string repeat "  " $indent]
    set lines [list "$pad$head \{"]
    foreach line $body {
        lappend lines "$pad  $line"
    }
    lappend lines "$pad\}"
    return $lines
}

proc liberty::table_group {kind template rows} {
    set lines [list "$kind ($template) \{" "  values ( \\"]
    set count [llength $rows]
    set index 0
    foreach row $rows {
        incr index
        set end [expr {$index < $count ? ", \\" : " \\"}]
        lappend lines "    [quoted_list $row]$end"
    }
    lappend lines "  );" "\}"
    return $lines
}

# thresholds: shares of the swing, {delay D low L high H}
# templates: more template groups; driven: more slews for the driver waveform
proc liberty::header {name corner slews loads thresholds {templates {}} {driven {}}} {
    foreach key {delay low high} {
        set $key [dict get $thresholds $key]
        set ${key}_pct [number [expr {100.0 * [set $key]}]]
    }
    set vdd [dict get $corner vdd]
    set vnw [expr {$vdd - [dict get $corner fbb]}]
    set lines [list \
        "comment : \"ubatl, written by char/char.tcl from ngspice runs on the extracted cells\";" \
        "delay_model : table_lookup;" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1uA\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "leakage_power_unit : \"1pW\";" \
        "capacitive_load_unit (1, pf);" \
        "nom_process : 1;" \
        "nom_temperature : [dict get $corner temp];" \
        "nom_voltage : $vdd;" \
        "input_threshold_pct_rise : $delay_pct;" \
        "input_threshold_pct_fall : $delay_pct;" \
        "output_threshold_pct_rise : $delay_pct;" \
        "output_threshold_pct_fall : $delay_pct;" \
        "slew_lower_threshold_pct_rise : $low_pct;" \
        "slew_lower_threshold_pct_fall : $low_pct;" \
        "slew_upper_threshold_pct_rise : $high_pct;" \
        "slew_upper_threshold_pct_fall : $high_pct;" \
        "slew_derate_from_library : 1;" \
        "default_max_transition : [number [lindex $slews end]];" \
        "voltage_map (VDD, $vdd);" \
        "voltage_map (VSS, 0);" \
        "voltage_map (VNW, $vnw);"]
    lappend lines {*}[group 0 "operating_conditions ($name)" [list \
        "process : 1;" "temperature : [dict get $corner temp];" "voltage : $vdd;"]]
    lappend lines "default_operating_conditions : $name;"

    # straight ramp from rail to rail
    set shares [list 0 $low $delay $high 1]
    set ramps [lsort -real -unique [concat $slews $driven]]
    set rows {}
    foreach slew $ramps {
        set row {}
        foreach share $shares {
            lappend row [expr {$share * $slew / ($high - $low)}]
        }
        lappend rows $row
    }
    lappend lines {*}[group 0 "lu_table_template (driver_waveform)" [list \
        "variable_1 : input_net_transition;" "variable_2 : normalized_voltage;" \
        "index_1 ([quoted_list $ramps]);" "index_2 ([quoted_list $shares]);"]]
    lappend lines {*}[group 0 "normalized_driver_waveform (driver_waveform)" [concat \
        [list "index_1 ([quoted_list $ramps]);" "index_2 ([quoted_list $shares]);"] \
        [list "values ([join [lmap row $rows {quoted_list $row}] {, }]);"]]]
    lappend lines {*}[group 0 "lu_table_template (delay_template)" [list \
        "variable_1 : input_net_transition;" "variable_2 : total_output_net_capacitance;" \
        "index_1 ([quoted_list $slews]);" "index_2 ([quoted_list $loads]);"]]
    lappend lines {*}[group 0 "power_lut_template (energy_template)" [list \
        "variable_1 : input_transition_time;" "variable_2 : total_output_net_capacitance;" \
        "index_1 ([quoted_list $slews]);" "index_2 ([quoted_list $loads]);"]]
    lappend lines {*}$templates
    return $lines
}

proc liberty::pg_pins {} {
    return [concat \
        [group 0 "pg_pin (VDD)" {"voltage_name : VDD;" "pg_type : primary_power;"}] \
        [group 0 "pg_pin (VSS)" {"voltage_name : VSS;" "pg_type : primary_ground;"}] \
        [group 0 "pg_pin (VNW)" {"voltage_name : VNW;" "pg_type : nwell;" "physical_connection : device_layer;"}]]
}

proc liberty::library {name header cells} {
    set body $header
    foreach cell $cells {
        lappend body "" {*}$cell
    }
    return "[join [group 0 "library ($name)" $body] "\n"]\n"
}

# Reader: the groups of a Liberty file as a tree of {head attributes groups},
# where attributes is a list of {name value} in file order

proc liberty::read {path} {
    if {![file readable $path]} {
        fail "no Liberty file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set brace [string first "\{" $text]
    if {$brace < 0 || ![string match "library *" [string trim [string range $text 0 [expr {$brace - 1}]]]]} {
        fail "$path: no library group"
    }
    set position 0
    set tree [parse_group $text position $path]
    if {[string trim [string range $text $position end]] ne ""} {
        fail "$path: text after the library group"
    }
    return $tree
}

# One group from position, which is left after its closing brace
proc liberty::parse_group {text positionName path} {
    upvar $positionName position
    set brace [string first "\{" $text $position]
    set name [string trim [string range $text $position [expr {$brace - 1}]]]
    set position [expr {$brace + 1}]
    set attributes {}
    set groups {}
    while 1 {
        set next {}
        foreach mark [list "\{" ";" "\}"] {
            set at [string first $mark $text $position]
            if {$at >= 0} {
                lappend next [list $at $mark]
            }
        }
        if {[llength $next] == 0} {
            fail "$path: group '$name' is not closed"
        }
        lassign [lindex [lsort -integer -index 0 $next] 0] at mark
        set statement [string trim [string range $text $position [expr {$at - 1}]]]
        switch -- $mark {
            "\}" {
                if {$statement ne ""} {
                    fail "$path: garbled statement '$statement' in group '$name'"
                }
                set position [expr {$at + 1}]
                return [list $name $attributes $groups]
            }
            "\{" {
                if {$statement eq ""} {
                    fail "$path: a group with no name in group '$name'"
                }
                lappend groups [parse_group $text position $path]
            }
            ";" {
                set position [expr {$at + 1}]
                if {[regexp {^(\w+)\s*:\s*(.*)$} $statement -> key value]} {
                    lappend attributes [list $key [string trim $value "\" "]]
                } elseif {[regexp {^(\w+)\s*\((.*)\)$} $statement -> key value]} {
                    lappend attributes [list $key $value]
                } else {
                    fail "$path: garbled statement '$statement' in group '$name'"
                }
            }
        }
    }
}

proc liberty::children {group pattern} {
    set found {}
    foreach child [lindex $group 2] {
        if {[string match $pattern [lindex $child 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group key} {
    foreach pair [lindex $group 1] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    fail "group '[lindex $group 0]' has no $key"
}

proc liberty::cell {tree name} {
    set found [children $tree "cell ($name)"]
    if {[llength $found] != 1} {
        fail "[llength $found] cells named $name in the library"
    }
    return [lindex $found 0]
}

# A cell group's name
proc liberty::cell_name {cell} {
    return [lindex [regexp -inline {\((.*)\)} [lindex $cell 0]] 1]
}

# The one pin group of a cell named pin
proc liberty::pin {cell pin} {
    set pins [children $cell "pin ($pin)"]
    if {[llength $pins] != 1} {
        fail "[cell_name $cell] has [llength $pins] pins named $pin"
    }
    return [lindex $pins 0]
}

# Every constraint of a pin, type and kind: {when value} pairs in the
# file's order, when "" for an unconditional one, ns
proc liberty::constraints {cell pin type kind} {
    set name [cell_name $cell]
    set pin_group [pin $cell $pin]
    set result {}
    foreach timing [children $pin_group "timing*"] {
        if {[catch {attribute $timing timing_type} found_type] || $found_type ne $type} continue
        set found [children $timing "$kind *"]
        if {[llength $found] != 1} {
            fail "$name $pin has a $type group with [llength $found] $kind tables"
        }
        set values [values [lindex $found 0]]
        if {[llength $values] != 1 || [llength [lindex $values 0]] != 1} {
            fail "$name $pin $type $kind is not one value"
        }
        set when ""
        catch {set when [attribute $timing when]}
        lappend result $when [lindex $values 0 0]
    }
    if {[llength $result] == 0} {
        fail "$name $pin has no $type $kind"
    }
    return $result
}

# values of a table group as a list of rows of numbers
proc liberty::values {group} {
    set text [attribute $group values]
    set rows {}
    foreach row [regexp -all -inline {"[^"]*"} $text] {
        set numbers {}
        foreach item [split [string trim $row {"}] ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                fail "table [lindex $group 0]: '$item' is not a number"
            }
            lappend numbers $item
        }
        lappend rows $numbers
    }
    if {[llength $rows] == 0} {
        fail "table [lindex $group 0] has no values"
    }
    return $rows
}

# index_1 of a table group, or of its template in the library tree
proc liberty::index {tree group {key index_1}} {
    foreach pair [lindex $group 1] {
        if {[lindex $pair 0] eq $key} {
            return [numbers [lindex $pair 1] "[lindex $group 0] $key"]
        }
    }
    set template [lindex [regexp -inline {\((.*)\)} [lindex $group 0]] 1]
    set found [concat [children $tree "lu_table_template ($template)"] \
        [children $tree "power_lut_template ($template)"]]
    if {[llength $found] != 1} {
        fail "table [lindex $group 0] has no $key and no template"
    }
    return [numbers [attribute [lindex $found 0] $key] "template $template $key"]
}

proc liberty::numbers {text what} {
    set items [split [string trim $text {" }] ,]
    set result {}
    foreach item $items {
        set item [string trim $item {" }]
        if {![string is double -strict $item]} {
            fail "$what: '$item' is not a number"
        }
        lappend result $item
    }
    if {[llength $result] == 0} {
        fail "$what is empty"
    }
    return $result
}

# CLK pulse widths of a cell, ns: a dict of high and low to {slews widths},
# slews {} for a single value
proc liberty::pulse_widths {tree cell pin} {
    set name [cell_name $cell]
    set pin_group [pin $cell $pin]
    set result [dict create]
    foreach phase {high low} kind {rise_constraint fall_constraint} {
        set found {}
        foreach timing [children $pin_group "timing*"] {
            if {![catch {attribute $timing timing_type} type] && $type eq "min_pulse_width"} {
                lappend found {*}[children $timing "$kind *"]
            }
        }
        if {[llength $found] != 1} {
            fail "$name $pin has [llength $found] min_pulse_width $kind tables"
        }
        set values [values [lindex $found 0]]
        if {[llength $values] != 1} {
            fail "$name $pin min_pulse_width $kind has [llength $values] rows"
        }
        set values [lindex $values 0]
        if {[llength $values] == 1} {
            dict set result $phase [list {} $values]
            continue
        }
        set slews [index $tree [lindex $found 0]]
        if {[llength $slews] != [llength $values]} {
            fail "$name $pin min_pulse_width $kind: [llength $values] values over [llength $slews] slews"
        }
        dict set result $phase [list $slews $values]
    }
    return $result
}

# A one-dimensional table {index values} at x, linear and extrapolated
# past its ends as OpenSTA does; a table of no index is its one value
proc liberty::at {table x} {
    lassign $table index values
    if {[llength $index] == 0} {
        return [lindex $values 0]
    }
    if {[llength $index] == 1} {
        return [lindex $values 0]
    }
    set last [expr {[llength $index] - 2}]
    for {set segment 0} {$segment < $last} {incr segment} {
        if {$x <= [lindex $index $segment+1]} break
    }
    lassign [lrange $index $segment $segment+1] x0 x1
    lassign [lrange $values $segment $segment+1] y0 y1
    if {$x1 == $x0} {
        fail "table index repeats $x0"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Arcs of an output pin from a related pin: {when tables}, tables a dict
# of cell_rise and cell_fall, where the arc has them, to {index rows
# columns}, columns the index_2 or ""
proc liberty::arcs {tree cell pin related} {
    set name [cell_name $cell]
    set pin_group [pin $cell $pin]
    set result {}
    foreach timing [children $pin_group "timing*"] {
        if {[catch {attribute $timing related_pin} from] || $from ne $related} continue
        if {![catch {attribute $timing timing_type} type] && $type ni {rising_edge falling_edge}} continue
        set when ""
        catch {set when [attribute $timing when]}
        set tables [dict create]
        foreach kind {cell_rise cell_fall} {
            set groups [children $timing "$kind *"]
            if {[llength $groups] > 1} {
                fail "$name $pin from $related has [llength $groups] $kind tables"
            }
            if {[llength $groups] == 1} {
                set group [lindex $groups 0]
                set columns {}
                catch {set columns [index $tree $group index_2]}
                dict set tables $kind [list [index $tree $group] [values $group] $columns]
            }
        }
        if {[dict size $tables] == 0} {
            fail "$name $pin from $related has an arc with no delay table"
        }
        lappend result [list $when $tables]
    }
    if {[llength $result] == 0} {
        fail "$name $pin has no arc from $related"
    }
    return $result
}

# A pin attribute as a number
proc liberty::pin_number {cell pin key} {
    set name [cell_name $cell]
    set pin_group [pin $cell $pin]
    set value [attribute $pin_group $key]
    if {![string is double -strict $value]} {
        fail "$name $pin $key '$value' is not a number"
    }
    return $value
}
