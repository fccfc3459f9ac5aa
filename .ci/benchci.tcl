#!/usr/bin/env tclsh
# CI on two cores: tclsh .ci/benchci.tcl [REPORT | scratch [REPORT] | stretch]

package require Tcl 8.6

namespace eval benchci {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable script [file normalize [info script]]
    variable cores 2
    variable limit_minutes 60
    variable target_minutes 55
    variable repeats 3

    # the architecture's Budgets: two-cycle trials of all benches at every
    # corner, and the core-minutes they may take
    variable plan_trials 7700
    variable plan_core_minutes 60

    # the first release
    variable release_gates {
        TLMAJ3 {{A 1 B 1 C 1} 2}
        TLSUM  {{A 1 B 1 C 1 K -2} 1}
        TLW211 {{A 2 B 1 C 1} 3}
        TLMAJ5 {{A 1 B 1 C 1 D 1 E 1} 3}
        TLDFF  {{D 1} 1}
    }
    variable release_cells {
        INV_X1 inverter INV_X4 inverter BUF_X2 buffer TIE tie TAP tap
        FILL_1 fill FILL_2 fill FILL_4 fill FILL_8 fill DECAP_4 decap DECAP_8 decap
    }
    variable unpriced_kinds {tap fill decap}
    variable priced_as {buffer inverter}

    # The block is not built yet, so the architecture's budget stands in.
    variable block_minutes 8

    # Reduced-supply corners, provisional until the supply study. The
    # slowest CLK to Q of the extracted TLMAJ3 on a 12 ns clock (the
    # stretch command) is 308 ps at typ_1p20V_25C, 503 ps at
    # slow_1p08V_125C, 939 ps at tt 0.8 V 25 C and 3,188 ps at ss 0.72 V
    # -40 C. Each scratch corner therefore runs on the clocks of the signoff
    # corner of its process, stretched by the ratio of those figures rounded
    # up to a half (3.05 to 3.5 and 6.34 to 6.5). The brackets and the CLK
    # low grid of the searches are stretched with it and every step count
    # is kept, so a scratch corner runs exactly the runs of a 1.2 V corner.
    variable corners_file [file join $root .ci benchci-corners.toml]
    variable reference typ_1p20V_25C
    variable stretches {
        typ_0p80V_25C   {base typ_1p20V_25C stretch 3.5}
        slow_0p72V_m40C {base slow_1p08V_125C stretch 6.5}
    }
    variable stretched {gates::data_bracket_ps gates::high_bracket_ps gates::low_grid_ps}
    variable scratch_gate TLMAJ3

    # The supply check runs each gate's truth-table bench at ss, both
    # temperatures, one step below 0.9 Vlow. It is priced at the slow
    # scratch corner.
    variable supply_corner slow_0p72V_m40C
    variable supply_runs 2

    # cuts
    variable high_grid_ps 50
    variable joint_decks 4
    variable truth_runs 3

    # growth of signoff's checks
    variable check_rules {
        lock fixed routed fixed goals fixed
        drc cell abutment cell lvs cell pex cell lef cell original cell rebuilt cell
        liberty corner logic item arcs item spec bench faults fault
    }
}

source [file join $benchci::root benches truthtable.tcl]
foreach part {liberty gates} {
    if {![namespace exists ::$part]} {
        source [file join $benchci::root char $part.tcl]
    }
}
if {![namespace exists ::spec]} {
    source [file join $benchci::root synth spec.tcl]
}

proc benchci::fail {message} {
    return -code error -errorcode {BENCHCI} "benchci: $message"
}

# The first two CPUs this process may use
proc benchci::cpus {} {
    variable cores
    if {[catch {exec taskset -pc [pid]} text] || ![regexp {:\s*(\S+)\s*$} $text -> list]} {
        fail "taskset can't read this process's CPUs: $text"
    }
    set cpus {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} { set last $first }
        for {set cpu $first} {$cpu <= $last} {incr cpu} {
            lappend cpus $cpu
        }
    }
    if {[llength $cpus] < $cores} {
        fail "only [llength $cpus] CPUs available, $cores needed"
    }
    return [join [lrange $cpus 0 [expr {$cores - 1}]] ,]
}

# Wall and CPU seconds of a command on the given CPUs; returns {wall cpu output}
proc benchci::timed {folder cpus name command} {
    set times [file join $folder $name.time]
    set log [file join $folder $name.log]
    set status [catch {
        exec -ignorestderr /usr/bin/time -f "%e %U %S" -o $times \
            taskset -c $cpus sh -c $command > $log 2>@1
    } message]
    if {$status} {
        set last ""
        if {[file readable $log]} {
            set last [lindex [lsearch -all -inline -not [split [truth::read_text $log] "\n"] {}] end]
        }
        fail "$name failed ($message[expr {$last eq "" ? "" : ": $last"}]), see $log"
    }
    lassign [string trim [truth::read_text $times]] wall user system
    foreach value [list $wall $user $system] {
        if {![string is double -strict $value]} {
            fail "$name: no time in $times"
        }
    }
    return [list $wall [expr {$user + $system}] [truth::read_text $log]]
}

# Transients, clock cycles and core-seconds of the truth-table bench in
# signoff's spec and fault runs; with joint, of the joint bench
# (transients and core-seconds)
proc benchci::bench_totals {folder {bench truth}} {
    if {![file isdirectory $folder]} {
        fail "no signoff output folder $folder"
    }
    set totals [dict create transients 0 cycles 0 core_s 0.0]
    set keys [expr {$bench eq "truth" ? {transients cycles core_s} : {transients core_s}}]
    set mark [expr {$bench eq "truth" ? {^errors = } : {^excess_ps = }}]
    set found 0
    foreach log [exec find $folder -name command.log] {
        set text [truth::read_text $log]
        if {![regexp -line {^transients = } $text] || ![regexp -line $mark $text]} continue
        foreach key $keys {
            if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                fail "$log has no figure $key"
            }
            dict set totals $key [expr {[dict get $totals $key] + $value}]
        }
        incr found
    }
    if {$found == 0} {
        fail "no [expr {$bench eq "truth" ? "truth-table" : $bench}] bench run under $folder"
    }
    return $totals
}

# Core-seconds a two-cycle trial at the bench's rate, and the plan's
# trials at that rate in core-minutes
proc benchci::projection {totals} {
    variable plan_trials
    set cycles [dict get $totals cycles]
    if {$cycles <= 0} {
        fail "the truth-table bench simulated no cycles"
    }
    set trial [expr {2.0 * [dict get $totals core_s] / $cycles}]
    return [list $trial [expr {$plan_trials * $trial / 60.0}]]
}

proc benchci::read_report {report} {
    if {![file readable $report]} {
        fail "signoff wrote no $report"
    }
    package require json
    if {[catch {json::json2dict [truth::read_text $report]} data] || ![dict exists $data checks]} {
        fail "$report is garbled or has no checks"
    }
    return [dict get $data checks]
}

proc benchci::check_seconds {report} {
    set result {}
    dict for {name check} [read_report $report] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            fail "$report: check $name has no time"
        }
        lappend result $name [dict get $check seconds]
    }
    return $result
}

# check seconds and item names
proc benchci::check_items {report} {
    set seconds [check_seconds $report]
    set result [dict create]
    dict for {name check} [read_report $report] {
        if {![dict exists $check items]} {
            fail "$report: check $name has no items"
        }
        set names {}
        foreach item [dict get $check items] {
            if {[catch {dict get $item name} item_name]} {
                fail "$report: check $name has an item with no name"
            }
            lappend names $item_name
        }
        dict set result $name [dict create seconds [dict get $seconds $name] items $names]
    }
    return $result
}

# bench runs of the spec check
proc benchci::bench_runs {folder corners} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        fail "no spec folder $spec"
    }
    set runs {}
    foreach log [lsort [glob -nocomplain -directory $spec */*/command.log]] {
        set corner [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        if {![regexp {^(truth|joint)_(\S+)$} $bench -> kind gate]} continue
        if {$corner ni $corners} {
            fail "$log is of no corner of [join $corners {, }]"
        }
        set text [truth::read_text $log]
        set keys [expr {$kind eq "truth" ? {core_s transients cycles clk_low_ps} : {core_s transients}}]
        set values {}
        foreach key $keys {
            if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                fail "$log has no figure $key"
            }
            lappend values $value
        }
        lassign $values core transients cycles low
        lappend runs [list $kind $gate $corner $core $transients $cycles $low]
    }
    if {[llength $runs] == 0} {
        fail "no truth-table or joint bench run under $spec"
    }
    return $runs
}

# One transient on one CPU: a deck with the transient and the same deck
# without it, so that model loading can be told apart. Each deck prints
# one record, so a missing or repeated one fails like any other run.
proc benchci::transient_time {folder cpu name deck_with deck_without} {
    variable repeats
    set times {}
    foreach kind {with without} {
        set samples {}
        for {set run 0} {$run < $repeats} {incr run} {
            lassign [ngspice::run $folder $name.$kind [set deck_$kind] "taskset -c $cpu"] text seconds
            ngspice::records $text $name.$kind {{done 0}}
            lappend samples $seconds
        }
        lappend times [lindex [lsort -real $samples] [expr {$repeats / 2}]]
    }
    return $times
}

proc benchci::finish_lines {vector} {
    return [list "echo \"measure done 0 \$&$vector\"" .endc .end ""]
}

proc benchci::inverter_decks {repo} {
    source [file join $repo char decks.tcl]
    set netlist [file join $repo build extracted INV_X1.spice]
    set slew [lindex $decks::slews 2]
    set load [lindex $decks::loads 2]
    set ramp [decks::full_ramp $slew]
    set window [decks::window_ns $slew]
    set stop [expr {$decks::start_ns + 2 * $window}]
    set circuit [list "* INV_X1, one transient at the middle grid point" \
        [decks::header typ_1p20V_25C] ".include $netlist" [decks::supplies] \
        "Va a 0 pwl(0 0 ${decks::start_ns}n 0 [expr {$decks::start_ns + $ramp}]n {vdd}\
            [expr {$decks::start_ns + $window}]n {vdd} [expr {$decks::start_ns + $window + $ramp}]n 0)" \
        "Cload y 0 ${load}p" "Xdut a y vdd vss vnw INV_X1" .control]
    set with [join [concat $circuit [list "tran ${decks::step_ps}p ${stop}n" "meas tran last find v(y) at=${stop}n"] \
        [finish_lines last]] "\n"]
    set without [join [concat $circuit [list op] [finish_lines v(y)]] "\n"]
    return [list $with $without]
}

# TLMAJ3 decides 011 after 000 and after itself, one trial of the
# truth-table bench at typ_1p20V_25C on its simulator settings
proc benchci::gate_decks {repo} {
    if {[catch {exec -ignorestderr sh -c "cd '$repo' && signoff extract signoff/ubatl.toml TLMAJ3 2>&1"} message]} {
        fail "signoff extract failed on TLMAJ3: $message"
    }
    set netlist [file join $repo build extracted TLMAJ3.spice]
    set gate [truth::gate TLMAJ3]
    set corner [ngspice::corner typ_1p20V_25C]
    set timing [truth::timing typ_1p20V_25C [ngspice::parameter $corner clk_low_ps]]
    set edges [lrange [truth::trial_times $timing] 0 2]
    set stop [lindex [truth::trial_times $timing] 3]
    set change [expr {[lindex $edges 0] + [dict get $timing high] / 2}]
    set inputs [list "VCLK clk 0 [truth::clock_pwl $edges [dict get $timing high] $stop]"]
    foreach input {A B C} level {0 1 1} {
        lappend inputs "V$input [truth::node $input] 0 [truth::level_pwl [list 0 [expr {$level ? "\{vdd\}" : 0}]] $change $stop]"
    }
    set circuit [list "* TLMAJ3, one three-cycle trial" [string trimright [ngspice::header typ_1p20V_25C] "\n"] \
        ".include $netlist" [truth::option_line] [truth::circuit $gate TLMAJ3 [truth::connections $gate] $inputs] \
        .control]
    set with [join [concat $circuit [list [truth::tran $stop] \
        "meas tran last find v(q) at=[truth::ps $stop]"] [finish_lines last]] "\n"]
    set without [join [concat $circuit [list op] [finish_lines v(q)]] "\n"]
    return [list $with $without]
}

# Scratch corners

# stretched clocks and searches
proc benchci::stretch {corner} {
    variable stretches
    variable stretched
    if {![dict exists $stretches $corner]} return
    set base [dict get $stretches $corner base]
    set factor [dict get $stretches $corner stretch]
    foreach name {::gates::clocks ::truth::clocks} {
        if {![info exists $name]} {
            fail "no $name to stretch for $corner"
        }
        upvar #0 $name clocks
        if {![dict exists $clocks $base]} {
            fail "$name has no corner $base to stretch for $corner"
        }
        dict set clocks $corner [dict map {key value} [dict get $clocks $base] {expr {$value * $factor}}]
    }
    foreach name $stretched {
        if {![info exists ::$name]} {
            fail "the characteriser has no $name to stretch for $corner"
        }
        set ::$name [lmap value [set ::$name] {expr {$value * $factor}}]
    }
}

# one corner as TOML
proc benchci::corner_toml {name corner} {
    set params {}
    dict for {key value} [dict get $corner params] {
        lappend params "$key = $value"
    }
    set lines [list {[[corner]]} "name = \"$name\"" "process = \"[dict get $corner process]\"" \
        "vdd = [dict get $corner vdd]" "temp = [dict get $corner temp]"]
    foreach key {res cap hbt} {
        lappend lines "$key = \"[dict get $corner $key]\""
    }
    lappend lines "params = {[join $params {, }]}" ""
    return [join $lines "\n"]
}

# signoff corners, then scratch corners
proc benchci::all_corners {repo} {
    variable corners_file
    variable stretches
    set signoff [ngspice::corners [file join $repo signoff corners.toml]]
    set scratch [ngspice::corners $corners_file]
    foreach name [dict keys $scratch] {
        if {[dict exists $signoff $name]} {
            fail "$corners_file: corner $name is a signoff corner"
        }
        if {![dict exists $stretches $name]} {
            fail "$corners_file: corner $name has no clock stretch"
        }
    }
    foreach name [dict keys $stretches] {
        if {![dict exists $scratch $name]} {
            fail "no corner $name in $corners_file"
        }
    }
    return [dict merge $signoff $scratch]
}

# deck costs, CELL CORNER KEY core_s
proc benchci::record_pool {out command code result op} {
    if {$code != 0} return
    set handle [open $out a]
    dict for {name entry} $result {
        if {![regexp {^([^.]+)\.([^.]+)\.(.+)$} $name -> cell corner key]} {
            close $handle
            fail "deck name $name is not CELL.CORNER.KEY"
        }
        puts $handle [list $cell $corner $key [lindex $entry 1]]
    }
    close $handle
}

# the characteriser, deck by deck
proc benchci::characterise {repo out cells {setup {}}} {
    namespace eval :: [list source [file join $repo benches truthtable.tcl]]
    namespace eval :: [list source [file join $repo char char.tcl]]
    uplevel #0 $setup
    file delete $out
    trace add execution ::ngspice::pool leave [list ::benchci::record_pool $out]
    char::run $cells
}

proc benchci::read_decks {path} {
    if {![file readable $path]} {
        fail "no deck costs $path"
    }
    set decks {}
    foreach line [split [truth::read_text $path] "\n"] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 4 || ![string is double -strict [lindex $line 3]]} {
            fail "$path: garbled line '$line'"
        }
        lappend decks $line
    }
    if {[llength $decks] == 0} {
        fail "$path holds no deck"
    }
    return $decks
}

# truth-table bench at a scratch corner
proc benchci::scratch_truth {repo file corner folder gate} {
    namespace eval :: [list source [file join $repo benches truthtable.tcl]]
    stretch $corner
    set values [ngspice::corner $corner $file]
    file mkdir $folder
    set header [file join $folder header.spice]
    truth::write_text $header [ngspice::header $corner $file]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $repo build extracted $gate.spice] \
        SIGNOFF_DIR $folder SIGNOFF_CORNER $corner SIGNOFF_VDD [dict get $values vdd] \
        SIGNOFF_CLK_LOW_PS [ngspice::parameter $values clk_low_ps]]
    puts [truth::report [truth::run $gate]]
}

# A wrong output, or a pattern decided wrong at zero offset, fails the
# corner.
proc benchci::truth_figures {text what} {
    set figures [dict create]
    foreach key {errors transients cycles core_s clk_low_ps margin_ratio} {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "$what: the truth-table bench gave no $key"
        }
        dict set figures $key $value
    }
    foreach key {margin_T_mV margin_Tm1_mV} {
        if {[regexp -line "^$key = (\\S+)\$" $text -> value]} {
            dict set figures $key $value
        }
    }
    if {[dict get $figures errors] != 0} {
        fail "$what: [dict get $figures errors] wrong outputs in the truth table"
    }
    foreach {line pattern} [regexp -all -inline -line {^# (\S+) \S+ .*\(wrong\).*$} $text] {
        fail "$what: pattern $pattern is decided wrong at zero offset"
    }
    return $figures
}

# CLK high and low from Liberty at the truth-table bench's CLK slew, ps
proc benchci::pulses {path gate} {
    set tree [liberty::read $path]
    set widths [liberty::pulse_widths $tree [liberty::cell $tree $gate] CLK]
    set slew [truth::clock_slew]
    return [list [expr {1000.0 * [liberty::at [dict get $widths high] $slew]}] \
        [expr {1000.0 * [liberty::at [dict get $widths low] $slew]}]]
}

# The runs write their Liberty over repo's build/lib.
proc benchci::scratch_stage {repo folder cpus home} {
    variable script
    variable cores
    variable corners_file
    variable scratch_gate
    set corners [all_corners $repo]
    set scratch [file join $folder scratch]
    file delete -force $scratch
    file mkdir $scratch
    set environment "cd '$repo' && HOME='$home' CHAR_WORKERS=$cores"
    set result [dict create]
    dict for {corner values} $corners {
        puts "benchci: $scratch_gate at $corner"
        set file [file join $scratch $corner.toml]
        truth::write_text $file [corner_toml $corner $values]
        set decks [file join $scratch $corner.decks]
        lassign [timed $scratch $cpus char_$corner "$environment tclsh '$script' scratch_char '$repo' '$file'\
            $corner '$decks' $scratch_gate"] char_wall char_cpu text
        if {![regexp {char: (\d+) decks, (\d+) transients, ([0-9.]+) core-s} $text -> count transients core]} {
            fail "the characteriser printed no totals at $corner"
        }
        set figures [dict create char_wall $char_wall char_cpu $char_cpu char_decks $count \
            char_transients $transients char_core_s $core decks [read_decks $decks]]
        set lib [file join $repo build lib ubatl_$corner.lib]
        lassign [pulses $lib $scratch_gate] high low
        dict set figures high $high
        dict set figures low $low

        lassign [timed $scratch $cpus truth_$corner "$environment tclsh '$script' scratch_truth '$repo' '$file'\
            $corner '[file join $scratch truth_$corner]' $scratch_gate"] truth_wall truth_cpu text
        dict for {key value} [truth_figures $text "$scratch_gate at $corner"] {
            dict set figures truth_$key $value
        }
        dict set figures truth_wall $truth_wall
        dict set figures truth_cpu $truth_cpu
        dict set result $corner $figures
    }
    return $result
}

# slowest CLK to Q, 12 ns clock
proc benchci::clock_to_q {repo} {
    variable scratch_gate
    namespace eval :: [list source [file join $repo char char.tcl]]
    set file [file join $repo build bench-ci stretch corners.toml]
    file mkdir [file dirname $file]
    set text ""
    dict for {corner values} [all_corners $repo] {
        append text [corner_toml $corner $values] "\n"
    }
    truth::write_text $file $text
    set ngspice::limits $file
    char::extract $scratch_gate
    set gate [gates::gate $scratch_gate]
    set jobs {}
    foreach corner [decks::names] {
        dict set gates::clocks $corner {high 12 low 12}
        lappend jobs [list sweep.$corner [gates::sweep_deck $gate $corner [char::netlist $scratch_gate]]]
    }
    set runs [ngspice::pool $jobs [file join [file dirname $file] runs]]
    set result [dict create]
    foreach corner [decks::names] {
        set records [ngspice::records [lindex [dict get $runs sweep.$corner] 0] $corner [gates::sweep_records $gate]]
        dict set result $corner [slowest [gates::arc_patterns $gate [gates::sweep_results $gate $records]]]
    }
    return $result
}

# slowest of the arcs
proc benchci::slowest {arcs} {
    set result ""
    dict for {arc entry} $arcs {
        set delay [lindex $entry 1]
        if {$result eq "" || $delay > $result} {
            set result $delay
        }
    }
    if {$result eq ""} {
        fail "no arc to take the slowest of"
    }
    return $result
}

# Projection

proc benchci::gate_dict {name} {
    variable release_gates
    if {![dict exists $release_gates $name]} {
        fail "$name is no threshold gate of the release"
    }
    lassign [dict get $release_gates $name] weights threshold
    return [dict create name $name threshold $threshold inputs [dict keys $weights] weights [dict values $weights]]
}

# deck classes and their units
proc benchci::deck_class {key} {
    if {[regexp {^[A-Z]_(setup|hold)_(rise|fall)$} $key]} {
        return input
    }
    if {[regexp {^(sweep|leakage|low)$} $key]} {
        return pattern
    }
    return gate
}

proc benchci::units {gate class} {
    set inputs [llength [dict get $gate inputs]]
    switch -- $class {
        input { return $inputs }
        pattern { return [expr {1 << $inputs}] }
        default { return 1 }
    }
}

# truth-table trials and table cycles
proc benchci::truth_counts {gate} {
    set trials [expr {$truth::schematic_steps * [dict size [truth::representatives $gate]]
        + $truth::extracted_steps * [llength [truth::searched $gate]]}]
    return [list $trials [llength [truth::sequence $gate]]]
}

proc benchci::ratio {scratch corner key} {
    variable reference
    foreach name [list $corner $reference] {
        if {![dict exists $scratch $name $key]} {
            fail "no scratch figure $key at $name"
        }
    }
    set base [dict get $scratch $reference $key]
    if {$base <= 0} {
        fail "the scratch figure $key at $reference is $base"
    }
    return [expr {double([dict get $scratch $corner $key]) / $base}]
}

proc benchci::lookup {values default args} {
    if {[dict exists $values {*}$args]} {
        return [dict get $values {*}$args]
    }
    return $default
}

proc benchci::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

proc benchci::need {measured keys} {
    foreach key $keys {
        if {![dict exists $measured $key]} {
            fail "no measured $key"
        }
    }
}

proc benchci::stage {measured name} {
    if {![dict exists $measured stages $name]} {
        fail "no measured stage $name"
    }
    lassign [dict get $measured stages $name] wall cpu
    foreach value [list $wall $cpu] {
        if {![string is double -strict $value] || $value < 0} {
            fail "stage $name has no time: '$value'"
        }
    }
    return [list $wall $cpu]
}

# threshold gates' characterisation
proc benchci::gate_char {measured gates corners} {
    variable release_gates
    set kinds [dict get $measured kinds]
    set today [dict get $measured corners]
    set costs [dict create]
    foreach corner $today {
        foreach class {input pattern gate} {
            dict set costs $corner $class [list 0.0 0]
        }
    }
    set counted [dict create]
    foreach deck [dict get $measured decks] {
        lassign $deck cell corner key core
        if {[dict get $kinds $cell] ne "threshold"} continue
        set class [deck_class $key]
        lassign [dict get $costs $corner $class] total units
        if {![dict exists $counted $cell $corner $class]} {
            incr units [units [gate_dict $cell] $class]
            dict set counted $cell $corner $class 1
        }
        dict set costs $corner $class [list [expr {$total + $core}] $units]
    }
    set result [dict create]
    foreach gate $gates {
        set dict [gate_dict $gate]
        foreach corner $corners {
            set base [expr {$corner in $today ? $corner : $benchci::reference}]
            set factor [expr {$corner in $today ? 1.0 : [ratio [dict get $measured scratch] $corner char_core_s]}]
            foreach class {input pattern gate} {
                lassign [dict get $costs $base $class] total units
                if {$units == 0} {
                    fail "no $class decks of a threshold gate at $base"
                }
                dict set result [list $gate $corner] $class [expr {$factor * $total / $units * [units $dict $class]}]
            }
        }
    }
    return $result
}

# other cells' characterisation
proc benchci::cell_char {measured cells corners} {
    variable unpriced_kinds
    variable priced_as
    set kinds [dict get $measured kinds]
    set today [dict get $measured corners]
    set totals [dict create]
    set measured_total 0.0
    foreach deck [dict get $measured decks] {
        lassign $deck cell corner key core
        set kind [dict get $kinds $cell]
        if {$kind eq "threshold"} continue
        dict set totals $kind $corner [expr {[lookup $totals 0.0 $kind $corner] + $core}]
        set measured_total [expr {$measured_total + $core}]
    }
    set projected 0.0
    dict for {cell kind} $cells {
        if {$kind eq "threshold" || $kind in $unpriced_kinds} continue
        if {[dict exists $priced_as $kind]} {
            set kind [dict get $priced_as $kind]
        }
        set count [llength [lsearch -all [dict values $kinds] $kind]]
        foreach corner $corners {
            set base [expr {$corner in $today ? $corner : $benchci::reference}]
            if {$count == 0 || ![dict exists $totals $kind $base]} {
                fail "no characterisation of a cell of kind $kind at $base to price $cell"
            }
            set factor [expr {$corner in $today ? 1.0 : [ratio [dict get $measured scratch] $corner char_core_s]}]
            set projected [expr {$projected + $factor * [dict get $totals $kind $base] / $count}]
        }
    }
    return [list $measured_total $projected]
}

# truth-table and joint benches
proc benchci::gate_benches {measured gates corners {with_joint 1}} {
    variable reference
    set today [dict get $measured corners]
    set scratch [dict get $measured scratch]
    set runs [dict create]
    set rates [dict create]
    foreach run [dict get $measured benches] {
        lassign $run kind gate corner core transients cycles
        dict set runs $kind $gate $corner $core
        if {$kind eq "truth"} {
            lassign [lookup $rates {0.0 0} $corner] total count
            dict set rates $corner [list [expr {$total + $core}] [expr {$count + $cycles}]]
        }
    }
    set result [dict create]
    foreach gate $gates {
        set dict [gate_dict $gate]
        lassign [truth_counts $dict] trials table
        set cycles [expr {3 * $trials + $table}]
        foreach corner [concat $corners [list $benchci::supply_corner]] {
            set base [expr {$corner in $today ? $corner : $reference}]
            set truth_factor [expr {$corner in $today ? 1.0 : [ratio $scratch $corner truth_core_s]}]
            set char_factor [expr {$corner in $today ? 1.0 : [ratio $scratch $corner char_core_s]}]
            if {[dict exists $runs truth $gate $base]} {
                set truth [dict get $runs truth $gate $base]
            } else {
                if {![dict exists $rates $base] || [lindex [dict get $rates $base] 1] <= 0} {
                    fail "no truth-table bench run at $base"
                }
                lassign [dict get $rates $base] total count
                set truth [expr {$cycles * $total / $count}]
            }
            set joint 0.0
            if {$with_joint && [llength [dict get $dict inputs]] > 1} {
                if {[dict exists $runs joint $gate $base]} {
                    set joint [dict get $runs joint $gate $base]
                } else {
                    set values {}
                    if {[dict exists $runs joint]} {
                        dict for {other entry} [dict get $runs joint] {
                            if {[dict exists $entry $base]} {
                                lappend values [dict get $entry $base]
                            }
                        }
                    }
                    if {[llength $values] == 0} {
                        fail "no joint bench run at $base"
                    }
                    set joint [expr {[sum $values] / [llength $values]}]
                }
            }
            dict set result [list $gate $corner] [dict create truth [expr {$truth_factor * $truth}] \
                joint [expr {$char_factor * $joint}] cycles $cycles trials $trials table $table]
        }
    }
    return $result
}

# a gate's CLK high or low, else the mean
proc benchci::pulse {measured gate corner which} {
    set index [expr {$which eq "high" ? 0 : 1}]
    if {[dict exists $measured pulses [list $gate $corner]]} {
        return [lindex [dict get $measured pulses [list $gate $corner]] $index]
    }
    set values {}
    dict for {key entry} [dict get $measured pulses] {
        if {[lindex $key 1] eq $corner} {
            lappend values [lindex $entry $index]
        }
    }
    if {[llength $values] == 0} {
        fail "no stated CLK $which of a threshold gate at $corner"
    }
    return [expr {[sum $values] / [llength $values]}]
}

# simulated time of a bench, ps
proc benchci::truth_time {trials table high low sense} {
    set period [expr {$high + $low}]
    return [expr {$trials * ($truth::first_edge_ps + 2 * $period + $sense + $truth::step_ps)
        + $truth::first_edge_ps + $table * $period}]
}

# A trial's CLK high is never cut below the sense sample and its ramp.
proc benchci::trial_high {shortest sense} {
    variable high_grid_ps
    set grid [expr {$high_grid_ps * ceil(double($shortest) / $high_grid_ps)}]
    return [expr {max($grid, double($sense + $truth::ramp_ps))}]
}

proc benchci::truth_clock {corner} {
    variable stretches
    if {[dict exists $truth::clocks $corner]} {
        return [dict get $truth::clocks $corner]
    }
    if {![dict exists $stretches $corner]} {
        fail "no truth-table clock for $corner"
    }
    set base [dict get $stretches $corner base]
    set factor [dict get $stretches $corner stretch]
    return [dict map {key value} [dict get $truth::clocks $base] {expr {$value * $factor}}]
}

# threshold gates' work and cuts
proc benchci::gate_lines {measured gates corners char_rate bench_rate {with_joint 1}} {
    variable joint_decks
    variable truth_runs
    variable supply_runs
    variable supply_corner
    set load [dict get $measured load_s]
    set char [gate_char $measured $gates $corners]
    set benches [gate_benches $measured $gates $corners $with_joint]

    set char_total 0.0
    set search 0.0
    set searches 0
    dict for {key entry} $char {
        set char_total [expr {$char_total + [sum [dict values $entry]]}]
        set search [expr {$search + [dict get $entry input]}]
        incr searches [expr {4 * [llength [dict get [gate_dict [lindex $key 0]] inputs]]}]
    }
    set truth_total 0.0
    set joint_total 0.0
    set supply_total 0.0
    set joints 0
    set runs 0
    set high_saving 0.0
    foreach gate $gates {
        foreach corner [concat $corners [list supply]] {
            set at [expr {$corner eq "supply" ? $supply_corner : $corner}]
            set entry [dict get $benches [list $gate $at]]
            set clock [truth_clock $at]
            set high [dict get $clock high]
            set sense [dict get $clock sense]
            set low [pulse $measured $gate $at low]
            set short [trial_high [pulse $measured $gate $at high] $sense]
            set share 0.0
            if {$short < $high} {
                set before [truth_time [dict get $entry trials] [dict get $entry table] $high $low $sense]
                set after [truth_time [dict get $entry trials] [dict get $entry table] $short $low $sense]
                set share [expr {1.0 - $after / $before}]
            }
            set copies [expr {$corner eq "supply" ? $supply_runs : 1}]
            set truth [expr {$copies * [dict get $entry truth]}]
            set high_saving [expr {$high_saving + $share * max(0.0, $truth - $copies * $truth_runs * $load)}]
            incr runs [expr {$copies * $truth_runs}]
            if {$corner eq "supply"} {
                set supply_total [expr {$supply_total + $truth}]
                continue
            }
            set truth_total [expr {$truth_total + $truth}]
            set joint_total [expr {$joint_total + [dict get $entry joint]}]
            if {[dict get $entry joint] > 0} {
                incr joints $joint_decks
            }
        }
    }

    # cuts left, core-seconds. The schematic margin search seeds the
    # extracted one, so it keeps a run of its own.
    set grids [grid_decks $measured]
    set gate_corners [expr {[llength $gates] * [llength $corners]}]
    set loads_char [expr {(0.75 * $searches + $gate_corners * max(0, $grids - 2)) * $load}]
    set loads_bench [expr {(double($runs) / $truth_runs + $joints * ($joint_decks - 1.0) / $joint_decks) * $load}]
    return [dict create char $char_total truth $truth_total joint $joint_total supply $supply_total \
        cuts [list \
            loads [expr {$loads_char * $char_rate + $loads_bench * $bench_rate}] \
            high [expr {$high_saving * $bench_rate}]]]
}

# grid decks per gate and corner
proc benchci::grid_decks {measured} {
    set counts [dict create]
    foreach deck [dict get $measured decks] {
        lassign $deck cell corner key
        if {[dict get $measured kinds $cell] eq "threshold" && [regexp {^(slow|fast)\d+$} $key]} {
            dict incr counts [list $cell $corner]
        }
    }
    if {[dict size $counts] == 0} {
        fail "no delay grid deck of a threshold gate"
    }
    return [expr {[sum [dict values $counts]] / [dict size $counts]}]
}

# items by cell and corner
proc benchci::cell_items {items cells corners} {
    set counts [dict create]
    set rest 0
    foreach name $items {
        lassign [split $name /] cell corner
        if {[dict exists $cells $cell] && $corner in $corners} {
            dict incr counts [list $cell $corner]
        } else {
            incr rest
        }
    }
    return [list $counts $rest]
}

# per-cell checks at the release
proc benchci::item_seconds {measured check cells corners} {
    variable unpriced_kinds
    variable priced_as
    set kinds [dict get $measured kinds]
    set today [dict get $measured corners]
    set seconds [dict get $check seconds]
    set items [dict get $check items]
    if {[llength $items] == 0} {
        fail "a per-cell check has no items"
    }
    lassign [cell_items $items $kinds $today] counts rest
    if {[dict size $counts] == 0} {
        fail "a per-cell check has no item of a cell and corner"
    }
    set per_item [expr {double($seconds) / [llength $items]}]
    set base 0.0
    foreach corner $today {
        set base [expr {$base + [ratio [dict get $measured scratch] $corner char_core_s]}]
    }
    set base [expr {$base / [llength $today]}]
    set projected $rest
    dict for {cell kind} $cells {
        if {[dict exists $priced_as $kind]} {
            set kind [dict get $priced_as $kind]
        }
        set same [lsearch -all -inline -exact [dict values $kinds] $kind]
        if {[llength $same] == 0} {
            if {$kind in $unpriced_kinds} continue
            fail "no cell of kind $kind today to price $cell"
        }
        set total 0
        dict for {key count} $counts {
            if {[dict get $kinds [lindex $key 0]] eq $kind} {
                incr total $count
            }
        }
        set mean [expr {double($total) / ([llength $same] * [llength $today])}]
        foreach corner $corners {
            set factor [expr {$corner in $today ? 1.0 : [ratio [dict get $measured scratch] $corner char_core_s] / $base}]
            set projected [expr {$projected + $mean * $factor}]
        }
    }
    return [expr {$per_item * $projected}]
}

# the release on two cores
proc benchci::release {measured} {
    variable release_gates
    variable release_cells
    variable check_rules
    variable block_minutes
    variable stretches
    need $measured {stages kinds corners decks benches checks scratch load_s pulses}
    set gates [dict keys $release_gates]
    set today [dict get $measured corners]
    set corners [concat $today [dict keys $stretches]]
    set cells [dict merge [dict map {name value} $release_gates {string cat threshold}] $release_cells]
    set kinds [dict get $measured kinds]
    dict for {cell kind} $kinds {
        if {![dict exists $cells $cell]} {
            fail "$cell is in no list of the release"
        }
    }
    foreach deck [dict get $measured decks] {
        lassign $deck cell corner key
        if {![dict exists $kinds $cell]} {
            fail "deck $cell.$corner.$key is of no cell of today's library"
        }
        if {$corner ni $today} {
            fail "deck $cell.$corner.$key is of no corner of today's library"
        }
    }
    set found [dict create]
    foreach deck [dict get $measured decks] {
        dict set found [lrange $deck 0 1] 1
    }
    foreach run [dict get $measured benches] {
        dict set found [lrange $run 0 2] 1
    }
    dict for {cell kind} $kinds {
        if {$kind in $benchci::unpriced_kinds} continue
        foreach corner $today {
            if {![dict exists $found [list $cell $corner]]} {
                fail "no deck of $cell at $corner"
            }
            if {$kind ne "threshold"} continue
            if {![dict exists $found [list truth $cell $corner]]} {
                fail "no truth-table bench run of $cell at $corner"
            }
            if {[llength [dict get [gate_dict $cell] inputs]] > 1 && ![dict exists $found [list joint $cell $corner]]} {
                fail "no joint bench run of $cell at $corner"
            }
        }
    }
    set today_cells [dict size $kinds]
    set release_count [dict size $cells]
    set scratch [dict get $measured scratch]
    set lines {}

    lassign [stage $measured synthesis] wall
    lappend lines [list synthesis [expr {$wall / 60.0}] [expr {$wall / 60.0 * $release_count / $today_cells}] \
        "per cell, $release_count against $today_cells"]

    # characterisation
    lassign [stage $measured characterisation] char_wall
    set deck_total [sum [lmap deck [dict get $measured decks] {lindex $deck 3}]]
    if {$deck_total <= 0} {
        fail "the characterisation's decks took no time"
    }
    set char_rate [expr {$char_wall / $deck_total}]
    set gate_today 0.0
    foreach deck [dict get $measured decks] {
        if {[dict get $kinds [lindex $deck 0]] eq "threshold"} {
            set gate_today [expr {$gate_today + [lindex $deck 3]}]
        }
    }

    # signoff
    lassign [stage $measured signoff] signoff_wall
    set checks [dict get $measured checks]
    set check_total 0.0
    dict for {name check} $checks {
        if {![dict exists $check_rules $name]} {
            fail "signoff's check $name has no rule in the projection"
        }
        set check_total [expr {$check_total + [dict get $check seconds]}]
    }
    foreach name {spec logic arcs faults liberty} {
        if {![dict exists $checks $name]} {
            fail "signoff's report has no check $name"
        }
    }
    if {$check_total <= 0} {
        fail "signoff's checks took no time"
    }
    set signoff_rate [expr {$signoff_wall / $check_total}]
    set bench_today 0.0
    foreach run [dict get $measured benches] {
        set bench_today [expr {$bench_today + [lindex $run 3]}]
    }
    if {$bench_today <= 0} {
        fail "our benches took no time in signoff's spec check"
    }
    set spec_seconds [dict get $checks spec seconds]
    set bench_rate [expr {$spec_seconds / $bench_today * $signoff_rate}]

    set gate [gate_lines $measured $gates $corners $char_rate $bench_rate]
    lassign [cell_char $measured $cells $corners] cell_today cell_release
    lappend lines [list "characterisation, threshold gates" [expr {$gate_today * $char_rate / 60.0}] \
        [expr {[dict get $gate char] * $char_rate / 60.0}] \
        "by deck class: constraint searches per input, pattern sweep, leakage and CLK low per pattern, the rest per gate"]
    lappend lines [list "characterisation, other cells" [expr {$cell_today * $char_rate / 60.0}] \
        [expr {$cell_release * $char_rate / 60.0}] "per cell of its kind, BUF_X2 priced as an inverter, and none for tap, fill and decap"]

    foreach name {"generality set" "unit tests" "pin access" "row test"} {
        lassign [stage $measured $name] wall
        lappend lines [list $name [expr {$wall / 60.0}] [expr {$wall / 60.0}] "as measured, the same at the release"]
    }

    # signoff's checks
    set groups [dict create cell {} corner {} fixed {}]
    dict for {name check} $checks {
        set rule [dict get $check_rules $name]
        if {[dict exists $groups $rule]} {
            dict lappend groups $rule $name
        }
    }
    set group_seconds 0.0
    foreach name [dict get $groups cell] {
        set group_seconds [expr {$group_seconds + [dict get $checks $name seconds]}]
    }
    set grown [expr {$group_seconds * $release_count / $today_cells}]
    lappend lines [list "signoff: [join [dict get $groups cell] {, }]" [expr {$group_seconds * $signoff_rate / 60.0}] \
        [expr {$grown * $signoff_rate / 60.0}] "per cell, $release_count against $today_cells"]
    foreach name {logic arcs} {
        set check [dict get $checks $name]
        lappend lines [list "signoff: $name" [expr {[dict get $check seconds] * $signoff_rate / 60.0}] \
            [expr {[item_seconds $measured $check $cells $corners] * $signoff_rate / 60.0}] \
            "per item of a cell and corner by kind, the reduced supply at the characterisation's ratio"]
    }
    set truth_today 0.0
    set joint_today 0.0
    foreach run [dict get $measured benches] {
        if {[lindex $run 0] eq "truth"} {
            set truth_today [expr {$truth_today + [lindex $run 3]}]
        } else {
            set joint_today [expr {$joint_today + [lindex $run 3]}]
        }
    }
    lappend lines [list "signoff: spec, truth-table bench" [expr {$truth_today * $bench_rate / 60.0}] \
        [expr {[dict get $gate truth] * $bench_rate / 60.0}] \
        "per simulated cycle with each gate's trials counted, the reduced supply at $benchci::scratch_gate's ratio"]
    lappend lines [list "signoff: spec, joint bench" [expr {$joint_today * $bench_rate / 60.0}] \
        [expr {[dict get $gate joint] * $bench_rate / 60.0}] \
        "per gate and corner (none for TLDFF), the reduced supply at the characterisation's ratio"]
    lappend lines [list "signoff: spec, supply check" 0.0 [expr {[dict get $gate supply] * $bench_rate / 60.0}] \
        "two truth-table runs per gate at the slow reduced-supply corner's cost"]
    set weights_today 0.0
    set weights 0.0
    foreach corner $corners {
        set weight [ratio $scratch $corner truth_core_s]
        set weights [expr {$weights + $weight}]
        if {$corner in $today} {
            set weights_today [expr {$weights_today + $weight}]
        }
    }
    set faults [dict get $checks faults seconds]
    lappend lines [list "signoff: faults" [expr {$faults * $signoff_rate / 60.0}] \
        [expr {$faults * $weights / $weights_today * $signoff_rate / 60.0}] \
        "repeated at every corner, each at the truth-table bench's ratio"]
    set rest_today 0.0
    set rest 0.0
    foreach name [dict get $groups corner] {
        set seconds [dict get $checks $name seconds]
        set rest_today [expr {$rest_today + $seconds}]
        set rest [expr {$rest + $seconds * [llength $corners] / [llength $today]}]
    }
    foreach name [dict get $groups fixed] {
        set seconds [dict get $checks $name seconds]
        set rest_today [expr {$rest_today + $seconds}]
        set rest [expr {$rest + $seconds}]
    }
    lappend lines [list "signoff: [join [concat [dict get $groups corner] [dict get $groups fixed]] {, }]" \
        [expr {$rest_today * $signoff_rate / 60.0}] [expr {$rest * $signoff_rate / 60.0}] \
        "[join [dict get $groups corner] {, }] per corner, the rest as measured"]

    lassign [stage $measured "generality signoff"] wall
    lappend lines [list "generality signoff" [expr {$wall / 60.0}] [expr {$wall / 60.0}] \
        "as measured, the set at slow_1p08V_125C only"]
    lassign [stage $measured block] wall
    lappend lines [list "block through OpenROAD" [expr {$wall / 60.0}] [expr {max($wall / 60.0, $block_minutes)}] \
        "as measured with its timing run; at the release the architecture's budget, which the measurement does not yet exceed, because the release block adds TLW211, TLMAJ5 and the clock tree"]

    set total 0.0
    set total_today 0.0
    foreach line $lines {
        lassign $line label before after
        set total [expr {$total + $after}]
        if {$before ne ""} {
            set total_today [expr {$total_today + $before}]
        }
    }
    set cuts [dict map {name seconds} [dict get $gate cuts] {expr {$seconds / 60.0}}]
    return [dict create lines $lines total $total measured $total_today cuts $cuts]
}

# threshold gates from the scratch runs
proc benchci::gate_release {scratch load} {
    variable release_gates
    variable scratch_gate
    variable stretches
    set today {}
    set decks {}
    set benches {}
    set pulses [dict create]
    set wall 0.0
    set core 0.0
    dict for {corner figures} $scratch {
        set wall [expr {$wall + [dict get $figures char_wall]}]
        set core [expr {$core + [dict get $figures char_core_s]}]
        dict set pulses [list $scratch_gate $corner] [list [dict get $figures high] [dict get $figures low]]
        if {[dict exists $stretches $corner]} continue
        lappend today $corner
        lappend decks {*}[dict get $figures decks]
        lappend benches [list truth $scratch_gate $corner [dict get $figures truth_core_s] \
            [dict get $figures truth_transients] [dict get $figures truth_cycles] [dict get $figures truth_clk_low_ps]]
    }
    if {$core <= 0} {
        fail "the scratch characterisation took no time"
    }
    set rate [expr {$wall / $core}]
    set measured [dict create kinds [list $scratch_gate threshold] corners $today decks $decks benches $benches \
        scratch $scratch load_s $load pulses $pulses]
    set corners [concat $today [dict keys $stretches]]
    set gate [gate_lines $measured [dict keys $release_gates] $corners $rate $rate 0]
    set before_char [expr {[sum [lmap deck $decks {lindex $deck 3}]] * $rate / 60.0}]
    set before_truth [expr {[sum [lmap run $benches {lindex $run 3}]] * $rate / 60.0}]
    set lines [list \
        [list "characterisation, threshold gates" $before_char [expr {[dict get $gate char] * $rate / 60.0}] \
            "by deck class: constraint searches per input, pattern sweep, leakage and CLK low per pattern, the rest per gate"] \
        [list "truth-table bench" $before_truth [expr {[dict get $gate truth] * $rate / 60.0}] \
            "per simulated cycle, each gate's trials counted"] \
        [list "supply check" 0.0 [expr {[dict get $gate supply] * $rate / 60.0}] \
            "two truth-table runs per gate at the slow reduced-supply corner's cost"]]
    set total 0.0
    foreach line $lines {
        set total [expr {$total + [lindex $line 2]}]
    }
    return [dict create lines $lines total $total measured [expr {$before_char + $before_truth}] \
        cuts [dict map {name seconds} [dict get $gate cuts] {expr {$seconds / 60.0}}]]
}

proc benchci::minutes {value} {
    return [expr {$value eq "" ? "" : [format %.1f $value]}]
}

# Report lines of a projection
proc benchci::release_lines {projection {what "The release"}} {
    variable target_minutes
    set lines [list "| item | measured, min | release, min | basis |" "|---|---|---|---|"]
    foreach line [dict get $projection lines] {
        lassign $line label before after basis
        lappend lines "| $label | [minutes $before] | [minutes $after] | $basis |"
    }
    set total [dict get $projection total]
    lappend lines "| total | [minutes [dict get $projection measured]] | [minutes $total] | |" ""
    if {$total <= $target_minutes} {
        lappend lines [format "%s projects to %.1f minutes on two cores, within the %d that CI may use\
before more cells or corners are added, so no cut is needed." $what $total $target_minutes]
        return $lines
    }
    set cuts [dict get $projection cuts]
    set saved [sum [dict values $cuts]]
    lappend lines [format "%s projects to %.1f minutes on two cores, %.1f over the %d that CI may use\
before more cells or corners are added. These cuts in our own run counts keep every row, corner, table point and\
extracted pattern. The constraint, CLK high and CLK low searches and the joint bench already start from\
the committed Liberty, in %d steps on a bracket that is widened where an end misbehaves, so the measured figures\
hold that cut." $what $total [expr {$total - $target_minutes}] $target_minutes $gates::seed_steps] "" \
        "| cut | saving, min |" "|---|---|" \
        [format "| one model load for each input's four searches, each arc set's delay grids, the joint bench's four\
searches, and the truth table with the extracted margin search | %.1f |" \
            [dict get $cuts loads]] \
        [format "| CLK high of each truth-table trial at the gate's shortest CLK high, on a %d ps grid, never below the\
sense sample | %.1f |" $benchci::high_grid_ps [dict get $cuts high]] \
        [format "| both | %.1f |" $saved] ""
    set after [expr {$total - $saved}]
    if {$after <= $target_minutes} {
        lappend lines [format "With both %s projects to %.1f minutes." [string tolower $what 0 0] $after]
    } else {
        lappend lines [format "With both %s still projects to %.1f minutes, %.1f over %d, so no cut\
in our own run counts brings it under." [string tolower $what 0 0] $after [expr {$after - $target_minutes}] $target_minutes]
    }
    return $lines
}

# Report lines of the scratch stage
proc benchci::scratch_lines {scratch} {
    variable scratch_gate
    variable stretches
    set lines [list "| corner | stretch | characterisation wall, min | CPU, core-min | transients | ngspice, core-s |\
ratio | truth table wall, min | CPU, core-min | transients | ngspice, core-s | ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {corner figures} $scratch {
        set stretch [expr {[dict exists $stretches $corner] ? [dict get $stretches $corner stretch] : 1}]
        lappend lines [format "| %s | %s | %.1f | %.1f | %d | %.1f | %.2f | %.1f | %.1f | %d | %.1f | %.2f |" $corner $stretch \
            [expr {[dict get $figures char_wall] / 60.0}] [expr {[dict get $figures char_cpu] / 60.0}] \
            [dict get $figures char_transients] [dict get $figures char_core_s] [ratio $scratch $corner char_core_s] \
            [expr {[dict get $figures truth_wall] / 60.0}] [expr {[dict get $figures truth_cpu] / 60.0}] \
            [dict get $figures truth_transients] [dict get $figures truth_core_s] [ratio $scratch $corner truth_core_s]]
    }
    lappend lines "" "| corner | shortest CLK high, ps | stated CLK low, ps | margin_T, mV | margin_Tm1, mV | margin_ratio |" \
        "|---|---|---|---|---|---|"
    dict for {corner figures} $scratch {
        lappend lines [format "| %s | %.0f | %.0f | %s | %s | %.4f |" $corner [dict get $figures high] [dict get $figures low] \
            [lookup $figures none truth_margin_T_mV] [lookup $figures none truth_margin_Tm1_mV] \
            [dict get $figures truth_margin_ratio]]
    }
    return $lines
}

# Run

proc benchci::run {report} {
    variable root
    variable cores
    variable limit_minutes
    variable script
    variable scratch_gate
    set folder [file join $root build bench-ci]
    file delete -force $folder
    file mkdir $folder
    set repo [file join $folder repo]
    set home [file join $folder home]
    file mkdir $home
    exec git clone -q $root $repo
    set commit [exec git -C $repo rev-parse --short HEAD]
    set cpus [cpus]
    set started [clock seconds]
    set deck_file [file join $folder decks.txt]

    # Stages of make test, each on the two CPUs. The characterisation runs
    # make lib's characteriser from here, so that each deck's cost is kept.
    set environment "cd '$repo' && HOME='$home' CHAR_WORKERS=$cores"
    set stages {}
    set measured [dict create stages {}]
    set verdicts [dict create]
    foreach {name command} [list \
            synthesis "make CORES=$cores all" \
            characterisation "tclsh '$script' characterise '$repo' '$deck_file' && tclsh char/verilog.tcl" \
            "generality set" "make CORES=$cores generality" \
            "unit tests" "make CORES=$cores unit" \
            "pin access" "make CORES=$cores pinaccess pinaccess-generality" \
            "row test" "make CORES=$cores row" \
            block "make CORES=$cores block && make CORES=$cores block-timing" \
            signoff "signoff run -j $cores signoff/ubatl.toml" \
            "generality signoff" "make CORES=$cores signoff-generality"] {
        puts "benchci: $name"
        lassign [timed $folder $cpus [string map {" " _} $name] "$environment $command"] wall cpu text
        set transients "not counted"
        if {$name eq "characterisation"} {
            if {![regexp {char: \d+ decks, (\d+) transients} $text -> transients]} {
                fail "the characteriser printed no transient count"
            }
        } elseif {$name eq "signoff"} {
            set bench [bench_totals [file join $repo build signoff ubatl]]
            set joint [bench_totals [file join $repo build signoff ubatl] joint]
            set transients "[expr {[dict get $bench transients] + [dict get $joint transients]}] in our benches"
            dict set verdicts $name [lindex [split [string trim $text] "\n"] end]
        } elseif {$name eq "generality signoff"} {
            set set_bench [bench_totals [file join $repo build signoff generality]]
            set transients "[dict get $set_bench transients] in our benches"
            dict set verdicts $name [lindex [split [string trim $text] "\n"] end]
        }
        lappend stages [list $name $wall $cpu $transients]
        dict set measured stages $name [list $wall $cpu]
    }
    set checks [check_seconds [file join $repo build signoff ubatl report.json]]

    # per-item costs
    set today [dict keys [ngspice::corners [file join $repo signoff corners.toml]]]
    set kinds [dict create]
    foreach file [lsort [glob -directory [file join $repo specs] *.spec]] {
        set spec [spec::read $file]
        dict set kinds [dict get $spec name] [dict get $spec kind]
    }
    set pulses [dict create]
    dict for {cell kind} $kinds {
        if {$kind ne "threshold"} continue
        foreach corner $today {
            dict set pulses [list $cell $corner] [pulses [file join $repo build lib ubatl_$corner.lib] $cell]
        }
    }
    dict set measured kinds $kinds
    dict set measured corners $today
    dict set measured decks [read_decks $deck_file]
    dict set measured benches [bench_runs [file join $repo build signoff ubatl] $today]
    dict set measured checks [check_items [file join $repo build signoff ubatl report.json]]

    # one transient each, on one CPU
    set single [lindex [split $cpus ,] 0]
    lassign [transient_time $folder $single inverter {*}[inverter_decks $repo]] inverter_with inverter_without
    lassign [transient_time $folder $single gate {*}[gate_decks $repo]] gate_with gate_without
    dict set measured load_s $gate_without

    # the scratch corners last, since they write over build/lib
    set scratch [scratch_stage $repo $folder $cpus $home]
    dict set measured scratch $scratch
    dict for {corner figures} $scratch {
        if {$corner ni $today} {
            dict set pulses [list $scratch_gate $corner] [list [dict get $figures high] [dict get $figures low]]
        }
    }
    dict set measured pulses $pulses
    truth::write_text [file join $folder measured.tcl] $measured
    set release [release $measured]

    set total_wall 0.0
    set total_cpu 0.0
    foreach stage $stages {
        set total_wall [expr {$total_wall + [lindex $stage 1]}]
        set total_cpu [expr {$total_cpu + [lindex $stage 2]}]
    }
    set date [clock format $started -format %Y-%m-%d -gmt 1]
    set machine [exec nproc --all]
    set lines [list "# CI on two cores" "" \
        "Written by .ci/benchci.tcl (\`make bench-ci\`) on $date from commit $commit, cloned into build/bench-ci,\
with every stage of \`make test\` run under \`taskset -c $cpus\` on a machine with $machine cores, a worker\
pool of $cores for the characteriser and \`signoff run -j $cores\`. The characterisation stage runs the\
characteriser as \`make lib\` does, from .ci/benchci.tcl, which keeps each deck's core-seconds.\
The apt-get step of .ci/run is not timed." "" \
        "| stage | wall, min | CPU, core-min | transients |" "|---|---|---|---|"]
    foreach stage $stages {
        lassign $stage name wall cpu transients
        lappend lines [format "| %s | %.1f | %.1f | %s |" $name [expr {$wall / 60.0}] [expr {$cpu / 60.0}] $transients]
    }
    lappend lines [format "| total | %.1f | %.1f | |" [expr {$total_wall / 60.0}] [expr {$total_cpu / 60.0}]]
    lappend lines "" [format "The run took %.1f minutes against the limit of %d, so %.1f minutes are left." \
        [expr {$total_wall / 60.0}] $limit_minutes [expr {$limit_minutes - $total_wall / 60.0}]]
    lassign [projection $bench] trial projected
    lappend lines "" "The library's signoff run ended with: [dict get $verdicts signoff]" "" \
        "The generality set's run ended with: [dict get $verdicts {generality signoff}]" "" \
        [format "In the generality signoff stage the truth-table bench ran %d transients of %d clock cycles in\
%.1f core-seconds, or %.2f core-seconds a two-cycle trial." [dict get $set_bench transients] \
            [dict get $set_bench cycles] [dict get $set_bench core_s] [lindex [projection $set_bench] 0]] "" \
        [format "In the signoff stage the truth-table bench ran %d transients of %d clock cycles in all, in %.1f\
core-seconds with model loading, or %.2f core-seconds a two-cycle trial. At that rate the %d two-cycle trials\
of the architecture's Budgets come to %.0f core-minutes against the %d it allows." \
            [dict get $bench transients] [dict get $bench cycles] [dict get $bench core_s] $trial \
            $benchci::plan_trials $projected $benchci::plan_core_minutes] "" \
        [format "The joint setup and hold bench ran %d transients in %.1f core-seconds in the signoff stage." \
            [dict get $joint transients] [dict get $joint core_s]] "" "Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more\
than the stage's wall time." "" \
        "| check | s |" "|---|---|"
    foreach {name seconds} $checks {
        lappend lines [format "| %s | %.1f |" $name $seconds]
    }
    lappend lines "" "One transient on one CPU, median of three runs. The deck without the transient loads the\
same models and finds the operating point." "" \
        "| deck | with the transient, core-s | without, core-s | the transient, core-s |" "|---|---|---|---|" \
        [format "| INV_X1 extracted, middle grid point, both edges | %.2f | %.2f | %.2f |" \
            $inverter_with $inverter_without [expr {$inverter_with - $inverter_without}]] \
        [format "| TLMAJ3 extracted, three cycles, 000 then 011 twice | %.2f | %.2f | %.2f |" \
            $gate_with $gate_without [expr {$gate_with - $gate_without}]]
    lappend lines "" "## Reduced-supply corners" "" {*}[scratch_intro] "" {*}[scratch_lines $scratch] \
        "" "## The first release" "" {*}[release_intro] "" {*}[release_lines $release] ""
    truth::write_text $report [join $lines "\n"]
    puts "benchci: wrote $report"
}

proc benchci::scratch_intro {} {
    variable scratch_gate
    return [list "$scratch_gate alone was characterised and its truth-table bench run at each signoff corner and at\
two provisional reduced-supply corners of .ci/benchci-corners.toml (tt 0.80 V 25 C and ss 0.72 V -40 C, VNW at\
VDD), each run timed on the same two CPUs. A scratch corner runs on the clocks of the signoff corner of its process\
stretched by the ratio of the slowest CLK to Q, with the searches' brackets and CLK low grid stretched alike and\
every step count kept, so each corner runs the same transients. The ratio is each corner's ngspice core-seconds\
over typ_1p20V_25C's."]
}

proc benchci::release_intro {} {
    return [list "The first release holds five threshold gates and eleven other cells at four corners. Each line\
below is projected from this run's own per-item costs and converted to two-core minutes at the wall time per\
core-second that its stage took here, so the stage's own use of the two cores is kept. A reduced-supply corner\
costs its base figure at typ_1p20V_25C times the ratio measured above. A new threshold gate's truth-table cycles\
are counted from its weights (one schematic search per weight class, every extracted pattern at T and T - 1, the\
table after both histories)."]
}

# scratch stage alone
proc benchci::scratch_run {report} {
    variable root
    set folder [file join $root build bench-ci-scratch]
    file mkdir $folder
    set home [file join $folder home]
    file mkdir $home
    set cpus [cpus]
    set commit [exec git -C $root rev-parse --short HEAD]
    set scratch [scratch_stage $root $folder $cpus $home]
    lassign [transient_time $folder [lindex [split $cpus ,] 0] gate {*}[gate_decks $root]] with without
    set projection [gate_release $scratch $without]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set lines [list "# Reduced-supply corners" "" "Written by \`tclsh .ci/benchci.tcl scratch\` on $date in a\
checkout of commit $commit, under \`taskset -c $cpus\` with a worker pool of $benchci::cores." "" \
        {*}[scratch_intro] "" {*}[scratch_lines $scratch] "" "## The threshold gates at the release" "" \
        "The table projects the five threshold gates' characterisation, truth-table benches and supply check at\
the four corners from these runs alone, with each corner at $benchci::scratch_gate's own cost there and at the wall\
time per core-second of the characterisation above. A model load costs [format %.2f $without] core-seconds (the TLMAJ3 trial deck without\
its transient, median of three). The joint bench, the other cells, signoff's own checks and the other stages\
need the whole run of \`make bench-ci\`." "" {*}[release_lines $projection "The threshold gates' own work"] ""]
    truth::write_text $report [join $lines "\n"]
    truth::write_text [file join $folder scratch.tcl] $scratch
    puts "benchci: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            characterise {
                lassign $argv - repo out
                benchci::characterise $repo $out {}
            }
            scratch_char {
                lassign $argv - repo file corner out gate
                benchci::characterise $repo $out [list $gate] \
                    [list apply {{file corner} {
                        set ::ngspice::limits $file
                        set ::char::seed_folder ""
                        benchci::stretch $corner
                    }} $file $corner]
            }
            scratch_truth {
                lassign $argv - repo file corner folder gate
                benchci::scratch_truth $repo $file $corner $folder $gate
            }
            scratch {
                set report [file join $benchci::root build bench-ci-scratch report.md]
                if {[llength $argv] > 1} {
                    set report [file normalize [lindex $argv 1]]
                }
                benchci::scratch_run $report
            }
            stretch {
                dict for {corner delay} [benchci::clock_to_q $benchci::root] {
                    puts [format "%s %.1f ps" $corner $delay]
                }
            }
            default {
                set report [file join $benchci::root doc bench-ci.md]
                if {[llength $argv] > 0} {
                    set report [file normalize [lindex $argv 0]]
                }
                benchci::run $report
            }
        }
    } message]
    if {$status} {
        puts stderr $message
        exit 1
    }
}
