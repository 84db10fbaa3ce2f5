# DELIBERATE TEST BUG (issue 21 item 2) -- a Magic Tcl script that the
# guard-ring tests (tests/layout_stack.test on the 4x4, tests/clamp_layout.test
# on the clamp, tests/mux_layout.test on the mux slice) run inside Magic on a
# COPY of a drawn cell in the test's own build folder, never on a generator
# or on the tree.  It cuts a gap 2 um long across the left side of the
# cell's guard ring, half way up: the ring's tap, its contacts and its Metal1
# are erased over the side's whole width.  It saves the copy and writes its
# GDS again.  The guard-ring check (layout/guardring.py) must fail on the
# ring's "closed" item and name the gap's place.
#
#   magic (in the copy's folder):  set argv {ROOT CELL}; source ring_gap.tcl
# The ring comes from the generator's info in CELL.layout.tcl: a stack's
# `ring` and `ringw` (its p+ ring on SUB), the clamp's `mb_bbox` (the p+
# ring on VSS round MB, 0.5 um wide) or the mux slice's `pring` (its p+ ring
# on VSS round the nMOS switch, 0.5 um wide); tests/ring_where.tcl.
lassign $argv root cell
source [file join $root layout magic_util.tcl]
source [file join $root tests ring_where.tcl]
lassign [::ringfault::ring $cell] x1 y1 x2 y2 w tap tapc
load $cell
set ym [expr {($y1 + $y2) / 2.0}]
::lay::erase_r $tapc $x1 [expr {$ym - 1.0}] [expr {$x1 + $w}] [expr {$ym + 1.0}]
::lay::erase_r $tap $x1 [expr {$ym - 1.0}] [expr {$x1 + $w}] [expr {$ym + 1.0}]
::lay::erase_r m1 $x1 [expr {$ym - 1.0}] [expr {$x1 + $w}] [expr {$ym + 1.0}]
select top cell
save $cell
gds write $cell.gds
puts "planted: $cell, a 2 um gap across the ring's left side at y [::lay::snap [expr {$ym - 1.0}]]..[::lay::snap [expr {$ym + 1.0}]] um"
