#!/usr/bin/env tclsh
# CI on two cores: tclsh benches/benchci.tcl [REPORT]

package require Tcl 8.6

namespace eval benchci {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cores 2
    variable limit_minutes 60
    variable repeats 3

    # the architecture's Budgets: two-cycle trials of all benches at every
    # corner, and the core-minutes they may take
    variable plan_trials 7700
    variable plan_core_minutes 60
}

source [file join $benchci::root benches truthtable.tcl]

proc benchci::fail {message} {
    return -code error -errorcode {BENCHCI} "benchci: $message"
}

# The first two CPUs this process may use
proc benchci::cpus {} {
    variable cores
    if {[catch {exec taskset -pc [pid]} text] || ![regexp {:\s*(\S+)\s*$} $text -> list]} {
        fail "taskset can't read this process's CPUs: $text"
    }
    set cpus {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} { set last $first }
        for {set cpu $first} {$cpu <= $last} {incr cpu} {
            lappend cpus $cpu
        }
    }
    if {[llength $cpus] < $cores} {
        fail "only [llength $cpus] CPUs available, $cores needed"
    }
    return [join [lrange $cpus 0 [expr {$cores - 1}]] ,]
}

# Wall and CPU seconds of a command on the given CPUs; returns {wall cpu output}
proc benchci::timed {folder cpus name command} {
    set times [file join $folder $name.time]
    set log [file join $folder $name.log]
    set status [catch {
        exec -ignorestderr /usr/bin/time -f "%e %U %S" -o $times \
            taskset -c $cpus sh -c $command > $log 2>@1
    } message]
    if {$status} {
        fail "$name failed ($message), see $log"
    }
    lassign [string trim [truth::read_text $times]] wall user system
    foreach value [list $wall $user $system] {
        if {![string is double -strict $value]} {
            fail "$name: no time in $times"
        }
    }
    return [list $wall [expr {$user + $system}] [truth::read_text $log]]
}

# Transients, clock cycles and core-seconds of the truth-table bench in
# signoff's spec and fault runs; with joint, of the joint bench
# (transients and core-seconds)
proc benchci::bench_totals {folder {bench truth}} {
    if {![file isdirectory $folder]} {
        fail "no signoff output folder $folder"
    }
    set totals [dict create transients 0 cycles 0 core_s 0.0]
    set keys [expr {$bench eq "truth" ? {transients cycles core_s} : {transients core_s}}]
    set mark [expr {$bench eq "truth" ? {^errors = } : {^excess_ps = }}]
    set found 0
    foreach log [exec find $folder -name command.log] {
        set text [truth::read_text $log]
        if {![regexp -line {^transients = } $text] || ![regexp -line $mark $text]} continue
        foreach key $keys {
            if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                fail "$log has no figure $key"
            }
            dict set totals $key [expr {[dict get $totals $key] + $value}]
        }
        incr found
    }
    if {$found == 0} {
        fail "no [expr {$bench eq "truth" ? "truth-table" : $bench}] bench run under $folder"
    }
    return $totals
}

# Core-seconds a two-cycle trial at the bench's rate, and the plan's
# trials at that rate in core-minutes
proc benchci::projection {totals} {
    variable plan_trials
    set cycles [dict get $totals cycles]
    if {$cycles <= 0} {
        fail "the truth-table bench simulated no cycles"
    }
    set trial [expr {2.0 * [dict get $totals core_s] / $cycles}]
    return [list $trial [expr {$plan_trials * $trial / 60.0}]]
}

proc benchci::check_seconds {report} {
    if {![file readable $report]} {
        fail "signoff wrote no $report"
    }
    package require json
    if {[catch {json::json2dict [truth::read_text $report]} data] || ![dict exists $data checks]} {
        fail "$report is garbled or has no checks"
    }
    set result {}
    dict for {name check} [dict get $data checks] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            fail "$report: check $name has no time"
        }
        lappend result $name [dict get $check seconds]
    }
    return $result
}

# One transient on one CPU: a deck with the transient and the same deck
# without it, so that model loading can be told apart. Each deck prints
# one record, so a missing or repeated one fails like any other run.
proc benchci::transient_time {folder cpu name deck_with deck_without} {
    variable repeats
    set times {}
    foreach kind {with without} {
        set samples {}
        for {set run 0} {$run < $repeats} {incr run} {
            lassign [ngspice::run $folder $name.$kind [set deck_$kind] "taskset -c $cpu"] text seconds
            ngspice::records $text $name.$kind {{done 0}}
            lappend samples $seconds
        }
        lappend times [lindex [lsort -real $samples] [expr {$repeats / 2}]]
    }
    return $times
}

proc benchci::finish_lines {vector} {
    return [list "echo \"measure done 0 \$&$vector\"" .endc .end ""]
}

proc benchci::inverter_decks {repo} {
    source [file join $repo char decks.tcl]
    set netlist [file join $repo build extracted INV_X1.spice]
    set slew [lindex $decks::slews 2]
    set load [lindex $decks::loads 2]
    set ramp [decks::full_ramp $slew]
    set window [decks::window_ns $slew]
    set stop [expr {$decks::start_ns + 2 * $window}]
    set circuit [list "* INV_X1, one transient at the middle grid point" \
        [decks::header typ_1p20V_25C] ".include $netlist" [decks::supplies] \
        "Va a 0 pwl(0 0 ${decks::start_ns}n 0 [expr {$decks::start_ns + $ramp}]n {vdd}\
            [expr {$decks::start_ns + $window}]n {vdd} [expr {$decks::start_ns + $window + $ramp}]n 0)" \
        "Cload y 0 ${load}p" "Xdut a y vdd vss vnw INV_X1" .control]
    set with [join [concat $circuit [list "tran ${decks::step_ps}p ${stop}n" "meas tran last find v(y) at=${stop}n"] \
        [finish_lines last]] "\n"]
    set without [join [concat $circuit [list op] [finish_lines v(y)]] "\n"]
    return [list $with $without]
}

# TLMAJ3 decides 011 after 000 and after itself, one trial of the
# truth-table bench at typ_1p20V_25C
proc benchci::gate_decks {repo} {
    if {[catch {exec -ignorestderr sh -c "cd '$repo' && signoff extract signoff/ubatl.toml TLMAJ3 2>&1"} message]} {
        fail "signoff extract failed on TLMAJ3: $message"
    }
    set netlist [file join $repo build extracted TLMAJ3.spice]
    set gate [truth::gate TLMAJ3]
    set corner [ngspice::corner typ_1p20V_25C]
    set timing [truth::timing typ_1p20V_25C [ngspice::parameter $corner clk_low_ps]]
    set edges [lrange [truth::trial_times $timing] 0 2]
    set stop [lindex [truth::trial_times $timing] 3]
    set change [expr {[lindex $edges 0] + [dict get $timing high] / 2}]
    set inputs [list "VCLK clk 0 [truth::clock_pwl $edges [dict get $timing high] $stop]"]
    foreach input {A B C} level {0 1 1} {
        lappend inputs "V$input [string tolower $input] 0 [truth::level_pwl [list 0 [expr {$level ? "\{vdd\}" : 0}]] $change $stop]"
    }
    set circuit [list "* TLMAJ3, one three-cycle trial" [string trimright [ngspice::header typ_1p20V_25C] "\n"] \
        ".include $netlist" [truth::circuit $gate TLMAJ3 [string tolower [truth::ports $gate]] $inputs] .control]
    set with [join [concat $circuit [list "tran [truth::ps $truth::step_ps] [truth::ps $stop]" \
        "meas tran last find v(q) at=[truth::ps $stop]"] [finish_lines last]] "\n"]
    set without [join [concat $circuit [list op] [finish_lines v(q)]] "\n"]
    return [list $with $without]
}

proc benchci::run {report} {
    variable root
    variable cores
    variable limit_minutes
    set folder [file join $root build bench-ci]
    file delete -force $folder
    file mkdir $folder
    set repo [file join $folder repo]
    set home [file join $folder home]
    file mkdir $home
    exec git clone -q $root $repo
    set commit [exec git -C $repo rev-parse --short HEAD]
    set cpus [cpus]
    set started [clock seconds]

    # stages of make test, each on the two CPUs
    set environment "cd '$repo' && HOME='$home' CHAR_WORKERS=$cores"
    set stages {}
    set verdicts [dict create]
    foreach {name command} [list \
            synthesis "make CORES=$cores all" \
            characterisation "make CORES=$cores lib" \
            "generality set" "make CORES=$cores generality" \
            "unit tests" "make CORES=$cores unit" \
            signoff "signoff run -j $cores signoff/ubatl.toml" \
            "generality signoff" "make CORES=$cores signoff-generality"] {
        puts "benchci: $name"
        lassign [timed $folder $cpus [string map {" " _} $name] "$environment $command"] wall cpu text
        set transients "not counted"
        if {$name eq "characterisation"} {
            if {![regexp {char: \d+ decks, (\d+) transients} $text -> transients]} {
                fail "the characteriser printed no transient count"
            }
        } elseif {$name eq "signoff"} {
            set bench [bench_totals [file join $repo build signoff ubatl]]
            set joint [bench_totals [file join $repo build signoff ubatl] joint]
            set transients "[expr {[dict get $bench transients] + [dict get $joint transients]}] in our benches"
            dict set verdicts $name [lindex [split [string trim $text] "\n"] end]
        } elseif {$name eq "generality signoff"} {
            set set_bench [bench_totals [file join $repo build signoff generality]]
            set transients "[dict get $set_bench transients] in our benches"
            dict set verdicts $name [lindex [split [string trim $text] "\n"] end]
        }
        lappend stages [list $name $wall $cpu $transients]
    }
    set checks [check_seconds [file join $repo build signoff ubatl report.json]]

    # one transient each, on one CPU
    set single [lindex [split $cpus ,] 0]
    lassign [transient_time $folder $single inverter {*}[inverter_decks $repo]] inverter_with inverter_without
    lassign [transient_time $folder $single gate {*}[gate_decks $repo]] gate_with gate_without

    set total_wall 0.0
    set total_cpu 0.0
    foreach stage $stages {
        set total_wall [expr {$total_wall + [lindex $stage 1]}]
        set total_cpu [expr {$total_cpu + [lindex $stage 2]}]
    }
    set date [clock format $started -format %Y-%m-%d -gmt 1]
    set machine [exec nproc --all]
    set lines [list "# CI on two cores" "" \
        "Written by benches/benchci.tcl (\`make bench-ci\`) on $date from commit $commit, cloned into build/bench-ci,\
with every stage of \`make test\` run under \`taskset -c $cpus\` on a machine with $machine cores, a worker\
pool of $cores for the characteriser and \`signoff run -j $cores\`. The apt-get step of .ci/run is not timed." "" \
        "| stage | wall, min | CPU, core-min | transients |" "|---|---|---|---|"]
    foreach stage $stages {
        lassign $stage name wall cpu transients
        lappend lines [format "| %s | %.1f | %.1f | %s |" $name [expr {$wall / 60.0}] [expr {$cpu / 60.0}] $transients]
    }
    lappend lines [format "| total | %.1f | %.1f | |" [expr {$total_wall / 60.0}] [expr {$total_cpu / 60.0}]]
    lappend lines "" [format "The run took %.1f minutes against the limit of %d, so %.1f minutes are left." \
        [expr {$total_wall / 60.0}] $limit_minutes [expr {$limit_minutes - $total_wall / 60.0}]]
    lassign [projection $bench] trial projected
    lappend lines "" "The library's signoff run ended with: [dict get $verdicts signoff]" "" \
        "The generality set's run ended with: [dict get $verdicts {generality signoff}]" "" \
        [format "In the generality signoff stage the truth-table bench ran %d transients of %d clock cycles in\
%.1f core-seconds, or %.2f core-seconds a two-cycle trial." [dict get $set_bench transients] \
            [dict get $set_bench cycles] [dict get $set_bench core_s] [lindex [projection $set_bench] 0]] "" \
        [format "In the signoff stage the truth-table bench ran %d transients of %d clock cycles in all, in %.1f\
core-seconds with model loading, or %.2f core-seconds a two-cycle trial. At that rate the %d two-cycle trials\
of the architecture's Budgets come to %.0f core-minutes against the %d it allows." \
            [dict get $bench transients] [dict get $bench cycles] [dict get $bench core_s] $trial \
            $benchci::plan_trials $projected $benchci::plan_core_minutes] "" \
        [format "The joint setup and hold bench ran %d transients in %.1f core-seconds in the signoff stage." \
            [dict get $joint transients] [dict get $joint core_s]] "" "Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more\
than the stage's wall time." "" \
        "| check | s |" "|---|---|"
    foreach {name seconds} $checks {
        lappend lines [format "| %s | %.1f |" $name $seconds]
    }
    lappend lines "" "One transient on one CPU, median of three runs. The deck without the transient loads the\
same models and finds the operating point." "" \
        "| deck | with the transient, core-s | without, core-s | the transient, core-s |" "|---|---|---|---|" \
        [format "| INV_X1 extracted, middle grid point, both edges | %.2f | %.2f | %.2f |" \
            $inverter_with $inverter_without [expr {$inverter_with - $inverter_without}]] \
        [format "| TLMAJ3 extracted, three cycles, 000 then 011 twice | %.2f | %.2f | %.2f |" \
            $gate_with $gate_without [expr {$gate_with - $gate_without}]] ""
    truth::write_text $report [join $lines "\n"]
    puts "benchci: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set report [file join $benchci::root doc bench-ci.md]
    if {[llength $argv] > 0} {
        set report [file normalize [lindex $argv 0]]
    }
    if {[catch {benchci::run $report} message]} {
        puts stderr $message
        exit 1
    }
}
