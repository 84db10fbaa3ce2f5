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
# on VSS round the nMOS switch, 0.5 um wide); ::cf::ring, tests/fault_cell.tcl.
source [file join [lindex $argv 0] tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
lassign [::cf::ring $info] x1 y1 x2 y2 w tap tapc
set ym [expr {($y1 + $y2) / 2.0}]
foreach l [list $tapc $tap m1] { ::cf::erase_box $l $x1 [expr {$ym - 1.0}] [expr {$x1 + $w}] [expr {$ym + 1.0}] }
::cf::done $cell "a 2 um gap across the ring's left side at y [::cf::snap [expr {$ym - 1.0}]]..[::cf::snap [expr {$ym + 1.0}]] um"
