# Liberty numbers and their reading by OpenSTA and Yosys

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root char liberty.tcl]

proc liberty_case {name} {
    return [file join $::cases liberty $name]
}

# What and2.lib encodes, as the tools report it: capacitance in fF, delay
# in ns for A rising at a 0.055 ns slew into 0.00055 pF, area in the file's unit
set liberty_expected {A 0.044 B 0.0004 rise 0.0375 area 0.44}

proc liberty_tool {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed"
    }
}

# Reported within half a unit of its last printed digit, with slack for
# float error
proc liberty_near {reported expected} {
    if {![string is double -strict $reported]
            || ![regexp {^[+-]?[0-9]*(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $reported -> fraction exponent]} {
        return 0
    }
    set power [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set unit [expr {10.0 ** ($power - [string length $fraction])}]
    return [expr {abs($reported - $expected) <= 0.5 * $unit * 1.000001}]
}

# Values a tool reported, against liberty_expected
proc liberty_compare {tool values} {
    dict for {name value} $values {
        set expected [dict get $::liberty_expected $name]
        if {![string is double -strict $value] || ![liberty_near $value $expected]} {
            error "$tool reads $name as '$value', expected $expected"
        }
    }
    return $values
}

# Every line of output must be "value NAME NUMBER", once for each name
proc liberty_records {tool output names} {
    set values [dict create]
    foreach line [split [string trim $output] "\n"] {
        if {![regexp {^value (\S+) (\S+)$} $line -> name value] || $name ni $names
                || [dict exists $values $name]} {
            error "$tool: unparsed line '$line'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$tool: no value for $name"
        }
    }
    return $values
}

proc liberty_sta {lib} {
    liberty_tool sta
    set folder [scratch liberty_sta]
    set script [file join $folder read.tcl]
    write_text $script [join [list \
        [list read_liberty $lib] \
        [list read_verilog [liberty_case and2_top.v]] \
        "link_design top" \
        "set_input_transition 0.055 \[get_ports {a b}\]" \
        "set_load 0.00055 \[get_ports y\]" \
        "set_cmd_units -capacitance fF -time ns" \
        "foreach pin {A B} {puts \"value \$pin \[get_property \[get_lib_pins exponent/AND2_X1/\$pin\] capacitance\]\"}" \
        "puts \"value rise \[get_property \[get_timing_edges -from u1/A -to u1/Y\] delay_max_rise\]\"" \
        ""] "\n"]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    return [liberty_compare sta [liberty_records sta $output {A B rise}]]
}

# Yosys keeps no pin capacitance, so its stat reads back the area
proc liberty_yosys {lib} {
    liberty_tool yosys
    set folder [scratch liberty_yosys]
    set report [file join $folder stat.txt]
    set script "read_liberty -lib \"$lib\"; read_verilog \"[liberty_case and2_top.v]\";\
        hierarchy -top top; tee -q -o \"$report\" stat -liberty \"$lib\""
    if {[catch {exec yosys -q -p $script 2>@1} output]} {
        error "yosys failed: $output"
    }
    if {[string trim $output] ne ""} {
        error "yosys: unparsed line '[lindex [split [string trim $output] \n] 0]'"
    }
    set areas [regexp -all -inline -line {^\s*Chip area for module '\\top': (\S+)$} [read_text $report]]
    if {[llength $areas] != 2} {
        error "yosys: [expr {[llength $areas] / 2}] chip areas in $report"
    }
    return [liberty_compare yosys [dict create area [lindex $areas 1]]]
}

# Script run with PATH holding only an empty folder
proc liberty_without_tools {script} {
    set path $::env(PATH)
    set ::env(PATH) [scratch liberty_no_tools]
    auto_reset
    set status [catch {uplevel 1 $script} message]
    set ::env(PATH) $path
    auto_reset
    return [list $status $message]
}

# Numbers

test liberty-1.1 {small values keep six significant digits} -body {
    lmap value {4.4e-5 4e-7 4.41234567e-5 -8.9e-5} {liberty::number $value}
} -result {4.4e-05 4e-07 4.41235e-05 -8.9e-05}

test liberty-1.2 {plain values stay plain} -body {
    lmap value {0.125 1.2 100 0.000646458 -0.000257639} {liberty::number $value}
} -result {0.125 1.2 100 0.000646458 -0.000257639}

test liberty-1.3 {just inside and past each end of the plain range} -body {
    lmap value {1e-4 9.99999e-5 999999 1e6} {liberty::number $value}
} -result {0.0001 9.99999e-05 999999 1e+06}

test liberty-1.4 {a value that is not a finite number fails} -body {
    lmap value {"" abc Inf -Inf NaN 1.2.3} {
        list [catch {liberty::number $value} message] $message
    }
} -result {{1 {'' is not a finite number}} {1 {'abc' is not a finite number}} {1 {'Inf' is not a finite number}} {1 {'-Inf' is not a finite number}} {1 {'NaN' is not a finite number}} {1 {'1.2.3' is not a finite number}}}

test liberty-1.5 {written numbers read back as written} -body {
    set folder [scratch liberty_round]
    set path [file join $folder round.lib]
    set rows {{4.4e-5 4e-7} {0.125 1.23456789e-9}}
    set cell [liberty::group 0 "cell (ROUND)" [liberty::table_group cell_rise delay_template $rows]]
    write_text $path [liberty::library round {} [list $cell]]
    set table [lindex [liberty::children [liberty::cell [liberty::read $path] ROUND] cell_rise*] 0]
    liberty::values $table
} -result {{4.4e-05 4e-07} {0.125 1.23457e-09}}

# Tools

test liberty-2.1 {OpenSTA reads exponent capacitances and a table} -body {
    liberty_sta [liberty_case and2.lib]
} -result {A 0.044000 B 0.000400 rise 0.037500}

test liberty-2.2 {Yosys reads an exponent area} -body {
    liberty_yosys [liberty_case and2.lib]
} -result {area 0.440000}

test liberty-2.3 {garbled exponents fail both readers} -body {
    lmap tool {liberty_sta liberty_yosys} {
        list [catch {$tool [liberty_case and2_garbled.lib]} message] $message
    }
} -result {{1 {sta reads A as '0.000000', expected 0.044}} {1 {yosys reads area as '4.400000', expected 0.44}}}

test liberty-2.4 {a missing Liberty file fails both readers} -body {
    lmap tool {liberty_sta liberty_yosys} {
        list [catch {$tool [liberty_case nothing.lib]} message] [regexp {failed: .*nothing\.lib} $message]
    }
} -result {{1 1} {1 1}}

test liberty-2.5 {a missing tool fails} -body {
    lmap tool {liberty_sta liberty_yosys} {
        liberty_without_tools [list $tool [liberty_case and2.lib]]
    }
} -result {{1 {sta is not installed}} {1 {yosys is not installed}}}

test liberty-2.6 {a reported value just past half its last digit fails} -body {
    list [liberty_near 0.044000 0.0440004] [liberty_near 0.044000 0.0440006] \
        [liberty_near 0.000400 0.0003996] [liberty_near 0.000400 0.0003994] \
        [liberty_near 4.4e-05 4.449e-5] [liberty_near 4.4e-05 4.451e-5] \
        [liberty_near 4e-08 4.49e-8] [liberty_near 4e-08 4.51e-8] \
        [liberty_near 0.44 0.44] [liberty_near 0.44x 0.44] [liberty_near {} 0]
} -result {1 0 1 0 1 0 1 0 1 0 0}

test liberty-2.7 {an unparsed or missing tool line fails} -body {
    list [catch {liberty_records sta "value A 0.044\nWarning: odd" {A}} message] $message \
        [catch {liberty_records sta "value A 0.044" {A B}} message] $message \
        [catch {liberty_records sta "value A 0.044\nvalue A 0.044" {A}} message] $message
} -result {1 {sta: unparsed line 'Warning: odd'} 1 {sta: no value for B} 1 {sta: unparsed line 'value A 0.044'}}
