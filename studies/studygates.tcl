#!/usr/bin/env tclsh
# Offline sweep of threshold gates through the truth-table bench at both
# 1.2 V corners: tclsh studies/studygates.tcl run | collect | publish | limits CSV

package require Tcl 8.6

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join $root build study]
    variable csv [file join $root doc study-gates.csv]
    variable table [file join $root doc study-gates.md]
    variable limits_file [file join $root synth limits.tcl]
    variable corners {typ_1p20V_25C slow_1p08V_125C}

    # shapes: weights, then T over its whole non-constant range
    variable shapes {
        {A 1 B 1 C 1}
        {A 2 B 1 C 1}
        {A 3 B 1 C 1}
        {A 3 B 2 C 1}
        {A 3 B 3 C 2}
        {A 2 B 2 C 2 D 2}
        {A 2 B 1 C -1}
        {A 1 B -2 C -3}
        {A -1 B -1 C -1}
        {A 3 B 1 C -1 D -3}
    }

    variable columns {gate inputs threshold fanin weight fingers decision corner errors margin_T_mV margin_T_sum margin_Tm1_mV margin_Tm1_sum margin_ratio}
    variable figures {errors margin_T_mV margin_T_sum margin_Tm1_mV margin_Tm1_sum margin_ratio}
}

if {![namespace exists ::ngspice]} {
    source [file join $study::root char ngspice.tcl]
}
if {![namespace exists ::spec]} {
    source [file join $study::root synth spec.tcl]
}

proc study::fail {message} {
    return -code error -errorcode {STUDY} "studygates: $message"
}

# Sweep

proc study::sums {inputs} {
    set positive 0
    set negative 0
    foreach {input weight} $inputs {
        if {$weight > 0} { incr positive $weight } else { incr negative $weight }
    }
    return [list $positive $negative]
}

# fan-in in units, largest |weight|, fingers in the larger bank, and the
# most fingers a bank conducts at sum = T or T - 1
proc study::measures {inputs threshold} {
    lassign [sums $inputs] positive negative
    set weight 0
    foreach {input value} $inputs {
        set weight [expr {max($weight, abs($value))}]
    }
    set constant [expr {2 * $threshold - 1}]
    set left [expr {2 * $positive + ($constant < 0 ? -$constant : 0)}]
    set right [expr {-2 * $negative + ($constant > 0 ? $constant : 0)}]
    set decision [lindex [spec::decision [lmap {input value} $inputs {list $input $value}] $threshold] 0]
    return [list [expr {$positive - $negative}] $weight [expr {max($left, $right)}] $decision]
}

# Every gate of the sweep, then the generality set: {name inputs threshold}
proc study::sweep {} {
    variable root
    variable shapes
    set gates {}
    set index 0
    foreach inputs $shapes {
        lassign [sums $inputs] positive negative
        for {set threshold [expr {$negative + 1}]} {$threshold <= $positive} {incr threshold} {
            incr index
            lappend gates [list [format SG%02d $index] $inputs $threshold]
        }
    }
    foreach file [lsort [glob -directory [file join $root tests cases gates] *.spec]] {
        set spec [spec::read $file]
        lappend gates [list [dict get $spec name] [dict get $spec inputs] [dict get $spec threshold]]
    }
    return $gates
}

proc study::spec_text {gate} {
    lassign $gate name inputs threshold
    return "name       $name\nkind       threshold\ninputs     {$inputs}\nthreshold  $threshold\ndrive      1\n"
}

proc study::config_text {names} {
    set cells [join [lmap name $names {format {"%s"} $name}] ", "]
    return [join [list \
        "# written by studies/studygates.tcl for signoff extract" \
        {include = "signoff/corners.toml"} \
        "" \
        {[library]} \
        "cells = \[\"TAP\", $cells\]" \
        {layout = "build/study/cells/{cell}/{cell}.mag"} \
        {schematic = "build/study/cells/{cell}/{cell}.spice"} \
        {lef = ["build/study/cells/{cell}/{cell}.lef", "lef/ubatl_site.lef"]} \
        {tap = "TAP"} \
        {bias = {VNW = "vdd - fbb"}} \
        "" \
        {[[cell]]} \
        {name = "TAP"} \
        {layout = "build/cells/TAP/TAP.mag"} \
        {schematic = "spice/TAP.spice"} \
        {lef = ["lef/TAP.lef", "lef/ubatl_site.lef"]} ""] "\n"]
}

# Bench report to figures, each margin with the sum the bench took it at;
# a missing, repeated or garbled figure fails
proc study::parse_report {text what} {
    variable figures
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && $key in $figures} {
            if {[dict exists $found $key]} {
                fail "$what: $key printed twice"
            }
            if {![string is double -strict $value]} {
                fail "$what: $key is '$value', not a number"
            }
            dict set found $key $value
        }
    }
    foreach key $figures {
        if {![dict exists $found $key]} {
            fail "$what: no $key in the bench's report"
        }
    }
    return $found
}

# Commands side by side, every one run even when another fails: dict of
# tag to output, and the failures
proc study::parallel {jobs workers} {
    variable commands
    variable output
    set commands [dict create {*}[concat {*}$jobs]]
    set output [dict create]
    set failures [ngspice::side_by_side [dict keys $commands] $workers \
        {apply {{tag worker} {dict get $::study::commands $tag}}} ::study::finished 1]
    return [list $output $failures]
}

proc study::finished {tag worker status text} {
    variable output
    dict set output $tag $text
    return [expr {$status ? "$tag: [string range $text end-300 end]" : ""}]
}

# Study

proc study::run {} {
    variable root
    variable folder
    variable corners
    set workers [ngspice::cores]
    set gates [sweep]
    set names [lmap gate $gates {lindex $gate 0}]

    # specs and one synthesiser run for all
    file delete -force $folder
    file mkdir [file join $folder specs]
    set files {}
    foreach gate $gates {
        set path [file join $folder specs [string tolower [lindex $gate 0]].spec]
        ngspice::write_text $path [spec_text $gate]
        lappend files $path
    }
    # the sweep goes past the limits it measures
    set measured [lmap gate $gates {measures [lindex $gate 1] [lindex $gate 2]}]
    set open [file join $folder limits.tcl]
    ngspice::write_text $open [join [list "# every gate of the sweep, written by studies/studygates.tcl" \
        "max_fanin [tcl::mathfunc::max {*}[lmap item $measured {lindex $item 0}]]" \
        "max_weight [tcl::mathfunc::max {*}[lmap item $measured {lindex $item 1}]]" \
        "max_decision [tcl::mathfunc::max {*}[lmap item $measured {lindex $item 3}]]" ""] "\n"]
    set ::env(TLSYNTH_LIMITS) $open
    set ::env(TLSYNTH_OUT) [file join $folder cells]
    exec [file join $root bin tlsynth] {*}$files 2>@1
    unset ::env(TLSYNTH_OUT)

    # extraction
    set config [file join $folder study.toml]
    ngspice::write_text $config [config_text $names]
    set jobs [lmap name $names {list $name [list signoff extract $config $name]}]
    cd $root
    lassign [parallel $jobs $workers] output failures
    if {[llength $failures] > 0} {
        fail "signoff extract failed: [join $failures {; }]"
    }
    foreach name $names {
        file rename -force [file join $root build extracted $name.spice] [file join $folder $name.extracted.spice]
        file delete -force [file join $root build extracted $name.gds]
    }

    # benches, one folder a run
    set jobs {}
    foreach corner $corners {
        set header [file join $folder header_$corner.spice]
        ngspice::write_text $header [ngspice::header $corner]
        set vdd [dict get [ngspice::corner $corner] vdd]
        set low [ngspice::parameter [ngspice::corner $corner] clk_low_ps]
        foreach gate $gates {
            set name [lindex $gate 0]
            set run [file join $folder runs $name.$corner]
            file mkdir $run
            lappend jobs [list $name.$corner [list env TLSYNTH_LIMITS=$open SIGNOFF_HEADER=$header \
                SIGNOFF_NETLIST=[file join $folder $name.extracted.spice] SIGNOFF_DIR=$run \
                SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_CLK_LOW_PS=$low \
                tclsh [file join $root benches truthtable.tcl] $name \
                [file join $folder specs [string tolower $name].spec] \
                [file join $folder cells $name $name.spice]]]
        }
    }
    # keep every report, also when a run fails
    lassign [parallel $jobs $workers] output failures
    dict for {tag text} $output {
        ngspice::write_text [file join $folder runs $tag report.txt] $text
    }
    if {[llength $failures] > 0} {
        fail "failed: [join $failures {; }]"
    }
    return [collect]
}

# Rows of the CSV from the reports of the last run
proc study::collect {} {
    variable folder
    variable corners
    set rows {}
    foreach corner $corners {
        foreach gate [sweep] {
            lassign $gate name inputs threshold
            set report [file join $folder runs $name.$corner report.txt]
            if {![file isfile $report]} {
                fail "no report $report"
            }
            set found [parse_report [ngspice::read_text $report] "$name at $corner"]
            lassign [measures $inputs $threshold] fanin weight fingers decision
            lappend rows [dict merge [dict create gate $name inputs $inputs threshold $threshold \
                fanin $fanin weight $weight fingers $fingers decision $decision corner $corner] $found]
        }
    }
    return $rows
}

# CSV

proc study::csv_text {rows} {
    variable columns
    set lines [list "# written by studies/studygates.tcl (make study-gates)" [join $columns ,]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            set value [dict get $row $column]
            expr {[string first " " $value] >= 0 ? "\"$value\"" : $value}
        }] ,]
    }
    return "[join $lines \n]\n"
}

proc study::read_csv {path} {
    variable columns
    variable figures
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set rows {}
    set header ""
    set number 0
    foreach line [split [ngspice::read_text $path] "\n"] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header [split $line ,]
            if {$header ne $columns} {
                fail "$path:$number: columns are not $columns"
            }
            continue
        }
        if {![regexp {^([^,]+),"([^"]*)",([^,]+),(.*)$} $line -> gate inputs threshold rest]} {
            fail "$path:$number: garbled row"
        }
        set values [concat [list $gate $inputs $threshold] [split $rest ,]]
        if {[llength $values] != [llength $columns]} {
            fail "$path:$number: [llength $values] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns value $values {
            dict set row $column $value
        }
        foreach column [concat threshold fanin weight fingers decision $figures] {
            if {![string is double -strict [dict get $row $column]]} {
                fail "$path:$number: $column is '[dict get $row $column]', not a number"
            }
        }
        lappend rows $row
    }
    if {$header eq "" || [llength $rows] == 0} {
        fail "$path: no rows"
    }
    return $rows
}

# Limits

# The truth-table rows of the specification, from TLMAJ3's own
proc study::rows_of_spec {} {
    variable root
    set path [file join $root signoff ubatl.limits.toml]
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb")).get("spec", [])))}
    package require json
    set limits [dict create]
    foreach row [json::json2dict [exec python3 -c $script $path]] {
        set name [dict get $row name]
        foreach figure {errors margin_T margin_Tm1 margin_ratio} {
            if {$name eq "TLMAJ3_$figure"} {
                dict set limits $figure [dict filter $row key min max]
            }
        }
    }
    if {[dict size $limits] != 4} {
        fail "$path: TLMAJ3's four truth-table rows are not all there"
    }
    return $limits
}

proc study::passes {row limits} {
    foreach {figure column} {errors errors margin_T margin_T_mV margin_Tm1 margin_Tm1_mV margin_ratio margin_ratio} {
        set value [dict get $row $column]
        set bar [dict get $limits $figure]
        if {[dict exists $bar min] && $value < [dict get $bar min]} { return 0 }
        if {[dict exists $bar max] && $value > [dict get $bar max]} { return 0 }
    }
    return 1
}

# Largest measured value of key at and below which every gate that the
# filter keeps passes; 0 when the least one fails
proc study::largest {rows failed key keep} {
    set values [lsort -integer -unique [lmap row $rows {
        expr {[apply $keep $row] ? [dict get $row $key] : [continue]}
    }]]
    set best 0
    foreach value $values {
        foreach row $rows {
            if {[apply $keep $row] && [dict get $row $key] <= $value && [dict exists $failed [dict get $row gate]]} {
                return $best
            }
        }
        set best $value
    }
    return $best
}

# The decision limit first, because it is what the failures follow, then
# the fan-in and the weight within it. A gate fails when any corner fails.
# No limit goes past what the sweep measured.
proc study::choose {rows limits} {
    set failed [dict create]
    foreach row $rows {
        if {![passes $row $limits]} {
            dict set failed [dict get $row gate] 1
        }
    }
    set decision [largest $rows $failed decision {row {expr 1}}]
    if {$decision == 0} {
        fail "no decision size of the sweep passes"
    }
    set fanin [largest $rows $failed fanin [list row "expr {\[dict get \$row decision\] <= $decision}"]]
    if {$fanin == 0} {
        fail "no fan-in of the sweep passes"
    }
    set weight [largest $rows $failed weight [list row "expr {\[dict get \$row decision\] <= $decision && \[dict get \$row fanin\] <= $fanin}"]]
    if {$weight == 0} {
        fail "no weight of the sweep passes"
    }
    return [dict create max_fanin $fanin max_weight $weight max_decision $decision failed [lsort [dict keys $failed]]]
}

proc study::limits_text {chosen} {
    return [join [list \
        "# Synthesiser limits, written by studies/studygates.tcl (make study-gates)" \
        "# from doc/study-gates.csv: every swept gate within them met its truth-table" \
        "# rows at both 1.2 V corners. max_decision is the most fingers either bank" \
        "# may conduct at a pattern whose sum is T or T - 1." \
        "max_fanin    [dict get $chosen max_fanin]" \
        "max_weight   [dict get $chosen max_weight]" \
        "max_decision [dict get $chosen max_decision]" ""] "\n"]
}

proc study::table_text {rows chosen limits} {
    variable corners
    set failed [dict get $chosen failed]
    set lines [list "# Gate study" "" \
        "Written by studies/studygates.tcl (\`make study-gates\`) from doc/study-gates.csv. Every gate is built from its\
spec, extracted with \`signoff extract\` and run through the truth-table bench at [join $corners { and }]. Fingers\
are the larger bank's, and decision is the most fingers either bank conducts at a pattern whose sum is T or T - 1.\
Where no pattern reaches T or T - 1, the bench takes that margin at the nearest reachable sum on the same side, given\
in parentheses. A row is met when errors, both margins and margin_ratio meet the specification's truth-table rows." "" \
        [format "The limits chosen are fan-in %d, |weight| %d and decision %d fingers (synth/limits.tcl). %s" \
            [dict get $chosen max_fanin] [dict get $chosen max_weight] [dict get $chosen max_decision] \
            [expr {[llength $failed] ? "The gates that failed a row are [join $failed {, }]." : "Every gate met its rows."}]] "" \
        "| gate | inputs | T | fan-in | fingers | decision | corner | errors | margin at T, mV | at T - 1, mV | ratio | rows met |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set margins {}
        foreach class {T Tm1} sum [list [dict get $row threshold] [expr {[dict get $row threshold] - 1}]] {
            set margin [format %.1f [dict get $row margin_${class}_mV]]
            set taken [dict get $row margin_${class}_sum]
            if {$taken != $sum} {
                append margin " ([format %g $taken])"
            }
            lappend margins $margin
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %.3f | %s |" \
            [dict get $row gate] [dict get $row inputs] [dict get $row threshold] [dict get $row fanin] \
            [dict get $row fingers] [dict get $row decision] [dict get $row corner] [dict get $row errors] {*}$margins \
            [dict get $row margin_ratio] \
            [expr {[passes $row $limits] ? "yes" : "no"}]]
    }
    return "[join $lines \n]\n"
}

# The table and the limits, from the CSV alone
proc study::publish {} {
    variable csv
    variable table
    variable limits_file
    set rows [read_csv $csv]
    set limits [rows_of_spec]
    set chosen [choose $rows $limits]
    ngspice::write_text $limits_file [limits_text $chosen]
    ngspice::write_text $table [table_text $rows $chosen $limits]
    return $chosen
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                ngspice::write_text $study::csv [study::csv_text [study::run]]
                set chosen [study::publish]
            }
            publish {
                set chosen [study::publish]
            }
            collect {
                ngspice::write_text $study::csv [study::csv_text [study::collect]]
                set chosen [study::publish]
            }
            limits {
                set rows [study::read_csv [lindex $argv 1]]
                set chosen [study::choose $rows [study::rows_of_spec]]
            }
            default {
                puts stderr "usage: tclsh studies/studygates.tcl run | collect | publish | limits CSV"
                exit 2
            }
        }
        puts "max_fanin [dict get $chosen max_fanin] max_weight [dict get $chosen max_weight] max_decision [dict get $chosen max_decision]"
        puts "failed: [expr {[llength [dict get $chosen failed]] ? [join [dict get $chosen failed] { }] : {none}}]"
    } message]} {
        puts stderr $message
        exit 1
    }
}
