# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# writes the stack's force metal in the simulation view as the ideal resistor
# 'Rforce PAD SENSE 0.033' it was before issue 21 item 5 (lib/netlist.tcl);
# the stack benches' netlist lint (::sp::stack_netlist) must refuse it,
# naming the element.
#
#   tclsh lint_stack_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_stack_ideal.tcl lib/netlist.tcl {lappend out "XRforce PAD SENSE sp_rtm1 w=[format %.2f $FORCE_W] l=[force_l]"} \
    {lappend out "Rforce PAD SENSE $RFORCE"} \
    {the force metal written as the ideal 'Rforce PAD SENSE $RFORCE'}
