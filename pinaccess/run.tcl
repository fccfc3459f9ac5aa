# Pin-access check: OpenROAD's pin_access, each pin's on-grid points, the
# pins under the limit. Exit 0 when every pin meets it, 1 when a pin misses,
# 2 when the check can't run.
#
#   tclsh pinaccess/run.tcl -out DIR [-tech TECH.lef] LEF...   cells in rows
#   tclsh pinaccess/run.tcl -out DIR -db DESIGN.odb            a placed design
#   -cells LIST      only these cells of the LEF files
#   -threads N       OpenROAD's threads (default 1)
#   -tracks FILE     makes the tracks with this OpenROAD Tcl in place of ours
#
# A design is run once per row orientation (R0, MX, MY, R180), because
# OpenROAD keeps one list of points per cell pin for all of a cell's unique
# instances; each run must find one unique instance per cell.

set here [file dirname [file normalize [info script]]]
source [file join $here count.tcl]

proc usage {message} {
    puts stderr "pinaccess: $message"
    puts stderr "usage: tclsh pinaccess/run.tcl -out DIR \[-tech TECH.lef\] LEF... | -out DIR -db DESIGN.odb"
    exit 2
}

proc pinaccess::run {argv here} {
    set out ""
    set db ""
    set tech ""
    set cells ""
    set threads 1
    set tracks ""
    if {[info exists ::env(PDK_ROOT)]} {
        set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    }
    set lefs {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -out      { set argv [lassign $argv out] }
            -db       { set argv [lassign $argv db] }
            -tech     { set argv [lassign $argv tech] }
            -cells    { set argv [lassign $argv cells] }
            -threads  { set argv [lassign $argv threads] }
            -tracks   { set argv [lassign $argv tracks] }
            default {
                if {[string match -* $a]} { usage "unknown option $a" }
                lappend lefs $a
            }
        }
    }
    if {$out eq ""} { usage "no -out folder" }
    if {![string is integer -strict $threads] || $threads < 1} { usage "-threads $threads is not a count" }
    if {$db eq "" && ![llength $lefs]} { usage "no LEF and no -db" }
    if {$db ne "" && [llength $lefs]} { usage "LEF files and -db together" }
    if {$db eq "" && $tech eq ""} { usage "no -tech and no PDK_ROOT" }
    if {$db ne "" && ($tracks ne "" || $cells ne "")} { usage "-tracks or -cells with -db: a design keeps its own" }
    foreach f [concat $lefs [list $db $tech $tracks]] {
        if {$f ne "" && ![file readable $f]} { usage "no such file: $f" }
    }

    file mkdir $out
    set ::env(PINACCESS_THREADS) $threads
    if {$db ne ""} {
        set ::env(PINACCESS_DB) [file normalize $db]
        set runs {R0 MX MY R180}
    } else {
        set ::env(PINACCESS_TECH) [file normalize $tech]
        set ::env(PINACCESS_LEFS) [lmap f $lefs {file normalize $f}]
        set ::env(PINACCESS_CELLS) $cells
        if {$tracks ne ""} { set ::env(PINACCESS_TRACKS) [file normalize $tracks] }
        set runs {""}
    }

    set counts {}
    set parsed ""
    foreach orient $runs {
        set tag [expr {$orient eq "" ? "" : "-$orient"}]
        set dump [file join $out points$tag.txt]
        set log [file join $out openroad$tag.log]
        file delete -force $dump
        set ::env(PINACCESS_DUMP) [file normalize $dump]
        set ::env(PINACCESS_ORIENT) $orient
        set code [openroad_run $here $log]
        if {$code == 3 && $orient ne ""} continue
        if {$code != 0} {
            puts stderr "pinaccess: OpenROAD failed (log $log)"
            puts stderr [join [said $log] "\n"]
            exit 2
        }
        if {![file readable $dump]} {
            puts stderr "pinaccess: OpenROAD wrote no $dump (log $log)"
            exit 2
        }
        if {[catch {
            set p [parse [read_text $dump]]
            check_unique $p [read_text $log]
            set counts [merge $counts [count $p]]
        } message]} {
            puts stderr "$message (log $log)"
            exit 2
        }
        if {$parsed eq ""} { set parsed $p }
    }
    if {$parsed eq ""} {
        puts stderr "pinaccess: $db has no core cell in R0, MX, MY or R180"
        exit 2
    }
    set report [report $parsed $counts]
    set f [open [file join $out report.md] w]
    puts $f $report
    close $f
    puts $report
    exit [expr {[llength [misses $counts]] ? 1 : 0}]
}

# OpenROAD's exit code; a missing tool or a crash is 2
proc pinaccess::openroad_run {here log} {
    set status [catch {
        exec openroad -no_init -no_splash -exit [file join $here pinaccess.tcl] >& $log
    } message options]
    if {!$status} { return 0 }
    set code [lindex [dict get $options -errorcode] 2]
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code eq ""} {
        set f [open $log a]
        puts $f "pinaccess: $message"
        close $f
        return 2
    }
    return $code
}

proc pinaccess::said {log} {
    set out {}
    if {[file readable $log]} {
        foreach line [split [read_text $log] "\n"] {
            if {[string match "pinaccess: *" $line] || [string match "*ERROR*" $line]
                || [string match "Error:*" $line]} { lappend out $line }
        }
    }
    if {![llength $out]} { set out [list "pinaccess: OpenROAD said nothing of its failure"] }
    return $out
}

proc pinaccess::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pinaccess::run $argv $here
}
