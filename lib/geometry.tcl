# geometry.tcl -- the one place where a stack diode's drawn geometry is derived
# from its description.  The netlist generator (device sizes, n-well junction)
# and the layout generator use these numbers, so LVS and simulation describe
# the same silicon.  All lengths in um.
#
# Cell of one stack diode (one n-well tub):
#   fingers x p+ stripes (finger_l wide, finger_w long), each flanked by n+
#   well-contact stripes; the tub is enclosed by the n-well.
#   pwb_gap (issue 44): an optional PWell:block ring of that width drawn
#   around the n-well, the gap between the tub and the p-well (the kit's
#   ddnwpsub parameter xd).  0 = none.  Its rules (SG13G2 layout rules, the
#   kit's KLayout deck): PWB.a width >= 0.62, PWB.b space >= 0.62, PWB.c space
#   to an unrelated NWell >= 0.62, PWB.e/f space to N+/P+ Activ in PWell >=
#   0.31 / 0.24 (0.62 inside ThickGateOx); the stack's slots and columns
#   move apart by twice the gap so that the p-well between two tubs keeps
#   its width.
# Rule values (SG13G2 design rules, 3.3 V devices):
#   NTAP_W  n+ well-contact stripe width           0.36
#   PN_SP   p+ to n+ active spacing (Act.b)        0.21 -> 0.30 used, keeps
#                                                   the junction edge off the tap
#   NW_ENC  n-well enclosure of active (NW.c/NW.d)  0.31 -> 0.62 used
#   EXT_Y   active extension beyond finger ends   0.50
namespace eval ::sp::geom {
    variable NTAP_W 0.36
    variable PN_SP  0.30
    variable NW_ENC 0.62
    variable EXT_Y  0.50
}

# finger pitch: p+ stripe + spacing + n+ stripe + spacing
proc ::sp::geom::pitch {finger_l} {
    variable NTAP_W; variable PN_SP
    return [expr {$finger_l + 2*$PN_SP + $NTAP_W}]
}

# Returns dict: wnw lnw anw pnw (n-well tub of one diode), ap pp (p+ area
# and perimeter of one diode) and xd (the PWell:block gap around the tub,
# gap; 0 = none).
proc ::sp::geom::diode {fingers finger_w finger_l {gap 0}} {
    variable NTAP_W; variable NW_ENC; variable EXT_Y; variable PN_SP
    set p [pitch $finger_l]
    # fingers p+ stripes, fingers+1 n+ stripes
    set wact [expr {$fingers*$p + $NTAP_W}]
    set wnw  [expr {$wact + 2*$NW_ENC}]
    set lnw  [expr {$finger_w + 2*$EXT_Y + 2*$NW_ENC}]
    set ap   [expr {$fingers*$finger_w*$finger_l}]
    set pp   [expr {$fingers*2.0*($finger_w+$finger_l)}]
    return [dict create wnw $wnw lnw $lnw anw [expr {$wnw*$lnw}] \
                pnw [expr {2.0*($wnw+$lnw)}] ap $ap pp $pp xd [expr {double($gap)}]]
}

# The PWell:block gap of stack dict d (0 when the description has none).
proc ::sp::geom::gap {d} {
    expr {[dict exists $d pwb_gap] ? double([dict get $d pwb_gap]) : 0.0}
}

# The tub's part of a simulation-view line: "wnw= lnw= anw= pnw=" and, with a
# gap, " xd=" (um), from geometry dict g.
proc ::sp::geom::tub_params {g} {
    set s [format "wnw=%.3f lnw=%.3f anw=%.3f pnw=%.3f" [dict get $g wnw] [dict get $g lnw] [dict get $g anw] [dict get $g pnw]]
    if {[dict get $g xd] > 0} { append s [format " xd=%.3f" [dict get $g xd]] }
    return $s
}
