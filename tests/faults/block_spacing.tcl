# DELIBERATE TEST BUG (issue 45) -- a Magic Tcl edit script that the block
# layout tests run (plant_cell, tests/common.tcl) on a COPY of a drawn
# block's layout folder in the test's own build folder, never on a
# generator or on the tree.  It draws one metal spacing below its rule: a
# shape of one net widened over 1 um of its length up to GAP um (argument,
# e.g. 0.12) from the metal of its neighbour, found from the generator's
# info (CELL.layout.tcl):
#   clamp     N1's Metal3 track widened up towards N2's (rule M3.b, 0.21 um),
#             over the widest stretch of both clear of every Metal2 drop;
#             tests/clamp_layout.test clamp-layout-fault-spacing
#   central   the n-well ring's Metal1 (VDD) widened out towards the outer
#             p+ ring's (VSS) on their left side, half way between the two
#             lowest bridges of the stack's ring (M1.b, 0.18 um);
#             tests/clamp_layout.test central-layout-fault-spacing
#   dcpad     XDN's Metal2 (PAD) widened towards the inner tap's (VSS) half
#             way along the n+ stripe (M2.b, 0.21 um);
#             tests/dcpad_layout.test dcpad-layout-fault-spacing
#   sp_mux    the nMOS switch's middle A strap's Metal1 widened towards the
#             B strap right of it, across the finger's middle (M1.b);
#             tests/mux_layout.test mux-layout-fault-spacing
#   sp_scan8  the data line (Metal3 track 0) widened towards CLK (track 1)
#             half way along bit 3's stretch of q2 (M3.b);
#             tests/mux_layout.test scan-layout-fault-spacing
# Caught by the kit's full KLayout deck and by Magic's deck on the copy;
# the tests assert the rule each names.  The widened shape must not reach
# its neighbour and the space it takes must hold no metal of that layer;
# otherwise the script fails and nothing is written.
#
#   magic (in the copy's folder):  set argv {ROOT CELL GAP}; source block_spacing.tcl
lassign $argv root cell gap
if {!([string is double -strict $gap] && $gap > 0.01 && $gap < 0.3)} { error "GAP '$gap': a spacing in um (0.01..0.3)" }
source [file join $root tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
# paint layer on the box x1 y1 x2 y2 (the space the widened shape takes
# beyond its drawn edge), after checking that it holds nothing matching pat
proc widen {what layer pat x1 y1 x2 y2} {
    ::cf::clear $what $pat $x1 $y1 $x2 $y2
    ::cf::fill $layer $x1 $y1 $x2 $y2
}
switch -- $cell {
    clamp {
        lassign [::cf::track_pair $info N1 N2 1.0] a b xc
        lassign $a - ay1 - ay2
        lassign $b - by1
        if {$by1 - $ay2 <= $gap} { error "N1's and N2's tracks are [expr {$by1 - $ay2}] um apart" }
        set yn [expr {$by1 - $gap}]
        widen "above N1's track" m3 {^(metal3|via[23])$} [expr {$xc-0.5}] [expr {$ay2+0.005}] [expr {$xc+0.5}] $yn
        ::cf::fill m3 [expr {$xc-0.5}] $ay1 [expr {$xc+0.5}] $yn
        set what "N1's Metal3 track widened to y [::cf::snap $yn] um over x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um, $gap um from N2's at y $by1"
    }
    central {
        lassign [dict get $info pring] px1
        lassign [dict get $info nring] nx1
        set pe [expr {$px1 + [dict get $info pring_w]}]
        if {$nx1 - $pe <= $gap} { error "the rings are [expr {$nx1 - $pe}] um apart" }
        set br [lsort -real [dict get $info sub_bridges]]
        set yc [expr {([lindex $br 0] + [lindex $br 1])/2.0}]
        set xn [expr {$pe + $gap}]
        ::cf::fill m1 $xn [expr {$yc-0.5}] [expr {$nx1 + 0.5}] [expr {$yc+0.5}]
        set what "the n-well ring's Metal1 widened out to x [::cf::snap $xn] um over y [::cf::snap [expr {$yc-0.5}]]..[::cf::snap [expr {$yc+0.5}]] um, $gap um from the p+ ring's at x [::cf::snap $pe]"
    }
    dcpad {
        lassign [dict get $info xdn_metal] cx1 cy1 cx2 cy2
        lassign [dict get $info tap_bar] - ty1
        if {$ty1 - $cy2 <= $gap} { error "XDN's column and the inner tap's metal are [expr {$ty1 - $cy2}] um apart" }
        set xc [expr {($cx1 + $cx2)/2.0}]
        set yn [expr {$ty1 - $gap}]
        widen "above XDN's column" m2 {^(metal2|via[12])$} [expr {$xc-0.5}] [expr {$cy2+0.005}] [expr {$xc+0.5}] $yn
        ::cf::fill m2 [expr {$xc-0.5}] $cy1 [expr {$xc+0.5}] $yn
        set what "XDN's Metal2 widened to y [::cf::snap $yn] um over x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um, $gap um from the inner tap's at y $ty1"
    }
    sp_mux {
        lassign [::cf::mux_pair $info] a b hw ym
        if {($b - $hw) - ($a + $hw) <= $gap} { error "the nMOS's A strap at x $a and its B strap at x $b are closer than $gap um" }
        set xn [expr {$b - $hw - $gap}]
        widen "right of the A strap" m1 {^(metal1|via1)$} [expr {$a+$hw+0.005}] [expr {$ym-0.5}] $xn [expr {$ym+0.5}]
        ::cf::fill m1 [expr {$a-$hw}] [expr {$ym-0.5}] $xn [expr {$ym+0.5}]
        set what "the nMOS's A strap at x [::cf::snap $a] widened to x [::cf::snap $xn] um over y [::cf::snap [expr {$ym-0.5}]]..[::cf::snap [expr {$ym+0.5}]] um, $gap um from its B strap at x [::cf::snap $b]"
    }
    sp_scan8 {
        set seg [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $info routes] q2] 3]
        if {$seg eq "" || [lindex $seg 2] != 0} { error "no route of q2 on track 0 in bit 3" }
        lassign $seg - - - lo hi
        set t0 [dict get $info track0]; set tp [dict get $info tpitch]
        set ya [expr {$t0 + 0.13}]; set yb [expr {$t0 + $tp - 0.13}]
        if {$yb - $ya <= $gap} { error "tracks 0 and 1 are [expr {$yb - $ya}] um apart" }
        set xc [expr {($lo + $hi)/2.0}]
        if {$hi - $lo < 1.5} { error "bit 3's stretch of q2 is [expr {$hi - $lo}] um long" }
        set yn [expr {$yb - $gap}]
        widen "above the data line" m3 {^(metal3|via[23])$} [expr {$xc-0.5}] [expr {$ya+0.005}] [expr {$xc+0.5}] $yn
        ::cf::fill m3 [expr {$xc-0.5}] [expr {$t0-0.13}] [expr {$xc+0.5}] $yn
        set what "the data line q2 (track 0) widened to y [::cf::snap $yn] um over x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um, $gap um from CLK's track at y [::cf::snap $yb]"
    }
    default { error "block_spacing.tcl: no spacing cut for cell $cell (clamp, central, dcpad, sp_mux, sp_scan8)" }
}
::cf::done $cell $what
