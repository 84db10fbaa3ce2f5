# DELIBERATE TEST BUG (issue 24) -- an edit script that tests/scan_mc.test
# applies to a COPY of the source tree, never to the tree itself.  It
# shortens the setup sweep's clock period (scan/bench/hold.tcl) from 10 ns
# to 2.0 ns, below the chain's clock-to-Q plus setup at ss (about 2.5 ns:
# the nominal setup margin at 100 MHz is 7.5 ns; docs/mux-review.md), so
# that a mismatch sample at ss fails the setup sweep at zero skew while its
# hold sweep and pattern test still pass: the Monte Carlo's gate must then
# fail and name the sample and the setup sweep.
#
#   tclsh scan_setup_fast.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once scan_setup_fast.tcl scan/bench/hold.tcl "setup \{period 10e-9 " \
    "setup \{period 2.0e-9" \
    {setup sweep's clock period 2.0 ns}
