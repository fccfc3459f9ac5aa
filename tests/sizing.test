# Threshold gate device lists

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root synth sizing.tcl]
cd $::tlsynth::root

proc devices_of {file} {
    return [sizing::devices [spec::read $file]]
}

# gate nets of one bank, from the bridge outward
proc bank {devices side} {
    set gates {}
    foreach device $devices {
        if {[lrange [dict get $device role] 0 1] eq [list bank $side]} {
            lappend gates [dict get $device g]
        }
    }
    return $gates
}

proc fingers {devices net} {
    set found {}
    foreach device $devices {
        if {[dict get $device g] eq $net && [lindex [dict get $device role] 0] eq "bank"} {
            lappend found [lindex [dict get $device role] 1]
        }
    }
    return $found
}

test sizing-1.1 {TLSUM: K's four fingers in the threshold bank, A, B and C in the input bank} -body {
    set devices [devices_of specs/tlsum.spec]
    list [fingers $devices K] [fingers $devices A] [fingers $devices B] [fingers $devices C]
} -result {{R R R R} {L L} {L L} {L L}}

test sizing-1.2 {TLSUM: constant 2T - 1 = 1 finger in the threshold bank, padded with VSS} -body {
    set devices [devices_of specs/tlsum.spec]
    list [bank $devices L] [bank $devices R]
} -result {{A A B B C C} {VDD K K K K VSS}}

test sizing-1.3 {TLMAJ3: three constant fingers and three pads in the threshold bank} -body {
    set devices [devices_of specs/tlmaj3.spec]
    list [bank $devices L] [bank $devices R]
} -result {{A A B B C C} {VDD VDD VDD VSS VSS VSS}}

test sizing-1.4 {NOR2: the constant goes to the input bank when T is zero or less} -body {
    set devices [devices_of tests/cases/spec/accepted/nor2.spec]
    list [bank $devices L] [bank $devices R]
} -result {{VDD VSS VSS VSS} {A A B B}}

test sizing-1.5 {A OR NOT B: one constant finger in the input bank} -body {
    set devices [devices_of tests/cases/spec/accepted/a_or_not_b.spec]
    list [bank $devices L] [bank $devices R]
} -result {{VDD A A} {B B VSS}}

foreach case {specs/tlmaj3.spec specs/tlsum.spec tests/cases/spec/accepted/nor2.spec
              tests/cases/spec/accepted/a_or_not_b.spec tests/cases/spec/accepted/at_fanin.spec} {
    test sizing-2.[file rootname [file tail $case]] "equal bank finger counts after padding: [file tail $case]" -body {
        set devices [devices_of $case]
        expr {[llength [bank $devices L]] == [llength [bank $devices R]]}
    } -result 1
}

test sizing-2.fanin {at the fan-in limit the input bank holds 16 weight fingers} -body {
    llength [lsearch -all -not [bank [devices_of tests/cases/spec/accepted/at_fanin.spec] L] VSS]
} -result 16

test sizing-2.over_fanin {one unit past the fan-in limit is refused before sizing} -body {
    devices_of tests/cases/spec/refused/over_fanin.spec
} -returnCodes error -result "tests/cases/spec/refused/over_fanin.spec: inputs: total weight 9 is past the fan-in limit of 8 (limits.tcl, max_fanin)"

test sizing-3.1 {the bridge is one VDD-gated finger at least length between the bank tops} -body {
    foreach device [devices_of specs/tlmaj3.spec] {
        if {[dict get $device name] eq "MX"} { set bridge $device }
    }
    list [dict get $bridge d] [dict get $bridge g] [dict get $bridge s] [dict get $bridge w] [dict get $bridge l]
} -result {BL VDD BR 1 1}

test sizing-3.2 {PMOS bodies on VNW, NMOS bodies on VSS} -body {
    set wrong {}
    foreach device [devices_of specs/tlsum.spec] {
        set body [dict get {nmos VSS pmos VNW} [dict get $device type]]
        if {[dict get $device b] ne $body} { lappend wrong [dict get $device name] }
    }
    set wrong
} -result {}

test sizing-3.3 {ports: CLK, the inputs in spec order, Q, QN, then the supplies} -body {
    dict keys [sizing::ports [spec::read specs/tlsum.spec]]
} -result {CLK A B C K Q QN VDD VSS VNW}

test sizing-3.4 {a width that does not split into whole fingers fails} -body {
    sizing::fingers MF nmos D G S VSS {w 5 l 1 nf 2} {footer L}
} -returnCodes error -result "sizing: MF: width 5 does not split into 2 whole fingers"

# decaps

if {![namespace exists ::layout]} {
    source [file join $::tlsynth::root synth layout.tcl]
}

proc decap_devices {sites} {
    set file [file join [scratch decap_sizing] decap_$sites.spec]
    write_text $file "name DECAP_$sites kind decap sites $sites\n"
    return [sizing::devices [spec::read $file]]
}

test sizing-4.1 {DECAP_4: NMOS gated by VDD and PMOS gated by VSS, each on its own rail} -body {
    lmap device [decap_devices 4] {
        list [dict get $device type] [dict get $device d] [dict get $device g] [dict get $device s] \
            [dict get $device b]
    }
} -result {{nmos VSS VDD VSS VSS} {pmos VDD VSS VDD VNW}}

test sizing-4.2 {the decap gate is the longest the sites hold: 0.78 um in 4 sites, 2.73 um in 8} -body {
    list [rules::to_microns [sizing::length [lindex [decap_devices 4] 0]]] \
        [rules::to_microns [sizing::length [lindex [decap_devices 8] 1]]]
} -result {0.780 2.730}

test sizing-4.3 {three sites hold a decap gate and two do not} -body {
    set short [catch {decap_devices 2} message]
    list [rules::to_microns [sizing::length [lindex [decap_devices 3] 0]]] $short \
        [regexp {decap_2.spec: sites: a decap of 2 sites holds no gate, the least is 3} $message]
} -result {0.260 1 1}

test sizing-4.4 {a fill cell has no device and only the supplies} -body {
    set file [file join [scratch fill_sizing] fill.spec]
    write_text $file "name FILL_3 kind fill sites 3\n"
    set spec [spec::read $file]
    list [sizing::devices $spec] [dict keys [sizing::ports $spec]]
} -result {{} {VDD VSS VNW}}
