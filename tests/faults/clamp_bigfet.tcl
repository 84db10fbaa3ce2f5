# DELIBERATE TEST BUG (issues 5, 45) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's clamp generator (clamp/magic/clamp.tcl) draws the
# big nMOS MB with 90 fingers instead of 100: both LVS runs must name MB
# (netgen: w 1800u against 2000u; the kit's LVS: W 1800 against 2000) and
# clamp_layout must fail.
#
#   tclsh clamp_bigfet.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once clamp_bigfet.tcl clamp/magic/clamp.tcl {    set nfb 100} {    set nfb 90} \
    {MB drawn with 90 fingers}
