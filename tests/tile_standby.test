# tile_standby.test -- the whole tile's standby current (spec row standby) at
# three corners through the checker, and a planted fault the bench catches:
# a slice left selected makes the static-state check refuse the result.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) tile_standby]
file delete -force $env(STACKPAD_BUILD)

test standby-3corners "tile standby at tt ss ff passes the checker" -body {
    lassign [run_sp bench tile_standby $cases/stacks/s4x4.stack -corners {tt ss ff}] rc1 out1
    lassign [run_sp check -require standby] rc2 out2
    puts $out2
    list $rc1 $rc2
} -result {0 0}

test standby-fault "a planted leak (1 Mohm VDD-VSS in the clamp) breaks the standby row" -body {
    set f [file join $env(STACKPAD_BUILD) leaky.spice]
    set fh [open [file join $repo clamp clamp.spice]]; set t [read $fh]; close $fh
    regsub {\.ends clamp} $t "RLEAK VDD VSS 33meg\n.ends clamp" t
    ::sp::sim::write_atomic $f $t
    set ::env(STACKPAD_TILE_CLAMP) $f
    lassign [run_sp bench tile_standby $cases/stacks/s4x4.stack -corners tt] rc1 out1
    unset ::env(STACKPAD_TILE_CLAMP)
    lassign [run_sp check -require standby -corners tt] rc2 out2
    list $rc1 $rc2 [regexp {standby\s+1\d\d\.\d} $out2]
} -result {0 1 1}

cleanupTests
