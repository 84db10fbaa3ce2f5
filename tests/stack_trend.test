# stack_trend.test -- the capacitance trend against series count (issue 3).
# The thesis (SOI) saw C fall as 1/N.  On bulk every internal node carries its
# tub's n-well/p-sub junction, so a string is a capacitive ladder whose input
# capacitance saturates (docs/design-review.md f: hand 145.1 / 119.2 / 118.9 fF).
# The test asserts the bulk trend: C falls from 4x4 to 12x12 by more than 10 %
# and is flat (within 2 %) from 12x12 to 16x16.  A strict fall 12x12 > 16x16 is
# not physics here: the floating mid-string nodes sag (16x16: ~1.6 V), which
# raises their junction capacitance by ~0.6 %.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_trend]
file delete -force $env(STACKPAD_BUILD)

test trend-c "C at 2.4 GHz falls 4x4 -> 12x12 and saturates at 16x16 (tt 27 C)" -body {
    set cs {}
    foreach n {s4x4 s12x12 s16x16} {
        lassign [run_sp bench stack_sp [file join $cases stacks $n.stack] -corners tt] rc out
        if {$rc} { return "bench failed: $out" }
        regexp {cpad_2g4\s+(\S+)} $out -> c
        lappend cs $c
    }
    puts "C(4x4, 12x12, 16x16) = $cs fF"
    lassign $cs a b c
    list [expr {$b < 0.9*$a}] [expr {abs($c - $b) <= 0.02*$b}]
} -result {1 1}

cleanupTests
