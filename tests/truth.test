# Truth-table bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root benches truthtable.tcl]
source [file join $::tlsynth::root benches truthclock.tcl]

proc truth_case {name} {
    return [file join $::cases truth $name]
}

# Header as signoff writes it, for corner typ_1p20V_25C or slow_1p08V_125C
proc truth_header {folder corner {extra {}}} {
    return [truthclock::header $folder $corner $extra]
}

# Margin search alone: dict pattern -> {margin note}
proc truth_search {name netlist corner {extra {}} {seeds {}}} {
    set folder [scratch truth_search]
    set gate [truth::gate $name]
    set vdd [dict get {typ_1p20V_25C 1.2 slow_1p08V_125C 1.08} $corner]
    set deck [file join $folder search.sp]
    write_text $deck [truth::margin_deck $gate [truth_header $folder $corner $extra] $netlist \
                          $name [string tolower [truth::ports $gate]] $corner $vdd $seeds]
    lassign [truth::ngspice $folder $deck] text seconds
    set result [dict create]
    dict for {pattern trials} [truth::parse_trials $text [truth::searched $gate] search] {
        dict set result $pattern [truth::margin $trials]
    }
    return $result
}

# Truth table alone: errors
proc truth_table {name netlist corner {connections {}}} {
    set folder [scratch truth_table]
    set gate [truth::gate $name]
    if {$connections eq ""} {
        set connections [string tolower [truth::ports $gate]]
    }
    set deck [file join $folder table.sp]
    write_text $deck [truth::table_deck $gate [truth_header $folder $corner] $netlist $name $connections $corner]
    lassign [truth::ngspice $folder $deck] text seconds
    set vdd [dict get {typ_1p20V_25C 1.2 slow_1p08V_125C 1.08} $corner]
    return [truth::errors $gate [truth::parse_table $text [truth::sequence $gate]] $vdd]
}

proc truth_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [regexp -- $pattern $message]]
}

set ::truth_tlmaj3 [file join $::tlsynth::root spice TLMAJ3.spice]
set ::truth_tlsum [file join $::tlsynth::root spice TLSUM.spice]

# Patterns and directions

test truth-1.1 {TLMAJ3 searches sum = T and T - 1} -body {
    set gate [truth::gate TLMAJ3]
    list [truth::searched $gate] [lmap p [truth::searched $gate] {truth::class $gate $p}]
} -result {{001 010 011 100 101 110} {Tm1 Tm1 T Tm1 T T}}

test truth-1.2 {TLSUM lists 0000 as having no margin} -body {
    set gate [truth::gate TLSUM]
    list [truth::searched $gate] [truth::without_margin $gate]
} -result {{0010 0100 0111 1000 1011 1101 1111} 0000}

test truth-1.3 {only inputs at 1 move, against the correct output} -body {
    set gate [truth::gate TLSUM]
    list [truth::directions $gate 1111] [truth::directions $gate 1101] \
        [truth::directions $gate 0010] [truth::directions [truth::gate TLMAJ3] 001]
} -result {{-1 -1 -1 1} {1 1 0 -1} {0 0 -1 0} {0 0 1}}

test truth-1.4 {every pattern runs after both previous results (R13)} -body {
    set missing {}
    foreach name {TLMAJ3 TLSUM} {
        set gate [truth::gate $name]
        set cycles [truth::sequence $gate]
        set after [dict create]
        for {set index 1} {$index < [llength $cycles]} {incr index} {
            set previous [truth::expected $gate [lindex $cycles [expr {$index - 1}]]]
            dict set after [lindex $cycles $index] $previous 1
        }
        foreach pattern [truth::patterns $gate] {
            foreach value {0 1} {
                if {![dict exists $after $pattern $value]} {
                    lappend missing "$name $pattern after $value"
                }
            }
        }
    }
    set missing
} -result {}

# Margin from trials

test truth-2.1 {a turn-over just inside the bracket is found} -body {
    truth::margin {{0 0.4} {0.6 -0.001} {0.59 0.001}}
} -result {0.595 {}}

test truth-2.2 {right at the bracket's edge reports the edge and says so} -body {
    truth::margin {{0 0.4} {0.6 0.001}}
} -result {0.6 edge}

test truth-2.3 {wrong at zero offset has margin zero} -body {
    truth::margin {{0 -0.01}}
} -result {0 wrong}

test truth-2.4 {the closest right and wrong trials set the margin} -body {
    truth::margin {{0.3 0.3} {0.9 -0.3} {0.5 0.1} {0.7 -0.1}}
} -result {0.6 {}}

test truth-2.5 {least picks the smaller margin in either order} -body {
    list [truth::least {011 0.2 101 0.1}] [truth::least {011 0.1 101 0.2}]
} -result {{101 0.1} {011 0.1}}

test truth-2.6 {worst margins and the least ratio, unequal in both orders} -body {
    set gate [truth::gate TLMAJ3]
    set schematic {}
    set extracted {}
    foreach pattern [truth::searched $gate] margin {0.5 0.5 0.2 0.5 0.2 0.2} ext {0.5 0.4 0.2 0.5 0.1 0.2} {
        dict set schematic $pattern [list [list 0 1] [list $margin 0]]
        dict set extracted $pattern [list [list 0 1] [list $ext 0]]
    }
    set one [truth::figures $gate $schematic $extracted]
    # the other order: the low values on the first patterns
    dict set extracted 001 {{0 1} {0.3 0}}
    dict set extracted 010 {{0 1} {0.5 0}}
    dict set extracted 011 {{0 1} {0.1 0}}
    dict set extracted 101 {{0 1} {0.2 0}}
    set two [truth::figures $gate $schematic $extracted]
    lmap figures [list $one $two] {
        list [dict get $figures margin_T] [dict get $figures margin_Tm1] [dict get $figures ratio]
    }
} -result {{{101 0.1} {010 0.4} {101 0.5}} {{011 0.1} {001 0.3} {011 0.5}}}

test truth-2.7 {a schematic margin of zero gives a ratio of zero} -body {
    set gate [truth::gate TLMAJ3]
    set schematic {}
    foreach pattern [truth::searched $gate] {
        dict set schematic $pattern {{0 1} {0.2 0}}
    }
    set extracted $schematic
    dict set schematic 110 {{0 -1}}
    dict get [truth::figures $gate $schematic $extracted] ratio
} -result {110 0.0}

# Parsing

test truth-3.1 {trials are read per pattern} -body {
    set trials [truth::parse_trials [read_text [truth_case trials_good.out]] \
                    [truth::searched [truth::gate TLMAJ3]] good]
    list [dict get $trials 011] [truth::margin [dict get $trials 100]] [truth::margin [dict get $trials 010]]
} -result {{{0 0.46} {0.6 -0.58} {0.2 -0.01} {0.1 0.4}} {0 wrong} {0.6 edge}}

test truth-3.2 {a pattern missing from the output fails} -body {
    truth_fails {truth::parse_trials [read_text [truth_case trials_missing.out]] \
                     [truth::searched [truth::gate TLMAJ3]] missing} {no trial of pattern 010}
} -result {1 1}

test truth-3.3 {a garbled trial line fails} -body {
    truth_fails {truth::parse_trials [read_text [truth_case trials_garbled.out]] \
                     [truth::searched [truth::gate TLMAJ3]] garbled} {garbled line}
} -result {1 1}

test truth-3.4 {a figure that is no number fails} -body {
    truth_fails {truth::parse_trials [read_text [truth_case trials_nan.out]] \
                     [truth::searched [truth::gate TLMAJ3]] nan} {is not a number}
} -result {1 1}

test truth-3.5 {a search that did not finish fails} -body {
    truth_fails {truth::parse_trials [read_text [truth_case trials_unfinished.out]] \
                     [truth::searched [truth::gate TLMAJ3]] unfinished} {did not finish}
} -result {1 1}

test truth-3.6 {an ngspice error fails the run} -body {
    truth_fails {truth::parse_trials [read_text [truth_case trials_error.out]] \
                     [truth::searched [truth::gate TLMAJ3]] error} {ngspice says: Error}
} -result {1 1}

test truth-3.7 {a truth table is read in order} -body {
    truth::parse_table [read_text [truth_case table_good.out]] {111 000 000 000}
} -result {{111 1.2 0.0} {000 0.0 1.2} {000 0.0 1.2} {000 0.0 1.2}}

test truth-3.8 {a missing or misplaced cycle fails} -body {
    list [truth_fails {truth::parse_table [read_text [truth_case table_missing.out]] {111 000 000 000}} {out of order}] \
        [truth_fails {truth::parse_table [read_text [truth_case table_order.out]] {111 000 000 000}} {out of order}] \
        [truth_fails {truth::parse_table "cycle 0 111 1.2 0.0\ntable done\n" {111 000}} {1 of 2 cycles}]
} -result {{1 1} {1 1} {1 1}}

test truth-3.9 {a level just past a fifth of VDD from its rail is an error} -body {
    set gate [truth::gate TLMAJ3]
    list [truth::errors $gate {{111 0.961 0.239}} 1.2] [truth::errors $gate {{111 0.959 0.0}} 1.2] \
        [truth::errors $gate {{111 1.2 0.241}} 1.2] [truth::errors $gate {{000 1.2 0.0} {111 0.0 1.2}} 1.2]
} -result {0 1 1 2}

# Inputs

test truth-4.1 {an unknown corner fails} -body {
    truth_fails {truth::clock nokit_corner} {no clock for corner 'nokit_corner'}
} -result {1 1}

test truth-4.2 {a netlist with its ports in another order fails} -body {
    truth_fails {truth::subcircuit [truth_case wrong_ports.spice] TLMAJ3 [truth::ports [truth::gate TLMAJ3]]} \
        {has ports}
} -result {1 1}

test truth-4.3 {a missing netlist fails} -body {
    truth_fails {truth::subcircuit [truth_case absent.spice] TLMAJ3 {}} {no netlist}
} -result {1 1}

test truth-4.4 {the schematic is renamed, its ends too} -body {
    set text [truth::subcircuit $::truth_tlmaj3 TLMAJ3 [truth::ports [truth::gate TLMAJ3]] TLMAJ3_schematic]
    list [regexp -line {^\.subckt TLMAJ3_schematic CLK} $text] [regexp -line {^\.ends TLMAJ3_schematic$} $text] \
        [regexp {TLMAJ3 } $text]
} -result {1 1 0}

test truth-4.5 {a run without signoff's settings fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [truth_fails {truth::run TLMAJ3} {SIGNOFF_HEADER is not set}]
    array set ::env $saved
    set result
} -result {1 1}

test truth-4.6 {a gate with no spec fails} -body {
    truth_fails {truth::gate NOKIT} {nokit.spec: file: missing}
} -result {1 1}

test truth-4.7 {an ngspice run that fails is no result} -body {
    set folder [scratch truth_failed]
    set gate [truth::gate TLMAJ3]
    set deck [file join $folder search.sp]
    write_text $deck [truth::margin_deck $gate [truth_header $folder typ_1p20V_25C] \
        [truth_case garbled.spice] TLMAJ3 [string tolower [truth::ports $gate]] typ_1p20V_25C 1.2]
    truth_fails {
        lassign [truth::ngspice $folder $deck] text seconds
        truth::parse_trials $text [truth::searched $gate] garbled
    } {truthtable: }
} -result {1 1}

# The search on a stand-in whose turn-over is set

test truth-5.1 {a turn-over just past VDD/2 reports the edge, just inside it is found} -body {
    set standin [truth_case standin.spice]
    set past [truth_search TLMAJ3 $standin typ_1p20V_25C [list ".param s0=[expr {1.5 + 0.002 / 1.2}]"]]
    set inside [truth_search TLMAJ3 $standin typ_1p20V_25C [list ".param s0=[expr {1.5 - 0.002 / 1.2}]"]]
    lassign [dict get $inside 001] margin note
    list [dict get $past 001] [expr {abs($margin - 0.598) < 0.001}] $note
} -result {{0.6 edge} 1 {}}

test truth-5.2 {a seeded search finds a turn-over below half the seed} -body {
    set seeds {}
    foreach pattern [truth::searched [truth::gate TLMAJ3]] {
        dict set seeds $pattern 0.9
    }
    set result [truth_search TLMAJ3 [truth_case standin.spice] typ_1p20V_25C {".param s0=1.5"} $seeds]
    lassign [dict get $result 011] margin note
    list [expr {abs($margin - 0.3) < 0.002}] $note
} -result {1 {}}

# The gates' transistors

test truth-6.1 {a threshold bank one finger short has a T - 1 margin near zero (R1)} -body {
    set folder [scratch truth_short]
    set netlist [file join $folder TLMAJ3.spice]
    set text [read_text $::truth_tlmaj3]
    if {![regsub -line {^XMBR3 .*\n} $text "" text]} {
        error "no finger XMBR3"
    }
    write_text $netlist $text
    set result [truth_search TLMAJ3 $netlist typ_1p20V_25C]
    set worst 1
    foreach pattern {001 010 100} {
        set worst [expr {min($worst, [lindex [dict get $result $pattern] 0])}]
    }
    expr {$worst < 0.01}
} -result 1

test truth-6.2 {TLSUM with K and A swapped reports errors} -body {
    set gate [truth::gate TLSUM]
    set connections [string tolower [truth::ports $gate]]
    set swapped [lreplace $connections 1 1 k]
    set swapped [lreplace $swapped 4 4 a]
    list [truth_table TLSUM $::truth_tlsum typ_1p20V_25C] \
        [expr {[truth_table TLSUM $::truth_tlsum typ_1p20V_25C $swapped] > 0}]
} -result {0 1}

test truth-6.3 {TLMAJ3 is right on every cycle of its truth table} -body {
    truth_table TLMAJ3 $::truth_tlmaj3 slow_1p08V_125C
} -result 0

# Second calculations at typ_1p20V_25C: TLMAJ3's margin at sum = T, 4
# fingers of the inputs against the threshold bank's 3

# Threshold voltage of one bank finger: linear extrapolation at the
# greatest gm, VDS 50 mV
proc truth_vth {} {
    set folder [scratch truth_vth]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set deck [file join $folder vth.sp]
    write_text $deck [join [list "* bank finger threshold" ".lib $models mos_tt" .temp\ 25 \
        "Vg g 0 0" "Vd d 0 0.05" "XM1 d g 0 0 sg13_lv_nmos w=0.3u l=0.26u ng=1" \
        .control "set num_threads=1" "dc Vg 0 1.2 0.005" "let id = -i(Vd)" "let gm = deriv(id)" \
        "meas dc gmax max gm" "meas dc vgm when gm=gmax" "meas dc idm find id at=vgm" \
        "let vth = vgm - idm / gmax - 0.025" "echo \"vth \$&vth\"" .endc .end ""] "\n"]
    lassign [truth::ngspice $folder $deck] text seconds
    if {![regexp -line {^vth (\S+)$} $text -> vth]} {
        error "no threshold voltage"
    }
    return [truth::number $vth vth]
}

proc truth_margin_T {} {
    if {![info exists ::truth_margin_T]} {
        set result [truth_search TLMAJ3 $::truth_tlmaj3 typ_1p20V_25C]
        set ::truth_margin_T [lindex [dict get $result 011] 0]
    }
    return $::truth_margin_T
}

proc truth_within {estimate simulated factor} {
    set ratio [expr {$simulated / $estimate}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

test truth-7.1 {square law, 4 (Vov - m)^2 = 3 Vov^2, within 1.5 of the simulated margin} -body {
    set vov [expr {1.2 - [truth_vth]}]
    truth_within [expr {$vov * (1 - sqrt(0.75))}] [truth_margin_T] 1.5
} -result 1

test truth-7.2 {triode law, 4 (Vov - m) = 3 Vov, within 1.5 of the simulated margin} -body {
    set vov [expr {1.2 - [truth_vth]}]
    truth_within [expr {$vov * 0.25}] [truth_margin_T] 1.5
} -result 1

# A second simulation: plain bisection on Q at the end of the evaluation,
# against the search on the sense nodes
test truth-7.3 {bisection on Q at the end of CLK high finds the margin of 011 within 5%} -body {
    set folder [scratch truth_bisect]
    set gate [truth::gate TLMAJ3]
    set clock [truth::clock typ_1p20V_25C]
    set deck [truth::margin_deck $gate [truth_header $folder typ_1p20V_25C] $::truth_tlmaj3 \
                  TLMAJ3 [string tolower [truth::ports $gate]] typ_1p20V_25C 1.2]
    set end [expr {$truth::first_edge_ps + 2 * [dict get $clock high] + [dict get $clock low] - 20}]
    set lines [list [string range $deck 0 [string first .control $deck]-1] .control "set num_threads=1"]
    foreach {input before bit sign} {a 0 0 0 b 0 1 -1 c 0 1 -1} {
        lappend lines "alterparam ${input}_before = $before" "alterparam ${input}_bit = $bit" \
            "alterparam ${input}_sign = $sign"
    }
    lappend lines "let lo = 0" "let hi = 0.6" "let x = 0" "let k = 0" "while k lt 12" \
        "let x = (lo + hi) / 2" "alterparam off = \$&x" reset "tran 10p ${end}p" \
        "meas tran q find v(q) at=${end}p" "if q gt 0.6" "let lo = x" else "let hi = x" end \
        "destroy all" "let k = k + 1" end "echo \"bisect \$&lo \$&hi\"" .endc .end ""
    write_text [file join $folder bisect.sp] [join $lines "\n"]
    lassign [truth::ngspice $folder [file join $folder bisect.sp]] text seconds
    if {![regexp -line {^bisect (\S+) (\S+)$} $text -> lo hi]} {
        error "no bisection result"
    }
    set bisection [expr {($lo + $hi) / 2}]
    set search [truth_margin_T]
    expr {abs($bisection - $search) < 0.05 * $search ? 1 : "bisection $bisection, search $search"}
} -result 1

# Clock study

test truth-8.1 {the shortest CLK low is the least one from which all longer are right} -body {
    list [truthclock::shortest {150 2 200 0 250 0}] [truthclock::shortest {250 0 200 0 150 2}]
} -result {200 200}

test truth-8.2 {a wrong low above a right one moves the shortest up, in either order} -body {
    list [truthclock::shortest {150 0 200 3 250 0}] [truthclock::shortest {250 0 200 3 150 0}]
} -result {250 250}

test truth-8.3 {wrong at the longest low, no results or a garbled count fail} -body {
    list [truth_fails {truthclock::shortest {150 0 200 1}} {wrong at the longest}] \
        [truth_fails {truthclock::shortest {}} {no CLK-low results}] \
        [truth_fails {truthclock::shortest {150 0 200 x}} {not a count}]
} -result {{1 1} {1 1} {1 1}}
