# scan_fault.test -- planted layout fault (issue 7): the register's data line
# (bit 3's input) shorted to its neighbour track (CLK) in the layout, by
# tests/faults/scan_short_data.tcl on a copy of the tree (issue 45).  LVS
# (netgen and the kit's) must fail, and the pattern test on the extracted
# view must fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) scan_fault]
file delete -force $env(STACKPAD_BUILD)

test scan-fault-short-data "planted (tests/faults/scan_short_data.tcl on a copy): data line shorted: LVS fails, extracted pattern test fails" -body {
    set build $env(STACKPAD_BUILD)
    set root [copy_tree [file join $build tree]]
    puts [plant $root scan_short_data.tcl]
    lassign [run_copy $root $build scan_layout] rc1 out1
    puts $out1
    # the mux slice without its DRC decks: no sign-off (exit 1, DRC not run),
    # every check that ran passed
    lassign [run_copy $root $build mux_layout -drc 0] rc2 out2
    set ran2 [regexp {mux layout not signed off: DRC not run \(-drc 0[^)]*\); the checks that ran passed} $out2]
    lassign [run_copy $root $build bench scan_pattern [file join $cases stacks s4x4.stack] -corners tt -view extracted] rc3 out3
    puts $out3
    set fh [open $env(STACKPAD_BUILD)/report/scan/pattern_extracted_tt_10MHz.tsv]; set p [read $fh]; close $fh
    list $rc1 [regexp -line {^lvs\tFAIL} $out1] [regexp -line {^kit_lvs\tFAIL\t} $out1] \
        [regexp -line {^klayout_drc_full\t0$} $out1] $rc2 $ran2 $rc3 \
        [regexp {checks, ([1-9]\d*) failed -> FAIL} $p]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
