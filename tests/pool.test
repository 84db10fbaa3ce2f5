# pool.test -- the driver's job pool (issue 18, lib/pool.tcl): a job that
# fails leaves the independent jobs finished, the jobs that need it are
# skipped and named, and the pool reports the run as failed; at most N jobs
# run at once; two jobs declaring one run folder, a need that is no earlier
# job and a bad worker count are refused before anything runs; the job
# lists of measure and of the main job pass that check.  Seconds (driver
# commands that simulate nothing).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) pool]
file delete -force $env(STACKPAD_BUILD)
file mkdir $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]
set s12 [file join $cases stacks s12x12.stack]
set s16 [file join $cases stacks s16x16.stack]
set bad [file join $cases bad series_zero.stack]

# Run a pool in a child tclsh (its progress lines are its stdout); returns
# {stdout result} where result is the pool's list of jobs not ended well.
proc pool_child {jobs n} {
    set f [file join $::env(STACKPAD_BUILD) child.tcl]
    set fh [open $f w]
    puts $fh [list namespace eval ::sp [list variable no_main 1]]
    puts $fh [list source [file join $::repo stackpad]]
    puts $fh [list set r [list ::sp::pool::run $jobs $n test]]
    puts $fh {puts "RESULT [list [eval $r]]"}
    close $fh
    set out [exec [info nameofexecutable] $f 2>@1]
    regexp -line {^RESULT (.*)$} $out -> res
    return [list $out [lindex $res 0]]
}

test pool-failure "a failing job: the independent jobs finish, its dependant is skipped, the run reports both" -body {
    set jobs [list \
        [::sp::pool::job a "netlist 4x4" [list netlist $s4] {a}] \
        [::sp::pool::job b "validate a bad stack" [list validate $bad] {b}] \
        [::sp::pool::job c "netlist 12x12 after b" [list netlist $s12] {c} {b}] \
        [::sp::pool::job d "netlist 16x16" [list netlist $s16] {d}] \
        [::sp::pool::job e "netlist 4x4 again after a" [list netlist $s4] {e} {a}]]
    lassign [pool_child $jobs 2] out res
    list [lmap r $res {lrange $r 0 2}] \
        [regexp -line {^test \[\s*\d+/5\] validate a bad stack\s+\d+ s  FAILED \(exit 1, log \S+/jobs/b.log\)} $out] \
        [regexp -line {^test \[\s*\d+/5\] netlist 12x12 after b  skipped: needs b$} $out] \
        [regexp -all -line {^test \[\s*\d+/5\] netlist[^\n]* ok } $out] \
        [string match "*series_zero.stack: field 'series'*" [::sp::sim::readfile [file join $env(STACKPAD_BUILD) jobs b.log]]]
} -result {{{b {validate a bad stack} {FAILED (exit 1)}} {c {netlist 12x12 after b} {skipped (needs b)}}} 1 1 3 1}

test pool-workers "at most N jobs run at once (N = 1 and 2), every job once" -body {
    set r {}
    foreach n {1 2} {
        set jobs {}
        foreach k {1 2 3 4} { lappend jobs [::sp::pool::job j$k "netlist $k" [list netlist $s16] [list d$k]] }
        lassign [pool_child $jobs $n] out res
        set run 0; set most 0; set starts 0
        foreach line [split $out \n] {
            if {[regexp {^test \[start\]} $line]} { incr run; incr starts; set most [expr {max($most, $run)}] }
            if {[regexp {^test \[\s*\d+/4\]} $line]} { incr run -1 }
        }
        lappend r $most $starts $res
    }
    set r
} -result {1 4 {} 2 4 {}}

test pool-shared-folder "two jobs declaring one run folder are refused before anything runs" -body {
    set jobs [list [::sp::pool::job x1 "first" [list netlist $s4] {stacks/x/run}] \
                   [::sp::pool::job x2 "second" [list netlist $s4] {stacks/x/run}]]
    catch {::sp::pool::run $jobs 2} m
    list $m [file exists [file join $env(STACKPAD_BUILD) jobs x1.log]]
} -result {{jobs x1 and x2 both write the run folder 'stacks/x/run': two workers never share one} 0}

test pool-bad-need "a need that is no earlier job is refused" -body {
    set jobs [list [::sp::pool::job a "first" [list netlist $s4] {} {b}] [::sp::pool::job b "second" [list netlist $s4]]]
    catch {::sp::pool::run $jobs 2} m
    set m
} -result {job a needs 'b', which is no earlier job}

test pool-bad-id "an id given twice is refused" -body {
    set jobs [list [::sp::pool::job a "first" [list netlist $s4]] [::sp::pool::job a "again" [list netlist $s4]]]
    catch {::sp::pool::validate $jobs} m
    set m
} -result {job id 'a' given twice}

test pool-worker-count "STACKPAD_JOBS must be a worker count 1..64" -body {
    set keep [expr {[info exists env(STACKPAD_JOBS)] ? $env(STACKPAD_JOBS) : ""}]
    set r {}
    foreach v {0 65 two 3} {
        set env(STACKPAD_JOBS) $v
        lappend r [catch {::sp::pool::workers} m] $m
    }
    set env(STACKPAD_JOBS) $keep
    set r
} -result {1 {STACKPAD_JOBS: '0' is not a worker count (allowed: integer 1..64)} 1 {STACKPAD_JOBS: '65' is not a worker count (allowed: integer 1..64)} 1 {STACKPAD_JOBS: 'two' is not a worker count (allowed: integer 1..64)} 0 3}

test pool-workers-default "without STACKPAD_JOBS the pool takes the cores it may use (OMP_NUM_THREADS=1 notwithstanding)" -body {
    set keep [expr {[info exists env(STACKPAD_JOBS)] ? $env(STACKPAD_JOBS) : ""}]
    unset -nocomplain env(STACKPAD_JOBS)
    set n [::sp::pool::workers]
    set env(STACKPAD_JOBS) $keep
    list $env(OMP_NUM_THREADS) [expr {$n == [exec env -u OMP_NUM_THREADS nproc]}]
} -result {1 1}

test pool-signoff-report-alone "signoff -run 0 (the pool's report step) without the layout job's verdicts is refused" -body {
    lassign [run_sp signoff $s4 -run 0] rc out
    list $rc [regexp {signoff -run 0: no \S+/stacks/s4x4/layout/signoff_checks.tsv \(run 'stackpad signoff \S+ -benches \{\}' first\)} $out]
} -result {1 1}

# measure's jobs: per stack of the plan its 4 schematic benches, the layout
# sign-off, the 4 row benches x 3 corners on the extracted view and the
# report (18); the rest 35: the central block, the mux and scan layouts, 2
# mux and 1 scan pattern extracted bench, the clamp layout, its 3 benches x 2
# views x 3 corners, its sign-off report, its Monte Carlo at 3 corners (issue
# 24), the DC pad and its leakage on 2 views (issue 50), the 2 mux schematic
# benches and the tile standby
test pool-flow-lists "measure's and the main job's lists: no shared run folder, every need earlier" -body {
    set nstack [expr {[llength [::sp::input::read_plan [file join $repo tile tile.plan]]] / 2}]
    list [::sp::pool::validate [::sp::measure_jobs short]] [::sp::pool::validate [::sp::all_jobs long]] \
        [expr {[llength [::sp::measure_jobs short]] - 18*$nstack}]
} -result {{} {} 35}

cleanupTests
