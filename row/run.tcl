# Row test: a row of our cells with gaps, filled by filler_placement, through the kit's DRC
#   tclsh row/run.tcl -out DIR -fillers LIST [-cells DIR] [-tech TECH.lef] LEF...
# Exit 1 on an empty site or a DRC marker, 2 when the test can't run.

namespace eval row {
    variable here [file dirname [file normalize [info script]]]
    variable largest_gap 9
}

proc row::fail {message} {
    return -code error -errorcode {ROW} "row: $message"
}

proc row::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc row::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Cells and gaps in turn. Every cell stands between two TAPs, so every
# device keeps within the latch-up distance of a tie, and the cells repeat
# until the gaps have run from 1 to the largest.
proc row::plan {cells largest} {
    set others [lsearch -all -inline -not -exact [lsort $cells] TAP]
    if {"TAP" ni $cells} { fail "no TAP among the cells" }
    if {[llength $others] == 0} { fail "no row cell but TAP" }
    set plan [list TAP]
    set gap 0
    set index 0
    while {$gap < $largest || $index < [llength $others]} {
        set cell [lindex $others [expr {$index % [llength $others]}]]
        lappend plan [expr {$gap % $largest + 1}] $cell
        incr gap
        lappend plan [expr {$gap % $largest + 1}] TAP
        incr gap
        incr index
    }
    return $plan
}

# The dump of row/place.tcl: dict row {x y sites site height units} and
# insts, a list of {name master x width type}
proc row::parse {text} {
    set row ""
    set insts {}
    set names {}
    set ended 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {$ended} { fail "a line after the end: '$line'" }
        if {[catch {llength $line} count]} { fail "garbled line '$line'" }
        set fields $line
        switch -- [lindex $fields 0] {
            row {
                if {$count != 7 || $row ne ""} { fail "garbled or second row line '$line'" }
                foreach value [lrange $fields 1 end] {
                    if {![string is integer -strict $value]} { fail "garbled row line '$line'" }
                }
                lassign [lrange $fields 1 end] x y sites site height units
                if {$sites < 1 || $site < 1 || $units < 1} { fail "empty row in '$line'" }
                set row [dict create x $x y $y sites $sites site $site height $height units $units]
            }
            inst {
                if {$count != 8} { fail "garbled instance line '$line'" }
                lassign [lrange $fields 1 end] name master x y orient width type
                foreach value [list $x $y $width] {
                    if {![string is integer -strict $value]} { fail "garbled instance line '$line'" }
                }
                if {$name in $names} { fail "instance $name given twice" }
                lappend names $name
                lappend insts [list $name $master $x $width $type]
            }
            end {
                if {$count != 1} { fail "garbled end line '$line'" }
                set ended 1
            }
            default { fail "garbled line '$line'" }
        }
    }
    if {$row eq ""} { fail "no row line" }
    if {!$ended} { fail "no end line: the dump is cut short" }
    if {[llength $insts] == 0} { fail "no instance in the row" }
    return [dict create row $row insts $insts]
}

# Sites that hold no cell or more than one, and cells off the site grid
# or outside the row, as a list of problems
proc row::coverage {parsed} {
    set row [dict get $parsed row]
    set site [dict get $row site]
    set sites [dict get $row sites]
    set left [dict get $row x]
    set count [lrepeat $sites 0]
    set problems {}
    foreach inst [dict get $parsed insts] {
        lassign $inst name master x width
        if {($x - $left) % $site != 0 || $width % $site != 0 || $width <= 0} {
            lappend problems "$name ($master) is off the site grid"
            continue
        }
        set first [expr {($x - $left) / $site}]
        set last [expr {$first + $width / $site - 1}]
        if {$first < 0 || $last >= $sites} {
            lappend problems "$name ($master) lies outside the row"
            continue
        }
        for {set index $first} {$index <= $last} {incr index} {
            lset count $index [expr {[lindex $count $index] + 1}]
        }
    }
    set start -1
    for {set index 0} {$index <= $sites} {incr index} {
        set here [expr {$index < $sites ? [lindex $count $index] : 1}]
        if {$here == 0 && $start < 0} { set start $index }
        if {$here != 0 && $start >= 0} {
            lappend problems [expr {$start == $index - 1 ? "site $start holds no cell"
                : "sites $start to [expr {$index - 1}] hold no cell"}]
            set start -1
        }
        if {$here > 1} { lappend problems "site $index holds $here cells" }
    }
    return $problems
}

# What filled each gap of the plan: a list of {gap masters}
proc row::fills {parsed plan} {
    set site [dict get $parsed row site]
    set left [dict get $parsed row x]
    set by_x [dict create]
    foreach inst [dict get $parsed insts] {
        lassign $inst name master x width type
        dict set by_x [expr {($x - $left) / $site}] [list $master [expr {$width / $site}] $type]
    }
    set result {}
    set at 0
    foreach {cell gap} $plan {
        if {![dict exists $by_x $at]} { fail "no $cell at site $at" }
        incr at [lindex [dict get $by_x $at] 1]
        if {$gap eq ""} break
        set end [expr {$at + $gap}]
        set masters {}
        while {$at < $end && [dict exists $by_x $at]} {
            lassign [dict get $by_x $at] master width
            lappend masters $master
            incr at $width
        }
        lappend result [list $gap $masters]
        set at $end
    }
    return $result
}

# Markers of a KLayout report database: a dict of rule to count
proc row::markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        fail "the DRC report is no KLayout report database, or is cut short"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items\s*/>} $text]} {
        fail "the DRC report has no items section"
    }
    set counts [dict create]
    if {![info exists items]} { return $counts }
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            fail "a DRC marker with no rule"
        }
        dict incr counts $rule
    }
    if {[dict size $counts] == 0 && [regexp {<item>} $items]} {
        fail "DRC markers that could not be read"
    }
    return $counts
}

# Site LEF files first, so that the cells find their site
proc row::order {lefs} {
    set sites {}
    set cells {}
    foreach lef $lefs {
        if {![file readable $lef]} { fail "no such file: $lef" }
        if {[regexp -line {^\s*MACRO\s} [read_text $lef]]} {
            lappend cells $lef
        } else {
            lappend sites $lef
        }
    }
    if {[llength $sites] == 0} { fail "no site LEF among [join $lefs {, }]" }
    return [concat $sites $cells]
}

proc row::macros {lefs} {
    set names {}
    foreach lef $lefs {
        foreach {- name class} [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*\n\s*CLASS\s+([A-Z ]+?)\s*;} [read_text $lef]] {
            if {$class eq "CORE"} { lappend names $name }
        }
    }
    return $names
}

proc row::tool {name} {
    if {[auto_execok $name] eq ""} { fail "$name is not installed" }
}

# Exit status of a program, its output in log; a missing program or a
# signal is an error
proc row::exec_status {log args} {
    set status [catch {exec {*}$args >& $log} message options]
    if {!$status} { return 0 }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        fail "[lindex $args 0] failed: $message (log $log)"
    }
    return [lindex $code 2]
}

proc row::run {argv} {
    variable here
    variable largest_gap
    set out ""
    set fillers ""
    set cells_folder [file join [file dirname $here] build cells]
    set tech ""
    if {[info exists ::env(PDK_ROOT)]} {
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    }
    set lefs {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -out     { set argv [lassign $argv out] }
            -fillers { set argv [lassign $argv fillers] }
            -cells   { set argv [lassign $argv cells_folder] }
            -tech    { set argv [lassign $argv tech] }
            default {
                if {[string match -* $option]} { fail "unknown option $option" }
                lappend lefs $option
            }
        }
    }
    if {$out eq ""} { fail "no -out folder" }
    if {[llength $fillers] == 0} { fail "no -fillers" }
    if {$tech eq "" || ![file readable $tech]} { fail "no tech LEF (-tech or PDK_ROOT)" }
    if {![info exists ::env(PYTHON_EXE)]} { fail "PYTHON_EXE is not set" }
    set drc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file readable $drc]} { fail "no kit DRC script $drc" }
    tool openroad
    tool $::env(PYTHON_EXE)
    set lefs [order $lefs]
    set plan [plan [macros $lefs] $largest_gap]

    file delete -force $out
    file mkdir $out
    set dump [file join $out row.txt]
    set ::env(ROW_TECH) [file normalize $tech]
    set ::env(ROW_LEFS) [lmap lef $lefs {file normalize $lef}]
    set ::env(ROW_PLAN) $plan
    set ::env(ROW_FILLERS) $fillers
    set ::env(ROW_DUMP) [file normalize $dump]
    set ::env(ROW_DEF) [file normalize [file join $out row.def]]
    set log [file join $out openroad.log]
    if {[exec_status $log openroad -no_init -no_splash -exit [file join $here place.tcl]] != 0} {
        fail "OpenROAD failed: [lsearch -all -inline -regexp [split [read_text $log] \n] {row:|ERROR}] (log $log)"
    }
    if {![file readable $dump]} { fail "OpenROAD wrote no $dump (log $log)" }
    set parsed [parse [read_text $dump]]
    set problems [coverage $parsed]
    set fills [fills $parsed $plan]

    set markers {}
    if {[llength $problems] == 0} {
        set gds [file join $out row.gds]
        set log [file join $out gds.log]
        if {[exec_status $log $::env(PYTHON_EXE) [file join $here gds.py] $dump $cells_folder $gds] != 0} {
            fail "the GDS writer failed: [string trim [read_text $log]]"
        }
        set log [file join $out drc.log]
        set status [exec_status $log $::env(PYTHON_EXE) $drc --path=[file normalize $gds] --topcell=ROW \
            --run_dir=[file normalize [file join $out drc]] --no_density]
        set reports [glob -nocomplain -directory [file join $out drc] *_full.lyrdb]
        if {[llength $reports] != 1} { fail "the kit's DRC wrote [llength $reports] reports (log $log)" }
        set markers [markers [read_text [lindex $reports 0]]]
        if {$status ni {0 1} || ($status == 1) != ([dict size $markers] > 0)} {
            fail "the kit's DRC exited $status with [dict size $markers] rules marked (log $log)"
        }
        dict for {rule count} $markers {
            lappend problems "DRC $rule: $count"
        }
    }
    set text [report $parsed $fills $fillers $problems]
    write_text [file join $out report.md] $text
    puts -nonewline $text
    return [expr {[llength $problems] ? 1 : 0}]
}

proc row::report {parsed fills fillers problems} {
    set row [dict get $parsed row]
    set lines [list "# Row test" "" \
        "One row of [dict get $row sites] sites, filled by filler_placement with [join $fillers {, }]." "" \
        "| gap, sites | filled by |" "|---|---|"]
    foreach entry $fills {
        lassign $entry gap masters
        lappend lines "| $gap | [expr {[llength $masters] ? [join $masters {, }] : "nothing"}] |"
    }
    lappend lines ""
    if {[llength $problems]} {
        lappend lines "Failed:" "" {*}[lmap problem $problems {string cat "- " $problem}]
    } else {
        lappend lines "Every site holds a cell, and the kit's DRC (main and extra rules, no density) finds no marker."
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {row::run $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
