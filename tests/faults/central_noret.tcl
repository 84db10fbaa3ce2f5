# DELIBERATE TEST BUG (issues 31, 45) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's central block generator (layout/central.tcl)
# leaves out the TopMetal2 sheet that ties the stack's RET strip to the VDD
# bus: RET is then open from VDD and central_layout's LVS must fail.
#
#   tclsh central_noret.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once central_noret.tcl layout/central.tcl "    ::lay::mstack 6 7 \$rx1 \$ry1 \$rx2 \$ry2\n    r m7 \$gx1 \$bus1 \$gx2 \$ry1\n    set ret \[list \$gx1 \$bus1 \$gx2 \$ry1\]" \
    {    set ret {}} \
    {the RET sheet left out}
