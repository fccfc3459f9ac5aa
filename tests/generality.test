# Generality set, sense PMOS sizing, TAP contacts and the gate study

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root synth sizing.tcl]
source [file join $::tlsynth::root studies studygates.tcl]
if {![namespace exists ::truth]} {
    source [file join $::tlsynth::root benches truthtable.tcl]
}
cd $::tlsynth::root

proc set_measures {} {
    set result {}
    foreach file [lsort [glob tests/cases/gates/*.spec]] {
        set spec [spec::read $file]
        set inputs [dict get $spec inputs]
        set threshold [dict get $spec threshold]
        set weights [lmap {input weight} $inputs {set weight}]
        lassign [study::measures $inputs $threshold] fanin weight fingers
        lappend result [dict create fanin $fanin weight $weight fingers $fingers threshold $threshold \
            negatives [llength [lsearch -all -regexp $weights {^-}]]]
    }
    return $result
}

proc any_of {rows script} {
    foreach row $rows {
        dict with row {}
        if $script { return 1 }
    }
    return 0
}

# Study row with the given figures
proc study_row {gate fanin weight {errors 0} {margin_T 50} {margin_Tm1 50} {ratio 1.0} {corner typ_1p20V_25C} {decision 4}} {
    return [dict create gate $gate inputs {A 1 B 1 C 1} threshold 2 fanin $fanin weight $weight fingers 6 \
        decision $decision corner $corner errors $errors margin_T_mV $margin_T margin_T_sum 2 \
        margin_Tm1_mV $margin_Tm1 margin_Tm1_sum 1 margin_ratio $ratio]
}

proc study_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [regexp -- $pattern $message]]
}

# The set

test generality-1.1 {the set holds a gate at the fan-in limit, a weight 3, T at or below 0, two negative weights and a 14-finger bank} -body {
    set rows [set_measures]
    list [any_of $rows {$fanin == [dict get [spec::limits] max_fanin]}] [any_of $rows {$weight == 3}] \
        [any_of $rows {$threshold <= 0}] [any_of $rows {$negatives >= 2}] [any_of $rows {$fingers >= 14}]
} -result {1 1 1 1 1}

test generality-1.2 {the configuration lists every gate of the set with its bench} -body {
    set text [read_text signoff/generality.toml]
    set missing {}
    foreach file [glob tests/cases/gates/*.spec] {
        set name [dict get [spec::read $file] name]
        if {![string match "*\"$name\"*" $text] || ![string match "*truthtable.tcl $name $file *" $text]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test generality-1.3 {the bench reads a gate outside specs/ from its own spec} -body {
    set gate [truth::gate GEN_WIDE tests/cases/gates/gen_wide.spec]
    list [dict get $gate inputs] [dict get $gate weights] [dict get $gate threshold] [llength [truth::searched $gate]]
} -result {{A B C D E} {2 2 1 1 1} 4 14}

test generality-1.4 {a spec that names another gate than the bench's fails} -body {
    study_fails {truth::gate GEN_W3 tests/cases/gates/gen_wide.spec} {names GEN_WIDE, not GEN_W3}
} -result {1 1}

# Sense PMOS by bank width

test generality-2.1 {a 16-finger bank, the table's last row, gets two 0.6 um precharge fingers} -body {
    set size [sizing::sense_pmos 16]
    list [dict get $size precharge] [dict get $size latch_p]
} -result {{w 4 l 1 nf 2} {w 4 l 1 nf 2}}

test generality-2.2 {a 17-finger bank, one past the table, has no size} -body {
    sizing::sense_pmos 17
} -returnCodes error -result {sizing: no sense PMOS size for a bank of 17 fingers, the table ends at 16}

test generality-2.3 {TLMAJ3's precharge is two 0.6 um fingers a side, in the schematic too} -body {
    set devices [sizing::devices [spec::read specs/tlmaj3.spec]]
    set widths {}
    foreach device $devices {
        if {[lindex [dict get $device role] 0] eq "precharge"} {
            lappend widths [dict get $device name] [format %.2f [rules::to_microns [sizing::width $device]]]
        }
    }
    list $widths [regexp -all -line {^XMC[LR]_\d SL|^XMC[LR]_\d SR} [read_text spice/TLMAJ3.spice]] \
        [regexp -all -line {^XMC[LR]_\d S[LR] CLK VDD VNW sg13_lv_pmos w=0.600u l=0.130u} [read_text spice/TLMAJ3.spice]]
} -result {{MCL_1 0.60 MCL_2 0.60 MCR_1 0.60 MCR_2 0.60} 4 4}

# TAP

test generality-3.1 {TAP's substrate contacts sit one to a site, centred, so a TAP shifted by whole sites lands on them (R26)} -body {
    set out [scratch tap_contacts]
    exec env TLSYNTH_OUT=$out [file join $::tlsynth::root bin tlsynth] specs/tap.spec 2>@1
    set text [read_text [file join $out TAP TAP.mag]]
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    set layer ""
    set centres {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer eq "psubdiffcont" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend centres [format %.3f [expr {($x1 + $x2) / 2.0 * 0.01 * $numerator / $denominator}]] \
                [format %.3f [expr {($y1 + $y2) / 2.0 * 0.01 * $numerator / $denominator}]]
        }
    }
    set centres
} -result {0.240 0.000 0.720 0.000}

# Gate study: report, CSV, limits

test generality-4.1 {GEN_WIDE's measures: fan-in 2 + 2 + 1 + 1 + 1 = 7, weight 2, 2 x 7 = 14 fingers, 8 against 7 at 11000} -body {
    study::measures {A 2 B 2 C 1 D 1 E 1} 4
} -result {7 2 14 8}

test generality-4.2 {a T at or below zero puts 1 - 2T fingers in the input bank} -body {
    list [study::measures {A -1 B -1 C -1} -1] [study::measures {A -1 B -1} 0]
} -result {{3 1 6 4} {2 1 4 2}}

test generality-4.2.1 {the decision: T = 6 of 3, 2, 1 compares 2 x 6 = 12 fingers with 2 x 6 - 1, T = -4 of 1, -2, -3 at 111 gives 1 - 2T = 9 and 2 for A, 11, against 10} -body {
    list [spec::decision {{A 3} {B 2} {C 1}} 6] [spec::decision {{A 1} {B -2} {C -3}} -4] \
        [spec::decision {{A 1} {B 1} {C 1} {K -2}} 1]
} -result {{12 11} {11 10} {6 5}}

test generality-4.3 {the sweep has weights 1 to 3 of both signs, T over its whole range, reaches the fan-in limit and holds the set} -body {
    set weights {}
    set fanin 0
    set complete 1
    foreach gate [study::sweep] {
        lassign $gate name inputs threshold
        foreach {input weight} $inputs { lappend weights $weight }
        set fanin [expr {max($fanin, [lindex [study::measures $inputs $threshold] 0])}]
    }
    foreach inputs $study::shapes {
        lassign [study::sums $inputs] positive negative
        set thresholds [lmap gate [study::sweep] {
            expr {[lindex $gate 1] eq $inputs && [string match SG* [lindex $gate 0]] ? [lindex $gate 2] : [continue]}
        }]
        if {$thresholds ne [lmap value [lrepeat [expr {$positive - $negative}] 0] {incr negative}]} {
            set complete 0
        }
    }
    set names [lmap gate [study::sweep] {lindex $gate 0}]
    set set_names [lmap file [glob tests/cases/gates/*.spec] {dict get [spec::read $file] name}]
    list [lsort -integer -unique $weights] $fanin $complete [expr {[llength [lmap name $set_names {
        expr {$name in $names ? $name : [continue]}
    }]] == [llength $set_names]}]
} -result [list {-3 -2 -1 1 2 3} [dict get [spec::limits] max_fanin] 1 1]

test generality-4.4 {a row at each bar passes, one just past fails} -body {
    set limits [study::rows_of_spec]
    lmap row [list [study_row G 3 1 0 20 20 0.8] [study_row G 3 1 1] [study_row G 3 1 0 19.99] \
                   [study_row G 3 1 0 50 19.99] [study_row G 3 1 0 50 50 0.7999]] {
        study::passes $row $limits
    }
} -result {1 0 0 0 0}

test generality-4.4.1 {the decision limit stops below the least failing decision, in both orders} -body {
    set limits [study::rows_of_spec]
    set rows [list [study_row G1 3 1 0 50 50 1 typ_1p20V_25C 6] [study_row G2 6 3 0 0 50 0 typ_1p20V_25C 12] \
                   [study_row G3 8 3 0 50 50 1 typ_1p20V_25C 10]]
    list [dict get [study::choose $rows $limits] max_decision] \
        [dict get [study::choose [lreverse $rows] $limits] max_decision] \
        [dict get [study::choose $rows $limits] max_fanin]
} -result {10 10 8}

test generality-4.5 {the fan-in limit is the largest measured within the decision limit, in both orders} -body {
    set limits [study::rows_of_spec]
    set rows [list [study_row G1 3 1 0 50 50 1 typ_1p20V_25C 4] [study_row G2 5 2 0 50 50 1 typ_1p20V_25C 6] \
                   [study_row G3 8 3 0 10 50 1 typ_1p20V_25C 12]]
    list [dict remove [study::choose $rows $limits] failed] [dict remove [study::choose [lreverse $rows] $limits] failed]
} -result {{max_fanin 5 max_weight 2 max_decision 6} {max_fanin 5 max_weight 2 max_decision 6}}

test generality-4.6 {the weight limit is the largest measured within both, in both orders} -body {
    set limits [study::rows_of_spec]
    set rows [list [study_row G1 3 1 0 50 50 1 typ_1p20V_25C 4] \
                   [study_row G2 4 3 0 50 50 0.5 slow_1p08V_125C 12] [study_row G3 4 2 0 50 50 1 typ_1p20V_25C 6]]
    list [dict remove [study::choose $rows $limits] failed] [dict remove [study::choose [lreverse $rows] $limits] failed]
} -result {{max_fanin 4 max_weight 2 max_decision 6} {max_fanin 4 max_weight 2 max_decision 6}}

test generality-4.7 {one corner's failure fails the gate, and the limits follow} -body {
    set limits [study::rows_of_spec]
    set rows [list [study_row G1 3 1] [study_row G1 3 1 0 50 50 1 slow_1p08V_125C] \
                   [study_row G2 4 2 0 50 50 1 typ_1p20V_25C 6] [study_row G2 4 2 2 0 0 0 slow_1p08V_125C 6]]
    study::choose $rows $limits
} -result {max_fanin 3 max_weight 1 max_decision 4 failed G2}

test generality-4.8 {when the least decision fails there is no limit} -body {
    study_fails {study::choose [list [study_row G1 3 1 3]] [study::rows_of_spec]} {no decision size of the sweep passes}
} -result {1 1}

test generality-4.9 {a bench report with a figure missing, repeated or garbled fails} -body {
    set good "errors = 0\nmargin_T_mV = 50.1\nmargin_T_sum = 2\nmargin_Tm1_mV = 60.2\nmargin_Tm1_sum = 0\nmargin_ratio = 0.9\n"
    list [study::parse_report $good G] \
        [study_fails {study::parse_report [string map {"margin_ratio = 0.9\n" ""} $good] G} {no margin_ratio}] \
        [study_fails {study::parse_report [string map {"margin_Tm1_sum = 0\n" ""} $good] G} {no margin_Tm1_sum}] \
        [study_fails {study::parse_report "$good\nerrors = 0\n" G} {errors printed twice}] \
        [study_fails {study::parse_report [string map {50.1 fifty} $good] G} {margin_T_mV is 'fifty'}]
} -result {{errors 0 margin_T_mV 50.1 margin_T_sum 2 margin_Tm1_mV 60.2 margin_Tm1_sum 0 margin_ratio 0.9} {1 1} {1 1} {1 1} {1 1}}

test generality-4.10 {a CSV that is missing, has a short row or a garbled number fails} -body {
    set folder [scratch study_csv]
    set good [study::csv_text [list [study_row G1 3 1] [study_row G2 4 2]]]
    write_text [file join $folder good.csv] $good
    set lines [split $good "\n"]
    write_text [file join $folder short.csv] [join [lreplace $lines 3 3 [join [lrange [split [lindex $lines 3] ,] 0 end-1] ,]] "\n"]
    write_text [file join $folder garbled.csv] [string map {",50," ",fifty,"} $good]
    write_text [file join $folder empty.csv] [join [lrange $lines 0 1] "\n"]
    list [llength [study::read_csv [file join $folder good.csv]]] \
        [study_fails {study::read_csv [file join $folder absent.csv]} {no file}] \
        [study_fails {study::read_csv [file join $folder short.csv]} {13 fields, not 14}] \
        [study_fails {study::read_csv [file join $folder garbled.csv]} {margin_T_mV is 'fifty'}] \
        [study_fails {study::read_csv [file join $folder empty.csv]} {no rows}]
} -result {2 {1 1} {1 1} {1 1} {1 1}}

test generality-4.11 {synth/limits.tcl is what the committed study chooses} -body {
    set rows [study::read_csv doc/study-gates.csv]
    expr {[study::limits_text [study::choose $rows [study::rows_of_spec]]] eq [read_text synth/limits.tcl]}
} -result 1

test generality-4.12 {a garbled or incomplete limits file stops the spec reader} -body {
    set folder [scratch limits_file]
    write_text [file join $folder garbled.tcl] "max_fanin 8 max_weight\n"
    write_text [file join $folder missing.tcl] "max_fanin 8\n"
    set kept $spec::limits_file
    set results {}
    foreach name {garbled missing absent} {
        unset -nocomplain spec::limits
        set spec::limits_file [file join $folder $name.tcl]
        lappend results [catch {spec::limits}]
    }
    set spec::limits_file $kept
    unset -nocomplain spec::limits
    set results
} -result {1 1 1}

test generality-1.5 {the bench reads a spec outside specs/ in a fresh interpreter, up to the missing header} -body {
    set status [catch {exec env -u SIGNOFF_HEADER tclsh benches/truthtable.tcl GEN_W3 tests/cases/gates/gen_w3.spec \
        build/generality/cells/GEN_W3/GEN_W3.spice 2>@1} message]
    list $status [lindex [split $message "\n"] 0]
} -result {1 {truthtable: SIGNOFF_HEADER is not set}}

test generality-4.13 {the study's own limits file, given in TLSYNTH_LIMITS, lets a gate past the decision limit build} -body {
    set folder [scratch study_limits]
    write_text [file join $folder limits.tcl] "max_fanin 8\nmax_weight 3\nmax_decision 16\n"
    set script "source synth/spec.tcl; puts \[dict get \[spec::read tests/cases/spec/refused/over_decision.spec\] threshold\]"
    list [exec env TLSYNTH_LIMITS=[file join $folder limits.tcl] tclsh << $script] \
        [catch {exec env -u TLSYNTH_LIMITS tclsh << $script}]
} -result {6 1}

test generality-5.1 {the study's runs all run and keep their output when one fails} -body {
    lassign [study::parallel [list [list first {sh -c {echo one}}] [list second {sh -c {echo two; exit 3}}] \
        [list third {sh -c {echo three}}]] 2] output failures
    list [lsort -stride 2 [dict map {tag text} $output {string trim [lindex [split $text "\n"] 0]}]] [llength $failures] \
        [string match "second: two*" [lindex $failures 0]]
} -result {{first one second two third three} 1 1}

test generality-5.2 {without keep_going no job starts after a failure} -body {
    set started {}
    set failures [ngspice::side_by_side {a b c} 1 \
        {apply {{name worker} {lappend ::started $name; list sh -c [expr {$name eq "a" ? "exit 1" : "true"}]}}} \
        {apply {{name worker status output} {expr {$status ? $name : ""}}}}]
    list $::started $failures
} -result {a a}

test generality-5.3 {a job whose command can't be made fails with its name, and the others run} -body {
    ngspice::side_by_side {a b} 1 \
        {apply {{name worker} {if {$name eq "a"} { error "no deck" }; list true}}} \
        {apply {{name worker status output} {expr {$status ? $name : ""}}}} 1
} -result {{a (no deck)}}
