# slice.tcl -- Magic generator of one Kelvin-sense mux slice sp_mux (issue 7).
# Sourced inside Magic after scan/magic/rowcells.tcl (the row-cell kit draws
# the two gate drivers).  Kit layer types only, no kit cell.  Sizes are those
# of mux/mux.spice (LVS compares them):
#   nMOS switch 16 fingers x 10 um, L 0.6 um; pMOS switch 26 fingers x 10 um,
#   L 0.4 um (n-well); S/D columns alternate A (even) and B (odd).
#   A straps (Metal1, 0.5 um) rise to the A bus (Metal2, top), B straps fall
#   to the B bus (Metal2, bottom).  Gates joined by poly bars under the
#   diffusion; EN / ENB reach them on Metal3 from the drivers.
#   Drivers: row cells (rowcells.tcl) under the switch: SEL -> ENB -> EN.
#   Taps: p-tap column left of the nMOS (VSS), n-tap columns both sides of
#   the pMOS (VDD) (latch-up rule LU.a/b: every diffusion < 20 um from a tap).
#   Guard rings (issue 21 item 2): both switches are tied to pads (A to a
#   stack's sense node, the RF pad; B to the shared DC sense pad), and the
#   layout rules' latch-up guidelines for MOS tied to a pad (SG13G2 layout
#   rules rev 0.4, 7.2.1) ask for a guard ring round each and a double ring
#   between the n- and p-channel devices: a closed p+ ring (hvpsd, VSS) round
#   the nMOS, the p-tap column its left side; a closed n+ ring (hvnsd, VDD)
#   in the n-well round the pMOS, the n-tap columns its sides.  Both rings
#   run outside the A and B buses (no strap crosses them; the buses and the
#   EN/ENB routes cross over them on Metal2..Metal4), contacted all round
#   with Metal1 over them.

namespace eval ::mxl::mux {
    variable YD0 12.1      ;# switch diffusion bottom
    variable W 10.0        ;# finger width
    variable NN 16; variable LN 0.6
    variable NP 26; variable LP 0.4
}

# Multi-finger switch device: diffusion from x0, fingers nf of length l.
# Returns {x1 acols bcols gx1 gx2}: right edge, A/B contact column centres,
# extent of the poly fingers.
proc ::mxl::mux::fingers {type x0 nf l} {
    variable YD0; variable W
    set yd1 [expr {$YD0+$W}]
    set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
    set fet  [expr {$type eq "n" ? "hvnfet" : "hvpfet"}]
    set cont [expr {$type eq "n" ? "hvndc" : "hvpdc"}]
    set x $x0
    set acols {}; set bcols {}
    set gx1 {}; set gx2 {}
    for {set i 0} {$i <= $nf} {incr i} {
        # contact column i
        set w [expr {($i == 0 || $i == $nf) ? 0.34 : 0.38}]
        set xc [expr {$i == 0 ? $x+0.07+0.08 : ($i == $nf ? $x+0.11+0.08 : $x+0.19)}]
        ::mxl::r $diff $x $YD0 [expr {$x+$w}] $yd1
        ::mxl::r $cont [expr {$xc-0.08}] [expr {$YD0+0.07}] [expr {$xc+0.08}] [expr {$yd1-0.07}]
        if {$i % 2 == 0} { lappend acols $xc } else { lappend bcols $xc }
        set x [expr {$x+$w}]
        if {$i == $nf} break
        # gate finger i
        ::mxl::r $fet $x $YD0 [expr {$x+$l}] $yd1
        ::mxl::r poly $x [expr {$YD0-0.5}] [expr {$x+$l}] $YD0
        ::mxl::r poly $x $yd1 [expr {$x+$l}] [expr {$yd1+0.18}]
        if {$gx1 eq ""} { set gx1 $x }
        set gx2 [expr {$x+$l}]
        set x [expr {$x+$l}]
    }
    return [list $x $acols $bcols $gx1 $gx2]
}

# Closed tap ring, outer box (x1, y1)-(x2, y2), width w: p = hvpsd (p-sub),
# n = hvnsd (in the n-well the caller draws); contact tiles inset so that
# they are 0.16 um wide, full length on every side; Metal1 over the ring.
proc ::mxl::mux::ring {type x1 y1 x2 y2 w} {
    set tap [expr {$type eq "p" ? "hvpsd" : "hvnsd"}]
    set tc  [expr {$type eq "p" ? "hvpsc" : "hvnsc"}]
    set e [expr {($w - 0.16) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}]  $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2  [expr {$x2-$w}] $y1 $x2 $y2] {
        ::mxl::r $tap $a $b $c $d
        ::mxl::r m1 $a $b $c $d
        ::mxl::r $tc [expr {$a+$e}] [expr {$b+$e}] [expr {$c-$e}] [expr {$d-$e}]
    }
}

# Via stack Metal3 -> poly contact at (x, y).
proc ::mxl::mux::gatecontact {x y} {
    ::mxl::r poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    ::mxl::r pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    ::mxl::via1 $x $y
    ::mxl::via2 $x $y
    ::mxl::r m2 [expr {$x-0.13}] [expr {$y-0.3}] [expr {$x+0.13}] [expr {$y+0.3}]
}

proc ::mxl::mux::main {outdir} {
    variable YD0; variable W; variable NN; variable LN; variable NP; variable LP
    set name sp_mux
    cellname create $name
    load $name
    set yd1 [expr {$YD0+$W}]
    # ---------------- switch nMOS
    set X0n 3.0
    lassign [fingers n $X0n $NN $LN] X1n an bn gn1 gn2
    # gate bar and EN contact (left end)
    ::mxl::r poly [expr {$X0n-1.0}] [expr {$YD0-0.85}] $gn2 [expr {$YD0-0.5}]
    set xen [expr {$X0n-0.75}]
    set ybar [expr {$YD0-0.675}]
    gatecontact $xen $ybar
    # ---------------- the rings' extent: outside the A bus (top, yd1+2.2)
    # and the B bus (bottom, YD0-3.1), 0.3 um clear of them; the p+ ring's
    # right side 0.8 um from the nMOS, the pMOS n-well 1.0 um beyond it
    set yrb [expr {$YD0-3.1-0.3-0.5}]
    set yrt [expr {$yd1+2.2+0.3+0.5}]
    set xpr [expr {$X1n+0.8}]
    # ---------------- switch pMOS in its n-well, n-taps both sides
    set xtl [expr {$xpr+0.5+1.0+0.62}]
    set X0p [expr {$xtl+0.4+0.46}]
    lassign [fingers p $X0p $NP $LP] X1p ap bp gp1 gp2
    ::mxl::r poly $gp1 [expr {$YD0-0.85}] [expr {$X1p+1.0}] [expr {$YD0-0.5}]
    set xenb [expr {$X1p+0.75}]
    gatecontact $xenb $ybar
    set xtr [expr {$X1p+1.5}]
    foreach xt [list $xtl $xtr] {
        # the ring's sides, their Metal1 down to the VDD rail
        ::mxl::r m1 [expr {$xt+0.05}] $::mxl::YVDD [expr {$xt+0.35}] $yrb
    }
    ring n $xtl $yrb [expr {$xtr+0.4}] [expr {$yrt-0.1}] 0.4
    ::mxl::r nwell [expr {$xtl-0.62}] [expr {$yrb-0.62}] [expr {$xtr+0.4+0.62}] [expr {$yrt-0.1+0.62}]
    # ---------------- p-tap column (VSS) left of the nMOS
    set xpt 1.0
    set yptb [expr {$::mxl::YNW1 + 0.8}]
    ::mxl::r hvpsd $xpt $yptb [expr {$xpt+0.5}] $yd1
    ::mxl::r hvpsc [expr {$xpt+0.17}] [expr {$yptb+0.15}] [expr {$xpt+0.33}] [expr {$yd1-0.15}]
    ::mxl::r m1 $xpt [expr {$::mxl::YTAP-0.35}] [expr {$xpt+0.5}] [expr {$yd1-0.1}]
    # the p+ ring round the nMOS, the p-tap column its left side
    ring p $xpt $yrb [expr {$xpr+0.5}] $yrt 0.5
    # ---------------- straps and buses
    # straps: Metal1 + Metal2 (0.5 um) with a Via1 strip along the finger;
    # buses: Metal2 + Metal3 + Metal4, 1.8 um, Via2/Via3 strips.  The metal
    # adds about 1 ohm to Ron (extracted R+C view, docs/mux-review.md).
    set ya [expr {$yd1+1.3}]
    set yb [expr {$YD0-2.2}]
    foreach xc [concat $an $ap] {
        ::mxl::r m1 [expr {$xc-0.25}] [expr {$YD0+0.02}] [expr {$xc+0.25}] [expr {$ya}]
        ::mxl::r m2 [expr {$xc-0.25}] [expr {$YD0+0.02}] [expr {$xc+0.25}] [expr {$ya}]
        ::mxl::r via1 [expr {$xc-0.1}] [expr {$YD0+0.2}] [expr {$xc+0.1}] [expr {$ya-0.2}]
    }
    foreach xc [concat $bn $bp] {
        ::mxl::r m1 [expr {$xc-0.25}] $yb [expr {$xc+0.25}] [expr {$yd1-0.02}]
        ::mxl::r m2 [expr {$xc-0.25}] $yb [expr {$xc+0.25}] [expr {$yd1-0.02}]
        ::mxl::r via1 [expr {$xc-0.1}] [expr {$yb+0.2}] [expr {$xc+0.1}] [expr {$yd1-0.2}]
    }
    set axs [concat $an $ap]; set bxs [concat $bn $bp]
    set xa1 [expr {[lindex $axs 0]-0.25}]; set xa2 [expr {[lindex $axs end]+0.25}]
    set xb1 [expr {[lindex $bxs 0]-0.25}]; set xb2 [expr {[lindex $bxs end]+0.25}]
    foreach {x1 x2 y} [list $xa1 $xa2 $ya $xb1 $xb2 $yb] {
        set y1 [expr {$y-0.9}]; set y2 [expr {$y+0.9}]
        foreach m {m2 m3 m4} { ::mxl::r $m $x1 $y1 $x2 $y2 }
        foreach v {via2 via3} {
            ::mxl::r $v [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
        }
    }
    # ---------------- gate drivers (row cells), rails
    set ::mxl::pins {}
    set x [expr {$xpt + 1.5}]
    set cells [list \
        [list 1.0 2.0 [list [list c VSS VDD] [list g SEL SEL 0.45 0.4] [list c ENB ENB] [list g SEL SEL 0.45 0.4] [list c VSS VDD]]] \
        [list 1.0 2.0 [list [list c VSS VDD] [list g ENB ENB 0.45 0.4] [list c EN EN] [list g ENB ENB 0.45 0.4] [list c VSS VDD]]]]
    set x [expr {$x + 0.2}]
    foreach c $cells {
        lassign $c wn wp cols
        set x [::mxl::cell drv $x $wn $wp $cols]
        set x [expr {$x + $::mxl::CGAP}]
    }
    set xr2 [expr {$x+0.5}]
    set xr1 [expr {$xpt + 1.3}]
    lassign [::mxl::route [dict create SEL [list 0 $xr1 {}]] {EN} 1] used iv
    # rails of the driver row (n-well 0.7 beyond its ends), VSS joins the
    # p-tap column, VDD runs on to the right n-tap column
    ::mxl::rails $xr1 $xr2
    ::mxl::r nwell [expr {$xr1-0.7}] $::mxl::YNW0 $xr1 $::mxl::YNW1
    ::mxl::r nwell $xr2 $::mxl::YNW0 [expr {$xr2+0.7}] $::mxl::YNW1
    ::mxl::r m1 $xpt [expr {$::mxl::YTAP-0.35}] $xr1 [expr {$::mxl::YTAP+0.35}]
    ::mxl::r m1 $xr2 [expr {$::mxl::YVDD-0.35}] [expr {$xtr+0.4}] [expr {$::mxl::YVDD+0.35}]
    # EN and ENB up on Metal3 to the gate contacts
    foreach p $::mxl::pins {
        lassign $p net px py
        if {$net eq "EN" && ![info exists pen]} { set pen [list $px $py] }
        if {$net eq "ENB" && ![info exists penb]} { set penb [list $px $py] }
    }
    foreach {net p tx yh} [list EN $pen $xen [expr {$::mxl::YNW1+0.35}] ENB $penb $xenb [expr {$::mxl::YNW1+0.85}]] {
        lassign $p px py
        ::mxl::r m2 [expr {$px-0.13}] $py [expr {$px+0.13}] [expr {$yh+0.18}]
        ::mxl::via2 $px $yh
        ::mxl::r m3 [expr {min($px,$tx)-0.18}] [expr {$yh-0.13}] [expr {max($px,$tx)+0.18}] [expr {$yh+0.13}]
        ::mxl::r m3 [expr {$tx-0.13}] [expr {$yh-0.13}] [expr {$tx+0.13}] [expr {$ybar+0.18}]
    }
    # ---------------- ports: A B SEL VDD VSS
    # A and B ports at the middle of their buses
    set xam [expr {($xa1+$xa2)/2.0}]; set xbm [expr {($xb1+$xb2)/2.0}]
    ::mxl::lbl A m4 [expr {$xam-0.25}] [expr {$ya-0.3}] [expr {$xam+0.25}] [expr {$ya+0.3}] 1
    ::mxl::lbl B m4 [expr {$xbm-0.25}] [expr {$yb-0.3}] [expr {$xbm+0.25}] [expr {$yb+0.3}] 2
    set y0 [::mxl::ty 0]
    ::mxl::lbl SEL m3 [expr {$xr1-0.18}] [expr {$y0-0.13}] [expr {$xr1+0.2}] [expr {$y0+0.13}] 3
    ::mxl::lbl VDD m1 [expr {$xr2}] [expr {$::mxl::YVDD-0.35}] [expr {$xr2+0.5}] [expr {$::mxl::YVDD+0.35}] 4
    ::mxl::lbl VSS m1 $xpt [expr {$::mxl::YTAP-0.35}] [expr {$xpt+0.5}] [expr {$::mxl::YTAP+0.35}] 5
    select top cell
    cd $outdir
    save $name
    gds write $name.gds
    set bb [box values]
    set fh [open [file join $outdir $name.layout.tcl] w]
    # (the drawn switch, buses and straps; nmos/pmos: diffusion x0 x1, A and
    # B contact columns; straps 0.5 um wide on Metal1 + Metal2, A's y range astrap_y,
    # B's bstrap_y; buses Metal2..Metal4)
    puts $fh [list set info [list bbox_um [list 0 [::mxl::ty 0] [expr {$xtr+1.02}] [expr {$yrt-0.1+0.62}]] nmos_w [expr {$NN*$W}] pmos_w [expr {$NP*$W}] \
        pring [list $xpt $yrb [expr {$xpr+0.5}] $yrt] nring [list $xtl $yrb [expr {$xtr+0.4}] [expr {$yrt-0.1}]] \
        nmos [list $X0n $X1n $an $bn] pmos [list $X0p $X1p $ap $bp] yd [list $YD0 $yd1] strap_w 0.5 \
        astrap_y [list [expr {$YD0+0.02}] $ya] bstrap_y [list $yb [expr {$yd1-0.02}]] \
        abus [list $xa1 [expr {$ya-0.9}] $xa2 [expr {$ya+0.9}]] bbus [list $xb1 [expr {$yb-0.9}] $xb2 [expr {$yb+0.9}]]]]
    close $fh
}
