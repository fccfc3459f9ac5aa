# Kit rule values, read when the synthesiser runs

package require json

namespace eval rules {
    variable values [dict create]
    variable pitches [dict create]
    variable rulefile ""
    variable leffile ""
    variable lef_version ""
}

proc rules::default_paths {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "rules: PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set json [file join $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {[info exists env(TLSYNTH_RULES)]} { set json $env(TLSYNTH_RULES) }
    if {[info exists env(TLSYNTH_TECHLEF)]} { set lef $env(TLSYNTH_TECHLEF) }
    return [list $json $lef]
}

proc rules::read_text {path} {
    if {![file readable $path]} {
        error "rules: $path: file missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc rules::load {{json ""} {lef ""}} {
    variable values
    variable pitches
    variable rulefile
    variable leffile
    variable lef_version
    lassign [default_paths] default_json default_lef
    if {$json eq ""} { set json $default_json }
    if {$lef eq ""} { set lef $default_lef }

    # rule values
    set text [read_text $json]
    if {[catch {::json::json2dict $text} parsed]} {
        error "rules: $json: garbled JSON ($parsed)"
    }
    if {[catch {dict get $parsed drc_rules} table]} {
        error "rules: $json: garbled, no drc_rules table"
    }
    if {[catch {dict size $table}] || [dict size $table] == 0} {
        error "rules: $json: garbled, drc_rules is empty or not a table"
    }
    set values $table
    set rulefile $json

    # routing pitches
    set text [read_text $lef]
    set found [dict create]
    set layer ""
    set version ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^VERSION\s+(\S+)\s*;} $line -> number]} {
            set version $number
        } elseif {[regexp {^LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^END\s+(\S+)} $line -> name] && $name eq $layer} {
            set layer ""
        } elseif {$layer ne "" && [regexp {^PITCH\s+(\S+)\s*;} $line -> value]} {
            if {![string is double -strict $value]} {
                error "rules: $lef: garbled PITCH '$value' of layer $layer"
            }
            dict set found $layer $value
        }
    }
    if {[dict size $found] == 0} {
        error "rules: $lef: garbled, no layer with a PITCH"
    }
    if {$version eq ""} {
        error "rules: $lef: garbled, no VERSION"
    }
    set pitches $found
    set lef_version $version
    set leffile $lef
    return
}

proc rules::rule {name} {
    variable values
    variable rulefile
    if {[dict size $values] == 0} { load }
    if {![dict exists $values $name]} {
        error "rules: $rulefile: no rule $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "rules: $rulefile: rule $name is not a number ($value)"
    }
    return $value
}

proc rules::pitch {layer} {
    variable pitches
    variable leffile
    if {[dict size $pitches] == 0} { load }
    if {![dict exists $pitches $layer]} {
        error "rules: $leffile: no pitch for layer $layer"
    }
    return [dict get $pitches $layer]
}

proc rules::version {} {
    variable lef_version
    if {$lef_version eq ""} { load }
    return $lef_version
}

# Lengths in grid units of the kit's manufacturing grid, which is also
# Magic's internal unit under the kit's magicrc.
proc rules::grid {} {
    return [rule grid]
}

proc rules::to_grid {microns} {
    if {![string is double -strict $microns]} {
        error "rules: '$microns' is not a length"
    }
    set rounded [expr {round($microns / [grid])}]
    if {[to_microns $rounded] ne [format %.3f $microns]} {
        error "rules: $microns um is off the [grid] um grid"
    }
    return $rounded
}

proc rules::g {name} {
    return [to_grid [rule $name]]
}

proc rules::gpitch {layer} {
    return [to_grid [pitch $layer]]
}

proc rules::to_microns {units} {
    return [format %.3f [expr {$units * [grid]}]]
}
