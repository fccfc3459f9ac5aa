#!/usr/bin/env tclsh
# TIE start-up from its wrong state, HI low and LO high, on the schematic

package require Tcl 8.6

namespace eval tiestart {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ports {HI LO VDD VSS VNW}
    variable processes {tt ss ff}
    variable temperatures {-40 25 125}
    variable vdd 1.2

    # HI is started when it reaches this share of VDD
    variable share 0.9

    # Transient, seconds. The slowest corner takes about 1 ms.
    variable stop 20e-3
    variable largest_step 10e-6
    variable first_step 0.1e-9

    # Leakage moves HI by microvolts a step, far under the default reltol of
    # 1e-3 at 1.2 V, and the default tolerances moved the start-up time by up
    # to 22% (ss, 25 C). These hold it within 1% of runs with reltol 1e-6
    # and abstol 1e-18.
    variable tolerances {reltol=1e-5 abstol=1e-15 chgtol=1e-20}

    # Estimate: held-node sweeps from -margin to estimate_span of VDD in
    # grid volts, a frequency for the capacitances, and the integration from
    # HI at 0 to estimate_end of VDD, moving neither node more than move
    # volts a step. The sweeps start beyond the wrong state because the
    # coupling capacitance can push the slower node the other way at first.
    # By VDD/2 the pair has regenerated, and stopping at VDD/4 instead moves
    # the estimate by under 1%.
    variable grid 0.01
    variable margin 0.02
    variable estimate_span 0.9
    variable frequency 1e6
    variable estimate_end 0.5
    variable move 0.001
}

source [file join $tiestart::root char ngspice.tcl]

proc tiestart::fail {message} {
    return -code error -errorcode {TIESTART} "tiestart: $message"
}

# Files

proc tiestart::work {} {
    variable root
    if {[info exists ::env(TIE_WORK)] && $::env(TIE_WORK) ne ""} {
        return [file normalize $::env(TIE_WORK)]
    }
    return [file join $root build benches tiestart]
}

proc tiestart::netlist {} {
    variable root
    variable ports
    set path [file join $root spice TIE.spice]
    if {[info exists ::env(TIE_NETLIST)] && $::env(TIE_NETLIST) ne ""} {
        set path $::env(TIE_NETLIST)
    }
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no netlist $path"
    }
    set found {}
    if {[regexp -nocase -line {^\.subckt[ \t]+TIE[ \t]+(.*)$} [ngspice::read_text $path] -> names]} {
        set found [string toupper [regexp -all -inline {\S+} $names]]
    }
    if {$found ne $ports} {
        fail "$path: TIE has ports {$found}, expected {$ports}"
    }
    return $path
}

# Corners

proc tiestart::corner_name {process temperature} {
    return "${process}_${temperature}C"
}

proc tiestart::check_corner {process temperature} {
    variable processes
    variable temperatures
    if {$process ni $processes} {
        fail "no process '$process', expected one of [join $processes {, }]"
    }
    if {$temperature ni $temperatures} {
        fail "no temperature '$temperature', expected one of [join $temperatures {, }]"
    }
}

# The sweep is the bench's own, so it goes to ngspice::header as a corner
# table in the work folder, and the decks get the same model sections as
# signoff's.
proc tiestart::corner_table {} {
    variable processes
    variable temperatures
    variable vdd
    set lines {}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend lines {[[corner]]} "name = \"[corner_name $process $temperature]\"" \
                "process = \"$process\"" "vdd = $vdd" "temp = $temperature" ""
        }
    }
    set path [file join [work] corners.toml]
    file mkdir [work]
    ngspice::write_text $path [join $lines "\n"]
    return $path
}

proc tiestart::header {process temperature} {
    check_corner $process $temperature
    return [ngspice::header [corner_name $process $temperature] [corner_table]]
}

# Start-up transient

# .ic holds HI and LO through the operating point and lets them go at 0.
# We avoid uic, which also starts the models' internal nodes at 0 V. With
# it, HI was at 0.49 V after 1 ps at ss -40 C, so the run left the wrong
# state at once and the pair started in 179 ns instead of 1.07 ms.
proc tiestart::transient_deck {process temperature netlist} {
    variable vdd
    variable share
    variable stop
    variable largest_step
    variable first_step
    variable tolerances
    set name [corner_name $process $temperature]
    set lines [list "* TIE start-up from HI low and LO high, $process $temperature C" \
        [string trimright [header $process $temperature] "\n"] \
        ".include $netlist" \
        ".option $tolerances" \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0" \
        "Xtie hi lo vdd vss vdd TIE" \
        ".ic v(hi)=0 v(lo)=$vdd" \
        ".control" \
        "tran $first_step $stop 0 $largest_step" \
        "meas tran hi_end find v(hi) at=$stop" \
        "meas tran lo_end find v(lo) at=$stop" \
        "meas tran settle when v(hi)=[expr {$share * $vdd}] cross=1"]
    foreach record {hi_end lo_end settle} {
        lappend lines "echo \"measure $record $name \$&$record\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines "\n"]
}

# One corner: dict hi lo settle, volts and seconds
proc tiestart::simulate {process temperature} {
    set name [corner_name $process $temperature]
    set deck [transient_deck $process $temperature [netlist]]
    lassign [ngspice::run [work] start_$name $deck] log
    set values [ngspice::records $log start_$name [list [list hi_end $name] [list lo_end $name] [list settle $name]]]
    return [dict create hi [dict get $values [list hi_end $name]] \
                lo [dict get $values [list lo_end $name]] settle [dict get $values [list settle $name]]]
}

# Charge estimate

# HI and LO are held by sources. Sweep raise lifts HI with LO at VDD, and
# sweep lower drops LO with HI at 0. At each step an AC run gives the
# capacitance of the moved node, and, in raise, its coupling to the other;
# an operating point gives the current into HI and out of LO.
proc tiestart::estimate_deck {process temperature netlist} {
    variable vdd
    variable grid
    variable margin
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set lines [list "* TIE leakage and node capacitance, $process $temperature C" \
        [string trimright [header $process $temperature] "\n"] \
        ".include $netlist" \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0" \
        "Vhi hi 0 dc 0 ac 0" \
        "Vlo lo 0 dc $vdd ac 0" \
        "Xtie hi lo vdd vss vdd TIE" \
        ".control" \
        "let index = 0" \
        "while index <= [last_index]" \
        "  let volts = index * $grid - $margin" \
        "  alter vhi dc = \$&volts" \
        "  alter vlo dc = $vdd" \
        "  alter vhi ac = 1" \
        "  alter vlo ac = 0" \
        "  ac lin 1 $frequency $frequency" \
        "  let node = imag(-i(vhi)) / $omega" \
        "  let coupling = imag(i(vlo)) / $omega" \
        "  echo \"measure raise_c_hi \$&index \$&node\"" \
        "  echo \"measure raise_c_coupling \$&index \$&coupling\"" \
        "  op" \
        "  echo \"measure raise_i_hi \$&index \$&i(vhi)\"" \
        "  echo \"measure raise_i_lo \$&index \$&i(vlo)\"" \
        "  alter vhi dc = 0" \
        "  alter vlo dc = $vdd - \$&volts" \
        "  alter vhi ac = 0" \
        "  alter vlo ac = 1" \
        "  ac lin 1 $frequency $frequency" \
        "  let node = imag(-i(vlo)) / $omega" \
        "  echo \"measure lower_c_lo \$&index \$&node\"" \
        "  op" \
        "  echo \"measure lower_i_hi \$&index \$&i(vhi)\"" \
        "  echo \"measure lower_i_lo \$&index \$&i(vlo)\"" \
        "  let index = index + 1" \
        "end" \
        ".endc" ".end" ""]
    return [join $lines "\n"]
}

proc tiestart::last_index {} {
    variable vdd
    variable grid
    variable margin
    variable estimate_span
    return [expr {int(round(($estimate_span * $vdd + $margin) / $grid))}]
}

proc tiestart::sweep_names {} {
    return {raise_c_hi raise_c_coupling raise_i_hi raise_i_lo lower_c_lo lower_i_hi lower_i_lo}
}

# Tables of the sweeps, one list a record name, index order, with the
# currents as flowing into HI and out of LO
proc tiestart::sweeps {process temperature} {
    variable grid
    variable margin
    set name [corner_name $process $temperature]
    set last [last_index]
    set deck [estimate_deck $process $temperature [netlist]]
    lassign [ngspice::run [work] leak_$name $deck] log
    set expected {}
    foreach record [sweep_names] {
        for {set index 0} {$index <= $last} {incr index} {
            lappend expected [list $record $index]
        }
    }
    set values [ngspice::records $log leak_$name $expected]
    set tables [dict create first [expr {-$margin}] grid $grid]
    foreach record [sweep_names] {
        set sign [expr {$record in {raise_i_lo lower_i_lo} ? -1.0 : 1.0}]
        set column {}
        for {set index 0} {$index <= $last} {incr index} {
            lappend column [expr {$sign * [dict get $values [list $record $index]]}]
        }
        dict set tables $record $column
    }
    return $tables
}

# Value at volts of a column on the grid, linear between points
proc tiestart::lookup {tables record volts} {
    set grid [dict get $tables grid]
    set column [dict get $tables $record]
    set last [expr {[llength $column] - 1}]
    set position [expr {($volts - [dict get $tables first]) / $grid}]
    if {$last < 1 || $position < 0 || $position > $last} {
        fail "$record: [format %.4f $volts] V is outside the sweep"
    }
    set below [expr {min(int(floor($position)), $last - 1)}]
    set first [lindex $column $below]
    set second [lindex $column [expr {$below + 1}]]
    return [expr {$first + ($position - $below) * ($second - $first)}]
}

# Time for HI to go from 0 to estimate_end of VDD, charged by the leakage.
# HI at high and LO at VDD - low hold charge in a 2 by 2 capacitance matrix
# whose off-diagonal term is the coupling. A node's current is its value in
# the sweep of the other node, which moves its device's gate, plus the
# change that its own move makes in its own sweep. Each step moves the
# faster node by move volts.
proc tiestart::integrate {tables} {
    variable vdd
    variable estimate_end
    variable move
    set start_hi [lookup $tables raise_i_hi 0]
    set start_lo [lookup $tables raise_i_lo 0]
    set high 0.0
    set low 0.0
    set time 0.0
    set end [expr {$estimate_end * $vdd}]
    while {$high < $end} {
        set c_hi [lookup $tables raise_c_hi $high]
        set coupling [lookup $tables raise_c_coupling $high]
        set c_lo [lookup $tables lower_c_lo $low]
        set i_hi [expr {[lookup $tables lower_i_hi $low] + [lookup $tables raise_i_hi $high] - $start_hi}]
        set i_lo [expr {[lookup $tables raise_i_lo $high] + [lookup $tables lower_i_lo $low] - $start_lo}]
        set determinant [expr {$c_hi * $c_lo - $coupling * $coupling}]
        if {$c_hi <= 0 || $determinant <= 0} {
            fail "capacitances $c_hi and $c_lo F with $coupling F between them make no charge matrix"
        }
        set rate_hi [expr {($c_lo * $i_hi - $coupling * $i_lo) / $determinant}]
        set rate_lo [expr {($c_hi * $i_lo - $coupling * $i_hi) / $determinant}]
        set fastest [expr {max($rate_hi, $rate_lo)}]
        if {$fastest <= 0} {
            fail "HI and LO stop at [format %.4f $high] and [format %.4f [expr {$vdd - $low}]] V"
        }
        set step [expr {$move / $fastest}]
        set high [expr {$high + $rate_hi * $step}]
        set low [expr {$low + $rate_lo * $step}]
        set time [expr {$time + $step}]
    }
    return $time
}

proc tiestart::estimate {process temperature} {
    return [integrate [sweeps $process $temperature]]
}

# Agreement of the estimate with the simulation
proc tiestart::within {estimate simulated factor} {
    if {![string is double -strict $estimate] || ![string is double -strict $simulated]
            || $estimate <= 0 || $simulated <= 0} {
        fail "times '$estimate' and '$simulated' are not both positive"
    }
    set ratio [expr {double($estimate) / $simulated}]
    return [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
}

# Reports

proc tiestart::corners {arguments} {
    variable processes
    variable temperatures
    if {[llength $arguments] == 2} {
        check_corner {*}$arguments
        return [list $arguments]
    }
    if {[llength $arguments] != 0} {
        fail "expected a process and a temperature or nothing, got '$arguments'"
    }
    set corners {}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend corners [list $process $temperature]
        }
    }
    return $corners
}

# Volts to the millivolt, without a sign on zero
proc tiestart::volts {value} {
    set text [format %.3f $value]
    if {$text == 0} {
        return 0.000
    }
    return $text
}

proc tiestart::start_table {arguments} {
    set lines [list "corner temp hi_end_V lo_end_V settle_ns"]
    foreach corner [corners $arguments] {
        lassign $corner process temperature
        set result [simulate $process $temperature]
        lappend lines [format "%s %s %s %s %.1f" $process $temperature [volts [dict get $result hi]] \
            [volts [dict get $result lo]] [expr {[dict get $result settle] * 1e9}]]
    }
    return [join $lines "\n"]
}

proc tiestart::estimate_table {arguments} {
    set lines [list "corner temp settle_ns estimate_ns ratio"]
    foreach corner [corners $arguments] {
        lassign $corner process temperature
        set settle [dict get [simulate $process $temperature] settle]
        set estimate [estimate $process $temperature]
        lappend lines [format "%s %s %.1f %.1f %.2f" $process $temperature \
            [expr {$settle * 1e9}] [expr {$estimate * 1e9}] [expr {$estimate / $settle}]]
    }
    return [join $lines "\n"]
}

proc tiestart::main {arguments} {
    if {[lindex $arguments 0] eq "estimate"} {
        return [estimate_table [lrange $arguments 1 end]]
    }
    return [start_table $arguments]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [tiestart::main $::argv]} message]} {
        puts stderr $message
        puts stderr "usage: tclsh benches/tiestart.tcl \[estimate\] \[PROCESS TEMP\]"
        exit 1
    }
}
