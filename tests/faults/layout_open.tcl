# DELIBERATE TEST BUG (issue 21 item 3) -- a Magic Tcl edit script that
# tests/layout_stack.test runs (plant_layout, tests/common.tcl) on a COPY of
# a stack's drawn cell in the test's own build folder, never on the
# generator (layout/stack.tcl) or on a product's layout.  It opens one
# series node: every strap of the node is cut (its metals and vias erased
# over 1 um) in the gap between the two diodes it joins, so the cathode of
# the one and the anode of the other are two nets.  Caught by 'stackpad
# lvs' on the copy: netgen and the kit's KLayout LVS both fail, and both
# name the node (netgen's net mismatch, the kit's net mismatch).
#
#   inside Magic, the cell loaded, $info the generator's info
#   (<name>.layout.tcl) and argv: NODE (a series node of the info's fingers,
#   e.g. f1_1: the cathode of one diode, the anode of the next);
#   plant_layout saves the cell and writes its GDS after it.
# The edit must find the two diodes, a gap of more than 1 um between them
# and a strap of the node across it (and of no other net, within the
# diodes' x extent), and leave no metal or via of the straps in the cut;
# otherwise it fails and nothing is written.
lassign $argv node
set ends {}; set xs {}
foreach {name f} [dict get $info fingers] {
    if {[dict get $f cathode] eq $node || [dict get $f anode] eq $node} {
        # the diode's extent: its first and last n+ finger's metal
        lappend ends [list [lindex [dict get $f m1n] 0 1] [lindex [dict get $f m1n] end 3]]
        lappend xs [lindex [dict get $f m1n] 0 0] [lindex [dict get $f m1n] 0 2]
    }
}
set xs [lsort -real $xs]
if {[llength $ends] != 2} { error "node $node joins [llength $ends] diode(s) in the generator's info (expected 2)" }
set ends [lsort -real -index 0 $ends]
set g1 [lindex $ends 0 1]; set g2 [lindex $ends 1 0]
if {$g2 - $g1 <= 1.0} { error "the gap between the diodes of $node is [expr {$g2 - $g1}] um (more than 1 um needed)" }
set ym [format %.3f [expr {round(($g1 + $g2) / 0.01) * 0.005}]]
set y1 [expr {$ym - 0.5}]; set y2 [expr {$ym + 0.5}]
set cut 0
foreach s [dict get $info straps] {
    lassign $s sn sx1 sy1 sx2 sy2 l h
    if {$sy2 < $y1 || $sy1 > $y2 || $sx2 < [lindex $xs 0] || $sx1 > [lindex $xs end]} continue
    if {$sn ne $node} { error "strap of $sn at x $sx1..$sx2 runs through the gap of $node" }
    box values ${sx1}um ${y1}um ${sx2}um ${y2}um
    for {set m $l} {$m < $h} {incr m} { erase via$m }
    for {set m $l} {$m <= $h} {incr m} { erase m$m }
    select clear; select area
    set left [lsearch -all -inline -regexp [lindex [what -list] 0] {^(metal|via)}]
    select clear
    if {[llength $left]} { error "strap of $node at x $sx1..$sx2: [join $left {, }] left in the cut" }
    incr cut
}
if {!$cut} { error "no strap of $node through the gap (y $g1..$g2 um)" }
puts "planted: node $node open: $cut strap(s) cut at y $y1..$y2 um"
