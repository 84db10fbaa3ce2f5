# mux_repeat.test -- issue 28: mux_fault.test and mux_bench.test, 20 times in
# a row, each run a fresh tclsh in a build folder of its own.  Before the
# figures left ngspice's log, mux_fault.test's mux_ron at ff failed about one
# run in four ("expected floating-point number but got "Note:""): 20 runs
# in a row would then pass with a chance of (3/4)^20 = 0.3 %.  About 4 min on
# one core.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) mux_repeat]
file delete -force $env(STACKPAD_BUILD)
set base $env(STACKPAD_BUILD)
namespace eval ::mr { variable N 20 }

# Run one test file in its own tclsh and build folder; returns
# {passed failed} from its tcltest summary ({0 1} when it has none).
proc ::mr::once {file k} {
    set b [file join $::base [file rootname $file]_$k]
    set rc [catch {exec env STACKPAD_BUILD=$b [info nameofexecutable] \
        [file join $::here $file] 2>@1} out]
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $out -> p f]} {
        if {$f} { puts "run $k of $file:\n$out" }
        return [list $p $f]
    }
    puts "run $k of $file: no tcltest summary:\n$out"
    return {0 1}
}

test mux-repeat-20 "mux_fault.test and mux_bench.test pass 20 times in a row" -body {
    set passed 0; set failed 0; set runs 0
    for {set k 1} {$k <= $::mr::N} {incr k} {
        foreach f {mux_fault.test mux_bench.test} {
            lassign [::mr::once $f $k] p fl
            incr passed $p; incr failed $fl; incr runs
        }
        puts "mux_repeat: round $k of $::mr::N: $passed passed, $failed failed"
    }
    # mux_fault.test has 1 test, mux_bench.test 2
    list $runs $passed $failed
} -result {40 60 0}

cleanupTests
