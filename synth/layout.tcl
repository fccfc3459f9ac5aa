# Placement and routing stage: device list to Magic geometry, grid units

namespace eval layout {}

proc layout::half {units} {
    return [expr {$units / 2}]
}

# Metal1 pad that takes a Via1 centred on x, with side enclosure
proc layout::via_pad_half {} {
    return [expr {[half [rules::g V1_a]] + [rules::g V1_c]}]
}

# Metal2 track at or left of x, and at or right of x
proc layout::track_below {x} {
    set pitch [rules::gpitch Metal2]
    return [expr {($x / $pitch) * $pitch}]
}

proc layout::track_above {x} {
    set pitch [rules::gpitch Metal2]
    return [expr {(($x + $pitch - 1) / $pitch) * $pitch}]
}

# Active rows. The contact M1 of a drain must clear the rail by M1.e
# (the rail is wider than M1.e_w), so the rows start that far in.
proc layout::rows {wn wp} {
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set inset [expr {$rail + [rules::g M1_e] + [rules::g M1_c1] - [rules::g Cnt_c]}]

    # NMOS gates keep pSD.j from the pSD of a TAP's substrate tie on the VSS edge
    set tap_implant [expr {[half [tap_tie_height]] + [rules::g pSD_c1]}]
    set n_bottom [expr {max($inset, $tap_implant + [rules::g pSD_j])}]
    set n_top [expr {$n_bottom + $wn}]
    set p_top [expr {$height - $inset}]
    set p_bottom [expr {$p_top - $wp}]

    set n_limit [expr {min([frame::g nwell_bottom] - [rules::g NW_d], [frame::g psd_bottom] - [rules::g pSD_j])}]
    if {$n_top > $n_limit} {
        error "layout: NMOS of width [rules::to_microns $wn] um does not fit under the NWell"
    }
    set p_limit [expr {max([frame::g nwell_bottom] + [rules::g NW_c], [frame::g psd_bottom] + [rules::g pSD_i])}]
    if {$p_bottom < $p_limit} {
        error "layout: PMOS of width [rules::to_microns $wp] um does not fit in the NWell"
    }
    return [dict create n_bottom $n_bottom n_top $n_top p_bottom $p_bottom p_top $p_top]
}

proc layout::tap_tie_height {} {
    return [expr {[rules::g Cnt_a] + 2 * [rules::g Cnt_c]}]
}

# Contact, gate, contact columns with the least spacing
proc layout::columns {length} {
    set c0 [expr {[frame::edge_diffusion] + [rules::g Cnt_c]}]
    set c0b [expr {$c0 + [rules::g Cnt_a]}]
    set extension [expr {max([rules::g Cnt_f], [rules::g Act_c] - [rules::g Cnt_a] - [rules::g Cnt_c])}]
    set g1 [expr {$c0b + $extension}]
    set g2 [expr {$g1 + $length}]
    set c1 [expr {$g2 + $extension}]
    set c1b [expr {$c1 + [rules::g Cnt_a]}]
    return [dict create diff_left [expr {$c0 - [rules::g Cnt_c]}] c0 $c0 c0b $c0b \
        g1 $g1 g2 $g2 c1 $c1 c1b $c1b diff_right [expr {$c1b + [rules::g Cnt_c]}]]
}

# Diffusion with a contact column at each end. Returns the M1 extent of
# the contact columns in y.
proc layout::transistor {type cols bottom top} {
    set diff [dict get {nmos ndiff pmos pdiff} $type]
    set contact [dict get {nmos ndc pmos pdc} $type]
    draw::rect $diff [dict get $cols diff_left] $bottom [dict get $cols diff_right] $top
    set y1 [expr {$bottom + [rules::g Cnt_c]}]
    set y2 [expr {$top - [rules::g Cnt_c]}]
    foreach column {c0 c1} {
        set x1 [dict get $cols $column]
        set x2 [dict get $cols ${column}b]
        draw::rect $contact $x1 $y1 $x2 $y2
        draw::rect m1 $x1 [expr {$y1 - [rules::g M1_c1]}] $x2 [expr {$y2 + [rules::g M1_c1]}]
    }
    return [list [expr {$y1 - [rules::g M1_c1]}] [expr {$y2 + [rules::g M1_c1]}]]
}

# Poly contact with its pad; M1 endcaps in y
proc layout::poly_contact {x1 y1} {
    set x2 [expr {$x1 + [rules::g Cnt_a]}]
    set y2 [expr {$y1 + [rules::g Cnt_a]}]
    set pad [rules::g Cnt_d]
    draw::rect poly [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    draw::rect pc $x1 $y1 $x2 $y2
    draw::rect m1 $x1 [expr {$y1 - [rules::g M1_c1]}] $x2 [expr {$y2 + [rules::g M1_c1]}]
    return [list $x1 [expr {$y1 - [rules::g M1_c1]}] $x2 [expr {$y2 + [rules::g M1_c1]}]]
}

proc layout::cell_width {right} {
    set needed [expr {$right + [frame::edge_diffusion]}]
    return [expr {[frame::sites_for $needed] * [frame::g site_width]}]
}

# Width of the cell that holds the columns and the pin bars
proc layout::fit_width {cols bar_right} {
    set width [cell_width [dict get $cols diff_right]]
    while {$bar_right + [half [rules::g M1_b]] > $width} {
        incr width [frame::g site_width]
    }
    return $width
}

proc layout::device_of {devices type} {
    foreach device $devices {
        if {[dict get $device type] eq $type} { return $device }
    }
    error "layout: no $type device"
}

proc layout::check_single_finger {devices} {
    foreach device $devices {
        if {[dict get $device nf] != 1} {
            error "layout: [dict get $device name] has [dict get $device nf] fingers, and only one is drawn yet"
        }
    }
}

# One NMOS and one PMOS of equal gate length: {mn mp rows cols}
proc layout::pair {devices what} {
    check_single_finger $devices
    set mn [device_of $devices nmos]
    set mp [device_of $devices pmos]
    if {[sizing::length $mn] != [sizing::length $mp]} {
        error "layout: $what gates of unequal length"
    }
    return [list $mn $mp [rows [sizing::width $mn] [sizing::width $mp]] [columns [sizing::length $mn]]]
}

proc layout::inverter {devices ports} {
    lassign [pair $devices inverter] mn mp rows cols
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set pad [via_pad_half]

    # Y bar over the drains, widened onto the Metal2 track to its right
    set y_track [track_above [dict get $cols c1]]
    set y_right [expr {max([dict get $cols c1b], $y_track + $pad)}]
    set width [fit_width $cols $y_right]
    frame::draw $width $ports 1

    # devices, source left and drain right
    lassign [transistor nmos $cols [dict get $rows n_bottom] [dict get $rows n_top]] n_m1_bottom n_m1_top
    lassign [transistor pmos $cols [dict get $rows p_bottom] [dict get $rows p_top]] p_m1_bottom p_m1_top
    set gate_bottom [expr {[dict get $rows n_bottom] - [rules::g Gat_c]}]
    set gate_top [expr {[dict get $rows p_top] + [rules::g Gat_c]}]
    draw::rect poly [dict get $cols g1] $gate_bottom [dict get $cols g2] $gate_top

    # sources to the rails
    draw::rect m1 [dict get $cols c0] [expr {-$rail}] [dict get $cols c0b] $n_m1_top
    draw::rect m1 [dict get $cols c0] $p_m1_bottom [dict get $cols c0b] [expr {$height + $rail}]

    # Y
    draw::rect m1 [dict get $cols c1] $n_m1_bottom $y_right $p_m1_top
    draw::pin Y m1 [dict get $cols c1] $n_m1_bottom $y_right $p_m1_top $ports

    # A bar on the Metal2 track left of the gate, between the source columns
    set a_track [track_below [dict get $cols g1]]
    set a_left [expr {$a_track - $pad}]
    set a_right [expr {$a_track + $pad}]
    if {$a_right + [rules::g M1_b] > [dict get $cols c1]} {
        error "layout: no room for the A bar beside Y"
    }
    set a_bottom [expr {$n_m1_top + [rules::g M1_b]}]
    set a_top [expr {$p_m1_bottom - [rules::g M1_b]}]
    draw::rect m1 $a_left $a_bottom $a_right $a_top
    set contact_y [expr {($a_bottom + $a_top - [rules::g Cnt_a]) / 2}]
    set contact_x [expr {$a_right - [rules::g Cnt_a]}]
    poly_contact $contact_x $contact_y
    set pad_right [expr {$contact_x + [rules::g Cnt_a] + [rules::g Cnt_d]}]
    if {$pad_right < [dict get $cols g2]} {
        draw::rect poly $contact_x $contact_y [dict get $cols g2] [expr {$contact_y + [rules::g Cnt_a]}]
    }
    draw::pin A m1 $a_left $a_bottom $a_right $a_top $ports
    return $width
}

proc layout::tie {devices ports} {
    lassign [pair $devices tie] mn mp rows cols
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set pad [via_pad_half]
    set space [rules::g M1_b]
    set c0 [dict get $cols c0]
    set c0b [dict get $cols c0b]
    set c1 [dict get $cols c1]
    set c1b [dict get $cols c1b]
    set g1 [dict get $cols g1]
    set g2 [dict get $cols g2]

    # HI runs down on its Metal2 track, clear of LO by M1.e
    set hi_track [track_above $c1]
    set hi_left [expr {$hi_track - $pad}]
    set hi_right [expr {$hi_track + $pad}]
    set width [fit_width $cols $hi_right]
    frame::draw $width $ports 1

    # NMOS: LO left, VSS right. PMOS: VDD left, HI right.
    lassign [transistor nmos $cols [dict get $rows n_bottom] [dict get $rows n_top]] n_m1_bottom n_m1_top
    lassign [transistor pmos $cols [dict get $rows p_bottom] [dict get $rows p_top]] p_m1_bottom p_m1_top
    draw::rect m1 $c1 [expr {-$rail}] $c1b $n_m1_top
    draw::rect m1 $c0 $p_m1_bottom $c0b [expr {$height + $rail}]

    # NMOS gate is HI: poly contact above the NMOS, right of the LO column
    set hi_x [expr {$c0b + $space}]
    set hi_y [expr {max([dict get $rows n_top] + [rules::g Cnt_e], $n_m1_top + $space + [rules::g M1_c1])}]
    lassign [poly_contact $hi_x $hi_y] hx1 hy1 hx2 hy2
    draw::rect poly $g1 [expr {[dict get $rows n_bottom] - [rules::g Gat_c]}] $g2 $hy2

    # PMOS gate is LO: poly contact below the PMOS, left of the HI column
    set lo_x [expr {$c1 - $space - [rules::g Cnt_a]}]
    set lo_y [expr {min([dict get $rows p_bottom] - [rules::g Cnt_e], $p_m1_bottom - $space - [rules::g M1_c1]) - [rules::g Cnt_a]}]
    lassign [poly_contact $lo_x $lo_y] lx1 ly1 lx2 ly2
    draw::rect poly $g1 $ly1 $g2 [expr {[dict get $rows p_top] + [rules::g Gat_c]}]
    if {$ly1 - $hy2 < [rules::g Gat_b] + 2 * [rules::g Cnt_d]} {
        error "layout: TIE gate contacts too close"
    }

    # HI: PMOS drain down to the NMOS gate contact
    if {$hi_left > $c1b} {
        error "layout: HI track misses the PMOS drain"
    }
    draw::rect m1 $hx1 $hy1 $hi_right $hy2
    draw::rect m1 $hi_left $hy1 $hi_right $p_m1_top
    draw::pin HI m1 $hi_left $hy1 $hi_right $p_m1_top $ports

    # LO: NMOS drain up to the PMOS gate contact, widened onto its track above HI's contact
    draw::rect m1 $c0 $ly1 $lx2 $ly2
    draw::rect m1 $c0 $n_m1_bottom $c0b $ly2
    set lo_track [track_below $g1]
    set lo_right [expr {$lo_track + $pad}]
    if {$lo_right + [rules::g M1_e] > $hi_left || $lo_right + $space > $c1} {
        error "layout: no room for the LO bar beside HI"
    }
    set lo_bottom [expr {$hy2 + $space}]
    draw::rect m1 $c0 $lo_bottom $lo_right $ly2
    draw::pin LO m1 $c0 $lo_bottom $lo_right $ly2 $ports
    return $width
}

proc layout::tap {devices ports} {
    set width [expr {[frame::value tap_sites] * [frame::g site_width]}]
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set centre [half $width]
    set tie [tap_tie_height]
    frame::draw $width $ports 0

    # A short pSD strip on top keeps the strips of the row in one piece
    # across TAP. The NWell tie sits below it.
    set strip_bottom [expr {$height - [rules::g pSD_a]}]
    draw::psd_strip 0 $strip_bottom $width $height

    # NWell tie, under the VNW stripe and clear of the VDD rail
    set x1 [expr {$centre - [half $tie]}]
    set x2 [expr {$x1 + $tie}]
    set bottom [expr {[frame::g nwell_bottom] + [rules::g NW_e]}]
    set top [expr {min($strip_bottom - [rules::g pSD_d1], \
        $height - $rail - [rules::g M1_e] - [rules::g M1_c1] + [rules::g Cnt_c])}]
    draw::rect nsd $x1 $bottom $x2 $top
    set contact_bottom [expr {$bottom + [rules::g Cnt_c]}]
    set contact_top [expr {$top - [rules::g Cnt_c]}]
    draw::rect nsc [expr {$x1 + [rules::g Cnt_c]}] $contact_bottom [expr {$x2 - [rules::g Cnt_c]}] $contact_top
    set pad [via_pad_half]
    set m1_bottom [expr {$contact_bottom - [rules::g M1_c1]}]
    set m1_top [expr {$contact_top + [rules::g M1_c1]}]
    draw::rect m1 [expr {$centre - $pad}] $m1_bottom [expr {$centre + $pad}] $m1_top

    # Via1 column; Magic cuts a V1.a square only inside a via area of V1.a plus two M2.c
    set via [half [expr {[rules::g V1_a] + 2 * [rules::g Mn_c]}]]
    set via_bottom [expr {$m1_bottom + [rules::g V1_c1] - [rules::g Mn_c]}]
    set via_top [expr {$m1_top - [rules::g V1_c1] + [rules::g Mn_c]}]
    draw::rect via1 [expr {$centre - $via}] $via_bottom [expr {$centre + $via}] $via_top

    # VNW stripe, full height on the centre track
    set stripe [half [frame::g vnw_width]]
    draw::rect m2 [expr {$centre - $stripe}] 0 [expr {$centre + $stripe}] $height
    draw::pin VNW m2 [expr {$centre - $stripe}] 0 [expr {$centre + $stripe}] $height $ports

    # Substrate tie centred on the VSS edge and across the full width, so
    # that ties of neighbouring TAPs and flipped rows merge
    set tie_half [half $tie]
    draw::rect psd 0 [expr {-$tie_half}] $width $tie_half

    # One contact centred in each site. The contacts straddle the rail, so a
    # TAP in the flipped row shifted by whole sites must land on them or
    # clear of them; any other pitch leaves two cuts closer than Cnt.b.
    set contact_half [half [rules::g Cnt_a]]
    set site [frame::g site_width]
    for {set index 0} {$index < [frame::value tap_sites]} {incr index} {
        set x [expr {$index * $site + [half $site]}]
        draw::rect psc [expr {$x - $contact_half}] [expr {-$contact_half}] [expr {$x + $contact_half}] $contact_half
    }
    return $width
}

# Rails, NWell and pSD strip across the sites, and nothing else
proc layout::fill {spec ports} {
    set width [expr {[dict get $spec sites] * [frame::g site_width]}]
    frame::draw $width $ports 1
    return $width
}

# Longest decap gate, in multiples of Gat.a, between the contact columns
# of a cell this many sites wide
proc layout::decap_length {sites} {
    set width [expr {$sites * [frame::g site_width]}]
    set overhead [dict get [columns 0] diff_right]
    set room [expr {$width - $overhead - [frame::edge_diffusion]}]
    return [expr {max(0, $room / [rules::g Gat_a])}]
}

proc layout::decap_least_sites {} {
    set sites 1
    while {[decap_length $sites] < 1} { incr sites }
    return $sites
}

# The TIE's cross-coupled plan with both outputs on the rails: the NMOS
# gate contact sits above the NMOS and reaches VDD through the right
# column, the PMOS gate contact below the PMOS reaches VSS through the
# left. Every Metal1 shape stays inside the contact columns, so nothing
# but the rails comes near a neighbour.
proc layout::decap {spec devices ports} {
    lassign [pair $devices decap] mn mp rows cols
    set width [expr {[dict get $spec sites] * [frame::g site_width]}]
    if {[dict get $cols diff_right] + [frame::edge_diffusion] > $width} {
        error "layout: decap gate of [rules::to_microns [sizing::length $mn]] um does not fit [dict get $spec sites] sites"
    }
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set space [rules::g M1_b]
    set c0 [dict get $cols c0]
    set c0b [dict get $cols c0b]
    set c1 [dict get $cols c1]
    set c1b [dict get $cols c1b]
    set g1 [dict get $cols g1]
    set g2 [dict get $cols g2]
    frame::draw $width $ports 1

    # both columns of each device on its rail
    lassign [transistor nmos $cols [dict get $rows n_bottom] [dict get $rows n_top]] n_m1_bottom n_m1_top
    lassign [transistor pmos $cols [dict get $rows p_bottom] [dict get $rows p_top]] p_m1_bottom p_m1_top
    foreach column {c0 c1} {
        set x1 [dict get $cols $column]
        set x2 [dict get $cols ${column}b]
        draw::rect m1 $x1 [expr {-$rail}] $x2 $n_m1_top
        draw::rect m1 $x1 $p_m1_bottom $x2 [expr {$height + $rail}]
    }

    # NMOS gate to VDD
    set n_x [expr {$c0b + $space}]
    set n_y [expr {max([dict get $rows n_top] + [rules::g Cnt_e], $n_m1_top + $space + [rules::g M1_c1])}]
    lassign [poly_contact $n_x $n_y] nx1 ny1 nx2 ny2
    draw::rect poly $g1 [expr {[dict get $rows n_bottom] - [rules::g Gat_c]}] $g2 [expr {$ny2 - [rules::g M1_c1] + [rules::g Cnt_d]}]
    draw::rect m1 $nx1 $ny1 $c1b $ny2
    draw::rect m1 $c1 $ny1 $c1b $p_m1_bottom

    # PMOS gate to VSS
    set p_x [expr {$c1 - $space - [rules::g Cnt_a]}]
    set p_y [expr {min([dict get $rows p_bottom] - [rules::g Cnt_e], $p_m1_bottom - $space - [rules::g M1_c1]) - [rules::g Cnt_a]}]
    lassign [poly_contact $p_x $p_y] px1 py1 px2 py2
    draw::rect poly $g1 [expr {$py1 + [rules::g M1_c1] - [rules::g Cnt_d]}] $g2 [expr {[dict get $rows p_top] + [rules::g Gat_c]}]
    draw::rect m1 $c0 $py1 $px2 $py2
    draw::rect m1 $c0 $n_m1_bottom $c0b $py2

    set poly_gap [expr {$py1 - $ny2 + 2 * ([rules::g M1_c1] - [rules::g Cnt_d])}]
    if {$py1 - $ny2 < $space || $poly_gap < [rules::g Gat_b]} {
        error "layout: decap gate contacts too close, the devices leave no room between them"
    }
    return $width
}

proc layout::draw {spec devices ports} {
    switch [dict get $spec kind] {
        inverter { return [inverter $devices $ports] }
        tie      { return [tie $devices $ports] }
        tap      { return [tap $devices $ports] }
        fill     { return [fill $spec $ports] }
        decap    { return [decap $spec $devices $ports] }
        threshold { return [gate::draw $spec $devices $ports] }
        default  { error "layout: kind [dict get $spec kind] is not built yet" }
    }
}
