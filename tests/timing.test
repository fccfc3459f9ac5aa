# Block timing run: the clock data, the uncertainty, the report tables, and
# OpenSTA on one TLMAJ3 against a calculation from its Liberty tables

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root block timing.tcl]

set ::timing_cases [file join $::cases timing]
set ::timing_lib [file join $::tlsynth::root lib ubatl_typ_1p20V_25C.lib]

proc timing_report {name} {
    return [read_text [file join $::timing_cases $name]]
}

# clock data

test timing-1.1 {the block's clock data reads} -body {
    dict get [timing::clock [file join $::tlsynth::root block clock.tcl]] duty
} -result 0.5

test timing-1.2 {a missing clock file fails} -body {
    timing::clock [file join $::timing_cases absent.tcl]
} -returnCodes error -match glob -result {timing: */absent.tcl: file missing or unreadable}

proc timing_clock_with {from to} {
    set path [file join $::tlsynth::root build tests timing clock.tcl]
    file mkdir [file dirname $path]
    write_text $path [string map [list $from $to] [timing_report clock.tcl]]
    return [timing::clock $path]
}

test timing-1.3 {a garbled clock line fails} -body {
    timing_clock_with "period            2.0" "period 2.0 ns"
} -returnCodes error -match glob -result {timing: */clock.tcl: garbled line 'period 2.0 ns'}

test timing-1.4 {a clock file missing a number fails} -body {
    timing_clock_with "output_load       0.006" ""
} -returnCodes error -match glob -result {timing: */clock.tcl: missing output_load}

test timing-1.5 {a duty cycle of 1 fails and one just under passes} -body {
    list [catch {timing_clock_with "duty              0.5" "duty 1"} message] $message \
        [dict get [timing_clock_with "duty              0.5" "duty 0.99"] duty]
} -match glob -result {1 {timing: */clock.tcl: duty 1 is not between 0 and 1} 0.99}

# uncertainty

test timing-2.1 {the largest joint excess, in either order} -body {
    set rows [ngspice::toml [file join $::timing_cases limits.toml] spec]
    list [timing::uncertainty $rows] [timing::uncertainty [lreverse $rows]]
} -result {0.05 0.05}

test timing-2.2 {limits with no joint excess row fail} -body {
    timing::uncertainty [list [dict create name TLMAJ3_errors max 0]]
} -returnCodes error -result {timing: the limits have no joint excess row}

test timing-2.3 {a joint excess row with no max fails} -body {
    timing::uncertainty [list [dict create name TLMAJ3_joint_excess min 0]]
} -returnCodes error -result {timing: TLMAJ3_joint_excess has no max}

test timing-2.4 {the committed limits give 50 ps} -body {
    timing::uncertainty [ngspice::toml [file join $::tlsynth::root signoff ubatl.limits.toml] spec]
} -result 0.05

# report tables

test timing-3.1 {the least setup slack, in either order} -body {
    set text [timing_report setup.rpt]
    set lines [split $text "\n"]
    set swapped [join [list {*}[lrange $lines 0 4] [lindex $lines 6] [lindex $lines 5] {*}[lrange $lines 7 end]] "\n"]
    list [timing::table setup $text] [timing::table setup $swapped]
} -result {{{0.1693 {S[3]} output} 2} {{0.1693 {S[3]} output} 2}}

test timing-3.2 {a violated check gives a negative least} -body {
    set text [string map {{0.5554 (MET)} {-0.0021 (VIOLATED)}} [timing_report setup.rpt]]
    lindex [timing::table setup $text] 0
} -result {-0.0021 sum1/K TLSUM}

test timing-3.3 {the least pulse width slack over high and low, in either order} -body {
    set text [timing_report pulse.rpt]
    set swapped [string map {sum1/CLK maj1/CLK maj1/CLK sum1/CLK (high) (low) (low) (high) 0.1964 0.3401 0.3401 0.1964} $text]
    list [lindex [timing::table pulse $text] 0] [lindex [timing::table pulse $swapped] 0]
} -result {{0.1964 sum1/CLK high} {0.1964 sum1/CLK high}}

test timing-3.4 {a report with no paths fails} -body {
    timing::table hold "min_delay/hold group clk\n\nNo paths found.\n"
} -returnCodes error -result {timing: hold: unparsed line 'No paths found.'}

test timing-3.5 {an empty report fails} -body {
    timing::table setup ""
} -returnCodes error -result {timing: setup: the report has no max_delay/setup group}

test timing-3.6 {a table cut after its header fails} -body {
    timing::table pulse [join [lrange [split [timing_report pulse.rpt] "\n"] 0 2] "\n"]
} -returnCodes error -result {timing: pulse: the report lists no check}

test timing-3.7 {a slack marked against its sign fails} -body {
    timing::table setup [string map {{0.1693 (MET)} {0.1693 (VIOLATED)}} [timing_report setup.rpt]]
} -returnCodes error -result {timing: setup: slack 0.1693 marked VIOLATED}

test timing-3.8 {a garbled row fails} -body {
    timing::table setup [string map {{0.5554 (MET)} {n/a}} [timing_report setup.rpt]]
} -returnCodes error -match glob -result {timing: setup: unparsed line 'sum1/K (TLSUM)*n/a'}

# OpenSTA on one TLMAJ3, no parasitics

proc timing_gate {name {clock ""}} {
    set out [file join $::tlsynth::root build tests timing $name]
    file delete -force $out
    if {$clock eq ""} { set clock [file join $::timing_cases clock.tcl] }
    return [timing::run typ_1p20V_25C $out [dict create liberty $::timing_lib \
        netlist [file join $::timing_cases gate.v] spef - clock $clock \
        limits [file join $::timing_cases limits.toml]]]
}

proc timing_least {result kind} {
    return [lindex [dict get $result $kind] 0 0]
}

# Liberty values of one cell, read from the file: the groups of a pin's timing () of
# one type, a table's entry at a row and column (-inf for a group without
# that table, as a conditional arc has one edge only)
proc timing_cell {name} {
    set text [read_text $::timing_lib]
    set start [string first "cell ($name)" $text]
    set end [string first "  cell (" $text [expr {$start + 1}]]
    if {$end < 0} { set end [string length $text] }
    return [string range $text $start $end]
}

proc timing_groups {cell pin type} {
    set start [string first "pin ($pin)" $cell]
    set end [string first "    pin (" $cell [expr {$start + 1}]]
    if {$end < 0} { set end [string length $cell] }
    set body [string range $cell $start $end]
    set groups {}
    foreach piece [lrange [split [string map {"timing () \{" \x01} $body] \x01] 1 end] {
        if {[regexp "timing_type : $type;" $piece]} { lappend groups $piece }
    }
    return $groups
}

proc timing_entry {group table row column} {
    if {![regexp [format {%s \([^)]*\) \{\s*values \(([^)]*)\)} $table] $group -> values]} {
        return -inf
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    set numbers [split [string trim [lindex $rows $row] {"}] ","]
    return [string trim [lindex $numbers $column]]
}

proc timing_setup_from_liberty {period} {
    set cell [timing_cell TLMAJ3]
    # output path: CLK to Q at 0.05 ns and 6 fF, row 1 and column 1
    set clk_to_q 0
    foreach group [timing_groups $cell Q rising_edge] {
        foreach table {cell_rise cell_fall} {
            set clk_to_q [expr {max($clk_to_q, [timing_entry $group $table 1 1])}]
        }
    }
    set output [expr {$period - 0.05 - 0.20 - $clk_to_q}]
    # input path: the largest setup of A, B or C after 0.45 ns
    set setup 0
    foreach pin {A B C} {
        foreach group [timing_groups $cell $pin setup_rising] {
            foreach table {rise_constraint fall_constraint} {
                set setup [expr {max($setup, [timing_entry $group $table 0 0])}]
            }
        }
    }
    set input [expr {$period - 0.05 - $setup - 0.45}]
    return [expr {min($output, $input)}]
}

proc timing_hold_from_liberty {} {
    set hold 0
    foreach pin {A B C} {
        foreach group [timing_groups [timing_cell TLMAJ3] $pin hold_rising] {
            foreach table {rise_constraint fall_constraint} {
                set hold [expr {max($hold, [timing_entry $group $table 0 0])}]
            }
        }
    }
    return [expr {0.30 - 0.05 - $hold}]
}

# TLMAJ3's CLK high and low at the clock's 0.05 ns slew
proc timing_widths {} {
    if {![namespace exists ::liberty]} {
        source [file join $::tlsynth::root char liberty.tcl]
    }
    set tree [liberty::read $::timing_lib]
    set widths [liberty::pulse_widths $tree [liberty::cell $tree TLMAJ3] CLK]
    return [list [liberty::at [dict get $widths high] 0.05] [liberty::at [dict get $widths low] 0.05]]
}

proc timing_pulse_from_liberty {period duty} {
    lassign [timing_widths] high low
    return [expr {min($period * $duty - $high, $period * (1 - $duty) - $low)}]
}

test timing-4.1 {setup, hold and pulse width slack agree with a calculation from the Liberty tables} -body {
    set result [timing_gate hand]
    list [expr {abs([timing_least $result setup] - [timing_setup_from_liberty 2.0]) < 0.002}] \
        [expr {abs([timing_least $result hold] - [timing_hold_from_liberty]) < 0.002}] \
        [expr {abs([timing_least $result pulse] - [timing_pulse_from_liberty 2.0 0.5]) < 0.002}]
} -result {1 1 1}

proc timing_clock_file {name period duty} {
    set text [string map [list "period            2.0" "period $period" "duty              0.5" "duty $duty"] \
        [timing_report clock.tcl]]
    set path [file join $::tlsynth::root build tests timing $name.tcl]
    file mkdir [file dirname $path]
    write_text $path $text
    return $path
}

test timing-4.2 {a period 2 ps short of the critical path fails, 2 ps over passes} -body {
    set slack [timing_least [timing_gate relaxed] setup]
    set critical [expr {2.0 - $slack}]
    set short [timing_least [timing_gate short [timing_clock_file short [expr {$critical - 0.002}] 0.5]] setup]
    set long [timing_least [timing_gate long [timing_clock_file long [expr {$critical + 0.002}] 0.5]] setup]
    list [expr {$short < 0}] [expr {$long >= 0}]
} -result {1 1}

test timing-4.3 {CLK low one 10 ps step under the gate's minimum fails, one over passes} -body {
    lassign [timing_widths] - low
    set under [expr {1 - ($low - 0.010) / 2.0}]
    set over [expr {1 - ($low + 0.010) / 2.0}]
    set failing [dict get [timing_gate under [timing_clock_file under 2.0 $under]] pulse]
    set passing [dict get [timing_gate over [timing_clock_file over 2.0 $over]] pulse]
    list [expr {[lindex $failing 0 0] < 0}] [lindex $failing 0 2] [expr {[lindex $passing 0 0] >= 0}]
} -result {1 low 1}

test timing-4.4 {a netlist cell with no Liberty fails} -body {
    set out [file join $::tlsynth::root build tests timing blackbox]
    file delete -force $out
    file mkdir $out
    write_text [file join $out gate.v] [string map {TLMAJ3 TLNONE} [timing_report gate.v]]
    timing::run typ_1p20V_25C $out [dict create liberty $::timing_lib netlist [file join $out gate.v] \
        spef - clock [file join $::timing_cases clock.tcl] limits [file join $::timing_cases limits.toml]]
} -returnCodes error -match glob -result {timing: a cell of the netlist has no Liberty*}

test timing-4.5 {a missing parasitics file fails} -body {
    timing::run typ_1p20V_25C [file join $::tlsynth::root build tests timing nospef] [dict create \
        liberty $::timing_lib netlist [file join $::timing_cases gate.v] \
        spef [file join $::timing_cases absent.spef] clock [file join $::timing_cases clock.tcl] \
        limits [file join $::timing_cases limits.toml]]
} -returnCodes error -match glob -result {timing: */absent.spef: file missing or unreadable}

test timing-4.6 {an unknown corner fails} -body {
    timing::liberty nokit_corner
} -returnCodes error -result {timing: no corner nokit_corner}

# judging the rows

set ::timing_rows [list \
    [dict create name block_setup_slack figure block_timing.setup_slack_ps min 0] \
    [dict create name block_hold_slack figure block_timing.hold_slack_ps min 0] \
    [dict create name TLMAJ3_errors figure truth_TLMAJ3.errors max 0]]

proc timing_figures {typ slow} {
    return [dict create typ [dict create setup_slack_ps [lindex $typ 0] hold_slack_ps [lindex $typ 1]] \
        slow [dict create setup_slack_ps [lindex $slow 0] hold_slack_ps [lindex $slow 1]]]
}

test timing-5.1 {slack of 0 passes and -0.1 ps fails, at either corner} -body {
    list [timing::judge $::timing_rows {} [timing_figures {0.0 5.0} {3.0 0.0}]] \
        [timing::judge $::timing_rows {} [timing_figures {-0.1 5.0} {3.0 0.0}]] \
        [timing::judge $::timing_rows {} [timing_figures {0.0 5.0} {3.0 -0.1}]]
} -result {{{{pass   block_setup_slack} {pass   block_hold_slack}} 0} {{{FAIL   block_setup_slack: typ -0.1} {pass   block_hold_slack}} 1} {{{pass   block_setup_slack} {FAIL   block_hold_slack: slow -0.1}} 1}}

test timing-5.2 {a miss that signoff/pending names is open} -body {
    timing::judge $::timing_rows [dict create ubatl:spec:block_hold_slack "misses hold"] [timing_figures {1.0 -2.0} {1.0 -3.0}]
} -result {{{pass   block_setup_slack} {open   block_hold_slack: typ -2.0, slow -3.0}} 0}

test timing-5.3 {a pending row that no longer misses is stale and fails} -body {
    timing::judge $::timing_rows [dict create ubatl:spec:block_hold_* "misses hold"] [timing_figures {1.0 2.0} {1.0 3.0}]
} -result {{{pass   block_setup_slack} {stale  block_hold_slack: met at every corner, but signoff/pending still names it}} 1}

test timing-5.4 {a tool: row is judged here, and its miss fails} -body {
    set pending [dict create ubatl:spec:block_setup_slack "tool: signoff refuses the figures"]
    list [timing::judge $::timing_rows $pending [timing_figures {1.0 2.0} {1.0 3.0}]] \
        [timing::judge $::timing_rows $pending [timing_figures {-1.0 2.0} {1.0 3.0}]]
} -result {{{{pass   block_setup_slack} {pass   block_hold_slack}} 0} {{{FAIL   block_setup_slack: typ -1.0} {pass   block_hold_slack}} 1}}

test timing-5.5 {a corner without the figure fails} -body {
    timing::judge $::timing_rows {} [dict create typ [dict create setup_slack_ps 1.0]]
} -returnCodes error -result {timing: no figure hold_slack_ps at typ}

test timing-5.6 {limits with no block_timing row fail} -body {
    timing::judge [lrange $::timing_rows 2 2] {} [timing_figures {1 1} {1 1}]
} -returnCodes error -result {timing: the limits have no block_timing row}

test timing-5.7 {a pending row with no reason fails} -body {
    set path [file join $::tlsynth::root build tests timing pending]
    file mkdir [file dirname $path]
    write_text $path "# open items\nubatl:spec:block_hold_slack\n"
    timing::pending $path
} -returnCodes error -match glob -result {timing: */pending: a row with no reason: 'ubatl:spec:block_hold_slack'}

test timing-5.8 {the committed pending list reads} -body {
    dict exists [timing::pending [file join $::tlsynth::root signoff pending]] ubatl:spec:block_hold_slack
} -result 1

test timing-6.1 {the ideal clock leaves out only the propagated clock} -body {
    set clock [timing::clock [file join $::timing_cases clock.tcl]]
    set propagated [split [timing::sdc $clock 0.05] "\n"]
    set ideal [split [timing::sdc $clock 0.05 1] "\n"]
    list [expr {[llength $propagated] - [llength $ideal]}] [lsearch -inline -all $propagated *propagated*] \
        [lsearch -all $ideal *propagated*]
} -result {1 {{set_propagated_clock [all_clocks]}} {}}
