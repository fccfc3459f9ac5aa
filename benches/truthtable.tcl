#!/usr/bin/env tclsh
# Truth-table bench of a threshold gate:
#     tclsh benches/truthtable.tcl NAME ?SPEC SCHEMATIC?
#
# signoff runs it as the [[bench]] truth_NAME at each corner, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST (the extracted gate), SIGNOFF_DIR,
# SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_CLK_LOW_PS set. A library gate's
# trials run at its own stated CLK low, from the corner's Liberty file in
# build/lib; a gate given by its spec runs at SIGNOFF_CLK_LOW_PS.

package require Tcl 8.6

namespace eval truth {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # CLK high and the sense-node sample after each deciding edge, ps, by
    # corner
    variable clocks {
        typ_1p20V_25C   {high 500 sense 250}
        slow_1p08V_125C {high 800 sense 400}
    }
    variable ramp_ps 50
    variable first_edge_ps 100
    variable step_ps 10
    variable load_fF 5

    # simulator settings of the margin searches; on ngspice's defaults
    # the margins moved by 5% with the step ceiling (design review R49)
    variable options {method=gear trtol=0.05 reltol=1e-5}
    variable max_step_ps 10

    # trials per search, counting the first ones
    variable schematic_steps 8
    variable extracted_steps 5

    # a level within this share of a rail is a logic level
    variable level_share 0.2
}

if {![namespace exists ::ngspice]} {
    source [file join $truth::root char ngspice.tcl]
}

proc truth::read_text {path} {
    return [ngspice::read_text $path]
}

proc truth::write_text {path text} {
    ngspice::write_text $path $text
}

proc truth::fail {message} {
    return -code error -errorcode {TRUTH} "truthtable: $message"
}

# Gate

proc truth::gate {name {file ""}} {
    variable root
    if {![namespace exists ::spec]} {
        namespace eval :: [list source [file join $root synth spec.tcl]]
    }
    if {$file eq ""} {
        set file [file join $root specs [string tolower $name].spec]
    }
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

# Deck node of an input. Input names are single letters, and the
# characteriser's vectors are too (x, k, n), so an input's node keeps the
# prefix in_ and never shadows a vector.
proc truth::node {input} {
    return in_[string tolower $input]
}

# Deck nets of the ports, in port order
proc truth::connections {gate} {
    return [concat clk [lmap input [dict get $gate inputs] {node $input}] q qn vdd vss vnw]
}

# Patterns are strings of bits in input order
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

# The sums of margin_T and margin_Tm1: the least reachable sum of at least
# T and the greatest below it. {A 2 B -2} with T = 1 reaches no sum of 1,
# so its margin_T is taken at 2 and its margin_Tm1 at 0.
proc truth::target_sums {gate} {
    set threshold [dict get $gate threshold]
    set above {}
    set below {}
    foreach pattern [patterns $gate] {
        set total [sum $gate $pattern]
        if {$total >= $threshold} {
            lappend above $total
        } else {
            lappend below $total
        }
    }
    if {[llength $above] == 0} {
        fail "[dict get $gate name]: no pattern reaches a sum of $threshold or more"
    }
    if {[llength $below] == 0} {
        fail "[dict get $gate name]: no pattern has a sum below $threshold"
    }
    return [dict create T [tcl::mathfunc::min {*}$above] Tm1 [tcl::mathfunc::max {*}$below]]
}

# T, Tm1 or other
proc truth::class {gate pattern} {
    set total [sum $gate $pattern]
    dict for {class target} [target_sums $gate] {
        if {$total == $target} {
            return $class
        }
    }
    return other
}

# Offset sign of each input, against the correct output, inputs at 0 too:
# for Q = 1 positive weights go down and negative ones up, for Q = 0 the
# other way
proc truth::directions {gate pattern} {
    set against [expr {[expected $gate $pattern] ? -1 : 1}]
    set result {}
    foreach weight [dict get $gate weights] {
        lappend result [expr {$weight > 0 ? $against : -$against}]
    }
    return $result
}

# Patterns whose margin is searched: those at the sums of margin_T and
# margin_Tm1
proc truth::searched {gate} {
    set targets [dict values [target_sums $gate]]
    set result {}
    foreach pattern [patterns $gate] {
        if {[sum $gate $pattern] in $targets} {
            lappend result $pattern
        }
    }
    return $result
}

# Equal weights are interchangeable in the schematic, so patterns with the
# same weights at 1 and at 0 share one schematic margin
proc truth::weight_class {gate pattern} {
    set pairs {}
    foreach weight [dict get $gate weights] bit [split $pattern ""] {
        lappend pairs $weight/$bit
    }
    return [join [lsort $pairs] ,]
}

# Searched patterns by weight class: dict of the class's first pattern to
# its patterns
proc truth::representatives {gate} {
    set first [dict create]
    set result [dict create]
    foreach pattern [searched $gate] {
        set key [weight_class $gate $pattern]
        if {![dict exists $first $key]} {
            dict set first $key $pattern
        }
        dict lappend result [dict get $first $key] $pattern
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

# Table cycles: each pattern after the strongest opposite result, then
# after the strongest equal one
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

# Clock

# {high low sense} in ps for a corner and its CLK low
proc truth::timing {corner low} {
    variable clocks
    if {![dict exists $clocks $corner]} {
        fail "no clock for corner '$corner', expected one of [join [dict keys $clocks] {, }]"
    }
    if {![string is double -strict $low] || $low <= 0} {
        fail "CLK low '$low' is not a positive number of ps"
    }
    return [dict merge [dict get $clocks $corner] [dict create low $low]]
}

# Decks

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
    return "* truth table of [dict get $gate name], $what; written by benches/truthtable.tcl from [file tail [dict get $gate file]]"
}

proc truth::option_line {} {
    variable options
    if {[llength $options] == 0} {
        return "* ngspice's own options"
    }
    return ".option [join $options { }]"
}

proc truth::tran {stop} {
    variable step_ps
    variable max_step_ps
    return "tran [ps $step_ps] [ps $stop] 0 [ps $max_step_ps]"
}

# Every pattern of the sequence on successive cycles, at zero offset
proc truth::table_deck {gate header netlist subcircuit connections timing} {
    variable first_edge_ps
    variable step_ps
    set high [dict get $timing high]
    set period [expr {$high + [dict get $timing low]}]
    set cycles [sequence $gate]
    set edges {}
    set changes {}
    set samples {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        set edge [expr {$first_edge_ps + $index * $period}]
        lappend edges $edge
        lappend samples [expr {$edge + $period - $step_ps}]
        if {$index > 0} {
            lappend changes [expr {$edge - $period + $high / 2}]
        }
    }
    set stop [expr {[lindex $edges end] + $period}]

    set inputs [list "VCLK clk 0 [clock_pwl $edges $high $stop]"]
    foreach input [dict get $gate inputs] position [lsearch -all [dict get $gate inputs] *] {
        set levels {}
        foreach pattern $cycles {
            lappend levels [expr {[string index $pattern $position] ? "\{vdd\}" : 0}]
        }
        lappend inputs "V$input [node $input] 0 [level_pwl $levels $changes $stop]"
    }

    set lines [list [title $gate "zero offset"] ".include $header" ".include $netlist"]
    lappend lines [circuit $gate $subcircuit $connections $inputs]
    lappend lines .control "set num_threads=1" "tran [ps $step_ps] [ps $stop]"
    foreach sample $samples index [lsearch -all $cycles *] {
        lappend lines "meas tran tb_q$index find v(q) at=[ps $sample]" \
            "meas tran tb_qn$index find v(qn) at=[ps $sample]" \
            "echo \"measure q $index \$&tb_q$index\"" "echo \"measure qn $index \$&tb_qn$index\""
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

# One three-cycle trial at offset tb_x: its two figures, tb_f the lesser
proc truth::trial_lines {pattern sign timing} {
    lassign [trial_times $timing] - second third stop
    set sense [dict get $timing sense]
    return [list \
        "alterparam off = \$&tb_x" \
        reset \
        [tran $stop] \
        "meas tran tb_sl2 find v(xdut.sl) at=[ps [expr {$second + $sense}]]" \
        "meas tran tb_sr2 find v(xdut.sr) at=[ps [expr {$second + $sense}]]" \
        "meas tran tb_sl3 find v(xdut.sl) at=[ps [expr {$third + $sense}]]" \
        "meas tran tb_sr3 find v(xdut.sr) at=[ps [expr {$third + $sense}]]" \
        "let tb_f2 = $sign * (tb_sr2 - tb_sl2)" \
        "let tb_f3 = $sign * (tb_sr3 - tb_sl3)" \
        "let tb_f = tb_f2" \
        "if tb_f3 lt tb_f2" "let tb_f = tb_f3" end \
        "echo \"measure x $pattern:\$&tb_n \$&tb_x\"" \
        "echo \"measure f2 $pattern:\$&tb_n \$&tb_f2\"" \
        "echo \"measure f3 $pattern:\$&tb_n \$&tb_f3\"" \
        "let tb_n = tb_n + 1" \
        "destroy all"]
}

# Edges of a trial: the opposite cycle, the pattern, the pattern again
proc truth::trial_times {timing} {
    variable first_edge_ps
    variable step_ps
    set period [expr {[dict get $timing high] + [dict get $timing low]}]
    set first $first_edge_ps
    set second [expr {$first + $period}]
    set third [expr {$second + $period}]
    return [list $first $second $third [expr {$third + [dict get $timing sense] + $step_ps}]]
}

# Illinois steps on the bracket a (right, fa > 0) to b (wrong, fb <= 0)
proc truth::illinois_lines {trial count} {
    if {$count <= 0} {
        return {}
    }
    set lines [list "let tb_k = 0" "let tb_side = 0" "while tb_k lt $count"]
    lappend lines "let tb_x = tb_b - tb_fb * (tb_b - tb_a) / (tb_fb - tb_fa)"
    lappend lines {*}$trial
    lappend lines "if tb_f gt 0" "let tb_a = tb_x" "let tb_fa = tb_f" \
        "if tb_side eq 1" "let tb_fb = tb_fb / 2" end "let tb_side = 1" \
        else "let tb_b = tb_x" "let tb_fb = tb_f" \
        "if tb_side eq -1" "let tb_fa = tb_fa / 2" end "let tb_side = -1" end
    lappend lines "let tb_k = tb_k + 1" end
    return $lines
}

# Trials at rising offsets after a right one, until one is wrong (up), or
# at falling offsets after a wrong one, until one is right (down)
proc truth::ladder_lines {trial offsets count direction} {
    if {[llength $offsets] == 0 || $count <= 0} {
        return {}
    }
    set right [list "let tb_a = tb_x" "let tb_fa = tb_f"]
    set wrong [list "let tb_b = tb_x" "let tb_fb = tb_f"]
    if {$direction eq "up"} {
        set test "if tb_f le 0"
        lassign [list $wrong $right] found going
    } else {
        set test "if tb_f gt 0"
        lassign [list $right $wrong] found going
    }
    set lines [list "let tb_x = [lindex $offsets 0]" {*}$trial $test {*}$found]
    lappend lines {*}[illinois_lines $trial [expr {$count - 1}]] else {*}$going
    lappend lines {*}[ladder_lines $trial [lrange $offsets 1 end] [expr {$count - 1}] $direction] end
    return $lines
}

# A search of count trials from start, up through up or down through down
# to a bracket, then Illinois on it
proc truth::search_lines {trial start up down count} {
    set lines [list "let tb_x = $start" {*}$trial "if tb_f gt 0" "let tb_a = tb_x" "let tb_fa = tb_f"]
    lappend lines {*}[ladder_lines $trial $up [expr {$count - 1}] up]
    lappend lines else "let tb_b = tb_x" "let tb_fb = tb_f"
    lappend lines {*}[ladder_lines $trial $down [expr {$count - 1}] down] end
    return $lines
}

# Offsets of the searches, V. Schematic: 0, then VDD/2, then VDD. Extracted:
# half the schematic margin, then 1.5 times it and VDD above, 0 below.
proc truth::schematic_ladder {vdd} {
    return [list 0 [list [expr {$vdd / 2.0}] $vdd] {}]
}

proc truth::extracted_ladder {vdd seed} {
    lassign $seed margin note
    if {$note eq "wrong" || $margin <= 0} {
        return [list 0 {} {}]
    }
    set high [expr {min(1.5 * $margin, $vdd)}]
    set up [list $high]
    if {$high < $vdd} {
        lappend up $vdd
    }
    return [list [expr {0.5 * $margin}] $up 0]
}

# Control lines that set up a pattern and its history, and the lines of
# one trial at offset tb_x
proc truth::pattern_lines {gate pattern timing} {
    set value [expected $gate $pattern]
    set sign [expr {$value ? 1 : -1}]
    set before [extreme $gate [expr {!$value}]]
    set lines [list "* pattern $pattern after $before, then after itself" "let tb_n = 0"]
    foreach input [dict get $gate inputs] bit [split $pattern ""] \
            old [split $before ""] direction [directions $gate $pattern] {
        set net [node $input]
        lappend lines "alterparam ${net}_before = $old" \
            "alterparam ${net}_bit = $bit" "alterparam ${net}_sign = $direction"
    }
    return [list $lines [trial_lines $pattern $sign $timing]]
}

# Margin search of patterns. seeds: empty for the schematic search, else a
# dict of pattern to its schematic {margin note}
proc truth::margin_deck {gate header netlist subcircuit connections timing vdd patterns {seeds {}}} {
    variable schematic_steps
    variable extracted_steps
    lassign [trial_times $timing] first - - stop
    set change [expr {$first + [dict get $timing high] / 2}]

    set params [list ".param off = 0"]
    set inputs [list "VCLK clk 0 [clock_pwl [lrange [trial_times $timing] 0 2] [dict get $timing high] $stop]"]
    foreach input [dict get $gate inputs] {
        set net [node $input]
        lappend params ".param ${net}_before = 0 ${net}_bit = 0 ${net}_sign = 0"
        lappend inputs "V$input $net 0 [level_pwl [list "\{${net}_before * vdd\}" \
            "\{${net}_bit * vdd + ${net}_sign * off\}"] [list $change] $stop]"
    }

    if {$seeds eq ""} {
        set what "margin search on the schematic"
    } else {
        set what "margin search seeded by the schematic"
    }
    set lines [list [title $gate $what] ".include $header" ".include $netlist" [option_line]]
    lappend lines {*}$params [circuit $gate $subcircuit $connections $inputs]
    # vectors made before the first transient outlive its plot
    lappend lines .control "set num_threads=1"
    foreach vector {x f f2 f3 a fa b fb k side n} {
        lappend lines "let tb_$vector = 0"
    }

    foreach pattern $patterns {
        lassign [pattern_lines $gate $pattern $timing] setup trial
        lappend lines {*}$setup
        if {$seeds eq ""} {
            lassign [schematic_ladder $vdd] start up down
            set count $schematic_steps
        } else {
            if {![dict exists $seeds $pattern]} {
                fail "no schematic margin for pattern $pattern"
            }
            lassign [extracted_ladder $vdd [dict get $seeds $pattern]] start up down
            set count $extracted_steps
        }
        lappend lines {*}[search_lines $trial $start $up $down $count]
        lappend lines "echo \"measure trials $pattern \$&tb_n\""
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

# Parsing

proc truth::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$what: '$value' is not a number"
    }
    return $value
}

# {pattern q qn} for each cycle
proc truth::parse_table {text cycles} {
    set expected {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend expected [list q $index] [list qn $index]
    }
    set values [ngspice::records $text "truth table" $expected]
    set result {}
    foreach pattern $cycles index [lsearch -all $cycles *] {
        lappend result [list $pattern [dict get $values [list q $index]] [dict get $values [list qn $index]]]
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

# Trials of each pattern: dict of pattern to a list of {offset f2 f3}
proc truth::parse_trials {text patterns what} {
    set counts {}
    foreach pattern $patterns {
        lappend counts [list trials $pattern]
    }
    set counts [ngspice::records $text $what $counts trials]
    set expected {}
    foreach pattern $patterns {
        set count [dict get $counts [list trials $pattern]]
        if {$count != round($count) || $count < 1} {
            fail "$what: pattern $pattern has '$count' trials"
        }
        set count [expr {int(round($count))}]
        dict set counts [list trials $pattern] $count
        for {set index 0} {$index < $count} {incr index} {
            foreach name {x f2 f3} {
                lappend expected [list $name $pattern:$index]
            }
        }
    }
    set values [ngspice::records $text $what $expected {x f2 f3}]
    set trials [dict create]
    foreach pattern $patterns {
        dict set trials $pattern {}
        for {set index 0} {$index < [dict get $counts [list trials $pattern]]} {incr index} {
            set trial {}
            foreach name {x f2 f3} {
                lappend trial [dict get $values [list $name $pattern:$index]]
            }
            dict lappend trials $pattern $trial
        }
    }
    return $trials
}

# A trial is right only when both of its deciding cycles are
proc truth::figure {trial} {
    lassign $trial offset second third
    return [expr {min($second, $third)}]
}

# Margin from one pattern's trials: {margin note}, margin in V. note is
# "" for a turn-over found, "wrong" for a wrong decision at zero offset and
# "edge" where every trial was right (the margin is then at least that).
# Each deciding cycle that is wrong at the least wrong trial turns over on
# the line through its own figures there and at the closest right trial
# below, and the lesser turn-over is the margin. The lesser figure of the
# two would bend where the other cycle takes over.
proc truth::margin {trials} {
    set right {}
    set wrong {}
    foreach trial $trials {
        if {[figure $trial] > 0} {
            lappend right $trial
        } else {
            lappend wrong $trial
            if {[lindex $trial 0] == 0} {
                return {0 wrong}
            }
        }
    }
    if {[llength $right] == 0} {
        fail "no right trial and none at zero offset"
    }
    if {[llength $wrong] == 0} {
        set best [lindex [lsort -real -index 0 $right] end]
        return [list [lindex $best 0] edge]
    }
    set least [lindex [lsort -real -index 0 $wrong] 0]
    set xw [lindex $least 0]
    set below {}
    foreach trial $right {
        if {[lindex $trial 0] < $xw} {
            lappend below $trial
        }
    }
    if {[llength $below] == 0} {
        fail "no right trial below the wrong one at $xw V"
    }
    set closest [lindex [lsort -real -index 0 $below] end]
    set xr [lindex $closest 0]
    set zeros {}
    foreach cycle {1 2} {
        set fr [lindex $closest $cycle]
        set fw [lindex $least $cycle]
        if {$fw <= 0} {
            lappend zeros [expr {$xr + $fr * ($xw - $xr) / ($fr - $fw)}]
        }
    }
    return [list [tcl::mathfunc::min {*}$zeros] ""]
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

# Ratio of an extracted margin to its schematic one. A schematic margin at
# the edge is only a bound, so the ratio is 0 unless the extracted search
# ended at the edge too.
proc truth::ratio {schematic extracted} {
    lassign $schematic sch sch_note
    lassign $extracted ext ext_note
    if {$sch_note eq "edge" && $ext_note ne "edge"} {
        return {0.0 bound}
    }
    if {$sch <= 0} {
        return {0.0 wrong}
    }
    return [list [expr {double($ext) / $sch}] ""]
}

# Margins of each class as dict of pattern to {margin note}, from the
# schematic trials of each representative
proc truth::seeds {gate schematic} {
    set result [dict create]
    dict for {first members} [representatives $gate] {
        set margin [margin [dict get $schematic $first]]
        foreach pattern $members {
            dict set result $pattern $margin
        }
    }
    return $result
}

# Figures: dict of margin_T, margin_Tm1 (V) and ratio, each {pattern value},
# and rows for the report
proc truth::figures {gate schematic extracted} {
    set seeds [seeds $gate $schematic]
    set figures [dict create]
    set rows {}
    set by_class [dict create T {} Tm1 {}]
    set ratios {}
    foreach pattern [searched $gate] {
        set sch [dict get $seeds $pattern]
        set ext [margin [dict get $extracted $pattern]]
        set class [class $gate $pattern]
        dict set by_class $class $pattern [lindex $ext 0]
        lassign [ratio $sch $ext] ratio ratio_note
        dict set ratios $pattern $ratio
        lappend rows [list $pattern $class {*}$sch {*}$ext $ratio $ratio_note]
    }
    foreach class {T Tm1} {
        if {[dict size [dict get $by_class $class]] == 0} {
            fail "[dict get $gate name]: no searched pattern for margin_$class"
        }
        dict set figures margin_$class [least [dict get $by_class $class]]
    }
    dict set figures sums [target_sums $gate]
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

# A library gate by its name; a gate outside specs/ by its spec and schematic
proc truth::run {name {connections ""} {file ""} {schematic_file ""}} {
    variable root
    set gate [gate $name $file]
    if {$schematic_file eq ""} {
        set schematic_file [file join $root spice $name.spice]
    }
    set ports [ports $gate]
    if {$connections eq ""} {
        set connections [connections $gate]
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment SIGNOFF_CORNER]
    set promised [number [environment SIGNOFF_CLK_LOW_PS] SIGNOFF_CLK_LOW_PS]
    if {$file eq ""} {
        set low [stated_low $name [file join $root build lib ubatl_$corner.lib]]
    } else {
        set low $promised
    }
    set timing [timing $corner $low]
    environment PDK_ROOT
    foreach path [list $header $netlist $schematic_file] {
        if {![file isfile $path]} {
            fail "no file $path"
        }
    }
    subcircuit $netlist $name $ports
    set schematic_name ${name}_schematic
    write_text [file join $folder $schematic_name.spice] \
        [subcircuit $schematic_file $name $ports $schematic_name]

    set core 0.0
    set transients 0

    # schematic search, one pattern a weight class
    lassign [ngspice::run $folder schematic [margin_deck $gate $header \
        [file join $folder $schematic_name.spice] $schematic_name $connections $timing $vdd \
        [dict keys [representatives $gate]]]] text seconds
    set core [expr {$core + $seconds}]
    set schematic [parse_trials $text [dict keys [representatives $gate]] "schematic search"]
    dict for {pattern trials} $schematic {
        incr transients [llength $trials]
    }

    # extracted truth table
    set cycles [sequence $gate]
    lassign [ngspice::run $folder table [table_deck $gate $header $netlist $name $connections $timing]] \
        text seconds
    set core [expr {$core + $seconds}]
    incr transients
    set errors [errors $gate [parse_table $text $cycles] $vdd]

    # extracted search, every pattern
    lassign [ngspice::run $folder extracted [margin_deck $gate $header $netlist $name $connections \
        $timing $vdd [searched $gate] [seeds $gate $schematic]]] text seconds
    set core [expr {$core + $seconds}]
    set extracted [parse_trials $text [searched $gate] "extracted search"]
    dict for {pattern trials} $extracted {
        incr transients [llength $trials]
    }

    set figures [figures $gate $schematic $extracted]
    set simulated [expr {3 * ($transients - 1) + [llength $cycles]}]
    return [dict merge $figures [dict create errors $errors cycles $simulated \
                transients $transients core_s $core clk_low_ps [dict get $timing low] \
                clk_low_spare_ps [expr {$promised - [dict get $timing low]}]]]
}

# The bench's CLK slew, ns: its ramp from 20 to 80%
proc truth::clock_slew {} {
    variable root
    variable ramp_ps
    if {![namespace exists ::decks]} {
        source [file join $root char decks.tcl]
    }
    return [expr {$ramp_ps / 1000.0 * ($decks::slew_high - $decks::slew_low)}]
}

# A library gate's stated CLK low, ps: its minimum pulse width low in the
# corner's Liberty file at the bench's CLK slew
proc truth::stated_low {name path} {
    variable root
    if {![namespace exists ::liberty]} {
        source [file join $root char liberty.tcl]
    }
    set tree [liberty::read $path]
    set widths [liberty::pulse_widths $tree [liberty::cell $tree $name] CLK]
    return [expr {round(1000.0 * [liberty::at [dict get $widths low] [clock_slew]])}]
}

proc truth::millivolts {value note} {
    return [format "%.1f%s" [expr {1000 * $value}] [expr {$note eq "" ? "" : " ($note)"}]]
}

proc truth::report {figures} {
    set lines [list "# pattern class schematic_mV extracted_mV ratio"]
    foreach row [dict get $figures rows] {
        lassign $row pattern class sch sch_note ext ext_note ratio ratio_note
        lappend lines [format "# %s %s %s %s %.3f%s" $pattern $class [millivolts $sch $sch_note] \
            [millivolts $ext $ext_note] $ratio [expr {$ratio_note eq "" ? "" : " ($ratio_note)"}]]
        if {$ratio_note eq "bound"} {
            lappend lines "# margin_ratio fails at $pattern: its schematic margin is a bound at the edge"
        }
    }
    lappend lines "errors = [dict get $figures errors]"
    foreach class {T Tm1} {
        lassign [dict get $figures margin_$class] pattern value
        lappend lines [format "margin_%s_mV = %.2f" $class [expr {1000 * $value}]] \
            "margin_${class}_sum = [dict get $figures sums $class]"
    }
    lappend lines [format "margin_ratio = %.4f" [lindex [dict get $figures ratio] 1]]
    lappend lines "clk_low_ps = [dict get $figures clk_low_ps]"
    if {[dict exists $figures clk_low_spare_ps]} {
        lappend lines "clk_low_spare_ps = [dict get $figures clk_low_spare_ps]"
    }
    lappend lines "transients = [dict get $figures transients]"
    lappend lines "cycles = [dict get $figures cycles]"
    lappend lines [format "core_s = %.1f" [dict get $figures core_s]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 3}} {
        puts stderr "usage: tclsh benches/truthtable.tcl NAME ?SPEC SCHEMATIC?"
        exit 2
    }
    lassign $argv name file schematic
    if {[catch {
        puts [truth::report [truth::run $name "" $file $schematic]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
