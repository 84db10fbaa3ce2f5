# tests/all.tcl -- run every tests/*.test file in its own tclsh, add up the
# counts, judge the checklist spec/brief.tsv against the list spec/open.tsv
# (issue 29: a line without a passing proof that is not listed, or a listed
# line whose proof passes, is a failure; the proofs are the tests that
# passed in this run and the report measure.test leaves), judge the README's
# table of planted faults (issue 45), print the list, the time per test
# file and then "N passed, N failed"; exit non-zero on any failure.
# (tcltest's own summary exits 0 on failure, so we count ourselves.)
# Select files with TESTS='glob' in the environment.  The files run side by
# side as jobs of the driver's pool (lib/pool.tcl, issue 18) on
# STACKPAD_JOBS workers (default: the machine's cores), each in its own
# build folder; measure.test, the longest, starts first.  A file's output is
# printed whole when it ends.
set dir [file dirname [file normalize [info script]]]
set root [file dirname $dir]
namespace eval ::sp { variable no_main 1 }
source [file join $root stackpad]
set pat *.test
if {[info exists env(TESTS)] && $env(TESTS) ne ""} { set pat $env(TESTS) }
if {[catch {::sp::pool::workers} jobs]} {
    puts stderr $jobs
    exit 2
}
set files [lsort [glob -directory $dir $pat]]
set first [lsearch -all -inline $files */measure.test]
set queue [concat $first [lmap f $files {expr {$f in $first ? [continue] : $f}}]]
set passed 0; set failed 0; set skipped 0
set ran {}
set passed_tests [dict create]
set times [dict create]

# a test file ended: print its output, count its tests
proc collect {f id code log dt} {
    global passed failed skipped
    dict set ::times [file tail $f] $dt
    set out [::sp::sim::readfile $log]
    puts "==== [file tail $f]"
    # tcltest -verbose p: "++++ NAME PASSED" per passed test (not printed)
    lappend ::ran [file tail $f]
    set keep {}
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> t]} {
            dict set ::passed_tests [list [file tail $f] $t] 1
        } else {
            lappend keep $line
        }
    }
    set out [join $keep \n]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?)"
        incr failed
    }
    flush stdout
}

set J {}
foreach f $queue {
    set id test.[file rootname [file tail $f]]
    lappend J [::sp::pool::job $id [file tail $f] [list -exec [info nameofexecutable] $f -verbose pe] \
        [list test/[file rootname [file tail $f]]] {} [list collect $f]]
}
::sp::pool::run $J $jobs test

# the checklist against the list, then the one list, just before the
# closing line (measure.test fails when the list's rows and the measured
# report disagree; here the checklist's proofs: the tests that passed and
# the report measure.test left, when it ran)
set ofile [file join $root spec open.tsv]
set bfile [file join $root spec brief.tsv]
set report [expr {"measure.test" in $ran ? [::sp::spec::read_report [file join $root build report spec.tsv]] : {}}]
if {[catch {::sp::spec::brief_check $bfile $ofile [::sp::spec::read_table [file join $root spec spec.tsv]] \
        $passed_tests $ran $report} problems]} {
    puts "spec/brief.tsv, spec/open.tsv: $problems"
    incr failed
} else {
    foreach p $problems { puts "BRIEF: $p" }
    puts "brief check: [llength $problems] problem(s) ([llength $ran] test file(s) ran[expr {[llength $report] ? ", with the measured report" : ""}])"
    if {[llength $problems]} { incr failed }
}
# the README's table of planted faults against this run (issue 45 item 2)
if {[catch {::sp::spec::fault_check [file join $root README.md] [file join $dir faults] $dir $passed_tests $ran} problems]} {
    puts "README.md, fault table: $problems"
    incr failed
} else {
    foreach p $problems { puts "FAULTS: $p" }
    puts "fault table: [llength $problems] problem(s)"
    if {[llength $problems]} { incr failed }
}
if {[catch {::sp::spec::open_text $ofile} text]} {
    puts "spec/open.tsv: $text"
    incr failed
} else {
    puts $text
}
# the time of each test file (issue 52 item 4): wall seconds on the pool and
# the share of the files' sum, longest first
set tsum [::tcl::mathop::+ 0 {*}[dict values $times]]
puts "time per test file (wall s on [llength [dict keys $times]] file(s), $jobs worker(s); share of their sum [format %.0f $tsum] s):"
foreach {f t} [lsort -stride 2 -index 1 -real -decreasing $times] {
    puts [format "  %-28s %7.0f s  %5.1f %%" $f $t [expr {$tsum > 0 ? 100.0*$t/$tsum : 0}]]
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
