# Grep for hard-coded lengths in the generator

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] lengths.tcl]

test lengths-1.1 {the generator holds no number that could be a length} -body {
    set found {}
    foreach file [lengths::generator_files $::tlsynth::root] {
        foreach hit [lengths::find $file] {
            lappend found "[file tail $file]:[join $hit { }]"
        }
    }
    set found
} -result {}

test lengths-1.2 {the generator's file list is not empty} -body {
    expr {[llength [lengths::generator_files $::tlsynth::root]] > 5}
} -result 1

test lengths-2.1 {a planted spacing is found} -body {
    lengths::find [file join $::cases lengths planted.tcl]
} -result {{4 0.18}}

test lengths-2.2 {identifiers, formats, comments and small counts pass} -body {
    lengths::find [file join $::cases lengths clean.tcl]
} -result {}

test lengths-2.3 {units, wide integers and exponents are found} -body {
    lengths::find [file join $::cases lengths units.tcl]
} -result {{1 5u} {2 300} {3 1e-6} {4 130nm}}

test lengths-3.1 {a missing file fails} -body {
    lengths::find [file join $::cases lengths absent.tcl]
} -returnCodes error -match glob -result "lengths: */absent.tcl: file missing or unreadable"

test lengths-3.2 {a binary file fails} -body {
    lengths::find [file join $::cases lengths binary.tcl]
} -returnCodes error -match glob -result "lengths: */binary.tcl: not a text file"

test lengths-2.4 {a one-digit count passes and the first two-digit number is found} -body {
    lengths::find [file join $::cases lengths two_digits.tcl]
} -result {{2 10}}
