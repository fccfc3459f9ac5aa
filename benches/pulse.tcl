#!/usr/bin/env tclsh
# CLK pulse-width bench of a threshold gate: tclsh benches/pulse.tcl NAME
#
# signoff runs it as the [[bench]] pulse_NAME at each corner, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gate), SIGNOFF_DIR and
# SIGNOFF_CORNER set. Widths, slews and delays come from the corner's
# Liberty file in build/lib.

package require Tcl 8.6

namespace eval pulse {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # CLK high and low over the stated widths
    variable over 1.05

    # straight ramps: load on Q and QN, pF
    variable load 0.006

    # through a kit clock buffer fed by a full ramp of buffer_ramp ns
    variable buffer sg13g2_buf_2
    variable buffer_load 0.002
    variable buffer_ramp 0.05
    variable probe_cycles 4

    # first rising CLK crossing, after the initial precharge, ns
    variable first_ns 1.0
}

foreach part {ngspice decks liberty gates} {
    if {![namespace exists ::$part]} {
        source [file join $pulse::root char $part.tcl]
    }
}

proc pulse::fail {message} {
    return -code error -errorcode {PULSE} "pulse: $message"
}

proc pulse::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# A deck of the walk at CLK high and low, ns, after a lead cycle. The
# clock is a straight ramp of slew at the CLK pin, or with buffer a ramp at
# the buffer's input. Capture k is read at its next rising edge plus read
# ns, later by delay ns. Records q and qn by capture, CLK's crossings at
# the pin, and with the buffer the pin's slews and delay.
proc pulse::deck {gate corner header netlist walk high low slew load read {buffer ""} {delay 0}} {
    variable first_ns
    variable buffer_ramp
    set name [dict get $gate name]
    set count [llength $walk]
    set ramp [expr {$buffer eq "" ? [decks::full_ramp $slew] : $buffer_ramp}]
    set high_s [format %.6ge-9 $high]
    set low_s [format %.6ge-9 $low]
    set timing [gates::timing $corner]
    set lead [expr {[dict get $timing high] + [dict get $timing low]}]
    set stop [expr {$first_ns + $lead + $count * ($high + $low) + $read + $delay + 0.05}]

    set lines [list "* $name at $corner, CLK pulse widths; written by benches/pulse.tcl" \
        ".include $header" ".include $netlist"]
    if {$buffer ne ""} {
        lappend lines ".include [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }
    lappend lines {*}[gates::walk_sources $gate $corner $walk $first_ns $high_s $low_s $ramp $buffer] \
        "VVDD vdd 0 {vdd}" "VVSS vss 0 0" "VVNW vnw 0 {vdd - fbb}" \
        "CQ q 0 ${load}p" "CQN qn 0 ${load}p" "XDUT [truth::connections $gate] $name" \
        ".option $gates::options" .control "set num_threads=1" [gates::tran $stop]

    set levels [gates::levels $corner]
    set mid [dict get $levels mid]
    set after [gates::ns [expr {$first_ns + [dict get $timing high] + 0.5 * [dict get $timing low]}]]
    for {set index 0} {$index <= $count} {incr index} {
        lappend lines "meas tran rise$index when v(clk)=$mid rise=[expr {$index + 1}] td=$after" \
            [gates::echo rise $index rise$index]
        if {$index < $count} {
            lappend lines "meas tran fall$index when v(clk)=$mid fall=[expr {$index + 1}] td=$after" \
                [gates::echo fall $index fall$index]
        }
    }
    if {$buffer ne ""} {
        lappend lines "meas tran pin_rise_slew trig v(clk) val=[dict get $levels low] rise=2 td=$after targ v(clk) val=[dict get $levels high] rise=2 td=$after" \
            "meas tran pin_fall_slew trig v(clk) val=[dict get $levels high] fall=2 td=$after targ v(clk) val=[dict get $levels low] fall=2 td=$after" \
            "let pin_delay = rise1 - [gates::ns [expr {$first_ns + $lead + $high + $low}]]"
        foreach vector {pin_rise_slew pin_fall_slew pin_delay} {
            lappend lines [gates::echo $vector clk $vector]
        }
    }
    foreach at [gates::walk_reads $corner $count $first_ns $high_s $low_s [expr {$read + $delay}]] index [lsearch -all $walk *] {
        lappend lines "let at = $at" "meas tran q$index find v(q) at=\$&at" "meas tran qn$index find v(qn) at=\$&at" \
            [gates::echo q $index q$index] [gates::echo qn $index qn$index]
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

proc pulse::expected_records {count {buffer ""}} {
    set result {}
    if {$buffer ne ""} {
        set result {{pin_rise_slew clk} {pin_fall_slew clk} {pin_delay clk}}
    }
    lappend result [list rise $count]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [list rise $index] [list fall $index] [list q $index] [list qn $index]
    }
    return $result
}

# Least CLK high and low at the pin over the walk, ns
proc pulse::least_widths {records count} {
    set high ""
    set low ""
    for {set index 0} {$index < $count} {incr index} {
        set rise [dict get $records [list rise $index]]
        set fall [dict get $records [list fall $index]]
        set next [dict get $records [list rise [expr {$index + 1}]]]
        if {!($rise < $fall && $fall < $next)} {
            fail "CLK crossings out of order in cycle $index"
        }
        set width [expr {1e9 * ($fall - $rise)}]
        if {$high eq "" || $width < $high} {
            set high $width
        }
        set width [expr {1e9 * ($next - $fall)}]
        if {$low eq "" || $width < $low} {
            set low $width
        }
    }
    return [list $high $low]
}

# Wrong captures of a walk: {index pattern} where Q or QN is not within
# the truth table's share of its rail
proc pulse::wrong {gate walk records vdd} {
    set low [expr {$truth::level_share * $vdd}]
    set high [expr {(1 - $truth::level_share) * $vdd}]
    set result {}
    foreach pattern $walk index [lsearch -all $walk *] {
        set q [dict get $records [list q $index]]
        set qn [dict get $records [list qn $index]]
        if {[gates::expected $gate $pattern]} {
            set right [expr {$q > $high && $qn < $low}]
        } else {
            set right [expr {$q < $low && $qn > $high}]
        }
        if {!$right} {
            lappend result [list $index $pattern]
        }
    }
    return $result
}

# What the Liberty cell states: CLK widths, CLK max_transition, the slews of
# the CLK to Q tables up to it, and the least CLK to Q delay of any arc, ns
proc pulse::stated {tree cell} {
    set widths [liberty::pulse_widths $tree $cell CLK]
    set limit [liberty::pin_number $cell CLK max_transition]
    set slews {}
    set fastest ""
    foreach pin {Q QN} {
        foreach arc [liberty::arcs $tree $cell $pin CLK] {
            lassign $arc when tables
            dict for {kind table} $tables {
                lassign $table index rows
                if {$when eq ""} {
                    set slews [lsort -real -unique [concat $slews $index]]
                }
                foreach row $rows {
                    foreach value $row {
                        if {$fastest eq "" || $value < $fastest} {
                            set fastest $value
                        }
                    }
                }
            }
        }
    }
    set slews [lmap slew $slews {expr {$slew <= $limit * (1 + 1e-9) ? $slew : [continue]}}]
    if {[llength $slews] == 0} {
        fail "no CLK slew of the tables is within max_transition $limit ns"
    }
    if {$fastest <= 0} {
        fail "the least CLK to Q delay is $fastest ns"
    }
    return [dict create widths $widths limit $limit slews $slews fastest $fastest]
}

# Stated CLK high and low at a slew, ns, with the bench's excess
proc pulse::targets {widths slew} {
    variable over
    return [list [expr {$over * [liberty::at [dict get $widths high] $slew]}] \
        [expr {$over * [liberty::at [dict get $widths low] $slew]}]]
}

proc pulse::run {name} {
    variable root
    variable load
    variable buffer
    variable buffer_load
    variable probe_cycles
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
    set tree [liberty::read [file join $root build lib ubatl_$corner.lib]]
    set stated [stated $tree [liberty::cell $tree $name]]
    set widths [dict get $stated widths]
    set vdd [dict get [decks::corner $corner] vdd]
    set read [expr {0.5 * [dict get $stated fastest]}]
    set walk [gates::pairs [truth::patterns $gate]]
    set count [llength $walk]

    set runs {}
    set core 0.0
    set transients 0

    # the ramps side by side with the buffer's probe, a short run that finds
    # the pin's slew and how the buffer moves the widths
    set jobs {}
    set plan {}
    foreach slew [dict get $stated slews] index [lsearch -all [dict get $stated slews] *] {
        lassign [targets $widths $slew] high low
        lappend jobs [list ramp$index [deck $gate $corner $header $netlist $walk $high $low $slew $load $read]]
        lappend plan [list $index $slew $high $low]
    }
    set probe {}
    for {set index 0} {$index < $probe_cycles} {incr index} {
        lappend probe [truth::extreme $gate [expr {$index % 2}]]
    }
    lassign [targets $widths [lindex [dict get $stated slews] 0]] high low
    lappend jobs [list probe [deck $gate $corner $header $netlist $probe $high $low "" $buffer_load $read $buffer]]
    set results [ngspice::pool $jobs $folder [llength $jobs]]
    foreach entry $plan {
        lassign $entry index slew ramp_high ramp_low
        lassign [dict get $results ramp$index] text seconds
        set core [expr {$core + $seconds}]
        incr transients
        set records [ngspice::records $text ramp$index [expected_records $count]]
        lappend runs [list "ramp" $slew $load $ramp_high $ramp_low {*}[least_widths $records $count] \
            [wrong $gate $walk $records $vdd]]
    }

    # then the walk through the buffer at the widths stated for the pin's
    # slew. The pin's widths move a few ps with the gate's state, so each
    # must stay at or over the stated width.
    lassign [dict get $results probe] text seconds
    set core [expr {$core + $seconds}]
    incr transients
    set records [ngspice::records $text probe [expected_records [llength $probe] $buffer]]
    set slew [expr {1e9 * max([dict get $records {pin_rise_slew clk}], [dict get $records {pin_fall_slew clk}])}]
    set stretch [expr {1e9 * ([dict get $records {fall 1}] - [dict get $records {rise 1}]) - $high}]
    set delay [expr {1e9 * [dict get $records {pin_delay clk}]}]
    lassign [targets $widths $slew] want_high want_low
    set deck [deck $gate $corner $header $netlist $walk [expr {$want_high - $stretch}] \
        [expr {$want_low + $stretch}] "" $buffer_load $read $buffer $delay]
    lassign [ngspice::run $folder buffer $deck] text seconds
    set core [expr {$core + $seconds}]
    incr transients
    set records [ngspice::records $text buffer [expected_records $count $buffer]]
    set least [least_widths $records $count]
    set slew [expr {1e9 * max([dict get $records {pin_rise_slew clk}], [dict get $records {pin_fall_slew clk}])}]
    foreach phase {high low} got $least {
        set stated_width [liberty::at [dict get $widths $phase] $slew]
        if {$got < $stated_width} {
            fail "CLK $phase at the buffered pin falls to [format %.1f [expr {1e3 * $got}]] ps, under the\
                [format %.1f [expr {1e3 * $stated_width}]] ps stated at its [format %.1f [expr {1e3 * $slew}]] ps slew"
        }
    }
    lappend runs [list $buffer $slew $buffer_load $want_high $want_low {*}$least [wrong $gate $walk $records $vdd]]

    return [dict create walk $walk runs $runs core_s $core transients $transients]
}

proc pulse::report {figures} {
    set captures [llength [dict get $figures walk]]
    set lines [list "# CLK source, slew ns, load pF, high and low ps, least high and low at the pin ps, wrong of $captures captures"]
    set total 0
    foreach run [dict get $figures runs] {
        lassign $run what slew load high low pin_high pin_low wrong
        set shown [lmap item [lrange $wrong 0 5] {lindex $item 1}]
        if {[llength $wrong] > 6} {
            lappend shown ...
        }
        lappend lines [format "# %s %.3f %g %.1f %.1f %.1f %.1f %d%s" $what $slew $load \
            [expr {1e3 * $high}] [expr {1e3 * $low}] [expr {1e3 * $pin_high}] [expr {1e3 * $pin_low}] \
            [llength $wrong] [expr {[llength $wrong] ? " ([join $shown { }])" : ""}]]
        incr total [llength $wrong]
    }
    lappend lines "errors = $total" "captures = [expr {$captures * [llength [dict get $figures runs]]}]" \
        "transients = [dict get $figures transients]" [format "core_s = %.1f" [dict get $figures core_s]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/pulse.tcl NAME"
        exit 2
    }
    if {[catch {puts [pulse::report [pulse::run [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
