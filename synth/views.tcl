# Views stage: .mag, GDS, LEF and SPICE of one cell, moved into place together

namespace eval views {}

proc views::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc views::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Magic 8.3.629 saves MASKHINTS_PSD empty, so the strip is written into
# the .mag here, in the file's own units (found from FIXED_BBOX).
proc views::fix_mag {path width} {
    set text [read_file $path]
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> file_width]} {
        error "views: $path has no FIXED_BBOX"
    }
    if {$file_width % $width != 0 && $width % $file_width != 0} {
        error "views: $path: unexpected scale $file_width for width $width"
    }
    set hints {}
    foreach hint $draw::psd_hints {
        foreach coordinate $hint {
            lappend hints [expr {$coordinate * $file_width / $width}]
        }
    }
    set lines {}
    set found 0
    foreach line [split $text "\n"] {
        if {[regexp {^string MASKHINTS_PSD} $line]} {
            set found 1
            if {[llength $hints] == 0} continue
            set line "string MASKHINTS_PSD [join $hints]"
        }
        lappend lines $line
    }
    if {[llength $hints] > 0 && !$found} {
        error "views: $path: Magic saved no MASKHINTS_PSD line"
    }
    write_file $path [join $lines "\n"]
}

# Magic's LEF writer leaves VNW out of a row cell whose NWell has no label,
# and puts cut and poly shapes inside pins. Both are mended here.
proc views::fix_lef {path ports} {
    set text [read_file $path]
    set lines {}
    set pin ""
    set skip 0
    set pins {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        set trimmed [string trim $line]
        if {$pin eq "" && [regexp {^PIN (\S+)$} $trimmed -> pin]} {
            lappend pins $pin
        } elseif {$pin ne "" && $trimmed eq "END $pin"} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^LAYER (\S+) ;$} $trimmed -> layer]} {
            set skip [expr {$layer in {GatPoly Cont Via1 Via2 Via3 Via4 TopVia1 TopVia2}}]
        } elseif {$pin ne "" && $trimmed eq "END"} {
            set skip 0
        }
        if {$skip && $pin ne ""} continue
        lappend lines $line
    }

    if {[dict exists $ports VNW] && "VNW" ni $pins} {
        set at [lsearch -regexp $lines {^\s*OBS\s*$}]
        if {$at < 0} {
            set at [lsearch -regexp $lines {^END (?!LIBRARY)}]
        }
        if {$at < 0} {
            error "views: $path: no OBS or macro end to put VNW before"
        }
        set lines [linsert $lines $at "  PIN VNW" "    DIRECTION INOUT ;" "    USE POWER ;" "  END VNW"]
        lappend pins VNW
    }
    foreach port [dict keys $ports] {
        if {$port ni $pins} {
            error "views: $path: LEF has no pin $port"
        }
    }
    write_file $path "[join $lines "\n"]\n"
}

# Build every view in a temporary folder, then swap it with the cell's
# folder, so a refused or failed build leaves the old views as they were.
proc views::build {spec outdir} {
    set name [dict get $spec name]
    set ports [sizing::ports $spec]
    set devices [sizing::devices $spec]
    set final [file join $outdir $name]
    set temporary [file join $outdir ".$name.new.[pid]"]
    file delete -force $temporary
    file mkdir $temporary
    set here [pwd]
    set status [catch {
        schematic::write $spec $ports $devices [file join $temporary $name.spice]

        # Magic's save names the cell after its path, so save from inside the folder
        cd $temporary
        draw::reset
        load $name -silent
        set width [layout::draw $spec $devices $ports]
        if {[dict get $spec kind] in {fill decap}} {
            property LEFclass "CORE SPACER"
        } else {
            property LEFclass CORE
        }
        property LEFsite [frame::value site_name]
        property LEFsymmetry "X Y"
        select top cell
        save $name
        fix_mag $name.mag $width
        gds write $name.gds
        lef write $name.lef
        fix_lef $name.lef $ports
    } message options]
    cd $here
    if {$status} {
        file delete -force $temporary
        return -options $options $message
    }

    set old [file join $outdir ".$name.old.[pid]"]
    if {[file exists $final]} {
        file rename $final $old
    }
    file rename $temporary $final
    file delete -force $old
    return $final
}
