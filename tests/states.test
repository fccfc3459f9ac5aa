# Side states and patterns: constraints in every deciding side state, the
# fastest arcs over the whole grid, their Verilog checks and the bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root char char.tcl]
source [file join $::tlsynth::root char verilog.tcl]
source [file join $::tlsynth::root benches states.tcl]

proc states_case {name} {
    return [file join $::cases states $name]
}

proc states_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [string match $pattern $message]]
}

proc states_cell {name} {
    set tree [liberty::read [states_case cells.lib]]
    return [list $tree [liberty::cell $tree $name]]
}

# every: dict of pattern to q_d q_s qn_d qn_s rows from a delay for each
# pattern at each of 2 x 2 points
proc states_every {gate delays} {
    set every [dict create]
    foreach pattern [truth::patterns $gate] {
        set rows [dict get $delays $pattern]
        foreach vector {q_d qn_d} {
            dict set every $pattern $vector $rows
        }
        foreach vector {q_s qn_s} {
            dict set every $pattern $vector {{0.01 0.02} {0.03 0.04}}
        }
    }
    return $every
}

# Side states

test states-1.1 {each input decides in its side states: TLSUM 12, TLMAJ3 6, TLDFF 1} -body {
    lmap name {TLSUM TLMAJ3 TLDFF} {
        set gate [gates::gate $name]
        list [llength [states::items $gate]] [lmap input [gates::inputs $gate] {llength [sides::deciding $gate $input]}]
    }
} -result {{48 {2 2 2 6}} {24 {2 2 2}} {4 1}}

test states-1.2 {the characteriser searches each constraint in every deciding side state, seeded where the committed Liberty names that state} -body {
    set jobs [char::threshold_first TLSUM typ_1p20V_25C]
    set keys [lmap job $jobs {expr {[string match *_setup_* [lindex $job 0]] || [string match *_hold_* [lindex $job 0]] ? [lindex $job 0] : [continue]}}]
    list [llength $keys] [lindex $keys 0] [lindex $keys end]
} -result {48 TLSUM.typ_1p20V_25C.A_x000_setup_rise TLSUM.typ_1p20V_25C.K_110x_hold_fall}

test states-1.3 {the Liberty cell carries one setup and one hold group for each side state, each under its own when} -body {
    set gate [gates::gate TLMAJ3]
    set figures [dict create area 1 leakage {0 {!CLK 1.0}} \
        capacitance {CLK {0.001 0.001} A {0.001 0.001} B {0.001 0.001} C {0.001 0.001}} \
        slow {q_rise {{{0.1}} {{0.01}}} q_fall {{{0.1}} {{0.01}}} qn_rise {{{0.1}} {{0.01}}} qn_fall {{{0.1}} {{0.01}}}} \
        fast {q_rise {} q_fall {} qn_rise {} qn_fall {}} energy {{{0}} {{0}}} clock_energy {{0} {0}} \
        pulse [list [gates::pulse_slews] {300 300 300} {200 200 200}] \
        constraints {A {{x01 10 11 20 21} {x10 30 31 40 41}} B {{0x1 1 1 1 1}} C {{01x 1 1 1 1}}}]
    set path [file join [scratch states_cell] x.lib]
    write_text $path "library (x) \{\n[join [gates::liberty_cell $gate $figures] \n]\n\}\n"
    set cell [liberty::cell [liberty::read $path] TLMAJ3]
    list [liberty::constraints $cell A setup_rising rise_constraint] [liberty::constraints $cell A hold_rising fall_constraint] \
        [liberty::constraints $cell B setup_rising rise_constraint]
} -result {{!B&C 0.01 B&!C 0.03} {!B&C 0.021 B&!C 0.041} {!A&C 0.001}}

test states-1.4 {liberty::constraints gives every group with its when, in order; one of two values, a garbled value or none fails} -body {
    lassign [states_cell TLSUM] tree cell
    list [liberty::constraints $cell A hold_rising fall_constraint] \
        [states_fails {liberty::constraints $cell C hold_rising fall_constraint} {*not one value}] \
        [states_fails {liberty::constraints $cell K hold_rising fall_constraint} {*'0.1x' is not a number}] \
        [states_fails {liberty::constraints $cell A setup_rising rise_constraint} {*no setup_rising rise_constraint}] \
        [states_fails {liberty::constraints $cell Z setup_rising rise_constraint} {*0 pins named Z}]
} -result {{B&C&K 0.1 !B&!C&!K 0.2} {1 1} {1 1} {1 1} {1 1}}

test states-1.5 {a seed comes from the committed group of the same when, and none from another} -body {
    set folder [states_case committed]
    list [char::committed TLSUM typ_1p20V_25C {A hold_rising fall_constraint !B&!C&!K} $folder] \
        [char::committed TLSUM typ_1p20V_25C {A hold_rising fall_constraint B&C&K} $folder] \
        [char::committed TLSUM typ_1p20V_25C {A hold_rising fall_constraint !B&C&K} $folder]
} -result {200.0 100.0 {}}

# Fastest arcs

test states-2.1 {the train holds every pattern once, Q toggling each cycle, the shorter list padded with its strongest pattern} -body {
    set result {}
    foreach name {TLSUM TLDFF} {
        set gate [gates::gate $name]
        lassign [gates::every_plan $gate] cycles measures
        set toggles 1
        for {set index 1} {$index < [llength $cycles]} {incr index} {
            if {[gates::expected $gate [lindex $cycles $index]] == [gates::expected $gate [lindex $cycles $index-1]]} {
                set toggles 0
            }
        }
        lappend result [llength $cycles] [expr {[lsort [lmap m $measures {lindex $m 1}]] eq [lsort [truth::patterns $gate]]}] $toggles
    }
    # a threshold of 1 of 3 sets in 7 patterns and clears in 1
    set gate [dict create name ONE3 inputs {A B C} weights {1 1 1} threshold 1]
    lassign [gates::every_plan $gate] cycles measures
    lappend result $cycles [lmap m $measures {lindex $m 0}]
} -result {17 1 1 3 1 1 {000 001 000 010 000 011 000 100 000 101 000 110 000 111 000} {1 2 3 5 7 9 11 13}}

test states-2.2 {a pattern fastest at any grid point gets an arc; ties go to the first pattern} -body {
    set gate [gates::gate TLDFF]
    # TLDFF: 1 sets, 0 clears; one candidate each
    set arcs [gates::fast_arcs $gate [states_every $gate {0 {{1 2} {3 4}} 1 {{5 6} {7 8}}}]]
    set gate [gates::gate TLMAJ3]
    set delays [dict create]
    foreach pattern [truth::patterns $gate] {
        dict set delays $pattern {{9 9} {9 9}}
    }
    # Q rise: 011 fastest at three points, 101 at the last; 110 ties 011 at the first
    dict set delays 011 {{1 1} {1 5}}
    dict set delays 101 {{2 2} {2 4}}
    dict set delays 110 {{1 3} {3 6}}
    set first [gates::fast_arcs $gate [states_every $gate $delays]]
    # the same with the slower and faster swapped
    dict set delays 011 {{2 2} {2 4}}
    dict set delays 101 {{1 1} {1 5}}
    set second [gates::fast_arcs $gate [states_every $gate $delays]]
    list [lmap entry [dict get $arcs q_rise] {lrange $entry 0 1}] [lmap entry [dict get $arcs qn_rise] {lrange $entry 0 1}] \
        [lmap entry [dict get $first q_rise] {lrange $entry 0 1}] [lmap entry [dict get $second q_rise] {lrange $entry 0 1}] \
        [lindex [dict get $first q_rise] 0 2]
} -result {{{1 4}} {{0 4}} {{011 3} {101 1}} {{011 1} {101 3}} {{1 1} {1 5}}}

test states-2.3 {a pattern with no tables, a missing point or a garbled delay fails} -body {
    set gate [gates::gate TLDFF]
    set every [states_every $gate {0 {{1 2} {3 4}} 1 {{5 6} {7 8}}}]
    set short [dict replace $every 1 [dict replace [dict get $every 1] q_d {{5 6} {7}}]]
    set garbled [dict replace $every 1 [dict replace [dict get $every 1] q_d {{5 6} {7 x}}]]
    list [states_fails {gates::fast_arcs $gate [dict remove $every 0]} {*no tables of pattern 0}] \
        [states_fails {gates::fast_arcs $gate $short} {*pattern 1's q delays are not a full grid}] \
        [states_fails {gates::fast_arcs $gate $garbled} {*pattern 1's q delay at grid point 1 1 is 'x'}]
} -result {{1 1} {1 1} {1 1}}

test states-2.4 {the train deck measures each pattern at its own cycle and every load} -body {
    set gate [gates::gate TLMAJ3]
    set plan [gates::every_plan $gate]
    set deck [gates::every_deck $gate typ_1p20V_25C /x.spice 0.4 $plan]
    list [regexp -all -line {^tran } $deck] [llength [gates::every_records $plan]] \
        [regexp -all {measure q_d 011_3} $deck] [regexp -all {alterparam load} $deck]
} -result {4 128 1 4}

# Verilog

test states-3.1 {a side state as a Verilog condition; a term that is not an input fails} -body {
    list [verilog::condition !B&C&K {A B C K}] [verilog::condition A&!B {A B}] \
        [states_fails {verilog::condition B&Z {A B}} {*not a product of the inputs}] \
        [states_fails {verilog::condition B|C {A B C}} {*not a product of the inputs}]
} -result {{when_B0C1K1 {!B && C && K}} {when_A1B0 {A && !B}} {1 1} {1 1}}

test states-3.2 {each side state gets a conditional check; an unconditional group an unconditional one} -body {
    lassign [states_cell TLSUM] tree cell
    set text "cell (X) \{ pin (A) \{ timing () \{ related_pin : \"CLK\"; timing_type : setup_rising; when : \"B&C\";\
        rise_constraint (s) \{ values (\"0.01\"); \} fall_constraint (s) \{ values (\"0.02\"); \} \}\
        timing () \{ related_pin : \"CLK\"; timing_type : hold_rising; when : \"B&C\";\
        rise_constraint (s) \{ values (\"0.03\"); \} fall_constraint (s) \{ values (\"0.04\"); \} \}\
        timing () \{ related_pin : \"CLK\"; timing_type : setup_rising; when : \"!B&!C\";\
        rise_constraint (s) \{ values (\"0.05\"); \} fall_constraint (s) \{ values (\"0.06\"); \} \}\
        timing () \{ related_pin : \"CLK\"; timing_type : hold_rising; when : \"!B&!C\";\
        rise_constraint (s) \{ values (\"0.07\"); \} fall_constraint (s) \{ values (\"0.08\"); \} \} \}\
        pin (D) \{ timing () \{ related_pin : \"CLK\"; timing_type : setup_rising;\
        rise_constraint (s) \{ values (\"0.1\"); \} fall_constraint (s) \{ values (\"0.2\"); \} \}\
        timing () \{ related_pin : \"CLK\"; timing_type : hold_rising;\
        rise_constraint (s) \{ values (\"0.3\"); \} fall_constraint (s) \{ values (\"0.4\"); \} \} \} \}"
    set path [file join [scratch states_verilog] x.lib]
    write_text $path "library (x) \{ $text \}"
    set group [liberty::cell [liberty::read $path] X]
    list [verilog::checks $group A {A B C}] [verilog::checks $group D {D}]
} -result {{{when_B1C1 {B && C} when_B0C0 {!B && !C}} {{        $setuphold (posedge CLK &&& when_B1C1, posedge A, 0.01, 0.03);} {        $setuphold (posedge CLK &&& when_B0C0, posedge A, 0.05, 0.07);} {        $setuphold (posedge CLK &&& when_B1C1, negedge A, 0.02, 0.04);} {        $setuphold (posedge CLK &&& when_B0C0, negedge A, 0.06, 0.08);}}} {{} {{        $setuphold (posedge CLK, posedge D, 0.1, 0.3);} {        $setuphold (posedge CLK, negedge D, 0.2, 0.4);}}}}

test states-3.3 {setup and hold under different side states fail} -body {
    set text "library (x) \{ cell (X) \{ pin (A) \{ timing () \{ related_pin : \"CLK\"; timing_type : setup_rising; when : \"B\";\
        rise_constraint (s) \{ values (\"0.01\"); \} fall_constraint (s) \{ values (\"0.02\"); \} \}\
        timing () \{ related_pin : \"CLK\"; timing_type : hold_rising; when : \"!B\";\
        rise_constraint (s) \{ values (\"0.03\"); \} fall_constraint (s) \{ values (\"0.04\"); \} \} \} \} \}"
    set path [file join [scratch states_verilog_apart] x.lib]
    write_text $path $text
    states_fails {verilog::checks [liberty::cell [liberty::read $path] X] A {A B}} {*different or repeated side states}
} -result {1 1}

# The bench

test states-4.1 {the tolerance is 5% or 2 ps, whichever is more, either sign} -body {
    lmap value {0 30 40 41 100 -60} {format %.3f [states::tolerance $value]}
} -result {2.000 2.000 2.000 2.050 5.000 3.000}

test states-4.2 {a pattern is a miss only past the tolerance under the fastest arc} -body {
    set result [lmap pair {{94.9 100} {95.0 100} {17.9 20} {18.1 20} {120 100}} {
        lassign [states::shortfall {*}$pair] miss percent
        list $miss [format %.2f $percent]
    }]
    lappend result [states_fails {states::shortfall 10 0} {*gives 0 ps}]
} -result {{1 5.10} {0 5.00} {1 10.50} {0 9.50} {0 -20.00} {1 1}}

test states-4.3 {the stated constraint of a state is its own group's; a state no group names takes the greatest, in either order} -body {
    lassign [states_cell TLSUM] tree cell
    set gate [gates::gate TLSUM]
    list [states::stated $gate $cell A x111 hold_rising fall] [states::stated $gate $cell A x000 hold_rising fall] \
        [states::stated $gate $cell A x100 hold_rising fall] [states::stated $gate $cell B 1x00 hold_rising fall] \
        [states_fails {states::stated $gate $cell C 00x0 hold_rising fall} {*not one value}] \
        [states_fails {states::stated $gate $cell A x000 setup_rising fall} {*no setup_rising fall_constraint}]
} -result {{100.0 when} {200.0 when} {200.0 all} {300.0 all} {1 1} {1 1}}

test states-4.4 {the fastest arc is the least of every arc at the point, in either order; a point off the tables fails} -body {
    lassign [states_cell TLSUM] tree cell
    list [states::fastest $tree $cell Q fall 0.02 0.002] [states::fastest $tree $cell Q fall 0.02 0.06] \
        [states::fastest $tree $cell QN rise 0.4 0.06] [states::fastest $tree $cell Q rise 0.4 0.002] \
        [states_fails {states::fastest $tree $cell Q fall 0.05 0.002} {*no table point at 0.05 ns*}] \
        [states_fails {states::fastest $tree $cell Z fall 0.02 0.002} {*0 pins named Z}]
} -result {{300.0 {}} {390.0 !A&!B&C&K} {500.0 A&B&C&!K} {500.0 {}} {1 1} {1 1}}

test states-4.5 {the grid's corners come from the unconditional arc; a table of one CLK slew fails} -body {
    lassign [states_cell TLSUM] tree cell
    list [states::corners $tree $cell] \
        [states_fails {states::corners $tree [liberty::cell $tree ONE]} {*no grid of two indices}]
} -result {{{0.02 0.002} {0.02 0.06} {0.4 0.002} {0.4 0.06}} {1 1}}

test states-4.6 {the constraint deck runs the data far from the edge, then at x, and records both} -body {
    set gate [gates::gate TLSUM]
    set deck [states::constraint_deck $gate typ_1p20V_25C /h.spice /n.spice c1 A x000 hold fall 105.0]
    list [regexp -all -line {^tran } $deck] [regexp -all -line {^let x = 400$} $deck] \
        [regexp -all -line {^let x = 105.0$} $deck] [llength [states::constraint_records c1]] \
        [regexp {VB in_b 0 PWL\(0 0 } $deck] [regexp {VK in_k 0 PWL\(0 0 } $deck]
} -result {2 1 1 4 1 1}

test states-4.7 {the report counts misses and gives the greatest shortfall, in either order} -body {
    set constraints {{A x000 hold fall 100.0 all 0} {A x111 hold fall 100.0 when 1}}
    set first {{0.4 0.002 0001 Q fall 363.5 382.7 !A&!B&C&K 1 5.0} {0.4 0.06 0011 Q fall 400 400 {} 0 0.0}}
    set one [states::report [dict create constraints $constraints patterns $first core_s 1 transients 2]]
    set two [states::report [dict create constraints $constraints patterns [lreverse $first] core_s 1 transients 2]]
    list [regexp -inline -line {^constraint_misses = .*$} $one] [regexp -inline -line {^fast_arc_misses = .*$} $one] \
        [regexp -inline -line {^fast_arc_under_pct = .*$} $one] [regexp -inline -line {^fast_arc_under_pct = .*$} $two] \
        [regexp -all -line {^# miss } $one]
} -result {{{constraint_misses = 1}} {{fast_arc_misses = 1}} {{fast_arc_under_pct = 5.00}} {{fast_arc_under_pct = 5.00}} 2}

test states-4.8 {the bench fails without its environment or files} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    set first [states_fails {states::run TLSUM} {*SIGNOFF_HEADER is not set}]
    array set ::env {SIGNOFF_HEADER /nokit/header.spice SIGNOFF_NETLIST /nokit/cells.spice SIGNOFF_DIR /tmp SIGNOFF_CORNER typ_1p20V_25C}
    set second [states_fails {states::run TLSUM} {*no file /nokit/header.spice}]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    list $first $second
} -result {{1 1} {1 1}}
