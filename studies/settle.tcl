#!/usr/bin/env tclsh
# Truth-table margins under several simulator settings against a reference run:
#     tclsh studies/settle.tcl ?SETTING ...?
#     tclsh studies/settle.tcl sweep CORNER GATE schematic|extracted PATTERN "OFFSET ..." SETTING ...
#     tclsh studies/settle.tcl check

package require Tcl 8.6

namespace eval settle {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # name: options and step ceiling in ps; {} options are ngspice's own.
    # reference is the run every other is measured against.
    variable settings {
        defaults_10     {{} 10}
        gear15_10       {{method=gear trtol=0.15 reltol=1e-4} 10}
        gear15_5        {{method=gear trtol=0.15 reltol=1e-4} 5}
        gear15_3        {{method=gear trtol=0.15 reltol=1e-4} 3}
        gear15_2        {{method=gear trtol=0.15 reltol=1e-4} 2}
        gear15_r5_2     {{method=gear trtol=0.15 reltol=1e-5} 2}
        gear05_r4_2     {{method=gear trtol=0.05 reltol=1e-4} 2}
        gear05_r4_10    {{method=gear trtol=0.05 reltol=1e-4} 10}
        gear10_10       {{method=gear trtol=0.1 reltol=1e-5} 10}
        gear05_20       {{method=gear trtol=0.05 reltol=1e-5} 20}
        gear05_10       {{method=gear trtol=0.05 reltol=1e-5} 10}
        gear05_5        {{method=gear trtol=0.05 reltol=1e-5} 5}
        gear05_3        {{method=gear trtol=0.05 reltol=1e-5} 3}
        reference       {{method=gear trtol=0.05 reltol=1e-5} 2}
        fine            {{method=gear trtol=0.05 reltol=1e-6} 1}
    }
    # more trials than the bench, so that the search itself settles
    variable steps 12
}

source [file join $settle::root benches truthtable.tcl]

proc settle::fail {message} {
    return -code error -errorcode {SETTLE} "settle: $message"
}

# Every threshold gate of specs/
proc settle::library_gates {} {
    variable root
    if {![namespace exists ::spec]} {
        namespace eval :: [list source [file join $root synth spec.tcl]]
    }
    set names {}
    foreach file [lsort [glob -directory [file join $root specs] *.spec]] {
        set spec [spec::read $file]
        if {[dict get $spec kind] eq "threshold"} {
            lappend names [dict get $spec name]
        }
    }
    return $names
}

proc settle::header {folder corner} {
    set path [file join $folder $corner.header.spice]
    truth::write_text $path [ngspice::header $corner]
    return $path
}

# The schematic renamed NAME_schematic into folder, and the extracted gate:
# dict of schematic and extracted to {netlist subcircuit}
proc settle::netlists {folder name gate} {
    set schematic [file join $folder ${name}_schematic.spice]
    truth::write_text $schematic [truth::subcircuit [file join $truth::root spice $name.spice] \
        $name [truth::ports $gate] ${name}_schematic]
    set extracted [file join $truth::root build extracted $name.spice]
    truth::subcircuit $extracted $name [truth::ports $gate]
    return [dict create schematic [list $schematic ${name}_schematic] extracted [list $extracted $name]]
}

# Script run with a setting's options, or the bench's own where setting is ""
proc settle::with_setting {setting script} {
    variable settings
    if {$setting ne "" && ![dict exists $settings $setting]} {
        fail "no setting '$setting', expected one of [join [dict keys $settings] {, }]"
    }
    set saved [list $truth::options $truth::max_step_ps]
    if {$setting ne ""} {
        lassign [dict get $settings $setting] truth::options truth::max_step_ps
    }
    set status [catch {uplevel 1 $script} result]
    lassign $saved truth::options truth::max_step_ps
    return -code $status $result
}

# Decks of the named settings: {name deck}, and a dict of name to {corner
# gate netlist setting patterns low}
proc settle::decks {folder lib_folder names} {
    variable settings
    variable steps
    set jobs {}
    set plan [dict create]
    set saved $truth::schematic_steps
    set truth::schematic_steps $steps
    foreach corner [dict keys [ngspice::corners]] {
        set header [header $folder $corner]
        set vdd [dict get [ngspice::corner $corner] vdd]
        foreach name [library_gates] {
            set gate [truth::gate $name]
            set low [truth::stated_low $name [file join $lib_folder ubatl_$corner.lib]]
            set timing [truth::timing $corner $low]
            set patterns [dict keys [truth::representatives $gate]]
            dict for {kind netlist} [netlists $folder $name $gate] {
                foreach setting $names {
                    set key $corner.$name.$kind.$setting
                    lappend jobs [list $key [with_setting $setting {
                        truth::margin_deck $gate $header {*}$netlist [truth::connections $gate] $timing $vdd \
                            $patterns
                    }]]
                    dict set plan $key [list $corner $name $kind $setting $patterns $low]
                }
            }
        }
    }
    set truth::schematic_steps $saved
    return [list $jobs $plan]
}

# Rows {corner gate netlist pattern class setting margin_V note transients core_s low}
# Each gate runs at its stated CLK low from the committed Liberty files
proc settle::run {names} {
    variable root
    variable settings
    if {[llength $names] == 0} {
        set names [dict keys $settings]
    }
    if {"reference" ni $names} {
        lappend names reference
    }
    set folder [file join $root build studies settle]
    file mkdir $folder
    lassign [decks $folder [file join $root lib] $names] jobs plan
    set runs [ngspice::pool $jobs $folder]
    set rows {}
    dict for {key entry} $plan {
        lassign $entry corner name kind setting patterns low
        lassign [dict get $runs $key] text seconds
        set gate [truth::gate $name]
        set trials [truth::parse_trials $text $patterns $key]
        set count 0
        dict for {pattern list} $trials {
            incr count [llength $list]
        }
        foreach pattern $patterns {
            lassign [truth::margin [dict get $trials $pattern]] margin note
            lappend rows [list $corner $name $kind $pattern [truth::class $gate $pattern] $setting \
                $margin $note $count $seconds $low]
        }
    }
    return $rows
}

# Deviation of each margin from the reference's, %
proc settle::deviations {rows} {
    set reference [dict create]
    foreach row $rows {
        lassign $row corner name kind pattern class setting margin
        if {$setting eq "reference"} {
            dict set reference [list $corner $name $kind $pattern] $margin
        }
    }
    set result {}
    foreach row $rows {
        lassign $row corner name kind pattern class setting margin
        set id [list $corner $name $kind $pattern]
        if {![dict exists $reference $id]} {
            fail "no reference margin for [join $id { }]"
        }
        set base [dict get $reference $id]
        if {$base <= 0} {
            fail "reference margin of [join $id { }] is $base"
        }
        lappend result [list {*}$id $setting [expr {100.0 * ($margin - $base) / $base}]]
    }
    return $result
}

proc settle::report {rows} {
    variable settings
    set deviations [deviations $rows]
    set lines [list "# corner gate netlist pattern class setting margin_mV note deviation_pct transients core_s clk_low_ps"]
    foreach row $rows deviation $deviations {
        lassign $row corner name kind pattern class setting margin note count seconds low
        lappend lines [format "%s %s %s %s %s %s %.2f %s %+.2f %d %.1f %d" $corner $name $kind $pattern $class \
            $setting [expr {1000 * $margin}] [expr {$note eq "" ? "-" : $note}] [lindex $deviation end] \
            $count $seconds $low]
    }
    lappend lines "# setting worst_deviation_pct core_s_per_transient"
    dict for {setting figures} [summary $rows $deviations] {
        lappend lines [format "%s %.2f %.3f" $setting {*}$figures]
    }
    return [join $lines "\n"]
}

# Each setting's largest deviation from the reference, %, in either sense,
# and its core-seconds a transient over its decks: dict of setting to
# {worst core}
proc settle::summary {rows deviations} {
    set result [dict create]
    foreach setting [lsort -unique [lmap row $rows {lindex $row 5}]] {
        set worst 0.0
        set core 0.0
        set count 0
        set seen {}
        foreach row $rows deviation $deviations {
            if {[lindex $row 5] ne $setting} continue
            set worst [expr {max($worst, abs([lindex $deviation end]))}]
            set deck [lrange $row 0 2]
            if {$deck ni $seen} {
                lappend seen $deck
                set core [expr {$core + [lindex $row 9]}]
                incr count [lindex $row 8]
            }
        }
        if {$count == 0} {
            fail "setting $setting ran no transient"
        }
        dict set result $setting [list $worst [expr {$core / $count}]]
    }
    return $result
}

# Trials of one pattern at fixed offsets (V) under each named setting, at
# the gate's stated CLK low: rows {setting offset f2 f3}
proc settle::sweep {corner name kind pattern offsets names} {
    variable root
    variable settings
    set folder [file join $root build studies settle_sweep]
    file mkdir $folder
    set header [header $folder $corner]
    set gate [truth::gate $name]
    set timing [truth::timing $corner [truth::stated_low $name [file join $root lib ubatl_$corner.lib]]]
    set netlists [netlists $folder $name $gate]
    if {![dict exists $netlists $kind]} {
        fail "netlist '$kind' is neither schematic nor extracted"
    }
    set jobs {}
    foreach setting $names {
        lappend jobs [list $setting [with_setting $setting {
            trials_deck $gate $header [dict get $netlists $kind] $timing \
                [dict get [ngspice::corner $corner] vdd] [dict create $pattern $offsets]
        }]]
    }
    set runs [ngspice::pool $jobs $folder]
    set rows {}
    foreach setting $names {
        foreach trial [dict get [truth::parse_trials [lindex [dict get $runs $setting] 0] [list $pattern] $setting] \
                $pattern] {
            lappend rows [list $setting {*}$trial]
        }
    }
    return $rows
}

# Check of the bench's settings

# The searched pattern at each of margin_T's and margin_Tm1's sums with the
# most inputs at 1, the first on a tie: dict T and Tm1 to a pattern
proc settle::patterns {gate} {
    set result [dict create]
    foreach class {T Tm1} {
        set best ""
        foreach pattern [truth::searched $gate] {
            if {[truth::class $gate $pattern] ne $class} continue
            set ones [string length [string map {0 {}} $pattern]]
            if {$best eq "" || $ones > $best_ones} {
                set best $pattern
                set best_ones $ones
            }
        }
        if {$best eq ""} {
            fail "[dict get $gate name] has no searched pattern for margin_$class"
        }
        dict set result $class $best
    }
    return $result
}

# Margin deck with trials at fixed offsets in place of the searches:
# offsets a dict of pattern to its offsets in V
proc settle::trials_deck {gate header netlist timing vdd offsets} {
    set deck [truth::margin_deck $gate $header {*}$netlist [truth::connections $gate] $timing $vdd {}]
    set lines {}
    dict for {pattern values} $offsets {
        lassign [truth::pattern_lines $gate $pattern $timing] setup trial
        lappend lines {*}$setup
        foreach offset $values {
            lappend lines "let tb_x = $offset" {*}$trial
        }
        lappend lines "echo \"measure trials $pattern \$&tb_n\""
    }
    set end [string last ".endc" $deck]
    if {$end < 0} {
        fail "margin deck of [dict get $gate name] has no .endc"
    }
    return "[string range $deck 0 $end-1][join $lines \n]\n[string range $deck $end end]"
}

# Deck of reference trials at (1 - share) and (1 + share) times each
# pattern's margin, margins a dict of pattern to V
proc settle::reference_deck {gate header netlist timing vdd margins share} {
    set offsets [dict create]
    dict for {pattern margin} $margins {
        if {![string is double -strict $margin] || $margin <= 0} {
            fail "[dict get $gate name] $pattern: margin '$margin' is no positive voltage"
        }
        dict set offsets $pattern [list [expr {(1 - $share) * $margin}] [expr {(1 + $share) * $margin}]]
    }
    return [with_setting reference {trials_deck $gate $header $netlist $timing $vdd $offsets}]
}

# 1 when a margin lies within share of the reference's
proc settle::within {margin reference share} {
    foreach value [list $margin $reference] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "margin '$value' is no positive voltage"
        }
    }
    return [expr {abs($margin - $reference) <= $share * $reference}]
}

# "" when the reference is right just below margin and wrong just above,
# else what it found. trials: {offset f2 f3} of one pattern, in that order.
proc settle::holds {trials margin share} {
    if {[llength $trials] != 2} {
        fail "[llength $trials] reference trials, expected 2"
    }
    lassign $trials below above
    foreach trial $trials factor [list [expr {1 - $share}] [expr {1 + $share}]] {
        set offset [lindex $trial 0]
        # ngspice echoes five or six digits
        if {abs($offset - $factor * $margin) > 1e-4 * abs($margin)} {
            fail "reference trial at $offset V, expected [expr {$factor * $margin}] V"
        }
    }
    set problems {}
    if {[truth::figure $below] <= 0} {
        lappend problems [format "wrong at %.2f mV" [expr {1000 * [lindex $below 0]}]]
    }
    if {[truth::figure $above] > 0} {
        lappend problems [format "right at %.2f mV" [expr {1000 * [lindex $above 0]}]]
    }
    return [join $problems ", "]
}

# The bench's searches of each gate's two patterns at each corner, run on
# the bench's settings and on the reference's, then reference trials share
# either side of each of the bench's margins. Rows {corner gate netlist
# pattern bench_V reference_V problem}, problem "" where the reference is
# right below and wrong above.
proc settle::check {names corners lib_folder folder {share 0.01}} {
    file mkdir $folder
    set runs {bench reference}
    set entries [dict create]
    foreach corner $corners {
        set header [header $folder $corner]
        set vdd [dict get [ngspice::corner $corner] vdd]
        foreach name $names {
            set gate [truth::gate $name]
            set timing [truth::timing $corner \
                [truth::stated_low $name [file join $lib_folder ubatl_$corner.lib]]]
            set patterns [dict values [patterns $gate]]
            set first [dict create]
            dict for {representative members} [truth::representatives $gate] {
                foreach pattern $patterns {
                    if {$pattern in $members} {
                        dict set first $pattern $representative
                    }
                }
            }
            dict set entries $corner.$name [dict create corner $corner gate $gate header $header \
                vdd $vdd timing $timing patterns $patterns first $first \
                netlists [netlists $folder $name $gate]]
        }
    }

    # the bench's schematic search, then its extracted search from it
    set jobs {}
    dict for {key entry} $entries {
        dict with entry {
            foreach run $runs {
                lappend jobs [list $key.schematic.$run [with_setting [dict get {bench {} reference reference} $run] {
                    truth::margin_deck $gate $header {*}[dict get $netlists schematic] \
                        [truth::connections $gate] $timing $vdd [lsort -unique [dict values $first]]
                }]]
            }
        }
    }
    set results [ngspice::pool [bench_first $jobs] $folder]
    set jobs {}
    dict for {key entry} $entries {
        foreach run $runs {
            set trials [truth::parse_trials [lindex [dict get $results $key.schematic.$run] 0] \
                [lsort -unique [dict values [dict get $entry first]]] $key.schematic.$run]
            set seeds [dict create]
            dict for {pattern representative} [dict get $entry first] {
                set margin [truth::margin [dict get $trials $representative]]
                dict set seeds $pattern $margin
                dict set entries $key margins $run schematic $pattern [lindex $margin 0]
            }
            dict with entry {
                lappend jobs [list $key.extracted.$run [with_setting [dict get {bench {} reference reference} $run] {
                    truth::margin_deck $gate $header {*}[dict get $netlists extracted] \
                        [truth::connections $gate] $timing $vdd $patterns $seeds
                }]]
            }
        }
    }
    set results [ngspice::pool [bench_first $jobs] $folder]
    dict for {key entry} $entries {
        foreach run $runs {
            set trials [truth::parse_trials [lindex [dict get $results $key.extracted.$run] 0] \
                [dict get $entry patterns] $key.extracted.$run]
            foreach pattern [dict get $entry patterns] {
                dict set entries $key margins $run extracted $pattern \
                    [lindex [truth::margin [dict get $trials $pattern]] 0]
            }
        }
    }

    # reference trials either side of the bench's margins
    set jobs {}
    dict for {key entry} $entries {
        dict with entry {
            foreach kind {schematic extracted} {
                lappend jobs [list $key.$kind.trials [reference_deck $gate $header \
                    [dict get $netlists $kind] $timing $vdd [dict get $margins bench $kind] $share]]
            }
        }
    }
    set results [ngspice::pool $jobs $folder]
    set rows {}
    dict for {key entry} $entries {
        foreach kind {schematic extracted} {
            set trials [truth::parse_trials [lindex [dict get $results $key.$kind.trials] 0] \
                [dict get $entry patterns] $key.$kind.trials]
            foreach pattern [dict get $entry patterns] {
                set margin [dict get $entry margins bench $kind $pattern]
                lappend rows [list [dict get $entry corner] [dict get $entry gate name] $kind $pattern $margin \
                    [dict get $entry margins reference $kind $pattern] \
                    [holds [dict get $trials $pattern] $margin $share]]
            }
        }
    }
    return $rows
}

proc settle::row_line {row} {
    lassign $row corner name kind pattern bench reference problem
    return [format "%s %s %s %s: bench %.2f mV, reference run %.2f mV (%+.2f%%), reference trials %s" \
        $corner $name $kind $pattern [expr {1000 * $bench}] [expr {1000 * $reference}] \
        [expr {100 * ($bench - $reference) / $reference}] [expr {$problem eq "" ? "agree" : $problem}]]
}

# Jobs with the reference's decks last, because they run longest
proc settle::bench_first {jobs} {
    return [concat [lsearch -all -inline -not -glob $jobs *.reference*] [lsearch -all -inline -glob $jobs *.reference*]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "sweep"} {
            lassign $argv - corner name kind pattern offsets
            foreach row [settle::sweep $corner $name $kind $pattern $offsets [lrange $argv 6 end]] {
                puts [format "%s %.4f %+.5f %+.5f" {*}$row]
            }
        } elseif {[lindex $argv 0] eq "check"} {
            foreach row [settle::check [settle::library_gates] [dict keys [ngspice::corners]] \
                    [file join $settle::root build lib] [file join $settle::root build studies settle_check]] {
                puts [settle::row_line $row]
            }
        } else {
            puts [settle::report [settle::run $argv]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
