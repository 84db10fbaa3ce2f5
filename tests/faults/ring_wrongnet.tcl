# DELIBERATE TEST BUG (issue 21 item 2) -- a Magic Tcl script that
# tests/layout_stack.test runs inside Magic on a COPY of the drawn 4x4 in the
# test's own build folder, never on the generator or on the tree.  It ties
# the stack's guard ring (SUB) to RET: a via stack Metal1..Metal5 on the
# ring's bottom side where the RET joint (TopMetal1) crosses it, Metal5 run
# down beside it over the RET plate and a TopVia1 there up into the plate's
# TopMetal1.  The ring is left closed and contacted.  It saves the copy and
# writes its GDS again.  The guard-ring check (layout/guardring.py) must fail
# on the ring's "net" item and name RET as the net it found.
#
#   magic (in the copy's folder):  set argv {ROOT CELL}; source ring_wrongnet.tcl
# The ring: ::cf::ring, tests/fault_cell.tcl; the RET plate and joint from
# the stack's info (plates ret, force: the joint is as wide as the force
# metal).
source [file join [lindex $argv 0] tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
source [file join $root layout magic_util.tcl]
lassign [::cf::ring $info] x1 y1 x2 y2 w tap tapc
lassign [dict get $info plates ret] px1 py1 px2 py2
set xc [expr {($px1 + $px2) / 2.0}]
if {$py2 > $y1 + 1e-6} { error "ring_wrongnet.tcl: the RET plate does not end below the ring" }
# Metal1..Metal5 with their vias on the ring's bottom side
::lay::mstack 1 5 [expr {$xc - 1.0}] $y1 [expr {$xc + 1.0}] [expr {$y1 + $w}]
# Metal5 on down over the RET plate, TopVia1 into its TopMetal1
::lay::mstack 5 6 [expr {$xc - 1.0}] [expr {$y1 - 2.0}] [expr {$xc + 1.0}] $y1
::cf::done $cell "the ring tied to RET at x [::cf::snap [expr {$xc - 1.0}]]..[::cf::snap [expr {$xc + 1.0}]] um"
