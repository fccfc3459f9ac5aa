# Bench scripts

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root benches tiestart.tcl]

# The script run as a command, with environment settings first
proc tiestart_command {settings args} {
    set script [file join $::tlsynth::root benches tiestart.tcl]
    set status [catch {exec env TIE_WORK=[scratch tiestart] {*}$settings \
        [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Script run in this interpreter with the work folder in build/tests
proc tiestart_here {script} {
    set saved [array get ::env TIE_WORK]
    set ::env(TIE_WORK) [scratch tiestart_here]
    catch {uplevel 1 $script} result options
    unset ::env(TIE_WORK)
    array set ::env $saved
    return -options $options $result
}

# Sweep tables from expressions in volts, as tiestart::sweeps returns them
proc tiestart_tables {count expressions} {
    set tables [dict create first [expr {-$tiestart::margin}] grid $tiestart::grid]
    dict for {record expression} $expressions {
        set column {}
        for {set index 0} {$index < $count} {incr index} {
            set volts [expr {$index * $tiestart::grid - $tiestart::margin}]
            lappend column [expr $expression]
        }
        dict set tables $record $column
    }
    return $tables
}

proc tiestart_agreement {process temperature} {
    tiestart_here {
        set settle [dict get [tiestart::simulate $process $temperature] settle]
        set estimate [tiestart::estimate $process $temperature]
    }
    if {[tiestart::within $estimate $settle 2]} {
        return within
    }
    return [format "estimate %.4g s against %.4g s simulated" $estimate $settle]
}

# Start-up

test benches-1.1 {TIE leaves the wrong state at every corner and temperature} -body {
    lassign [tiestart_command {}] status output
    set lines [split $output "\n"]
    set corners {}
    set bad {}
    foreach line [lrange $lines 1 end] {
        lassign $line process temperature hi lo settle
        lappend corners "$process $temperature"
        if {$hi < 1.08 || $lo > 0.12 || $settle <= 0} {
            lappend bad $line
        }
    }
    list $status [lindex $lines 0] $corners $bad
} -result {0 {corner temp hi_end_V lo_end_V settle_ns} {{tt -40} {tt 25} {tt 125} {ss -40} {ss 25} {ss 125} {ff -40} {ff 25} {ff 125}} {}}

test benches-1.2 {a garbled TIE netlist fails} -body {
    lassign [tiestart_command [list TIE_NETLIST=[file join $::cases synth tie_garbled.spice]] ff 125] status output
    list $status [regexp {ngspice failed on start_ff_125C} $output]
} -result {1 1}

test benches-1.3 {a missing TIE netlist fails, for the start-up and the estimate} -body {
    set results {}
    foreach mode {{} estimate} {
        lassign [tiestart_command [list TIE_NETLIST=[file join $::cases synth absent.spice]] {*}$mode ff 125] status output
        lappend results $status [regexp {tiestart: no netlist .*absent\.spice} $output]
    }
    set results
} -result {1 1 1 1}

test benches-1.4 {a TIE netlist with other ports fails} -body {
    set path [file join [scratch tiestart_ports] TIE.spice]
    write_text $path [string map {"HI LO VDD VSS VNW" "HI LO VDD VSS"} [read_text [file join $::tlsynth::root spice TIE.spice]]]
    lassign [tiestart_command [list TIE_NETLIST=$path] ff 125] status output
    list $status [regexp {TIE has ports \{HI LO VDD VSS\}, expected \{HI LO VDD VSS VNW\}} $output]
} -result {1 1}

test benches-1.5 {TIE_WORK holds the decks and logs of a one-corner run} -body {
    set folder [scratch tiestart_work]
    set status [catch {exec env TIE_WORK=$folder [info nameofexecutable] \
        [file join $::tlsynth::root benches tiestart.tcl] ff 125 2>@1} output]
    list $status [llength [split $output "\n"]] [lsort [glob -tails -directory $folder start_*]]
} -result {0 2 {start_ff_125C.log start_ff_125C.sp start_ff_125C.time}}

test benches-1.6 {an unknown process, temperature or argument fails} -body {
    set results {}
    foreach arguments {{nokit 25} {tt 26} {tt} {estimate nokit 25}} {
        lassign [tiestart_command {} {*}$arguments] status output
        lappend results $status [lindex [split $output "\n"] 0]
    }
    set results
} -result {1 {tiestart: no process 'nokit', expected one of tt, ss, ff} 1 {tiestart: no temperature '26', expected one of -40, 25, 125} 1 {tiestart: expected a process and a temperature or nothing, got 'tt'} 1 {tiestart: no process 'nokit', expected one of tt, ss, ff}}

test benches-1.7 {the decks carry every model section of the corner} -body {
    tiestart_here {
        set deck [tiestart::transient_deck ss -40 [file join $::tlsynth::root spice TIE.spice]]
    }
    lmap line [regexp -all -inline -line {^\.lib \S+ \S+$} $deck] {
        list [file tail [lindex $line 1]] [lindex $line 2]
    }
} -result {{cornerMOSlv.lib mos_ss} {cornerMOShv.lib mos_ss} {cornerRES.lib res_typ} {cornerCAP.lib cap_typ} {cornerHBT.lib hbt_typ} {cornerDIO.lib dio_ss}}

test benches-1.8 {every log fault fails the start-up run} -body {
    set results {}
    foreach fault [concat $::log_faults {{drop {^measure settle}} {repeat {^measure settle}}}] {
        lassign [with_spoiled_ngspice $fault {
            tiestart_here { tiestart::simulate ff 125 }
        }] status message
        lappend results [list $status [regexp {ngspice says|no record settle|given twice} $message]]
    }
    set results
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

# Charge estimate

test benches-2.1 {the estimate is within a factor of 2 of the start-up at ss -40 C} -body {
    tiestart_agreement ss -40
} -result within

test benches-2.2 {the estimate is within a factor of 2 of the start-up at tt 25 C} -body {
    tiestart_agreement tt 25
} -result within

test benches-2.3 {the factor check holds at each limit and fails just past it} -body {
    lmap pair {{0.5 1} {0.4999 1} {2 1} {2.0001 1}} {
        tiestart::within {*}$pair 2
    }
} -result {1 0 1 0}

test benches-2.4 {the factor check fails on a time that is not positive or not a number} -body {
    lmap pair {{0 1} {1 -1} {abc 1} {1 {}}} {
        catch {tiestart::within {*}$pair 2}
    }
} -result {1 1 1 1}

test benches-2.5 {constant leakage gives C dV / I} -body {
    set count [expr {[tiestart::last_index] + 1}]
    set tables [tiestart_tables $count {
        raise_c_hi 1e-15 raise_c_coupling 0 raise_i_hi 1e-12 raise_i_lo 1e-12
        lower_c_lo 1e-15 lower_i_hi 1e-12 lower_i_lo 1e-12
    }]
    format %.4f [expr {[tiestart::integrate $tables] / (1e-15 * 0.6 / 1e-12)}]
} -result 1.0000

test benches-2.6 {leakage growing tenfold every 69 mV matches the closed form} -body {
    # Each node's current grows with the other node's move only, so the
    # time to HI at V is C s / I0 (1 - exp(-V / s)).
    set count [expr {[tiestart::last_index] + 1}]
    set tables [tiestart_tables $count {
        raise_c_hi 1e-15 raise_c_coupling 0 raise_i_hi 1e-12 raise_i_lo {1e-12 * exp($volts / 0.03)}
        lower_c_lo 1e-15 lower_i_hi {1e-12 * exp($volts / 0.03)} lower_i_lo 1e-12
    }]
    set exact [expr {1e-15 * 0.03 / 1e-12 * (1 - exp(-0.6 / 0.03))}]
    set ratio [expr {[tiestart::integrate $tables] / $exact}]
    expr {$ratio > 0.98 && $ratio < 1.02 ? "close" : $ratio}
} -result close

test benches-2.7 {a coupling capacitance counts twice as the nodes move apart} -body {
    set count [expr {[tiestart::last_index] + 1}]
    set plain {
        raise_c_hi 1e-15 raise_c_coupling 0 raise_i_hi 1e-12 raise_i_lo 1e-12
        lower_c_lo 1e-15 lower_i_hi 1e-12 lower_i_lo 1e-12
    }
    set coupled [dict replace $plain raise_c_hi 1.5e-15 raise_c_coupling 0.5e-15 lower_c_lo 1.5e-15]
    format %.3f [expr {[tiestart::integrate [tiestart_tables $count $coupled]]
                       / [tiestart::integrate [tiestart_tables $count $plain]]}]
} -result 2.000

test benches-2.8 {a sweep too short for the integration fails} -body {
    set tables [tiestart_tables 10 {
        raise_c_hi 1e-15 raise_c_coupling 0 raise_i_hi 1e-12 raise_i_lo 1e-12
        lower_c_lo 1e-15 lower_i_hi 1e-12 lower_i_lo 1e-12
    }]
    tiestart::integrate $tables
} -returnCodes error -result {tiestart: raise_c_hi: 0.0700 V is outside the sweep}

test benches-2.9 {leakage that holds both nodes fails} -body {
    set count [expr {[tiestart::last_index] + 1}]
    set tables [tiestart_tables $count {
        raise_c_hi 1e-15 raise_c_coupling 0 raise_i_hi 0 raise_i_lo 0
        lower_c_lo 1e-15 lower_i_hi 0 lower_i_lo 0
    }]
    tiestart::integrate $tables
} -returnCodes error -result {tiestart: HI and LO stop at 0.0000 and 1.2000 V}

test benches-2.10 {every log fault fails the estimate} -body {
    set results {}
    foreach fault [concat $::log_faults {{drop {^measure raise_i_hi 3 }} {repeat {^measure raise_i_hi 3 }}}] {
        lassign [with_spoiled_ngspice $fault {
            tiestart_here { tiestart::estimate ff 125 }
        }] status message
        lappend results [list $status [regexp {ngspice says|no record raise_i_hi at 3|given twice} $message]]
    }
    set results
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test benches-2.11 {a lookup holds at each end of the sweep and fails just past it} -body {
    set tables [tiestart_tables 10 {raise_c_hi {1e-15 * (1 + $volts)}}]
    lmap volts {-0.02 -0.0201 0.07 0.0701} {
        list [catch {format %.4e [tiestart::lookup $tables raise_c_hi $volts]} result] $result
    }
} -result {{0 9.8000e-16} {1 {tiestart: raise_c_hi: -0.0201 V is outside the sweep}} {0 1.0700e-15} {1 {tiestart: raise_c_hi: 0.0701 V is outside the sweep}}}
