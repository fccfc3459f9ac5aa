# Characteriser

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root char char.tcl]
source [file join $::tlsynth::root char verilog.tcl]

proc char_case {name} {
    return [file join $::cases char $name]
}

proc char_records {name expected} {
    return [ngspice::records [read_text [char_case $name]] $name $expected]
}

set char_expected {{cell_fall 0} {cell_rise 0} {cell_fall 1} {cell_rise 1}}

# Numbers

proc char_numbers {texts} {
    lmap text $texts {format %.4g [ngspice::number $text x]}
}

test char-1.1 {plain and exponent numbers} -body {
    char_numbers {3e-12 -2.5E-9 0.125 .5 7}
} -result {3e-12 -2.5e-09 0.125 0.5 7}

test char-1.2 {unit prefixes} -body {
    char_numbers {12.5p 3n 1meg 4.7f 2u 5m 2k 1.5G 3a 5M}
} -result {1.25e-11 3e-09 1e+06 4.7e-15 2e-06 0.005 2000 1.5e+09 3e-18 0.005}

test char-1.3 {garbled numbers fail} -body {
    set failed {}
    foreach text {"" nan inf 1.2.3 12.5x p3 --1} {
        lappend failed [catch {ngspice::number $text x}]
    }
    set failed
} -result {1 1 1 1 1 1 1}

# Records

test char-2.1 {every record read, prefixes scaled} -body {
    set values [char_records records_good.out $char_expected]
    list [dict get $values {cell_rise 0}] [dict get $values {cell_rise 1}] [dict size $values]
} -result {3.15e-11 5.25e-11 4}

test char-2.2 {a missing record fails with the deck's name} -body {
    char_records records_missing.out $char_expected
} -returnCodes error -result {records_missing.out: no record cell_rise at 1}

test char-2.3 {a garbled record fails} -body {
    char_records records_garbled.out $char_expected
} -returnCodes error -match glob -result {records_garbled.out: garbled record*}

test char-2.4 {a record that is not a number fails} -body {
    char_records records_nan.out $char_expected
} -returnCodes error -match glob -result {*cell_rise at 0: 'nan' is not a number}

test char-2.5 {a record given twice fails} -body {
    char_records records_twice.out $char_expected
} -returnCodes error -match glob -result {*given twice}

test char-2.6 {a failed measure fails even with every record present} -body {
    char_records records_error.out $char_expected
} -returnCodes error -match glob -result {records_error.out: ngspice says: Error: measure*}

test char-2.7 {a record not asked for fails} -body {
    char_records records_good.out {{cell_fall 0} {cell_rise 0} {cell_fall 1}}
} -returnCodes error -match glob -result {*cell_rise at 1 was not asked for}

# Tables

test char-3.1 {rows by slew and columns by load, whatever the order of the values} -body {
    set values [dict create {1 0} 10 {0 1} 1 {1 2} 12 {0 0} 0 {1 1} 11 {0 2} 2]
    liberty::table $values 2 3 t
} -result {{0 1 2} {10 11 12}}

test char-3.2 {a missing table entry fails} -body {
    liberty::table [dict create {0 0} 0 {0 1} 1 {1 0} 10] 2 2 t
} -returnCodes error -result {t: no value at row 1, column 1}

test char-3.3 {an entry outside the table fails} -body {
    liberty::table [dict create {0 0} 0 {0 1} 1 {1 0} 10 {1 1} 11 {2 0} 20] 2 2 t
} -returnCodes error -result {t: 5 values for a 2 by 2 table}

test char-3.4 {the pin capacitance is the greater of rise and fall, both orders} -body {
    list [liberty::greater 0.0041 0.0043] [liberty::greater 0.0043 0.0041]
} -result {0.0043 0.0043}

test char-3.5 {slew decks become rows in slew order} -body {
    set results [dict create]
    set row 0
    foreach slew $decks::slews {
        set records [dict create]
        for {set column 0} {$column < [llength $decks::loads]} {incr column} {
            dict set records [list cell_rise $column] [expr {10 * $row + $column}]
            dict set records [list cell_fall $column] -1
        }
        dict set results INV_X1.typ_1p20V_25C.slew$row $records
        incr row
    }
    set grid [char::grid $results INV_X1 typ_1p20V_25C cell_rise]
    set table [liberty::table [dict get $grid cell_rise] [llength $decks::slews] [llength $decks::loads] t]
    list [lindex $table 0] [lindex $table end end] [dict keys $grid]
} -result {{0 1 2 3 4} 44 cell_rise}

test char-3.6 {a straight ramp runs rail to rail in the slew over 0.6} -body {
    format %.4f [decks::full_ramp 0.3]
} -result 0.5000

# Worker pool

test char-4.1 {good decks run, each in a worker's folder} -body {
    set folder [scratch char_pool]
    set deck [read_text [char_case divider.sp]]
    set runs [ngspice::pool [list [list first $deck] [list second $deck] [list third $deck]] $folder 2]
    set values {}
    foreach name {first second third} {
        lappend values [dict get [ngspice::records [lindex [dict get $runs $name] 0] $name {{middle 0}}] {middle 0}]
    }
    list $values [lsort [glob -tails -directory $folder worker*]]
} -result {{0.75 0.75 0.75} {worker1 worker2}}

test char-4.2 {a failing deck fails the run with its name} -body {
    set folder [scratch char_pool]
    set good [read_text [char_case divider.sp]]
    set bad [read_text [char_case broken.sp]]
    ngspice::pool [list [list first $good] [list broken $bad] [list third $good]] $folder 2
} -returnCodes error -match glob -result {ngspice failed on broken (*}

test char-4.3 {a repeated deck name fails} -body {
    set deck [read_text [char_case divider.sp]]
    ngspice::pool [list [list same $deck] [list same $deck]] [scratch char_pool] 1
} -returnCodes error -match glob -result {*repeated*}

test char-4.4 {a garbled worker count fails} -body {
    set ::env(CHAR_WORKERS) two
    catch {ngspice::cores} message
    unset ::env(CHAR_WORKERS)
    set message
} -result {worker count 'two' is not a positive integer}

test char-4.5 {every log fault fails the characteriser's pool} -body {
    set deck [read_text [char_case divider.sp]]
    set results {}
    foreach fault [concat $::log_faults {{drop {^measure middle}} {repeat {^measure middle}}}] {
        lassign [with_spoiled_ngspice $fault {
            set runs [ngspice::pool [list [list divider $deck]] [scratch char_spoiled] 1]
            ngspice::records [lindex [dict get $runs divider] 0] divider {{middle 0}}
        }] status message
        lappend results [list $status [regexp {ngspice says|no record middle|given twice} $message]]
    }
    set results
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

# Liberty reader and Verilog delays

test char-5.1 {specify delays are the middle entries, rise then fall} -body {
    verilog::delays [liberty::read [char_case small.lib]] INV_X1 Y A
} -result {0.15 0.25}

test char-5.2 {a missing Liberty file fails} -body {
    liberty::read [char_case nothing.lib]
} -returnCodes error -match glob -result {no Liberty file *nothing.lib}

test char-5.3 {garbled Liberty files fail} -body {
    set failed {}
    foreach name {garbled.lib unclosed.lib} {
        lappend failed [catch {liberty::read [char_case $name]}]
    }
    lappend failed [catch {verilog::delays [liberty::read [char_case bad_number.lib]] INV_X1 Y A}]
    set failed
} -result {1 1 1}

test char-5.4 {a missing table or cell fails} -body {
    set tree [liberty::read [char_case no_fall.lib]]
    list [catch {verilog::delays $tree INV_X1 Y A} message] $message \
        [catch {verilog::delays $tree INV_X2 Y A}]
} -result {1 {verilog: INV_X1 A to Y has 0 cell_fall tables} 1}

# Committed views

test char-6.1 {INV_X1's specify delays are the typical Liberty's middle entries} -body {
    set tree [liberty::read [file join $::tlsynth::root lib ubatl_typ_1p20V_25C.lib]]
    set text [read_text [file join $::tlsynth::root verilog INV_X1.v]]
    regexp {\(A => Y\) = \(([^,]+), ([^)]+)\);} $text -> rise fall
    set pins [liberty::children [liberty::cell $tree INV_X1] "pin (Y)"]
    set timing [lindex [liberty::children [lindex $pins 0] "timing*"] 0]
    set middle {}
    foreach kind {cell_rise cell_fall} {
        set values [liberty::values [lindex [liberty::children $timing "$kind *"] 0]]
        lappend middle [lindex $values 2 2]
    }
    list [expr {$rise == [lindex $middle 0]}] [expr {$fall == [lindex $middle 1]}] [expr {$rise != $fall}]
} -result {1 1 1}

# Second simulation of the one figure signoff leaves: TIE's leakage. A
# transient from the held state, averaged over its last 10 ns, against the
# operating point in the typical Liberty.
test char-7.1 {TIE leakage within 5% of a transient average} -body {
    set netlist [char::netlist TIE]
    if {![file readable $netlist]} {
        error "no $netlist: run make lib first"
    }
    set tree [liberty::read [file join $::tlsynth::root build lib ubatl_typ_1p20V_25C.lib]]
    set liberty_pW [liberty::attribute [liberty::cell $tree TIE] cell_leakage_power]
    set deck [join [list "* TIE leakage, transient" [decks::header typ_1p20V_25C] \
        ".include $netlist" [decks::supplies] "Xdut hi lo vdd vss vnw TIE" \
        ".ic v(hi)=1.2 v(lo)=0" ".control" "tran 10p 20n uic" \
        "let power = -(1.2 * i(vdd) + 1.2 * i(vnw))" \
        "meas tran supply avg power from=10n to=20n" \
        "echo \"measure supply 0 \$&supply\"" ".endc" ".end" ""] "\n"]
    set runs [ngspice::pool [list [list tie_transient $deck]] [scratch char_tie] 1]
    set transient [dict get [ngspice::records [lindex [dict get $runs tie_transient] 0] tie {{supply 0}}] {supply 0}]
    set transient_pW [expr {$transient * 1e12}]
    set ratio [expr {$liberty_pW / $transient_pW}]
    list [expr {$ratio > 0.95 && $ratio < 1.05}] [format %.1f $liberty_pW] [format %.1f $transient_pW]
} -match glob -result {1 *}
