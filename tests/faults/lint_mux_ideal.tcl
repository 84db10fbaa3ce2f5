# DELIBERATE TEST BUG (issue 21 item 5) -- an edit script that tests/lint.test
# applies to a COPY of the source tree, never to the tree itself.  It
# adds an ideal capacitor 'Cpar A B 10f' across the mux slice's switch
# (mux/mux.spice); the mux benches' lint (::sp::mux::netlist) must refuse
# it, naming the element.
#
#   tclsh lint_mux_ideal.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once lint_mux_ideal.tcl mux/mux.spice {.ends sp_mux} \
    "Cpar A B 10f\n.ends sp_mux" \
    {an ideal Cpar A B 10f}
