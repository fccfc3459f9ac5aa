# Row test: the plan, the dump, site coverage, the DRC report, and a run
# whose placement leaves the gaps empty

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root row run.tcl]

set ::row_cases [file join $::cases row]

# A row of ten 480-unit sites with the given instance lines
proc row_dump {body {sites 10}} {
    return "row 0 0 $sites 480 5040 1000\n$body\nend\n"
}

proc row_problems {body {sites 10}} {
    return [row::coverage [row::parse [row_dump $body $sites]]]
}

# plan

test row-1.1 {the plan has every gap from 1 to 9 and a TAP each side of every cell} -body {
    set plan [row::plan {TLSUM TAP INV_X1} 9]
    set gaps [lsort -integer -unique [lmap {cell gap} [lrange $plan 1 end] {set cell}]]
    set cells [lmap {cell gap} $plan {set cell}]
    set flanked 1
    for {set index 1} {$index < [llength $cells] - 1} {incr index 2} {
        if {[lindex $cells [expr {$index - 1}]] ne "TAP" || [lindex $cells [expr {$index + 1}]] ne "TAP"} {
            set flanked 0
        }
    }
    list $gaps [lindex $cells 0] [lindex $cells end] $flanked [lsort -unique $cells]
} -result {{1 2 3 4 5 6 7 8 9} TAP TAP 1 {INV_X1 TAP TLSUM}}

test row-1.2 {every cell gets a place even when there are more cells than gaps} -body {
    set plan [row::plan {A B C D E F G TAP} 2]
    lsort -unique [lmap {cell gap} $plan {set cell}]
} -result {A B C D E F G TAP}

test row-1.3 {a row with no TAP is refused} -body {
    row::plan {INV_X1 TIE} 9
} -returnCodes error -result {row: no TAP among the cells}

test row-1.4 {a row of TAP alone is refused} -body {
    row::plan {TAP} 9
} -returnCodes error -result {row: no row cell but TAP}

# dump

test row-2.1 {a garbled line fails} -body {
    row::parse [row_dump "inst u0 TAP 0 0 R0 960 CORE\nplace u1 somewhere"]
} -returnCodes error -result {row: garbled line 'place u1 somewhere'}

test row-2.2 {a dump cut short fails} -body {
    row::parse "row 0 0 10 480 5040 1000\ninst u0 TAP 0 0 R0 960 CORE\n"
} -returnCodes error -result {row: no end line: the dump is cut short}

test row-2.3 {an instance named twice fails} -body {
    row::parse [row_dump "inst u0 TAP 0 0 R0 960 CORE\ninst u0 TAP 960 0 R0 960 CORE"]
} -returnCodes error -result {row: instance u0 given twice}

test row-2.4 {a dump with no row line fails} -body {
    row::parse "inst u0 TAP 0 0 R0 960 CORE\nend\n"
} -returnCodes error -result {row: no row line}

test row-2.5 {a width that is no number fails} -body {
    row::parse [row_dump "inst u0 TAP 0 0 R0 wide CORE"]
} -returnCodes error -result {row: garbled instance line 'inst u0 TAP 0 0 R0 wide CORE'}

test row-2.6 {an empty dump fails} -body {
    row::parse ""
} -returnCodes error -result {row: no row line}

# coverage

test row-3.1 {a full row has no problem} -body {
    row_problems "inst u0 TAP 0 0 R0 960 CORE\ninst f0 FILL_8 960 0 R0 3840 CORE_SPACER"
} -result {}

test row-3.2 {one empty site in the middle is found} -body {
    row_problems "inst u0 TAP 0 0 R0 960 CORE\ninst f0 FILL_4 1440 0 R0 1920 CORE_SPACER\ninst f1 FILL_2 3360 0 R0 960 CORE_SPACER\ninst f2 FILL_1 4320 0 R0 480 CORE_SPACER"
} -result {{site 2 holds no cell}}

test row-3.3 {empty sites at both ends are found} -body {
    row_problems "inst f0 FILL_8 480 0 R0 3840 CORE_SPACER"
} -result {{site 0 holds no cell} {site 9 holds no cell}}

test row-3.4 {a run of empty sites is named by its ends} -body {
    row_problems "inst u0 TAP 0 0 R0 960 CORE\ninst u1 TAP 3840 0 R0 960 CORE\ninst f0 FILL_4 2880 0 R0 1920 CORE_SPACER"
} -result {{sites 2 to 5 hold no cell} {site 8 holds 2 cells} {site 9 holds 2 cells}}

test row-3.5 {a cell off the site grid is found} -body {
    row_problems "inst u0 TAP 0 0 R0 960 CORE\ninst f0 FILL_8 1000 0 R0 3840 CORE_SPACER" 2
} -result {{f0 (FILL_8) is off the site grid}}

test row-3.6 {a cell past the row's end is found} -body {
    row_problems "inst u0 TAP 0 0 R0 960 CORE\ninst f0 FILL_2 480 0 R0 960 CORE_SPACER" 2
} -result {{f0 (FILL_2) lies outside the row}}

test row-3.7 {what filled each gap, in the plan's order} -body {
    set parsed [row::parse [row_dump "inst u0 TAP 0 0 R0 960 CORE\ninst f0 FILL_1 960 0 R0 480 CORE_SPACER\ninst u1 INV_X1 1440 0 R0 1440 CORE\ninst f1 FILL_2 2880 0 R0 960 CORE_SPACER\ninst f2 FILL_1 3840 0 R0 480 CORE_SPACER\ninst u2 TAP 4320 0 R0 960 CORE" 11]]
    row::fills $parsed {TAP 1 INV_X1 3 TAP}
} -result {{1 FILL_1} {3 {FILL_2 FILL_1}}}

# DRC report

test row-4.1 {a clean report has no marker} -body {
    row::markers [read_text [file join $::row_cases clean.lyrdb]]
} -result {}

test row-4.2 {markers are counted by rule} -body {
    row::markers [read_text [file join $::row_cases two_rules.lyrdb]]
} -result {NW.c 1 NW.b1 2}

test row-4.3 {a report cut short fails} -body {
    row::markers [read_text [file join $::row_cases cut.lyrdb]]
} -returnCodes error -result {row: the DRC report is no KLayout report database, or is cut short}

test row-4.4 {a marker with no rule fails} -body {
    row::markers [read_text [file join $::row_cases no_rule.lyrdb]]
} -returnCodes error -result {row: a DRC marker with no rule}

test row-4.5 {an empty file fails} -body {
    row::markers ""
} -returnCodes error -result {row: the DRC report is no KLayout report database, or is cut short}

# runs on the built cells

proc row_run {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code -1 }
    }
    return [list $code $output]
}

proc row_lefs {} {
    return [concat [list [file join $::tlsynth::root build lef ubatl_site.lef]] \
        [lsort [glob -directory [file join $::tlsynth::root build cells] */*.lef]]]
}

test row-5.1 {a placement that leaves the gaps empty fails the row test, naming the sites} -body {
    set folder [scratch row_unfilled]
    file copy [file join $::tlsynth::root row place.tcl] [file join $::tlsynth::root row run.tcl] \
        [file join $::tlsynth::root row gds.py] $folder
    exec patch -d $folder -p1 -s -i [file join $::row_cases no_filler.patch]
    lassign [row_run [file join $folder run.tcl] -out [file join $folder out] \
        -cells [file join $::tlsynth::root build cells] -fillers {FILL_1 FILL_2 DECAP_4 DECAP_8} {*}[row_lefs]] code output
    list $code [regexp {site \d+ holds no cell} $output] [regexp {\| 9 \| nothing \|} $output]
} -result {1 1 1}

test row-5.2 {a filler the LEF files lack stops the test} -body {
    lassign [row_run [file join $::tlsynth::root row run.tcl] -out [scratch row_nofiller] \
        -fillers {FILL_1 nokit_fill_3} {*}[row_lefs]] code output
    list $code [string match "*no filler nokit_fill_3*" $output]
} -result {2 1}

test row-5.3 {no site LEF stops the test} -body {
    lassign [row_run [file join $::tlsynth::root row run.tcl] -out [scratch row_nosite] \
        -fillers {FILL_1} {*}[lrange [row_lefs] 1 end]] code output
    list $code [string match "*no site LEF*" $output]
} -result {2 1}
