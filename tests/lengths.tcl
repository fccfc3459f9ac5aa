# Numbers that could be lengths in the generator's code

namespace eval lengths {}

# Generator files: the synthesiser's stages and its wrapper. The template
# and sizing data files and the study's limits hold numbers by design and are
# checked elsewhere.
proc lengths::generator_files {root} {
    set files [list [file join $root bin tlsynth]]
    foreach file [lsort [glob -directory [file join $root synth] *.tcl]] {
        if {[file tail $file] ni {template.tcl sizes.tcl limits.tcl}} {
            lappend files $file
        }
    }
    return $files
}

# Returns {line token} pairs for every suspect number in one file: a decimal
# or exponent literal, an integer of two or more digits, or a number with a
# length unit. Comment lines, identifiers (V1_a, Metal2), variables and
# format specifiers (%.3f) are passed over.
proc lengths::find {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "lengths: $path: file missing or unreadable"
    }
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    if {[string first "\x00" $text] >= 0} {
        error "lengths: $path: not a text file"
    }
    set found {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string index [string trimleft $line] 0] eq "#"} continue
        foreach range [regexp -all -inline -indices {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $line] {
            lassign $range first last
            set token [string range $line $first $last]
            set before [expr {$first > 0 ? [string index $line [expr {$first - 1}]] : ""}]
            if {[regexp {[A-Za-z0-9_.%$:]} $before]} continue
            regexp {^([0-9.eE+-]+?)([A-Za-z]*)$} $token -> digits suffix
            if {$suffix ne "" && $suffix ni {um nm u n e E}} {
                # a number glued to a word is part of a name
                if {![regexp {^[0-9]*\.?[0-9]+[eE][-+]?[0-9]+} $token]} continue
            }
            set suspect [expr {
                [string first . $digits] >= 0 ||
                [regexp {[eE]} $token] ||
                [regexp {^[0-9]{2,}$} $digits] ||
                $suffix in {um nm u n}
            }]
            if {$suspect} {
                lappend found [list $number $token]
            }
        }
    }
    return $found
}
