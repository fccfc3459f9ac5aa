#!/usr/bin/env tclsh
# Side states and patterns of a threshold gate: tclsh benches/states.tcl NAME
#
# signoff runs it as the [[bench]] states_NAME at each corner, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gate), SIGNOFF_DIR and
# SIGNOFF_CORNER set. Constraints and tables come from the corner's
# Liberty file in build/lib.
#
# Constraints: each input's setup and hold, both data edges, in every side
# state in which it decides Q, at the stated value plus the tolerance. The
# cell must capture right with CLK to Q pushed out by at most the
# characteriser's share over a run with the data far from the edge.
#
# Fastest arcs: every pattern's CLK to Q, each after the strongest
# opposite pattern, at the four corners of the CLK-slew and load grid,
# against the least delay of any arc of that output edge there.

package require Tcl 8.6

namespace eval states {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the specification's tolerance: within 5% or 2 ps
    variable share 0.05
    variable least_ps 2.0
}

foreach part {ngspice decks liberty gates sides} {
    if {![namespace exists ::$part]} {
        source [file join $states::root char $part.tcl]
    }
}

proc states::fail {message} {
    return -code error -errorcode {STATES} "states: $message"
}

proc states::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The tolerance at a stated value, ps
proc states::tolerance {value} {
    variable share
    variable least_ps
    return [expr {max($least_ps, $share * abs($value))}]
}

# The constraint stated under a side state, ps: {value how}. how is "when"
# where groups name the state; with none, the greatest group, which OpenSTA
# and an unconditional Verilog check apply in every state, is "all".
proc states::stated {gate cell input side type edge} {
    set when [gates::side_when $gate $side]
    set matching {}
    set every {}
    foreach {condition value} [liberty::constraints $cell $input $type ${edge}_constraint] {
        lappend every $value
        if {$condition eq $when} {
            lappend matching $value
        }
    }
    if {[llength $matching] > 0} {
        return [list [expr {1000.0 * [tcl::mathfunc::max {*}$matching]}] when]
    }
    return [list [expr {1000.0 * [tcl::mathfunc::max {*}$every]}] all]
}

# Every constraint item of a gate: {input side kind edge}
proc states::items {gate} {
    set result {}
    foreach input [gates::inputs $gate] {
        foreach entry [sides::deciding $gate $input] {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    lappend result [list $input [lindex $entry 0] $kind $edge]
                }
            }
        }
    }
    return $result
}

# A deck that runs the data far from the edge, then at x ps: records
# reference_ok, trial_ok, and CLK to Q of both, s
proc states::constraint_deck {gate corner header netlist key input side kind edge x} {
    lassign [gates::constraint_parts $gate $corner $netlist [list $input] \
        [gates::side_values $gate $input $side] $kind $edge $header] lines trial safe
    lappend lines .control "set num_threads=1"
    foreach vector {x ok reference_ok trial_ok d1 d2 r1 r2} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let x = $safe" {*}$trial "let reference_ok = ok" "let r1 = d1" "let r2 = d2" \
        "let x = $x" {*}$trial "let trial_ok = ok"
    foreach vector {reference_ok trial_ok r1 d1} {
        lappend lines [gates::echo $vector $key $vector]
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}


proc states::constraint_records {key} {
    return [lmap vector {reference_ok trial_ok r1 d1} {list $vector $key}]
}

# The grid's corners of an output's unconditional arc: {slew load} pairs, ns
# and pF, first and last of each index
proc states::corners {tree cell} {
    foreach arc [liberty::arcs $tree $cell Q CLK] {
        lassign $arc when tables
        if {$when ne "" || ![dict exists $tables cell_rise]} continue
        lassign [dict get $tables cell_rise] slews rows loads
        if {[llength $slews] < 2 || [llength $loads] < 2} {
            fail "the CLK to Q table has no grid of two indices"
        }
        set result {}
        foreach slew [list [lindex $slews 0] [lindex $slews end]] {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                lappend result [list $slew $load]
            }
        }
        return $result
    }
    fail "no unconditional CLK to Q rise arc"
}

# The least delay of any arc of an output edge at a grid point, ps:
# {delay when}. The point must be a table point of each arc.
proc states::fastest {tree cell pin edge slew load} {
    set best ""
    foreach arc [liberty::arcs $tree $cell $pin CLK] {
        lassign $arc when tables
        if {![dict exists $tables cell_$edge]} continue
        lassign [dict get $tables cell_$edge] slews rows loads
        set row [lsearch -real -exact $slews $slew]
        set column [lsearch -real -exact $loads $load]
        if {$row < 0 || $column < 0} {
            fail "$pin $edge arc '$when' has no table point at $slew ns, $load pF"
        }
        set value [expr {1000.0 * [lindex $rows $row $column]}]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $when]
        }
    }
    if {$best eq ""} {
        fail "no $pin $edge arc from CLK"
    }
    return $best
}

# Every pattern at one CLK slew and load, each after the strongest opposite
# one: records q_d and qn_d by pattern
proc states::pattern_deck {gate corner header netlist slew load} {
    set timing [gates::timing $corner]
    set edges [gates::edges $corner 2]
    set stop [expr {[lindex $edges 1] + [gates::period $corner]}]
    lassign [gates::input_sources $gate $edges [dict get $timing low] $gates::data_slew] params sources
    set lines [gates::head $gate $corner "every pattern at CLK slew $slew ns" $netlist ${load}p $header]
    lappend lines ".param $params" [gates::clock_source $edges [dict get $timing high] $slew] {*}$sources \
        .control "set num_threads=1"
    foreach pattern [truth::patterns $gate] {
        set value [gates::expected $gate $pattern]
        lassign [expr {$value ? {rise fall} : {fall rise}}] q qn
        lappend lines {*}[gates::bits $gate [truth::extreme $gate [expr {!$value}]] 0] \
            {*}[gates::bits $gate $pattern 1] reset [gates::tran $stop] \
            {*}[gates::edge_lines q q $q [lindex $edges 1] $slew $corner] \
            {*}[gates::edge_lines qn qn $qn [lindex $edges 1] $slew $corner] \
            [gates::echo q_d $pattern q_d] [gates::echo qn_d $pattern qn_d] "destroy all"
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

proc states::pattern_records {gate} {
    set result {}
    foreach pattern [truth::patterns $gate] {
        lappend result [list q_d $pattern] [list qn_d $pattern]
    }
    return $result
}

# A pattern's shortfall under the fastest arc: {miss percent}, miss 1 where
# the pattern is faster by more than the tolerance
proc states::shortfall {delay bound} {
    if {$bound <= 0} {
        fail "the fastest arc gives $bound ps"
    }
    set under [expr {$bound - $delay}]
    return [list [expr {$under > [tolerance $bound]}] [expr {100.0 * $under / $bound}]]
}

proc states::run {name} {
    variable root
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
    set cell [liberty::cell $tree $name]

    set jobs {}
    set plan {}
    foreach item [items $gate] index [lsearch -all [items $gate] *] {
        lassign $item input side kind edge
        lassign [stated $gate $cell $input $side ${kind}_rising $edge] value how
        set at [expr {$value + [tolerance $value]}]
        set x [expr {$kind eq "setup" ? -$at : $at}]
        set key c$index
        lappend jobs [list $key [constraint_deck $gate $corner $header $netlist $key $input $side $kind $edge $x]]
        lappend plan [list $key $item $value $how]
    }
    set points [corners $tree $cell]
    foreach point $points index [lsearch -all $points *] {
        lappend jobs [list p$index [pattern_deck $gate $corner $header $netlist {*}$point]]
    }
    set results [ngspice::pool $jobs $folder]

    set core 0.0
    set transients 0
    set constraints {}
    foreach entry $plan {
        lassign $entry key item value how
        lassign [dict get $results $key] text seconds
        set core [expr {$core + $seconds}]
        incr transients 2
        set records [ngspice::records $text $key [constraint_records $key]]
        if {[dict get $records [list reference_ok $key]] <= 0} {
            fail "[join $item { }]: the run with the data far from the edge does not capture right"
        }
        set works [expr {[dict get $records [list trial_ok $key]] > 0}]
        lappend constraints [list {*}$item $value $how $works]
    }
    set patterns {}
    foreach point $points index [lsearch -all $points *] {
        lassign [dict get $results p$index] text seconds
        set core [expr {$core + $seconds}]
        incr transients [llength [truth::patterns $gate]]
        set records [ngspice::records $text p$index [pattern_records $gate]]
        foreach pattern [truth::patterns $gate] {
            set value [gates::expected $gate $pattern]
            foreach pin {Q QN} edge [expr {$value ? {rise fall} : {fall rise}}] {
                set delay [expr {1e12 * [dict get $records [list [string tolower $pin]_d $pattern]]}]
                if {$delay <= 0} {
                    fail "$pattern: $pin delay is $delay ps"
                }
                lassign [fastest $tree $cell $pin $edge {*}$point] bound when
                lappend patterns [list {*}$point $pattern $pin $edge $delay $bound $when {*}[shortfall $delay $bound]]
            }
        }
    }
    return [dict create constraints $constraints patterns $patterns core_s $core transients $transients]
}

proc states::report {figures} {
    variable share
    variable least_ps
    set lines [list "# constraints at the stated value plus [expr {100 * $share}]% or $least_ps ps;\
        input side kind edge stated_ps (when: a group names the state; all: none does)"]
    set misses 0
    foreach entry [dict get $figures constraints] {
        lassign $entry input side kind edge value how works
        if {!$works} {
            incr misses
            lappend lines [format "# miss %s %s %s %s %.1f %s" $input $side $kind $edge $value $how]
        }
    }
    lappend lines "constraint_misses = $misses" "constraint_items = [llength [dict get $figures constraints]]"

    lappend lines "# patterns faster than the fastest arc by more than the tolerance;\
        slew_ns load_pF pattern pin edge delay_ps fastest_arc_ps when under_pct"
    set misses 0
    set worst ""
    foreach entry [dict get $figures patterns] {
        lassign $entry slew load pattern pin edge delay bound when miss percent
        if {$miss} {
            incr misses
            lappend lines [format "# miss %g %g %s %s %s %.1f %.1f %s %.1f" $slew $load $pattern $pin $edge \
                $delay $bound [expr {$when eq "" ? "none" : $when}] $percent]
        }
        if {$worst eq "" || $percent > $worst} {
            set worst $percent
        }
    }
    lappend lines "fast_arc_misses = $misses" [format "fast_arc_under_pct = %.2f" $worst] \
        "fast_arc_points = [llength [dict get $figures patterns]]" \
        "transients = [dict get $figures transients]" [format "core_s = %.1f" [dict get $figures core_s]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/states.tcl NAME"
        exit 2
    }
    if {[catch {puts [states::report [states::run [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
