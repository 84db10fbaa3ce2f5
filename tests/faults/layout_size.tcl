# DELIBERATE TEST BUG (issue 21 item 3) -- a Magic Tcl edit script that
# tests/layout_stack.test runs (plant_layout, tests/common.tcl) on a COPY of
# a stack's drawn cell in the test's own build folder, never on the
# generator (layout/stack.tcl) or on a product's layout.  It mis-sizes one
# finger: the first (lowest) p+ stripe of a diode cut back to a fraction of
# its drawn length, its contact with it (0.07 um inside the new end, as
# drawn); the finger's Metal1 keeps its drawn length (one net, the anode).
# Caught by 'stackpad lvs' on the copy: netgen reports the property error
# (the diode's w, its fingers' sum) and the kit's KLayout LVS the diode's
# parameters (A, P, m), both naming the diode's schematic device.
#
#   inside Magic, the cell loaded, $info the generator's info
#   (<name>.layout.tcl) and argv: DIODE FRACTION (a key of the info's
#   fingers, e.g. F1_2; 0 < FRACTION < 1, e.g. 0.8); plant_layout saves the
#   cell and writes its GDS after it.
# The edit must find the diode, and leave no p+ past the new end of the
# stripe; otherwise it fails and nothing is written.
lassign $argv diode frac
if {![dict exists $info fingers $diode]} {
    error "no diode $diode in the generator's info (fingers: [dict keys [dict get $info fingers]])"
}
if {!([string is double -strict $frac] && $frac > 0 && $frac < 1)} { error "fraction '$frac': a number between 0 and 1" }
lassign [lindex [dict get $info fingers $diode pplus] 0] x1 y1 x2 y2
lassign [lindex [dict get $info fingers $diode m1p] 0] mx1 my1 mx2 my2
set xe [format %.3f [expr {round(($x1 + $frac*($x2 - $x1)) / 0.005) * 0.005}]]
set xc [expr {$xe - 0.07}]
# Magic erases a contact with the layers it joins: the stripe and the
# finger's Metal1 are painted back up to the new end and over the drawn
# length, the stripe then cut at the new end
box values ${xc}um ${y1}um ${x2}um ${y2}um
erase pdic
box values ${xc}um ${y1}um ${xe}um ${y2}um
paint pdiode
box values ${xc}um ${my1}um ${mx2}um ${my2}um
paint m1
box values ${xe}um ${y1}um ${x2}um ${y2}um
erase pdiode
select clear; select area
set left [lindex [what -list] 0]
select clear
foreach t {pdiode pdiodecont} {
    if {$t in $left} { error "$t left past x $xe um on $diode's first p+ stripe" }
}
puts "planted: $diode's first p+ stripe x $x1..$xe um (drawn $x1..$x2 um), y $y1..$y2 um"
