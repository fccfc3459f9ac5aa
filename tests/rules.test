# Rule and pitch lookup from the kit's files

source [file join [file dirname [info script]] helpers.tcl]

# the kit's own value, read here by a plain pattern rather than the JSON reader
proc kit_value {name} {
    regexp "\"$name\":\\s*(\[0-9.\]+)" [read_text [kit_rules]] -> value
    return $value
}

test rules-1.1 {a known rule returns the kit's value} -body {
    rules::load [kit_rules] [kit_lef]
    list [rules::rule M1_b] [rules::rule Cnt_f] [rules::rule Gat_a]
} -result [list [kit_value M1_b] [kit_value Cnt_f] [kit_value Gat_a]]

test rules-1.2 {Metal pitches from the tech LEF} -body {
    rules::load [kit_rules] [kit_lef]
    list [rules::pitch Metal1] [rules::pitch Metal2] [rules::version]
} -result {0.42 0.48 5.7}

test rules-1.3 {grid units} -body {
    rules::load [kit_rules] [kit_lef]
    list [rules::g M1_b] [rules::gpitch Metal2] [rules::to_microns 36]
} -result {36 96 0.180}

test rules-2.1 {unknown rule name fails and names the file} -body {
    rules::load [kit_rules] [kit_lef]
    rules::rule M1_zz
} -returnCodes error -result "rules: [kit_rules]: no rule M1_zz"

test rules-2.2 {unknown layer fails and names the file} -body {
    rules::load [kit_rules] [kit_lef]
    rules::pitch Metal9
} -returnCodes error -result "rules: [kit_lef]: no pitch for layer Metal9"

test rules-2.3 {missing rule file fails and names the file} -body {
    rules::load [file join $::cases rules absent.json] [kit_lef]
} -returnCodes error -match glob -result "rules: */absent.json: file missing or unreadable"

test rules-2.4 {garbled rule file fails and names the file} -body {
    rules::load [file join $::cases rules garbled.json] [kit_lef]
} -returnCodes error -match glob -result "rules: */garbled.json: garbled JSON*"

test rules-2.5 {rule file without a drc_rules table fails} -body {
    rules::load [file join $::cases rules no_table.json] [kit_lef]
} -returnCodes error -match glob -result "rules: */no_table.json: garbled, no drc_rules table"

test rules-2.6 {a rule that is no number fails} -body {
    rules::load [file join $::cases rules not_number.json] [kit_lef]
    rules::rule M1_b
} -returnCodes error -match glob -result "rules: */not_number.json: rule M1_b is not a number (wide)"

test rules-2.7 {missing tech LEF fails and names the file} -body {
    rules::load [kit_rules] [file join $::cases rules absent.lef]
} -returnCodes error -match glob -result "rules: */absent.lef: file missing or unreadable"

test rules-2.8 {garbled pitch fails and names the file} -body {
    rules::load [kit_rules] [file join $::cases rules garbled_pitch.lef]
} -returnCodes error -match glob -result "rules: */garbled_pitch.lef: garbled PITCH 'wide' of layer Metal2"

test rules-2.9 {tech LEF without layers fails} -body {
    rules::load [kit_rules] [file join $::cases rules no_layers.lef]
} -returnCodes error -match glob -result "rules: */no_layers.lef: garbled, no layer with a PITCH"

test rules-2.10 {a length off the grid fails} -body {
    rules::load [kit_rules] [kit_lef]
    rules::to_grid 0.1825
} -returnCodes error -result "rules: 0.1825 um is off the 0.005 um grid"

rules::load [kit_rules] [kit_lef]
