# DELIBERATE TEST BUG (issues 4, 45) -- an edit script that
# tests/clamp_fault.test applies to a COPY of the source tree, never to the
# tree itself.  It cuts every one of the sixteen trigger-resistor segments
# XR1..XR16 of the copy's clamp/clamp.spice to 1/10 of its length (the
# trigger's time constant 0.535 us becomes about 55 ns): the clamp times out
# while the zap still drives the floating VDD rail, and the DC pad's
# hbm_peak row must fail (at ff and tt; ss keeps a small margin,
# docs/clamp-review.md section 7).
#
#   tclsh clamp_rcut10.tcl COPYROOT
# Exactly sixteen segments must be found (tests/fault_edit.tcl); otherwise
# the script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
clamp_rcut clamp_rcut10.tcl 0.1 {the 16 trigger-resistor segments at 1/10 of their length}
