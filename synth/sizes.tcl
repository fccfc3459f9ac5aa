# Device sizes: widths in fingers of finger_width, lengths in multiples of
# the kit's least gate length (Gat.a)

inverter {
    1 {n {w 3 l 1 nf 1} p {w 4 l 1 nf 1}}
}
tie {
    n {w 2 l 1 nf 1}
    p {w 2 l 1 nf 1}
}
