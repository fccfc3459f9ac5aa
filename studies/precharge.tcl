#!/usr/bin/env tclsh
# Sense-node probe: the truth-table bench on a gate with devices added in
# parallel to both its extracted and schematic netlists, or with the CLK
# coupling to SL and SR taken out of the extracted one.
#
#     tclsh studies/precharge.tcl NAME SPEC EXTRACTED SCHEMATIC CORNER VARIANT
#
# VARIANT joins with + any of: base, nocouple, preW (one more precharge PMOS
# of W um a side), latW (one more latch PMOS a side), eqW (an equaliser PMOS
# between SL and SR, gate CLK).

package require Tcl 8.6

namespace eval precharge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $precharge::root benches truthtable.tcl]

proc precharge::fail {message} {
    return -code error -errorcode {PRECHARGE} "precharge: $message"
}

# Device lines of one variant, or {} for base and nocouple
proc precharge::devices {variant} {
    set lines {}
    foreach part [split $variant +] {
        if {$part in {base nocouple}} continue
        if {![regexp {^(pre|lat|eq)([0-9.]+)$} $part -> kind width] || ![string is double -strict $width]} {
            fail "unknown variant part '$part'"
        }
        set size "w=${width}u l=0.13u"
        switch $kind {
            pre {
                lappend lines "XPROBE_PL sl CLK VDD VNW sg13_lv_pmos $size" "XPROBE_PR sr CLK VDD VNW sg13_lv_pmos $size"
            }
            lat {
                lappend lines "XPROBE_LL sl sr VDD VNW sg13_lv_pmos $size" "XPROBE_LR sr sl VDD VNW sg13_lv_pmos $size"
            }
            eq {
                lappend lines "XPROBE_EQ sl CLK sr VNW sg13_lv_pmos $size"
            }
        }
    }
    return $lines
}

# Netlist text with the variant applied to the subcircuit NAME
proc precharge::apply {text name variant {extracted 0}} {
    set added [devices $variant]
    set nocouple [expr {$extracted && "nocouple" in [split $variant +]}]
    set out {}
    set found 0
    set dropped 0
    foreach line [split $text "\n"] {
        set lower [string tolower [string trim $line]]
        if {$nocouple && [regexp {^c\S*\s+(clk\s+s[lr]|s[lr]\s+clk)\s} $lower]} {
            incr dropped
            continue
        }
        if {[regexp {^\.ends\M} $lower] && $found == 1} {
            lappend out {*}$added
            incr found
        }
        if {[regexp "^\\.subckt\\s+[string tolower $name]\\s" $lower]} {
            incr found
        }
        lappend out $line
    }
    if {$found != 2} {
        fail "no subcircuit $name with its .ends"
    }
    if {$nocouple && $dropped == 0} {
        fail "nocouple: no capacitor between CLK and SL or SR in $name"
    }
    return [join $out "\n"]
}

proc precharge::run {name spec extracted schematic corner variant} {
    variable root
    set folder [file join $root build precharge $name.$variant.$corner]
    file delete -force $folder
    file mkdir $folder
    foreach path [list $spec $extracted $schematic] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    set netlist [file join $folder extracted.spice]
    ngspice::write_text $netlist [apply [ngspice::read_text $extracted] $name $variant 1]
    set reference [file join $folder schematic.spice]
    ngspice::write_text $reference [apply [ngspice::read_text $schematic] $name $variant]
    set header [file join $folder header.spice]
    ngspice::write_text $header [ngspice::header $corner]
    set settings [ngspice::corner $corner]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_CORNER $corner SIGNOFF_VDD [dict get $settings vdd] \
        SIGNOFF_CLK_LOW_PS [ngspice::parameter $settings clk_low_ps]]
    return [truth::report [truth::run $name "" $spec $reference]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh studies/precharge.tcl NAME SPEC EXTRACTED SCHEMATIC CORNER VARIANT"
        exit 2
    }
    if {[catch {puts [precharge::run {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
