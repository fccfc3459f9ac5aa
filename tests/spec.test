# Spec reading and its refusals

source [file join [file dirname [info script]] helpers.tcl]
cd $::tlsynth::root

foreach expect [lsort [glob -directory [file join $::cases spec refused] *.expect]] {
    set case [file rootname [file tail $expect]]
    set file "tests/cases/spec/refused/$case.spec"
    test spec-refused-$case "refuses $case" -body {
        spec::read $file
    } -returnCodes error -result [string trim [read_text $expect]]
}

test spec-refused-missing_file {a missing spec file is refused} -body {
    spec::read tests/cases/spec/refused/absent.spec
} -returnCodes error -result "tests/cases/spec/refused/absent.spec: file: missing or unreadable"

foreach file [lsort [concat [glob -directory [file join $::cases spec accepted] *.spec] \
        [glob -directory specs *.spec]]] {
    test spec-accepted-[file rootname [file tail $file]] "accepts [file tail $file]" -body {
        dict get [spec::read $file] name
    } -match regexp -result {^[A-Z][A-Z0-9_]*$}
}

test spec-1.1 {TLSUM's inputs keep order and sign} -body {
    spec::inputs [spec::read tests/cases/spec/accepted/tlsum.spec]
} -result {{A 1} {B 1} {C 1} {K -2}}

test spec-1.2 {the spec is read as data, never evaluated} -body {
    set file [file join [scratch spec] evaluated.spec]
    write_text $file "name {\[exit 3\]} kind tap\n"
    spec::read $file
} -returnCodes error -match glob -result "*: name: '\\\[exit 3\\\]' is not a cell name*"
