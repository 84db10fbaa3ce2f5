# DELIBERATE TEST BUG (issue 45) -- a Magic Tcl edit script that the block
# layout tests run (plant_cell, tests/common.tcl) on a COPY of a drawn
# block's layout folder in the test's own build folder, never on a
# generator or on the tree.  It shorts two nets of the block with one bar
# of metal, found from the generator's info (CELL.layout.tcl):
#   clamp    a Metal3 bar from the track of N2 to the track of G (the
#            trigger's last inverter MP3/MN3, its input to its output), over
#            the widest stretch of both tracks clear of every Metal2 drop;
#            tests/clamp_layout.test clamp-layout-fault-short
#   central  a Metal1 bar across the gap between the n-well ring (VDD) and
#            the outer p+ ring (VSS) on their left side, half way between
#            the two lowest Metal2 bridges of the stack's ring;
#            tests/clamp_layout.test central-layout-fault-short
#   dcpad    a Metal2 bar from XDN's metal column (PAD) to the inner tap's
#            metal (VSS) half way along the n+ stripe: XDN shorted;
#            tests/dcpad_layout.test dcpad-layout-fault-short
#   sp_mux   a Metal1 bar across the middle of the nMOS switch's fingers
#            from its middle A strap to the B strap right of it: A and B
#            shorted; tests/mux_layout.test mux-layout-fault-short
# Caught by 'stackpad lvs BLOCK' on the copy: netgen's and the kit's LVS
# both fail; the tests assert the lines each tool writes.  The bar must
# span the two nets' metal and nothing else in between; otherwise the
# script fails and nothing is written.
#
#   magic (in the copy's folder):  set argv {ROOT CELL}; source block_short.tcl
source [file join [lindex $argv 0] tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
switch -- $cell {
    clamp {
        lassign [::cf::track_pair $info N2 G 0.4] a b xc
        lassign $a - ay1 - ay2
        lassign $b - by1 - by2
        ::cf::clear "between N2's and G's tracks" {^(metal3|via[23])$} [expr {$xc-0.2}] [expr {$ay2+0.01}] [expr {$xc+0.2}] [expr {$by1-0.01}]
        ::cf::fill m3 [expr {$xc-0.2}] $ay1 [expr {$xc+0.2}] $by2
        set what "a Metal3 bar x [::cf::snap [expr {$xc-0.2}]]..[::cf::snap [expr {$xc+0.2}]] um from N2's track (y $ay1) to G's (y $by2)"
    }
    central {
        lassign [dict get $info pring] px1 py1 px2 py2
        lassign [dict get $info nring] nx1 ny1 nx2 ny2
        set pw [dict get $info pring_w]
        if {$nx1 - ($px1 + $pw) <= 0.5} { error "no gap between the p+ ring and the n-well ring" }
        set br [lsort -real [dict get $info sub_bridges]]
        set yc [expr {([lindex $br 0] + [lindex $br 1])/2.0}]
        ::cf::fill m1 [expr {$px1 + $pw/2.0}] [expr {$yc-0.5}] [expr {$nx1 + 0.5}] [expr {$yc+0.5}]
        set what "a Metal1 bar x [::cf::snap [expr {$px1 + $pw/2.0}]]..[::cf::snap [expr {$nx1 + 0.5}]] um, y [::cf::snap [expr {$yc-0.5}]]..[::cf::snap [expr {$yc+0.5}]] um from the p+ ring (VSS) to the n-well ring (VDD)"
    }
    dcpad {
        lassign [dict get $info xdn_metal] cx1 cy1 cx2 cy2
        lassign [dict get $info tap_bar] tx1 ty1 tx2 ty2
        if {$ty1 - $cy2 <= 0.3} { error "no gap between XDN's column and the inner tap's metal" }
        set xc [expr {($cx1 + $cx2)/2.0}]
        ::cf::clear "between XDN's column and the inner tap" {^(metal2|via[12])$} [expr {$xc-0.5}] [expr {$cy2+0.01}] [expr {$xc+0.5}] [expr {$ty1-0.01}]
        ::cf::fill m2 [expr {$xc-0.5}] [expr {$cy2-0.2}] [expr {$xc+0.5}] [expr {$ty1+0.2}]
        set what "a Metal2 bar x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um from XDN's column (PAD, y [::cf::snap $cy2]) to the inner tap's metal (VSS, y [::cf::snap $ty1])"
    }
    sp_mux {
        lassign [::cf::mux_pair $info] a b hw ym
        ::cf::clear "between the A and B straps" {^(metal1|via1)$} [expr {$a+$hw+0.01}] [expr {$ym-0.25}] [expr {$b-$hw-0.01}] [expr {$ym+0.25}]
        ::cf::fill m1 [expr {$a-$hw}] [expr {$ym-0.25}] [expr {$b+$hw}] [expr {$ym+0.25}]
        set what "a Metal1 bar x [::cf::snap [expr {$a-$hw}]]..[::cf::snap [expr {$b+$hw}]] um, y [::cf::snap [expr {$ym-0.25}]]..[::cf::snap [expr {$ym+0.25}]] um from the nMOS's A strap at x [::cf::snap $a] to its B strap at x [::cf::snap $b]"
    }
    default { error "block_short.tcl: no short for cell $cell (clamp, central, dcpad, sp_mux)" }
}
::cf::done $cell $what
