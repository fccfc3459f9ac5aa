#!/usr/bin/env tclsh
# Verilog models: tclsh char/verilog.tcl [CELL ...]

package require Tcl 8.6

namespace eval verilog {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable timing_corner typ_1p20V_25C
    variable library ubatl
    variable supplies {VDD VSS VNW}
}

if {![namespace exists ::liberty]} {
    source [file join $verilog::root char liberty.tcl]
}
if {![namespace exists ::spec]} {
    source [file join $verilog::root synth spec.tcl]
}

proc verilog::fail {message} {
    return -code error -errorcode {CHAR VERILOG} "verilog: $message"
}

proc verilog::ports {lines} {
    variable supplies
    set power {}
    foreach supply $supplies {
        lappend power "    inout $supply"
    }
    set out [list "`ifdef USE_POWER_PINS"]
    if {[llength $lines] == 0} {
        lappend out "[join $power ",\n"]"
    } else {
        lappend out "[join $power ",\n"],"
    }
    lappend out "`endif"
    if {[llength $lines] > 0} {
        lappend out [join $lines ",\n"]
    }
    return [join $out "\n"]
}

# Specify delay {rise fall} of an output from the middle of its tables
proc verilog::delays {tree cell output input} {
    set pins [liberty::children [liberty::cell $tree $cell] "pin ($output)"]
    if {[llength $pins] != 1} {
        fail "$cell has [llength $pins] pins named $output in the Liberty file"
    }
    set arcs {}
    foreach timing [liberty::children [lindex $pins 0] "timing*"] {
        if {[liberty::attribute $timing related_pin] eq $input && [catch {liberty::attribute $timing when}]} {
            lappend arcs $timing
        }
    }
    if {[llength $arcs] != 1} {
        fail "$cell has [llength $arcs] arcs from $input to $output in the Liberty file"
    }
    set delays {}
    foreach kind {cell_rise cell_fall} {
        set tables [liberty::children [lindex $arcs 0] "$kind *"]
        if {[llength $tables] != 1} {
            fail "$cell $input to $output has [llength $tables] $kind tables"
        }
        set values [liberty::values [lindex $tables 0]]
        set row [lindex $values [expr {([llength $values] - 1) / 2}]]
        lappend delays [lindex $row [expr {([llength $row] - 1) / 2}]]
    }
    return $delays
}

# The greatest width of a CLK pulse-width table, which a simulation with
# no slews must not go below
proc verilog::greatest {table} {
    return [tcl::mathfunc::max {*}[lindex $table 1]]
}

# A Liberty side state such as !B&C&K as a Verilog condition: {name
# expression}, the name after the inputs' values (when_B0C1K1)
proc verilog::condition {when inputs} {
    set name when_
    set terms {}
    foreach term [split $when &] {
        if {![regexp {^(!?)([A-Za-z][A-Za-z0-9_]*)$} $term -> negated input] || $input ni $inputs} {
            fail "condition '$when' is not a product of the inputs"
        }
        append name $input [expr {$negated eq "" ? 1 : 0}]
        lappend terms "$negated$input"
    }
    return [list $name [join $terms " && "]]
}

# Timing checks of an input from its Liberty constraints: {wires checks},
# a conditional check for each side state that the constraints name
proc verilog::checks {group input inputs} {
    set wires {}
    set checks {}
    foreach edge {posedge negedge} kind {rise_constraint fall_constraint} {
        set setups [liberty::constraints $group $input setup_rising $kind]
        set holds [liberty::constraints $group $input hold_rising $kind]
        set whens [dict keys $setups]
        if {[llength $whens] * 2 != [llength $setups] || $whens ne [dict keys $holds]
                || [llength $holds] != [llength $setups]} {
            fail "$input $kind: setup and hold name different or repeated side states"
        }
        foreach when $whens {
            set reference "posedge CLK"
            if {$when ne ""} {
                lassign [condition $when $inputs] name expression
                dict set wires $name $expression
                append reference " &&& $name"
            }
            lappend checks "        \$setuphold ($reference, $edge $input, [dict get $setups $when], [dict get $holds $when]);"
        }
    }
    return [list $wires $checks]
}

proc verilog::weighted_sum {spec} {
    set terms {}
    foreach {input weight} [dict get $spec inputs] {
        lappend terms "($input ? $weight : 0)"
    }
    return [join $terms " + "]
}

proc verilog::model {spec tree} {
    set cell [dict get $spec name]
    set kind [dict get $spec kind]
    set body {}
    switch -- $kind {
        inverter {
            set ports [ports {"    input A" "    output Y"}]
            lappend body "    assign Y = !A;"
            lassign [delays $tree $cell Y A] rise fall
            lappend body "" "    specify" "        (A => Y) = ($rise, $fall);" "    endspecify"
        }
        tie {
            set ports [ports {"    output HI" "    output LO"}]
            lappend body "    assign HI = 1'b1;" "    assign LO = 1'b0;"
        }
        tap - fill - decap {
            set ports [ports {}]
        }
        threshold {
            set inputs [dict keys [dict get $spec inputs]]
            set ports [ports [list "    input CLK" "    input [join $inputs {, }]" \
                "    output reg Q" "    output QN"]]
            lappend body "    integer sum;" "" \
                "    always @(posedge CLK) begin" \
                "        sum = [weighted_sum $spec];" \
                "        Q <= sum >= [dict get $spec threshold];" \
                "    end" "" \
                "    assign QN = !Q;"
            set paths {}
            set group [liberty::cell $tree $cell]
            foreach output {Q QN} {
                lassign [delays $tree $cell $output CLK] rise fall
                lappend paths "        (CLK => $output) = ($rise, $fall);"
            }
            set wires [dict create]
            foreach input $inputs {
                lassign [checks $group $input $inputs] found checks
                set wires [dict merge $wires $found]
                lappend paths {*}$checks
            }
            if {[dict size $wires] > 0} {
                lappend body "" "    // side states of the timing checks"
                dict for {name expression} $wires {
                    lappend body "    wire $name = $expression;"
                }
            }
            set widths [liberty::pulse_widths $tree $group CLK]
            lappend paths "        \$width (posedge CLK, [greatest [dict get $widths high]]);" \
                "        \$width (negedge CLK, [greatest [dict get $widths low]]);"
            lappend body "" "    specify" {*}$paths "    endspecify"
        }
        default {
            fail "no Verilog model for $cell of kind $kind"
        }
    }
    return [join [concat [list "// $cell, written by char/verilog.tcl" "`timescale 1ns / 1ps" "`celldefine" \
        "module $cell (" $ports ");"] $body [list "endmodule" "`endcelldefine" ""]] "\n"]
}

proc verilog::run {names} {
    variable root
    variable library
    variable timing_corner
    set tree [liberty::read [file join $root build lib ${library}_$timing_corner.lib]]
    set folder [file join $root build verilog]
    file mkdir $folder
    set specs [lsort [glob -directory [file join $root specs] *.spec]]
    set written 0
    foreach file $specs {
        set spec [spec::read $file]
        set cell [dict get $spec name]
        if {[llength $names] > 0 && $cell ni $names} continue
        set handle [open [file join $folder $cell.v] w]
        puts -nonewline $handle [model $spec $tree]
        close $handle
        incr written
    }
    if {$written == 0 || ([llength $names] > 0 && $written != [llength $names])} {
        fail "wrote $written of the models asked for"
    }
    puts "verilog: wrote $written models to build/verilog"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}
