# DELIBERATE TEST BUG (issue 21 item 2) -- a Magic Tcl script that
# tests/layout_stack.test runs inside Magic on a COPY of the drawn 4x4 in the
# test's own build folder, never on the generator or on the tree.  It removes
# the contacts of the guard ring's left side over a stretch centred half way
# up the side (the whole side between the corners' rows when LENGTH is
# "side"), and paints the ring's tap and Metal1 back over the stretch, so the
# ring stays closed and covered and only its contacts are gone there.  It
# saves the copy and writes its GDS again.  With the whole side the
# guard-ring check (layout/guardring.py) must fail on the ring's "contacts"
# item and name the stretch; with a stretch shorter than the contact pitch
# it is the test's case just inside the pitch, which the check must pass.
#
#   magic (in the copy's folder):  set argv {ROOT CELL LENGTH}; source ring_nocont.tcl
#   LENGTH  um of side without contacts, or "side"
# The ring: ::cf::ring, tests/fault_cell.tcl.
source [file join [lindex $argv 0] tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info args
lassign $args len
source [file join $root layout magic_util.tcl]
lassign [::cf::ring $info] x1 y1 x2 y2 w tap tapc
if {$len eq "side"} {
    set ya [expr {$y1 + $w}]
    set yb [expr {$y2 - $w}]
} else {
    set ym [expr {($y1 + $y2) / 2.0}]
    set ya [expr {$ym - $len / 2.0}]
    set yb [expr {$ym + $len / 2.0}]
}
::cf::erase_box $tapc $x1 $ya [expr {$x1 + $w}] $yb
::lay::r $tap $x1 $ya [expr {$x1 + $w}] $yb
::lay::r m1 $x1 $ya [expr {$x1 + $w}] $yb
::cf::done $cell "no contact on the ring's left side at y [::cf::snap $ya]..[::cf::snap $yb] um"
