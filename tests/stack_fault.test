# stack_fault.test -- planted fault of the stack block (issue 3): the 4x4
# with two of the eight fingers dropped on every diode of the backward
# string (tests/cases/faults/s4x4_drop2.stack).  hd2_hd3 must break its
# limit and the checker must fail, while the intact 4x4 passes.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_fault]
file delete -force $env(STACKPAD_BUILD)

test fault-drop2 "dropping 2 of 8 fingers on one branch breaks hd2_hd3 and fails the check" -body {
    set f [file join $cases faults s4x4_drop2.stack]
    lassign [run_sp bench stack_harm $f -corners tt] rc1 out1
    regexp {hd2_hd3\s+(\S+)} $out1 -> v
    puts "s4x4_drop2 hd2_hd3 at tt: $v dB"
    lassign [run_sp check -require hd2_hd3 -corners tt] rc2 out2
    puts $out2
    list $rc1 [expr {$v < 30}] $rc2 [regexp {s4x4_drop2\s+schematic\s+tt\s+27\s+hd2_hd3\s+\S+\s+>=30 dB.*no} $out2]
} -result {0 1 1 1}

cleanupTests
