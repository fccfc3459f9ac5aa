#!/usr/bin/env tclsh
# Decap bench: capacitance between VDD and VSS
#     tclsh benches/decap.tcl CELL

package require Tcl 8.6

namespace eval decap {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # small-signal frequency, well under the gates' own RC corner
    variable frequency 100e6

    # second simulation: a supply step, its charge read after settling, ns
    variable step_mV 10
    variable ramp_ns 0.2
    variable settle_ns 2.0
}

if {![namespace exists ::ngspice]} {
    source [file join $decap::root char ngspice.tcl]
}

proc decap::fail {message} {
    return -code error -errorcode {DECAP} "decap: $message"
}

# Rails of the cell: VDD carries the signal, VSS is read, VNW holds its bias
proc decap::supplies {cell} {
    return [list "Vdd vdd 0 dc {vdd} ac 1" "Vss vss 0 0" "Vnw vnw 0 {vdd-fbb}" \
        "Xdut vdd vss vnw $cell"]
}

# AC run: C is the reactive current into VSS per volt on VDD
proc decap::ac_deck {cell header netlist} {
    variable frequency
    set lines [list "* $cell, capacitance between VDD and VSS" ".include $header" \
        ".include $netlist" {*}[supplies $cell] ".control" \
        "ac lin 1 $frequency $frequency" \
        "let cap = imag(i(vss)) / (2 * pi * $frequency)" \
        "echo \"measure cap ac \$&cap\"" ".endc" ".end" ""]
    return [join $lines "\n"]
}

# Transient run: VDD steps by step_mV, and C is the charge that reaches
# VSS over the step, less the leakage before the step and its rise after
proc decap::tran_deck {cell header netlist} {
    variable step_mV
    variable ramp_ns
    variable settle_ns
    set step [expr {$step_mV / 1000.0}]
    set start 0.5
    set stop [expr {$start + $ramp_ns + $settle_ns}]
    set lines [list "* $cell, charge on a supply step" ".include $header" \
        ".include $netlist" \
        "Vdd vdd 0 pwl(0 {vdd} ${start}n {vdd} [expr {$start + $ramp_ns}]n {vdd+$step})" \
        "Vss vss 0 0" "Vnw vnw 0 {vdd-fbb}" "Xdut vdd vss vnw $cell" ".control" \
        "tran 1p ${stop}n 0 5p" \
        "meas tran before find i(vss) at=[expr {$start - 0.05}]n" \
        "meas tran after find i(vss) at=${stop}n" \
        "meas tran charge integ i(vss) from=${start}n to=${stop}n" \
        "let cap = (charge - before * [expr {($stop - $start) * 1e-9}] - (after - before) * [expr {($stop - $start - $ramp_ns / 2.0) * 1e-9}]) / $step" \
        "echo \"measure cap tran \$&cap\"" ".endc" ".end" ""]
    return [join $lines "\n"]
}

# Capacitance in fF from a finished run's log
proc decap::read_cap {text what kind} {
    set value [dict get [ngspice::records $text $what [list [list cap $kind]]] [list cap $kind]]
    return [expr {$value * 1e15}]
}

proc decap::simulate {folder cell header netlist {kind ac}} {
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    set deck [${kind}_deck $cell $header $netlist]
    lassign [ngspice::run $folder ${cell}_$kind $deck] text
    return [read_cap $text "$cell $kind" $kind]
}

proc decap::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc decap::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: decap.tcl CELL"
    }
    set cell [lindex $argv 0]
    set cap [simulate [environment SIGNOFF_DIR] $cell [environment SIGNOFF_HEADER] \
        [environment SIGNOFF_NETLIST]]
    puts [format "cap_fF = %.4g" $cap]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decap::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
