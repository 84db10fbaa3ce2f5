# DELIBERATE TEST BUG (issue 24) -- an edit script that tests/scan_mc.test
# applies to a COPY of the source tree, never to the tree itself.  It
# clocks every receiving flip-flop of the hold sweep's chain
# (scan/bench/hold.tcl) 1.5 ns later than the sweep's delta says, past the
# chain's hold margin at tt (1.0 ns in the sweep's steps, 1.4 ns in 0.1 ns
# steps; docs/mux-review.md), so that a mismatch sample fails the hold
# sweep at zero skew while its setup sweep and pattern test still pass:
# the Monte Carlo's gate must then fail and name the sample and the hold
# sweep.
#
#   tclsh scan_hold_late.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh scan_hold_late.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] scan bench hold.tcl]
set h [open $f r]; set t [read $h]; close $h
set old {set s [expr {[dict get $k sign]*$dl*1e-9}]}
set new {set s [expr {[dict get $k sign]*$dl*1e-9 + ($kind eq "hold" ? 1.5e-9 : 0.0)}]}
if {[set n [llength [regexp -all -inline -indices -- [string map {\{ \\\{ \} \\\} . \\. [ \\[ ] \\] * \\* $ \\$} $old] $t]]] != 1} {
    puts stderr "scan_hold_late.tcl: the skew line occurs $n times in scan/bench/hold.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old $new] $t]; close $h
puts "planted: scan/bench/hold.tcl, hold chain's receivers 1.5 ns later than the sweep's delta"
