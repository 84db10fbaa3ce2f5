# mux_fault.test -- planted fault (issue 7): the mux slice's switch nMOS at a
# tenth of its width, in a copy of the source tree (issue 45).  mux_ron must fail the checker (the slice is then nMOS
# starved at low signal voltages); the same bench on the real netlist passes
# (mux_bench.test).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_fault]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

test mux-fault-nmos-tenth "planted (tests/faults/mux_nmos_tenth.tcl on a copy): nMOS at w/10 -> mux_ron fails the checker at every corner" -body {
    set dir [file join $env(STACKPAD_BUILD) nmos_tenth]
    set root [copy_tree [file join $dir tree]]
    set p [plant $root mux_nmos_tenth.tcl]
    lassign [run_copy $root [file join $dir build] bench mux_ron [file join $cases stacks s4x4.stack] -corners {tt ss ff}] rc1 out1
    lassign [run_copy $root [file join $dir build] check -require mux_ron] rc2 out2
    puts $out2
    list [string match "planted: mux/mux.spice, *" $p] $rc1 $rc2 [llength [regexp -all -inline {mux_ron\s+\S+\s+<=50 ohm\s+\S+\s+\S+\s+no} $out2]]
} -result {1 0 1 3}

cleanupTests
