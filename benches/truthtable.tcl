#!/usr/bin/env tclsh
# Truth-table bench: errors and differential margins of a threshold gate
#
#   tclsh benches/truthtable.tcl NAME
#
# Run by signoff as the [[bench]] truth_NAME, once for each corner, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gate), SIGNOFF_DIR,
# SIGNOFF_CORNER and SIGNOFF_VDD set. It writes its decks from specs/name.spec
# and spice/NAME.spice, runs them in SIGNOFF_DIR and prints the figures errors,
# margin_T_mV, margin_Tm1_mV and margin_ratio, then transients and core_s.
#
# Three ngspice processes, one after the other:
#   schematic  spice/NAME.spice as NAME_schematic, margin search from 0 to VDD/2
#   table      the extracted gate's truth table at zero offset
#   extracted  the extracted gate's margin search, seeded by the schematic
#              result, half to one and a half times it
#
# Margin of a pattern: the offset on the inputs at 1 that turns the decision
# over, every such input moved against the correct output. A trial is a
# cycle with the opposite result, the corner's CLK low, then the
# pattern with its offset; its figure is the sense-node difference a fixed
# time after the second edge, signed so that it is positive when right. The
# search steps by regula falsi (Illinois) and the margin is the zero of the
# line through the closest right and wrong trials.

package require Tcl 8.6

namespace eval truth {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Clock per corner, ps: CLK high and low time, and the sense-node sample
    # after the trial edge. low: one step or two over the shortest that the
    # schematic table passes (benches/truthclock.tcl)
    variable clocks {
        typ_1p20V_25C   {high 500 low 300 sense 250}
        slow_1p08V_125C {high 800 low 450 sense 400}
    }
    variable ramp_ps 50
    variable first_edge_ps 100
    variable step_ps 10
    variable load_fF 5

    # trials per pattern, counted with the ones at the bracket's ends
    variable schematic_steps 8
    variable extracted_steps 5

    # a level within this share of a rail is a logic level
    variable level_share 0.2
}

# Files

proc truth::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc truth::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc truth::fail {message} {
    return -code error -errorcode {TRUTH} "truthtable: $message"
}

# Gate

proc truth::gate {name} {
    variable root
    if {![namespace exists ::spec]} {
        source [file join $root synth spec.tcl]
    }
    set file [file join $root specs [string tolower $name].spec]
    set spec [spec::read $file]
    if {[dict get $spec kind] ne "threshold"} {
        fail "$name is not a threshold gate"
    }
    if {[dict get $spec name] ne $name} {
        fail "$file names [dict get $spec name], not $name"
    }
    set gate [dict create name $name file $file \
                  threshold [dict get $spec threshold] inputs {} weights {}]
    foreach pair [spec::inputs $spec] {
        lassign $pair input weight
        dict lappend gate inputs $input
        dict lappend gate weights $weight
    }
    return $gate
}

proc truth::ports {gate} {
    return [concat CLK [dict get $gate inputs] Q QN VDD VSS VNW]
}

# Patterns are strings of bits in input order.
proc truth::patterns {gate} {
    set count [llength [dict get $gate inputs]]
    set result {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        set bits ""
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            append bits [expr {($value >> $bit) & 1}]
        }
        lappend result $bits
    }
    return $result
}

proc truth::sum {gate pattern} {
    set total 0
    foreach weight [dict get $gate weights] bit [split $pattern ""] {
        incr total [expr {$weight * $bit}]
    }
    return $total
}

proc truth::expected {gate pattern} {
    return [expr {[sum $gate $pattern] >= [dict get $gate threshold]}]
}

# T, Tm1 or other
proc truth::class {gate pattern} {
    switch -- [expr {[sum $gate $pattern] - [dict get $gate threshold]}] {
        0 { return T }
        -1 { return Tm1 }
        default { return other }
    }
}

# Offset sign of each input: 0 for an input at 0, -1 lowered, +1 raised.
# Against the correct output: for Q = 1 positive weights are lowered and
# negative ones raised, for Q = 0 the other way.
proc truth::directions {gate pattern} {
    set against [expr {[expected $gate $pattern] ? -1 : 1}]
    set result {}
    foreach weight [dict get $gate weights] bit [split $pattern ""] {
        if {$bit == 0} {
            lappend result 0
        } elseif {$weight > 0} {
            lappend result $against
        } else {
            lappend result [expr {-$against}]
        }
    }
    return $result
}

# Patterns whose margin is searched: sum = T or T - 1 with an input at 1
proc truth::searched {gate} {
    set result {}
    foreach pattern [patterns $gate] {
        if {[class $gate $pattern] ne "other" && [string first 1 $pattern] >= 0} {
            lappend result $pattern
        }
    }
    return $result
}

# sum = T or T - 1 with no input at 1
proc truth::without_margin {gate} {
    set result {}
    foreach pattern [patterns $gate] {
        if {[class $gate $pattern] ne "other" && [string first 1 $pattern] < 0} {
            lappend result $pattern
        }
    }
    return $result
}

# The patterns of greatest and least sum: the strongest 1 and 0
proc truth::extreme {gate value} {
    set best ""
    foreach pattern [patterns $gate] {
        set total [sum $gate $pattern]
        if {$best eq "" || ($value ? $total > $best_sum : $total < $best_sum)} {
            set best $pattern
            set best_sum $total
        }
    }
    return $best
}

# Truth-table cycles: each pattern after the strongest opposite result,
# then after the strongest equal one
proc truth::sequence {gate} {
    set one [extreme $gate 1]
    set zero [extreme $gate 0]
    set result {}
    foreach pattern [patterns $gate] {
        if {[expected $gate $pattern]} {
            lappend result $zero $pattern $one $pattern
        } else {
            lappend result $one $pattern $zero $pattern
        }
    }
    return $result
}

# Netlists

# The subcircuit NAME of a netlist, renamed, with its ports checked
proc truth::subcircuit {path name ports {rename ""}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no netlist $path"
    }
    set text [read_text $path]
    if {![regexp -nocase -line "^\\.subckt\[ \t\]+$name\[ \t\]+(.*)$" $text -> found]} {
        fail "$path holds no subcircuit $name"
    }
    set found [regexp -all -inline {\S+} $found]
    if {[string toupper $found] ne [string toupper $ports]} {
        fail "$path: $name has ports {$found}, expected {$ports}"
    }
    if {$rename ne ""} {
        regsub -nocase -all -line "^(\\.subckt\[ \t\]+)${name}(\[ \t\])" $text "\\1${rename}\\2" text
        regsub -nocase -all -line "^(\\.ends\[ \t\]+)$name\[ \t\]*$" $text "\\1$rename" text
    }
    return $text
}

# Decks

proc truth::clock {corner} {
    variable clocks
    if {![dict exists $clocks $corner]} {
        fail "no clock for corner '$corner', expected one of [join [dict keys $clocks] {, }]"
    }
    return [dict get $clocks $corner]
}

proc truth::ps {value} {
    return [format %gp $value]
}

# PWL of a clock with rising edges at times, high for high ps
proc truth::clock_pwl {edges high stop} {
    variable ramp_ps
    set points [list 0 0]
    foreach edge $edges {
        lappend points [ps $edge] 0 [ps [expr {$edge + $ramp_ps}]] "\{vdd\}"
        set fall [expr {$edge + $high}]
        lappend points [ps $fall] "\{vdd\}" [ps [expr {$fall + $ramp_ps}]] 0
    }
    if {$stop > [lindex $edges end] + $high + $ramp_ps} {
        lappend points [ps $stop] 0
    }
    return "PWL([join $points { }])"
}

# PWL of levels that change at times
proc truth::level_pwl {levels changes stop} {
    variable ramp_ps
    set points [list 0 [lindex $levels 0]]
    foreach level [lrange $levels 1 end] change $changes {
        set previous [lindex $points end]
        lappend points [ps $change] $previous [ps [expr {$change + $ramp_ps}]] $level
    }
    lappend points [ps $stop] [lindex $points end]
    return "PWL([join $points { }])"
}

# Sources, loads and the instance. connections: the deck's net for each port
proc truth::circuit {gate subcircuit connections inputs} {
    variable load_fF
    set lines {}
    lappend lines "VVDD vdd 0 \{vdd\}" "VVSS vss 0 0" "VVNW vnw 0 \{vdd - fbb\}"
    lappend lines {*}$inputs
    lappend lines "CQ q 0 ${load_fF}f" "CQN qn 0 ${load_fF}f"
    lappend lines "XDUT [join $connections { }] $subcircuit"
    return [join $lines "\n"]
}

proc truth::title {gate what} {
    return "* truth table of [dict get $gate name], $what; written by benches/truthtable.tcl from specs/[file tail [dict get $gate file]]"
}

# Truth-table deck: every pattern of the sequence on successive cycles
proc truth::table_deck {gate header netlist subcircuit connections corner} {
    variable first_edge_ps
    variable step_ps
    set clock [clock $corner]
    set period [expr {[dict get $clock high] + [dict get $clock low]}]
    set cycles [sequence $gate]
    set edges {}
    set changes {}
    set samples {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        set edge [expr {$first_edge_ps + $index * $period}]
        lappend edges $edge
        lappend samples [expr {$edge + $period - $step_ps}]
        if {$index > 0} {
            lappend changes [expr {$edge - $period + [dict get $clock high] / 2}]
        }
    }
    set stop [expr {[lindex $edges end] + $period}]

    set inputs [list "VCLK clk 0 [clock_pwl $edges [dict get $clock high] $stop]"]
    foreach input [dict get $gate inputs] position [lsearch -all [dict get $gate inputs] *] {
        set levels {}
        foreach pattern $cycles {
            lappend levels [expr {[string index $pattern $position] ? "\{vdd\}" : 0}]
        }
        lappend inputs "V$input [string tolower $input] 0 [level_pwl $levels $changes $stop]"
    }

    set lines [list [title $gate "zero offset"] ".include $header" ".include $netlist"]
    lappend lines [circuit $gate $subcircuit $connections $inputs]
    lappend lines .control "set num_threads=1" "tran [ps $step_ps] [ps $stop]"
    foreach sample $samples index [lsearch -all $cycles *] {
        lappend lines "meas tran q$index find v(q) at=[ps $sample]"
        lappend lines "meas tran qn$index find v(qn) at=[ps $sample]"
    }
    foreach pattern $cycles index [lsearch -all $cycles *] {
        lappend lines "echo \"cycle $index $pattern \$&q$index \$&qn$index\""
    }
    lappend lines "echo \"table done\"" .endc .end ""
    return [join $lines "\n"]
}

# One trial at offset x (a vector): opposite cycle, then the pattern
proc truth::trial_lines {pattern sign stop sense} {
    return [list \
        "alterparam off = \$&x" \
        reset \
        "tran [ps $::truth::step_ps] [ps $stop]" \
        "meas tran vsl find v(xdut.sl) at=[ps $sense]" \
        "meas tran vsr find v(xdut.sr) at=[ps $sense]" \
        "let f = $sign * (vsr - vsl)" \
        "echo \"trial $pattern \$&x \$&f\"" \
        "destroy all"]
}

# Illinois steps on the bracket a (right, fa > 0) to b (wrong, fb <= 0)
proc truth::illinois_lines {pattern sign stop sense count} {
    set lines [list "let k = 0" "let side = 0" "while k lt $count"]
    lappend lines "let x = b - fb * (b - a) / (fb - fa)"
    lappend lines {*}[trial_lines $pattern $sign $stop $sense]
    lappend lines "if f gt 0" "let a = x" "let fa = f" \
        "if side eq 1" "let fb = fb / 2" end "let side = 1" \
        else "let b = x" "let fb = f" \
        "if side eq -1" "let fa = fa / 2" end "let side = -1" end
    lappend lines "let k = k + 1" end
    return $lines
}

# Margin deck. seeds: empty for the schematic search from 0 to VDD/2, else a
# dict of pattern to the schematic margin in V
proc truth::margin_deck {gate header netlist subcircuit connections corner vdd {seeds {}}} {
    variable first_edge_ps
    variable step_ps
    variable schematic_steps
    variable extracted_steps
    set clock [clock $corner]
    set high [dict get $clock high]
    set second [expr {$first_edge_ps + $high + [dict get $clock low]}]
    set sense [expr {$second + [dict get $clock sense]}]
    set stop [expr {$sense + $step_ps}]
    set change [expr {$first_edge_ps + $high / 2}]

    set params [list ".param off = 0"]
    set inputs [list "VCLK clk 0 [clock_pwl [list $first_edge_ps $second] $high $stop]"]
    foreach input [dict get $gate inputs] {
        set net [string tolower $input]
        lappend params ".param ${net}_before = 0 ${net}_bit = 0 ${net}_sign = 0"
        lappend inputs "V$input $net 0 [level_pwl [list "\{${net}_before * vdd\}" \
            "\{${net}_bit * vdd + ${net}_sign * off\}"] [list $change] $stop]"
    }

    if {$seeds eq ""} {
        set what "margin search on the schematic"
    } else {
        set what "margin search on the extracted netlist"
    }
    set lines [list [title $gate $what] ".include $header" ".include $netlist"]
    lappend lines {*}$params [circuit $gate $subcircuit $connections $inputs]
    # vectors made before the first transient outlive its plot
    lappend lines .control "set num_threads=1"
    foreach vector {x f a fa b fb k side} {
        lappend lines "let $vector = 0"
    }

    foreach pattern [searched $gate] {
        set value [expected $gate $pattern]
        set sign [expr {$value ? 1 : -1}]
        set before [extreme $gate [expr {!$value}]]
        lappend lines "* pattern $pattern, after $before"
        foreach input [dict get $gate inputs] bit [split $pattern ""] \
                old [split $before ""] direction [directions $gate $pattern] {
            set net [string tolower $input]
            lappend lines "alterparam ${net}_before = $old" \
                "alterparam ${net}_bit = $bit" "alterparam ${net}_sign = $direction"
        }
        set trial [trial_lines $pattern $sign $stop $sense]
        if {$seeds eq ""} {
            # f(0), f(VDD/2), then the steps
            lappend lines "let x = 0" {*}$trial "let a = x" "let fa = f" "if fa gt 0"
            lappend lines "let x = [expr {$vdd / 2.0}]" {*}$trial "let b = x" "let fb = f" "if fb le 0"
            lappend lines {*}[illinois_lines $pattern $sign $stop $sense [expr {$schematic_steps - 2}]]
            lappend lines end end
        } else {
            if {![dict exists $seeds $pattern]} {
                fail "no schematic margin for pattern $pattern"
            }
            set seed [dict get $seeds $pattern]
            if {$seed <= 0} {
                # wrong on the schematic: one trial at zero offset
                lappend lines "let x = 0" {*}$trial
                continue
            }
            set low [expr {0.5 * $seed}]
            set high_seed [expr {1.5 * $seed}]
            lappend lines "let x = $low" {*}$trial "if f gt 0"
            lappend lines "let a = x" "let fa = f" "let x = $high_seed" {*}$trial
            lappend lines "if f le 0" "let b = x" "let fb = f"
            lappend lines {*}[illinois_lines $pattern $sign $stop $sense [expr {$extracted_steps - 2}]]
            lappend lines end
            lappend lines else "let b = x" "let fb = f" "let x = 0" {*}$trial
            lappend lines "if f gt 0" "let a = x" "let fa = f"
            lappend lines {*}[illinois_lines $pattern $sign $stop $sense [expr {$extracted_steps - 3}]]
            lappend lines end end
        }
    }
    lappend lines "echo \"margins done\"" .endc .end ""
    return [join $lines "\n"]
}

# Running

# ngspice in folder on deck; returns {log core_seconds}
proc truth::ngspice {folder deck} {
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "no ngspice set-up file $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    set time /usr/bin/time
    if {![file executable $time]} {
        fail "GNU time is not installed"
    }
    set log [file join $folder [file rootname [file tail $deck]].log]
    set times [file join $folder [file rootname [file tail $deck]].time]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && '$time' -f '%U %S' -o '$times' env PDK=ihp-sg13g2 ngspice -b '[file tail $deck]' > '$log' 2>&1"
    } message]
    if {$status} {
        fail "ngspice failed on $deck: [string range $message 0 200], see $log"
    }
    set text [read_text $log]
    lassign [split [string trim [read_text $times]] " "] user system
    if {![string is double -strict $user] || ![string is double -strict $system]} {
        fail "no CPU time for $deck"
    }
    return [list $text [expr {$user + $system}]]
}

# Parsing

# Lines of ngspice's output that void a run
proc truth::check_log {text what} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|.*fatal)} $line]
                || [regexp -nocase {measure.*failed|failed.*measure|no such vector|doAnalyses: .*abort|timestep too small} $line]} {
            fail "$what: ngspice says: [string trim $line]"
        }
    }
}

proc truth::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a number"
    }
    return $value
}

# {pattern q qn} for each cycle, all cycles present and in order
proc truth::parse_table {text cycles} {
    check_log $text "truth table"
    set result {}
    set index 0
    foreach line [split $text "\n"] {
        if {![string match "cycle *" $line]} continue
        if {[llength $line] != 5} {
            fail "truth table: garbled line '$line'"
        }
        lassign $line - number pattern q qn
        if {$number != $index || $pattern ne [lindex $cycles $index]} {
            fail "truth table: line '$line' out of order, expected cycle $index [lindex $cycles $index]"
        }
        lappend result [list $pattern [number $q "cycle $index q"] [number $qn "cycle $index qn"]]
        incr index
    }
    if {$index != [llength $cycles] || ![regexp -line {^table done$} $text]} {
        fail "truth table: $index of [llength $cycles] cycles in the output"
    }
    return $result
}

# Wrong Q or QN over the cycles
proc truth::errors {gate results vdd} {
    variable level_share
    set count 0
    set low [expr {$level_share * $vdd}]
    set high [expr {(1 - $level_share) * $vdd}]
    foreach result $results {
        lassign $result pattern q qn
        if {[expected $gate $pattern]} {
            set right [expr {$q > $high && $qn < $low}]
        } else {
            set right [expr {$q < $low && $qn > $high}]
        }
        if {!$right} {
            incr count
        }
    }
    return $count
}

# Trials of each searched pattern: dict pattern -> list of {offset f}
proc truth::parse_trials {text patterns what} {
    check_log $text $what
    set trials [dict create]
    foreach line [split $text "\n"] {
        if {![string match "trial *" $line]} continue
        if {[llength $line] != 4} {
            fail "$what: garbled line '$line'"
        }
        lassign $line - pattern offset f
        if {$pattern ni $patterns} {
            fail "$what: trial of unknown pattern $pattern"
        }
        dict lappend trials $pattern [list [number $offset "$what $pattern offset"] \
                                          [number $f "$what $pattern figure"]]
    }
    if {![regexp -line {^margins done$} $text]} {
        fail "$what: the search did not finish"
    }
    foreach pattern $patterns {
        if {![dict exists $trials $pattern]} {
            fail "$what: no trial of pattern $pattern"
        }
    }
    return $trials
}

# Margin from one pattern's trials: {margin note}, margin in V. note is
# "" for a turn-over found, "wrong" for a wrong decision at zero offset and
# "edge" where every trial was right (the margin is then at least that).
proc truth::margin {trials} {
    set right {}
    set wrong {}
    foreach trial $trials {
        lassign $trial offset f
        if {$f > 0} {
            lappend right $trial
        } else {
            lappend wrong $trial
            if {$offset == 0} {
                return {0 wrong}
            }
        }
    }
    if {[llength $wrong] == 0} {
        set best [lindex [lsort -real -index 0 $right] end]
        return [list [lindex $best 0] edge]
    }
    set first [lindex [lsort -real -index 0 $wrong] 0]
    lassign $first xw fw
    set below {}
    foreach trial $right {
        if {[lindex $trial 0] < $xw} {
            lappend below $trial
        }
    }
    if {[llength $below] == 0} {
        fail "no right trial below the wrong one at $xw V"
    }
    lassign [lindex [lsort -real -index 0 $below] end] xr fr
    return [list [expr {$xr + $fr * ($xw - $xr) / ($fr - $fw)}] ""]
}

# Least value of a dict of pattern -> value: {pattern value}
proc truth::least {values} {
    set best ""
    dict for {pattern value} $values {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $pattern $value]
        }
    }
    return $best
}

# Figures from the two searches: dict of margin_T, margin_Tm1 (V), ratio,
# with the pattern that gave each, and rows for the table
proc truth::figures {gate schematic extracted} {
    set figures [dict create]
    set rows {}
    set by_class [dict create T {} Tm1 {}]
    set ratios {}
    foreach pattern [searched $gate] {
        lassign [margin [dict get $schematic $pattern]] sch sch_note
        lassign [margin [dict get $extracted $pattern]] ext ext_note
        set class [class $gate $pattern]
        dict set by_class $class $pattern $ext
        if {$sch > 0} {
            set ratio [expr {double($ext) / $sch}]
        } else {
            set ratio 0.0
        }
        dict set ratios $pattern $ratio
        lappend rows [list $pattern $class $sch $sch_note $ext $ext_note $ratio]
    }
    foreach class {T Tm1} {
        if {[dict size [dict get $by_class $class]] > 0} {
            dict set figures margin_$class [least [dict get $by_class $class]]
        }
    }
    dict set figures ratio [least $ratios]
    dict set figures rows $rows
    return $figures
}

# Main

proc truth::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc truth::run {name {connections ""}} {
    variable root
    set gate [gate $name]
    set ports [ports $gate]
    if {$connections eq ""} {
        set connections [string tolower $ports]
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    clock $corner
    environment PDK_ROOT
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    subcircuit $netlist $name $ports
    set schematic_name ${name}_schematic
    write_text [file join $folder $schematic_name.spice] \
        [subcircuit [file join $root spice $name.spice] $name $ports $schematic_name]

    set patterns [searched $gate]
    set core 0.0
    set transients 0

    # schematic search
    set deck [file join $folder schematic.sp]
    write_text $deck [margin_deck $gate $header [file join $folder $schematic_name.spice] \
                          $schematic_name $connections $corner $vdd]
    lassign [ngspice $folder $deck] text seconds
    set core [expr {$core + $seconds}]
    set schematic [parse_trials $text $patterns "schematic search"]
    set seeds [dict create]
    dict for {pattern trials} $schematic {
        incr transients [llength $trials]
        dict set seeds $pattern [lindex [margin $trials] 0]
    }

    # extracted truth table
    set cycles [sequence $gate]
    set deck [file join $folder table.sp]
    write_text $deck [table_deck $gate $header $netlist $name $connections $corner]
    lassign [ngspice $folder $deck] text seconds
    set core [expr {$core + $seconds}]
    incr transients
    set errors [errors $gate [parse_table $text $cycles] $vdd]

    # extracted search
    set deck [file join $folder extracted.sp]
    write_text $deck [margin_deck $gate $header $netlist $name $connections $corner $vdd $seeds]
    lassign [ngspice $folder $deck] text seconds
    set core [expr {$core + $seconds}]
    set extracted [parse_trials $text $patterns "extracted search"]
    dict for {pattern trials} $extracted {
        incr transients [llength $trials]
    }

    set figures [figures $gate $schematic $extracted]
    return [dict merge $figures [dict create errors $errors cycles [llength $cycles] \
                transients $transients core_s $core]]
}

proc truth::report {gate figures} {
    set lines {}
    lappend lines "# pattern class schematic_mV extracted_mV ratio"
    foreach row [dict get $figures rows] {
        lassign $row pattern class sch sch_note ext ext_note ratio
        lappend lines [format "# %s %s %.1f%s %.1f%s %.3f" $pattern $class \
            [expr {1000 * $sch}] [expr {$sch_note eq "" ? "" : " ($sch_note)"}] \
            [expr {1000 * $ext}] [expr {$ext_note eq "" ? "" : " ($ext_note)"}] $ratio]
    }
    foreach pattern [without_margin $gate] {
        lappend lines "# $pattern [class $gate $pattern] no input at 1, no margin"
    }
    lappend lines "errors = [dict get $figures errors]"
    foreach class {T Tm1} {
        if {[dict exists $figures margin_$class]} {
            lassign [dict get $figures margin_$class] pattern value
            lappend lines [format "margin_%s_mV = %.2f" $class [expr {1000 * $value}]]
        }
    }
    lappend lines [format "margin_ratio = %.4f" [lindex [dict get $figures ratio] 1]]
    lappend lines "transients = [dict get $figures transients]"
    lappend lines [format "core_s = %.1f" [dict get $figures core_s]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/truthtable.tcl NAME"
        exit 2
    }
    if {[catch {
        set figures [truth::run [lindex $argv 0]]
        puts [truth::report [truth::gate [lindex $argv 0]] $figures]
    } message]} {
        puts stderr $message
        exit 1
    }
}
