# Tap-tie bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root benches taptie.tcl]

proc taptie_case {name} {
    return [file join $::cases taptie $name]
}

proc taptie_fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list $status [regexp -- $pattern $message]]
}

proc taptie_summary {result} {
    list [dict get $result tied] [dict get $result counts] [dict get $result offenders]
}

# TAP and INV_X1 from the specs of root, into folder/cells
proc taptie_build {root folder} {
    set specs [lmap name {tap inv_x1} {file join $root specs $name.spec}]
    set status [catch {exec env TLSYNTH_OUT=[file join $folder cells] \
        [file join $root bin tlsynth] {*}$specs 2>@1} output]
    if {$status} {
        error "tlsynth failed in $root: $output"
    }
    return [file join $folder cells]
}

# TAP and INV_X1 built from a copy of synth/, bin/ and specs/ with a patch applied
proc taptie_patched {name patch} {
    set folder [scratch $name]
    foreach part {synth bin specs} {
        file copy [file join $::tlsynth::root $part] $folder
    }
    exec patch -d $folder -p1 -s -i $patch
    return [taptie_build $folder $folder]
}

# Parser and body check

test taptie-1.1 {every body on its supply gives tied 1} -body {
    taptie_summary [taptie::check [taptie_case tied.spice]]
} -result {1 {sg13_lv_pmos 2 sg13_lv_nmos 2} {}}

test taptie-1.2 {a PMOS body on VDD, last in the netlist, gives tied 0} -body {
    taptie_summary [taptie::check [taptie_case pmos_on_vdd.spice]]
} -result {0 {sg13_lv_pmos 2 sg13_lv_nmos 2} {{X3 sg13_lv_pmos VDD VNW}}}

test taptie-1.3 {an NMOS body off VSS, first in the netlist, gives tied 0} -body {
    taptie_summary [taptie::check [taptie_case nmos_other.spice]]
} -result {0 {sg13_lv_pmos 2 sg13_lv_nmos 2} {{X0 sg13_lv_nmos a_12_n40# VSS}}}

test taptie-1.4 {the report names each offender and prints the counts and tied} -body {
    taptie::report [taptie::check [taptie_case pmos_on_vdd.spice]]
} -result "# X3 sg13_lv_pmos: body on VDD, expected VNW\npmos_bodies = 2\nnmos_bodies = 2\ntied = 0"

test taptie-2.1 {a netlist with no PMOS fails} -body {
    taptie_fails {taptie::check [taptie_case no_pmos.spice]} {no sg13_lv_pmos in the netlist}
} -result {1 1}

test taptie-2.2 {a garbled device line fails} -body {
    taptie_fails {taptie::check [taptie_case garbled.spice]} {line 5: sg13_lv_pmos with 3 nodes}
} -result {1 1}

test taptie-2.3 {a missing netlist fails} -body {
    taptie_fails {taptie::check [taptie_case absent.spice]} {no netlist .*absent.spice}
} -result {1 1}

test taptie-2.4 {a netlist without the net VNW fails} -body {
    taptie_fails {taptie::check [taptie_case no_vnw.spice]} {no net VNW}
} -result {1 1}

test taptie-2.5 {a device of an unknown model fails} -body {
    taptie_fails {taptie::check [taptie_case unknown.spice]} {line 6: unparsed device line}
} -result {1 1}

test taptie-2.6 {VDD joined to VNW, so no net VDD, fails} -body {
    taptie_fails {taptie::check [taptie_case joined.spice]} {no net VDD}
} -result {1 1}

test taptie-2.7 {a parameter without a value, other cards and a second subcircuit fail} -body {
    set head ".subckt row VDD VSS VNW\nX0 y a VSS VSS sg13_lv_nmos w=0.9u l=0.13u\n"
    list [taptie_fails {taptie::parse "${head}X1 y a VDD VNW sg13_lv_pmos w=1.2u l\n"} {garbled parameter 'l'}] \
        [taptie_fails {taptie::parse "${head}.param w=1\n"} {line 3: unparsed line}] \
        [taptie_fails {taptie::parse "${head}.ends\n.subckt other A\n"} {second subcircuit}]
} -result {{1 1} {1 1} {1 1}}

test taptie-2.8 {signoff's TAP must keep VDD, VSS and VNW apart} -body {
    list [taptie::cell_ports [taptie_case signoff_tap.spice] TAP] \
        [taptie_fails {taptie::cell_ports [taptie_case signoff_joined.spice] TAP} {TAP has ports \{VSS VNW\}}] \
        [taptie_fails {taptie::cell_ports [taptie_case tied.spice] TAP} {0 subcircuits TAP}] \
        [taptie_fails {taptie::cell_ports [taptie_case absent.spice] TAP} {no netlist}]
} -result {{VDD VSS VNW} {1 1} {1 1} {1 1}}

# Layouts

test taptie-3.1 {a missing layout fails} -body {
    taptie_fails {taptie::placements [taptie_case absent]} {no layout .*TAP.mag}
} -result {1 1}

test taptie-3.2 {a layout without FIXED_BBOX fails} -body {
    taptie_fails {taptie::mag [taptie_case no_bbox.mag]} {no FIXED_BBOX}
} -result {1 1}

test taptie-3.3 {a VNW label off Metal2 fails} -body {
    taptie_fails {taptie::pins [list [list TAP [taptie_case vnw_metal1.mag] 0 0]]} \
        {VNW is labelled on metal1, expected metal2}
} -result {1 1}

test taptie-3.4 {a cell that Magic cannot read fails the run} -body {
    set folder [scratch taptie_unread]
    set script [file join $folder row.tcl]
    write_text $script [taptie::magic_script $folder [list [list TAP [file join $folder TAP.mag] 0 0]] {}]
    taptie_fails {taptie::magic $folder $script} {Magic failed: Magic could not read .*TAP.mag}
} -result {1 1}

# The row from the synthesiser

test taptie-4.1 {the row abuts at 0, 0.96 and 2.40 um, and the first TAP labels the supplies} -body {
    set cells [taptie_build $::tlsynth::root [scratch taptie_cells]]
    set placements [taptie::placements $cells]
    list [lmap placement $placements {lindex $placement 0}] [lmap placement $placements {lrange $placement 2 3}] \
        [lmap pin [taptie::pins $placements] {lrange $pin 0 1}]
} -result {{TAP INV_X1 TAP} {{0 0} {96 0} {240 0}} {{VDD metal1} {VSS metal1} {VNW metal2}}}

test taptie-4.2 {the bench on build/cells prints tied = 1} -body {
    set status [catch {exec env -u MAKEFLAGS -u MAKELEVEL make -s -C $::tlsynth::root all 2>@1} output]
    if {$status} {
        error "make -s all failed: $output"
    }
    set folder [scratch taptie_bench]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $::tlsynth::root benches taptie.tcl]]
    regexp -all -inline -line {^\w+ = .*$} $output
} -result {{pmos_bodies = 1} {nmos_bodies = 1} {tied = 1}}

test taptie-4.3 {a run whose signoff TAP lost VDD exits 1 and prints no figure} -body {
    set folder [scratch taptie_joined]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[taptie_case signoff_joined.spice] \
        tclsh [file join $::tlsynth::root benches taptie.tcl]} output options]
    list $status [lindex [dict get $options -errorcode] end] [regexp {TAP has ports} $output] [regexp {tied =} $output]
} -result {1 1 1 0}

test taptie-4.4 {a TAP whose VNW stripe stops short of its ntap gives tied 0} -body {
    set result [taptie::run [taptie_patched taptie_planted [taptie_case stripe_short.patch]] \
                    [file join $::tlsynth::root build tests taptie_planted row]]
    list [dict get $result tied] [dict get $result counts] [lmap offender [dict get $result offenders] {lindex $offender 1}]
} -result {0 {sg13_lv_pmos 1 sg13_lv_nmos 1} sg13_lv_pmos}

test taptie-4.5 {a TAP with VNW joined to VDD fails the run} -body {
    set patch [file join $::tlsynth::root tests faults vnw_joined_to_vdd.patch]
    set cells [taptie_patched taptie_joined_vdd $patch]
    taptie_fails {taptie::run $cells [file join $::tlsynth::root build tests taptie_joined_vdd row]} {no net VDD}
} -result {1 1}
