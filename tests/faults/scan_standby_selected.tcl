# DELIBERATE TEST BUG (issue 45) -- an edit script that
# tests/scan_standby.test applies to a COPY of the source tree, never to the
# tree itself.  In the copy's scan/bench/standby.tcl the operating point's
# start (.nodeset) sets bit 3's latch selected (SEL3 high) instead of
# cleared: the standby state is then not the one the report is for, and the
# bench's own check (no slice selected) must refuse the result.
#
#   tclsh scan_standby_selected.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once scan_standby_selected.tcl scan/bench/standby.tcl {set latch {x 0 xn 3.3 xf 0 sel 0}} \
    {set latch [expr {$i == 3 ? {x 3.3 xn 0 xf 3.3 sel 3.3} : {x 0 xn 3.3 xf 0 sel 0}}]} \
    {bit 3's latch started selected}
