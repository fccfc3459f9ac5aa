# Sequential characterisation of the threshold gates, and the joint bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root char char.tcl]
source [file join $::tlsynth::root char verilog.tcl]
source [file join $::tlsynth::root benches joint.tcl]

set ::gates_tlmaj3 [file join $::tlsynth::root spice TLMAJ3.spice]

proc gates_case {name} {
    return [file join $::cases gates $name]
}

proc gates_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [string match $pattern $message]]
}

# Sweep of a gate from delays: dict pattern -> {q_d q_s qn_d qn_s}
proc gates_sweep {gate delays} {
    set sweep [dict create]
    foreach pattern [truth::patterns $gate] delay $delays {
        dict set sweep $pattern [list $delay 40 [expr {$delay + 50}] 40]
    }
    return $sweep
}

# Function

test gates-1.1 {next_state is the prime implicants, K negated} -body {
    list [gates::next_state [gates::gate TLMAJ3]] [gates::next_state [gates::gate TLSUM]]
} -result {(B&C)|(A&C)|(A&B) (C&!K)|(B&!K)|(A&!K)|(A&B&C)}

test gates-1.2 {a minterm and a side state as Liberty conditions} -body {
    set gate [gates::gate TLSUM]
    list [gates::minterm $gate 0110] [gates::side_when $gate x111] [gates::side_when $gate 011x]
} -result {!A&B&C&!K B&C&K !A&B&C}

test gates-1.3 {a side state that does not fit the gate fails} -body {
    set gate [gates::gate TLMAJ3]
    list [gates_fails {gates::side_when $gate 0011} {*does not fit*}] \
        [gates_fails {gates::side_when $gate 011} {*does not fit*}]
} -result {{1 1} {1 1}}

# Slowest patterns

test gates-2.1 {slowest Q rise, unequal delays in both orders} -body {
    set gate [gates::gate TLMAJ3]
    set first [gates_sweep $gate {200 210 212 300 211 290 280 250}]
    set second [gates_sweep $gate {200 210 212 280 211 290 300 250}]
    list [gates::pick $gate $first q rise] [gates::pick $gate $second q rise]
} -result {{011 300} {110 300}}

test gates-2.2 {Q fall picks only patterns that clear the gate, QN its own column} -body {
    set gate [gates::gate TLMAJ3]
    set sweep [gates_sweep $gate {200 215 212 300 211 290 280 250}]
    list [gates::pick $gate $sweep q fall] [gates::pick $gate $sweep qn rise] [gates::pick $gate $sweep qn fall]
} -result {{001 215} {001 265} {011 350}}

test gates-2.3 {equal delays go to the first pattern} -body {
    set gate [gates::gate TLMAJ3]
    gates::pick $gate [gates_sweep $gate {200 210 210 290 210 290 290 250}] q rise
} -result {011 290}

test gates-2.4 {QN's patterns get cycles of their own only where they differ} -body {
    set gate [gates::gate TLMAJ3]
    set same [dict create q_rise {011 1} q_fall {001 1} qn_rise {001 1} qn_fall {011 1}]
    set other [dict replace $same qn_fall {110 1}]
    list [lindex [gates::grid_plan $gate $same] 0] [lindex [gates::grid_plan $gate $other] 0]
} -result {{000 011 001} {000 011 001 110 001}}

# Side states

proc gates_margins {gate values} {
    set margins [dict create]
    foreach pattern [truth::patterns $gate] value $values {
        dict set margins $pattern $value
    }
    return $margins
}

test gates-3.2 {a weight -2 input decides in every side state that crosses T} -body {
    lmap entry [sides::deciding [gates::gate TLSUM] K] {lindex $entry 0}
} -result {001x 010x 011x 100x 101x 110x}

test gates-3.3 {the joint move needs both inputs, least margin first} -body {
    set gate [gates::gate TLMAJ3]
    set equal [gates_margins $gate {0.6 0.3 0.3 0.15 0.3 0.15 0.15 0.6}]
    set lower [gates_margins $gate {0.6 0.3 0.3 0.15 0.3 0.15 0.12 0.6}]
    list [sides::joint $gate $equal] [sides::joint $gate $lower] \
        [lrange [sides::joint [gates::gate TLSUM] [gates_margins [gates::gate TLSUM] [lrepeat 16 0.1]]] 0 2]
} -result {{{B C} 000 011 0.15} {{A B} 000 110 0.12} {{A B} 0011 1111}}

test gates-3.4 {joint moves are read back; a garbled line, a single input's row or a missing file fails} -body {
    set states [sides::read [gates_case sides_good.txt]]
    list [dict get $states joint TLMAJ3] \
        [gates_fails {sides::read [gates_case sides_garbled.txt]} {*garbled line*}] \
        [gates_fails {sides::read [gates_case sides_single.txt]} {*garbled line*}] \
        [gates_fails {sides::read [gates_case nokit.txt]} {*no joint moves*}]
} -result {{{B C} 000 011} {1 1} {1 1} {1 1}}

# Searches

proc gates_search {key safe unsafe a b} {
    return [dict create [list safe_ok $key] $safe [list unsafe_ok $key] $unsafe [list a $key] $a [list b $key] $b]
}

test gates-4.1 {a search gives its working end, and fails where an end misbehaves} -body {
    list [gates::search_result [gates_search k 1 0 -53.1 -50] k x] \
        [gates_fails {gates::search_result [gates_search k 0 0 -53.1 -50] k x} {x: disturbed at the safe end*}] \
        [gates_fails {gates::search_result [gates_search k 1 1 -53.1 -50] k x} {x: still works at the unsafe end*}]
} -result {{-53.1 -50} {1 1} {1 1}}

test gates-4.2 {setup is the data's lead on CLK, hold its lag} -body {
    list [gates::constraint_value setup -53.1] [gates::constraint_value hold 140.6]
} -result {53.1 140.6}

test gates-4.3 {a search runs both ends and then its fixed steps} -body {
    set lines [gates::search_lines k {tran} 1 -400 400]
    list [llength [lsearch -all $lines tran]] [lsearch -inline $lines "while k lt *"]
} -result {3 {while k lt 8}}

test gates-4.4 {the zero-offset edge is the least passing grid step} -body {
    set good [dict create {top_errors low} 0 {lo low} 14 {hi low} 15]
    list [gates::low_result $good low x] \
        [gates_fails {gates::low_result [dict replace $good {top_errors low} 2] low x} {*still has 2 errors*}] \
        [gates_fails {gates::low_result [dict replace $good {lo low} 13] low x} {*undecided*}]
} -result {150 {1 1} {1 1}}

# The stated CLK low of a stand-in gate whose zero-offset table is right
# from edge ps and whose rows hold from rows ps: the deck's bisection of
# the table, then the rule. Returns {stated trials}.
proc gates_stated {edge rows {promise 300} {seed ""}} {
    set top [expr {$gates::low_top * $gates::low_grid_ps}]
    set lo 0
    set hi $gates::low_top
    for {set step 0} {$step < $gates::low_steps} {incr step} {
        set k [expr {($lo + $hi) / 2}]
        if {$k * $gates::low_grid_ps >= $edge} { set hi $k } else { set lo $k }
    }
    set found [gates::low_result [dict create {top_errors low} 0 {lo low} $lo {hi low} $hi] low x]
    set state [gates::low_start $found $promise $top $seed]
    while {[dict get $state next] ne ""} {
        lassign [dict get $state next] low kind
        set failing {}
        if {$low < $edge} {
            lappend failing table
        }
        if {$low < $rows && ($kind eq "full" || 0111 in [dict get $state patterns])} {
            lappend failing 0111
        }
        set state [gates::low_advance $state $failing]
    }
    return [list [dict get $state stated] [dict get $state tried]]
}

test gates-4.6 {edges at 95, 120 and 160 ps are stated where signoff finds the gate disturbed 30% short (R44)} -body {
    lmap edge {95 120 160} {
        set stated [lindex [gates_stated $edge $edge] 0]
        list $stated [expr {0.7 * $stated < $edge}]
    }
} -result {{100 1} {120 1} {160 1}}

test gates-4.7 {rows met two steps above the edge are stated there, and fail one step below (R45)} -body {
    lassign [gates_stated 150 170] stated tried
    list $stated [dict get $tried 160] [dict get $tried 150]
} -result {170 0111 0111}

test gates-4.8 {rows that fail at clk_low_ps are searched up to the top, and fail past it} -body {
    list [lindex [gates_stated 150 460] 0] \
        [gates_fails {gates_stated 150 900} {*0111 still fail at the top, 800 ps}]
} -result {460 {1 1}}

test gates-4.15 {a seed that still holds takes two trials, and a stale one is searched past} -body {
    lmap {rows seed} {170 170 170 250 170 160 150 200 310 200} {
        lassign [gates_stated 150 $rows 300 $seed] stated tried
        list $stated [dict keys $tried]
    }
} -result {{170 {160 170}} {170 {240 190 160 170}} {170 {150 160 300 230 190 170}} {150 {190 160 150}}\
    {310 {190 200 300 800 550 420 360 330 310}}}

test gates-4.17 {the seed is the committed Liberty's CLK low, or none for a missing file or cell or where seeds are off} -body {
    set folder [gates_case committed]
    list [char::committed_low TLMAJ3 typ_1p20V_25C $folder] [char::committed_low TLMAJ3 slow_1p08V_125C $folder] \
        [char::committed_low NOKIT typ_1p20V_25C $folder] \
        [gates_fails {char::committed_low TLSUM typ_1p20V_25C $folder} {TLSUM CLK has 0 min_pulse_width*}] \
        [apply {{} {
            set saved $::char::seed_folder
            set ::char::seed_folder ""
            set value [char::committed_low TLMAJ3 typ_1p20V_25C]
            set ::char::seed_folder $saved
            set value
        }}]
} -result {300 {} {} {1 1} {}}

test gates-4.16 {a garbled seed or one past the top fails} -body {
    list [gates_fails {gates::low_start 150 300 800 x} {*seed 'x'*}] \
        [gates_fails {gates::low_start 150 300 800 810} {*seed '810'*}]
} -result {{1 1} {1 1}}

test gates-4.9 {a full trial that fails only where the partial one passed moves the search up} -body {
    set state [gates::low_start 150 300 800]
    set state [gates::low_advance $state 0111]
    set state [gates::low_advance [dict replace $state next {300 full}] 0111]
    list [dict get $state lo] [dict get $state patterns] [dict get $state next]
} -result {300 0111 {800 partial}}

test gates-4.10 {a garbled edge or promise, or an edge past the top, fails} -body {
    list [gates_fails {gates::low_start x 300 800} {*edge 'x'*}] \
        [gates_fails {gates::low_start 150 -1 800} {*clk_low_ps '-1'*}] \
        [gates_fails {gates::low_start 810 300 800} {*past the top*}]
} -result {{1 1} {1 1} {1 1}}

# Rows of a stand-in trial: schematic trials of 011 only (its class holds
# 101 and 110), extracted trials as {offset f2 f3} turning over at margin V
proc gates_trials {margin} {
    return [list [list 0 0.1 0.1] [list [expr {$margin - 0.001}] 0.01 0.01] [list [expr {$margin + 0.001}] -0.01 -0.01]]
}

test gates-4.11 {a pattern fails just past each row's limit, the least of its class alone, and the table on one error} -body {
    set gate [gates::gate TLMAJ3]
    set limits [dict create errors 0 margin_T 0.02 margin_Tm1 0.02 ratio 0.8]
    set schematic [dict create 011 [gates_trials 0.1] 001 [gates_trials 0.3]]
    list [gates::low_failing $gate $limits 0 $schematic [dict create 011 [gates_trials 0.081] 101 [gates_trials 0.079]]] \
        [gates::low_failing $gate $limits 0 $schematic [dict create 011 [gates_trials 0.079] 101 [gates_trials 0.081]]] \
        [gates::low_failing $gate $limits 0 $schematic [dict create 011 [gates_trials 0.07] 101 [gates_trials 0.075]]] \
        [gates::low_failing $gate $limits 0 $schematic [dict create 011 [gates_trials 0.075] 101 [gates_trials 0.07]]] \
        [gates::low_failing $gate [dict replace $limits ratio 0.05] 1 $schematic [dict create 001 [gates_trials 0.019] 010 [gates_trials 0.021]]] \
        [gates::low_failing $gate $limits "" $schematic {}]
} -result {101 011 011 101 {table 001} {}}

test gates-4.12 {a trial with no schematic search or an unsearched pattern fails} -body {
    set gate [gates::gate TLMAJ3]
    set limits [dict create errors 0 margin_T 0.02 margin_Tm1 0.02 ratio 0.8]
    list [gates_fails {gates::low_failing $gate $limits 0 {} [dict create 011 [gates_trials 0.1]]} {*no schematic search for 011}] \
        [gates_fails {gates::low_failing $gate $limits 0 {} [dict create 111 [gates_trials 0.1]]} {*111 is not searched}]
} -result {{1 1} {1 1}}

test gates-4.13 {row limits from the specification, and a missing or garbled row fails} -body {
    set rows [ngspice::toml [file join $::tlsynth::root signoff ubatl.limits.toml] spec]
    set garbled [lmap row $rows {
        expr {[dict get $row figure] eq "truth_TLMAJ3.margin_ratio" ? [dict replace $row min x] : $row}}]
    list [gates::row_limits TLMAJ3 $rows] \
        [gates_fails {gates::row_limits NOKIT $rows} {*0 rows with a max on truth_NOKIT.errors*}] \
        [gates_fails {gates::row_limits TLMAJ3 $garbled} {*the min of truth_TLMAJ3.margin_ratio is 'x'}]
} -result {{errors 0 margin_T 0.02 margin_Tm1 0.02 ratio 0.8} {1 1} {1 1}}

test gates-4.14 {a full trial runs the table and every searched pattern, a partial one its patterns from the last margins} -body {
    set gate [gates::gate TLMAJ3]
    set paths {h.spice x.spice s.spice}
    list [gates::low_patterns $gate full 011] [gates::low_patterns $gate partial 011] \
        [gates::low_representatives $gate {101 110 table}] \
        [dict keys [gates::low_first_decks $gate typ_1p20V_25C 200 {table 101} $paths]] \
        [dict keys [gates::low_first_decks $gate typ_1p20V_25C 200 table $paths]] \
        [gates::low_extracted_deck $gate typ_1p20V_25C 200 table $paths {}] \
        [regexp -line {^let tb_x = 0.05$} [dict get [gates::low_first_decks $gate typ_1p20V_25C 200 101 $paths \
            {011 {0.1 {}}}] schematic]]
} -result {{table 001 010 011 100 101 110} 011 011 {schematic table} table {} 1}

test gates-4.18 {a seed's bracket straddles its value by 25 ps, safe end first} -body {
    list [lmap value [gates::seed_bracket setup 34.4] {format %.1f $value}] \
        [gates::seed_bracket hold 140.6] [gates::seed_bracket high 280] \
        [gates_fails {gates::seed_bracket setup x} {*seed 'x'*}] \
        [gates_fails {gates::seed_bracket recovery 10} {*no seed bracket for 'recovery'}]
} -result {{-59.4 -9.4 4.0} {165.6 115.6 4} {305 255 4} {1 1} {1 1}}

test gates-4.19 {a seeded search takes its reference at the far safe end, then its own bracket} -body {
    set lines [gates::search_lines k {tran} 1 -400 400 {-59.4 -9.4 4}]
    list [llength [lsearch -all $lines tran]] [lsearch -inline $lines "while k lt *"] \
        [lrange [lsearch -all -inline $lines {let x = *}] 1 3]
} -result {4 {while k lt 4} {{let x = -400} {let x = -59.4} {let x = -9.4}}}

test gates-4.20 {a bracket holds only where the safe end works and the unsafe end does not} -body {
    lmap {safe unsafe} {1 0 0 0 1 1 0 1} {
        gates::bracket_held [gates_search k $safe $unsafe -53.1 -50] k
    }
} -result {1 0 0 0}

test gates-4.21 {a committed constraint in ps, or none for a missing file, cell or side state} -body {
    set folder [gates_case committed]
    list [char::committed TLMAJ3 typ_1p20V_25C {B setup_rising rise_constraint !A&C} $folder] \
        [char::committed TLMAJ3 typ_1p20V_25C {B setup_rising rise_constraint A&!C} $folder] \
        [char::committed TLMAJ3 slow_1p08V_125C {B setup_rising rise_constraint !A&C} $folder] \
        [char::committed NOKIT typ_1p20V_25C {B setup_rising rise_constraint !A&C} $folder] \
        [gates_fails {char::committed TLMAJ3 typ_1p20V_25C {Z setup_rising rise_constraint !A&C} $folder} {*0 pins named Z}]
} -result {53.1 {} {} {} {1 1}}

# Stand-in decks that print a search's records
proc gates_search_deck {key safe unsafe} {
    return "* stand-in search\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"measure safe_ok $key $safe\"\n\
echo \"measure unsafe_ok $key $unsafe\"\necho \"measure a $key -50\"\necho \"measure b $key -47\"\n.endc\n.end\n"
}

test gates-4.22 {a seeded search whose bracket misses is run again over the whole bracket} -body {
    set expected [dict create X.c.k [gates::search_records k] X.c.j [gates::search_records j]]
    set jobs [list [list X.c.k [gates_search_deck k 0 0] - 7 [list k [gates_search_deck k 1 0] 10]] \
        [list X.c.j [gates_search_deck j 1 0] - 7 [list j [gates_search_deck j 0 0] 10]]]
    lassign [char::pool $jobs $expected] results seconds transients
    list [dict get $results X.c.k {safe_ok k}] [dict get $results X.c.j {safe_ok j}] $transients
} -result {1.0 1.0 24}

test gates-4.23 {constraint and CLK high searches run the whole bracket without a seed, and the seed's with one} -body {
    set saved $::char::seed_folder
    set result {}
    foreach folder [list "" [file join $::tlsynth::root lib]] {
        set ::char::seed_folder $folder
        set job [lsearch -inline -index 0 [char::threshold_first TLMAJ3 typ_1p20V_25C] TLMAJ3.typ_1p20V_25C.B_0x1_setup_rise]
        set lines [split [lindex $job 1] "\n"]
        lappend result [llength $job] [lindex $job 3] [lsearch -inline $lines "while k lt *"]
    }
    set ::char::seed_folder $saved
    set result
} -result {4 10 {while k lt 8} 5 7 {while k lt 4}}

test gates-4.5 {moving inputs that leave Q as it is fail} -body {
    set gate [gates::gate TLMAJ3]
    gates_fails {gates::constraint_deck $gate typ_1p20V_25C x.spice k A {B 1 C 1} setup rise} {*leaves Q as it is}
} -result {1 1}

# Parsing

test gates-5.1 {a sweep with a missing or negative delay fails} -body {
    set gate [gates::gate TLMAJ3]
    set records [dict create]
    foreach pattern [truth::patterns $gate] {
        foreach name {q_d q_s qn_d qn_s} {
            dict set records [list $name $pattern] 2e-10
        }
    }
    list [dict get [gates::sweep_results $gate $records] 011] \
        [gates_fails {gates::sweep_results $gate [dict remove $records {q_d 011}]} *] \
        [gates_fails {gates::sweep_results $gate [dict replace $records {qn_s 011} -1e-12]} {*qn_s is -1e-12*}]
} -result {{200.0 200.0 200.0 200.0} {1 1} {1 1}}

test gates-5.4 {sweep energies in fJ, and a missing or negative one fails} -body {
    set gate [gates::gate TLMAJ3]
    set records [dict create]
    foreach pattern [truth::patterns $gate] {
        foreach name {toggle hold_rise hold_fall} value {7.4e-14 9e-15 3.2e-14} {
            dict set records [list $name $pattern] $value
        }
    }
    list [lmap value [dict get [gates::sweep_energies $gate $records] 011] {format %.1f $value}] \
        [gates_fails {gates::sweep_energies $gate [dict remove $records {hold_fall 011}]} *] \
        [gates_fails {gates::sweep_energies $gate [dict replace $records {hold_rise 011} -1e-16]} {*hold_rise is -1e-16 J}]
} -result {{74.0 9.0 32.0} {1 1} {1 1}}

test gates-5.2 {a leakage state whose Q did not hold fails} -body {
    set gate [gates::gate TLMAJ3]
    set records [dict create]
    foreach state [gates::leakage_states $gate] {
        set key [gates::state_key $state]
        dict set records [list leakage $key] 1.5e-9
        dict set records [list q $key] [expr {[lindex $state 2] ? 1.2 : 0.0}]
    }
    set result [gates::leakage_results $gate typ_1p20V_25C $records]
    list [dict get $result c1_000_q1] [dict size $result] \
        [gates_fails {gates::leakage_results $gate typ_1p20V_25C [dict replace $records {q c1_000_q1} 0.6]} \
            {*Q is 0.6 V in leakage state c1_000_q1}]
} -result {{CLK&!A&!B&!C&Q 1500.0} 32 {1 1}}

test gates-5.3 {a pin capacitance of the wrong sign fails} -body {
    set gate [gates::gate TLMAJ3]
    set records [dict create]
    foreach pin {CLK A B C} {
        dict set records [list rise $pin] -3.6e-15
        dict set records [list fall $pin] 3.6e-15
    }
    list [dict get [gates::capacitance_results $gate typ_1p20V_25C $records] A] \
        [gates_fails {gates::capacitance_results $gate typ_1p20V_25C [dict replace $records {fall B} -1e-15]} \
            {*B takes*}]
} -result {{0.003 0.003} {1 1}}

# Joint bench

test gates-6.1 {excess over the greatest single value, in both orders} -body {
    set joints [dict create {setup rise} 70 {hold fall} 130]
    set first [dict create {setup rise} {53 60} {hold fall} {140 120}]
    set second [dict create {setup rise} {60 53} {hold fall} {120 140}]
    list [joint::excess $joints $first] [joint::excess $joints $second] \
        [gates_fails {joint::excess $joints [dict remove $first {hold fall}]} {*no single-input value for hold fall}]
} -result {{{setup rise} {70 60 10} {hold fall} {130 140 -10}} {{setup rise} {70 60 10} {hold fall} {130 140 -10}} {1 1}}

test gates-6.2 {a joint bench without signoff's settings fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [gates_fails {joint::run TLMAJ3} {*SIGNOFF_HEADER is not set}]
    array set ::env $saved
    set result
} -result {1 1}

test gates-6.3 {the single values of a Liberty cell under a side state; another state or a missing table fails} -body {
    set gate [gates::gate TLMAJ3]
    set cell [liberty::cell [liberty::read [gates_case constraints.lib]] TLMAJ3]
    list [joint::single $gate $cell B 0x1 setup_rising rise] [joint::single $gate $cell B 0x1 hold_rising fall] \
        [gates_fails {joint::single $gate $cell B 1x0 setup_rising rise} {*no setup_rising rise_constraint of B under 'A&!C'}] \
        [gates_fails {joint::single $gate $cell C 01x setup_rising rise} {*C has no setup_rising*}]
} -result {53.1 140.6 {1 1} {1 1}}

test gates-6.5 {a constraint of two values, or of a missing pin, fails} -body {
    set cell [liberty::cell [liberty::read [gates_case constraints.lib]] TLMAJ3]
    list [gates_fails {liberty::constraints $cell D setup_rising rise_constraint} {TLMAJ3 D setup_rising rise_constraint is not one value}] \
        [gates_fails {liberty::constraints $cell E setup_rising rise_constraint} {TLMAJ3 has 0 pins named E}]
} -result {{1 1} {1 1}}

test gates-6.4 {the stated CLK low of a Liberty cell, and a cell without one fails} -body {
    list [truth::stated_low TLMAJ3 [gates_case constraints.lib]] \
        [gates_fails {truth::stated_low TLSUM [gates_case constraints.lib]} {TLSUM CLK has 0 min_pulse_width * tables}]
} -result {300 {1 1}}

# Second simulation of the joint setup: B and C of the schematic TLMAJ3
# from 000 to 011 at typ_1p20V_25C, late by the searched value and by 30%
# less, in plain transients whose delays are read here

proc gates_joint_trial {folder header x} {
    set gate [gates::gate TLMAJ3]
    set corner typ_1p20V_25C
    set slew [lindex $gates::clk_slews $gates::middle]
    set timing [gates::timing $corner]
    set edges [gates::edges $corner 2]
    set clock [expr {[lindex $edges 1] + [decks::full_ramp $slew] / 2.0}]
    set ramp [decks::full_ramp $gates::data_slew]
    set arrive [expr {$clock + $x / 1000.0}]
    set lines [gates::head $gate $corner "joint trial" $::gates_tlmaj3 0.006p $header]
    lappend lines [gates::clock_source $edges [dict get $timing high] $slew] "VA in_a 0 0"
    foreach input {B C} {
        lappend lines "V$input [truth::node $input] 0 PWL(0 0 [gates::ns [expr {$arrive - $ramp / 2}]] 0\
            [gates::ns [expr {$arrive + $ramp / 2}]] {vdd})"
    }
    set end [expr {[lindex $edges 1] + [dict get $timing high] - 0.05}]
    lappend lines .control [gates::tran [expr {$end + 0.05}]] \
        "meas tran q_end find v(q) at=[gates::ns $end]" [gates::echo q_end 0 q_end] \
        "meas tran q_t when v(q)=0.6 rise=1 td=[gates::ns [lindex $edges 1]]" [gates::echo q_t 0 q_t] \
        "meas tran qn_t when v(qn)=0.6 fall=1 td=[gates::ns [lindex $edges 1]]" [gates::echo qn_t 0 qn_t] .endc .end ""
    lassign [ngspice::run $folder trial [join $lines "\n"]] text
    set records [ngspice::records $text trial {{q_end 0} {q_t 0} {qn_t 0}}]
    return [list [dict get $records {q_end 0}] [expr {([dict get $records {q_t 0}] * 1e9 - $clock) * 1000}] \
        [expr {([dict get $records {qn_t 0}] * 1e9 - $clock) * 1000}]]
}

test gates-7.1 {the joint setup captures at its value and is disturbed 30% short of it (R15)} -body {
    set folder [scratch gates_joint]
    set header [file join $folder header.spice]
    write_text $header [ngspice::header typ_1p20V_25C]
    set gate [gates::gate TLMAJ3]
    set deck [gates::constraint_deck $gate typ_1p20V_25C $::gates_tlmaj3 joint {B C} {A 0} setup rise $header]
    lassign [ngspice::run $folder search $deck] text
    lassign [gates::search_result [ngspice::records $text search [gates::search_records joint]] joint search] works
    set setup [gates::constraint_value setup $works]
    lassign [gates_joint_trial $folder $header -400] - q_early qn_early
    lassign [gates_joint_trial $folder $header [expr {-$setup}]] level_at q_at qn_at
    lassign [gates_joint_trial $folder $header [expr {-0.7 * $setup}]] level_short q_short qn_short
    set pushed_at [expr {max($q_at / $q_early, $qn_at / $qn_early) - 1}]
    set pushed_short [expr {max($q_short / $q_early, $qn_short / $qn_early) - 1}]
    puts "joint setup $setup ps: pushed out [format %.4f $pushed_at] at it, [format %.4f $pushed_short] 30% short"
    list [expr {$level_at > 1.1 && $pushed_at <= 0.01}] [expr {$level_short < 1.1 || $pushed_short > 0.01}]
} -result {1 1}

test gates-7.2 {a setup just past the bracket fails the search} -body {
    set folder [scratch gates_bracket]
    set header [file join $folder header.spice]
    write_text $header [ngspice::header typ_1p20V_25C]
    set saved $gates::data_bracket_ps
    # the schematic's joint setup of B and C is 50 ps (gates-7.1)
    set gates::data_bracket_ps {-400 -56}
    set deck [gates::constraint_deck [gates::gate TLMAJ3] typ_1p20V_25C $::gates_tlmaj3 joint {B C} {A 0} \
        setup rise $header]
    set gates::data_bracket_ps $saved
    lassign [ngspice::run $folder search $deck] text
    gates_fails {gates::search_result [ngspice::records $text search [gates::search_records joint]] joint search} \
        {search: still works at the unsafe end*}
} -result {1 1}

# CLK's holding-cycle energy: the grid's pattern (001) scaled to the mean
# of every pattern, less the leakage. Worked out at the first CLK slew: the
# grid's rise values 44, 44, 46 and 46 fJ average 45 fJ, the sweep's mean
# is 42 against 44 for 001, so 45 * 42 / 44 = 42.954545 fJ, less
# 1000 pW * 1.2 ns = 1.2e-3 fJ. CLK low at the last slew: 22.5 * 33 / 36 fJ, less the same.
test gates-5.5 {the holding cycle's energy over CLK slew, scaled to the mean pattern} -body {
    set gate [gates::gate TLMAJ3]
    set corner typ_1p20V_25C
    set ::char::figures(X,$corner,energies) [dict create 000 {70 40 30} 001 {72 44 36}]
    set ::char::figures(X,$corner,slow) [list {000 011 001 001} {} 3]
    set results [dict create]
    foreach index {0 1 2 3} {
        foreach load {0 1 2 3} value {44e-15 44e-15 46e-15 46e-15} {
            dict set results X.$corner.slow$index [list hold_rise $load] $value
            dict set results X.$corner.slow$index [list hold_fall $load] [expr {$value / 2}]
        }
    }
    lassign [char::clock_energy $results X $corner 1000] rise fall
    list [format %.9f [lindex $rise 0]] [format %.9f [lindex $fall 3]] \
        [gates_fails {char::clock_energy [dict remove $results X.$corner.slow2] X $corner 1000} *]
} -result {0.042953345 0.020623800 {1 1}}

test gates-5.6 {CLK's energy condition holds exactly when Q equals the next state} -body {
    lmap cell {TLMAJ3 TLSUM TLDFF} {
        set gate [gates::gate $cell]
        set when [gates::hold_when $gate]
        set wrong 0
        foreach pattern [truth::patterns $gate] {
            foreach q {0 1} {
                set values [list Q $q]
                foreach input [gates::inputs $gate] bit [split $pattern ""] {
                    lappend values $input $bit
                }
                set test [string map {& && | ||} [string map $values $when]]
                if {[expr $test] != ($q == [gates::expected $gate $pattern])} {
                    incr wrong
                }
            }
        }
        set wrong
    }
} -result {0 0 0}

# Liberty cell

proc gates_figures {gate} {
    set table {{0.2 0.21 0.22 0.25} {0.21 0.22 0.23 0.26} {0.23 0.24 0.25 0.28} {0.3 0.31 0.32 0.35}}
    set figures [dict create area 111.28 pulse {{0.02 0.05 0.15} {280.3 280.3 290} {200 200 210}} \
        leakage {c0_000_q0 {!CLK&!A&!B&!C&!Q 800} c1_111_q1 {CLK&A&B&C&Q 1400}} \
        capacitance {CLK {0.0266 0.0265} A {0.0027 0.0026} B {0.0028 0.0027} C {0.0027 0.0026}} \
        energy [list $table $table] clock_energy {{0.0096 0.0093 0.0096 0.0115} {0.0336 0.0322 0.0308 0.0309}}]
    foreach arc {q_rise q_fall qn_rise qn_fall} pattern {111 000 000 111} {
        dict set figures slow $arc [list $table $table]
        dict set figures fast $arc [list [list $pattern 16 $table $table]]
    }
    foreach input {A B C} side {x01 0x1 01x} {
        dict set figures constraints $input [list [list $side 34.4 18.8 53.1 140.6]]
    }
    return $figures
}

test gates-8.1 {the cell: ff group, three arcs an output, constraints under their side state, pulse widths, CLK's holding energy} -body {
    set gate [gates::gate TLMAJ3]
    set text [liberty::library case {} [list [gates::liberty_cell $gate [gates_figures $gate]]]]
    set folder [scratch gates_cell]
    write_text [file join $folder case.lib] $text
    set cell [liberty::cell [liberty::read [file join $folder case.lib]] TLMAJ3]
    set q [lindex [liberty::children $cell "pin (Q)"] 0]
    set whens [lmap timing [liberty::children $q "timing*"] {
        expr {[catch {liberty::attribute $timing when} when] ? "" : $when}}]
    set a [lindex [liberty::children $cell "pin (A)"] 0]
    set setup [lindex [liberty::children $a "timing*"] 0]
    list [liberty::attribute [lindex [liberty::children $cell "ff *"] 0] next_state] $whens \
        [liberty::attribute $setup when] [liberty::values [lindex [liberty::children $setup "fall_constraint *"] 0]] \
        [truth::stated_low TLMAJ3 [file join $folder case.lib]] \
        [liberty::attribute $cell cell_leakage_power] \
        [liberty::attribute [lindex [liberty::children [lindex [liberty::children $cell "pin (CLK)"] 0] "internal_power*"] 0] when] \
        [llength [liberty::children [lindex [liberty::children $cell "pin (QN)"] 0] "internal_power*"]]
} -result {(B&C)|(A&C)|(A&B) {{} A&B&C !A&!B&!C} !B&C 0.0188 200 1100 (Q&((B&C)|(A&C)|(A&B)))|(!Q&!((B&C)|(A&C)|(A&B))) 0}

# One-input gate: D decides alone, so its constraints carry no condition,
# and OpenSTA reads the cell with no warning
test gates-8.2 {a one-input gate's side state, and its constraints with no when} -body {
    set gate [gates::gate TLDFF]
    set figures [gates_figures $gate]
    dict set figures leakage {c0_0_q0 {!CLK&!D&!Q 800} c1_1_q1 {CLK&D&Q 1400}}
    dict set figures capacitance {CLK {0.0266 0.0265} D {0.0027 0.0026}}
    foreach arc {q_rise q_fall qn_rise qn_fall} pattern {1 0 0 1} {
        dict set figures fast $arc [list [list $pattern 16 {*}[lrange [lindex [dict get $figures fast $arc] 0] 2 3]]]
    }
    dict set figures constraints [dict create D [list [list x 34.4 18.8 53.1 140.6]]]
    set folder [scratch gates_one_input]
    set path [file join $folder case.lib]
    set corner typ_1p20V_25C
    set header [liberty::header $corner [decks::corner $corner] $decks::slews $decks::loads \
        [decks::thresholds] [gates::templates] $gates::clk_slews]
    write_text $path [liberty::library case $header [list [gates::liberty_cell $gate $figures]]]
    set cell [liberty::cell [liberty::read $path] TLDFF]
    set d [lindex [liberty::children $cell "pin (D)"] 0]
    set conditions [lmap timing [liberty::children $d "timing*"] {
        list [liberty::attribute $timing timing_type] [catch {liberty::attribute $timing when}] \
            [catch {liberty::attribute $timing sdf_cond}]}]
    set script [file join $folder read.tcl]
    write_text $script "read_liberty $path\n"
    set warnings [exec sta -no_init -no_splash -exit $script 2>@1]
    list [lmap entry [sides::deciding $gate D] {lindex $entry 0}] [gates::side_when $gate x] \
        [gates::next_state $gate] $conditions [string trim $warnings]
} -result {x {} (D) {{setup_rising 1 1} {hold_rising 1 1}} {}}

test gates-8.3 {the CLK low table is read where the bench reads its own, at every step of the grid} -body {
    set gate [gates::gate TLDFF]
    set corner slow_1p08V_125C
    set deck [gates::low_deck $gate $corner netlist.spice low]
    set expressions [regexp -all -inline -line {^let at = (.*lv.*)$} $deck]
    set count [llength [truth::sequence $gate]]
    lmap low {10 300 800} {
        set lv [expr {$low * 1e-12}]
        set read {}
        foreach {- expression} [lrange $expressions 0 [expr {2 * $count - 1}]] {
            lappend read [expr {round([expr [string map [list lv $lv] $expression]] * 1e12)}]
        }
        set table [truth::table_deck $gate header.spice netlist.spice TLDFF [truth::connections $gate] \
            [truth::timing $corner $low]]
        set bench [lmap {- at} [regexp -all -inline -line {^meas tran tb_q\d+ find v\(q\) at=(\S+)p$} $table] {
            expr {round($at)}}]
        expr {$read eq $bench ? "same" : "$read against $bench"}
    }
} -result {same same same}

# Stand-in for signoff's pulse-width check where it finds the gate
# undisturbed 30% short of its stated CLK low (R45): the truth-table bench
# on the extracted gate one grid step below the stated value must fail a row

proc gates_rows_failing {cell corner low} {
    set folder [scratch gates_rows_$cell.$corner]
    set header [file join $folder header.spice]
    write_text $header [ngspice::header $corner]
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [char::netlist $cell] SIGNOFF_DIR $folder \
            SIGNOFF_CORNER $corner SIGNOFF_VDD [dict get [ngspice::corner $corner] vdd] SIGNOFF_CLK_LOW_PS $low] {
        set ::env($name) $value
    }
    set status [catch {truth::run $cell "" [file join $::tlsynth::root specs [string tolower $cell].spec] \
        [file join $::tlsynth::root spice $cell.spice]} figures]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    if {$status} {
        error $figures
    }
    set limits [gates::row_limits $cell [ngspice::toml [file join $::tlsynth::root signoff ubatl.limits.toml] spec]]
    set failing {}
    if {[dict get $figures errors] > [dict get $limits errors]} {
        lappend failing errors
    }
    foreach row {margin_T margin_Tm1} {
        if {[lindex [dict get $figures $row] 1] < [dict get $limits $row]} {
            lappend failing $row
        }
    }
    if {[lindex [dict get $figures ratio] 1] < [dict get $limits ratio]} {
        lappend failing margin_ratio
    }
    puts [format "%s at %s, CLK low %d ps: errors %d, margin_T %.1f mV, margin_Tm1 %.1f mV, margin_ratio %.4f at %s: %s" \
        $cell $corner $low [dict get $figures errors] [expr {1000 * [lindex [dict get $figures margin_T] 1]}] \
        [expr {1000 * [lindex [dict get $figures margin_Tm1] 1]}] {*}[lreverse [dict get $figures ratio]] \
        [expr {[llength $failing] ? "fails [join $failing {, }]" : "every row holds"}]]
    return $failing
}

test gates-9.1 {TLSUM fails a truth-table row one step below its stated CLK low, at both corners} -body {
    lmap corner {typ_1p20V_25C slow_1p08V_125C} {
        set stated [truth::stated_low TLSUM [file join $::tlsynth::root build lib ubatl_$corner.lib]]
        expr {[llength [gates_rows_failing TLSUM $corner [expr {$stated - $gates::low_grid_ps}]]] > 0}
    }
} -result {1 1}
