# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# adds an ideal resistor 'Rtie VDD VSS 1e9' to the central block's netlist
# (layout/central.spice); the central block's layout flow lints it before
# it draws (::sp::cllay::lint) and must refuse it, naming the element.
#
#   tclsh lint_central_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_central_ideal.tcl layout/central.spice {.ends central} \
    "Rtie VDD VSS 1e9\n.ends central" \
    {an ideal Rtie VDD VSS 1e9}
