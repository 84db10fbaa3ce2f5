# DELIBERATE TEST BUG (issues 31, 45) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's clamp generator (clamp/magic/clamp.tcl) draws the
# big nMOS MB with 50 fingers, half its width, so the central block carries
# a clamp whose MB is half as wide as clamp/clamp.spice says: both LVS runs
# of central_layout must name MB and its width.
#
#   tclsh central_bighalf.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once central_bighalf.tcl clamp/magic/clamp.tcl {    set nfb 100} {    set nfb 50} \
    {MB drawn with 50 fingers (half its width)}
