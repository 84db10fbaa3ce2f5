# central.tcl -- Magic generator of the "central block" `central` (issue 5,
# phase 2; floorplan for the discharge current, issue 31): the 4x4 diode
# stack (layout/stack.tcl, cell s4x4) and the RC rail clamp
# (clamp/magic/clamp.tcl, cell clamp) placed whole, as instances, and wired
# as the pad-cell schematic has them (layout/central.spice).
#
# Floor plan (um, the stack at its own origin, y up):
#   * the clamp below the stack, shifted so that the fingers of its big FET
#     MB sit centred under the stack's RET strip: MB's drain straps run
#     straight up into the clamp's VDD bus (Metal2..TopMetal2), which passes
#     BUS_GAP under the stack's RET plate; the trigger (resistors, MIM cap,
#     small FETs) lies off to the left, below the bus.
#   * RET -> VDD bus: a TopVia2 row over the RET strip's whole TopMetal1
#     length, a TopMetal2 sheet as wide as the stack's ring straight down
#     over the rings and the stack's RET plate onto the VDD bus above MB.
#   * PAD: a TopMetal2 landing as wide as the stack's ring, over the TOP strip
#     and the force metal, joined to the stack's PAD plate.  The discharge
#     still enters the TOP strip through the stack's force metal: that strap
#     is the LVS device Rforce (res_topmetal1, 4 um x 1.83 squares = the
#     netlist's 33 mOhm) between PAD and SENSE; a wider one is another
#     resistor (docs/layout.md, central block).
#   * double guard ring (cell gring) round the stack's own p+ ring (SUB),
#     between the stack and the trigger: an n-well ring (n+ tap in NWell,
#     contacted all round, Metal1) tied to VDD by Metal2 drops into the VDD
#     bus, and
#     outside it a p+ substrate-tap ring (Magic's ptap: the kit's substrate
#     tie ptap1, like the stack's ring) tied to VSS by a Metal1+Metal2 riser
#     from the VSS bus, which is extended past the clamp's right end.
#   * SUB (the stack's ring) -> VSS: Metal2 bridges over the n-well ring
#     onto the outer p+ ring, on the ring's left and right sides.
# Pins: PAD (TopMetal2) on the stack's PAD plate, SENSE (TopMetal1) at the
# end of the stack's SENSE tap carried out past the rings, VDD and VSS on the
# TopMetal2 buses over MB's middle.  Sourced in Magic after
# layout/magic_util.tcl, run in a folder holding s4x4.mag, clamp.mag and the
# clamp's device cells; the driver (::sp::cllay::central) passes the stack's
# and the clamp's generator info (sinfo, cinfo).

namespace eval ::central {
    variable GAP_NW  1.00   ;# stack ring to the n-well ring's NWell (NW.f 0.24)
    variable NW_ENC  0.50   ;# NWell enclosure of the n+ tap (NW.e 0.24)
    variable TAP_N   1.00   ;# n-well ring: n+ tap width
    variable GAP_P   1.00   ;# n-well ring's NWell to the p+ ring (NW.f 0.24)
    variable TAP_P   1.00   ;# p+ ring width
    variable BUS_GAP 2.00   ;# the stack's RET plate to the VDD bus (TM1.b 1.64, TM2.b 2.0)
    variable RISER_W 3.00   ;# VSS riser (Metal1+Metal2)
}

proc ::central::r {args} { ::lay::r {*}$args }

# Box grown by d on every side.
proc ::central::grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1-$d}] [expr {$y1-$d}] [expr {$x2+$d}] [expr {$y2+$d}]]
}

# The four sides of a ring of width w with outer box b.
proc ::central::sides {b w} {
    lassign $b x1 y1 x2 y2
    return [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                 $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2]
}

# Closed tap ring, outer box b, width w, a contact row all round, Metal1 over
# it.  type p: Magic's ptap (p+ on the substrate with the kit's Substrate
# marker: the substrate tie ptap1); n: nsd (n+ tap) in an NWell ring that
# encloses it by NW_ENC on both sides.
proc ::central::ring {type b w} {
    variable NW_ENC
    set tap [expr {$type eq "p" ? "ptap" : "nsd"}]
    set tc  [expr {$type eq "p" ? "ptapc" : "nsc"}]
    foreach {a bb c d} [sides $b $w] {
        r $tap $a $bb $c $d
        r m1 $a $bb $c $d
    }
    foreach {a bb c d} [sides $b $w] {
        r $tc [expr {$a+0.1}] [expr {$bb+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
    }
    if {$type eq "n"} {
        foreach {a bb c d} [sides [grow $b $NW_ENC] [expr {$w + 2*$NW_ENC}]] { r nwell $a $bb $c $d }
    }
}

# Metal2 jumper between two Metal1 rings: m2 box, Via1 tiles at its two ends
# (each inside the ring side it lands on: x ranges a1..a2 and b1..b2).
proc ::central::jumper {dir a1 a2 b1 b2 c1 c2} {
    if {$dir eq "x"} {
        r m2 $a1 $c1 $b2 $c2
        foreach {u v} [list $a1 $a2 $b1 $b2] {
            r m1 $u $c1 $v $c2
            r via1 [expr {$u+0.1}] [expr {$c1+0.1}] [expr {$v-0.1}] [expr {$c2-0.1}]
        }
    } else {
        r m2 $c1 $a1 $c2 $b2
        foreach {u v} [list $a1 $a2 $b1 $b2] {
            r m1 $c1 $u $c2 $v
            r via1 [expr {$c1+0.1}] [expr {$u+0.1}] [expr {$c2-0.1}] [expr {$v-0.1}]
        }
    }
}

proc ::central::main {outdir sinfo cinfo} {
    variable GAP_NW; variable NW_ENC; variable TAP_N; variable GAP_P; variable TAP_P
    variable BUS_GAP; variable RISER_W
    cd $outdir
    set G [dict get $sinfo ring]
    lassign $G gx1 gy1 gx2 gy2
    lassign [dict get $sinfo bbox] sx1 sy1 sx2 sy2
    lassign [dict get [dict get $sinfo strips] ret] rx1 ry1 rx2 ry2
    lassign [dict get [dict get $sinfo strips] top] tx1 ty1 tx2 ty2
    set gw [dict get $sinfo ringw]
    # ---------------- double guard ring round the stack's own p+ ring: a
    # cell of its own, gring (in the stack's coordinates), so that the kit's
    # LVS extracts the outer ring's substrate tie ptap1 with its TIE (the
    # ring's metal) and WELL (the substrate) apart, as it does the stack's
    # ring inside s4x4 (in the top cell, where both are VSS, its deck drops
    # a device whose terminals are one net); ports VDD and VSS on the rings
    set nb [grow $G [expr {$GAP_NW + $NW_ENC + $TAP_N}]]     ;# n+ tap, outer box
    set pb [grow $G [expr {$GAP_NW + 2*$NW_ENC + $TAP_N + $GAP_P + $TAP_P}]]
    lassign $nb nx1 ny1 nx2 ny2
    lassign $pb px1 py1 px2 py2
    cellname create gring
    load gring
    ring n $nb $TAP_N
    ring p $pb $TAP_P
    ::lay::pin VDD m1 [expr {$nx1+0.1}] [expr {($ny1+$ny2)/2.0}] [expr {$nx1+$TAP_N-0.1}] [expr {($ny1+$ny2)/2.0+0.5}] 1
    ::lay::pin VSS m1 [expr {$px1+0.1}] [expr {($py1+$py2)/2.0}] [expr {$px1+$TAP_P-0.1}] [expr {($py1+$py2)/2.0+0.5}] 2
    select top cell
    save gring

    cellname create central
    load central
    # stack and rings at the origin (the stack's coordinates)
    box values 0 0 0 0
    getcell s4x4 child 0 0 parent 0 0
    box values 0 0 0 0
    getcell gring child 0 0 parent 0 0

    # ---------------- clamp: MB's fingers centred under the RET strip, the
    # VDD bus top BUS_GAP below the stack (its RET plate) and the rings
    lassign [dict get $cinfo mb_diff] mx0 my0 mx1 myd1
    set yt [dict get $cinfo yt]
    set bh [dict get $cinfo bus_h]
    lassign [dict get $cinfo bbox_um] cx1 cy1 cx2 cy2
    set xm [expr {($rx1 + $rx2)/2.0}]
    set ox [::lay::snap [expr {$xm - ($mx0 + $mx1)/2.0}]]
    set oy [::lay::snap [expr {min($sy1, $py1) - $BUS_GAP - ($yt + $bh)}]]
    box values 0 0 0 0
    getcell clamp child 0 0 parent ${ox}um ${oy}um
    set bus1 [expr {$oy + $yt}]              ;# VDD bus, y bus1..bus2
    set bus2 [expr {$bus1 + $bh}]
    set vss1 [expr {$oy - $bh}]              ;# VSS bus, y vss1..oy
    set xm [expr {$ox + ($mx0 + $mx1)/2.0}]  ;# MB's middle (snapped origin)

    # ---------------- RET -> VDD bus: TopMetal2 sheet over the whole RET strip
    # (TopVia2 row on its TopMetal1), down onto the VDD bus
    ::lay::mstack 6 7 $rx1 $ry1 $rx2 $ry2
    r m7 $gx1 $bus1 $gx2 $ry1
    set ret [list $gx1 $bus1 $gx2 $ry1]

    # ---------------- PAD landing: TopMetal2 as wide as the stack's ring,
    # over the TOP strip and the force metal, onto the stack's PAD plate
    set land [list $gx1 $ty1 $gx2 $sy2]
    r m7 {*}$land

    # ---------------- n-well ring -> VDD: Metal2 drops from its bottom side
    # into the VDD bus (across the p+ ring's bottom side), one every ~12 um
    set drops {}
    set nd [expr {max(2, int(($nx2 - $nx1 - 6.0)/12.0) + 1)}]
    for {set i 0} {$i < $nd} {incr i} {
        set xc [expr {$nx1 + 3.0 + $i*($nx2 - $nx1 - 6.0)/($nd - 1)}]
        r m2 [expr {$xc-1.0}] [expr {$bus2-0.5}] [expr {$xc+1.0}] [expr {$ny1+$TAP_N}]
        r m1 [expr {$xc-1.0}] $ny1 [expr {$xc+1.0}] [expr {$ny1+$TAP_N}]
        r via1 [expr {$xc-0.9}] [expr {$ny1+0.1}] [expr {$xc+0.9}] [expr {$ny1+$TAP_N-0.1}]
        lappend drops $xc
    }

    # ---------------- SUB (stack ring) -> outer p+ ring: Metal2 bridges over
    # the n-well ring on the left and right sides
    set bridges {}
    foreach f {0.2 0.4 0.6 0.8} {
        set yc [expr {$gy1 + $f*($gy2 - $gy1)}]
        jumper x $px1 [expr {$px1+$TAP_P}] $gx1 [expr {$gx1+$gw}] [expr {$yc-0.5}] [expr {$yc+0.5}]
        jumper x [expr {$gx2-$gw}] $gx2 [expr {$px2-$TAP_P}] $px2 [expr {$yc-0.5}] [expr {$yc+0.5}]
        lappend bridges $yc
    }

    # ---------------- VSS: the VSS bus extended past the clamp's right end
    # (vias only right of it: a via array of the parent must not overlap the
    # clamp's own; the metals overlap by 1 um to join), a Metal1+Metal2
    # riser up to the p+ ring, a jog onto its right side
    set cend [expr {$ox + $cx2}]
    set xr1 [expr {max($cend + 3.0, $px2 + 2.0)}]
    set xr2 [expr {$xr1 + $RISER_W}]
    ::lay::mstack 2 7 [expr {$cend+0.5}] $vss1 $xr2 $oy
    foreach m {m2 m3 m4 m5 m6 m7} { r $m [expr {$cend-1.0}] $vss1 [expr {$cend+0.5}] $oy }
    set jy2 [expr {$py1 + 3.0}]
    ::lay::mstack 1 2 $xr1 $vss1 $xr2 $jy2
    # (the jog's Metal1 and Metal2 abut the riser's: one via area, the riser's)
    foreach m {m1 m2} { r $m [expr {$px2-$TAP_P}] $py1 $xr1 $jy2 }

    # ---------------- pins
    # (the stack's own pin boxes, from its generator's info)
    set pins [dict get $sinfo pins]
    set pbx [dict get $pins PAD]
    r m7 {*}$pbx
    ::lay::pin PAD m7 {*}$pbx 1
    # SENSE: the stack's TopMetal1 tap carried out past the rings
    lassign [dict get $pins SENSE] s1 s2 s3 s4
    set sx0 [expr {$px1 - 3.0}]
    r m6 $sx0 $s2 [expr {$s1 + 2.0}] $s4
    ::lay::pin SENSE m6 $sx0 $s2 [expr {$sx0 + 2.0}] $s4 2
    r m7 [expr {$xm-2}] [expr {$bus1+1}] [expr {$xm+2}] [expr {$bus2-1}]
    ::lay::pin VDD m7 [expr {$xm-2}] [expr {$bus1+1}] [expr {$xm+2}] [expr {$bus2-1}] 3
    r m7 [expr {$xm-2}] [expr {$vss1+1}] [expr {$xm+2}] [expr {$oy-1}]
    ::lay::pin VSS m7 [expr {$xm-2}] [expr {$vss1+1}] [expr {$xm+2}] [expr {$oy-1}] 4
    select top cell
    save central
    gds write central.gds
    # geometry for the driver's reports (sign-off lines, the discharge path)
    set bx1 [expr {min($sx0, $ox + $cx1)}]
    set bx2 [expr {max($xr2, $sx2, $px2)}]
    set fh [open [file join $outdir central.layout.tcl] w]
    puts $fh [list set info [list clamp_origin [list $ox $oy] bbox_um [list $bx1 $vss1 $bx2 $sy2] \
        nring $nb nring_w $TAP_N nring_enc $NW_ENC pring $pb pring_w $TAP_P \
        ret_sheet $ret pad_landing $land vdd_drops $drops sub_bridges $bridges \
        riser [list $xr1 $vss1 $xr2 $jy2] mb_x [list [expr {$ox+$mx0}] [expr {$ox+$mx1}]] \
        vdd_bus [list [expr {$ox+$cx1}] $bus1 $cend $bus2] vss_bus [list [expr {$ox+$cx1}] $vss1 $xr2 $oy] \
        pins [list VDD [list [expr {$xm-2}] [expr {$bus1+1}] [expr {$xm+2}] [expr {$bus2-1}]] \
                   VSS [list [expr {$xm-2}] [expr {$vss1+1}] [expr {$xm+2}] [expr {$oy-1}]]]]]
    close $fh
}
