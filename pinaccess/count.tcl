# Pin access: counts each pin's on-grid access points from the dump that
# pinaccess/pinaccess.tcl writes, and judges them.
#
# A point counts when, after its instance's transform, it lies on a Metal1
# track in y and a Metal2 track in x, on Metal1 (where OpenROAD offers a core
# cell's pin a via up only) or on Metal2, with an access left. A pin's count
# is the least over the instances of its cell, and over the runs that merge
# joins (one per orientation of a design).

namespace eval pinaccess {
    # Requirements, Pass mark: at least two on-grid Metal2 access points
    variable min_points 2
}

# dump text -> dict: m1, m2 (track sets), insts, pins, points
proc pinaccess::parse {text} {
    set m1 {}
    set m2 {}
    set insts {}
    set pins {}
    set points {}
    set ended 0
    set number {^-?[0-9]+$}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} { error "pinaccess: line $n after end: $line" }
        if {[catch {llength $line} words] || $words == 0} {
            error "pinaccess: line $n unparsed: $line"
        }
        set rest [lrange $line 1 end]
        switch -- [lindex $line 0] {
            track {
                lassign $rest layer axis
                set coords [lrange $rest 2 end]
                if {![llength $coords]} { error "pinaccess: line $n: $layer tracks without a coordinate" }
                foreach c $coords {
                    if {![regexp $number $c]} { error "pinaccess: line $n unparsed: $line" }
                }
                if {$layer eq "Metal1" && $axis eq "y"} {
                    set m1 $coords
                } elseif {$layer eq "Metal2" && $axis eq "x"} {
                    set m2 $coords
                } else {
                    error "pinaccess: line $n unparsed: $line"
                }
            }
            inst {
                if {[llength $rest] != 7} { error "pinaccess: line $n unparsed: $line" }
                lassign $rest name master x y orient w h
                foreach v [list $x $y $w $h] {
                    if {![regexp $number $v]} { error "pinaccess: line $n unparsed: $line" }
                }
                if {$orient ni {R0 MX MY R180}} {
                    error "pinaccess: line $n: orientation $orient of $name is not handled"
                }
                dict set insts $name [dict create master $master x $x y $y orient $orient w $w h $h]
            }
            pin {
                if {[llength $rest] != 3} { error "pinaccess: line $n unparsed: $line" }
                lassign $rest inst pin net
                if {![dict exists $insts $inst]} { error "pinaccess: line $n: pin of unknown instance $inst" }
                dict set pins [list $inst $pin] $net
            }
            point {
                if {[llength $rest] != 6} { error "pinaccess: line $n unparsed: $line" }
                lassign $rest master pin layer x y access
                foreach v [list $x $y] {
                    if {![regexp $number $v]} { error "pinaccess: line $n unparsed: $line" }
                }
                if {$access ni {0 1}} { error "pinaccess: line $n unparsed: $line" }
                dict set points [list $master $pin] [list $layer $x $y] $access
            }
            end {
                if {[llength $rest]} { error "pinaccess: line $n unparsed: $line" }
                set ended 1
            }
            default { error "pinaccess: line $n unparsed: $line" }
        }
    }
    if {!$ended} { error "pinaccess: the dump has no end line (cut short)" }
    if {![llength $m1]} { error "pinaccess: the dump has no Metal1 tracks in y" }
    if {![llength $m2]} { error "pinaccess: the dump has no Metal2 tracks in x" }
    if {![dict size $pins]} { error "pinaccess: the dump has no signal pin" }
    return [dict create m1 $m1 m2 $m2 insts $insts pins $pins points $points]
}

# a point in the design's coordinates: OpenROAD keeps an instance's points in
# its own orientation, from its lower-left corner, so any of the four row
# orientations is a shift by the location
proc pinaccess::transform {inst px py} {
    if {[dict get $inst orient] ni {R0 MX MY R180}} {
        error "pinaccess: orientation [dict get $inst orient] is not handled"
    }
    return [list [expr {[dict get $inst x] + $px}] [expr {[dict get $inst y] + $py}]]
}

# parsed dump -> dict "cell/pin" -> {points N tracks M inst I}
proc pinaccess::count {parsed} {
    set m1 [dict create]
    foreach c [dict get $parsed m1] { dict set m1 $c 1 }
    set m2 [dict create]
    foreach c [dict get $parsed m2] { dict set m2 $c 1 }
    set insts [dict get $parsed insts]
    set points [dict get $parsed points]
    set result [dict create]
    dict for {key net} [dict get $parsed pins] {
        lassign $key inst pin
        if {$net eq "-"} {
            error "pinaccess: pin $inst/$pin has no net, and pin_access passes over a pin without one"
        }
        set i [dict get $insts $inst]
        set master [dict get $i master]
        set xs [dict create]
        set n 0
        if {[dict exists $points [list $master $pin]]} {
            dict for {p access} [dict get $points [list $master $pin]] {
                lassign $p layer px py
                if {!$access || $layer ni {Metal1 Metal2}} continue
                lassign [transform $i $px $py] x y
                if {[dict exists $m1 $y] && [dict exists $m2 $x]} {
                    incr n
                    dict set xs $x 1
                }
            }
        }
        set name $master/$pin
        if {![dict exists $result $name] || $n < [dict get $result $name points]} {
            dict set result $name [dict create points $n tracks [dict size $xs] inst $inst]
        }
    }
    return $result
}

# OpenROAD keeps one list of points per cell pin for all the cell's unique
# instances, so each cell must have one: log's count against the cells
proc pinaccess::check_unique {parsed log} {
    set found [regexp -all -inline {Number of unique instances = (\d+)} $log]
    if {[llength $found] != 2} {
        error "pinaccess: OpenROAD's log gives no single count of unique instances"
    }
    set unique [lindex $found 1]
    set cells [lsort -unique [lmap {name i} [dict get $parsed insts] {dict get $i master}]]
    if {$unique != [llength $cells]} {
        error "pinaccess: $unique unique instances of [llength $cells] cells: a cell sits two ways\
            on the tracks, and its points can't be told apart"
    }
}

# two count dicts -> the least of each pin
proc pinaccess::merge {a b} {
    dict for {name v} $b {
        if {![dict exists $a $name] || [dict get $v points] < [dict get $a $name points]} {
            dict set a $name $v
        }
    }
    return $a
}

# least points, then fewest tracks, then name
proc pinaccess::worse {counts a b} {
    set pa [dict get $counts $a points]
    set pb [dict get $counts $b points]
    if {$pa != $pb} { return [expr {$pa < $pb ? -1 : 1}] }
    set ta [dict get $counts $a tracks]
    set tb [dict get $counts $b tracks]
    if {$ta != $tb} { return [expr {$ta < $tb ? -1 : 1}] }
    return [string compare $a $b]
}

proc pinaccess::worst {counts} {
    if {![dict size $counts]} { error "pinaccess: no pin to judge" }
    return [lindex [lsort -command [list pinaccess::worse $counts] [dict keys $counts]] 0]
}

# pins under the limit, worst first
proc pinaccess::misses {counts} {
    variable min_points
    set out {}
    foreach name [lsort -command [list pinaccess::worse $counts] [dict keys $counts]] {
        if {[dict get $counts $name points] < $min_points} { lappend out $name }
    }
    return $out
}

proc pinaccess::report {parsed counts} {
    variable min_points
    set lines {}
    set cells [dict create]
    dict for {name v} $counts { dict set cells [lindex [split $name /] 0] 1 }
    lappend lines "pin access: [dict size $cells] cells, [dict size $counts] signal pins,\
        [llength [dict get $parsed m1]] Metal1 tracks, [llength [dict get $parsed m2]] Metal2 tracks"
    lappend lines ""
    lappend lines "| pin | points | Metal2 tracks |"
    lappend lines "|---|---|---|"
    foreach name [lsort [dict keys $counts]] {
        lappend lines "| $name | [dict get $counts $name points] | [dict get $counts $name tracks] |"
    }
    lappend lines ""
    set w [worst $counts]
    lappend lines "worst pin: $w, [dict get $counts $w points] points on [dict get $counts $w tracks] Metal2 tracks"
    set miss [misses $counts]
    lappend lines "pins under $min_points points: [llength $miss]"
    foreach name $miss {
        lappend lines "miss: $name [dict get $counts $name points] points"
    }
    return [join $lines "\n"]
}
