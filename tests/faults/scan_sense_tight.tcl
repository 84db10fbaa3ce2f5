# DELIBERATE TEST BUG (issue 24) -- an edit script that tests/scan_mc.test
# applies to a COPY of the source tree, never to the tree itself.  It
# narrows the scan pattern test's sense-pad tolerance in
# scan/bench/pattern.tcl from 50 mV to 1 mV, below the deviation the
# reset check measures (about 3.5 mV), so that a mismatch sample fails a
# check: the Monte Carlo's gate must then fail and name the sample.
#
#   tclsh scan_sense_tight.tcl COPYROOT
# Each edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh scan_sense_tight.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] scan bench pattern.tcl]
set h [open $f r]; set t [read $h]; close $h
set old {set tol {so 0.66 sel 0.33 sense 0.05}}
if {[set n [llength [regexp -all -inline -indices -- [string map {\{ \\\{ \} \\\} . \\.} $old] $t]]] != 1} {
    puts stderr "scan_sense_tight.tcl: the tolerances occur $n times in scan/bench/pattern.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old {set tol {so 0.66 sel 0.33 sense 0.001}}] $t]; close $h
puts "planted: scan/bench/pattern.tcl, sense tolerance 1 mV"
