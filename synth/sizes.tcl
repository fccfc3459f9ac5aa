# Device sizes: widths in fingers of finger_width, lengths in multiples of
# the kit's least gate length (Gat.a). nf is the number of gate fingers
# the width is split into.

inverter {
    1 {n {w 3 l 1 nf 1} p {w 4 l 1 nf 1}}
}
tie {
    n {w 2 l 1 nf 1}
    p {w 2 l 1 nf 1}
}
# MOS capacitors between the rails; the gate length is whatever the
# cell's sites leave between the contact columns
decap {
    n {w 5 nf 1}
    p {w 5 nf 1}
}
threshold {
    finger    {w 1 l 2 nf 1}
    bridge    {w 1 l 1 nf 1}
    footer    {w 16 l 1 nf 4}
    latch_n   {w 8 l 1 nf 2}
    # Sense PMOS by the larger bank's finger count. The sense lines cross the
    # bank, so their load grows with it; a bank past the last row has no size.
    sense_p {
        16 {latch_p {w 4 l 1 nf 2} precharge {w 4 l 1 nf 2}}
    }
    nand_n    {w 3 l 1 nf 1}
    nand_p    {w 4 l 1 nf 1}
    output    {
        1 {n {w 3 l 1 nf 1} p {w 4 l 1 nf 1}}
    }
}
