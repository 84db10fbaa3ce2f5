# DELIBERATE TEST BUG (issues 31, 45) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's central block generator (layout/central.tcl)
# draws none of the Metal2 bridges from the stack's guard ring (SUB) to the
# outer p+ ring (VSS): the ring's tie to VSS is open.  netgen cannot see it
# (Magic extracts one substrate node); the kit's LVS must fail on the
# ring's substrate tie and the stack's SUB.
#
#   tclsh central_nosub.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once central_nosub.tcl layout/central.tcl "    foreach f \{0.2 0.4 0.6 0.8\} \{" "    foreach f \{\} \{" \
    {no Metal2 bridge from the stack's ring to the outer p+ ring}
