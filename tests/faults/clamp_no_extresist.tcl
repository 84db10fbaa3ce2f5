# DELIBERATE TEST BUG (issue 21 item 6) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  In the copy's clamp/bench/_layout.tcl the Magic script of
# the clamp's resistance extraction writes its netlist with 'ext2spice
# extresist off': the netlist then carries the parasitic capacitances and
# none of extresist's resistors, the capacitance-only view that a failed
# resistance extraction leaves.  The clamp's layout sign-off must fail on
# its pex line (no C-only fallback) and write no extracted view.
#
#   tclsh clamp_no_extresist.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once clamp_no_extresist.tcl clamp/bench/_layout.tcl {"ext2spice extresist on"} \
    {"ext2spice extresist off"} \
    {the clamp's R+C netlist written with 'ext2spice extresist off'}
