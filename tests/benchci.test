# Two-core CI benchmark

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root benches benchci.tcl]

proc benchci_case {name} {
    return [file join $::cases benchci $name]
}

test benchci-1.1 {transients summed over the spec and fault runs} -body {
    benchci::bench_transients [benchci_case signoff]
} -result 155

test benchci-1.2 {no truth-table bench run fails} -body {
    benchci::bench_transients [benchci_case empty]
} -returnCodes error -match glob -result {benchci: no truth-table bench run under *}

test benchci-1.3 {a missing signoff folder fails} -body {
    benchci::bench_transients [benchci_case nothing]
} -returnCodes error -match glob -result {benchci: no signoff output folder *}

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
