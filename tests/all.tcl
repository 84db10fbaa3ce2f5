# tests/all.tcl -- run every tests/*.test file in its own tclsh, add up the
# counts, print the list of unmet figures (spec/open.tsv) and then
# "N passed, N failed"; exit non-zero on any failure.
# (tcltest's own summary exits 0 on failure, so we count ourselves.)
# Select files with TESTS='glob' in the environment.  The files run side by
# side on STACKPAD_JOBS workers (default: the machine's cores), each in its
# own build folder; measure.test, the longest, starts first.  A file's output
# is printed whole when it ends.
set dir [file dirname [file normalize [info script]]]
set pat *.test
if {[info exists env(TESTS)] && $env(TESTS) ne ""} { set pat $env(TESTS) }
set jobs [expr {[info exists env(STACKPAD_JOBS)] && $env(STACKPAD_JOBS) ne "" ? $env(STACKPAD_JOBS)
                : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 64} {
    puts stderr "STACKPAD_JOBS: '$jobs' is not a worker count (allowed: integer 1..64)"
    exit 2
}
set files [lsort [glob -directory $dir $pat]]
set first [lsearch -all -inline $files */measure.test]
set queue [concat $first [lmap f $files {expr {$f in $first ? [continue] : $f}}]]
set passed 0; set failed 0; set skipped 0
set running 0
set t00 [clock seconds]

proc start {f} {
    global running
    set fh [open |[list [info nameofexecutable] $f -verbose e 2>@1] r]
    fconfigure $fh -blocking 0
    set ::out($fh) ""
    set ::t0($fh) [clock seconds]
    fileevent $fh readable [list collect $fh $f]
    incr running
}

proc collect {fh f} {
    global running passed failed skipped
    append ::out($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    set out $::out($fh)
    puts "==== [file tail $f]"
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
    } else {
        puts "[file tail $f]: no tcltest summary (crashed?)"
        incr failed
    }
    puts "==== [file tail $f]: [expr {[clock seconds]-$::t0($fh)}] s (elapsed [expr {[clock seconds]-$::t00}] s)"
    flush stdout
    incr running -1
    set ::tick 1
}

while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue f]
        start $f
    }
    vwait ::tick
}

# the one list of unmet figures, just before the closing line (measure.test
# fails when the list and the measured report disagree)
set ofile [file join [file dirname $dir] spec open.tsv]
namespace eval ::sp { variable no_main 1 }
source [file join [file dirname $dir] stackpad]
if {[catch {::sp::spec::open_text $ofile} text]} {
    puts "spec/open.tsv: $text"
    incr failed
} else {
    puts $text
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed ? 1 : 0}]
