# tests/all.tcl -- run every tests/*.test file in its own tclsh, add up the
# counts, print "N passed, N failed" and exit non-zero on any failure.
# (tcltest's own summary exits 0 on failure, so we count ourselves.)
# Select files with TESTS='glob' in the environment.
set dir [file dirname [file normalize [info script]]]
set pat *.test
if {[info exists env(TESTS)] && $env(TESTS) ne ""} { set pat $env(TESTS) }
set passed 0; set failed 0; set skipped 0
foreach f [lsort [glob -directory $dir $pat]] {
    puts "==== [file tail $f]"
    set t0 [clock seconds]
    set rc [catch {exec [info nameofexecutable] $f -verbose e 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?)"
        incr failed
    }
    puts "==== [file tail $f]: [expr {[clock seconds]-$t0}] s"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
