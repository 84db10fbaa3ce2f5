# stack.tcl -- Magic Tcl generator of a diode stack cell from its description.
#
# Run inside Magic by the driver ('tclsh stackpad layout STACK', see
# lib/layout.tcl).  The drawn diode geometry comes from lib/geometry.tcl
# (::sp::geom), the one place where a stack diode's geometry is derived:
# pitch, n+ stripe width, p+/n+ spacing, n-well enclosure and n+ extension
# are read from there, and the extracted view takes the tub size from there.
#
# Cell plan (x right, y up):
#   * one column per string: F1, B1, F2, B2 ... left to right.  Forward
#     diode j sits in slot j counted from the top, backward diode j in slot
#     N-1-j, so both strings start/end at the stack top node (TOP = SENSE
#     net) at the top of the cell and at RET at the bottom.
#   * a diode: 'fingers' horizontal p+ stripes (finger_w long in x, finger_l
#     high in y) between fingers+1 n+ well-contact stripes, one n-well tub.
#     Magic extracts each p+ stripe as dpantenna w = its x extent =
#     finger_w, l = finger_l: the schematic's sizes.
#   * Metal1 fingers on every p+ and n+ stripe (narrow: their sidewall
#     capacitance is anode-cathode capacitance that adds to the diode's).
#   * vertical straps (Metal3..Mtop, Metal2 pads at their own crossings)
#     cross the fingers at 2*ns positions, alternating between the two sets
#     P0 and P1; diode j's anode straps sit at P(j mod 2), its cathode straps
#     at P(j+1 mod 2).  A strap therefore runs through two neighbouring
#     diodes: it collects the cathode current of diode j (vias on its n+
#     fingers) and feeds the anode of diode j+1 (vias on its p+ fingers).
#     The series node is that set of straps; no lateral bus.
#   * string ends: the terminal straps run past the column end into a strip
#     (the straps' top metal..TopMetal1, via farms, 3 um wide, 0.5 um from
#     the n-wells) across all columns: TOP strip at the top, RET strip at
#     the bottom.
#   * PAD: plate (TopMetal1 + TopMetal2, pin on TopMetal2) above the TOP
#     strip, joined by the force metal, a TopMetal1 strap marked as metal
#     resistor (rm6) and drawn as the schematic's Rforce (RFORCE / 18 mOhm/sq
#     squares): that marker is where the PAD and SENSE nets part in LVS.
#     SENSE: TopMetal1 tap from the TOP strip's left end to the cell's left
#     edge.  RET: plate below the RET strip.  SUB: the guard ring.
#   * guard ring: closed p+ substrate-tap ring (contacts + Metal1) around
#     everything, tied to SUB; drawn as Magic's ptap (the kit's substrate
#     tie ptap1: GDS Substrate 40/0 over the tap, labelled sub! by the GDS
#     step ::sp::kitlvs::tie_labels), so the kit's LVS sees the ring as a
#     device between the SUB metal and the substrate (docs/layout.md).
#
# Metal sizing for the 2 kV HBM peak current (1500 ohm: I = 1.333 A) with
# the current split over 'parallel' strings: see ::lay::stack::rules.

namespace eval ::lay::stack {
    # --- HBM current and the current-density rule used for ESD sizing ---
    # I_HBM = 2000 V / 1500 ohm.  ESD rule (assumption, stated in
    # docs/layout.md): metal lines carry at most 0.2 A/um^2 of cross-section
    # (20 MA/cm^2, about 1/3 of the ~60 MA/cm^2 at which AlCu lines open under
    # 100 ns pulses); contacts and vias at most 50x the kit's DC limit
    # (SG13G2 process spec rev 1.2 section 2.15: Cont 0.3 mA, Via1-4 0.4 mA,
    # TopVia1 1.4 mA, TopVia2 10 mA).
    variable I_HBM [expr {2000.0/1500.0}]
    variable J_ESD 0.2
    variable I_CNT 0.015
    variable I_VIA 0.020
    variable I_TV1 0.070
    variable I_TV2 0.500
    # cell-level dimensions (um)
    variable NW_SP    1.80   ;# n-well to n-well, different nets (NW.b1)
    variable W1_MIN   0.26   ;# Metal1 finger: contact 0.16 + 2 x 0.05
    variable W1_MAX   0.87   ;# Metal1 finger: keeps M1.e 0.24 to the next finger
    variable END_GAP  0.50   ;# column end (n-well) to the TOP/RET strip (metal only)
    variable BAR      3.00   ;# TOP/RET strip width (the straps' top metal..TopMetal1)
    variable RING_GAP 1.50   ;# inner guard-ring edge to anything inside
    variable RING_W   0.80   ;# guard-ring active width
    variable PLATE   10.00   ;# PAD/RET TopMetal2 plate
    # force metal: width and length from lib/netlist.tcl (FORCE_W, force_l)
    variable TAP_W    2.00   ;# SENSE tap (TopMetal1, >= TM1.a 1.64)
}

# Metal sizing.  Returns a dict: ns (straps per set), w1 (Metal1 finger
# width), top (straps on Metal3..Mtop), ws (strap width), nvia (Via1 per
# strap-finger crossing needed), the currents, cest (estimated
# anode-cathode coupling of one diode, fF), rvia (estimated crossing-via R
# per diode, ohm) and cost = series x rvia + 0.028 ohm/fF x cest, the
# figure of merit of issue 15 that the choice minimises among the plans
# that carry the HBM current (every metal at most J_ESD, every via at most
# I_VIA): Metal1 finger width from the current of half a strap interval,
# strap width from the strap current, widened in steps of one via pitch
# for more cuts per crossing.
# The current each part of a stack's wiring carries and the strap options
# that carry it (the part both strap plans share): returns {S options}, S a
# dict of P (finger pitch) nf fw (the smaller string's fingers and width) H
# (diode height) istr ifin (HBM current per string and finger) and options,
# for each strap-to-strap clearance sreq (1.0, 0.4, 0.24 um, tried in that
# order), the list of {ns pitch w1 is nvia tops}: ns straps per set with
# their pitch, the Metal1 finger width w1 for half a strap interval's
# current, the strap current is, the Via1 cuts per crossing it needs, and
# tops the strap stacks Metal3..Mtop {top t wsmin} (thickness, the width
# the current needs) whose strap fits the pitch.
proc ::lay::stack::options {d} {
    variable I_HBM; variable J_ESD; variable I_VIA; variable W1_MIN; variable W1_MAX
    set P   [::sp::geom::pitch [dict get $d finger_l]]
    set nf  [expr {min([dict get $d fingers], [dict get $d fingers_bwd])}]
    set fw  [expr {min([dict get $d finger_w], [dict get $d finger_w_bwd])}]
    set H   [expr {$nf*$P + $::sp::geom::NTAP_W}]
    set istr [expr {$I_HBM / [dict get $d parallel]}]
    set ifin [expr {$istr / $nf}]
    set t1 [lindex $::lay::THICK 1]
    set opts {}
    foreach sreq {1.0 0.4 0.24} {
        set os {}
        for {set ns 1} {$ns <= 32} {incr ns} {
            set pitch [expr {$fw / (2.0*$ns)}]
            # M1 finger: carries the current of half a strap interval
            set w1 [expr {max($W1_MIN, ceil($ifin/(2.0*$ns)/($t1*$J_ESD)/0.01)*0.01)}]
            if {$w1 > $W1_MAX} continue
            set is [expr {$istr / $ns}]
            set nvia [expr {int(ceil($ifin/$ns/$I_VIA - 1e-9))}]
            set tops {}
            for {set top 4} {$top <= 5} {incr top} {
                set t 0.0
                for {set m 3} {$m <= $top} {incr m} { set t [expr {$t + [lindex $::lay::THICK $m]}] }
                set wsmin [expr {max(0.6, ceil($is/($J_ESD*$t)/0.01)*0.01)}]
                if {$wsmin + $sreq > $pitch} continue
                lappend tops [list $top $t $wsmin]
            }
            lappend os [list $ns $pitch $w1 $is $nvia $tops]
        }
        lappend opts $sreq $os
    }
    return [list [dict create P $P nf $nf fw $fw H $H istr $istr ifin $ifin] $opts]
}

proc ::lay::stack::rules {d} {
    lassign [options $d] S opts
    dict with S {}
    # ohm per fF of the figure of merit (the stack's wire_weight; 0.028 from
    # the schematic study of the 4x4: hbm_peak margin against cpad_2g4 margin)
    set wgt [expr {[dict exists $d wire_weight] ? [dict get $d wire_weight] : 0.028}]
    set best {}
    foreach {sreq os} $opts {
        foreach o $os {
            lassign $o ns pitch w1 is nvia tops
            foreach tp $tops {
                lassign $tp top t wsmin
                # wider straps than the current needs: more vias per crossing
                # (less R), more coupling; the figure of merit picks
                for {set k 0} {$k <= 6} {incr k} {
                set ws [expr {$wsmin + 0.41*$k}]
                if {$ws + $sreq > $pitch} break
                # Via1 that fit across the strap (0.19 + 0.22 pitch, 0.05 enclosure)
                set nfit [expr {int(floor(($ws - 0.1 + 0.22)/0.41))}]
                if {$nfit < $nvia} continue
                # figure of merit (issue 15): wiring R per string + 0.028
                # ohm/fF x anode-cathode C per diode, both estimated here
                # from the kit's extraction tables (ihp-sg13g2-extract.tech,
                # aF/um and aF/um^2; Via1/Via2 9 ohm per cut) and calibrated
                # on Magic's extraction of the 4x4 (docs/layout.md):
                #  * Metal1 fingers: sidewall 28.735/(s-0.057) + ~13 aF/um of
                #    fringe to the diffusions, both sides of every p+ finger;
                #  * straps over the other net's fingers: their Metal1 edges
                #    fringing up (17.3 aF/um) and the overlap (23.1 aF/um^2);
                #  * neighbouring straps of the two sets over a diode:
                #    Metal3/Metal4 sidewall 37.7/(g-0.045) aF/um per layer;
                #  * vias: one row of cuts per crossing, Via1 + Via2.
                set gap1 [expr {($P/2.0) - $w1}]
                set cm1 [expr {2*$nf*$fw*(28.735/($gap1 - 0.057) + 13.0)}]
                set cx  [expr {2*$ns*($nf+0.5)*$ws*(2*17.349 + 23.122*$w1)}]
                set g   [expr {$pitch - $ws}]
                set csd [expr {(2*$ns-1)*$H*($top-2)*37.679/($g - 0.045)}]
                #  * rows of vias per crossing (1 or 2): the Metal1 pad under
                #    two rows (0.67 um) comes closer to the other net's
                #    fingers along the strap's width.
                set nvr [expr {int(floor(($ws - 0.11 + 0.22)/0.41))}]
                foreach rows {1 2} {
                    set hp1 [expr {$rows*0.19 + ($rows-1)*0.22 + 0.07}]
                    set cpad 0.0
                    if {$hp1 > $w1} {
                        set gp [expr {$P/2.0 - $hp1/2.0 - $w1/2.0}]
                        set cpad [expr {2*$ns*($nf+0.5)*2*$ws*(28.735/($gp - 0.057) - 28.735/($gap1 - 0.057))}]
                    }
                    set rvia [expr {2*2*9.0/($nf*$ns*$nvr*$rows)}]
                    set N [expr {[dict exists $d series] ? [dict get $d series] : 1}]
                    set cest [expr {($cm1 + $cx + $csd + $cpad)/1000.0}]
                    set cost [expr {$N*$rvia + $wgt*$cest}]
                    if {$best eq "" || $cost < [dict get $best cost]} {
                        set best [dict create ns $ns w1 $w1 top $top ws $ws nvia $nvia rows $rows \
                            istring $istr ifinger $ifin istrap $is pitch $P cost $cost \
                            tstrap $t cest $cest rvia $rvia]
                    }
                }
                }
                break
            }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {
        return -code error "no strap plan carries [format %.3f $ifin] A per finger of [format %.2f $fw] um (fingers $nf, parallel [dict get $d parallel]): use more fingers or longer fingers"
    }
    return $best
}

# The strap plan before issue 15 (kept for the DC pad's XDP, which has no
# capacitance budget and whose drawing and figures docs/layout.md records):
# the fewest-coupling plan that carries the current, straps as narrow as the
# current allows, one via row.  Same dict keys as ::lay::stack::rules.
proc ::lay::stack::rules_coupling {d} {
    lassign [options $d] S opts
    dict with S {}
    set best {}
    foreach {sreq os} $opts {
        foreach o $os {
            lassign $o ns pitch w1 is nvia tops
            foreach tp $tops {
                lassign $tp top t ws
                # Via1 that fit across the strap (0.19 + 0.22 pitch, 0.05 enclosure)
                set nfit [expr {int(floor(($ws - 0.1 + 0.22)/0.41))}]
                if {$nfit < $nvia} continue
                # estimated coupling per diode (kit sidewall coefficients, aF)
                set cm1 [expr {2*$nf*$fw*28.735/(($P/2.0) - $w1 - 0.057)}]
                set cst [expr {(2*$ns-1)*2*$H*($top-2)*40.98/($pitch - $ws - 0.033)
                               + 2*$ns*($nf+0.5)*$ws*$w1*23.1}]
                set cost [expr {$cm1 + $cst}]
                if {$best eq "" || $cost < [dict get $best cost]} {
                    set best [dict create ns $ns w1 $w1 top $top ws $ws nvia $nvia \
                        istring $istr ifinger $ifin istrap $is pitch $P cost $cost \
                        tstrap $t]
                }
                break
            }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {
        return -code error "no strap plan carries [format %.3f $ifin] A per finger of [format %.2f $fw] um (fingers $nf, parallel [dict get $d parallel]): use more fingers or longer fingers"
    }
    return $best
}

# x positions (local, from the p+ stripe start) of strap set s (0 or 1)
proc ::lay::stack::pos {fw ns s} {
    set out {}
    for {set i $s} {$i < 2*$ns} {incr i 2} {
        lappend out [expr {($i + 0.5) * $fw / (2.0*$ns)}]
    }
    return $out
}

# One diode: active region from (ox, oy), nf fingers of width fw (x) and
# length fl (y).  Draws the n-well tub (labelled tubnet), with gap > 0 a
# PWell:block ring of that width around it (issue 44: Magic's pblock, GDS
# 46/21; painted first, the n-well over it keeps its own area), the stripes,
# their contacts and the Metal1 fingers.  Returns the y centres of the n+
# and p+ stripes and the drawn rectangles {x1 y1 x2 y2} (um, snapped as
# painted, bottom to top) of the p+ stripes and of the Metal1 fingers on the
# p+ and on the n+ stripes: {nplus pplus {pplus RECTS m1p RECTS m1n RECTS}}.
proc ::lay::stack::diode {ox oy nf fw fl R tubnet {gap 0}} {
    set NT $::sp::geom::NTAP_W
    set SP $::sp::geom::PN_SP
    set EX $::sp::geom::EXT_Y
    set NE $::sp::geom::NW_ENC
    set P  [::sp::geom::pitch $fl]
    set H  [expr {$nf*$P + $NT}]
    set w1 [dict get $R w1]
    if {$gap > 0} {
        ::lay::r pblock [expr {$ox-$EX-$NE-$gap}] [expr {$oy-$NE-$gap}] [expr {$ox+$fw+$EX+$NE+$gap}] [expr {$oy+$H+$NE+$gap}]
    }
    ::lay::r nwell [expr {$ox-$EX-$NE}] [expr {$oy-$NE}] [expr {$ox+$fw+$EX+$NE}] [expr {$oy+$H+$NE}]
    if {$tubnet ne ""} {
        ::lay::netlabel $tubnet nwell [expr {$ox-$EX-$NE+0.1}] [expr {$oy-$NE+0.1}] [expr {$ox-$EX-$NE+0.2}] [expr {$oy-$NE+0.2}]
    }
    set yn {}; set yp {}
    set rects [dict create pplus {} m1p {} m1n {}]
    for {set i 0} {$i <= $nf} {incr i} {
        set y0 [expr {$oy + $i*$P}]
        set y1 [expr {$y0 + $NT}]
        set yc [expr {($y0+$y1)/2.0}]
        lappend yn $yc
        ::lay::r nsd [expr {$ox-$EX}] $y0 [expr {$ox+$fw+$EX}] $y1
        ::lay::r nsc [expr {$ox-$EX+0.07}] [expr {$y0+0.07}] [expr {$ox+$fw+$EX-0.07}] [expr {$y1-0.07}]
        ::lay::r m1 [expr {$ox-$EX+0.02}] [expr {$yc-$w1/2.0}] [expr {$ox+$fw+$EX-0.02}] [expr {$yc+$w1/2.0}]
        dict lappend rects m1n [lrange [lindex $::lay::painted end] 1 end]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set y0 [expr {$oy + $i*$P + $NT + $SP}]
        set y1 [expr {$y0 + $fl}]
        set yc [expr {($y0+$y1)/2.0}]
        lappend yp $yc
        ::lay::r pdiode $ox $y0 [expr {$ox+$fw}] $y1
        dict lappend rects pplus [lrange [lindex $::lay::painted end] 1 end]
        # contact tile inside the stripe (0.07) and the finger's metal (0.05)
        set hc [expr {min($fl/2.0 - 0.07, $w1/2.0 - 0.05)}]
        ::lay::r pdic [expr {$ox+0.07}] [expr {$yc-$hc}] [expr {$ox+$fw-0.07}] [expr {$yc+$hc}]
        ::lay::r m1 [expr {$ox+0.02}] [expr {$yc-$w1/2.0}] [expr {$ox+$fw-0.02}] [expr {$yc+$w1/2.0}]
        dict lappend rects m1p [lrange [lindex $::lay::painted end] 1 end]
    }
    return [list $yn $yp $rects]
}

# A vertical strap at global x centre xc from y1 to y2 on Metal3..Mtop with
# the vias between them.  At its crossings with the Metal1 fingers of its own
# net (centred at ys) a Metal2 pad joins finger and strap (Via1 + Via2, one
# row each).  The strap starts at Metal3, not Metal2: Metal2-over-Metal1
# (67 aF/um^2 in the kit's extraction table) at the crossings with the other
# net's fingers would add to the diode's capacitance; Metal3-over-Metal1 is
# 23 aF/um^2.
proc ::lay::stack::strap {xc y1 y2 R ys} {
    set ws [dict get $R ws]
    set x1 [expr {$xc - $ws/2.0}]
    set x2 [expr {$xc + $ws/2.0}]
    set sbot 3; if {[dict exists $R sbot]} { set sbot [dict get $R sbot] }
    set rows 1; if {[dict exists $R rows]} { set rows [dict get $R rows] }
    # via tile height: rows of 0.19 um cuts at 0.22 um spacing + the 5 nm border
    set hp [expr {$rows*0.19 + ($rows-1)*0.22 + 0.01}]
    if {[dict exists $R w1pad]} { set hp [expr {[dict get $R w1pad] - 0.06}] }
    set w1 [dict get $R w1]
    ::lay::mstack $sbot [dict get $R top] $x1 $y1 $x2 $y2
    # where the extraction copy cuts the strap's via arrays (::lay::stack::viacut)
    set yy [lsort -real $ys]
    for {set i 1} {$i < [llength $yy]} {incr i} {
        viacut $x1 [expr {([lindex $yy $i-1] + [lindex $yy $i])/2.0}] $x2 $sbot [dict get $R top] x
    }
    set ya [expr {[llength $yy] ? [lindex $yy 0] : $y2}]
    set yb [expr {[llength $yy] ? [lindex $yy end] : $y2}]
    for {set y [expr {$ya - 2.0}]} {$y > $y1 + 0.5} {set y [expr {$y - 2.0}]} { viacut $x1 $y $x2 $sbot [dict get $R top] x }
    for {set y [expr {$yb + 2.0}]} {$y < $y2 - 0.5} {set y [expr {$y + 2.0}]} { viacut $x1 $y $x2 $sbot [dict get $R top] x }
    foreach y $ys {
        if {$hp + 0.06 > $w1 + 1e-9} {
            ::lay::r m1 $x1 [expr {$y-$hp/2.0-0.03}] $x2 [expr {$y+$hp/2.0+0.03}]
        }
        if {$sbot == 3} {
            ::lay::r m2 $x1 [expr {$y-$hp/2.0-0.05}] $x2 [expr {$y+$hp/2.0+0.05}]
        }
        ::lay::r via1 [expr {$x1+0.05}] [expr {$y-$hp/2.0}] [expr {$x2-0.05}] [expr {$y+$hp/2.0}]
        if {$sbot == 3} {
            ::lay::r via2 [expr {$x1+0.05}] [expr {$y-$hp/2.0}] [expr {$x2-0.05}] [expr {$y+$hp/2.0}]
        }
    }
}

# A cut through the via arrays of a metal stack (metals lo..hi), 10 nm wide,
# across it at a (dir x: the cut runs along x from a1 to a2 at y = b; dir y:
# along y from a1 to a2 at x = b).  Not drawn: recorded for the extraction
# copy (info key viacuts, ::sp::layout::pex).  Magic's R extraction joins
# the metals of one via area at one point, its centre: a strap's or strip's
# stacked metals would then share its current only there.  Cut into pieces
# about 2 um long, they are joined along their length.
proc ::lay::stack::viacut {a1 b a2 lo hi dir} {
    variable VIACUTS
    if {$hi <= $lo} return
    set b1 [::lay::snap [expr {$b - 0.005}]]
    set b2 [::lay::snap [expr {$b1 + 0.01}]]
    if {$dir eq "x"} {
        lappend VIACUTS [list $a1 $b1 $a2 $b2 $lo $hi]
    } else {
        lappend VIACUTS [list $b1 $a1 $b2 $a2 $lo $hi]
    }
}

# Draw the whole stack cell for stack dict d.  Besides the cell's geometry
# the returned info holds:
#   fingers  a dict: diode name (F1_2: forward string 1, second diode from
#            the pad) -> its anode and cathode nets and the rectangles
#            ::lay::stack::diode drew (keys pplus m1p m1n: p+ stripes,
#            Metal1 on p+ and on n+);
#   straps   one {node x1 y1 x2 y2 lo hi} per vertical strap (node: the
#            schematic's net, f1_1 or SENSE or RET; metals lo..hi).
proc ::lay::stack::draw {d} {
    variable NW_SP; variable END_GAP; variable BAR; variable RING_GAP
    variable RING_W; variable PLATE; variable TAP_W
    set FORCE_W $::sp::netlist::FORCE_W
    set N  [dict get $d series]
    set NP [dict get $d parallel]
    set R  [rules $d]
    variable VIACUTS {}
    set ns [dict get $R ns]
    set ws [dict get $R ws]
    set NT $::sp::geom::NTAP_W
    set NE $::sp::geom::NW_ENC
    set EX $::sp::geom::EXT_Y
    set fl [dict get $d finger_l]
    set P  [::sp::geom::pitch $fl]
    # the PWell:block gap around every tub (issue 44, lib/geometry.tcl): the
    # slots and the columns move apart by twice the gap, so the p-well
    # between two tubs keeps NW_SP
    set G  [::sp::geom::gap $d]

    # columns: {kind p nf fw}
    set cols {}
    for {set p 1} {$p <= $NP} {incr p} {
        lappend cols [list F $p [dict get $d fingers] [dict get $d finger_w]]
        lappend cols [list B $p [dict get $d fingers_bwd] [dict get $d finger_w_bwd]]
    }
    set hmax 0.0
    foreach c $cols {
        set h [expr {[lindex $c 2]*$P + $NT}]
        if {$h > $hmax} { set hmax $h }
    }
    # slot s occupies y [-(s)*DY - hmax, -(s)*DY]: slot 0 at the top
    set DY [expr {$hmax + 2*$NE + $NW_SP + 2*$G}]
    set ytopcol [expr {$NE}]                              ;# top of the n-wells of slot 0
    set ybotcol [expr {-($N-1)*$DY - $hmax - $NE}]        ;# bottom of the last slot
    set ybar_t1 [expr {$ytopcol + $END_GAP}]
    set ybar_t2 [expr {$ybar_t1 + $BAR}]
    set ybar_b2 [expr {$ybotcol - $END_GAP}]
    set ybar_b1 [expr {$ybar_b2 - $BAR}]

    set x 0.0
    set colx {}
    set tubs {}
    set diodes {}
    set nodelabels {}
    set xbars {}
    set fingers {}
    set straps {}
    set sbot [expr {[dict exists $R sbot] ? [dict get $R sbot] : 3}]
    foreach c $cols {
        lassign $c kind p nf fw
        set ox [expr {$x + $G + $EX + $NE}]
        lappend colx $ox
        set H [expr {$nf*$P + $NT}]
        set pfx [string tolower $kind]$p
        set pos0 [lmap v [pos $fw $ns 0] {expr {$ox + $v}}]
        set pos1 [lmap v [pos $fw $ns 1] {expr {$ox + $v}}]
        # diodes
        set yc {}
        for {set j 0} {$j < $N} {incr j} {
            set slot [expr {$kind eq "F" ? $j : $N-1-$j}]
            set oy [expr {-$slot*$DY - $hmax + ($hmax - $H)/2.0}]
            if {$j == $N-1} {
                set cnet [expr {$kind eq "F" ? "RET" : "SENSE"}]
            } else {
                set cnet ${pfx}_[expr {$j+1}]
            }
            # no label on the tub: a label there is where Magic's R
            # extraction puts the net's port (RET and SENSE at a tub, not at
            # their pins); internal nodes are named on their straps, in the
            # extraction copy only
            set dd [diode $ox $oy $nf $fw $fl $R "" $G]
            lappend yc [lrange $dd 0 1]
            set anet [expr {$j == 0 ? ($kind eq "F" ? "SENSE" : "RET") : "${pfx}_$j"}]
            lappend diodes [list $ox $oy $nf $fw $anet $cnet]
            dict set fingers $kind${p}_[expr {$j+1}] [dict create anode $anet cathode $cnet {*}[lindex $dd 2]]
            lappend tubs [list $cnet $kind $p $j]
            dict set box $j [list $oy [expr {$oy + $H}]]
        }
        # straps: node between diode j and j+1 at the cathode set of j
        for {set j 0} {$j < $N-1} {incr j} {
            set ps [expr {($j % 2) ? $pos0 : $pos1}]
            lassign [dict get $box $j] a1 a2
            lassign [dict get $box [expr {$j+1}]] b1 b2
            set y1 [expr {min($a1,$b1) - 0.3}]
            set y2 [expr {max($a2,$b2) + 0.3}]
            set vias [concat [lindex $yc $j 0] [lindex $yc [expr {$j+1}] 1]]
            # the node's name, for the extraction copy only (a label in the
            # GDS would be a pin of the kit's LVS): ::sp::layout::pex
            set lx [expr {[lindex $ps 0] - $ws/2.0}]
            set ly [expr {$y1 + 0.3}]
            lappend nodelabels [list ${pfx}_[expr {$j+1}] [lindex $::lay::MET [dict get $R top]] \
                {*}[lmap v [list [expr {$lx + 0.01}] $ly [expr {$lx + 0.04}] [expr {$ly + 0.03}]] {::lay::snap $v}]]
            foreach xs $ps {
                strap $xs $y1 $y2 $R $vias
                lappend straps [strap_rec ${pfx}_[expr {$j+1}] $xs $y1 $y2 $ws $sbot [dict get $R top]]
            }
        }
        # terminal straps: anode of diode 0 (set 0), cathode of diode N-1
        # (set N mod 2), each run to the bar at its end of the column
        foreach {j ps node} [list 0 $pos0 start [expr {$N-1}] [expr {($N % 2) ? $pos1 : $pos0}] end] {
            lassign [dict get $box $j] a1 a2
            set ys [lindex $yc $j [expr {$node eq "start" ? 1 : 0}]]
            # F: start at the top, end at the bottom; B: the other way round
            set up [expr {($kind eq "F") == ($node eq "start")}]
            if {$up} {
                set y1 [expr {$a1 - 0.3}]; set y2 $ybar_t2
            } else {
                set y1 $ybar_b1; set y2 [expr {$a2 + 0.3}]
            }
            # the terminal's net: F starts at SENSE and ends at RET, B the
            # other way round
            set tnet [expr {($kind eq "F") == ($node eq "start") ? "SENSE" : "RET"}]
            foreach xs $ps {
                strap $xs $y1 $y2 $R $ys
                lappend straps [strap_rec $tnet $xs $y1 $y2 $ws $sbot [dict get $R top]]
            }
            lappend xbars [expr {[lindex $ps 0] - $ws/2.0}] [expr {[lindex $ps end] + $ws/2.0}]
        }
        set x [expr {$ox + $fw + $EX + $NE + $G + $NW_SP}]
    }
    set xl [lindex [lsort -real $xbars] 0]
    set xr [lindex [lsort -real $xbars] end]
    set x0 [expr {[lindex $colx 0] - $EX - $NE - $G}]
    set x1 [expr {$x - $NW_SP}]
    # TOP (SENSE net) and RET strips: the straps' top metal..TopMetal1 with
    # via farms over their whole length, across all columns (few TopVia2 in
    # the path: 1.1 ohm each; TopVia1 2.2 ohm, Via3/4 9 ohm, in hundreds)
    # (issue 15: from the straps' top metal up, not from Metal3, and 3 um
    # wide: the SENSE strip's capacitance to the substrate is pad
    # capacitance; 3.47 um of metal thickness x 3 um carries 2.1 A)
    set slo [dict get $R top]
    ::lay::mstack $slo 6 $xl $ybar_t1 $xr $ybar_t2
    ::lay::mstack $slo 6 $xl $ybar_b1 $xr $ybar_b2
    for {set x [expr {$xl + 2.0}]} {$x < $xr - 0.5} {set x [expr {$x + 2.0}]} {
        viacut $ybar_t1 $x $ybar_t2 $slo 6 y
        viacut $ybar_b1 $x $ybar_b2 $slo 6 y
    }
    # guard ring
    set gx1 [expr {min($x0, $xl) - $RING_GAP - $RING_W}]
    set gx2 [expr {max($x1, $xr) + $RING_GAP + $RING_W}]
    set gy1 [expr {$ybar_b1 - $RING_GAP - $RING_W}]
    set gy2 [expr {$ybar_t2 + $RING_GAP + $RING_W}]
    ring $gx1 $gy1 $gx2 $gy2 $RING_W
    set xc [expr {($xl + $xr)/2.0}]
    # PAD: force metal (TopMetal1 marked rm6) drawn as the schematic's
    # Rforce, then the plate (TopMetal1 + TopMetal2, TopVia2 farm)
    set flen [::sp::netlist::force_l]
    set fy1 $ybar_t2
    set fy2 [expr {$fy1 + $flen}]
    ::lay::r rm6 [expr {$xc - $FORCE_W/2.0}] $fy1 [expr {$xc + $FORCE_W/2.0}] $fy2
    set py2 [expr {max($fy2, $gy2) + $PLATE}]
    ::lay::mstack 6 7 [expr {$xc - $PLATE/2.0}] $fy2 [expr {$xc + $PLATE/2.0}] $py2
    ::lay::pin PAD m7 [expr {$xc - 1}] [expr {$py2 - 3}] [expr {$xc + 1}] [expr {$py2 - 1}] 1
    dict set pins PAD [lmap v [list [expr {$xc - 1}] [expr {$py2 - 3}] [expr {$xc + 1}] [expr {$py2 - 1}]] {::lay::snap $v}]
    # SENSE: TopMetal1 tap from the TOP strip's left end past the ring
    set sx1 [expr {$gx1 - 3.0}]
    set ts1 [expr {$ybar_t2 - $TAP_W}]
    ::lay::r m6 $sx1 $ts1 [expr {$xl + 0.5}] $ybar_t2
    ::lay::pin SENSE m6 $sx1 $ts1 [expr {$sx1 + 2.0}] $ybar_t2 2
    dict set pins SENSE [lmap v [list $sx1 $ts1 [expr {$sx1 + 2.0}] $ybar_t2] {::lay::snap $v}]
    # RET plate below the ring (TopMetal1 + TopMetal2), joined by TopMetal1
    set ry1 [expr {min($ybar_b1, $gy1) - $PLATE}]
    set ry2 [expr {$ry1 + $PLATE}]
    ::lay::mstack 6 7 [expr {$xc - $PLATE/2.0}] $ry1 [expr {$xc + $PLATE/2.0}] $ry2
    ::lay::r m6 [expr {$xc - $FORCE_W/2.0}] $ry2 [expr {$xc + $FORCE_W/2.0}] [expr {$ybar_b1 + 0.5}]
    ::lay::pin RET m7 [expr {$xc - 1}] [expr {$ry1 + 1}] [expr {$xc + 1}] [expr {$ry1 + 3}] 3
    # SUB pin on the ring
    ::lay::pin SUB m1 $gx1 [expr {$gy1 + 5}] [expr {$gx1 + $RING_W}] [expr {$gy1 + 6}] 4
    # (strips and plates: where the central block lands its PAD and RET
    # metal, layout/central.tcl)
    return [dict create rules $R tubs $tubs ring [list $gx1 $gy1 $gx2 $gy2] ringw $RING_W \
                bbox [list $sx1 $ry1 $gx2 $py2] \
                strips [list top [list $xl $ybar_t1 $xr $ybar_t2] ret [list $xl $ybar_b1 $xr $ybar_b2]] \
                plates [list pad [list [expr {$xc - $PLATE/2.0}] $fy2 [expr {$xc + $PLATE/2.0}] $py2] \
                             ret [list [expr {$xc - $PLATE/2.0}] $ry1 [expr {$xc + $PLATE/2.0}] $ry2]] \
                force [list [expr {$xc - $FORCE_W/2.0}] $fy1 [expr {$xc + $FORCE_W/2.0}] $fy2] forcelayer rm6 \
                cols $cols colx $colx DY $DY diodes $diodes viacuts $VIACUTS pins $pins nodelabels $nodelabels \
                fingers $fingers straps $straps]
}

# A strap as drawn by ::lay::stack::strap (centre xc, width ws, y1..y2,
# metals lo..hi), for the info's straps: {node x1 y1 x2 y2 lo hi}, snapped.
proc ::lay::stack::strap_rec {node xc y1 y2 ws lo hi} {
    return [list $node {*}[lmap v [list [expr {$xc - $ws/2.0}] $y1 [expr {$xc + $ws/2.0}] $y2] {::lay::snap $v}] $lo $hi]
}

# Closed p+ substrate-tap ring: ptap active (Magic's substrate tie type:
# p+ Activ + pSD + the kit's Substrate marker 40/0) of width w with a
# contact row, Metal1 on top, outer box (x1,y1)-(x2,y2).
proc ::lay::stack::ring {x1 y1 x2 y2 w} {
    set sides [list \
        $x1 $y1 $x2 [expr {$y1+$w}] \
        $x1 [expr {$y2-$w}] $x2 $y2 \
        $x1 $y1 [expr {$x1+$w}] $y2 \
        [expr {$x2-$w}] $y1 $x2 $y2]
    foreach {a b c dd} $sides {
        ::lay::r ptap $a $b $c $dd
        ::lay::r m1 $a $b $c $dd
    }
    foreach {a b c dd} $sides {
        # contact tile inside the active (Cnt.c 0.07) and the metal (0.05)
        ::lay::r ptapc [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$dd-0.1}]
    }
}

# Entry point (inside Magic): draw stack file sfile into outdir/<name>.mag
# and .gds; write outdir/<name>.layout.tcl with what the checks need.
proc ::lay::stack::main {root sfile outdir {cellname {}}} {
    namespace eval ::sp {}
    source [file join $root lib input.tcl]
    source [file join $root lib geometry.tcl]
    source [file join $root lib netlist.tcl]
    set d [::sp::input::read_stack $sfile]
    set name [dict get $d name]
    if {$cellname ne ""} { set name $cellname }
    file mkdir $outdir
    cd $outdir
    drc off
    load $name -force
    cellname filepath $name $outdir
    select top cell
    erase *
    set info [draw $d]
    select top cell
    property FIXED_BBOX {}
    save $name
    gds write $name.gds
    set fh [open $name.layout.tcl w]
    puts $fh [list set info $info]
    close $fh
    return $info
}
