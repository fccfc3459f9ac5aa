# Threshold gates: the decks, searches and Liberty cell of a clocked gate

namespace eval gates {
    # CLK to Q tables: CLK slew (ns) by load (pF). Index 1 on both axes is
    # the middle grid point, where the pattern sweep, the constraints and
    # the joint bench are taken.
    variable clk_slews {0.02 0.05 0.15 0.4}
    variable loads {0.002 0.006 0.02 0.06}

    # CLK max_transition, ns, and the pulse widths at every CLK slew up to
    # it. On a ramp 1.5 times 0.4 ns TLSUM decided 0111 wrong at any width.
    variable clk_max_transition 0.15
    variable middle 1
    variable data_slew 0.05

    # CLK high and low of the characterisation cycles, ns
    variable clocks {
        typ_1p20V_25C   {high 1.2 low 1.2}
        slow_1p08V_125C {high 1.8 low 1.8}
    }
    variable first_ns 0.1
    variable step_ps 2
    variable max_step_ps 20
    variable options {method=gear trtol=0.15 reltol=1e-4}

    # Constraint and CLK high searches: bisection steps after both ends,
    # and the push-out of CLK to Q that counts as disturbed
    variable steps 8
    variable pushout 0.01

    # A search seeded by a value stated before tries the working point
    # within seed_ps of it, in seed_steps, after a reference trial at the
    # bracket's far safe end
    variable seed_ps 25
    variable seed_steps 4
    variable data_bracket_ps {-400 400}
    variable high_bracket_ps {20 1000}

    # CLK low: the zero-offset table on a 10 ps grid up to low_top steps,
    # then the truth-table rows on the same grid
    variable low_grid_ps 10
    variable low_top 80
    variable low_steps 7
    variable low_rounds 24

    # CLK high and low together, over the walk of every pattern pair: steps
    # of low_grid_ps above their own searches' values, and the first rising
    # CLK crossing, ns
    variable walk_top 80
    variable walk_first_ns 1.0

    # A buffer's clock edge has longer tails than a straight ramp of the
    # same 20 to 80% slew. Through sg13g2_buf_2, TLDFF at slow_1p08V_125C
    # needed the CLK low of a straight ramp of 80 ps at a 58 ps edge, so
    # each pulse-width entry is also searched on a ramp this much slower.
    variable edge_factor 1.5
}

if {![namespace exists ::truth]} {
    source [file join [file dirname [info script]] .. benches truthtable.tcl]
}

proc gates::fail {message} {
    return -code error -errorcode {CHAR GATES} $message
}

# Gate and patterns

proc gates::gate {name {file ""}} {
    return [truth::gate $name $file]
}

proc gates::inputs {gate} {
    return [dict get $gate inputs]
}

proc gates::expected {gate pattern} {
    return [truth::expected $gate $pattern]
}

# Liberty minterm of a pattern, with or without some inputs
proc gates::minterm {gate pattern {skip {}}} {
    set terms {}
    foreach input [inputs $gate] bit [split $pattern ""] {
        if {$input in $skip} continue
        lappend terms [expr {$bit ? $input : "!$input"}]
    }
    return [join $terms &]
}

# next_state as the prime implicants of the threshold function: positive
# inputs at 1 and negative inputs at 0 that reach T whatever the others do
proc gates::next_state {gate} {
    set inputs [inputs $gate]
    set weights [dict get $gate weights]
    set threshold [dict get $gate threshold]
    set count [llength $inputs]
    set terms {}
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set worst 0
        set literals {}
        for {set index 0} {$index < $count} {incr index} {
            set weight [lindex $weights $index]
            set used [expr {($mask >> ($count - 1 - $index)) & 1}]
            if {$used} {
                if {$weight > 0} {
                    incr worst $weight
                    lappend literals [lindex $inputs $index]
                } else {
                    lappend literals "![lindex $inputs $index]"
                }
            } elseif {$weight < 0} {
                incr worst $weight
            }
        }
        if {$worst >= $threshold} {
            lappend terms [list $mask $literals]
        }
    }
    set prime {}
    foreach term $terms {
        lassign $term mask literals
        set minimal 1
        foreach other $terms {
            set smaller [lindex $other 0]
            if {$smaller != $mask && ($smaller & $mask) == $smaller} {
                set minimal 0
                break
            }
        }
        if {$minimal} {
            lappend prime "([join $literals &])"
        }
    }
    if {[llength $prime] == 0} {
        fail "[dict get $gate name] is never set"
    }
    return [join $prime |]
}

# Timing

proc gates::timing {corner} {
    variable clocks
    if {![dict exists $clocks $corner]} {
        fail "no characterisation clock for corner '$corner'"
    }
    return [dict get $clocks $corner]
}

proc gates::period {corner} {
    set timing [timing $corner]
    return [expr {[dict get $timing high] + [dict get $timing low]}]
}

# Rising CLK edges of count cycles, ns
proc gates::edges {corner count} {
    variable first_ns
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first_ns + $index * [period $corner]}]
    }
    return $edges
}

proc gates::ns {value} {
    return [decks::format_ns $value]
}

# CLK of the cycles: up at each edge, down high ns later (a number, or a
# parameter expression in braces)
proc gates::clock_source {edges high slew} {
    set ramp [decks::full_ramp $slew]
    set points [list 0 0]
    foreach edge $edges {
        lappend points [ns $edge] 0 [ns [expr {$edge + $ramp}]] "{vdd}"
        if {[string is double -strict $high]} {
            lappend points [ns [expr {$edge + $high}]] "{vdd}" [ns [expr {$edge + $high + $ramp}]] 0
        } else {
            lappend points "{${edge}n + $high}" "{vdd}" "{${edge}n + $high + ${ramp}n}" 0
        }
    }
    return "VCLK clk 0 PWL([join $points { }])"
}

# Every ordered pair of patterns once, as one walk of n * n + 1 cycles
# (an Euler circuit of the complete graph with loops)
proc gates::pairs {patterns} {
    set count [llength $patterns]
    if {$count == 0} {
        fail "no patterns"
    }
    for {set vertex 0} {$vertex < $count} {incr vertex} {
        set next($vertex) 0
    }
    set stack {0}
    set walk {}
    while {[llength $stack] > 0} {
        set vertex [lindex $stack end]
        if {$next($vertex) < $count} {
            lappend stack $next($vertex)
            incr next($vertex)
        } else {
            lappend walk $vertex
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lmap vertex [lreverse $walk] {lindex $patterns $vertex}]
}

# PWL points of a clock train from its first rising 50% crossing (ns),
# cycles a list of {high low} as ngspice expressions in seconds, and full
# ramps of ramp ns. Cycles after the first that are all alike keep their
# times short. Where a phase is shorter than a ramp the two edges
# meet short of the rail, as two straight ramps would, so each phase stays
# its width at 50%. Such a peak is 0.01 ps wide, because a PWL needs rising
# times, and that moves a crossing by at most 0.005 ps. The train ends low
# after the last cycle's high.
proc gates::train_points {first cycles ramp} {
    if {![string is double -strict $ramp] || $ramp <= 0} {
        fail "ramp '$ramp' ns is not positive"
    }
    if {![string is double -strict $first] || $first - $ramp / 2.0 <= 0} {
        fail "the first edge at '$first' ns starts before 0"
    }
    if {[llength $cycles] == 0} {
        fail "a clock train of no cycles"
    }
    set uniform [expr {[llength [lsort -unique [lrange $cycles 1 end]]] <= 1}]
    set ramp_s [format %.6ge-9 $ramp]
    set points [list 0 0 [ns [expr {$first - $ramp / 2.0}]] 0]
    set start [format %.6ge-9 $first]
    lassign [lindex $cycles 0] lead_high lead_low
    foreach cycle $cycles index [lsearch -all $cycles *] {
        lassign $cycle high low
        if {$index == 0} {
            set edge $start
        } elseif {$uniform} {
            set edge "$start + ($lead_high) + ($lead_low) + [expr {$index - 1}] * (($high) + ($low))"
        }
        set part "min(($high), $ramp_s)"
        set level "(0.5 + $part / (2 * $ramp_s))"
        lappend points "{$edge + $part / 2}" "{$level * vdd}" \
            "{$edge + max(($high) - $part / 2, $part / 2 + 1e-14)}" "{$level * vdd}"
        if {$index == [llength $cycles] - 1} {
            lappend points "{$edge + ($high) + $ramp_s / 2}" 0
            break
        }
        set part "min(($low), $ramp_s)"
        set level "(0.5 - $part / (2 * $ramp_s))"
        lappend points "{$edge + ($high) + $part / 2}" "{$level * vdd}" \
            "{$edge + ($high) + max(($low) - $part / 2, $part / 2 + 1e-14)}" "{$level * vdd}"
        if {!$uniform || $index == 0} {
            set edge "$edge + ($high) + ($low)"
        }
    }
    return $points
}

# A walk of patterns on a clock train of equal cycles, high and low
# expressions in seconds, after a lead cycle of the characterisation clock
# that captures the walk's first pattern from the operating point, and
# before one more edge that ends the last capture: CLK and the inputs,
# which change at each CLK fall. With buffer, the train drives
# the kit cell's input at a full ramp of ramp ns.
proc gates::walk_sources {gate corner walk first high low ramp {buffer ""}} {
    variable data_slew
    lassign [lead $corner] lead_high lead_low
    set cycles [concat [list [list $lead_high $lead_low]] [lrepeat [expr {[llength $walk] + 1}] [list $high $low]]]
    set clock "PWL([join [train_points $first $cycles $ramp] { }])"
    if {$buffer eq ""} {
        set lines [list "VCLK clk 0 $clock"]
    } else {
        set lines [list "VCLKIN clkin 0 $clock" "XCLK clk clkin vdd vss $buffer"]
    }
    set data_ramp [format %.6ge-9 [decks::full_ramp $data_slew]]
    set start "[format %.6ge-9 $first] + ($lead_high) + ($lead_low)"
    foreach input [inputs $gate] position [lsearch -all [inputs $gate] *] {
        set bits [lmap pattern $walk {string index $pattern $position}]
        set points [list 0 "{[lindex $bits 0] * vdd}"]
        for {set index 1} {$index < [llength $walk]} {incr index} {
            set fall "$start + [expr {$index - 1}] * (($high) + ($low)) + ($high)"
            lappend points "{$fall - $data_ramp / 2}" "{[lindex $bits $index-1] * vdd}" \
                "{$fall + $data_ramp / 2}" "{[lindex $bits $index] * vdd}"
        }
        lappend lines "V$input [truth::node $input] 0 PWL([join $points { }])"
    }
    return $lines
}

# The lead cycle's CLK high and low, s
proc gates::lead {corner} {
    set timing [timing $corner]
    return [list [format %.6ge-9 [dict get $timing high]] [format %.6ge-9 [dict get $timing low]]]
}

# Read time of each capture of a walk: the next rising crossing plus read
# ns, as an expression in seconds
proc gates::walk_reads {corner count first high low read} {
    lassign [lead $corner] lead_high lead_low
    set reads {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend reads "[format %.6ge-9 $first] + $lead_high + $lead_low + $index * (($high) + ($low)) + [format %.6ge-9 $read]"
    }
    return $reads
}

# Control lines that count wrong captures of a walk into errors, a capture
# being wrong where Q or QN lies outside the truth table's share of its
# rail at its read time
proc gates::walk_checks {gate walk reads corner} {
    set vdd [dict get [decks::corner $corner] vdd]
    set low [expr {$truth::level_share * $vdd}]
    set high [expr {(1 - $truth::level_share) * $vdd}]
    set lines [list "let errors = 0"]
    foreach pattern $walk read $reads index [lsearch -all $walk *] {
        lappend lines "let at = $read" "meas tran wq find v(q) at=\$&at" "meas tran wqn find v(qn) at=\$&at" \
            "let wrong = 0"
        if {[expected $gate $pattern]} {
            lappend lines "if wq lt $high" "let wrong = 1" end "if wqn gt $low" "let wrong = 1" end
        } else {
            lappend lines "if wq gt $low" "let wrong = 1" end "if wqn lt $high" "let wrong = 1" end
        }
        lappend lines "let errors = errors + wrong"
    }
    return $lines
}

# Inputs: the bit of NET in cycle k is the parameter NET_k, which takes
# effect in the middle of the CLK low before edge k
proc gates::input_sources {gate edges low slew} {
    set ramp [decks::full_ramp $slew]
    set lines {}
    set params {}
    foreach input [inputs $gate] {
        set net [truth::node $input]
        set points [list 0 "{${net}_0 * vdd}"]
        lappend params "${net}_0=0"
        for {set index 1} {$index < [llength $edges]} {incr index} {
            set change [expr {[lindex $edges $index] - $low / 2.0}]
            lappend points [ns $change] "{${net}_[expr {$index - 1}] * vdd}" \
                [ns [expr {$change + $ramp}]] "{${net}_$index * vdd}"
            lappend params "${net}_$index=0"
        }
        lappend lines "V$input $net 0 PWL([join $points { }])"
    }
    return [list [join $params { }] $lines]
}

# Deck head: title, header, netlist, supplies, loads on Q and QN, the gate
proc gates::head {gate corner title netlist load {header ""}} {
    set name [dict get $gate name]
    set ports [truth::connections $gate]
    set models [expr {$header eq "" ? [decks::header $corner] : ".include $header"}]
    return [list "* $name at $corner, $title; written by char/gates.tcl" \
        $models ".include $netlist" [decks::supplies] \
        ".param load=$load" "CQ q 0 {load}" "CQN qn 0 {load}" \
        "XDUT $ports $name" ".option $gates::options"]
}

proc gates::levels {corner} {
    set vdd [dict get [decks::corner $corner] vdd]
    set thresholds [decks::thresholds]
    return [dict create vdd $vdd mid [expr {$vdd * [dict get $thresholds delay]}] \
        low [expr {$vdd * [dict get $thresholds low]}] high [expr {$vdd * [dict get $thresholds high]}]]
}

proc gates::tran {stop} {
    variable step_ps
    variable max_step_ps
    return "tran ${step_ps}p [ns $stop] 0 ${max_step_ps}p"
}

# Delay from CLK at 50% and slew of an output edge after edge, into
# vectors NAME_d and NAME_s
proc gates::edge_lines {name node direction edge slew corner} {
    set levels [levels $corner]
    set clock [expr {$edge + [decks::full_ramp $slew] / 2.0}]
    if {$direction eq "rise"} {
        lassign [list [dict get $levels low] [dict get $levels high]] from to
    } else {
        lassign [list [dict get $levels high] [dict get $levels low]] from to
    }
    set td [ns $edge]
    return [list \
        "meas tran ${name}_t when v($node)=[dict get $levels mid] $direction=1 td=$td" \
        "let ${name}_d = ${name}_t - [ns $clock]" \
        "meas tran ${name}_s trig v($node) val=$from $direction=1 td=$td targ v($node) val=$to $direction=1 td=$td"]
}

# Energy from VDD and VNW, J, between two times into vector NAME
proc gates::energy_lines {name from to corner} {
    set corner_values [decks::corner $corner]
    set vdd [dict get $corner_values vdd]
    set vnw [expr {$vdd - [dict get $corner_values fbb]}]
    return [list \
        "meas tran ${name}_vdd integ i(vdd) from=[ns $from] to=[ns $to]" \
        "meas tran ${name}_vnw integ i(vnw) from=[ns $from] to=[ns $to]" \
        "let $name = -($vdd * ${name}_vdd + $vnw * ${name}_vnw)"]
}

proc gates::echo {name key vector} {
    return "echo \"measure $name $key \$&$vector\""
}

proc gates::bits {gate pattern cycle} {
    set lines {}
    foreach input [inputs $gate] bit [split $pattern ""] {
        lappend lines "alterparam [truth::node $input]_$cycle = $bit"
    }
    return $lines
}

# Pattern sweep: every pattern after the strongest opposite one, then
# once more, at the middle grid point. Records q_d, q_s, qn_d, qn_s by
# pattern, s, the energy of the toggling cycle and of the holding cycle's
# CLK high and CLK low, J.
proc gates::sweep_deck {gate corner netlist} {
    variable clk_slews
    variable loads
    variable middle
    variable data_slew
    set slew [lindex $clk_slews $middle]
    set timing [timing $corner]
    set high [dict get $timing high]
    set edges [edges $corner 3]
    set stop [expr {[lindex $edges 2] + [period $corner]}]
    lassign [input_sources $gate $edges [dict get $timing low] $data_slew] params sources
    set lines [head $gate $corner "pattern sweep" $netlist [lindex $loads $middle]p]
    lappend lines ".param $params" [clock_source $edges $high $slew] {*}$sources .control
    foreach pattern [truth::patterns $gate] {
        set value [expected $gate $pattern]
        lassign [expr {$value ? {rise fall} : {fall rise}}] q qn
        lappend lines "* $pattern" {*}[bits $gate [truth::extreme $gate [expr {!$value}]] 0] \
            {*}[bits $gate $pattern 1] {*}[bits $gate $pattern 2] reset [tran $stop] \
            {*}[edge_lines q q $q [lindex $edges 1] $slew $corner] \
            {*}[edge_lines qn qn $qn [lindex $edges 1] $slew $corner] \
            {*}[energy_lines toggle [lindex $edges 1] [lindex $edges 2] $corner] \
            {*}[hold_lines [lindex $edges 2] $high $stop $corner]
        foreach vector {q_d q_s qn_d qn_s toggle hold_rise hold_fall} {
            lappend lines [echo $vector $pattern $vector]
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

# Energy of a holding cycle from its edge: CLK high into hold_rise, CLK
# low into hold_fall
proc gates::hold_lines {edge high stop corner} {
    return [concat [energy_lines hold_rise $edge [expr {$edge + $high}] $corner] \
        [energy_lines hold_fall [expr {$edge + $high}] $stop $corner]]
}

proc gates::sweep_records {gate} {
    set expected {}
    foreach pattern [truth::patterns $gate] {
        foreach name {q_d q_s qn_d qn_s toggle hold_rise hold_fall} {
            lappend expected [list $name $pattern]
        }
    }
    return $expected
}

# Sweep records of names by pattern, scaled: dict of pattern to values.
# A missing, zero or negative record fails.
proc gates::sweep_values {gate records names scale unit} {
    set result [dict create]
    foreach pattern [truth::patterns $gate] {
        set values {}
        foreach name $names {
            set value [dict get $records [list $name $pattern]]
            if {$value <= 0} {
                fail "[dict get $gate name] pattern $pattern: $name is $value $unit"
            }
            lappend values [expr {$value * $scale}]
        }
        dict set result $pattern $values
    }
    return $result
}

# Sweep energies: dict of pattern to {toggle hold_rise hold_fall} in fJ
proc gates::sweep_energies {gate records} {
    return [sweep_values $gate $records {toggle hold_rise hold_fall} 1e15 J]
}

# Sweep results: dict of pattern to {q_d q_s qn_d qn_s} in ps
proc gates::sweep_results {gate records} {
    return [sweep_values $gate $records {q_d q_s qn_d qn_s} 1e12 s]
}

# Slowest pattern of an output edge: {pattern delay_ps}. Q rises and QN
# falls on a pattern that sets the gate. Ties go to the first pattern.
proc gates::pick {gate sweep output edge} {
    set sets [expr {($output eq "q") == ($edge eq "rise")}]
    set column [expr {$output eq "q" ? 0 : 2}]
    set best ""
    dict for {pattern values} $sweep {
        if {[expected $gate $pattern] != $sets} continue
        set delay [lindex $values $column]
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best [list $pattern $delay]
        }
    }
    if {$best eq ""} {
        fail "[dict get $gate name]: no pattern makes $output $edge"
    }
    return $best
}

# The slowest patterns of a sweep: dict of q_rise q_fall qn_rise qn_fall
# to {pattern delay_ps}
proc gates::arc_patterns {gate sweep} {
    set result [dict create]
    foreach output {q qn} {
        foreach edge {rise fall} {
            dict set result ${output}_$edge [pick $gate $sweep $output $edge]
        }
    }
    return $result
}

# Cycles and measures of a grid transient: {patterns measures hold},
# measures {cycle node edge name}. Q's patterns come first, and QN's get
# cycles of their own only where they differ from Q's. With hold, the last
# pattern runs once more and hold is the index of that holding cycle.
proc gates::grid_plan {gate patterns {hold 0}} {
    foreach key {q_rise q_fall qn_rise qn_fall} {
        set $key [lindex [dict get $patterns $key] 0]
    }
    set zero [truth::extreme $gate 0]
    if {$qn_fall eq $q_rise && $qn_rise eq $q_fall} {
        set cycles [list $zero $q_rise $q_fall]
        set measures {{1 q rise q_rise} {1 qn fall qn_fall} {2 q fall q_fall} {2 qn rise qn_rise}}
    } else {
        set cycles [list $zero $q_rise $q_fall $qn_fall $qn_rise]
        set measures {{1 q rise q_rise} {2 q fall q_fall} {3 qn fall qn_fall} {4 qn rise qn_rise}}
    }
    if {!$hold} {
        return [list $cycles $measures ""]
    }
    return [list [concat $cycles [lindex $cycles end]] $measures [llength $cycles]]
}

# One CLK slew of a grid, every load: delays and slews of the plan's
# measures, the energy of cycles 1 and 2 and of the holding cycle
proc gates::grid_deck {gate corner netlist slew plan} {
    variable loads
    variable data_slew
    lassign $plan patterns measures hold
    set timing [timing $corner]
    set edges [edges $corner [expr {[llength $patterns] + 1}]]
    set stop [lindex $edges end]
    set edges [lrange $edges 0 end-1]
    lassign [input_sources $gate $edges [dict get $timing low] $data_slew] params sources
    set lines [head $gate $corner "CLK slew $slew ns" $netlist [lindex $loads 0]p]
    lappend lines ".param $params" [clock_source $edges [dict get $timing high] $slew] {*}$sources .control
    foreach pattern $patterns cycle [lsearch -all $patterns *] {
        lappend lines {*}[bits $gate $pattern $cycle]
    }
    foreach load $loads index [lsearch -all $loads *] {
        lappend lines "alterparam load = ${load}p" reset [tran $stop]
        foreach measure $measures {
            lassign $measure cycle node edge name
            lappend lines {*}[edge_lines $name $node $edge [lindex $edges $cycle] $slew $corner] \
                [echo ${name}_d $index ${name}_d] [echo ${name}_s $index ${name}_s]
        }
        foreach cycle {1 2} {
            set from [lindex $edges $cycle]
            set to [expr {$cycle + 1 < [llength $edges] ? [lindex $edges $cycle+1] : $stop}]
            lappend lines {*}[energy_lines energy$cycle $from $to $corner] [echo energy$cycle $index energy$cycle]
        }
        if {$hold ne ""} {
            set to [expr {$hold + 1 < [llength $edges] ? [lindex $edges $hold+1] : $stop}]
            lappend lines {*}[hold_lines [lindex $edges $hold] [dict get $timing high] $to $corner] \
                [echo hold_rise $index hold_rise] [echo hold_fall $index hold_fall]
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

proc gates::grid_records {plan} {
    variable loads
    set expected {}
    foreach index [lsearch -all $loads *] {
        foreach measure [lindex $plan 1] {
            set name [lindex $measure 3]
            lappend expected [list ${name}_d $index] [list ${name}_s $index]
        }
        lappend expected [list energy1 $index] [list energy2 $index]
        if {[lindex $plan 2] ne ""} {
            lappend expected [list hold_rise $index] [list hold_fall $index]
        }
    }
    return $expected
}

# Every pattern in one train, Q toggling each cycle: {cycles measures},
# measures {cycle pattern}. After a first cycle that clears the gate,
# patterns that set it take turns with patterns that clear it; the
# shorter list goes on with its strongest pattern, not measured.
proc gates::every_plan {gate} {
    set sets {}
    set clears {}
    foreach pattern [truth::patterns $gate] {
        if {[expected $gate $pattern]} {
            lappend sets $pattern
        } else {
            lappend clears $pattern
        }
    }
    if {[llength $sets] == 0 || [llength $clears] == 0} {
        fail "[dict get $gate name]: no pattern sets it or none clears it"
    }
    set cycles [list [truth::extreme $gate 0]]
    set measures {}
    for {set index 0} {$index < max([llength $sets], [llength $clears])} {incr index} {
        foreach list [list $sets $clears] value {1 0} {
            if {$index < [llength $list]} {
                lappend measures [list [llength $cycles] [lindex $list $index]]
                lappend cycles [lindex $list $index]
            } else {
                lappend cycles [truth::extreme $gate $value]
            }
        }
    }
    return [list $cycles $measures]
}

# One CLK slew of the train of every pattern, every load: each pattern's
# Q and QN delay and slew, as q_d, q_s, qn_d and qn_s of PATTERN_LOAD
proc gates::every_deck {gate corner netlist slew plan} {
    variable loads
    variable data_slew
    lassign $plan cycles measures
    set timing [timing $corner]
    set edges [edges $corner [expr {[llength $cycles] + 1}]]
    set stop [lindex $edges end]
    set edges [lrange $edges 0 end-1]
    lassign [input_sources $gate $edges [dict get $timing low] $data_slew] params sources
    set lines [head $gate $corner "every pattern, CLK slew $slew ns" $netlist [lindex $loads 0]p]
    lappend lines ".param $params" [clock_source $edges [dict get $timing high] $slew] {*}$sources .control
    foreach pattern $cycles cycle [lsearch -all $cycles *] {
        lappend lines {*}[bits $gate $pattern $cycle]
    }
    foreach load $loads index [lsearch -all $loads *] {
        lappend lines "alterparam load = ${load}p" reset [tran $stop]
        foreach measure $measures {
            lassign $measure cycle pattern
            lassign [expr {[expected $gate $pattern] ? {rise fall} : {fall rise}}] q qn
            lappend lines {*}[edge_lines q q $q [lindex $edges $cycle] $slew $corner] \
                {*}[edge_lines qn qn $qn [lindex $edges $cycle] $slew $corner]
            foreach vector {q_d q_s qn_d qn_s} {
                lappend lines [echo $vector ${pattern}_$index $vector]
            }
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end ""
    return [join $lines "\n"]
}

proc gates::every_records {plan} {
    variable loads
    set expected {}
    foreach index [lsearch -all $loads *] {
        foreach measure [lindex $plan 1] {
            foreach vector {q_d q_s qn_d qn_s} {
                lappend expected [list $vector [lindex $measure 1]_$index]
            }
        }
    }
    return $expected
}

# The fastest arcs: for each output edge, every pattern that is the
# fastest at some point of the grid, with its tables. every: dict of
# pattern to dict of q_d q_s qn_d qn_s to rows over CLK slew by load.
# Ties go to the first pattern. Returns dict of q_rise q_fall qn_rise
# qn_fall to a list of {pattern points delays slews}.
proc gates::fast_arcs {gate every} {
    set result [dict create]
    foreach output {q qn} {
        foreach edge {rise fall} {
            set sets [expr {($output eq "q") == ($edge eq "rise")}]
            set candidates {}
            foreach pattern [truth::patterns $gate] {
                if {[expected $gate $pattern] == $sets} {
                    if {![dict exists $every $pattern]} {
                        fail "[dict get $gate name]: no tables of pattern $pattern"
                    }
                    lappend candidates $pattern
                }
            }
            set points [dict create]
            set shape [lmap row [dict get $every [lindex $candidates 0] ${output}_d] {llength $row}]
            foreach pattern $candidates {
                if {[lmap row [dict get $every $pattern ${output}_d] {llength $row}] ne $shape
                        || [llength [lsort -unique $shape]] != 1} {
                    fail "[dict get $gate name]: pattern $pattern's $output delays are not a full grid"
                }
            }
            for {set row 0} {$row < [llength $shape]} {incr row} {
                for {set column 0} {$column < [lindex $shape $row]} {incr column} {
                    set best ""
                    foreach pattern $candidates {
                        set delay [lindex [dict get $every $pattern ${output}_d] $row $column]
                        if {![string is double -strict $delay]} {
                            fail "[dict get $gate name]: pattern $pattern's $output delay at grid point $row $column is '$delay'"
                        }
                        if {$best eq "" || $delay < $best_delay} {
                            set best $pattern
                            set best_delay $delay
                        }
                    }
                    dict incr points $best
                }
            }
            set arcs {}
            foreach pattern $candidates {
                if {[dict exists $points $pattern]} {
                    lappend arcs [list $pattern [dict get $points $pattern] \
                        [dict get $every $pattern ${output}_d] [dict get $every $pattern ${output}_s]]
                }
            }
            dict set result ${output}_$edge $arcs
        }
    }
    return $result
}

# Leakage: every state of CLK, the inputs and Q, each its own instance in
# one operating point, held by nodesets. Q differs from the inputs' value
# where they changed after the capture.
proc gates::leakage_states {gate} {
    set states {}
    foreach clock {0 1} {
        foreach pattern [truth::patterns $gate] {
            foreach q {0 1} {
                lappend states [list $clock $pattern $q]
            }
        }
    }
    return $states
}

proc gates::state_key {state} {
    lassign $state clock pattern q
    return c${clock}_${pattern}_q$q
}

proc gates::leakage_deck {gate corner netlist} {
    set name [dict get $gate name]
    set values [decks::corner $corner]
    set vdd [dict get $values vdd]
    set vnw [expr {$vdd - [dict get $values fbb]}]
    set lines [list "* $name at $corner, leakage by state; written by char/gates.tcl" \
        [decks::header $corner] ".include $netlist"]
    set measures {}
    foreach state [leakage_states $gate] index [lsearch -all [leakage_states $gate] *] {
        lassign $state clock pattern q
        set key [state_key $state]
        lappend lines "Vdd$index vdd$index 0 {vdd}" "Vnw$index vnw$index 0 {vdd-fbb}" "Vss$index vss$index 0 0" \
            "Vclk$index clk$index 0 [expr {$clock ? {{vdd}} : 0}]"
        set power "$vdd * i(vdd$index) + $vnw * i(vnw$index)"
        if {$clock} {
            append power " + $vdd * i(vclk$index)"
        }
        set nets [list clk$index]
        foreach input [inputs $gate] bit [split $pattern ""] {
            set net [truth::node $input]$index
            lappend nets $net
            lappend lines "V$net $net 0 [expr {$bit ? {{vdd}} : 0}]"
            if {$bit} {
                append power " + $vdd * i(v$net)"
            }
        }
        lappend nets q$index qn$index vdd$index vss$index vnw$index
        lappend lines "XDUT$index [join $nets { }] $name"
        set high [expr {$clock ? ($q ? {sr} : {sl}) : {sl sr}}]
        foreach node {sl sr} {
            lappend lines ".nodeset v(xdut$index.$node)=[expr {$node in $high ? $vdd : 0}]"
        }
        foreach {node level} [list lq $q lqn [expr {!$q}] q$index $q qn$index [expr {!$q}]] {
            set path [expr {[string match q* $node] ? $node : "xdut$index.$node"}]
            lappend lines ".nodeset v($path)=[expr {$level ? $vdd : 0}]"
        }
        lappend measures "let p$index = -($power)" [echo leakage $key p$index] \
            "let q$index = v(q$index)" [echo q $key q$index]
    }
    lappend lines .control op {*}$measures .endc .end ""
    return [join $lines "\n"]
}

proc gates::leakage_records {gate} {
    set expected {}
    foreach state [leakage_states $gate] {
        lappend expected [list leakage [state_key $state]] [list q [state_key $state]]
    }
    return $expected
}

# Leakage by state, pW: dict of key to {when value}. A state whose Q did
# not hold in the operating point fails.
proc gates::leakage_results {gate corner records} {
    set vdd [dict get [decks::corner $corner] vdd]
    set result [dict create]
    foreach state [leakage_states $gate] {
        lassign $state clock pattern q
        set key [state_key $state]
        set level [dict get $records [list q $key]]
        if {$q ? $level < 0.9 * $vdd : $level > 0.1 * $vdd} {
            fail "[dict get $gate name] at $corner: Q is $level V in leakage state $key"
        }
        set power [expr {[dict get $records [list leakage $key]] * 1e12}]
        if {$power <= 0} {
            fail "[dict get $gate name] at $corner: leakage $power pW in state $key"
        }
        set when [expr {$clock ? "CLK" : "!CLK"}]&[minterm $gate $pattern]&[expr {$q ? "Q" : "!Q"}]
        dict set result $key [list $when $power]
    }
    return $result
}

# Mean of the leakage states, pW
proc gates::mean_leakage {leakage} {
    set total 0.0
    dict for {key entry} $leakage {
        set total [expr {$total + [lindex $entry 1]}]
    }
    return [expr {$total / [dict size $leakage]}]
}

# Pin capacitance: after one capture, each input up and down in turn with
# CLK low, then a CLK pulse; the charge each source gives on each edge
proc gates::capacitance_deck {gate corner netlist} {
    variable clk_slews
    variable middle
    variable data_slew
    variable first_ns
    set slew [lindex $clk_slews $middle]
    set timing [timing $corner]
    set high [dict get $timing high]
    set window 0.5
    set lines [head $gate $corner "pin capacitance" $netlist 0.006p]
    set time [expr {$first_ns + $high + 0.2}]
    set ramp [decks::full_ramp $data_slew]
    set measures {}
    foreach input [inputs $gate] {
        set net [truth::node $input]
        set up $time
        set down [expr {$time + $window}]
        lappend lines "V$input $net 0 PWL(0 0 [ns $up] 0 [ns [expr {$up + $ramp}]] {vdd}\
            [ns $down] {vdd} [ns [expr {$down + $ramp}]] 0)"
        lappend measures "meas tran ${net}_rise integ i(v[string tolower $input]) from=[ns $up] to=[ns $down]" \
            "meas tran ${net}_fall integ i(v[string tolower $input]) from=[ns $down] to=[ns [expr {$down + $window}]]" \
            [echo rise $input ${net}_rise] [echo fall $input ${net}_fall]
        set time [expr {$down + $window}]
    }
    set edges [list $first_ns [expr {$time + 0.1}]]
    set edge [lindex $edges 1]
    set stop [expr {$edge + 2 * $high}]
    lappend lines [clock_source $edges $high $slew]
    lappend measures "meas tran clk_rise integ i(vclk) from=[ns $edge] to=[ns [expr {$edge + $high}]]" \
        "meas tran clk_fall integ i(vclk) from=[ns [expr {$edge + $high}]] to=[ns $stop]" \
        [echo rise CLK clk_rise] [echo fall CLK clk_fall]
    lappend lines .control [tran $stop] {*}$measures .endc .end ""
    return [join $lines "\n"]
}

proc gates::capacitance_records {gate} {
    set expected {}
    foreach pin [concat CLK [inputs $gate]] {
        lappend expected [list rise $pin] [list fall $pin]
    }
    return $expected
}

# {rise fall} capacitance of each pin, pF
proc gates::capacitance_results {gate corner records} {
    set vdd [dict get [decks::corner $corner] vdd]
    set result [dict create]
    foreach pin [concat CLK [inputs $gate]] {
        set rise [expr {-[dict get $records [list rise $pin]] / $vdd * 1e12}]
        set fall [expr {[dict get $records [list fall $pin]] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            fail "[dict get $gate name] at $corner: $pin takes $rise pF rising and $fall pF falling"
        }
        dict set result $pin [list $rise $fall]
    }
    return $result
}

# Searches in one run. A trial sets ok and its delays d1, d2 ... from x;
# the trial at the safe end gives the reference delays r1, r2 ..., then
# the unsafe end, then steps that halve the bracket. a ends on a working
# x and b on a disturbed one. With a seed {safe unsafe steps}, the
# reference is still taken at the far safe end, and the seed's bracket is
# tried and halved.
proc gates::search_lines {key trial checks safe unsafe {seed {}}} {
    variable steps
    set count $steps
    set lines {}
    foreach vector {x ok a b k safe_ok unsafe_ok reference_ok} {
        lappend lines "let $vector = 0"
    }
    for {set check 1} {$check <= $checks} {incr check} {
        lappend lines "let d$check = 0" "let r$check = 0"
    }
    lappend lines "let x = $safe" {*}$trial "let safe_ok = ok"
    for {set check 1} {$check <= $checks} {incr check} {
        lappend lines "let r$check = d$check"
    }
    if {[llength $seed] > 0} {
        lassign $seed safe unsafe count
        lappend lines "let reference_ok = safe_ok" "let x = $safe" {*}$trial "let safe_ok = ok * reference_ok"
    }
    lappend lines "let x = $unsafe" {*}$trial "let unsafe_ok = ok" \
        "let a = $safe" "let b = $unsafe" "let k = 0" "while k lt $count" \
        "let x = (a + b) / 2" {*}$trial "if ok gt 0" "let a = x" else "let b = x" end \
        "let k = k + 1" end
    foreach vector {safe_ok unsafe_ok a b} {
        lappend lines [echo $vector $key $vector]
    }
    return $lines
}

proc gates::search_records {key} {
    return [list [list safe_ok $key] [list unsafe_ok $key] [list a $key] [list b $key]]
}

# A seed's bracket around a stated value in ps, as {safe unsafe steps} in
# the search's x (data time against CLK, or CLK high)
proc gates::seed_bracket {kind value} {
    variable seed_ps
    variable seed_steps
    if {![string is double -strict $value]} {
        fail "seed '$value' is not a number of ps"
    }
    switch -- $kind {
        setup { return [list [expr {-$value - $seed_ps}] [expr {-$value + $seed_ps}] $seed_steps] }
        hold - high { return [list [expr {$value + $seed_ps}] [expr {$value - $seed_ps}] $seed_steps] }
        default { fail "no seed bracket for '$kind'" }
    }
}

# 1 where both ends of a search's bracket behaved
proc gates::bracket_held {records key} {
    return [expr {[dict get $records [list safe_ok $key]] > 0 && [dict get $records [list unsafe_ok $key]] <= 0}]
}

# {works disturbed} of a search, or a failure when an end of the bracket
# did not behave as that end must
proc gates::search_result {records key what} {
    if {[dict get $records [list safe_ok $key]] <= 0} {
        fail "$what: disturbed at the safe end of the bracket"
    }
    if {[dict get $records [list unsafe_ok $key]] > 0} {
        fail "$what: still works at the unsafe end of the bracket"
    }
    return [list [dict get $records [list a $key]] [dict get $records [list b $key]]]
}

# Checks of one output edge after edge, to the end time: the output has
# switched, stays past the crossing, and its delay from clock (ns) is
# pushed out by at most pushout. Sets ok to 0 on a miss and d<check>.
proc gates::check_lines {check node edge after clock end corner} {
    variable pushout
    set levels [levels $corner]
    set name ${node}_$check
    set lines [list "meas tran ${name}_end find v($node) at=[ns $end]"]
    if {$edge eq "rise"} {
        lappend lines "if ${name}_end lt [dict get $levels high]" "let ok = 0" end
        set stay [list "meas tran ${name}_least min v($node) from=\$&${name}_t to=[ns $end]" \
            "if ${name}_least lt [dict get $levels low]" "let ok = 0" end]
    } else {
        lappend lines "if ${name}_end gt [dict get $levels low]" "let ok = 0" end
        set stay [list "meas tran ${name}_least max v($node) from=\$&${name}_t to=[ns $end]" \
            "if ${name}_least gt [dict get $levels high]" "let ok = 0" end]
    }
    lappend lines "if ok gt 0" \
        "meas tran ${name}_t when v($node)=[dict get $levels mid] $edge=1 td=[ns $after]" \
        {*}$stay "let d$check = ${name}_t - [ns $clock]" \
        "if r$check gt 0" "if d$check gt r$check * [expr {1 + $pushout}]" "let ok = 0" end end end
    return $lines
}

# A pattern string from the values of each input
proc gates::pattern_of {gate values} {
    set pattern ""
    foreach input [inputs $gate] {
        if {![dict exists $values $input]} {
            fail "no value for input $input"
        }
        append pattern [dict get $values $input]
    }
    return $pattern
}

# Setup or hold search of inputs that move together on one data edge,
# side the values of the others. x is the data's 50% time less CLK's, ps.
proc gates::constraint_deck {gate corner netlist key moving side kind edge {header ""} {seed {}}} {
    lassign [constraint_parts $gate $corner $netlist $moving $side $kind $edge $header] lines trial safe unsafe
    lappend lines .control {*}[search_lines $key $trial 2 $safe $unsafe $seed] .endc .end ""
    return [join $lines "\n"]
}

# A constraint deck's parts: {lines trial safe unsafe}, the deck up to its
# control, one trial at x, and the whole bracket's ends
proc gates::constraint_parts {gate corner netlist moving side kind edge {header ""}} {
    variable clk_slews
    variable loads
    variable middle
    variable data_slew
    variable data_bracket_ps
    set slew [lindex $clk_slews $middle]
    set timing [timing $corner]
    set high [dict get $timing high]
    set low [dict get $timing low]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set after [expr {!$before}]
    set from $side
    set to $side
    foreach input $moving {
        dict set from $input $before
        dict set to $input $after
    }
    set first [pattern_of $gate $from]
    set second [pattern_of $gate $to]
    if {[expected $gate $first] == [expected $gate $second]} {
        fail "[dict get $gate name]: moving [join $moving {, }] from $first to $second leaves Q as it is"
    }
    # setup: the old data captured, the new data late; hold: the new data
    # captured, the old data at the edge and the new data again after it
    if {$kind eq "setup"} {
        lassign [list $first $first [expected $gate $second]] init held value
        lassign $data_bracket_ps safe unsafe
    } else {
        lassign [list $second $first [expected $gate $first]] init held value
        lassign [lreverse $data_bracket_ps] safe unsafe
    }
    set edges [edges $corner 2]
    set edge_time [lindex $edges 1]
    set clock [expr {$edge_time + [decks::full_ramp $slew] / 2.0}]
    set ramp [decks::full_ramp $data_slew]
    set change [expr {$edge_time - $low / 2.0}]
    set end [expr {$edge_time + $high - 0.05}]
    set lines [head $gate $corner "$kind of [join $moving {, }] [expr {$edge eq "rise" ? "rising" : "falling"}]" \
        $netlist [lindex $loads $middle]p $header]
    lappend lines ".param tx=0" [clock_source $edges $high $slew]
    foreach input [inputs $gate] start [split $init ""] middle_bit [split $held ""] {
        set net [truth::node $input]
        set points [list 0 [expr {$start ? "{vdd}" : 0}] [ns $change] [expr {$start ? "{vdd}" : 0}] \
            [ns [expr {$change + $ramp}]] [expr {$middle_bit ? "{vdd}" : 0}]]
        if {$input in $moving} {
            lappend points "{${clock}n + tx - [expr {$ramp / 2.0}]n}" [expr {$middle_bit ? "{vdd}" : 0}] \
                "{${clock}n + tx + [expr {$ramp / 2.0}]n}" [expr {$after ? "{vdd}" : 0}]
        }
        lappend lines "V$input $net 0 PWL([join $points { }])"
    }
    lassign [expr {$value ? {rise fall} : {fall rise}}] q qn
    set trial [list "let xs = x * 1e-12" "alterparam tx = \$&xs" reset [tran [expr {$end + 0.05}]] "let ok = 1"]
    lappend trial {*}[check_lines 1 q $q $edge_time $clock $end $corner] \
        {*}[check_lines 2 qn $qn $edge_time $clock $end $corner] "destroy all"
    return [list $lines $trial $safe $unsafe]
}

# The constraint in ps from a search's working x
proc gates::constraint_value {kind works} {
    return [expr {$kind eq "setup" ? -$works : $works}]
}

# Shortest CLK high at a CLK slew: the slowest pattern that sets the
# gate, then the slowest that clears it, both with CLK high for x ps at 50%
proc gates::high_deck {gate corner netlist key patterns {seed {}} {slew ""}} {
    variable clk_slews
    variable loads
    variable middle
    variable data_slew
    variable high_bracket_ps
    if {$slew eq ""} {
        set slew [lindex $clk_slews $middle]
    }
    set timing [timing $corner]
    set cycles [list [truth::extreme $gate 0] [lindex [dict get $patterns q_rise] 0] \
        [lindex [dict get $patterns q_fall] 0]]
    set edges [edges $corner 4]
    set stop [lindex $edges 3]
    set edges [lrange $edges 0 2]
    lassign [input_sources $gate $edges [dict get $timing low] $data_slew] params sources
    set lines [head $gate $corner "shortest CLK high at CLK slew $slew ns" $netlist [lindex $loads $middle]p]
    set ramp [decks::full_ramp $slew]
    set period [format %.6ge-9 [period $corner]]
    set train [list [list [format %.6ge-9 [dict get $timing high]] [format %.6ge-9 [dict get $timing low]]] \
        [list th "$period - th"] [list th "$period - th"]]
    set points [train_points [expr {[lindex $edges 0] + $ramp / 2.0}] $train $ramp]
    lappend lines ".param $params th=1n" "VCLK clk 0 PWL([join $points { }])" {*}$sources
    set trial [list "let xs = x * 1e-12" "alterparam th = \$&xs" reset [tran $stop] "let ok = 1"]
    set check 0
    foreach cycle {1 2} q {rise fall} qn {fall rise} {
        set edge [lindex $edges $cycle]
        set clock [expr {$edge + $ramp / 2.0}]
        set end [expr {($cycle < 2 ? [lindex $edges $cycle+1] : $stop) - 0.05}]
        lappend trial {*}[check_lines [incr check] q $q $edge $clock $end $corner] \
            {*}[check_lines [incr check] qn $qn $edge $clock $end $corner]
    }
    lappend trial "destroy all"
    lappend lines .control {*}[bits $gate [lindex $cycles 0] 0] {*}[bits $gate [lindex $cycles 1] 1] \
        {*}[bits $gate [lindex $cycles 2] 2] \
        {*}[search_lines $key $trial 4 [lindex $high_bracket_ps 1] [lindex $high_bracket_ps 0] $seed] .endc .end ""
    return [join $lines "\n"]
}

# Shortest CLK low: the zero-offset truth table after both histories, on
# the truth-table bench's clock, with CLK low k grid steps. k = 0 is taken
# to fail, k = low_top must pass, then bisection on k. Records the table's
# errors at the top and the least passing k.
#
# Each cycle is read one step before the next rising edge, where the bench
# reads its table. A sample at the end of CLK high came before the slowest
# output of a gate with no input conducting at sum T - 1: TLDFF's QN after
# D = 0 read 0.58 V there at typ_1p20V_25C.
proc gates::low_deck {gate corner netlist key} {
    variable low_grid_ps
    variable low_top
    variable low_steps
    set timing [truth::timing $corner [expr {$low_top * $low_grid_ps}]]
    set high [dict get $timing high]
    set ramp $truth::ramp_ps
    set first $truth::first_edge_ps
    set cycles [truth::sequence $gate]
    set count [llength $cycles]

    set points [list 0 0]
    for {set index 0} {$index < $count} {incr index} {
        set edge [low_edge $first $high $index]
        lappend points "{$edge}" 0 "{$edge + ${ramp}p}" "{vdd}" "{$edge + ${high}p}" "{vdd}" \
            "{$edge + [expr {$high + $ramp}]p}" 0
    }
    set inputs [list "VCLK clk 0 PWL([join $points { }])"]
    foreach input [inputs $gate] position [lsearch -all [inputs $gate] *] {
        set levels [lmap pattern $cycles {expr {[string index $pattern $position] ? "{vdd}" : 0}}]
        set points [list 0 [lindex $levels 0]]
        for {set index 1} {$index < $count} {incr index} {
            set change "[low_edge $first $high [expr {$index - 1}]] + [expr {$high / 2}]p"
            lappend points "{$change}" [lindex $levels $index-1] "{$change + ${ramp}p}" [lindex $levels $index]
        }
        lappend inputs "V$input [truth::node $input] 0 PWL([join $points { }])"
    }

    set trial [list "let lv = k * ${low_grid_ps}e-12" "alterparam lowp = \$&lv" reset \
        "let stop = ${first}e-12 + $count * (${high}e-12 + lv)" "tran ${truth::step_ps}p \$&stop" "let errors = 0"]
    set vdd [dict get [decks::corner $corner] vdd]
    set low_level [expr {$truth::level_share * $vdd}]
    set high_level [expr {(1 - $truth::level_share) * $vdd}]
    foreach pattern $cycles index [lsearch -all $cycles *] {
        lappend trial "let at = ${first}e-12 + [expr {$index + 1}] * (${high}e-12 + lv) - ${truth::step_ps}e-12" \
            "meas tran q$index find v(q) at=\$&at" "meas tran qn$index find v(qn) at=\$&at"
        if {[expected $gate $pattern]} {
            lappend trial "if q$index lt $high_level" "let errors = errors + 1" end \
                "if qn$index gt $low_level" "let errors = errors + 1" end
        } else {
            lappend trial "if q$index gt $low_level" "let errors = errors + 1" end \
                "if qn$index lt $high_level" "let errors = errors + 1" end
        }
    }
    lappend trial "destroy all"

    set lines [list [truth::title $gate "shortest CLK low at $corner"] [decks::header $corner] \
        ".include $netlist" ".param lowp=[expr {$low_top * $low_grid_ps}]p" \
        [truth::circuit $gate [dict get $gate name] [truth::connections $gate] $inputs] .control]
    foreach vector {k lv stop at errors top_errors lo hi n} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let k = $low_top" {*}$trial "let top_errors = errors" "let lo = 0" "let hi = $low_top" \
        "let n = 0" "while n lt $low_steps" "let k = floor((lo + hi) / 2)" {*}$trial \
        "if errors eq 0" "let hi = k" else "let lo = k" end "let n = n + 1" end \
        [echo top_errors $key top_errors] [echo lo $key lo] [echo hi $key hi] .endc .end ""
    return [join $lines "\n"]
}

# CLK high and low together: the walk of every ordered pair of patterns on
# straight CLK ramps of slew ns, after a lead cycle, with CLK high high ps
# and CLK low base ps, both k grid steps longer. Finds the least k in 0 ..
# walk_top at which every capture is right: a seed k is tried with the step
# below it, and where that does not settle it, k = walk_top must pass and
# bisection follows. Records the walk's errors at the top (0 where the seed
# settled it), lo and hi.
proc gates::walk_deck {gate corner netlist key walk high slew read base {seed ""}} {
    variable low_grid_ps
    variable walk_top
    variable walk_first_ns
    variable loads
    variable middle
    variable step_ps
    variable max_step_ps
    set count [llength $walk]
    set ramp [decks::full_ramp $slew]
    set lines [head $gate $corner "CLK high and low of every pattern pair at CLK slew $slew ns" \
        $netlist [lindex $loads $middle]p]
    set top [expr {$walk_top * $low_grid_ps}]
    lappend lines ".param th=[expr {$high + $top}]p tl=[expr {$base + $top}]p" \
        {*}[walk_sources $gate $corner $walk $walk_first_ns th tl $ramp]
    set timing [timing $corner]
    set stop [expr {$walk_first_ns + [dict get $timing high] + [dict get $timing low] + $read + 0.05}]
    set trial [list "let hv = ([format %g $high] + k * $low_grid_ps) * 1e-12" "alterparam th = \$&hv" \
        "let lv = ([format %g $base] + k * $low_grid_ps) * 1e-12" "alterparam tl = \$&lv" reset \
        "let stop = [format %.6ge-9 $stop] + $count * (hv + lv)" "tran ${step_ps}p \$&stop 0 ${max_step_ps}p" \
        {*}[walk_checks $gate $walk [walk_reads $corner $count $walk_first_ns hv lv $read] $corner] "destroy all"]

    lappend lines .control
    foreach vector {k hv lv stop at wq wqn wrong errors top_errors lo hi n settled} {
        lappend lines "let $vector = 0"
    }
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 0 || $seed > $walk_top} {
            fail "walk seed '$seed' is not a step from 0 to $walk_top"
        }
        lappend lines "let k = $seed" {*}$trial "if errors eq 0"
        if {$seed == 0} {
            lappend lines "let settled = 1" "let lo = -1" "let hi = 0"
        } else {
            lappend lines "let k = [expr {$seed - 1}]" {*}$trial "if errors gt 0" "let settled = 1" \
                "let lo = [expr {$seed - 1}]" "let hi = $seed" end
        }
        lappend lines end
    }
    set steps [expr {int(ceil(log($walk_top + 1) / log(2)))}]
    lappend lines "if settled eq 0" "let k = $walk_top" {*}$trial "let top_errors = errors" "let lo = -1" \
        "let hi = $walk_top" "let n = 0" "while n lt $steps" "let k = floor((lo + hi) / 2)" {*}$trial \
        "if errors eq 0" "let hi = k" else "let lo = k" end "let n = n + 1" end end \
        [echo top_errors $key top_errors] [echo lo $key lo] [echo hi $key hi] [echo settled $key settled] .endc .end ""
    return [join $lines "\n"]
}

proc gates::walk_records {key} {
    return [list [list top_errors $key] [list lo $key] [list hi $key] [list settled $key]]
}

# The least passing step of a walk search
proc gates::walk_result {records key what} {
    variable low_grid_ps
    if {[dict get $records [list settled $key]] == 0 && [dict get $records [list top_errors $key]] != 0} {
        fail "$what: the walk still has [dict get $records [list top_errors $key]] wrong captures at the top of the search"
    }
    set lo [dict get $records [list lo $key]]
    set hi [dict get $records [list hi $key]]
    if {$hi - $lo != 1} {
        fail "$what: the walk search ended undecided between $lo and $hi grid steps"
    }
    return [expr {int(round($hi))}]
}

# Transients of a walk search
proc gates::walk_transients {records key seed} {
    variable walk_top
    set count [expr {$seed eq "" ? 0 : ($seed == 0 ? 1 : 2)}]
    if {[dict get $records [list settled $key]] == 0} {
        incr count [expr {1 + int(ceil(log($walk_top + 1) / log(2)))}]
    }
    return $count
}

proc gates::low_records {key} {
    return [list [list top_errors $key] [list lo $key] [list hi $key]]
}

# Edge of the zero-offset table, ps: the least passing grid step
proc gates::low_result {records key what} {
    variable low_grid_ps
    if {[dict get $records [list top_errors $key]] != 0} {
        fail "$what: the truth table still has [dict get $records [list top_errors $key]] errors at the top of the CLK low search"
    }
    set lo [dict get $records [list lo $key]]
    set hi [dict get $records [list hi $key]]
    if {$hi - $lo != 1} {
        fail "$what: the CLK low search ended undecided between $lo and $hi grid steps"
    }
    return [expr {int(round($hi * $low_grid_ps))}]
}

# Stated CLK low: the least 10 ps step at or above the zero-offset edge
# at which every truth-table row holds. Every pattern is tried at the edge.
# Where rows fail, the failing patterns alone are searched by halving
# between the last failing step and the corner's clk_low_ps (or the top of
# the grid, where they fail there too), and the step found is tried again
# with every pattern. The pattern "table" stands for the zero-offset table.
# A seed, the value stated before, is tried first, one step below it and
# then at it, with every pattern. Where it no longer holds the search goes
# on from what those trials showed.
# State: edge promise top seed lo hi hi_full patterns tried next stated,
# next being {low full|partial}.
proc gates::low_start {edge promise top {seed ""}} {
    variable low_grid_ps
    foreach {name value} [list edge $edge "clk_low_ps" $promise top $top] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "CLK low search: $name '$value' is not a positive number of ps"
        }
    }
    if {$edge > $top} {
        fail "CLK low search: the edge $edge ps lies past the top $top ps"
    }
    if {$seed ne "" && (![string is double -strict $seed] || $seed > $top)} {
        fail "CLK low search: seed '$seed' is not a number of ps up to the top"
    }
    set first $edge
    if {$seed ne "" && $seed > $edge} {
        set first [expr {$seed - $low_grid_ps}]
    }
    return [dict create edge $edge promise $promise top $top seed $seed lo [expr {$edge - $low_grid_ps}] \
        hi "" hi_full 0 \
        patterns {} tried {} next [list $first full] stated ""]
}

# The state after the trial of next, whose failing patterns are given
proc gates::low_advance {state failing} {
    variable low_grid_ps
    lassign [dict get $state next] low kind
    dict set state tried $low $failing
    set patterns [dict get $state patterns]
    if {[llength $failing] == 0} {
        dict set state hi $low
        dict set state hi_full [expr {$kind eq "full"}]
        if {$kind eq "full" && [dict get $state lo] == $low - $low_grid_ps} {
            dict set state stated $low
            dict set state next ""
            return $state
        }
    } else {
        if {$low >= [dict get $state top]} {
            fail "CLK low search: [join $failing {, }] still fail at the top, $low ps"
        }
        set new 0
        foreach pattern $failing {
            if {$pattern ni $patterns} {
                lappend patterns $pattern
                set new 1
            }
        }
        dict set state patterns $patterns
        dict set state lo $low
        # a pass of fewer patterns says nothing of new ones
        set hi [dict get $state hi]
        if {$hi ne "" && (($new && ![dict get $state hi_full]) || $hi <= $low)} {
            dict set state hi ""
        }
    }

    # every pattern where none has failed yet
    set lo [dict get $state lo]
    set hi [dict get $state hi]
    set seed [dict get $state seed]
    set kind [expr {[llength $patterns] ? "partial" : "full"}]
    if {$hi eq ""} {
        set promise [expr {$low_grid_ps * int(ceil([dict get $state promise] / double($low_grid_ps)))}]
        if {$seed ne "" && $seed > $lo && ![dict exists $state tried $seed]} {
            dict set state next [list $seed full]
        } elseif {$promise > $lo && $promise < [dict get $state top]} {
            dict set state next [list $promise $kind]
        } else {
            dict set state next [list [dict get $state top] $kind]
        }
    } elseif {$hi - $lo > $low_grid_ps} {
        set steps [expr {int(round(($hi - $lo) / double($low_grid_ps)))}]
        dict set state next [list [expr {$lo + $low_grid_ps * ($steps / 2)}] $kind]
    } else {
        dict set state next [list $hi full]
    }
    return $state
}

# Patterns that fail a row: each pattern's extracted margin against the
# row of its sum, and its ratio to the schematic margin of its weight
# class. Only the least-ratio pattern of each class is kept, because the
# rest of the class follows it. limits: errors (greatest), margin_T and
# margin_Tm1 (V) and ratio (least). errors is "" where the table was not
# run.
proc gates::low_failing {gate limits errors schematic extracted} {
    set failing {}
    if {$errors ne "" && $errors > [dict get $limits errors]} {
        lappend failing table
    }
    set first [dict create]
    dict for {representative members} [truth::representatives $gate] {
        foreach pattern $members {
            dict set first $pattern $representative
        }
    }
    dict for {pattern trials} $extracted {
        if {![dict exists $first $pattern]} {
            fail "[dict get $gate name]: pattern $pattern is not searched"
        }
    }
    set least [dict create]
    foreach pattern [truth::patterns $gate] {
        if {![dict exists $extracted $pattern]} continue
        set representative [dict get $first $pattern]
        if {![dict exists $schematic $representative]} {
            fail "[dict get $gate name]: no schematic search for $pattern"
        }
        set margin [truth::margin [dict get $extracted $pattern]]
        lassign [truth::ratio [truth::margin [dict get $schematic $representative]] $margin] ratio
        set floor [dict get $limits margin_[truth::class $gate $pattern]]
        if {[lindex $margin 0] >= $floor && $ratio >= [dict get $limits ratio]} continue
        if {![dict exists $least $representative] || $ratio < [lindex [dict get $least $representative] 1]} {
            dict set least $representative [list $pattern $ratio]
        }
    }
    set picked [lmap entry [dict values $least] {lindex $entry 0}]
    foreach pattern [truth::patterns $gate] {
        if {$pattern in $picked} {
            lappend failing $pattern
        }
    }
    return $failing
}

# What a trial of kind tries: every searched pattern and the table, or the
# failing patterns alone
proc gates::low_patterns {gate kind patterns} {
    if {$kind eq "full"} {
        return [concat table [truth::searched $gate]]
    }
    return $patterns
}

# The first pattern of each weight class that patterns touch
proc gates::low_representatives {gate patterns} {
    set result {}
    dict for {representative members} [truth::representatives $gate] {
        foreach pattern $members {
            if {$pattern in $patterns} {
                lappend result $representative
                break
            }
        }
    }
    return $result
}

# The truth-table bench's decks at CLK low low: {schematic DECK table DECK},
# each where patterns need it. paths: header, extracted netlist, schematic
# renamed NAME_schematic. With seeds, the schematic margins of the classes
# at the last step, the schematic search starts from them as the extracted
# one does.
proc gates::low_first_decks {gate corner low patterns paths {seeds {}}} {
    lassign $paths header netlist schematic
    set name [dict get $gate name]
    set timing [truth::timing $corner $low]
    set connections [truth::connections $gate]
    set decks {}
    set representatives [low_representatives $gate $patterns]
    if {[llength $representatives] > 0} {
        set seeded {}
        foreach representative $representatives {
            if {![dict exists $seeds $representative]} {
                set seeded {}
                break
            }
            dict set seeded $representative [dict get $seeds $representative]
        }
        lappend decks schematic [truth::margin_deck $gate $header $schematic ${name}_schematic $connections \
            $timing [dict get [decks::corner $corner] vdd] $representatives $seeded]
    }
    if {"table" in $patterns} {
        lappend decks table [truth::table_deck $gate $header $netlist $name $connections $timing]
    }
    return $decks
}

# The extracted search of the searched patterns, seeded by the schematic
# trials of their classes, or "" where there is none
proc gates::low_extracted_deck {gate corner low patterns paths schematic} {
    lassign $paths header netlist
    set searched [lsearch -all -inline -exact -not $patterns table]
    if {[llength $searched] == 0} {
        return ""
    }
    set seeds [dict create]
    dict for {representative members} [truth::representatives $gate] {
        foreach pattern $members {
            if {$pattern in $searched} {
                dict set seeds $pattern [truth::margin [dict get $schematic $representative]]
            }
        }
    }
    return [truth::margin_deck $gate $header $netlist [dict get $gate name] \
        [truth::connections $gate] [truth::timing $corner $low] \
        [dict get [decks::corner $corner] vdd] $searched $seeds]
}

# The limits of a gate's truth-table rows, margins in V
proc gates::row_limits {name rows} {
    set limits [dict create]
    foreach {key figure bound scale} {errors errors max 1 margin_T margin_T_mV min 1e-3
            margin_Tm1 margin_Tm1_mV min 1e-3 ratio margin_ratio min 1} {
        set found {}
        foreach row $rows {
            if {[dict exists $row figure] && [dict get $row figure] eq "truth_$name.$figure"} {
                lappend found $row
            }
        }
        if {[llength $found] != 1 || ![dict exists [lindex $found 0] $bound]} {
            fail "$name: [llength $found] rows with a $bound on truth_$name.$figure, expected one"
        }
        set value [dict get [lindex $found 0] $bound]
        if {![string is double -strict $value]} {
            fail "$name: the $bound of truth_$name.$figure is '$value'"
        }
        dict set limits $key [expr {$value * $scale}]
    }
    return $limits
}

# Rising edge of cycle index, as an expression of the parameter lowp
proc gates::low_edge {first high index} {
    return "${first}p + $index * (${high}p + lowp)"
}

# Liberty

proc gates::templates {} {
    variable clk_slews
    variable loads
    variable middle
    variable data_slew
    return [concat \
        [liberty::group 0 "lu_table_template (gate_delay)" [list \
            "variable_1 : input_net_transition;" "variable_2 : total_output_net_capacitance;" \
            "index_1 ([liberty::quoted_list $clk_slews]);" "index_2 ([liberty::quoted_list $loads]);"]] \
        [liberty::group 0 "power_lut_template (gate_energy)" [list \
            "variable_1 : input_transition_time;" "variable_2 : total_output_net_capacitance;" \
            "index_1 ([liberty::quoted_list $clk_slews]);" "index_2 ([liberty::quoted_list $loads]);"]] \
        [liberty::group 0 "power_lut_template (gate_clock_energy)" [list \
            "variable_1 : input_transition_time;" "index_1 ([liberty::quoted_list $clk_slews]);"]] \
        [liberty::group 0 "lu_table_template (gate_pulse)" [list \
            "variable_1 : constrained_pin_transition;" "index_1 ([liberty::quoted_list [pulse_slews]]);"]] \
        [liberty::group 0 "lu_table_template (gate_constraint)" [list \
            "variable_1 : related_pin_transition;" "variable_2 : constrained_pin_transition;" \
            "index_1 (\"[liberty::number [lindex $clk_slews $middle]]\");" \
            "index_2 (\"[liberty::number $data_slew]\");"]]]
}

# The CLK slews of the pulse-width tables
proc gates::pulse_slews {} {
    variable clk_slews
    variable clk_max_transition
    return [lmap slew $clk_slews {expr {$slew <= $clk_max_transition ? $slew : [continue]}}]
}

# CLK pulse widths over CLK slew, ps in, ns out
proc gates::pulse_table {kind slews widths} {
    if {$slews ne [pulse_slews] || [llength $widths] != [llength $slews]} {
        fail "$kind: pulse widths at slews {$slews}, expected one at each of {[pulse_slews]}"
    }
    return [liberty::group 0 "$kind (gate_pulse)" [list "index_1 ([liberty::quoted_list $slews]);" \
        "values ([liberty::quoted_list [lmap width $widths {expr {$width / 1000.0}}]]);"]]
}

proc gates::constraint {kind value} {
    return [liberty::group 0 "$kind (gate_constraint)" [list "values (\"[liberty::number $value]\");"]]
}

# Timing group of an output: tables is a list of {kind rows}
proc gates::arc {when tables} {
    set body [list "related_pin : \"CLK\";" "timing_sense : non_unate;" "timing_type : rising_edge;"]
    if {$when ne ""} {
        lappend body "when : \"$when\";" "sdf_cond : \"$when\";"
    }
    foreach table $tables {
        lassign $table kind rows
        lappend body {*}[liberty::table_group $kind gate_delay $rows]
    }
    return [liberty::group 0 "timing ()" $body]
}

# The cell. figures: area, leakage {key {when pW}}, capacitance {pin {rise
# fall}} pF, slow {arc {delay slew}} with arcs q_rise ... and tables in ns,
# fast {arc {{pattern points delay slew} ...}} from gates::fast_arcs,
# energy {rise fall} pJ, clock_energy {rise fall} rows over CLK slew in
# pJ, constraints {input {{side setup_rise setup_fall hold_rise
# hold_fall} ...}} ps, one entry for each side state in which the input
# decides, pulse {slews highs lows}, slews ns and widths ps
proc gates::liberty_cell {gate figures} {
    variable clk_slews
    variable loads
    set name [dict get $gate name]
    set leakage [dict get $figures leakage]
    set body [list "area : [liberty::number [dict get $figures area]];" \
        "cell_leakage_power : [liberty::number [mean_leakage $leakage]];"]
    dict for {key entry} $leakage {
        lassign $entry when value
        lappend body {*}[liberty::group 0 "leakage_power ()" [list "when : \"$when\";" "value : [liberty::number $value];"]]
    }
    lappend body {*}[liberty::pg_pins]
    lappend body {*}[liberty::group 0 "ff (IQ, IQN)" [list "clocked_on : \"CLK\";" "next_state : \"[next_state $gate]\";"]]

    set capacitance [dict get $figures capacitance]
    lassign [dict get $figures pulse] slews high low
    lassign [dict get $capacitance CLK] rise fall
    lappend body {*}[liberty::group 0 "pin (CLK)" [concat [list "direction : input;" "clock : true;" \
        "related_power_pin : VDD;" "related_ground_pin : VSS;" \
        "capacitance : [liberty::number [liberty::greater $rise $fall]];" \
        "rise_capacitance : [liberty::number $rise];" "fall_capacitance : [liberty::number $fall];" \
        "max_transition : [liberty::number $gates::clk_max_transition];"] \
        [liberty::group 0 "timing ()" [concat [list "related_pin : \"CLK\";" "timing_type : min_pulse_width;"] \
            [pulse_table rise_constraint $slews $high] [pulse_table fall_constraint $slews $low]]] \
        [clock_power $gate [dict get $figures clock_energy]]]]

    foreach input [inputs $gate] {
        lassign [dict get $capacitance $input] rise fall
        set groups {}
        foreach entry [dict get $figures constraints $input] {
            lassign $entry side setup_rise setup_fall hold_rise hold_fall
            # a one-input gate has no other input, so no condition
            set when [side_when $gate $side]
            set condition {}
            if {$when ne ""} {
                set condition [list "when : \"$when\";" "sdf_cond : \"$when\";"]
            }
            foreach type {setup_rising hold_rising} values [list [list $setup_rise $setup_fall] [list $hold_rise $hold_fall]] {
                lappend groups {*}[liberty::group 0 "timing ()" [concat [list "related_pin : \"CLK\";" \
                    "timing_type : $type;"] $condition \
                    [constraint rise_constraint [expr {[lindex $values 0] / 1000.0}]] \
                    [constraint fall_constraint [expr {[lindex $values 1] / 1000.0}]]]]
            }
        }
        lappend body {*}[liberty::group 0 "pin ($input)" [concat [list "direction : input;" \
            "related_power_pin : VDD;" "related_ground_pin : VSS;" \
            "capacitance : [liberty::number [liberty::greater $rise $fall]];" \
            "rise_capacitance : [liberty::number $rise];" "fall_capacitance : [liberty::number $fall];"] $groups]]
    }

    foreach output {Q QN} function {IQ IQN} {
        set key [string tolower $output]
        set slow [dict get $figures slow]
        set groups [arc "" [list \
            [list cell_rise [lindex [dict get $slow ${key}_rise] 0]] \
            [list rise_transition [lindex [dict get $slow ${key}_rise] 1]] \
            [list cell_fall [lindex [dict get $slow ${key}_fall] 0]] \
            [list fall_transition [lindex [dict get $slow ${key}_fall] 1]]]]
        foreach edge {rise fall} {
            foreach entry [dict get $figures fast ${key}_$edge] {
                lassign $entry pattern points delays slews
                lappend groups {*}[arc [minterm $gate $pattern] [list \
                    [list cell_$edge $delays] [list ${edge}_transition $slews]]]
            }
        }
        if {$output eq "Q"} {
            lassign [dict get $figures energy] rise fall
            lappend groups {*}[liberty::group 0 "internal_power ()" [concat [list "related_pin : \"CLK\";"] \
                [liberty::table_group rise_power gate_energy $rise] [liberty::table_group fall_power gate_energy $fall]]]
        }
        lappend body {*}[liberty::group 0 "pin ($output)" [concat [list "direction : output;" \
            "function : \"$function\";" "related_power_pin : VDD;" "related_ground_pin : VSS;" \
            "max_capacitance : [liberty::number [lindex $loads end]];"] $groups]]
    }
    return [liberty::group 0 "cell ($name)" $body]
}

# A cycle in which Q holds costs nearly as much as one in which it
# toggles, and Q's table already holds the toggling cycle, so CLK carries
# only the holding cycle, under a condition that is false whenever Q
# toggles
proc gates::clock_power {gate energy} {
    lassign $energy rise fall
    return [liberty::group 0 "internal_power ()" [concat [list "when : \"[hold_when $gate]\";"] \
        [liberty::table_group rise_power gate_clock_energy [list $rise]] \
        [liberty::table_group fall_power gate_clock_energy [list $fall]]]]
}

# Q equals the next state
proc gates::hold_when {gate} {
    set next [next_state $gate]
    return "(Q&($next))|(!Q&!($next))"
}

# The other inputs' values of a side state such as x10
proc gates::side_values {gate input side} {
    set values [dict create]
    foreach other [inputs $gate] bit [split $side ""] {
        if {$other ne $input} {
            dict set values $other $bit
        }
    }
    return $values
}

# Liberty condition of a side state: the other inputs' values
proc gates::side_when {gate side} {
    set position [string first x $side]
    if {$position < 0 || [string length $side] != [llength [inputs $gate]]} {
        fail "side state '$side' does not fit [dict get $gate name]"
    }
    return [minterm $gate [string replace $side $position $position 0] [list [lindex [inputs $gate] $position]]]
}
