# DELIBERATE TEST BUG (issue 21 item 3) -- a Magic Tcl edit script that
# tests/layout_stack.test runs (plant_layout, tests/common.tcl) on a COPY of
# a stack's drawn cell in the test's own build folder, never on the
# generator (layout/stack.tcl) or on a product's layout.  It shorts one
# series diode: a bar on the straps' lowest metal across the middle of the
# diode, over its anode straps and its cathode straps, so that anode and
# cathode are one net.  Caught by 'stackpad lvs' on the copy: netgen and
# the kit's KLayout LVS both fail, and each names the diode
# (::sp::layout::diode_census: shorted in Magic's layout netlist, missing
# in the kit's).
#
#   inside Magic, the cell loaded, $info the generator's info
#   (<name>.layout.tcl) and argv: DIODE (a key of the info's fingers, e.g.
#   F1_2); plant_layout saves the cell and writes its GDS after it.
# The edit must find the diode and straps of both its nets across its
# middle, and no strap of another net there; otherwise it fails and
# nothing is written.
lassign $argv diode
if {![dict exists $info fingers $diode]} {
    error "no diode $diode in the generator's info (fingers: [dict keys [dict get $info fingers]])"
}
set f [dict get $info fingers $diode]
# the diode's middle: halfway between its first and last n+ finger's metal
set ym [format %.3f [expr {round(([lindex [dict get $f m1n] 0 1] + [lindex [dict get $f m1n] end 3]) / 0.01) * 0.005}]]
set y1 [expr {$ym - 0.5}]; set y2 [expr {$ym + 0.5}]
set nets [list [dict get $f anode] [dict get $f cathode]]
set xs {}; set lo 0; set n [dict create]
foreach s [dict get $info straps] {
    lassign $s node sx1 sy1 sx2 sy2 l h
    if {$sy1 > $y1 || $sy2 < $y2 || $sx2 < [lindex [dict get $f pplus] 0 0] || $sx1 > [lindex [dict get $f pplus] 0 2]} continue
    if {$node ni $nets} { error "strap of $node at x $sx1..$sx2 crosses $diode's middle" }
    lappend xs $sx1 $sx2
    set lo [expr {max($lo, $l)}]
    dict incr n $node
}
foreach net $nets {
    if {![dict exists $n $net]} { error "no strap of $net across $diode's middle (y $ym um)" }
}
set xs [lsort -real $xs]
box values [lindex $xs 0]um ${y1}um [lindex $xs end]um ${y2}um
paint m$lo
puts "planted: $diode shorted: a Metal$lo bar x [lindex $xs 0]..[lindex $xs end] um, y $y1..$y2 um, over the straps of [join $nets { and }]"
