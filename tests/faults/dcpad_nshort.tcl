# DELIBERATE TEST BUG (issues 13, 45) -- an edit script that
# tests/dcpad_layout.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's DC pad generator (clamp/magic/dcpad.tcl) draws
# the n+ stripe XDN 10 % short (180 um against clamp/dcpad.spice's 200 um):
# both LVS runs of dcpad_layout must name it (netgen: w; the kit's LVS: the
# diode's area and perimeter).
#
#   tclsh dcpad_nshort.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once dcpad_nshort.tcl clamp/magic/dcpad.tcl {    set nwd $nw} {    set nwd [expr {0.9*$nw}]} \
    {the n+ stripe drawn 10 % short}
