# stack_trend.test -- the capacitance trend against series count (issues 3, 14).
# The thesis (SOI) saw C fall as 1/N.  On bulk every internal node carries its
# tub's n-well/p-sub junction, so a string is a capacitive ladder whose input
# capacitance saturates (docs/design-review.md f: hand 145.1 / 119.2 / 118.9 fF,
# every internal node at 3.3 V).  At the S-parameter bench's gmin (1e-17 S at 27 C,
# ::sp::stackb::gmin) the devices, not the solver, bias the floating
# mid-string nodes (16x16: 2.98..3.26 V), and ngspice gives 145.16 / 119.32 /
# 119.17 fF: C falls strictly with series count, by more than 10 % from 4x4 to
# 12x12 and by less than 2 % from 12x12 to 16x16, and each figure is the hand
# ladder's within 0.5 %.  (At ngspice's default gmin of 1e-12 S the mid-nodes
# sagged to 1.56 V and the 16x16 came out above the 12x12: issue 14.)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_trend]
file delete -force $env(STACKPAD_BUILD)

test trend-c "C at 2.4 GHz falls 4x4 -> 12x12 -> 16x16 and saturates, as the ladder (tt 27 C)" -body {
    set cs {}
    foreach n {s4x4 s12x12 s16x16} {
        lassign [run_sp bench stack_sp [file join $cases stacks $n.stack] -corners tt] rc out
        if {$rc} { return "bench failed: $out" }
        regexp {cpad_2g4\s+(\S+)} $out -> c
        lappend cs $c
    }
    puts "C(4x4, 12x12, 16x16) = $cs fF"
    lassign $cs a b c
    set hand {145.1 119.2 118.9}
    list [expr {$b < 0.9*$a}] [expr {$c < $b}] [expr {$b - $c <= 0.02*$b}] \
        [lmap x $cs h $hand {expr {abs($x - $h) <= 0.005*$h}}]
} -result {1 1 1 {1 1 1}}

test trend-gmin "the sp decks of the trend run state the S-parameter bench's gmin at 27 C (1e-17 S)" -body {
    lmap n {s4x4 s12x12 s16x16} {
        set f [file join $env(STACKPAD_BUILD) stacks $n sp_schematic_tt sp.sp]
        set fh [open $f]; set deck [read $fh]; close $fh
        list [regexp -line {^\.option gmin=1e-17 } $deck] [expr {[::sp::stackb::gmin 27] == 1e-17}]
    }
} -result {{1 1} {1 1} {1 1}}

cleanupTests
