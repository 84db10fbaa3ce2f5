# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# adds an ideal pull-down 'Rpd PAD VSS 1e12' to the DC pad's netlist
# (clamp/dcpad.spice); the DC pad benches' lint (::sp::clamp::dcpad_netlist)
# must refuse it, naming the element.
#
#   tclsh lint_dcpad_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_dcpad_ideal.tcl clamp/dcpad.spice {.ends dcpad} \
    "Rpd PAD VSS 1e12\n.ends dcpad" \
    {an ideal Rpd PAD VSS 1e12}
