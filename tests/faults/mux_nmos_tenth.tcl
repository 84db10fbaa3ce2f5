# DELIBERATE TEST BUG (issues 7, 45) -- an edit script that
# tests/mux_fault.test applies to a COPY of the source tree, never to the
# tree itself.  It draws the mux slice's switch nMOS XNS at a tenth of its
# width (160 um -> 16 um) in the copy's mux/mux.spice: the slice is then
# nMOS-starved at low signal voltages and mux_ron must fail the checker at
# every corner.
#
#   tclsh mux_nmos_tenth.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once mux_nmos_tenth.tcl mux/mux.spice {XNS A EN  B VSS sg13_hv_nmos w=160u} \
    {XNS A EN  B VSS sg13_hv_nmos w=16u} \
    {the switch nMOS XNS at w = 16u (a tenth)}
