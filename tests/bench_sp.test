# bench_sp.test -- first bench in CI: the 4x4's capacitance at 2.4 GHz at tt,
# through the checker (kit + models + ngspice + scikit-rf + checker together).
source [file join [file dirname [file normalize [info script]]] common.tcl]

test sp-4x4-tt "4x4 cpad_2g4 and rl_5g at tt pass through the checker" -body {
    set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) sp]
    file delete -force $env(STACKPAD_BUILD)
    lassign [run_sp bench stack_sp $cases/stacks/s4x4.stack -corners tt] rc1 out1
    lassign [run_sp check -require {cpad_2g4 rl_5g} -corners tt] rc2 out2
    puts $out2
    list $rc1 $rc2 [regexp {cpad_2g4\s+(\d+)} $out1 -> c] [expr {$c > 50 && $c < 200}]
} -result {0 0 1 1}

cleanupTests
