# tile_standby.test -- the whole tile's standby current (spec row standby) at
# three corners through the checker, and a planted fault the row catches: a
# leak in a copy of the clamp's netlist (issue 45).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) tile_standby]
file delete -force $env(STACKPAD_BUILD)

test standby-3corners "tile standby at tt ss ff passes the checker" -body {
    lassign [run_sp bench tile_standby $cases/stacks/s4x4.stack -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require standby] rc2 out2
    puts $out2
    list $rc1 $rc2
} -result {0 0}

test standby-fault "planted (tests/faults/tile_clamp_leak.tcl on a copy): a rhigh leak of about 29 Mohm VDD-VSS in the clamp breaks the standby row (about 113 nA against 100 nA)" -body {
    set dir [file join $env(STACKPAD_BUILD) leak]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root tile_clamp_leak.tcl]
    lassign [run_copy $root [file join $dir build] bench tile_standby $cases/stacks/s4x4.stack -corners tt] rc1 out1
    lassign [run_copy $root [file join $dir build] check -require standby -corners tt] rc2 out2
    list $rc1 $rc2 [regexp {standby\s+1\d\d\.\d} $out2]
} -result {0 1 1}

cleanupTests
