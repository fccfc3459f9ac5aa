# Two-core CI benchmark

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root benches benchci.tcl]

proc benchci_case {name} {
    return [file join $::cases benchci $name]
}

test benchci-1.1 {transients, cycles and core-seconds summed over the spec and fault runs} -body {
    set totals [benchci::bench_totals [benchci_case signoff]]
    dict set totals core_s [format %.1f [dict get $totals core_s]]
} -result {transients 120 cycles 376 core_s 76.3}

test benchci-1.2 {no truth-table bench run fails} -body {
    benchci::bench_totals [benchci_case empty]
} -returnCodes error -match glob -result {benchci: no truth-table bench run under *}

test benchci-1.3 {a missing signoff folder fails} -body {
    benchci::bench_totals [benchci_case nothing]
} -returnCodes error -match glob -result {benchci: no signoff output folder *}

test benchci-1.4 {a bench run without its cycle count fails} -body {
    benchci::bench_totals [benchci_case uncounted]
} -returnCodes error -match glob -result {benchci: *command.log has no figure cycles}

test benchci-1.6 {the joint bench's transients and core-seconds, apart from the truth table's} -body {
    set totals [benchci::bench_totals [benchci_case signoff] joint]
    list [dict get $totals transients] [format %.1f [dict get $totals core_s]] \
        [catch {benchci::bench_totals [benchci_case empty] joint} message] $message
} -match glob -result {40 20.9 1 {benchci: no joint bench run under *}}

test benchci-1.5 {the projection: two cycles at the bench's rate, times the plan's trials} -body {
    lassign [benchci::projection {transients 120 cycles 376 core_s 76.3}] trial minutes
    list [format %.4f $trial] [format %.2f $minutes] \
        [catch {benchci::projection {transients 0 cycles 0 core_s 0}}]
} -result {0.4059 52.08 1}

test benchci-2.1 {check times from report.json} -body {
    benchci::check_seconds [benchci_case report.json]
} -result {drc 16.5 spec 76.0}

test benchci-2.2 {a check without a time fails} -body {
    benchci::check_seconds [benchci_case garbled.json]
} -returnCodes error -match glob -result {*check drc has no time}

test benchci-2.3 {a missing report fails} -body {
    benchci::check_seconds [benchci_case nothing.json]
} -returnCodes error -match glob -result {benchci: signoff wrote no *}

test benchci-3.1 {a stage that fails fails the benchmark} -body {
    benchci::timed [scratch benchci] [lindex [split [benchci::cpus] ,] 0] failing "exit 3"
} -returnCodes error -match glob -result {benchci: failing failed*}

test benchci-3.2 {a stage's wall and CPU time} -body {
    lassign [benchci::timed [scratch benchci] [benchci::cpus] passing "echo done"] wall cpu text
    list [string is double -strict $wall] [string is double -strict $cpu] [string trim $text]
} -result {1 1 done}

test benchci-3.3 {one CPU is too few} -body {
    set script [file join [scratch benchci] cpus.tcl]
    write_text $script "source [file join $::tlsynth::root benches benchci.tcl]\nputs \[benchci::cpus\]\n"
    catch {exec taskset -c 0 tclsh $script 2>@1} message
    set message
} -match glob -result {*only 1 CPUs available, 2 needed*}

test benchci-4.1 {every log fault fails the timed transient} -body {
    set deck "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho \"measure done 0 \$&v(b)\"\n.endc\n.end\n"
    set cpu [lindex [split [benchci::cpus] ,] 0]
    set results {}
    foreach fault [concat $::log_faults {{drop {^measure done}} {repeat {^measure done}}}] {
        lassign [with_spoiled_ngspice $fault {
            benchci::transient_time [scratch benchci_spoiled] $cpu divider $deck $deck
        }] status message
        lappend results [list $status [regexp {ngspice says|no record done|given twice} $message]]
    }
    lappend results [llength [benchci::transient_time [scratch benchci_spoiled] $cpu divider $deck $deck]]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} 2}
