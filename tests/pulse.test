# CLK pulse widths: the pattern walk, the clock train, the pulse-width
# tables, the walk search and the pulse-width bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root char char.tcl]
source [file join $::tlsynth::root char verilog.tcl]
source [file join $::tlsynth::root benches pulse.tcl]

proc pulse_case {name} {
    return [file join $::cases pulse $name]
}

proc pulse_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [string match $pattern $message]]
}

# Walk

test pulse-1.1 {the walk holds every ordered pair of patterns once, in n * n + 1 cycles} -body {
    lmap patterns {{0} {0 1} {00 01 10 11} {000 001 010 011 100 101 110 111}} {
        set walk [gates::pairs $patterns]
        set pairs {}
        for {set index 1} {$index < [llength $walk]} {incr index} {
            lappend pairs "[lindex $walk $index-1]>[lindex $walk $index]"
        }
        set all {}
        foreach first $patterns {
            foreach second $patterns {
                lappend all "$first>$second"
            }
        }
        list [llength $walk] [expr {[lsort $pairs] eq [lsort $all]}]
    }
} -result {{2 1} {5 1} {17 1} {65 1}}

test pulse-1.2 {a walk of no patterns fails} -body {
    pulse_fails {gates::pairs {}} {no patterns}
} -result {1 1}

# Clock train: the PWL is evaluated here with vdd = 1 and the widths read
# at 50%

proc pulse_points {first cycles ramp {names {}}} {
    set points {}
    foreach {time level} [gates::train_points $first $cycles $ramp] {
        set values {}
        foreach item [list $time $level] {
            set item [string trim $item "{}"]
            set item [string map [concat {vdd 1.0} $names] $item]
            regsub -all {([0-9.]+)n\M} $item {(\1e-9)} item
            lappend values [expr $item]
        }
        lappend points $values
    }
    return $points
}

# 50% crossings of a PWL, ps
proc pulse_crossings {points} {
    set crossings {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] t0 v0
        lassign [lindex $points $index] t1 v1
        if {$t1 <= $t0} {
            error "PWL times not increasing at $t1"
        }
        if {($v0 - 0.5) * ($v1 - 0.5) < 0 || ($v1 == 0.5 && $v0 != 0.5)} {
            lappend crossings [expr {round(1e15 * ($t0 + (0.5 - $v0) * ($t1 - $t0) / ($v1 - $v0))) / 1000.0}]
        }
    }
    return $crossings
}

proc pulse_widths_of {crossings} {
    set widths {}
    for {set index 1} {$index < [llength $crossings]} {incr index} {
        lappend widths [format %.1f [expr {[lindex $crossings $index] - [lindex $crossings $index-1]}]]
    }
    return $widths
}

test pulse-2.1 {phases longer than the ramp reach the rails and keep their widths at 50%} -body {
    set points [pulse_points 1.0 [lrepeat 3 {300e-12 200e-12}] 0.1]
    set levels [lsort -unique -real [lmap point $points {expr {double([lindex $point 1])}}]]
    list [lindex [pulse_crossings $points] 0] [pulse_widths_of [pulse_crossings $points]] $levels
} -result {1000.0 {300.0 200.0 300.0 200.0 300.0} {0.0 1.0}}

test pulse-2.2 {phases shorter than the ramp meet short of the rails at the same widths} -body {
    set points [pulse_points 1.0 [lrepeat 3 {300e-12 200e-12}] 0.5]
    set peaks [lsort -unique -real [lmap point [lrange $points 2 end-1] {
        expr {round(1000 * [lindex $point 1]) / 1000.0}}]]
    list [pulse_widths_of [pulse_crossings $points]] $peaks
} -result {{300.0 200.0 300.0 200.0 300.0} {0.3 0.8}}

test pulse-2.3 {a phase just past the ramp, and one just under it} -body {
    lmap high {100.1e-12 99.9e-12} {
        pulse_widths_of [pulse_crossings [pulse_points 1.0 [list [list $high 400e-12] [list $high 400e-12]] 0.1]]
    }
} -result {{100.1 400.0 100.1} {99.9 400.0 99.9}}

test pulse-2.4 {a parameter width evaluates as the number would, in unequal cycles too} -body {
    set names {th 250e-12}
    list [pulse_widths_of [pulse_crossings [pulse_points 0.5 {{1e-9 1e-9} {th {2e-9 - th}} {th {2e-9 - th}}} 0.2 $names]]] \
        [pulse_widths_of [pulse_crossings [pulse_points 0.5 [lrepeat 2 {th 150e-12}] 0.2 $names]]]
} -result {{1000.0 1000.0 250.0 1750.0 250.0} {250.0 150.0 250.0}}

test pulse-2.5 {no ramp, a first edge before 0 or no cycle fails} -body {
    list [pulse_fails {gates::train_points 1.0 {{1e-10 1e-10}} 0} {*ramp '0' ns is not positive}] \
        [pulse_fails {gates::train_points 0.2 {{1e-10 1e-10}} 0.5} {*starts before 0}] \
        [pulse_fails {gates::train_points 1.0 {} 0.5} {*of no cycles}]
} -result {{1 1} {1 1} {1 1}}

# Pulse-width tables

proc pulse_cell {name} {
    set tree [liberty::read [pulse_case widths.lib]]
    return [list $tree [liberty::cell $tree $name]]
}

test pulse-3.1 {a scalar width holds at every slew, a table by its own or its template's index} -body {
    lassign [pulse_cell SCALAR] tree cell
    set scalar [liberty::pulse_widths $tree $cell CLK]
    lassign [pulse_cell TABLE] tree cell
    set table [liberty::pulse_widths $tree $cell CLK]
    lassign [pulse_cell TEMPLATE] tree cell
    set template [liberty::pulse_widths $tree $cell CLK]
    list $scalar [dict get $table high] [dict get $template low] [liberty::at [dict get $scalar high] 0.4]
} -result {{high {{} 0.3} low {{} 0.2}} {{0.02 0.05 0.15 0.4} {0.3 0.31 0.35 0.5}}\
    {{0.02 0.05 0.15 0.4} {0.2 0.2 0.3 0.6}} 0.3}

test pulse-3.2 {a table is read between, at and past its points} -body {
    set table {{0.02 0.05 0.15 0.4} {0.2 0.2 0.3 0.6}}
    lmap slew {0.02 0.03 0.1 0.15 0.275 0.4 0.5 0.01} {
        format %.4f [liberty::at $table $slew]
    }
} -result {0.2000 0.2000 0.2500 0.3000 0.4500 0.6000 0.7200 0.2000}

test pulse-3.3 {a table of other length, a missing table and a garbled value fail} -body {
    lmap name {SHORT NONE GARBLED} {
        lassign [pulse_cell $name] tree cell
        set status [catch {liberty::pulse_widths $tree $cell CLK} message]
        list $status $message
    }
} -result {{1 {SHORT CLK min_pulse_width rise_constraint: 3 values over 4 slews}}\
    {1 {NONE CLK has 0 min_pulse_width rise_constraint tables}}\
    {1 {table fall_constraint (gate_pulse): '0.2x' is not a number}}}

test pulse-3.4 {the Verilog width is the greatest of a table, rising or falling with slew} -body {
    list [verilog::greatest {{0.02 0.4} {0.2 0.6}}] [verilog::greatest {{0.02 0.4} {0.6 0.2}}] \
        [verilog::greatest {{} 0.3}]
} -result {0.6 0.6 0.3}

test pulse-3.5 {the written table holds one width at each CLK slew up to CLK max_transition, and no other} -body {
    set slews [gates::pulse_slews]
    list $slews [join [gates::pulse_table rise_constraint $slews {300 310 350}] "\n"] \
        [pulse_fails {gates::pulse_table rise_constraint {0.02 0.05} {300 310}} {*expected one at each of*}] \
        [pulse_fails {gates::pulse_table rise_constraint $gates::clk_slews {300 310 350 500}} {*expected one at each of*}] \
        [pulse_fails {gates::pulse_table rise_constraint $slews {300 310}} {*expected one at each of*}]
} -result {{0.02 0.05 0.15} {rise_constraint (gate_pulse) {
  index_1 ("0.02, 0.05, 0.15");
  values ("0.3, 0.31, 0.35");
}} {1 1} {1 1} {1 1}}

# Walk search

proc pulse_records {top lo hi settled} {
    return [dict create {top_errors walk} $top {lo walk} $lo {hi walk} $hi {settled walk} $settled]
}

test pulse-4.1 {the search's step is the least passing one, settled by a seed or by bisection} -body {
    list [gates::walk_result [pulse_records 0 7 8 0] walk case] \
        [gates::walk_result [pulse_records 5 2 3 1] walk case] \
        [gates::walk_result [pulse_records 0 -1 0 1] walk case]
} -result {8 3 0}

test pulse-4.2 {wrong captures at the top, or an undecided bracket, fail} -body {
    list [pulse_fails {gates::walk_result [pulse_records 1 79 80 0] walk case} {case: the walk still has 1 wrong*}] \
        [pulse_fails {gates::walk_result [pulse_records 0 6 8 0] walk case} {case: * undecided between 6 and 8*}]
} -result {{1 1} {1 1}}

test pulse-4.3 {transients of a search: a seed's one or two, then the top and the bisection} -body {
    list [gates::walk_transients [pulse_records 0 2 3 1] walk 3] [gates::walk_transients [pulse_records 0 -1 0 1] walk 0] \
        [gates::walk_transients [pulse_records 0 7 8 0] walk 3] [gates::walk_transients [pulse_records 0 7 8 0] walk ""]
} -result {2 1 10 8}

test pulse-4.4 {a seed past the top, below 0 or not a step fails} -body {
    set gate [gates::gate TLDFF]
    set walk [gates::pairs {0 1}]
    lmap seed [list [expr {$gates::walk_top + 1}] -1 2.5] {
        pulse_fails {gates::walk_deck $gate typ_1p20V_25C netlist.spice walk $walk 300 0.05 0.09 140 $seed} \
            {walk seed * is not a step*}
    }
} -result {{1 1} {1 1} {1 1}}

test pulse-4.5 {after the 2.4 ns lead cycle, each capture is read after the next rising crossing, and the inputs change at CLK fall} -body {
    set gate [gates::gate TLDFF]
    set walk [gates::pairs {0 1}]
    set deck [gates::walk_deck $gate typ_1p20V_25C netlist.spice walk $walk 300 0.05 0.09 140]
    set reads [lmap {- expression} [regexp -all -inline -line {^let at = (.*)$} $deck] {
        expr {round(1e12 * [expr [string map {hv 300e-12 lv 200e-12} $expression]])}}]
    regexp -line {^VD \S+ 0 PWL\((.*)\)$} $deck -> points
    set changes {}
    foreach {time level} [lrange $points 2 end] {
        lappend changes [expr {round(1e12 * [expr [string map {th 300e-12 tl 200e-12} [string trim $time {{}}]]])}]
    }
    list [lrange $reads 1 5] [lrange $changes 0 3]
} -result {{3990 4490 4990 5490 5990} {3658 3742 4158 4242}}

# Pulse-width bench

test pulse-5.1 {a capture is wrong where Q or QN lies past the level share, either side, for either result} -body {
    set gate [gates::gate TLDFF]
    set share [expr {$truth::level_share * 1.2}]
    set walk {1 0 1 0}
    set records [dict create {q 0} [expr {1.2 - $share + 0.001}] {qn 0} [expr {$share - 0.001}] \
        {q 1} [expr {$share + 0.001}] {qn 1} 1.2 \
        {q 2} 1.2 {qn 2} [expr {$share + 0.001}] \
        {q 3} 0 {qn 3} [expr {1.2 - $share - 0.001}]]
    pulse::wrong $gate $walk $records 1.2
} -result {{1 0} {2 1} {3 0}}

test pulse-5.2 {the least CLK high and low at the pin, wherever the least cycle lies} -body {
    set early [dict create {rise 0} 1e-9 {fall 0} 1.29e-9 {rise 1} 1.5e-9 {fall 1} 1.8e-9 {rise 2} 2.0e-9]
    set late [dict create {rise 0} 1e-9 {fall 0} 1.3e-9 {rise 1} 1.49e-9 {fall 1} 1.78e-9 {rise 2} 2.0e-9]
    lmap records [list $early $late] {
        lmap value [pulse::least_widths $records 2] {format %.3f $value}
    }
} -result {{0.290 0.200} {0.290 0.190}}

test pulse-5.3 {CLK crossings out of order fail} -body {
    set records [dict create {rise 0} 1e-9 {fall 0} 0.9e-9 {rise 1} 1.5e-9]
    pulse_fails {pulse::least_widths $records 1} {*out of order in cycle 0}
} -result {1 1}

test pulse-5.4 {the bench's slews stop at CLK max_transition, and the least delay is of any arc, wherever it lies} -body {
    set result {}
    foreach name {TABLE LIMITED} {
        lassign [pulse_cell $name] tree cell
        set stated [pulse::stated $tree $cell]
        lappend result [dict get $stated slews] [dict get $stated fastest]
    }
    lassign [pulse_cell NARROW] tree cell
    lappend result [pulse_fails {pulse::stated $tree $cell} {*no CLK slew of the tables is within max_transition 0.01 ns}]
} -result {{0.02 0.05 0.15 0.4} 0.15 {0.02 0.05 0.15} 0.14 {1 1}}

test pulse-5.5 {the bench's widths are the stated ones at the slew, 5% over} -body {
    lassign [pulse_cell TABLE] tree cell
    set widths [liberty::pulse_widths $tree $cell CLK]
    lmap value [pulse::targets $widths 0.1] {format %.4f $value}
} -result {0.3465 0.2625}

test pulse-5.6 {the report sums the wrong captures of every run and names the first patterns} -body {
    set figures [dict create walk {0 0 1 1 0} core_s 1.0 transients 2 runs [list \
        [list ramp 0.05 0.006 0.3 0.2 0.3 0.2 {}] \
        [list sg13g2_buf_2 0.04 0.002 0.3 0.2 0.29 0.19 {{1 0} {2 1}}]]]
    pulse::report $figures
} -result {# CLK source, slew ns, load pF, high and low ps, least high and low at the pin ps, wrong of 5 captures
# ramp 0.050 0.006 300.0 200.0 300.0 200.0 0
# sg13g2_buf_2 0.040 0.002 300.0 200.0 290.0 190.0 2 (0 1)
errors = 2
captures = 10
transients = 2
core_s = 1.0}

test pulse-5.7 {the bench fails with no netlist, no Liberty cell or an unset variable} -body {
    set folder [scratch pulse_bench]
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [list [pulse_fails {pulse::run TLDFF} {pulse: SIGNOFF_HEADER is not set}]]
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    write_text $::env(SIGNOFF_HEADER) "* header\n"
    set ::env(SIGNOFF_NETLIST) [file join $folder none.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) typ_1p20V_25C
    lappend result [pulse_fails {pulse::run TLDFF} {pulse: no file *none.spice}]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    set result
} -result {{1 1} {1 1}}

test pulse-6.1 {seeds from the committed widths: a table's entry, one value at every slew, the least CLK low} -body {
    set folder [pulse_case committed]
    list [char::committed_pulse TLDFF typ_1p20V_25C high 0.15 $folder] \
        [char::committed_pulse TLDFF typ_1p20V_25C low 0.4 $folder] \
        [char::committed_pulse TLMAJ3 typ_1p20V_25C low 0.4 $folder] \
        [char::committed_low TLDFF typ_1p20V_25C $folder] [char::committed_low TLMAJ3 typ_1p20V_25C $folder] \
        [char::committed_pulse TLSUM typ_1p20V_25C high 0.05 $folder] \
        [char::committed_pulse TLDFF slow_1p08V_125C high 0.05 $folder]
} -result {350.0 600.0 200.0 200 200 {} {}}

test pulse-6.2 {the walk deck counts a capture wrong just past the level share, either side, for either result} -body {
    set gate [gates::gate TLDFF]
    set lines [gates::walk_checks $gate {1 0} {r1 r2} typ_1p20V_25C]
    set low [expr {$truth::level_share * 1.2}]
    set high [expr {1.2 - $low}]
    list [lsearch -all -inline $lines "if wq* $high"] [lsearch -all -inline $lines "if wq* $low"] \
        [lsearch -all -inline $lines "let at = *"]
} -result {{{if wq lt 0.96} {if wqn lt 0.96}} {{if wqn gt 0.24} {if wq gt 0.24}} {{let at = r1} {let at = r2}}}

test pulse-6.3 {the CLK high search's seed is the stated CLK high less the walk's steps, or none} -body {
    set folder [pulse_case committed]
    set saved $::char::seed_folder
    set ::char::seed_folder $folder
    set result [list [char::high_seed TLDFF typ_1p20V_25C 0.15 200] [char::high_seed TLDFF typ_1p20V_25C 0.05 200] \
        [char::high_seed TLMAJ3 typ_1p20V_25C 0.05 200] [char::high_seed TLSUM typ_1p20V_25C 0.05 200] \
        [char::high_seed TLDFF typ_1p20V_25C 0.05 ""]]
    set ::char::seed_folder $saved
    set result
} -result {250.0 310.0 300.0 {} {}}
