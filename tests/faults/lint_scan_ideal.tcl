# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# adds an ideal keeper resistor 'Rkeep Y VSS 1e9' to the register's inverter
# sp_inv (scan/scan.spice); the scan benches' lint
# (::sp::scan::netlist_files) must refuse it, naming the element.
#
#   tclsh lint_scan_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_scan_ideal.tcl scan/scan.spice ".ends sp_inv\n" \
    "Rkeep Y VSS 1e9\n.ends sp_inv\n" \
    {an ideal Rkeep Y VSS 1e9 in sp_inv}
