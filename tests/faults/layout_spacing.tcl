# DELIBERATE TEST BUG (issue 21 item 3) -- a Magic Tcl edit script that
# tests/layout_stack.test and tests/cannot_run.test run (plant_layout,
# tests/common.tcl) on a COPY of a stack's drawn cell in the test's own
# build folder, never on the generator (layout/stack.tcl) or on a
# product's layout.  It draws a Metal1 spacing below the rule M1.b
# (0.18 um): the Metal1 of a diode's first (lowest) p+ finger widened up to
# GAP um from the Metal1 of the n+ finger above it, over the widest stretch
# of the finger that no strap of the diode's cathode net crosses (0.5 um
# clear of them, and so of their Metal1 pads on the n+ fingers).  Caught by
# 'stackpad drc' on the copy: the kit's full KLayout deck and Magic's deck
# both fail and name M1.b.
#
#   inside Magic, the cell loaded, $info the generator's info
#   (<name>.layout.tcl) and argv: DIODE GAP (a key of the info's fingers,
#   e.g. F1_2; GAP in um, e.g. 0.12); plant_layout saves the cell and
#   writes its GDS after it.
# The edit must find the diode, an n+ finger above its first p+ finger
# farther than GAP from it, and a stretch of at least 1 um; otherwise it
# fails and nothing is written.
lassign $argv diode gap
if {![dict exists $info fingers $diode]} {
    error "no diode $diode in the generator's info (fingers: [dict keys [dict get $info fingers]])"
}
set f [dict get $info fingers $diode]
lassign [lindex [dict get $f m1p] 0] px1 py1 px2 py2
# the n+ finger's metal right above the first p+ finger
set ny1 {}
foreach r [dict get $f m1n] {
    set y [lindex $r 1]
    if {$y >= $py2 && ($ny1 eq "" || $y < $ny1)} { set ny1 $y }
}
if {$ny1 eq "" || $ny1 - $gap <= $py2} { error "no n+ finger more than $gap um above $diode's first p+ finger" }
# the stretches of the finger clear of the cathode net's straps
set free [list [list $px1 $px2]]
foreach s [dict get $info straps] {
    lassign $s node sx1 sy1 sx2 sy2
    if {$node ne [dict get $f cathode] || $sy1 > $ny1 || $sy2 < $py1} continue
    set a [expr {$sx1 - 0.5}]; set b [expr {$sx2 + 0.5}]
    set next {}
    foreach iv $free {
        lassign $iv u v
        if {$a > $u} { lappend next [list $u [expr {min($v, $a)}]] }
        if {$b < $v} { lappend next [list [expr {max($u, $b)}] $v] }
    }
    set free [lmap iv $next {expr {[lindex $iv 1] > [lindex $iv 0] ? $iv : [continue]}}]
}
set best {}
foreach iv $free {
    if {$best eq "" || [lindex $iv 1] - [lindex $iv 0] > [lindex $best 1] - [lindex $best 0]} { set best $iv }
}
if {$best eq "" || [lindex $best 1] - [lindex $best 0] < 1.0} { error "no stretch of 1 um of $diode's first p+ finger clear of the straps of [dict get $f cathode]" }
lassign [lmap v $best {format %.3f [expr {round($v / 0.005) * 0.005}]}] x1 x2
set y2 [format %.3f [expr {$ny1 - $gap}]]
box values ${x1}um ${py2}um ${x2}um ${y2}um
paint m1
puts "planted: $diode's first p+ finger's Metal1 widened to y $y2 um, $gap um from the n+ finger's at y $ny1 um, over x $x1..$x2 um"
