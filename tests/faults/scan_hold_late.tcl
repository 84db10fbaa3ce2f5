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
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once scan_hold_late.tcl scan/bench/hold.tcl {set s [expr {[dict get $k sign]*$dl*1e-9}]} \
    {set s [expr {[dict get $k sign]*$dl*1e-9 + ($kind eq "hold" ? 1.5e-9 : 0.0)}]} \
    {hold chain's receivers 1.5 ns later than the sweep's delta}
