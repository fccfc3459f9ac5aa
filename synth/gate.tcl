# Placement and routing of threshold gates, grid units
#
# Columns run left to right: sense half (SL side), the bank strip with the
# bridge at its centre, the mirrored sense half (SR side), then the output
# latch. Nets that cross the cell ride Metal2 tracks in the band between
# the NMOS and PMOS rows; every terminal reaches its track on a vertical
# Metal1 stub.

namespace eval gate {
    variable tracks {}
}

proc gate::r {name} {
    return [rules::g $name]
}

proc gate::half {units} {
    return [expr {$units / 2}]
}

# Via1 centred on (x, y) with its Metal1 pad long in y. The Metal2 comes
# from the track or strap it lands on.
proc gate::via {x y} {
    set cut [half [r V1_a]]
    set area [expr {$cut + [r Mn_c]}]
    set side [expr {$cut + [r V1_c]}]
    set end [expr {$cut + [r V1_c1]}]
    draw::rect via1 [expr {$x - $area}] [expr {$y - $area}] [expr {$x + $area}] [expr {$y + $area}]
    draw::rect m1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
}

# Half height of a via's Metal1 pad, and half width
proc gate::via_end {} {
    return [expr {[half [r V1_a]] + [r V1_c1]}]
}

proc gate::via_side {} {
    return [expr {[half [r V1_a]] + [r V1_c]}]
}

# Horizontal Metal2 from via x1 to via x2 at y; the rule file has no M2.c1,
# so Vn.c1, the same endcap on the metals above, is taken for it
proc gate::wire2 {x1 x2 y} {
    set end [expr {[half [r V1_a]] + [r Vn_c1]}]
    set width [half [r Mn_a]]
    draw::rect m2 [expr {$x1 - $end}] [expr {$y - $width}] [expr {$x2 + $end}] [expr {$y + $width}]
}

# Poly contact centred on (x, y), with its poly pad and Metal1
proc gate::pc {x y} {
    set cut [half [r Cnt_a]]
    set pad [expr {$cut + [r Cnt_d]}]
    set end [expr {$cut + [r M1_c1]}]
    draw::rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    draw::rect pc [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    draw::rect m1 [expr {$x - $cut}] [expr {$y - $end}] [expr {$x + $cut}] [expr {$y + $end}]
}

# Metal1 column from y1 to y2 on a contact column, grown in y to M1.d
# (both ways, or up only)
proc gate::stub {x y1 y2 {grow both}} {
    set width [r Cnt_a]
    set least [expr {int(ceil([rules::rule M1_d] / pow([rules::grid], 2) / $width))}]
    if {$y2 - $y1 < $least} {
        set extra [expr {$least - ($y2 - $y1)}]
        if {$grow eq "up"} {
            incr y2 $extra
        } else {
            set y1 [expr {$y1 - $extra / 2}]
            set y2 [expr {$y2 + $extra - $extra / 2}]
        }
    }
    draw::rect m1 $x $y1 [expr {$x + $width}] $y2
}

# Contacts over a diffusion from y1 to y2; returns the Metal1 extent
proc gate::contacts {type x y1 y2} {
    set contact [dict get {nmos ndc pmos pdc} $type]
    set bottom [expr {$y1 + [r Cnt_c]}]
    set top [expr {$y2 - [r Cnt_c]}]
    draw::rect $contact $x $bottom [expr {$x + [r Cnt_a]}] $top
    set m1_bottom [expr {$bottom - [r M1_c1]}]
    set m1_top [expr {$top + [r M1_c1]}]
    draw::rect m1 $x $m1_bottom [expr {$x + [r Cnt_a]}] $m1_top
    return [list $m1_bottom $m1_top]
}

# Track terminal: a via on the track at x, recorded for the track's wire
proc gate::land {net x} {
    variable tracks
    variable track_y
    dict lappend tracks $net $x
    via $x [dict get $track_y $net]
}

# Gate terminal: a poly contact beside the via, toward the middle of the band
proc gate::gate_land {net x} {
    variable track_y
    variable pc_offset
    set y [dict get $track_y $net]
    set pc_y [expr {$y + [dict get $pc_offset $net]}]
    pc $x $pc_y
    set end [expr {[half [r Cnt_a]] + [r M1_c1]}]
    set reach [via_end]
    stub [expr {$x - [half [r Cnt_a]]}] [expr {min($y - $reach, $pc_y - $end)}] [expr {max($y + $reach, $pc_y + $end)}]
    land $net $x
    return $pc_y
}

# Widen a pin column onto the Metal2 track nearest its centre, over the
# rows given, so that Via1 fits there
proc gate::on_track {x y1 y2} {
    set pitch [rules::gpitch Metal2]
    set track [expr {(($x + $pitch / 2) / $pitch) * $pitch}]
    set side [via_side]
    draw::rect m1 [expr {$track - $side}] $y1 [expr {$track + $side}] $y2
}

# Devices by role
proc gate::role {devices args} {
    set found {}
    foreach device $devices {
        set role [dict get $device role]
        if {[lrange $role 0 [expr {[llength $args] - 1}]] eq $args} {
            lappend found $device
        }
    }
    if {[llength $found] == 0} {
        error "layout: no device with role $args"
    }
    return $found
}

proc gate::same {devices what} {
    set value [sizing::$what [lindex $devices 0]]
    foreach device $devices {
        if {[sizing::$what $device] != $value} {
            error "layout: [dict get $device name] differs in $what from [dict get [lindex $devices 0] name]"
        }
    }
    return $value
}

# x of each contact column and gate of a strip, from the left edge of its
# first contact. items: {c NET} or {g NET LENGTH} or {gap UNITS}.
proc gate::place {x items} {
    set placed {}
    set previous ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "gap"} {
            incr x [lindex $item 1]
            continue
        }
        if {$previous ne ""} {
            incr x [r Cnt_f]
        }
        lappend placed [concat $kind $x [lrange $item 1 end]]
        if {$kind eq "c"} {
            incr x [r Cnt_a]
        } else {
            incr x [lindex $item 2]
        }
        set previous $kind
    }
    return [list $placed $x]
}

proc gate::draw {spec devices ports} {
    variable tracks
    variable track_y
    variable pc_offset
    variable straps
    set tracks [dict create]
    set straps [dict create]

    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set cut [r Cnt_a]
    set cut_half [half $cut]
    set enclosure [r Cnt_c]
    set actb [r Act_b]

    # sizes
    set bank [role $devices bank]
    set bank_w [same $bank width]
    set bank_l [same $bank length]
    set bridge [role $devices bridge]
    set bridge_l [sizing::length [lindex $bridge 0]]
    set sense_n [concat [role $devices footer L] [role $devices latch_n L]]
    set sense_w [same $sense_n width]
    set sense_l [same $sense_n length]
    set sense_p [concat [role $devices latch_p L] [role $devices precharge L]]
    set sense_pw [same $sense_p width]
    same [concat $sense_n $sense_p] length
    set out_n [concat [role $devices nand L top] [role $devices nand L bottom] [role $devices output]]
    set out_n [lsearch -all -inline -regexp $out_n {type nmos}]
    set out_p [concat [role $devices nand L sense] [role $devices nand L cross] [role $devices nand R sense] [role $devices nand R cross]]
    lappend out_p {*}[lsearch -all -inline -regexp [role $devices output] {type pmos}]
    set out_nw [same $out_n width]
    set out_pw [same $out_p width]
    set out_l [same [concat $out_n $out_p] length]
    set latch_count [llength [role $devices latch_n L]]
    set footer_count [llength [role $devices footer L]]
    set pre_count [llength [role $devices precharge L]]
    if {[llength [role $devices latch_p L]] != $latch_count} {
        error "layout: latch PMOS and NMOS finger counts differ"
    }
    if {$latch_count % 2 != 0 || $pre_count > $footer_count} {
        error "layout: latch fingers must be even and precharge fingers no more than footer fingers"
    }

    # rows
    set rows [layout::rows [expr {max($sense_w, $out_nw, $bank_w)}] [expr {max($sense_pw, $out_pw)}]]
    set n_bottom [dict get $rows n_bottom]
    set p_top [dict get $rows p_top]
    set s1_top [expr {$n_bottom + $sense_w}]
    set bank_top [expr {$n_bottom + $bank_w}]
    set out_n_top [expr {$n_bottom + $out_nw}]
    set sense_p_bottom [expr {$p_top - $sense_pw}]
    set out_p_bottom [expr {$p_top - $out_pw}]

    # straps over the NMOS: BL on the bank's contacts, DL one Metal2 pitch up
    set y_bl [expr {$n_bottom + $bank_w / 2}]
    set y_dl [expr {$y_bl + [rules::gpitch Metal2]}]
    if {$y_dl + [via_end] > $s1_top - $enclosure + [r M1_c1]} {
        error "layout: DL strap does not fit on the sense NMOS"
    }

    # tracks on Metal1 track heights, the lowest clear of the sense NMOS
    set m1_pitch [rules::gpitch Metal1]
    set s1_m1_top [expr {$s1_top - $enclosure + [r M1_c1]}]
    set lowest [expr {max($s1_m1_top + [r M1_b] + [via_end], $y_dl + [r Mn_a] + [r Mn_b])}]
    set t1 [expr {(($lowest + $m1_pitch - 1) / $m1_pitch) * $m1_pitch}]
    set t2 [expr {$t1 + $m1_pitch}]
    set t3 [expr {$t2 + $m1_pitch}]
    # CLK in the middle, so that SL and SR couple to it alike
    set track_y [dict create SL $t1 LQN $t1 CLK $t2 LQ $t2 SR $t3]
    set offset [expr {[via_end] + $cut_half + [r M1_c1]}]
    set pc_offset [dict create SL $offset LQN $offset CLK -$offset LQ $offset SR -$offset]
    if {$t3 - $offset + $cut_half + [r Cnt_e] > $out_p_bottom || $t3 + [via_end] + [r M1_b] > $out_p_bottom - $enclosure + [r M1_c1]} {
        error "layout: band between the rows is too narrow for three tracks"
    }

    # pin rows: Metal1 tracks whose Via1 keeps Mn.b from the top track
    set pin_rows {}
    for {set y [expr {$t3 + $m1_pitch}]} {$y + [via_end] + [r M1_b] <= $height - $rail} {incr y $m1_pitch} {
        if {$y - [via_end] >= $t3 + [half [r Mn_a]] + [r Mn_b]} {
            lappend pin_rows $y
        }
    }
    if {[llength $pin_rows] < 2} {
        error "layout: fewer than two pin rows above the tracks"
    }
    set pin_top [expr {[lindex $pin_rows end] + [via_end]}]
    set vdd_pc [expr {$height - [half [r Gat_b]] - [r Cnt_d] - $cut_half}]
    if {$pin_top + [r M1_b] > $vdd_pc - $cut_half - [r M1_c1]} {
        error "layout: pins reach the VDD gate contacts"
    }

    # sense half, local x from its outer diffusion edge
    set items [list {c DL}]
    for {set index 1} {$index <= $latch_count} {incr index} {
        lappend items [list g OTHER $sense_l] [list c [expr {$index % 2 ? "SENSE" : "DL"}]]
    }
    for {set index 1} {$index <= $footer_count} {incr index} {
        lappend items [list g CLK $sense_l] [list c [expr {$index % 2 ? "BL" : "DL"}]]
    }
    lassign [place $enclosure $items] half_items half_end
    set half_width [expr {$half_end + $enclosure}]

    # bank strip, outer left to outer right
    lassign [sizing::banks $spec] left right
    set count [llength $left]
    # the outer side of finger i is VSS when i is odd
    set items {}
    lappend items [list c [expr {$count % 2 ? "VSS" : "BL"}]]
    for {set index $count} {$index >= 1} {incr index -1} {
        lappend items [list g [lindex $left [expr {$index - 1}]] $bank_l]
        if {$index > 1} {
            lappend items [list c [expr {($index - 1) % 2 ? "VSS" : "BL"}]]
        }
    }
    lappend items {c BL} [list g VDD $bridge_l] {c BR}
    for {set index 1} {$index <= $count} {incr index} {
        lappend items [list g [lindex $right [expr {$index - 1}]] $bank_l]
        if {$index < $count} {
            lappend items [list c [expr {$index % 2 ? "VSS" : "BR"}]]
        }
    }
    lappend items [list c [expr {$count % 2 ? "VSS" : "BR"}]]

    # x plan
    set left_x [frame::edge_diffusion]
    set bank_x [expr {$left_x + $half_width + $actb}]
    lassign [place [expr {$bank_x + $enclosure}] $items] bank_items bank_end
    set bank_right [expr {$bank_end + $enclosure}]
    set right_x [expr {$bank_right + $actb}]
    set out_x [expr {$right_x + $half_width + $actb}]

    # output block needs its own plan before the cell width is known
    set out [output_plan [expr {$out_x + $enclosure}] $out_l]
    set width [layout::cell_width [expr {[dict get $out Q] + $cut + $enclosure}]]
    set right_pin [expr {[dict get $out Q] + $cut_half + [via_side] + [r M1_b] / 2}]
    while {$right_pin > $width} {
        incr width [frame::g site_width]
    }
    frame::draw $width $ports 1

    # the two sense halves
    foreach side {L R} {
        if {$side eq "L"} {
            set map [list apply {{origin x} {expr {$origin + $x}}} $left_x]
            set nets {SENSE SL OTHER SR DL DL BL BL}
        } else {
            set map [list apply {{origin x} {expr {$origin - $x}}} [expr {$right_x + $half_width}]]
            set nets {SENSE SR OTHER SL DL DR BL BR}
        }
        sense_half $side $map $nets $half_items $rows $s1_top $sense_p_bottom $p_top \
            $latch_count $pre_count $y_bl $y_dl $ports $pin_rows
    }

    # bank strip
    draw::rect ndiff $bank_x $n_bottom $bank_right $bank_top
    bank_strip $bank_items $n_bottom $bank_top $y_bl $vdd_pc $pin_rows $ports

    # output latch
    output_block $out $n_bottom $out_n_top $out_p_bottom $p_top $ports $pin_rows

    # Metal2: tracks and straps
    # sense nodes named for the truth-table bench's probes
    foreach {net xs} $tracks {
        set xs [lsort -integer $xs]
        set y [dict get $track_y $net]
        wire2 [lindex $xs 0] [lindex $xs end] $y
        if {$net in {SL SR}} {
            set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
            set size [half [r Mn_a]]
            draw::net_label $net m2 [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
        }
    }
    variable straps
    foreach {key xs} $straps {
        lassign $key net y
        set xs [lsort -integer $xs]
        wire2 [lindex $xs 0] [lindex $xs end] $y
    }
    return $width
}

# One sense half. map turns local x into cell x (mirrored for R).
proc gate::sense_half {side map nets items rows s1_top p_bottom p_top latch_count pre_count y_bl y_dl ports pin_rows} {
    variable straps
    set n_bottom [dict get $rows n_bottom]
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set cut [r Cnt_a]
    set half [half $cut]
    set enclosure [r Cnt_c]
    set cap [r Gat_c]

    # rect in local x, drawn in cell x
    set box [list apply {{map layer x1 y1 x2 y2} {
        set a [{*}$map $x1]
        set b [{*}$map $x2]
        draw::rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    }} $map]

    set first [lindex $items 0 1]
    set last_item [lindex $items end]
    set last [expr {[lindex $last_item 1] + $cut}]
    {*}$box ndiff [expr {$first - $enclosure}] $n_bottom [expr {$last + $enclosure}] $s1_top

    # PMOS over the latch and precharge gates
    set p_count [expr {$latch_count + $pre_count}]
    set p_last [lindex [lsearch -all -inline -index 0 $items c] $p_count 1]
    {*}$box pdiff [expr {$first - $enclosure}] $p_bottom [expr {$p_last + $cut + $enclosure}] $p_top

    set gate_index 0
    set clk_gates {}
    set other_gates {}
    set contact_index 0
    foreach item $items {
        lassign $item kind x net length
        set centre [{*}$map [expr {$x + ($kind eq "c" ? $half : $length / 2)}]]
        set net [string map $nets $net]
        if {$kind eq "g"} {
            incr gate_index
            set top [expr {$gate_index <= $p_count ? $p_top + $cap : 0}]
            if {$net eq "CLK"} { lappend clk_gates $x $length $top } else { lappend other_gates $x $length $top }
            continue
        }

        # contact column: NMOS, then PMOS for the first p_count + 1 columns
        set cx [expr {$centre - $half}]
        lassign [contacts nmos $cx $n_bottom $s1_top] n_m1_bottom n_m1_top
        set p_net ""
        if {$contact_index <= $p_count} {
            set p_net [expr {$contact_index % 2 ? [string map $nets SENSE] : "VDD"}]
            lassign [contacts pmos $cx $p_bottom $p_top] p_m1_bottom p_m1_top
            if {$p_net eq "VDD"} {
                draw::rect m1 $cx $p_m1_top [expr {$cx + $cut}] [expr {$height + $rail}]
            }
        }
        switch -glob $net {
            D? {
                via $centre $y_dl
                dict lappend straps [list $net $y_dl] $centre
            }
            B? {
                via $centre $y_bl
                dict lappend straps [list $net $y_bl] $centre
            }
            S? {
                # sense node: one column from the NMOS up through the PMOS
                draw::rect m1 $cx $n_m1_top [expr {$cx + $cut}] $p_m1_bottom
                land $net $centre
            }
        }
        if {$p_net ne "" && $p_net ne "VDD" && $net ne $p_net} {
            # precharge drain: down to the sense track
            variable track_y
            set y [dict get $track_y $p_net]
            draw::rect m1 $cx [expr {$y - [via_end]}] [expr {$cx + $cut}] $p_m1_bottom
            land $p_net $centre
        }
        incr contact_index
    }

    # latch gates: strap beyond the outer one, contact over the outer column
    variable track_y
    variable pc_offset
    set other [string map $nets OTHER]
    set outer_centre [{*}$map [expr {$first + $half}]]
    set pc_y [gate_land $other $outer_centre]
    set pad [expr {$half + [r Cnt_d]}]
    foreach {x length top} $other_gates {
        {*}$box poly $x [expr {$n_bottom - $cap}] [expr {$x + $length}] $top
    }
    set far [lindex $other_gates end-2]
    set far_length [lindex $other_gates end-1]
    {*}$box poly [expr {$first + $half - $pad}] [expr {$pc_y - $pad}] [expr {$far + $far_length}] [expr {$pc_y + $pad}]

    # footer and precharge gates: strap to a contact over the inner column
    set inner_x [expr {[lindex $last_item 1] + $half}]
    set clk_centre [{*}$map $inner_x]
    set pc_y [gate_land CLK $clk_centre]
    foreach {x length top} $clk_gates {
        if {$top == 0} { set top [expr {$pc_y + $pad}] }
        {*}$box poly $x [expr {$n_bottom - $cap}] [expr {$x + $length}] $top
    }
    {*}$box poly [lindex $clk_gates 0] [expr {$pc_y - $pad}] [expr {$inner_x + $pad}] [expr {$pc_y + $pad}]

    # CLK pin on the left half, up into the pin rows
    if {$side eq "L"} {
        set y1 [expr {[dict get $track_y CLK] - [via_end]}]
        set y2 [expr {[lindex $pin_rows end] + [via_end]}]
        draw::rect m1 [expr {$clk_centre - $half}] $y1 [expr {$clk_centre + $half}] $y2
        on_track $clk_centre [expr {[lindex $pin_rows 0] - [via_end]}] $y2
        draw::pin CLK m1 [expr {$clk_centre - $half}] $y1 [expr {$clk_centre + $half}] $y2 $ports
    }
}

# Bank strip: fingers, bridge, straps, gate ties and input pins
proc gate::bank_strip {items bottom top y_bl vdd_pc pin_rows ports} {
    variable straps
    set cut [r Cnt_a]
    set half [half $cut]
    set cap [r Gat_c]
    set pad [expr {$half + [r Cnt_d]}]

    # pad contacts of VSS-gated fingers sit just above the diffusion
    set pad_y [expr {$top + [r Cnt_e] + $half}]
    set pin_y [expr {([lindex $pin_rows 0] + [lindex $pin_rows 1]) / 2}]

    set count [llength $items]
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $items $index] kind x net length
        if {$kind eq "c"} {
            lassign [contacts nmos $x $bottom $top] m1_bottom m1_top
            set centre [expr {$x + $half}]
            if {$net eq "VSS"} {
                draw::rect m1 $x 0 [expr {$x + $cut}] $m1_top
            } else {
                via $centre $y_bl
                stub $x $m1_bottom $m1_top up
                dict lappend straps [list $net $y_bl] $centre
            }
            continue
        }

        set centre [expr {$x + $length / 2}]
        switch -- $net {
            VDD {
                draw::rect poly $x [expr {$bottom - $cap}] [expr {$x + $length}] $vdd_pc
                pc $centre $vdd_pc
            }
            VSS {
                draw::rect poly $x [expr {$bottom - $cap}] [expr {$x + $length}] [expr {$pad_y + $pad}]
                vss_tie $items $index $pad_y
            }
            default {
                draw::rect poly $x [expr {$bottom - $cap}] [expr {$x + $length}] [expr {$pin_y + $pad}]
                dict lappend groups $net $x [expr {$x + $length}]
            }
        }
    }

    # input pins: a poly strap over each input's fingers, Metal1 over the pin rows
    set margin [expr {([r Cnt_f] * 2 + $cut - [r M1_b]) / 2}]
    foreach {net edges} $groups {
        set x1 [tcl::mathfunc::min {*}$edges]
        set x2 [tcl::mathfunc::max {*}$edges]
        draw::rect poly $x1 [expr {$pin_y - $pad}] $x2 [expr {$pin_y + $pad}]
        pc [expr {($x1 + $x2) / 2}] $pin_y
        set y1 [expr {[lindex $pin_rows 0] - [via_end]}]
        set y2 [expr {[lindex $pin_rows end] + [via_end]}]
        draw::rect m1 [expr {$x1 - $margin}] $y1 [expr {$x2 + $margin}] $y2
        draw::pin $net m1 [expr {$x1 - $margin}] $y1 [expr {$x2 + $margin}] $y2 $ports
    }
}

# Poly contact of a VSS-gated finger, joined to its VSS contact column.
# It leans toward that column as far as the poly beyond it allows.
proc gate::vss_tie {items index pad_y} {
    set cut [r Cnt_a]
    set half [half $cut]
    set pad [expr {$half + [r Cnt_d]}]
    lassign [lindex $items $index] kind x net length
    set before [lindex $items [expr {$index - 1}]]
    if {[lindex $before 0] eq "c" && [lindex $before 2] eq "VSS"} {
        set column $before
        set beyond [lindex $items [expr {$index - 2}]]
        set direction -1
    } else {
        set column [lindex $items [expr {$index + 1}]]
        set beyond [lindex $items [expr {$index + 2}]]
        set direction 1
    }
    set column_x [lindex $column 1]
    set column_centre [expr {$column_x + $half}]
    if {[lindex $beyond 0] ne "g" || [lindex $beyond 2] eq "VSS"} {
        set centre $column_centre
    } elseif {$direction < 0} {
        set limit [expr {[lindex $beyond 1] + [lindex $beyond 3] + [r Gat_b] + $pad}]
        set centre [expr {max($column_centre, $limit)}]
    } else {
        set limit [expr {[lindex $beyond 1] - [r Gat_b] - $pad}]
        set centre [expr {min($column_centre, $limit)}]
    }
    pc $centre $pad_y
    draw::rect poly [expr {min($centre - $pad, $x)}] [expr {$pad_y - $pad}] [expr {max($centre + $pad, $x + $length)}] [expr {$pad_y + $pad}]
    set m1_top [expr {$pad_y + $half + [r M1_c1]}]
    draw::rect m1 [expr {min($column_x, $centre - $half)}] 0 [expr {max($column_x + $cut, $centre + $half)}] $m1_top
}

# Output latch plan: x of each column and gate, from the left edge of QN.
# NMOS: QN gA VSS | LQ g1 . g2 VSS g3 . g4 LQN | VSS gB Q
# PMOS: QN gA VDD   .  g1 LQ g2 VDD g3 LQN g4  .  VDD gB Q
proc gate::output_plan {x length} {
    set cut [r Cnt_a]
    set half [half $cut]
    set f [r Cnt_f]
    set break [expr {2 * [r Cnt_c] + [r Act_b]}]

    # a stub beside a gate contact keeps M1.b with both widened for Via1
    set wide [expr {max($f, [r M1_b] + 2 * [via_side] - $half - $length / 2)}]

    # QN and Q centred on Metal2 tracks
    set pitch [rules::gpitch Metal2]
    set align [list apply {{pitch half x} {expr {(($x + $half + $pitch - 1) / $pitch) * $pitch - $half}}} $pitch $half]
    set space [dict create wide $wide f $f break $break]
    set x [{*}$align $x]
    set plan [dict create QN $x]
    set previous QN
    foreach {key gap} {gA wide V1 f LQ break g1 wide PLQ wide g2 wide V2 f g3 f PLQN wide g4 wide LQN wide
                       V3 break gB f Q wide} {
        incr x [expr {([string match g* $previous] ? $length : $cut) + [dict get $space $gap]}]
        if {$key eq "Q"} { set x [{*}$align $x] }
        dict set plan $key $x
        set previous $key
    }
    dict set plan length $length
    return $plan
}

proc gate::output_block {plan n_bottom n_top p_bottom p_top ports pin_rows} {
    set cut [r Cnt_a]
    set half [half $cut]
    set enclosure [r Cnt_c]
    set cap [r Gat_c]
    set height [frame::g row_height]
    set rail [half [frame::g rail_width]]
    set length [dict get $plan length]
    set p [list apply {{plan key} {dict get $plan $key}} $plan]

    # diffusions
    draw::rect ndiff [expr {[{*}$p QN] - $enclosure}] $n_bottom [expr {[{*}$p V1] + $cut + $enclosure}] $n_top
    draw::rect ndiff [expr {[{*}$p LQ] - $enclosure}] $n_bottom [expr {[{*}$p LQN] + $cut + $enclosure}] $n_top
    draw::rect ndiff [expr {[{*}$p V3] - $enclosure}] $n_bottom [expr {[{*}$p Q] + $cut + $enclosure}] $n_top
    draw::rect pdiff [expr {[{*}$p QN] - $enclosure}] $p_bottom [expr {[{*}$p Q] + $cut + $enclosure}] $p_top

    # supply columns
    foreach key {V1 V2 V3} {
        set x [{*}$p $key]
        lassign [contacts nmos $x $n_bottom $n_top] m1_bottom m1_top
        draw::rect m1 $x 0 [expr {$x + $cut}] $m1_top
        lassign [contacts pmos $x $p_bottom $p_top] m1_bottom m1_top
        draw::rect m1 $x $m1_bottom [expr {$x + $cut}] [expr {$height + $rail}]
    }

    # outputs: one column from the NMOS drain to the PMOS drain, on a track
    foreach key {QN Q} {
        set x [{*}$p $key]
        lassign [contacts nmos $x $n_bottom $n_top] n_m1_bottom n_m1_top
        lassign [contacts pmos $x $p_bottom $p_top] p_m1_bottom p_m1_top
        draw::rect m1 $x $n_m1_top [expr {$x + $cut}] $p_m1_bottom
        set y1 [expr {[lindex $pin_rows 0] - [via_end]}]
        set y2 [expr {[lindex $pin_rows end] + [via_end]}]
        on_track [expr {$x + $half}] [expr {min($y1, $p_m1_bottom)}] [expr {min($y2, $p_m1_top)}]
        draw::pin $key m1 $x $n_m1_bottom [expr {$x + $cut}] $p_m1_top $ports
    }

    # latch drains to their tracks
    variable track_y
    foreach {key type net} {LQ nmos LQ PLQ pmos LQ PLQN pmos LQN LQN nmos LQN} {
        set x [{*}$p $key]
        set y [dict get $track_y $net]
        if {$type eq "nmos"} {
            lassign [contacts nmos $x $n_bottom $n_top] m1_bottom m1_top
            draw::rect m1 $x $m1_top [expr {$x + $cut}] [expr {$y + [via_end]}]
        } else {
            lassign [contacts pmos $x $p_bottom $p_top] m1_bottom m1_top
            draw::rect m1 $x [expr {$y - [via_end]}] [expr {$x + $cut}] $m1_bottom
        }
        land $net [expr {$x + $half}]
    }

    # gates, each with its contact on its net's track
    foreach {key net} {gA LQ g1 SL g2 LQN g3 LQ g4 SR gB LQN} {
        set x [{*}$p $key]
        draw::rect poly $x [expr {$n_bottom - $cap}] [expr {$x + $length}] [expr {$p_top + $cap}]
        gate_land $net [expr {$x + $length / 2}]
    }
}
