#!/usr/bin/env tclsh
# Characteriser: tclsh char/char.tcl [CELL ...]

package require Tcl 8.6

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/ubatl.toml
    variable library ubatl
    variable kinds {inverter tie threshold fill decap}
    variable limits_file signoff/ubatl.limits.toml

    # Searches start from the values of the Liberty files here, where they
    # hold the cell; "" starts every search afresh
    variable seed_folder [file join $root lib]
    variable figures
}

foreach part {ngspice decks liberty gates sides} {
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

# A fill cell has no device, so no deck
proc char::fill_jobs {cell corner} {
    return {}
}

proc char::decap_jobs {cell corner} {
    return [list [list $cell.$corner.leakage \
        [decks::leakage $cell [netlist $cell] $corner "vdd vss vnw" {} {{held {}}}] \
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

# Physical cells, as the kit's fillers and decaps have them
proc char::spacer_cell {cell leakage footprint flag} {
    set body [list "area : [liberty::number [area $cell]];" \
        "cell_footprint : \"$footprint\";" \
        "cell_leakage_power : [liberty::number $leakage];" \
        "dont_touch : true;" "dont_use : true;" "$flag : true;"]
    lappend body {*}[liberty::pg_pins]
    return [liberty::group 0 "cell ($cell)" $body]
}

proc char::fill_cell {cell corner results} {
    return [spacer_cell $cell 0 fill is_filler_cell]
}

proc char::decap_cell {cell corner results} {
    set leakage [expr {[dict get $results $cell.$corner.leakage {leakage held}] * 1e12}]
    return [spacer_cell $cell $leakage decap is_decap_cell]
}

# Threshold gates. Jobs are {name deck records transients}.

proc char::threshold_first {cell corner} {
    set gate [gates::gate $cell]
    set netlist [netlist $cell]
    set prefix $cell.$corner
    set jobs [list \
        [list $prefix.sweep [gates::sweep_deck $gate $corner $netlist] [gates::sweep_records $gate] \
            [llength [truth::patterns $gate]]] \
        [list $prefix.leakage [gates::leakage_deck $gate $corner $netlist] [gates::leakage_records $gate] 0] \
        [list $prefix.capacitance [gates::capacitance_deck $gate $corner $netlist] \
            [gates::capacitance_records $gate] 1] \
        [list $prefix.low [gates::low_deck $gate $corner $netlist low] [gates::low_records low] \
            [expr {1 + $gates::low_steps}]]]
    foreach input [gates::inputs $gate] {
        foreach entry [sides::deciding $gate $input] {
            set state [lindex $entry 0]
            set side [gates::side_values $gate $input $state]
            set when [gates::side_when $gate $state]
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set key ${input}_${state}_${kind}_$edge
                    set full [list [gates::constraint_deck $gate $corner $netlist $key [list $input] $side $kind $edge] \
                        [expr {2 + $gates::steps}]]
                    set seed [committed $cell $corner [list $input ${kind}_rising ${edge}_constraint $when]]
                    if {$seed eq ""} {
                        lappend jobs [list $prefix.$key [lindex $full 0] [gates::search_records $key] [lindex $full 1]]
                        continue
                    }
                    set bracket [gates::seed_bracket $kind $seed]
                    lappend jobs [list $prefix.$key \
                        [gates::constraint_deck $gate $corner $netlist $key [list $input] $side $kind $edge "" $bracket] \
                        [gates::search_records $key] [expr {3 + [lindex $bracket 2]}] [list $key {*}$full]]
                }
            }
        }
    }
    return $jobs
}

proc char::threshold_second {cell corner results} {
    variable figures
    set gate [gates::gate $cell]
    set netlist [netlist $cell]
    set prefix $cell.$corner
    set sweep [gates::sweep_results $gate [dict get $results $prefix.sweep]]
    set slow [gates::arc_patterns $gate $sweep]
    set figures($cell,$corner,sweep) $sweep
    set figures($cell,$corner,energies) [gates::sweep_energies $gate [dict get $results $prefix.sweep]]
    set figures($cell,$corner,slow_patterns) $slow
    set jobs {}
    set plan [gates::grid_plan $gate $slow 1]
    set figures($cell,$corner,slow) $plan
    set every [gates::every_plan $gate]
    set figures($cell,$corner,every) $every
    foreach slew $gates::clk_slews index [lsearch -all $gates::clk_slews *] {
        lappend jobs [list $prefix.slow$index [gates::grid_deck $gate $corner $netlist $slew $plan] \
            [gates::grid_records $plan] [llength $gates::loads]] \
            [list $prefix.every$index [gates::every_deck $gate $corner $netlist $slew $every] \
            [gates::every_records $every] [llength $gates::loads]]
    }
    set base [committed_low $cell $corner]
    foreach slew [gates::pulse_slews] index [lsearch -all [gates::pulse_slews] *] {
        set seed [high_seed $cell $corner $slew $base]
        foreach name [list high$index edge$index] ramp [list $slew [expr {$slew * $gates::edge_factor}]] {
            set full [list [gates::high_deck $gate $corner $netlist high $slow {} $ramp] [expr {2 + $gates::steps}]]
            if {$seed eq ""} {
                lappend jobs [list $prefix.$name [lindex $full 0] [gates::search_records high] [lindex $full 1]]
            } else {
                set bracket [gates::seed_bracket high $seed]
                lappend jobs [list $prefix.$name [gates::high_deck $gate $corner $netlist high $slow $bracket $ramp] \
                    [gates::search_records high] [expr {3 + [lindex $bracket 2]}] [list high {*}$full]]
            }
        }
    }
    return $jobs
}

# The CLK high search's committed value at a slew, ps: the stated CLK high
# less the walk's steps, which the CLK low shows over the margin search's
# value base, or ""
proc char::high_seed {cell corner slew base} {
    set high [committed_pulse $cell $corner high $slew]
    set low [committed_pulse $cell $corner low $slew]
    if {$high eq "" || $low eq "" || $base eq ""} {
        return ""
    }
    return [expr {$high - round(($low - $base) / double($gates::low_grid_ps)) * $gates::low_grid_ps}]
}

# Stated CLK high and low at each CLK slew: the walk of every pattern pair
# on a ramp edge_factor times the slew, both phases the same number of
# grid steps over the CLK high search's and the margin search's values. Sets
# figures(CELL,CORNER,walk) to the walk and figures(CELL,CORNER,pulse) to
# {slews highs lows} in ps. Returns {core_seconds transients}.
proc char::walk_search {cells results} {
    variable root
    variable figures
    set jobs {}
    set expected [dict create]
    set plan {}
    foreach corner [decks::names] {
        foreach cell $cells {
            set gate [gates::gate $cell]
            set prefix $cell.$corner
            set walk [gates::pairs [truth::patterns $gate]]
            set figures($cell,$corner,walk) $walk
            set base [dict get $figures($cell,$corner,low) stated]
            set fastest ""
            dict for {pattern row} $figures($cell,$corner,sweep) {
                foreach value [list [lindex $row 0] [lindex $row 2]] {
                    if {$fastest eq "" || $value < $fastest} {
                        set fastest $value
                    }
                }
            }
            set read [expr {0.5 * $fastest / 1000.0}]
            foreach slew [gates::pulse_slews] index [lsearch -all [gates::pulse_slews] *] {
                set high 0
                foreach name [list high$index edge$index] {
                    lassign [gates::search_result [dict get $results $prefix.$name] high \
                        "$prefix CLK high at CLK slew $slew ns ($name)"] works
                    set high [expr {max($high, $works)}]
                }
                set seed [committed_pulse $cell $corner low $slew]
                if {$seed ne ""} {
                    set seed [expr {int(round(($seed - $base) / double($gates::low_grid_ps)))}]
                    if {$seed < 0 || $seed > $gates::walk_top} {
                        set seed ""
                    }
                }
                set name $prefix.walk$index
                lappend jobs [list $name [gates::walk_deck $gate $corner [netlist $cell] walk $walk $high \
                    [expr {$slew * $gates::edge_factor}] $read $base $seed]]
                dict set expected $name [gates::walk_records walk]
                lappend plan [list $cell $corner $index $slew $high $base $seed]
            }
        }
    }
    set runs [ngspice::pool $jobs [file join $root build char]]
    set core_seconds 0.0
    set transients 0
    set pulse [dict create]
    foreach entry $plan {
        lassign $entry cell corner index slew high base seed
        set name $cell.$corner.walk$index
        lassign [dict get $runs $name] text seconds
        set records [ngspice::records $text $name [dict get $expected $name]]
        set step [gates::walk_result $records walk "$cell.$corner CLK high and low at CLK slew $slew ns"]
        set high [expr {$high + $step * $gates::low_grid_ps}]
        set low [expr {$base + $step * $gates::low_grid_ps}]
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients [gates::walk_transients $records walk $seed]
        dict lappend pulse $cell,$corner $slew $high $low
        puts [format "char: CLK high and low of %s at %s, CLK slew %g ns: %.1f and %d ps, %d steps over their searches" \
            $cell $corner $slew $high $low $step]
    }
    dict for {key triples} $pulse {
        set figures($key,pulse) [list [lmap {slew high low} $triples {set slew}] \
            [lmap {slew high low} $triples {set high}] [lmap {slew high low} $triples {set low}]]
    }
    return [list $core_seconds $transients]
}

# Stated CLK low of every threshold gate and corner, by the rule of
# gates::low_start, in rounds: each round runs the schematic searches and
# tables of every unfinished search side by side, then their extracted
# searches. Sets figures(CELL,CORNER,low) to the final search state.
# Returns {core_seconds transients}.
proc char::low_search {cells results} {
    variable root
    variable figures
    variable limits_file
    set folder [file join $root build char low]
    file mkdir $folder
    set rows [ngspice::toml [file join $root $limits_file] spec]
    set states [dict create]
    foreach corner [decks::names] {
        set header [file join $folder $corner.header.spice]
        ngspice::write_text $header [ngspice::header $corner]
        set promise [ngspice::parameter [decks::corner $corner] clk_low_ps]
        foreach cell $cells {
            set gate [gates::gate $cell]
            set schematic [file join $folder ${cell}_schematic.spice]
            ngspice::write_text $schematic [truth::subcircuit [file join $root spice $cell.spice] $cell \
                [truth::ports $gate] ${cell}_schematic]
            set edge [gates::low_result [dict get $results $cell.$corner.low] low "$cell.$corner CLK low"]
            dict set states $cell,$corner [dict create gate $gate corner $corner \
                limits [gates::row_limits $cell $rows] paths [list $header [netlist $cell] $schematic] seeds {} \
                state [gates::low_start $edge $promise [expr {$gates::low_top * $gates::low_grid_ps}] \
                    [committed_low $cell $corner]]]
        }
    }

    set core_seconds 0.0
    set transients 0
    set round 0
    while 1 {
        set active {}
        dict for {key entry} $states {
            if {[dict get $entry state next] ne ""} {
                lappend active $key
            }
        }
        if {[llength $active] == 0} break
        if {[incr round] > $gates::low_rounds} {
            fail "the CLK low search of [join $active {, }] did not end in $gates::low_rounds rounds"
        }

        # schematic searches and tables
        set jobs {}
        foreach key $active {
            set entry [dict get $states $key]
            lassign [dict get $entry state next] low kind
            set gate [dict get $entry gate]
            set patterns [gates::low_patterns $gate $kind [dict get $entry state patterns]]
            set name [string map {, .} $key].low$round
            dict set states $key trial [list $name $low $patterns]
            foreach {what deck} [gates::low_first_decks $gate [dict get $entry corner] $low $patterns \
                    [dict get $entry paths] [dict get $entry seeds]] {
                lappend jobs [list $name.$what $deck]
            }
        }
        set runs [ngspice::pool $jobs $folder]
        set jobs {}
        foreach key $active {
            set entry [dict get $states $key]
            lassign [dict get $entry trial] name low patterns
            set gate [dict get $entry gate]
            set corner [dict get $entry corner]
            set schematic [dict create]
            set errors ""
            if {[dict exists $runs $name.schematic]} {
                lassign [dict get $runs $name.schematic] text seconds
                set schematic [truth::parse_trials $text [gates::low_representatives $gate $patterns] $name.schematic]
                set core_seconds [expr {$core_seconds + $seconds}]
                dict for {pattern trials} $schematic {
                    incr transients [llength $trials]
                    dict set states $key seeds $pattern [truth::margin $trials]
                }
            }
            if {[dict exists $runs $name.table]} {
                lassign [dict get $runs $name.table] text seconds
                set errors [truth::errors $gate [truth::parse_table $text [truth::sequence $gate]] \
                    [dict get [decks::corner $corner] vdd]]
                set core_seconds [expr {$core_seconds + $seconds}]
                incr transients
            }
            dict set states $key schematic $schematic
            dict set states $key errors $errors
            set deck [gates::low_extracted_deck $gate $corner $low $patterns [dict get $entry paths] $schematic]
            if {$deck ne ""} {
                lappend jobs [list $name.extracted $deck]
            }
        }

        # extracted searches, then the next step of each
        set runs [ngspice::pool $jobs $folder]
        foreach key $active {
            set entry [dict get $states $key]
            lassign [dict get $entry trial] name low patterns
            set gate [dict get $entry gate]
            set extracted [dict create]
            if {[dict exists $runs $name.extracted]} {
                lassign [dict get $runs $name.extracted] text seconds
                set extracted [truth::parse_trials $text [lsearch -all -inline -exact -not $patterns table] \
                    $name.extracted]
                set core_seconds [expr {$core_seconds + $seconds}]
                dict for {pattern trials} $extracted {
                    incr transients [llength $trials]
                }
            }
            set failing [gates::low_failing $gate [dict get $entry limits] [dict get $entry errors] \
                [dict get $entry schematic] $extracted]
            dict set states $key state [gates::low_advance [dict get $entry state] $failing]
            puts "char: CLK low of [string map {, { at }} $key], $low ps:\
                [expr {[llength $failing] ? "fails at [join $failing {, }]" : "every row holds"}]"
        }
    }
    dict for {key entry} $states {
        set figures($key,low) [dict get $entry state]
    }
    return [list $core_seconds $transients]
}

# The margin search's CLK low in the committed Liberty file, ps: the least
# CLK low it states at any slew, or "" for a cell or corner it does not hold
proc char::committed_low {cell corner {folder ""}} {
    set tree [committed_tree $corner $folder]
    if {$tree eq "" || [llength [liberty::children $tree "cell ($cell)"]] == 0} {
        return ""
    }
    set widths [liberty::pulse_widths $tree [liberty::cell $tree $cell] CLK]
    return [expr {round(1000.0 * [tcl::mathfunc::min {*}[lindex [dict get $widths low] 1]])}]
}

# The committed CLK high or low at a CLK slew, ps, or ""
proc char::committed_pulse {cell corner phase slew {folder ""}} {
    set tree [committed_tree $corner $folder]
    if {$tree eq "" || [llength [liberty::children $tree "cell ($cell)"]] == 0} {
        return ""
    }
    set widths [liberty::pulse_widths $tree [liberty::cell $tree $cell] CLK]
    return [expr {1000.0 * [liberty::at [dict get $widths $phase] $slew]}]
}

# The committed Liberty file of a corner, read once, or ""
proc char::committed_tree {corner {folder ""}} {
    variable library
    variable committed_files
    variable seed_folder
    if {$folder eq ""} {
        set folder $seed_folder
    }
    if {$folder eq ""} {
        return ""
    }
    set path [file join $folder ${library}_$corner.lib]
    if {![file isfile $path]} {
        return ""
    }
    if {![info exists committed_files($path)]} {
        set committed_files($path) [liberty::read $path]
    }
    return $committed_files($path)
}

# A constraint of the committed Liberty file, {pin type kind when}, in ps,
# or "" for a cell, corner or when it does not hold
proc char::committed {cell corner constraint {folder ""}} {
    set tree [committed_tree $corner $folder]
    if {$tree eq ""} {
        return ""
    }
    set cells [liberty::children $tree "cell ($cell)"]
    if {[llength $cells] == 0} {
        return ""
    }
    lassign $constraint pin type kind when
    foreach {condition value} [liberty::constraints [lindex $cells 0] $pin $type $kind] {
        if {$condition eq $when} {
            return [expr {1000.0 * $value}]
        }
    }
    return ""
}

# Table rows, one for each CLK slew, of a grid record, scaled; a record's
# key is the load's index after key
proc char::gate_table {results prefix which name scale {key ""}} {
    set rows {}
    foreach index [lsearch -all $gates::clk_slews *] {
        set records [dict get $results $prefix.$which$index]
        set row {}
        foreach load [lsearch -all $gates::loads *] {
            set value [dict get $records [list $name $key$load]]
            if {$value <= 0} {
                fail "$prefix.$which$index: $name is $value at load $load"
            }
            lappend row [expr {$value * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

proc char::threshold_cell {cell corner results} {
    variable figures
    set gate [gates::gate $cell]
    set prefix $cell.$corner
    set values [dict create area [area $cell]]
    set leakage [gates::leakage_results $gate $corner [dict get $results $prefix.leakage]]
    dict set values leakage $leakage
    dict set values capacitance [gates::capacitance_results $gate $corner [dict get $results $prefix.capacitance]]
    set tables [dict create]
    foreach measure [lindex $figures($cell,$corner,slow) 1] {
        set name [lindex $measure 3]
        dict set tables $name [list [gate_table $results $prefix slow ${name}_d 1e9] \
            [gate_table $results $prefix slow ${name}_s 1e9]]
    }
    dict set values slow $tables
    set every [dict create]
    foreach measure [lindex $figures($cell,$corner,every) 1] {
        set pattern [lindex $measure 1]
        foreach vector {q_d q_s qn_d qn_s} {
            dict set every $pattern $vector [gate_table $results $prefix every $vector 1e9 ${pattern}_]
        }
    }
    dict set values fast [gates::fast_arcs $gate $every]

    # internal energy of the cycles in which Q rises and falls, less the
    # load's C VDD^2 that each charges and the mean leakage
    set vdd [dict get [decks::corner $corner] vdd]
    set leak [gates::mean_leakage $leakage]
    set period [gates::period $corner]
    set energy {}
    foreach cycle {1 2} {
        set rows {}
        foreach row [gate_table $results $prefix slow energy$cycle 1e12] {
            set line {}
            foreach value $row load $gates::loads {
                lappend line [expr {$value - $load * $vdd * $vdd - $leak * $period * 1e-9}]
            }
            lappend rows $line
        }
        lappend energy $rows
    }
    dict set values energy $energy
    dict set values clock_energy [clock_energy $results $cell $corner $leak]

    set constraints [dict create]
    foreach input [gates::inputs $gate] {
        set entries {}
        foreach state [lmap entry [sides::deciding $gate $input] {lindex $entry 0}] {
            set entry [list $state]
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set key ${input}_${state}_${kind}_$edge
                    lassign [gates::search_result [dict get $results $prefix.$key] $key "$prefix $key"] works
                    lappend entry [gates::constraint_value $kind $works]
                }
            }
            lappend entries $entry
        }
        dict set constraints $input $entries
    }
    dict set values constraints $constraints
    dict set values pulse $figures($cell,$corner,pulse)
    set figures($cell,$corner,values) $values
    return [gates::liberty_cell $gate $values]
}

# Energy of a holding cycle, pJ, less the mean leakage: {rise fall} rows
# over CLK slew for CLK high and CLK low. The grid holds one pattern at
# each slew, mean over the loads, and is scaled to the mean over every
# pattern of the sweep, because the holding cycle's energy moves with the
# pattern (TLSUM 37 to 45 fJ at typ_1p20V_25C).
proc char::clock_energy {results cell corner leak} {
    variable figures
    set prefix $cell.$corner
    set energies $figures($cell,$corner,energies)
    set pattern [lindex $figures($cell,$corner,slow) 0 end]
    set timing [gates::timing $corner]
    set result {}
    foreach name {hold_rise hold_fall} column {1 2} window [list [dict get $timing high] [dict get $timing low]] {
        set mean [mean [lmap {key values} $energies {lindex $values $column}]]
        set scale [expr {$mean / [lindex [dict get $energies $pattern] $column]}]
        set row {}
        foreach values [gate_table $results $prefix slow $name 1e12] {
            lappend row [expr {[mean $values] * $scale - $leak * $window * 1e-9}]
        }
        lappend result $row
    }
    return $result
}

proc char::mean {values} {
    if {[llength $values] == 0} {
        fail "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Datasheet tables of the threshold gates, build/char/gates.md

proc char::report {cells specs} {
    variable root
    variable figures
    set lines {}
    foreach cell $cells {
        if {[dict get $specs $cell kind] ne "threshold"} continue
        set gate [gates::gate $cell]
        lappend lines "## $cell" ""
        foreach corner [decks::names] {
            set values $figures($cell,$corner,values)
            lappend lines "### $corner" "" \
                "CLK to Q at CLK slew [lindex $gates::clk_slews $gates::middle] ns and\
                [lindex $gates::loads $gates::middle] pF on Q and QN, each pattern after the strongest opposite one:" "" \
                "| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |" \
                "|---|---|---|---|---|---|---|"
            dict for {pattern row} $figures($cell,$corner,sweep) {
                lassign $row q_d q_s qn_d qn_s
                lappend lines [format "| %s | %d | %s | %.1f | %.1f | %.1f | %.1f |" $pattern \
                    [truth::sum $gate $pattern] [expr {[gates::expected $gate $pattern] ? "rise" : "fall"}] \
                    $q_d $q_s $qn_d $qn_s]
            }
            set points [expr {[llength $gates::clk_slews] * [llength $gates::loads]}]
            lappend lines "" "| arc | slowest pattern | ps | fastest patterns, grid points of $points |" "|---|---|---|---|"
            foreach arc {q_rise q_fall qn_rise qn_fall} {
                lassign [dict get $figures($cell,$corner,slow_patterns) $arc] slow_pattern slow_delay
                set fastest [lmap entry [dict get $values fast $arc] {format "%s (%d)" {*}[lrange $entry 0 1]}]
                lappend lines [format "| %s | %s | %.1f | %s |" [string map {_ " "} [string toupper $arc 0 1]] \
                    $slow_pattern $slow_delay [join $fastest ", "]]
            }
            lappend lines "" "| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |" \
                "|---|---|---|---|---|---|"
            dict for {input entries} [dict get $values constraints] {
                foreach entry $entries {
                    lassign $entry side setup_rise setup_fall hold_rise hold_fall
                    set when [gates::side_when $gate $side]
                    lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f |" $input \
                        [expr {$when eq "" ? "none" : $when}] {*}[lmap value [list $setup_rise $setup_fall $hold_rise $hold_fall] {
                            expr {abs($value) < 0.05 ? 0.0 : $value}}]]
                }
            }
            set leakage [lmap {key entry} [dict get $values leakage] {lindex $entry 1}]
            lappend lines "" [format "Leakage %.0f to %.0f pW over %d states." \
                [tcl::mathfunc::min {*}$leakage] [tcl::mathfunc::max {*}$leakage] [llength $leakage]] ""
            set search $figures($cell,$corner,low)
            set trials {}
            foreach {low failing} [dict get $search tried] {
                lappend trials "$low ps [expr {[llength $failing] ? "fails at [join $failing {, }]" : "passes"}]"
            }
            lappend lines "On the truth-table bench's clock the zero-offset table is right from [dict get $search edge] ps\
                of CLK low (10 ps grid), and the truth-table rows were tried at [join $trials {; }]. The walk of\
                all [llength $figures($cell,$corner,walk)] pattern pairs raises CLK high from its search and CLK\
                low from [dict get $search stated] ps by the same steps:" "" \
                "| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |" "|---|---|---|---|"
            foreach slew {*}[lrange [dict get $values pulse] 0 0] high [lindex [dict get $values pulse] 1] \
                    low [lindex [dict get $values pulse] 2] {
                lappend lines [format "| %g | %.1f | %.0f | %d |" $slew $high $low \
                    [expr {round(($low - [dict get $search stated]) / double($gates::low_grid_ps))}]]
            }
            lappend lines ""
            set toggle {}
            set hold {}
            dict for {pattern energy} $figures($cell,$corner,energies) {
                lassign $energy toggle_energy hold_rise hold_fall
                lappend toggle $toggle_energy
                lappend hold [expr {$hold_rise + $hold_fall}]
            }
            set clock [lindex [dict get $values capacitance CLK] 0]
            set vdd [dict get [decks::corner $corner] vdd]
            lappend lines "| energy from VDD and VNW, [lindex $gates::loads $gates::middle] pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |" \
                "|---|---|---|---|" \
                [format "| cycle in which Q toggles | %.1f | %.1f | %.1f |" [mean $toggle] \
                    [tcl::mathfunc::min {*}$toggle] [tcl::mathfunc::max {*}$toggle]] \
                [format "| cycle in which Q holds | %.1f | %.1f | %.1f |" [mean $hold] \
                    [tcl::mathfunc::min {*}$hold] [tcl::mathfunc::max {*}$hold]] "" \
                [format "CLK pin %.2f fF, so a clock driver spends %.1f fJ a cycle on it (C VDD^2)." \
                    [expr {$clock * 1000}] [expr {$clock * $vdd * $vdd * 1000}]] ""
        }
    }
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set head [list "# Threshold gate timing" "" \
        "Written by char/char.tcl (\`make lib\`) on $date from ngspice runs on the extracted cells, and copied here by\
        \`make views\`. The method is in doc/characterisation.md." ""]
    set folder [file join $root build char]
    file mkdir $folder
    ngspice::write_text [file join $folder gates.md] "[join [concat $head $lines] \n]\n"
}

# Run

# Jobs {name deck records transients ?full?}. A seeded search has full,
# {key deck transients} of the search over the whole bracket, which runs
# where the seed's bracket no longer holds the working point.
proc char::pool {jobs expected} {
    variable root
    set runs [ngspice::pool [lmap job $jobs {lrange $job 0 1}] [file join $root build char]]
    set results [dict create]
    set core_seconds 0.0
    set transients 0
    set again {}
    foreach job $jobs {
        lassign $job name - - count full
        lassign [dict get $runs $name] log seconds
        dict set results $name [ngspice::records $log $name [dict get $expected $name]]
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients $count
        if {$full ne "" && ![gates::bracket_held [dict get $results $name] [lindex $full 0]]} {
            puts "char: $name no longer lies within 25 ps of its committed value, searched over the whole bracket"
            lappend again [list $name [lindex $full 1] - [lindex $full 2]]
        }
    }
    if {[llength $again] > 0} {
        lassign [pool $again $expected] rerun seconds count
        set results [dict merge $results $rerun]
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients $count
    }
    return [list $results $core_seconds $transients]
}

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

    # first the decks that need nothing measured, then the grids and the
    # CLK high search, which follow the pattern sweep
    set phases {}
    set expected [dict create]
    set jobs {}
    foreach corner [decks::names] {
        foreach cell $cells {
            set kind [dict get $specs $cell kind]
            if {$kind eq "threshold"} {
                set list [threshold_first $cell $corner]
            } else {
                set list {}
                foreach job [${kind}_jobs $cell $corner] {
                    lassign $job name deck records
                    lappend list [list $name $deck $records [regexp -all -line {^\s*tran\s} $deck]]
                }
            }
            foreach job $list {
                lappend jobs $job
                dict set expected [lindex $job 0] [lindex $job 2]
            }
        }
    }
    lassign [pool $jobs $expected] results core_seconds transients
    set decks [llength $jobs]

    set jobs {}
    foreach corner [decks::names] {
        foreach cell $cells {
            if {[dict get $specs $cell kind] eq "threshold"} {
                foreach job [threshold_second $cell $corner $results] {
                    lappend jobs $job
                    dict set expected [lindex $job 0] [lindex $job 2]
                }
            }
        }
    }
    if {[llength $jobs] > 0} {
        lassign [pool $jobs $expected] second seconds count
        set results [dict merge $results $second]
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients $count
        incr decks [llength $jobs]
    }

    set gate_cells {}
    foreach cell $cells {
        if {[dict get $specs $cell kind] eq "threshold"} {
            lappend gate_cells $cell
        }
    }
    if {[llength $gate_cells] > 0} {
        lassign [low_search $gate_cells $results] seconds count
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients $count
        lassign [walk_search $gate_cells $results] seconds count
        set core_seconds [expr {$core_seconds + $seconds}]
        incr transients $count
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
            [decks::thresholds] [gates::templates] $gates::clk_slews]
        set path [file join $folder $name.lib]
        ngspice::write_text $path [liberty::library $name $header $groups]
        puts "char: wrote build/lib/$name.lib"
    }
    report $cells $specs
    puts [format "char: %d decks, %d transients, %.1f core-s" $decks $transients $core_seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
