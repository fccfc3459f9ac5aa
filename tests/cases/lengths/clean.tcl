# Deliberate test input: numbers that are no lengths
# 0.18 in a comment is passed over
proc clean {} {
    set value [rules::g V1_a]
    set half [expr {$value / 2}]
    puts [format %.3f $half]
    puts Metal2
    return [lindex $::argv 1]
}
