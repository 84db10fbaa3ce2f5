# DELIBERATE TEST BUG (issues 7, 45) -- an edit script that
# tests/scan_fault.test applies to a COPY of the source tree, never to the
# tree itself.  The copy's register generator (scan/magic/register.tcl)
# draws a Metal3 bar from the data line of bit 3 (track 0) to its neighbour
# track 1 (CLK): scan_layout's LVS must fail, and the pattern test on the
# extracted view of that layout must fail.
#
#   tclsh scan_short_data.tcl COPYROOT
#
# The edit must match exactly once (tests/fault_edit.tcl); otherwise the
# script fails and writes nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] fault_edit.tcl]
edit_once scan_short_data.tcl scan/magic/register.tcl "    select top cell\n    set bb \[box values\]" \
    "    set xs \[expr {3*\$W + 1.0}\]\n    ::mxl::r m3 \$xs \[::mxl::ty 0\] \[expr {\$xs+0.3}\] \[::mxl::ty 1\]\n    select top cell\n    set bb \[box values\]" \
    {a Metal3 bar from bit 3's data line to CLK}
