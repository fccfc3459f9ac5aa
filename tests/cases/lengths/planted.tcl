# Deliberate test input: one hard-coded Metal1 spacing on line 4
proc spacing {} {
    set space [rules::g M1_b]
    set margin 0.18
    return [expr {$space + $margin}]
}
