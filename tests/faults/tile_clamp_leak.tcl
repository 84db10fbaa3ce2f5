# DELIBERATE TEST BUG (issue 45) -- an edit script that
# tests/tile_standby.test applies to a COPY of the source tree, never to the
# tree itself.  It adds to the copy's clamp/clamp.spice a leak from VDD to
# VSS drawn as a kit rhigh resistor (0.5 um x 9000 um: about 29 MOhm at tt
# 27 C, about 1.6 kOhm per square as a run of 12100 um gave 84 nA): about
# 113 nA at 3.3 V, and the tile's standby row (limit 100 nA) must fail.
# A kit device, so the clamp's lint passes it: the row, not the lint, must
# catch it.
#
#   tclsh tile_clamp_leak.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once tile_clamp_leak.tcl clamp/clamp.spice {.ends clamp} \
    "XRLEAK VDD VSS VSS rhigh w=0.5u l=9000u\n.ends clamp" \
    {a rhigh leak VDD-VSS of about 29 MOhm}
