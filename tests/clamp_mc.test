# clamp_mc.test -- fixed-seed Monte Carlo of the rail clamp (issue 4), short
# form (8 samples): the worst sample passes the checker, the samples differ
# (the statistics are really applied) and a rerun gives the same numbers.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) clamp_mc]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]
catch {unset env(STACKPAD_CLAMP_FAULT)}

proc samples {} {
    set fh [open [file join $::env(STACKPAD_BUILD) clamp mc_schematic_tt mc_samples.tsv]]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    return $rows
}

test clamp-mc-run "8 samples; worst hbm_peak and clamp_ftrig pass the checker" -body {
    lassign [run_sp bench clamp_mc $s4 -corners tt] rc1 out1
    if {$rc1} { puts $out1 }
    lassign [run_sp check -require {hbm_peak clamp_ftrig} -corners tt] rc2 out2
    puts $out2
    list $rc1 $rc2 [llength [samples]] [regexp -all {_mc\s+schematic\s+tt} $out2]
} -result {0 0 8 2}

test clamp-mc-spread "the samples spread (statistics applied)" -body {
    set v {}; set i {}
    foreach r [samples] { lappend v [lindex [split $r \t] 1]; lappend i [lindex [split $r \t] 3] }
    list [expr {[llength [lsort -unique $v]] > 4}] [expr {[llength [lsort -unique $i]] > 4}]
} -result {1 1}

test clamp-mc-seed "the seed is fixed: a rerun repeats the samples" -body {
    set a [samples]
    run_sp bench clamp_mc $s4 -corners tt
    expr {[samples] eq $a}
} -result 1

cleanupTests
