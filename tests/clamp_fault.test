# clamp_fault.test -- planted faults of the rail clamp (issue 4).
#
# rcut10: the trigger resistor cut to a tenth (every segment XR1..XR16, tau
#   0.54 us -> ~55 ns).  The clamp now times out while the zap still drives
#   the floating VDD rail, which rises into the big FET's drain-junction
#   avalanche.  Physics (docs/clamp-review.md, "planted fault"): hbm_peak
#   fails its 11.2 V limit at ff (-40 C, the shortest tau), ~10.9 V at tt and
#   ss (pass, small margin).  The test requires the checker to fail and to
#   name at least one failing hbm_peak row of the DC pad.
# rcut100: the resistor cut to a hundredth (tau ~6 ns): hbm_peak fails at
#   every corner.
# Each fault is an edit script (tests/faults/clamp_rcut10.tcl,
# clamp_rcut100.tcl) applied to a copy of the source tree, whose benches and
# checker run in a build folder of their own (issue 45: no fault in the
# product).  The real clamp's rows pass in the same kind of run
# (tests/clamp_bench.test).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) clamp_fault]
file delete -force $base
set s4 [file join $cases stacks s4x4.stack]

proc run_fault {fault corners} {
    set dir [file join $::base $fault]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root clamp_$fault.tcl]
    lassign [run_copy $root [file join $dir build] bench clamp_hbm $::s4 -corners $corners] rc1 out1
    lassign [run_copy $root [file join $dir build] check -require {hbm_peak} -corners $corners] rc2 out2
    puts $out2
    set fails [regexp -all -line "^dcpad\\s.*hbm_peak\\s.*\\sno\\s*\$" $out2]
    return [list $rc1 $rc2 $fails [regexp {spec check: .* -> FAIL} $out2]]
}

test clamp-fault-rcut10 "trigger resistor / 10: hbm_peak fails its limit (at ff) and the checker says so" -body {
    lassign [run_fault rcut10 {tt ss ff}] rc1 rc2 fails said
    list $rc1 $rc2 [expr {$fails >= 1}] $said
} -result {0 1 1 1}

test clamp-fault-rcut100 "trigger resistor / 100: hbm_peak fails at tt, ss and ff" -body {
    run_fault rcut100 {tt ss ff}
} -result {0 1 3 1}

cleanupTests
