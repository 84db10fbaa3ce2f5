# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# adds an ideal bleed resistor 'Rbleed VDD VSS 10meg' to the clamp's netlist
# (clamp/clamp.spice); the clamp benches' lint (::sp::clamp::lint) must
# refuse it, naming the element.
#
#   tclsh lint_clamp_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_clamp_ideal.tcl clamp/clamp.spice {.ends clamp} \
    "Rbleed VDD VSS 10meg\n.ends clamp" \
    {an ideal Rbleed VDD VSS 10meg}
