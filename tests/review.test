# Review bench

source [file join [file dirname [info script]] helpers.tcl]
source [file join $::tlsynth::root studies review.tcl]

proc review_case {name} {
    return [file join $::cases review $name]
}

proc review_run {case args} {
    set script [file join $::tlsynth::root studies review.tcl]
    set status [catch {exec env REVIEW_WORK=[scratch review_run] {*}$args tclsh $script $case 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Probe with a fixed capture limit per search
proc limit_probe {limits trials} {
    lmap {name time} $trials {expr {$time >= [dict get $limits $name]}}
}

# Whether a run under a spoiled ngspice failed for the fault's own reason
proc spoiled_reason {fault measure message} {
    lassign $fault kind value
    switch -- $kind {
        add { set reason "ngspice says: $value" }
        drop { set reason "no $measure measurement in" }
        repeat { set reason "$measure measurement printed twice in" }
    }
    expr {[string match "review: *" $message] && [string first $reason $message] >= 0}
}

proc spoiled_faults {measure} {
    concat $::log_faults [list [list drop "^$measure "] [list repeat "^$measure "]]
}

# Picking

test review-1.1 {slowest picks the larger delay in either order} -body {
    list [review::slowest {a 200 b 300}] [review::slowest {a 300 b 200}]
} -result {{b 300} {a 300}}

test review-1.2 {fastest picks the smaller delay in either order} -body {
    list [review::fastest {a 200 b 300}] [review::fastest {a 300 b 200}]
} -result {{a 200} {b 200}}

test review-1.3 {the median of three runs in any order} -body {
    list [review::median {0.9 0.8 1.0}] [review::median {1.0 0.9 0.8}] [review::median {0.8 1.0 0.9}]
} -result {0.9 0.9 0.9}

test review-1.4 {a search narrows towards its capture limit} -body {
    list [review::narrow {-300 300} 1] [review::narrow {-300 300} 0]
} -result {{-300 0.0} {0.0 300}}

test review-1.5 {two searches in step land within one resolution of their limits} -body {
    set found [review::bisect {single {-300 300} joint {-300 300}} 10 {limit_probe {single -4.2 joint 5.5}}]
    set single [dict get $found single setup]
    set joint [dict get $found joint setup]
    set resolution [dict get $found joint resolution]
    list [format %.4f $resolution] [expr {$single >= -4.2 && $single - $resolution < -4.2}] \
        [expr {$joint >= 5.5 && $joint - $resolution < 5.5}]
} -result {0.5859 1 1}

# Limits

test review-2.1 {an output just above half of VDD is a 1} -body {
    list [review::logic 0.61] [review::logic 0.6] [review::logic 0.59]
} -result {1 0 0}

test review-2.2 {the easy pattern understates just past 5%} -body {
    list [review::understates 200 189.9] [review::understates 200 190.1]
} -result {1 0}

test review-2.3 {the easy pattern understates just past 2 ps on a short delay} -body {
    list [review::understates 20 17.9] [review::understates 20 18.1]
} -result {1 0}

test review-2.4 {an excess counts just past one resolution} -body {
    list [review::excess_shown 0.60 0.59] [review::excess_shown 0.58 0.59]
} -result {1 0}

test review-2.5 {the 30% check point lies on the short side for either sign} -body {
    list [review::short_time 10.0 0.5] [review::short_time -10.0 0.5]
} -result {7.0 -13.0}

test review-2.6 {a joint setup too close to zero for its check fails} -body {
    review::short_time 3.3 0.5
} -returnCodes error -match glob -result "review: joint setup 3.30 ps is too close to zero*"

test review-2.7 {the check point passes just inside its two resolutions} -body {
    review::short_time 3.4 0.5
} -result 2.38

test review-2.8 {a cost just past 0.45 core-seconds is over} -body {
    list [review::over 0.46] [review::over 0.45] [review::over 0.44]
} -result {1 0 0}

test review-2.9 {a delay just past the end of the cycle fails} -body {
    review::check_delay test 975.1e-12
} -returnCodes error -result "review: test delay 975.1 ps lies outside 0 to 975.0 ps"

test review-2.10 {a delay just inside the cycle passes} -body {
    format %.1f [review::check_delay test 974.9e-12]
} -result 974.9

test review-2.11 {a search that never captures fails} -body {
    review::bisect {single {-300 300}} 10 {limit_probe {single 301}}
} -returnCodes error -result "review: single never captures within its bracket (-300 to 300 ps)"

test review-2.12 {a search that captures at its late end fails} -body {
    review::bisect {joint {-300 300}} 10 {limit_probe {joint -300}}
} -returnCodes error -result "review: joint already captures at the late end of its bracket (-300 ps)"

test review-2.13 {Q and QN equal at the end of a cycle fail} -body {
    review::check_states test {q_first 1.2 qn_first 1.2 q_second 1.2 qn_second 0} 0 1
} -returnCodes error -result "review: test left Q and QN both at 1 after the first cycle"

test review-2.14 {a wrong result fails} -body {
    review::check_states test {q_first 0 qn_first 1.2 q_second 0 qn_second 1.2} 0 1
} -returnCodes error -result "review: test gave Q = 0 after the second cycle, expected 1"

# Logic

test review-3.1 {TLSUM and TLMAJ3 follow their sums} -body {
    set wrong {}
    foreach bits [review::patterns TLSUM] {
        lassign [split $bits ""] a b c k
        if {[review::result TLSUM $bits] != ($a + $b + $c - 2 * $k >= 1)} { lappend wrong $bits }
    }
    foreach bits [review::patterns TLMAJ3] {
        lassign [split $bits ""] a b c
        if {[review::result TLMAJ3 $bits] != ($a + $b + $c >= 2)} { lappend wrong $bits }
    }
    list [llength [review::patterns TLSUM]] [llength [review::patterns TLMAJ3]] $wrong
} -result {16 8 {}}

test review-3.2 {every previous cycle gives the opposite result} -body {
    set same {}
    foreach gate {TLSUM TLMAJ3} {
        foreach bits [review::patterns $gate] {
            if {[review::result $gate [review::previous $gate $bits]] == [review::result $gate $bits]} {
                lappend same $gate:$bits
            }
        }
    }
    set same
} -result {}

# Parsing

test review-4.1 {a clean ngspice output gives every measurement} -body {
    set values [review::parse_measures [read_text [review_case good.out]] \
                    {q_first qn_first q_second qn_second clk_q clk_qn} good.out]
    list [dict get $values clk_q] [dict get $values clk_qn] [dict get $values q_second]
} -result {2.507098e-10 1.628234e-10 1.200000e+00}

test review-4.2 {a garbled measurement fails} -body {
    review::parse_measures [read_text [review_case garbled.out]] {clk_q} garbled.out
} -returnCodes error -result "review: unparsed clk_q measurement '2.5O7098e-10' in garbled.out"

test review-4.3 {a failed measurement fails} -body {
    review::parse_measures [read_text [review_case failed.out]] {clk_qn} failed.out
} -returnCodes error -match glob -result "review: failed.out: ngspice says: Error: measure*"

test review-4.4 {a cut-off output fails} -body {
    review::parse_measures [read_text [review_case truncated.out]] {q_second clk_q} truncated.out
} -returnCodes error -result "review: no clk_q measurement in truncated.out"

test review-4.5 {an empty measurement does not take the next line's value} -body {
    review::parse_measures "clk_q =\nclk_qn = 1e-10\n" {clk_q} text
} -returnCodes error -result "review: no clk_q measurement in text"

test review-4.6 {a timer line gives wall and CPU time} -body {
    review::parse_time "0.91 0.80 0.10\n" text
} -result {wall 0.91 cpu 0.9}

test review-4.7 {a garbled timer output fails} -body {
    review::parse_time [read_text [review_case time_garbled.txt]] time_garbled.txt
} -returnCodes error -match glob -result "review: unparsed time line * in time_garbled.txt"

test review-4.8 {a measurement printed twice fails with its values in either order} -body {
    set messages {}
    foreach text {"clk_q = 2.5e-10\nclk_q = 2.6e-10\n" "clk_q = 2.6e-10\nclk_q = 2.5e-10\n"} {
        catch {review::parse_measures $text {clk_q} text} message
        lappend messages $message
    }
    set messages
} -result {{review: clk_q measurement printed twice in text} {review: clk_q measurement printed twice in text}}

test review-4.9 {a measurement printed twice with one value fails} -body {
    review::parse_measures "q_first = 1.2\nq_first = 1.2\n" {q_first} text
} -returnCodes error -result "review: q_first measurement printed twice in text"

test review-4.10 {each log fault fails an output that has every measurement} -body {
    set good [read_text [review_case good.out]]
    set results {}
    foreach fault $::log_faults {
        set status [catch {review::parse_measures "$good[lindex $fault 1]\n" {clk_q} good.out} message]
        lappend results [list $status [spoiled_reason $fault clk_q $message]]
    }
    set results
} -result {{1 1} {1 1} {1 1}}

test review-4.11 {a missing timer output fails} -body {
    review::read_time [review_case absent.wall]
} -returnCodes error -match glob -result "review: no time line in */absent.wall"

# Netlists and ngspice

test review-5.1 {a missing netlist fails} -body {
    review_run 1 REVIEW_TLSUM=[review_case absent.spice]
} -match glob -result "1 {review: no netlist */absent.spice}"

test review-5.2 {a netlist with the wrong ports fails} -body {
    review_run 1 REVIEW_TLSUM=[review_case wrong_ports.spice]
} -match glob -result "1 {review: */wrong_ports.spice: TLSUM has ports {CLK A B C Q QN VDD VSS VNW}, expected*"

test review-5.3 {a garbled netlist fails in ngspice} -body {
    review_run 1 REVIEW_TLSUM=[review_case garbled.spice]
} -match glob -result "1 {review: ngspice failed on pattern_*}"

test review-5.4 {an unknown case fails} -body {
    review_run 4
} -result {1 {review: no case 4, expected 1, 2 or 3}}

test review-5.5 {a missing TLMAJ3 netlist fails the setup and timing cases} -body {
    list [review_run 2 REVIEW_TLMAJ3=[review_case absent.spice]] \
        [review_run 3 REVIEW_TLMAJ3=[review_case absent.spice]]
} -match glob -result "{1 {review: no netlist */absent.spice}} {1 {review: no netlist */absent.spice}}"

test review-5.6 {a worker count of zero fails} -body {
    review_run 1 REVIEW_WORKERS=0
} -result {1 {review: REVIEW_WORKERS must be a positive integer, not '0'}}

test review-5.7 {ngspice missing from the path fails} -body {
    review_run 1 PATH=/usr/bin:/bin
} -match glob -result "1 {review: *ngspice*}"

test review-5.8 {two TLSUM patterns simulate with the right edges} -body {
    set review::work [scratch review_real]
    set results [review::pattern_delays {1110 0000}]
    set rows {}
    dict for {bits entry} $results {
        dict with entry {
            lappend rows $bits $previous $edge [expr {$clk_q > 100 && $clk_q < 600}]
        }
    }
    set rows
} -result {1110 0001 rise 1 0000 1111 fall 1}

# Corner and header

test review-6.1 {a deck takes the corner's header and supply and no model line of its own} -body {
    set deck [review::pattern_deck [file join $::tlsynth::root spice TLSUM.spice] 0000]
    list [expr {[string first [ngspice::header typ_1p20V_25C] $deck] > 0}] \
        [regexp -line {^vdd vdd 0 1\.2$} $deck] [regexp -all -line {^\.temp } $deck] \
        [regexp -all -line {^\.lib } $deck] [regexp -line {^\.lib cornerMOSlv\.lib} $deck]
} -result {1 1 1 6 0}

test review-6.2 {an unknown corner fails} -setup {
    set kept $review::corner
} -body {
    set review::corner absent
    review::vdd
} -cleanup {
    set review::corner $kept
} -returnCodes error -match glob -result "review: no corner 'absent', expected one of *typ_1p20V_25C*"

test review-6.3 {a deck without PDK_ROOT fails} -setup {
    set kept $::env(PDK_ROOT)
} -body {
    unset ::env(PDK_ROOT)
    review::pattern_deck [file join $::tlsynth::root spice TLSUM.spice] 0000
} -cleanup {
    set ::env(PDK_ROOT) $kept
} -returnCodes error -result "review: PDK_ROOT is not set"

# Spoiled ngspice

test review-7.1 {the spoiling wrapper alone leaves a pattern run passing} -setup {
    set kept $review::work
} -body {
    set review::work [scratch review_spoiled]
    lassign [with_spoiled_ngspice {add {}} {review::pattern_delays {0000}}] status results
    list $status [dict get $results 0000 edge]
} -cleanup {
    set review::work $kept
} -result {0 fall}

test review-7.2 {each log fault and a dropped or repeated measurement fail a pattern run} -setup {
    set kept $review::work
} -body {
    set review::work [scratch review_spoiled]
    set results {}
    foreach fault [spoiled_faults clk_q] {
        lassign [with_spoiled_ngspice $fault {review::pattern_delays {0000}}] status message
        lappend results [list $status [spoiled_reason $fault clk_q $message]]
    }
    set results
} -cleanup {
    set review::work $kept
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test review-7.3 {each log fault and a dropped or repeated measurement fail the timed run} -setup {
    set kept [list $review::work $review::timing_runs]
} -body {
    set review::work [scratch review_spoiled]
    set review::timing_runs 1
    set results {}
    foreach fault [spoiled_faults q_second] {
        lassign [with_spoiled_ngspice $fault {review::time_transient}] status message
        lappend results [list $status [spoiled_reason $fault q_second $message]]
    }
    set results
} -cleanup {
    lassign $kept review::work review::timing_runs
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}
