# Decap bench: the capacitance read on known capacitors, a second
# simulation and a hand calculation on DECAP_4, and broken inputs

source [file join [file dirname [info script]] helpers.tcl]
if {![namespace exists ::decap]} {
    source [file join $::tlsynth::root benches decap.tcl]
}

set ::decap_cases [file join $::cases decap]

# header of a corner, written to a scratch folder
proc decap_header {folder corner} {
    set path [file join $folder $corner.h]
    write_text $path [ngspice::header $corner]
    return $path
}

proc decap_run {name cell netlist kind {corner typ_1p20V_25C}} {
    set folder [scratch decap_$name]
    return [decap::simulate $folder $cell [decap_header $folder $corner] $netlist $kind]
}

# a number within share of the expected value
proc decap_near {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# gate oxide of a device model in the kit's model file, m
proc decap_toxo {model} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    set text [read_text $path]
    if {![regexp "toxo\\s*=\\s*'(\[0-9.e+-\]+)\\*sg13g2_${model}_toxo'" $text -> value]} {
        error "no toxo for $model in $path"
    }
    return $value
}

# known capacitors

test decap-1.1 {the AC run reads 10 fF between VDD and VSS, with leakage beside it} -body {
    set value [decap_run ideal_ac DECAP_T [file join $::decap_cases ideal.spice] ac]
    decap_near $value 10.0 0.001
} -result 1

test decap-1.2 {the supply step reads the same 10 fF, leakage taken out} -body {
    set value [decap_run ideal_tran DECAP_T [file join $::decap_cases ideal.spice] tran]
    decap_near $value 10.0 0.01
} -result 1

test decap-1.3 {a capacitor from VDD to VNW alone is no decap between VDD and VSS} -body {
    set value [decap_run well DECAP_W [file join $::decap_cases well.spice] ac]
    expr {abs($value) < 0.01}
} -result 1

# DECAP_4

test decap-2.1 {DECAP_4: the supply step agrees with the AC run within 1% at both corners} -body {
    set netlist [file join $::tlsynth::root build extracted DECAP_4.spice]
    set result {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set ac [decap_run cell_ac_$corner DECAP_4 $netlist ac $corner]
        set tran [decap_run cell_tran_$corner DECAP_4 $netlist tran $corner]
        lappend result [decap_near $tran $ac 0.01]
    }
    set result
} -result {1 1}

# Hand calculation: oxide capacitance of both gates from the kit's toxo,
# W and L from the schematic. The inverted channel sits a little below
# the oxide and the gate depletes, so the simulated value lies under it.
test decap-2.2 {DECAP_4 at typ lies between 0.6 and 1.0 of the oxide capacitance of its gates} -body {
    set schematic [read_text [file join $::tlsynth::root spice DECAP_4.spice]]
    set hand 0.0
    foreach model {nmos pmos} {
        if {![regexp "sg13_lv_$model w=(\[0-9.\]+)u l=(\[0-9.\]+)u" $schematic -> w l]} {
            error "no $model in the schematic"
        }
        set cox [expr {3.9 * 8.854e-12 / [decap_toxo lv_$model]}]
        set hand [expr {$hand + $cox * $w * $l * 1e-12 * 1e15}]
    }
    set value [decap_run hand DECAP_4 [file join $::tlsynth::root build extracted DECAP_4.spice] ac]
    set ratio [expr {$value / $hand}]
    expr {$ratio > 0.6 && $ratio < 1.0}
} -result 1

# broken inputs

test decap-3.1 {a missing netlist fails} -body {
    decap_run missing DECAP_4 [file join $::decap_cases absent.spice] ac
} -returnCodes error -match glob -result {decap: no file */absent.spice}

test decap-3.2 {a log with no capacitance record fails} -body {
    decap::read_cap "Circuit: decap\nNo. of Data Rows : 1\n" "DECAP_4 ac" ac
} -returnCodes error -result {DECAP_4 ac: no record cap at ac}

test decap-3.3 {a garbled capacitance record fails} -body {
    decap::read_cap "measure cap ac not-a-number\n" "DECAP_4 ac" ac
} -returnCodes error -match glob -result {*'not-a-number' is not a number}

test decap-3.4 {a cell the netlist lacks fails the run} -body {
    decap_run unknown DECAP_NONE [file join $::decap_cases ideal.spice] ac
} -returnCodes error -match glob -result {*}

test decap-3.5 {the bench outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {key value} $saved { unset ::env($key) }
    set status [catch {decap::main DECAP_4} message]
    array set ::env $saved
    list $status $message
} -result {1 {decap: SIGNOFF_DIR is not set; the bench runs under signoff}}

test decap-3.6 {the bench prints cap_fF for signoff} -body {
    set folder [scratch decap_main]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [decap_header $folder typ_1p20V_25C] SIGNOFF_DIR $folder \
        SIGNOFF_NETLIST [file join $::decap_cases ideal.spice]]
    set status [catch {decap::main DECAP_T} message]
    foreach key {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_NETLIST} { unset ::env($key) }
    array set ::env $saved
    list $status
} -output "cap_fF = 10\n" -result 0
