# ngspice output: numbers, error lines and the decks' measure records

namespace eval measure {
    variable prefixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc measure::fail {message} {
    return -code error -errorcode {CHAR MEASURE} $message
}

# A SPICE number, with or without a scale prefix (12.5p, 3e-12, 1meg)
proc measure::number {text what} {
    variable prefixes
    set text [string trim $text]
    if {[regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa prefix]} {
        set scale 1.0
        if {$prefix ne ""} {
            set scale [dict get $prefixes [string tolower $prefix]]
        }
        return [expr {double($mantissa) * $scale}]
    }
    fail "$what: '$text' is not a number"
}

# Lines that void a run, whatever was measured
proc measure::check_log {text deck} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|measure.*fail|fail.*measure|no such vector|timestep too small|singular matrix|doAnalyses: .*abort} $line]} {
            fail "$deck: ngspice says: [string trim $line]"
        }
    }
}

# Records "measure NAME KEY VALUE", one for each expected {NAME KEY}.
# Returns a dict of {NAME KEY} to value.
proc measure::records {text deck expected} {
    check_log $text $deck
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^measure(\s|$)} $line]} continue
        if {[llength $line] != 4} {
            fail "$deck: garbled record '$line'"
        }
        lassign $line - name key value
        set id [list $name $key]
        if {$id ni $expected} {
            fail "$deck: record $name at $key was not asked for"
        }
        if {[dict exists $values $id]} {
            fail "$deck: record $name at $key is given twice"
        }
        dict set values $id [number $value "$deck: $name at $key"]
    }
    foreach id $expected {
        if {![dict exists $values $id]} {
            lassign $id name key
            fail "$deck: no record $name at $key"
        }
    }
    return $values
}
