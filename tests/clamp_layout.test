# clamp_layout.test -- layout sign-off of the RC rail clamp (issue 5):
#   * clamp/magic/clamp.tcl drawn; the kit's full KLayout deck (main + extra
#     rules + antenna) and Magic's deck report 0 errors; netgen LVS against
#     clamp/clamp.spice matches with pins and device sizes; the extracted R+C
#     view runs the leakage bench and passes clamp_leak through the checker;
#   * planted fault bigfet: the big nMOS drawn with 90 fingers instead of 100
#     -> LVS reports the property error and the command fails.
#   * phase 2, the central block: central_layout clean (DRC both decks, LVS);
#     planted fault noret (the stack's RET not strapped to VDD) -> LVS fails.
# About 2.5 min on 2 cores.  The benches at three corners on the extracted
# view are 'tclsh stackpad clamp_signoff' (long: ~15 min, not in CI).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set base [file join $env(STACKPAD_BUILD) clamp_layout]
file delete -force $base

proc cl_in {sub args} {
    set ::env(STACKPAD_BUILD) [file join $::base $sub]
    return [run_sp {*}$args]
}
proc cl_report {sub} {
    set fh [open [file join $::base $sub clamp layout signoff.txt]]; set t [read $fh]; close $fh
    return $t
}

test clamp-layout-clean "clamp: full KLayout DRC 0, Magic DRC 0, LVS match" -body {
    lassign [cl_in ok clamp_layout] rc out
    if {$rc} { puts $out }
    set t [cl_report ok]
    list $rc [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
        [regexp -line {^lvs\tmatch} $t] [regexp -line {^mb\t100 fingers} $t]
} -result {0 1 1 1 1}

test clamp-layout-extracted-leak "extracted clamp view: clamp_leak at tt passes the checker" -body {
    lassign [cl_in ok bench clamp_leak [file join $cases stacks s4x4.stack] -corners tt -view extracted] rc out
    if {$rc} { puts $out }
    lassign [cl_in ok check -require clamp_leak -corners tt -out [file join $base ok leak.tsv] \
        [file join $base ok results s4x4 clamp_leak_extracted_tt.tsv]] rc2 out2
    if {$rc2} { puts $out2 }
    list $rc $rc2 [regexp {clamp\s+extracted\s+tt\s+27\s+clamp_leak} $out]
} -result {0 0 1}

test clamp-layout-fault-bigfet "planted fault: MB with 90 fingers -> LVS property error, command fails" -body {
    lassign [cl_in bigfet clamp_layout -fault bigfet -drc 0] rc out
    set t [cl_report bigfet]
    list $rc [regexp -line {^lvs\tFAIL} $t] [regexp -line {^lvs_problem\tproperty errors$} $t] \
        [regexp -line {^mb\t90 fingers} $t]
} -result {1 1 1 1}

test clamp-layout-bad-fault "unknown layout fault is refused" -body {
    lassign [cl_in bad clamp_layout -fault nosuch -drc 0] rc out
    list $rc [regexp {unknown fault 'nosuch'} $out]
} -result {1 1}

# phase 2: the central block (4x4 stack + clamp as one cell, layout/central.tcl,
# hand netlist layout/central.spice)
proc ce_report {sub} {
    set fh [open [file join $::base $sub central layout signoff.txt]]; set t [read $fh]; close $fh
    return $t
}

test central-layout-clean "central block: full KLayout DRC 0, Magic DRC 0, LVS match" -body {
    lassign [cl_in central central_layout] rc out
    if {$rc} { puts $out }
    set t [ce_report central]
    list $rc [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
        [regexp -line {^lvs\tmatch} $t]
} -result {0 1 1 1}

test central-layout-fault-noret "planted fault: RET strap left out -> LVS fails" -body {
    lassign [cl_in noret central_layout -fault noret -drc 0] rc out
    set t [ce_report noret]
    list $rc [regexp -line {^lvs\tFAIL} $t]
} -result {1 1}

cleanupTests
