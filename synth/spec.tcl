# Cell spec reader: a Tcl dict in a text file, read as data and never evaluated

namespace eval spec {
    # TLSYNTH_LIMITS lets the gate study build gates past the limits it measures
    variable limits_file [file join [file dirname [file normalize [info script]]] limits.tcl]
    if {[info exists ::env(TLSYNTH_LIMITS)] && $::env(TLSYNTH_LIMITS) ne ""} {
        set limits_file $::env(TLSYNTH_LIMITS)
    }
    variable drives {1 2 4}
    variable reserved {CLK Q QN VDD VSS VNW}
    variable keys {
        threshold {name kind inputs threshold drive}
        inverter  {name kind drive}
        buffer    {name kind drive}
        tap       {name kind}
        tie       {name kind}
        fill      {name kind sites}
        decap     {name kind sites}
    }
}

# Fan-in, weight and decision limits from the gate study (synth/limits.tcl)
proc spec::limits {} {
    variable limits
    variable limits_file
    if {[info exists limits]} {
        return $limits
    }
    set path $limits_file
    if {![file readable $path]} {
        error "spec: no limits file $path"
    }
    set table [data $path spec]
    foreach key {max_fanin max_weight max_decision} {
        if {![dict exists $table $key] || ![string is integer -strict [dict get $table $key]]
                || [dict get $table $key] < 1} {
            error "spec: $path: $key missing or not a positive integer"
        }
    }
    set limits [dict create path $path]
    foreach key {max_fanin max_weight max_decision} {
        dict set limits $key [dict get $table $key]
    }
    return $limits
}

# A data file of synth/: a Tcl dict with comment lines, read and never evaluated
proc spec::data {path stage} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend lines $line }
    }
    set table [join $lines "\n"]
    if {[catch {dict size $table}]} {
        error "$stage: $path: garbled"
    }
    return $table
}

proc spec::refuse {file key reason} {
    return -code error -errorcode {TLSYNTH SPEC} "$file: $key: $reason"
}

proc spec::is_integer {value} {
    return [regexp {^[+-]?[0-9]+$} $value]
}

proc spec::read {file} {
    variable keys
    if {![file readable $file]} {
        refuse $file file "missing or unreadable"
    }
    set handle [open $file r]
    set text [::read $handle]
    close $handle

    # strip comment lines
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set text [join $lines "\n"]

    if {[catch {llength $text} count]} {
        refuse $file file "garbled, not a list of keys and values"
    }
    if {$count == 0} {
        refuse $file file "garbled, empty"
    }
    if {$count % 2 != 0} {
        refuse $file file "garbled, key [lindex $text end] has no value"
    }

    set spec [dict create]
    set known [lsort -unique [concat {*}[dict values $keys]]]
    foreach {key value} $text {
        if {$key ni $known} {
            refuse $file $key "unknown key"
        }
        if {[dict exists $spec $key]} {
            refuse $file $key "given twice"
        }
        dict set spec $key $value
    }

    foreach key {name kind} {
        if {![dict exists $spec $key]} {
            refuse $file $key "missing key"
        }
    }
    set kind [dict get $spec kind]
    if {![dict exists $keys $kind]} {
        refuse $file kind "unknown kind '$kind', expected one of [join [dict keys $keys] {, }]"
    }
    set allowed [dict get $keys $kind]
    foreach key [dict keys $spec] {
        if {$key ni $allowed} {
            refuse $file $key "not taken by kind $kind"
        }
    }
    foreach key $allowed {
        if {![dict exists $spec $key]} {
            refuse $file $key "missing key"
        }
    }

    set name [dict get $spec name]
    if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
        refuse $file name "'$name' is not a cell name of capitals, digits and underscores"
    }

    if {[dict exists $spec drive]} {
        check_drive $file [dict get $spec drive]
    }
    if {[dict exists $spec sites]} {
        set sites [dict get $spec sites]
        if {![regexp {^[0-9]+$} $sites] || $sites < 1} {
            refuse $file sites "'$sites' is not a whole number of sites from 1 up"
        }
        dict set spec sites [scan $sites %d]
    }
    if {$kind eq "threshold"} {
        check_threshold $file $spec
    }
    dict set spec file $file
    return $spec
}

proc spec::check_drive {file drive} {
    variable drives
    if {$drive ni $drives} {
        refuse $file drive "'$drive' is not one of [join $drives {, }]"
    }
}

proc spec::check_threshold {file spec} {
    variable reserved
    set limits [limits]
    set inputs [dict get $spec inputs]
    if {[catch {llength $inputs} count] || $count == 0 || $count % 2 != 0} {
        refuse $file inputs "garbled, expected input names each with a weight"
    }

    set seen {}
    set positive 0
    set negative 0
    foreach {input weight} $inputs {
        if {$input in $reserved} {
            refuse $file inputs "input name $input is reserved"
        }
        if {![regexp {^[A-Z]$} $input]} {
            refuse $file inputs "input name '$input' is not a single capital letter"
        }
        if {$input in $seen} {
            refuse $file inputs "input $input appears twice"
        }
        lappend seen $input
        if {![is_integer $weight]} {
            refuse $file inputs "weight of $input is not an integer ($weight)"
        }
        set weight [expr {int($weight)}]
        if {$weight == 0} {
            refuse $file inputs "weight of $input is zero"
        }
        if {abs($weight) > [dict get $limits max_weight]} {
            refuse $file inputs "weight $weight of $input is past the weight limit of [dict get $limits max_weight] ([file tail [dict get $limits path]], max_weight)"
        }
        if {$weight > 0} {
            incr positive $weight
        } else {
            incr negative $weight
        }
    }

    set total [expr {$positive - $negative}]
    if {$total > [dict get $limits max_fanin]} {
        refuse $file inputs "total weight $total is past the fan-in limit of [dict get $limits max_fanin] ([file tail [dict get $limits path]], max_fanin)"
    }

    set threshold [dict get $spec threshold]
    if {![is_integer $threshold]} {
        refuse $file threshold "'$threshold' is not an integer"
    }
    set threshold [expr {int($threshold)}]
    if {$threshold > $positive} {
        refuse $file threshold "$threshold is above the positive weights' sum $positive, so Q is always 0"
    }
    if {$threshold <= $negative} {
        refuse $file threshold "$threshold is at or below the negative weights' sum $negative, so Q is always 1"
    }
    lassign [decision [inputs [dict create inputs $inputs]] $threshold] fingers other
    if {$fingers > [dict get $limits max_decision]} {
        refuse $file threshold "T = $threshold makes the banks compare $fingers fingers with $other, past the decision limit of [dict get $limits max_decision] ([file tail [dict get $limits path]], max_decision)"
    }
}

# The most fingers either bank conducts at a pattern whose sum is T or
# T - 1, with the other bank's count there: {fingers other}. The constant
# 2T - 1 conducts in the threshold bank, or 1 - 2T in the input bank.
proc spec::decision {inputs threshold} {
    set count [llength $inputs]
    set constant [expr {2 * $threshold - 1}]
    set best {0 0}
    for {set pattern 0} {$pattern < (1 << $count)} {incr pattern} {
        set positive 0
        set negative 0
        for {set index 0} {$index < $count} {incr index} {
            if {($pattern >> $index) & 1} {
                set weight [lindex $inputs $index 1]
                if {$weight > 0} { incr positive $weight } else { incr negative [expr {-$weight}] }
            }
        }
        set sum [expr {$positive - $negative}]
        if {$sum != $threshold && $sum != $threshold - 1} continue
        set left [expr {2 * $positive + ($constant < 0 ? -$constant : 0)}]
        set right [expr {2 * $negative + ($constant > 0 ? $constant : 0)}]
        if {max($left, $right) > [lindex $best 0]} {
            set best [list [expr {max($left, $right)}] [expr {min($left, $right)}]]
        }
    }
    return $best
}

# Inputs of a threshold spec as a list of {name weight}
proc spec::inputs {spec} {
    set result {}
    foreach {input weight} [dict get $spec inputs] {
        lappend result [list $input [expr {int($weight)}]]
    }
    return $result
}

# tclsh synth/spec.tcl SPEC ...: read each spec, the first refusal on stderr
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach file $argv {
        if {[catch {spec::read $file} message]} {
            puts stderr "tlsynth: $message"
            exit 1
        }
    }
}
