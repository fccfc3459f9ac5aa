#!/usr/bin/env tclsh
# Schematic runs for the second review's cases R14 to R16
#
# We run two-cycle transients of TLSUM and TLMAJ3 at corner typ_1p20V_25C. The
# first cycle sets the output opposite to the second, so the second edge always
# switches it. Case 1 measures CLK to Q for every TLSUM pattern, case 2 searches
# the TLMAJ3 setup time with one and with two late inputs, and case 3 times one
# transient against a budget of 0.45 core-seconds.

package require Tcl 8.6

namespace eval review {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [expr {[info exists ::env(REVIEW_WORK)] ? $::env(REVIEW_WORK)
                         : [file join $root build benches review]}]
    variable workers [expr {[info exists ::env(REVIEW_WORKERS)] ? $::env(REVIEW_WORKERS) : 2}]
    variable corner typ_1p20V_25C

    variable gates {
        TLSUM  {ports {CLK A B C K Q QN VDD VSS VNW} weights {A 1 B 1 C 1 K -2} threshold 1}
        TLMAJ3 {ports {CLK A B C Q QN VDD VSS VNW} weights {A 1 B 1 C 1} threshold 2}
    }

    # load and waveform, times in ps
    variable load_ff 5
    variable ramp 50
    variable edges {500 2500}
    variable high 1000
    variable change 1600
    variable samples {1450 3450}
    variable stop 3500

    # A 10 ps step moved CLK to Q by under 0.1 ps against a 1 ps step in a
    # trial TLSUM run, and ran three times faster.
    variable step 10

    # case 2 search
    variable bracket {-300 300}
    variable steps 10
    variable shortfall 0.3

    # case 3 timing
    variable timing_runs 5
    variable plan_seconds 0.45
    variable plan_transients 8000

    # a table re-simulates within 5% or 2 ps in signoff's arcs check
    variable tolerance_share 0.05
    variable tolerance_ps 2.0

    variable runs
}

source [file join $review::root char ngspice.tcl]

# Files

proc review::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc review::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc review::netlist {gate} {
    variable root
    variable gates
    set variable REVIEW_$gate
    set path [expr {[info exists ::env($variable)] ? $::env($variable)
                    : [file join $root spice $gate.spice]}]
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "review: no netlist $path"
    }

    set ports {}
    if {[regexp -nocase -line "^\\.subckt\[ \t\]+$gate\[ \t\]+(.*)$" [read_text $path] -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    set expected [dict get $gates $gate ports]
    if {$ports ne $expected} {
        error "review: $path: $gate has ports {$ports}, expected {$expected}"
    }
    return $path
}

# Corner

proc review::corner_values {} {
    variable corner
    if {[catch {ngspice::corner $corner} values]} {
        error "review: $values"
    }
    return $values
}

proc review::vdd {} {
    return [dict get [corner_values] vdd]
}

proc review::conditions {} {
    set values [corner_values]
    return "[dict get $values process] [dict get $values vdd] V [dict get $values temp] C"
}

proc review::header {} {
    variable corner
    if {![info exists ::env(PDK_ROOT)]} {
        error "review: PDK_ROOT is not set"
    }
    if {[catch {ngspice::header $corner} text]} {
        error "review: $text"
    }
    return [string trimright $text \n]
}

# Logic

proc review::inputs {gate} {
    variable gates
    return [dict keys [dict get $gates $gate weights]]
}

proc review::patterns {gate} {
    set count [llength [inputs $gate]]
    set patterns {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set bits ""
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            append bits [expr {($value >> $bit) & 1}]
        }
        lappend patterns $bits
    }
    return $patterns
}

proc review::result {gate bits} {
    variable gates
    set sum 0
    foreach {input weight} [dict get $gates $gate weights] bit [split $bits ""] {
        incr sum [expr {$weight * $bit}]
    }
    return [expr {$sum >= [dict get $gates $gate threshold]}]
}

# Both gates are self-dual, so the complement always gives the opposite result.
# We still check it, because the delay means nothing if Q does not switch.
proc review::previous {gate bits} {
    set other [string map {0 1 1 0} $bits]
    if {[result $gate $other] == [result $gate $bits]} {
        error "review: $gate $other does not give the opposite of $bits"
    }
    return $other
}

proc review::logic {volts} {
    return [expr {$volts > [vdd] / 2.0}]
}

# Q and QN at the end of each cycle must be complementary and as expected
proc review::check_states {label values first second} {
    foreach cycle {first second} expected [list $first $second] {
        set q [logic [dict get $values q_$cycle]]
        set qn [logic [dict get $values qn_$cycle]]
        if {$q == $qn} {
            error "review: $label left Q and QN both at $q after the $cycle cycle"
        }
        if {$expected ne "" && $q != $expected} {
            error "review: $label gave Q = $q after the $cycle cycle, expected $expected"
        }
    }
}

# Decks

proc review::ps {time} {
    return [format %.2fp $time]
}

proc review::pwl {points} {
    set items {}
    foreach {time volts} $points {
        lappend items [ps $time] $volts
    }
    return "pwl([join $items { }])"
}

proc review::clock_points {} {
    variable edges
    variable high
    variable ramp
    set vdd [vdd]
    set points {0 0}
    foreach edge $edges {
        set fall [expr {$edge + $high}]
        lappend points $edge 0 [expr {$edge + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0
    }
    return $points
}

# An input that steps once, with its 50% point at time
proc review::step_points {before after time} {
    variable ramp
    set vdd [vdd]
    set start [expr {$time - $ramp / 2.0}]
    return [list 0 [expr {$before * $vdd}] $start [expr {$before * $vdd}] \
                [expr {$start + $ramp}] [expr {$after * $vdd}]]
}

proc review::edge_middle {index} {
    variable edges
    variable ramp
    return [expr {[lindex $edges $index] + $ramp / 2.0}]
}

proc review::state_measures {} {
    variable samples
    set lines {}
    foreach cycle {first second} time $samples {
        foreach output {q qn} {
            lappend lines "meas tran ${output}_$cycle find v($output) at=[ps $time]"
        }
    }
    return $lines
}

proc review::deck {gate netlist waves measures} {
    variable load_ff
    variable step
    variable stop
    variable gates

    set nodes {}
    foreach port [dict get $gates $gate ports] {
        lappend nodes [expr {$port eq "VNW" ? "vdd" : [string tolower $port]}]
    }

    set lines [list "$gate review bench" \
        [header] \
        ".include $netlist" \
        "vdd vdd 0 [vdd]" \
        "vss vss 0 0" \
        "vclk clk 0 [pwl [clock_points]]"]
    foreach input [inputs $gate] {
        set node [string tolower $input]
        lappend lines "v$node $node 0 [pwl [dict get $waves $input]]"
    }
    lappend lines "x1 [join $nodes { }] $gate" \
        "cq q 0 ${load_ff}f" \
        "cqn qn 0 ${load_ff}f" \
        ".tran [ps $step] [ps $stop]" \
        ".control" \
        "set num_threads=1" \
        "run" \
        {*}$measures \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Output parsing

proc review::parse_measures {text names source} {
    if {[catch {ngspice::check_log $text $source} message]} {
        error "review: $message"
    }
    set values {}
    foreach name $names {
        if {[regexp -all -line "^$name\[ \t\]+=" $text] > 1} {
            error "review: $name measurement printed twice in $source"
        }
        if {![regexp -line "^$name\[ \t\]+=\[ \t\]*(\\S+)" $text -> value]} {
            error "review: no $name measurement in $source"
        }
        if {![string is double -strict $value]} {
            error "review: unparsed $name measurement '$value' in $source"
        }
        dict set values $name $value
    }
    return $values
}

# A delay must end inside the second cycle's high phase
proc review::check_delay {label seconds} {
    variable stop
    set delay [expr {$seconds * 1e12}]
    set window [expr {$stop - [edge_middle 1]}]
    if {$delay <= 0 || $delay >= $window} {
        error "review: $label delay [format %.1f $delay] ps lies outside 0 to $window ps"
    }
    return $delay
}

proc review::parse_analysis {text source} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> value]
        || ![string is double -strict $value]} {
        error "review: no analysis time in $source"
    }
    return $value
}

# /usr/bin/time -f "%e %U %S"
proc review::parse_time {text source} {
    set fields [split [string trim $text]]
    if {[llength $fields] != 3} {
        error "review: unparsed time line '[string trim $text]' in $source"
    }
    foreach value $fields {
        if {![string is double -strict $value]} {
            error "review: unparsed time line '[string trim $text]' in $source"
        }
    }
    lassign $fields wall user system
    return [list wall $wall cpu [expr {$user + $system}]]
}

proc review::read_time {path} {
    if {![file isfile $path]} {
        error "review: no time line in $path"
    }
    return [parse_time [read_text $path] $path]
}

# Pool

# Each log is copied beside the worker folders, because a worker clears its
# folder before its next deck.
proc review::run_decks {folder jobs} {
    variable workers
    if {![string is integer -strict $workers] || $workers < 1} {
        error "review: REVIEW_WORKERS must be a positive integer, not '$workers'"
    }
    set decks {}
    dict for {name deck} $jobs {
        lappend decks [list $name $deck]
    }
    if {[catch {ngspice::pool $decks $folder $workers} runs]} {
        error "review: $runs"
    }

    set outputs {}
    dict for {name run} $runs {
        set log [file join $folder $name.log]
        write_text $log [lindex $run 0]
        dict set outputs $name [list [lindex $run 0] $log]
    }
    return $outputs
}

# Picking

proc review::slowest {delays} {
    set best {}
    foreach {name value} $delays {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

proc review::fastest {delays} {
    set best {}
    foreach {name value} $delays {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# A table holding the easy pattern fails the arcs check when the slowest
# pattern lies outside 5% or 2 ps of it, whichever is larger.
proc review::understates {slowest easy} {
    variable tolerance_share
    variable tolerance_ps
    set allowed [expr {max($tolerance_share * $slowest, $tolerance_ps)}]
    return [expr {$slowest - $easy > $allowed}]
}

proc review::middle {bracket} {
    lassign $bracket late early
    return [expr {($late + $early) / 2.0}]
}

proc review::narrow {bracket captured} {
    lassign $bracket late early
    set middle [middle $bracket]
    return [expr {$captured ? [list $late $middle] : [list $middle $early]}]
}

# Bisects several searches in step. Each bracket is {late early} in ps of
# setup, and probe takes {name time ...} and returns one capture flag per pair.
# Returns the least captured setup and the final resolution of each search.
proc review::bisect {brackets steps probe} {
    set trials {}
    dict for {name bracket} $brackets {
        lappend trials $name [lindex $bracket 0] $name [lindex $bracket 1]
    }
    set flags [{*}$probe $trials]
    if {[llength $flags] != [llength $trials] / 2} {
        error "review: the probe gave [llength $flags] results for [expr {[llength $trials] / 2}] trials"
    }
    set index 0
    dict for {name bracket} $brackets {
        lassign $bracket late early
        lassign [lrange $flags $index [expr {$index + 1}]] late_flag early_flag
        incr index 2
        if {!$early_flag} {
            error "review: $name never captures within its bracket ($late to $early ps)"
        }
        if {$late_flag} {
            error "review: $name already captures at the late end of its bracket ($late ps)"
        }
    }

    for {set step 0} {$step < $steps} {incr step} {
        set trials {}
        dict for {name bracket} $brackets {
            lappend trials $name [middle $bracket]
        }
        foreach {name time} $trials flag [{*}$probe $trials] {
            dict set brackets $name [narrow [dict get $brackets $name] $flag]
        }
    }

    set results {}
    dict for {name bracket} $brackets {
        lassign $bracket late early
        dict set results $name [list setup $early resolution [expr {$early - $late}]]
    }
    return $results
}

# The two searches each sit within one resolution above their limit, so the
# excess counts only when it is larger than that.
proc review::excess_shown {excess resolution} {
    return [expr {$excess > $resolution}]
}

# The check point must lie at least two resolutions short of the joint value,
# or the search itself could account for the difference.
proc review::short_time {setup resolution} {
    variable shortfall
    set margin [expr {$shortfall * abs($setup)}]
    if {$margin < 2 * $resolution} {
        error "review: joint setup [format %.2f $setup] ps is too close to zero for a [expr {round($shortfall * 100)}]% check"
    }
    return [expr {$setup - $margin}]
}

proc review::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "review: no timed runs"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

proc review::over {seconds} {
    variable plan_seconds
    return [expr {$seconds > $plan_seconds}]
}

# Case 1: CLK to Q by pattern

proc review::pattern_deck {netlist bits} {
    variable change
    variable edges
    set gate TLSUM
    set other [previous $gate $bits]
    set waves {}
    foreach input [inputs $gate] before [split $other ""] after [split $bits ""] {
        dict set waves $input [step_points $before $after $change]
    }

    set q_edge [expr {[result $gate $bits] ? "rise" : "fall"}]
    set qn_edge [expr {$q_edge eq "rise" ? "fall" : "rise"}]
    set half [expr {[vdd] / 2}]
    set measures [state_measures]
    foreach output {q qn} edge [list $q_edge $qn_edge] {
        lappend measures "meas tran clk_$output trig v(clk) val=$half rise=2\
            targ v($output) val=$half td=[ps [lindex $edges 1]] $edge=1"
    }
    return [deck $gate $netlist $waves $measures]
}

proc review::pattern_delays {{patterns {}}} {
    variable work
    set gate TLSUM
    set netlist [netlist $gate]
    if {$patterns eq ""} {
        set patterns [patterns $gate]
    }

    set jobs {}
    foreach bits $patterns {
        dict set jobs pattern_$bits [pattern_deck $netlist $bits]
    }
    set folder [file join $work patterns]
    file delete -force $folder
    set outputs [run_decks $folder $jobs]

    set results {}
    foreach bits $patterns {
        lassign [dict get $outputs pattern_$bits] text source
        set values [parse_measures $text {q_first qn_first q_second qn_second clk_q clk_qn} $source]
        set expected [result $gate $bits]
        check_states "$gate $bits" $values [expr {!$expected}] $expected
        dict set results $bits [dict create \
            previous [previous $gate $bits] \
            edge [expr {$expected ? "rise" : "fall"}] \
            clk_q [check_delay "$gate $bits CLK to Q" [dict get $values clk_q]] \
            clk_qn [check_delay "$gate $bits CLK to QN" [dict get $values clk_qn]]]
    }
    return $results
}

# Case 2: setup with one and two late inputs

proc review::setup_deck {netlist mode setup} {
    variable change
    set arrival [expr {[edge_middle 1] - $setup}]
    set waves [dict create A [step_points 0 0 $change] B [step_points 0 1 $arrival]]
    switch -- $mode {
        single { dict set waves C [step_points 0 1 $change] }
        joint { dict set waves C [step_points 0 1 $arrival] }
        default { error "review: no setup mode $mode" }
    }
    return [deck TLMAJ3 $netlist $waves [state_measures]]
}

# The joint check runs joint decks under names of its own
proc review::capture_probe {netlist trials} {
    variable work
    variable runs
    set jobs {}
    set names {}
    foreach {search setup} $trials {
        set mode [expr {$search eq "check" ? "joint" : $search}]
        set name [format %s_%02d $search [incr runs($search)]]
        dict set jobs $name [setup_deck $netlist $mode $setup]
        lappend names $name $setup
    }
    set outputs [run_decks [file join $work setup] $jobs]

    set flags {}
    foreach {name setup} $names {
        lassign [dict get $outputs $name] text source
        set values [parse_measures $text {q_first qn_first q_second qn_second} $source]
        check_states "TLMAJ3 $name at [format %.2f $setup] ps" $values 0 {}
        lappend flags [logic [dict get $values q_second]]
    }
    return $flags
}

proc review::setup_search {} {
    variable work
    variable bracket
    variable steps
    variable runs
    array unset runs
    set netlist [netlist TLMAJ3]
    file delete -force [file join $work setup]
    set probe [list [namespace current]::capture_probe $netlist]
    set found [bisect [dict create single $bracket joint $bracket] $steps $probe]

    set joint [dict get $found joint setup]
    set resolution [dict get $found joint resolution]
    set short [short_time $joint $resolution]
    lassign [capture_probe $netlist [list check $joint check $short]] at_joint at_short
    dict set found check [dict create at $joint short $short at_flag $at_joint short_flag $at_short]
    return $found
}

# Case 3: one transient's cost

proc review::time_transient {} {
    variable work
    variable timing_runs
    variable change
    set netlist [netlist TLMAJ3]
    set waves [dict create A [step_points 0 0 $change] B [step_points 0 1 $change] \
                   C [step_points 0 1 $change]]
    set measures [list {*}[state_measures] "rusage time"]
    set deck [deck TLMAJ3 $netlist $waves $measures]
    set folder [file join $work timing]
    file delete -force $folder

    # The runner's timer gives CPU time only, so a second timer inside it
    # takes the wall time of ngspice alone.
    set rows {}
    for {set run 1} {$run <= $timing_runs} {incr run} {
        set name timing_$run
        set prefix "/usr/bin/time -f '%e %U %S' -o '$name.wall'"
        if {[catch {ngspice::run $folder $name $deck $prefix} result]} {
            error "review: $result"
        }
        lassign $result text cpu
        set log [file join $folder $name.log]
        set values [parse_measures $text {q_first qn_first q_second qn_second} $log]
        check_states "TLMAJ3 timed run" $values 0 1
        set row [read_time [file join $folder $name.wall]]
        dict set row cpu $cpu
        dict set row analysis [parse_analysis $text $log]
        lappend rows $row
    }
    return $rows
}

# Reports

proc review::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc review::report_patterns {} {
    set results [pattern_delays]
    set rows {}
    set groups {}
    dict for {bits entry} $results {
        dict with entry {
            set qn_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
            lappend rows [list $bits $previous $edge [format %.1f $clk_q] [format %.1f $clk_qn]]
            dict lappend groups "Q $edge" $bits $clk_q
            dict lappend groups "Q either" $bits $clk_q
            dict lappend groups "QN $qn_edge" $bits $clk_qn
        }
    }
    puts "case 1: TLSUM CLK to Q by pattern (ABCK), [conditions], 5 fF, 50 ps ramps"
    puts [table {pattern previous Q clk_q_ps clk_qn_ps} $rows]
    puts ""

    set rows {}
    foreach group {"Q rise" "Q fall" "Q either" "QN rise" "QN fall"} {
        set delays [dict get $groups $group]
        lassign [slowest $delays] slow_bits slow
        lassign [fastest $delays] fast_bits fast
        lappend rows [list $group $slow_bits [format %.1f $slow] $fast_bits [format %.1f $fast] \
            [format %.1f [expr {$slow - $fast}]]]
    }
    puts [table {output slowest ps fastest ps spread_ps} $rows]
    puts ""

    set easy [dict get $results 1110 clk_q]
    set rows {}
    foreach group {"Q rise" "Q either"} {
        set slow [lindex [slowest [dict get $groups $group]] 1]
        lappend rows [list $group [format %.1f $easy] [format %.1f $slow] \
            [format %.1f [expr {$slow - $easy}]] \
            [expr {[understates $slow $easy] ? "understates" : "within"}]]
    }
    puts [table {"1110 against" easy_ps slowest_ps short_ps "5% or 2 ps"} $rows]
    return 0
}

proc review::report_setup {} {
    variable bracket
    variable steps
    variable shortfall
    set found [setup_search]
    set single [dict get $found single setup]
    set joint [dict get $found joint setup]
    set resolution [dict get $found joint resolution]
    set excess [expr {$joint - $single}]

    puts "case 2: TLMAJ3 setup from 000 to 011, [conditions], $steps steps over [lindex $bracket 0] to [lindex $bracket 1] ps"
    puts [table {search moving setup_ps resolution_ps} [list \
        [list single "B (C early)" [format %.2f $single] [format %.2f [dict get $found single resolution]]] \
        [list joint "B and C" [format %.2f $joint] [format %.2f $resolution]] \
        [list excess "" [format %.2f $excess] ""]]]
    puts ""

    set check [dict get $found check]
    set rows {}
    set passed 1
    set short_label "[expr {round($shortfall * 100)}]% short"
    foreach label [list "at joint setup" $short_label] key {at short} expected {1 0} {
        set flag [dict get $check ${key}_flag]
        set ok [expr {$flag == $expected}]
        set passed [expr {$passed && $ok}]
        lappend rows [list $label [format %.2f [dict get $check $key]] \
            [expr {$expected ? "capture" : "no capture"}] [expr {$flag ? "capture" : "no capture"}] \
            [expr {$ok ? "pass" : "FAIL"}]]
    }
    puts [table {check setup_ps expected seen result} $rows]
    set verdict [expr {[excess_shown $excess $resolution] ? "exceeds" : "does not exceed"}]
    puts "The joint setup $verdict the single-input setup by more than the search resolution."
    return [expr {!$passed}]
}

proc review::report_timing {} {
    variable plan_seconds
    variable plan_transients
    variable step
    set rows {}
    set costs {}
    set index 0
    foreach row [time_transient] {
        dict with row {
            lappend rows [list [incr index] [format %.2f $wall] [format %.2f $cpu] [format %.2f $analysis]]
            lappend costs $cpu
        }
    }
    set figure [median $costs]
    puts "case 3: one two-cycle TLMAJ3 transient, one thread, $step ps step"
    puts [table {run wall_s cpu_s analysis_s} $rows]
    puts ""
    puts [table {figure value} [list \
        [list "median core-seconds per transient" [format %.2f $figure]] \
        [list "plan's requirement" [format %.2f $plan_seconds]] \
        [list "core-minutes for $plan_transients transients" [format %.0f [expr {$figure * $plan_transients / 60.0}]]]]]
    set verdict [expr {[over $figure] ? "over" : "within"}]
    puts "The measured cost is $verdict the plan's requirement."
    return 0
}

proc review::main {arguments} {
    set cases [expr {[llength $arguments] ? $arguments : {1 2 3}}]
    set failed 0
    foreach case $cases {
        switch -- $case {
            1 { set failed [expr {[report_patterns] || $failed}] }
            2 { set failed [expr {[report_setup] || $failed}] }
            3 { set failed [expr {[report_timing] || $failed}] }
            default { error "review: no case $case, expected 1, 2 or 3" }
        }
        puts ""
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {review::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
