#!/usr/bin/env tclsh
# Tap-tie bench: body ties in a flat extraction of the row TAP, INV_X1, TAP

package require Tcl 8.6

namespace eval taptie {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable row {TAP INV_X1 TAP}
    variable pins {VDD metal1 VSS metal1 VNW metal2}
    variable supplies {VDD VSS VNW}

    # body net of each transistor model
    variable bodies {sg13_lv_pmos VNW sg13_lv_nmos VSS}

    variable top taptie_row
    variable flat taptie_flat
}

# Files

proc taptie::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc taptie::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc taptie::fail {message} {
    return -code error -errorcode {TAPTIE} "taptie: $message"
}

# A length in lambda as Magic reads it, without -0 or trailing zeros
proc taptie::lambda {value} {
    return [format %g [expr {$value == 0 ? 0 : $value}]]
}

# Layouts

# Boundary and labels of a .mag, in lambda: dict bbox {x1 y1 x2 y2} and
# labels {name {layer x1 y1 x2 y2} ...}
proc taptie::mag {path} {
    if {![file isfile $path]} {
        fail "no layout $path (run make first)"
    }
    set text [read_text $path]
    if {![regexp {^magic\s} $text]} {
        fail "$path is not a Magic layout"
    }
    set numerator 1
    set denominator 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set lambda [expr {double($numerator) / $denominator}]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        fail "$path has no FIXED_BBOX, so its boundary is unknown"
    }
    set result [dict create bbox [lmap value [list $x1 $y1 $x2 $y2] {lambda [expr {$value * $lambda}]}] labels {}]
    foreach {line layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^[fr]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        dict set result labels $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {lambda [expr {$value * $lambda}]}]]
    }
    return $result
}

# Each cell of the row abutted at its boundary: list of {cell path x y},
# the origin of each instance in lambda
proc taptie::placements {cells} {
    variable row
    set result {}
    set left 0.0
    foreach cell $row {
        set path [file join $cells $cell $cell.mag]
        lassign [dict get [mag $path] bbox] x1 y1 x2 y2
        lappend result [list $cell $path [lambda [expr {$left - $x1}]] [lambda [expr {-$y1}]]]
        set left [expr {$left + $x2 - $x1}]
    }
    return $result
}

# The first TAP's supply labels, moved to its place: list of {name layer x1 y1 x2 y2}
proc taptie::pins {placements} {
    variable pins
    lassign [lindex $placements 0] cell path x y
    set labels [dict get [mag $path] labels]
    set result {}
    foreach {name layer} $pins {
        if {![dict exists $labels $name]} {
            fail "$path has no $name label"
        }
        lassign [dict get $labels $name] found x1 y1 x2 y2
        if {$found ne $layer} {
            fail "$path: $name is labelled on $found, expected $layer"
        }
        lappend result [list $name $layer [lambda [expr {$x1 + $x}]] [lambda [expr {$y1 + $y}]] \
            [lambda [expr {$x2 + $x}]] [lambda [expr {$y2 + $y}]]]
    }
    return $result
}

# Magic script: place the row, flatten it without the cells' labels, label
# the first TAP's supplies as ports and extract the flat cell
proc taptie::magic_script {folder placements pins} {
    variable top
    variable flat
    set lines [list "# written by benches/taptie.tcl" "if \{\[catch \{"]
    lappend lines [list cd $folder] "units lambda" [list load $top -silent]
    foreach placement $placements {
        lassign $placement cell path x y
        lappend lines [list box values $x $y $x $y]
        lappend lines "set instance \[[list getcell $path child 0 0]\]"
        lappend lines "if \{\$instance eq \"\"\} \{ error [list "Magic could not read $path"] \}"
    }

    # Magic's save names the cell after its path, so it saves from inside the folder
    lappend lines "select top cell" [list save $top]
    lappend lines [list flatten -nolabels $flat] [list load $flat]
    set index 0
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2
        lappend lines [list box values $x1 $y1 $x2 $y2] [list label $name c $layer] \
            [list port make [incr index]]
    }
    lappend lines "select top cell" [list save $flat]

    lappend lines "extract all" "ext2spice lvs" "ext2spice format ngspice" \
        "ext2spice subcircuit top on" "ext2spice hierarchy off" [list ext2spice -o $flat.spice]
    lappend lines "\} message\]\} \{" "    puts stderr \"taptie: \$message\"" "    exit 1" "\}" "exit 0" ""
    return [join $lines "\n"]
}

proc taptie::magic {folder script} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rc]} {
        fail "no magicrc $rc"
    }
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& $log} message]} {
        set said {}
        if {[file isfile $log]} {
            set said [regexp -all -inline -line {^taptie: .*$} [read_text $log]]
        }
        if {[llength $said] > 0} {
            set message [string range [lindex $said end] 8 end]
        }
        fail "Magic failed: $message (log $log)"
    }
}

# Netlist

# A flat netlist: dict ports {...} devices {{name model nodes line} ...},
# line being the line number. Only MOSFETs of the two models are known,
# and any other element, card or garbled line fails.
proc taptie::parse {text} {
    variable bodies
    set cards {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "line $number: continuation with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set ports {}
    set subcircuits 0
    set devices {}
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[incr subcircuits] > 1} {
                fail "line $number: a second subcircuit, so the netlist is not flat"
            }
            set ports [lrange $words 2 end]
            continue
        }
        if {$first in {.ends .end}} continue
        if {[string index $first 0] ni {x m}} {
            fail "line $number: unparsed line: $line"
        }
        set split [lsearch -glob $words *=*]
        if {$split < 0} {
            set split [llength $words]
        }
        set model [string tolower [lindex $words $split-1]]
        if {![dict exists $bodies $model]} {
            fail "line $number: unparsed device line: $line"
        }
        if {$split != 6} {
            fail "line $number: $model with [expr {$split - 2}] nodes, expected 4: $line"
        }
        foreach word [lrange $words $split end] {
            if {![regexp {^[^=]+=[^=]+$} $word]} {
                fail "line $number: garbled parameter '$word': $line"
            }
        }
        lappend devices [list [lindex $words 0] $model [lrange $words 1 4] $number]
    }
    return [dict create ports $ports devices $devices]
}

# Body check of a parsed netlist: dict tied, counts {model count ...},
# offenders {{name model body expected} ...}
proc taptie::tie {netlist} {
    variable bodies
    variable supplies
    set nets [dict create]
    foreach port [dict get $netlist ports] {
        dict set nets [string toupper $port] 1
    }
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 2] {
            dict set nets [string toupper $node] 1
        }
    }
    # Magic keeps one name for supplies that are joined, so a lost supply fails
    foreach net $supplies {
        if {![dict exists $nets $net]} {
            fail "no net $net in the netlist"
        }
    }

    set counts [dict create]
    dict for {model net} $bodies {
        dict set counts $model 0
    }
    set offenders {}
    foreach device [dict get $netlist devices] {
        lassign $device name model nodes
        dict incr counts $model
        set body [lindex $nodes 3]
        set expected [dict get $bodies $model]
        if {[string toupper $body] ne $expected} {
            lappend offenders [list $name $model $body $expected]
        }
    }
    dict for {model count} $counts {
        if {$count == 0} {
            fail "no $model in the netlist, so its bodies are not checked"
        }
    }
    return [dict create tied [expr {[llength $offenders] == 0}] counts $counts offenders $offenders]
}

# signoff's own extraction of TAP must keep the three supplies apart
proc taptie::cell_ports {path name} {
    variable supplies
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set found [regexp -all -inline -nocase -line "^\\.subckt\[ \t\]+$name\[ \t\]+(.*)$" [read_text $path]]
    if {[llength $found] != 2} {
        fail "$path holds [expr {[llength $found] / 2}] subcircuits $name, expected one"
    }
    set ports [regexp -all -inline {\S+} [lindex $found 1]]
    if {[lsort [string toupper $ports]] ne [lsort $supplies]} {
        fail "$path: $name has ports {$ports}, expected {$supplies}"
    }
    return $ports
}

proc taptie::check {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    return [tie [parse [read_text $path]]]
}

# Run

# Assemble and extract the row from the cells in folder cells, working in
# folder, and check its bodies
proc taptie::run {cells folder} {
    variable top
    variable flat
    file mkdir $folder
    set folder [file normalize $folder]
    set cells [file normalize $cells]
    set placements [placements $cells]
    set pins [pins $placements]
    foreach file [list $top.mag $flat.mag $flat.ext $flat.spice magic.log row.tcl] {
        file delete [file join $folder $file]
    }
    set script [file join $folder row.tcl]
    write_text $script [magic_script $folder $placements $pins]
    magic $folder $script
    set netlist [file join $folder $flat.spice]
    return [dict merge [check $netlist] [dict create netlist $netlist]]
}

proc taptie::report {result} {
    set lines {}
    if {[dict exists $result netlist]} {
        lappend lines "# flat netlist [dict get $result netlist]"
    }
    foreach offender [dict get $result offenders] {
        lassign $offender name model body expected
        lappend lines "# $name $model: body on $body, expected $expected"
    }
    lappend lines "pmos_bodies = [dict get $result counts sg13_lv_pmos]"
    lappend lines "nmos_bodies = [dict get $result counts sg13_lv_nmos]"
    lappend lines "tied = [dict get $result tied]"
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/taptie.tcl"
        exit 2
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $taptie::root build benches taptie]
    }
    if {[catch {
        if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
            taptie::cell_ports $env(SIGNOFF_NETLIST) TAP
        }
        puts [taptie::report [taptie::run [file join $taptie::root build cells] $folder]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
