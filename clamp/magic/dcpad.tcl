# dcpad.tcl -- Magic generator of the protected DC pad cell `dcpad`
# (issue 13).  Sourced inside Magic (kit magicrc) after layout/magic_util.tcl
# (::lay::r, ::lay::mstack, ::lay::pin), lib/geometry.tcl (::sp::geom) and
# layout/stack.tcl, whose diode, strap, strap-plan and ring procedures draw
# the p+/n-well diode exactly as a stack diode is drawn.  Kit layer types
# only, no kit cell.  The devices and their sizes come from the schematic
# clamp/dcpad.spice (the driver parses it and passes them in):
#   XDP  p+/n-well diode PAD -> VDD: nf stripes w x l in one n-well tub
#        (lib/geometry.tcl), drawn by ::lay::stack::diode; Magic extracts
#        each p+ stripe as dpantenna w l.
#   XDN  n+/p-sub diode VSS -> PAD: ONE straight n+ stripe w x l (Magic's
#        ndiode, extracted as dantenna).  Not a ring: Magic gives a diode the
#        w and l of its bounding box (a square ring of 200 um mean perimeter
#        extracts as 51.26 x 51.26 um), so only a straight stripe extracts
#        as the schematic's 200 x 1.26 um.
#
# Cell plan (um, x right, y up; origin at the guard ring's lower left corner):
#   * VSS bus y -5..0 (TopMetal1, TopMetal2; Metal2..Metal5 reach up over the
#     ring's bottom side, Via1 all along it); VDD bus above the ring
#     (Metal2..TopMetal2); pins VSS, VDD on TopMetal2.
#   * one closed p+ guard ring (psd, 1.26 um, contacted all round, Metal1)
#     round everything, tied to VSS; its bottom side and a p+ bar across the
#     ring (the inner tap) flank the n+ stripe XDN at NP_SP on both sides, so
#     the n+ stripe sits in a p+ frame like the structure the kit's diodevss
#     model was fitted on (n+ 1.26 um, p+ taps 0.99 um away on both sides).
#   * XDN's metal: Metal1..Metal5 1.8 um wide along the stripe with via rows,
#     TopVia1 into a TopMetal1 strip (the PAD strip) over the stripe and the
#     inner tap, which runs into the pad's TopMetal1 frame.  The inner tap
#     carries its share on Metal1..Metal3 to the ring's left and right sides,
#     which drop on Metal1..Metal4 into the VSS bus.
#   * pad landing: TopMetal2 plate PAD_W square, passivation opening (Magic
#     'glass': Passiv + dfpad) inset PAD_IN on every side (Pad.fR: metal
#     exit >= 7 um; Pas.c >= 2.1 um); TopMetal1 frame FRAME_W wide under the
#     plate's edge, outside the opening, with the TopVia2 array (Pad.kR: no
#     TopVia2 under the opening).  No Activ within PAD_ACT of the opening
#     (Pad.d1R 11.2 um), so nothing is drawn under the pad.
#   * XDP right of the pad: anode straps (stack strap plan; Metal1 fingers
#     0.87 um, the widest the pitch allows, and two via rows per crossing)
#     down into anode blocks (Metal3..TopMetal1) that join the PAD strip;
#     cathode straps up across the ring's top side into the VDD bus.
#   * no n-well ring round XDP: its tub is the VDD n-well itself, with an n+
#     tie 0.30 um from each p+ stripe on both sides (11 stripes); a ring
#     would change the tub the schematic and the extracted view describe
#     (lib/geometry.tcl) and take no hole current from the vertical p+/n-well/
#     p-sub transistor, whose collector is the p+ guard ring.
#
# Metal for the 2 kV HBM current (1.333 A, every path carries all of it;
# the rule of docs/layout.md: 0.2 A/um^2 of metal cross-section, 50 x the
# kit's DC limit per cut): ::dcpad::metal lists each path and refuses a
# path that cannot carry its current.

namespace eval ::dcpad {
    variable NP_SP   0.99   ;# p+ tap to n+ stripe (both sides)
    variable TAP_W   1.26   ;# p+ guard ring and inner tap width
    variable NCOL_W  1.80   ;# XDN metal column (Metal1..Metal5) width
    variable BAR_M   2.00   ;# inner tap metal (Metal1..Metal3) height
    variable SIDE_W  1.80   ;# ring side drop (Metal1..Metal4) width
    variable BUSH    5.00   ;# VSS / VDD bus height
    variable PAD_W  66.00   ;# TopMetal2 plate (square)
    variable PAD_IN  8.00   ;# plate edge to passivation opening
    variable FRAME_W 5.00   ;# TopMetal1 frame under the plate's edge
    variable PAD_ACT 11.70  ;# opening to any Activ (Pad.d1R 11.2 + 0.5)
    variable TM_SP   5.00   ;# TopMetal1/2 to another net (TM2.bR 5.0)
    variable ASTRIP  6.00   ;# XDP anode block height
    variable VGAP    1.50   ;# between two separate via regions (> 2 x 0.71)
}

proc ::dcpad::r {args} { ::lay::r {*}$args }

# Closed p+ ring (outer box) with a p+ bar across it at y yb1..yb2: psd,
# contacts, Metal1 (::lay::stack::ring draws the ring).
proc ::dcpad::ring {x1 y1 x2 y2 w yb1 yb2} {
    ::lay::stack::ring $x1 $y1 $x2 $y2 $w
    r psd [expr {$x1+$w}] $yb1 [expr {$x2-$w}] $yb2
    r m1  [expr {$x1+$w}] $yb1 [expr {$x2-$w}] $yb2
    r psc [expr {$x1+0.1}] [expr {$yb1+0.1}] [expr {$x2-0.1}] [expr {$yb2-0.1}]
}

# Current capacity (A) of a metal path: metals lo..hi, width w um, at the
# ESD density of the stack generator (::lay::stack::J_ESD).
proc ::dcpad::cap {lo hi w} {
    set t 0.0
    for {set m $lo} {$m <= $hi} {incr m} { set t [expr {$t + [lindex $::lay::THICK $m]}] }
    return [expr {$::lay::stack::J_ESD * $t * $w}]
}

# Cuts of size a, space s along a via tile of length len (one row).
proc ::dcpad::cuts {len a s} { expr {int(floor(($len + $s)/($a + $s)))} }

# Each path: {name lo hi width_um current_A} (metal: Metal lo..hi of that
# width) or {name cut n per_cut_A current_A} (n cuts of a via kind); a path
# that cannot carry its current is refused.  Returns {name what capacity
# current} per path.
proc ::dcpad::metal {paths} {
    set out {}
    foreach p $paths {
        if {[lindex $p 1] eq "cut"} {
            lassign $p name - n ic i
            set c [expr {$n*$ic}]
            set what [format "%d cuts x %.0f mA" $n [expr {$ic*1e3}]]
        } else {
            lassign $p name lo hi w i
            set c [cap $lo $hi $w]
            set what [format "Metal%d..Metal%d %.2f um" $lo $hi $w]
        }
        if {$c < $i} {
            error [format "path '%s' (%s) carries %.3f A, needs %.3f A" $name $what $c $i]
        }
        lappend out [list $name $what $c $i]
    }
    return $out
}

# devs: dict XDP {nf w l} XDN {nf w l} (from clamp/dcpad.spice)
proc ::dcpad::draw {devs} {
    variable NP_SP; variable TAP_W; variable NCOL_W; variable BAR_M; variable SIDE_W
    variable BUSH; variable PAD_W; variable PAD_IN; variable FRAME_W; variable PAD_ACT
    variable TM_SP; variable ASTRIP; variable VGAP
    set I $::lay::stack::I_HBM
    lassign [dict get $devs XDN] nnf nw nl
    lassign [dict get $devs XDP] pnf pw pl
    if {$nnf != 1} { error "XDN: one n+ stripe expected (nf=1), clamp/dcpad.spice has nf=$nnf" }
    # ---------------- XDN row: ring bottom side, n+ stripe, inner tap
    set W  [expr {$nw + 2*$NP_SP + 2*$TAP_W}]     ;# ring outer width
    set yn1 [expr {$TAP_W + $NP_SP}]; set yn2 [expr {$yn1 + $nl}]
    set yc  [expr {($yn1 + $yn2)/2.0}]
    set yb1 [expr {$yn2 + $NP_SP}]; set yb2 [expr {$yb1 + $TAP_W}]
    set xn1 [expr {$TAP_W + $NP_SP}]
    set xn2 [expr {$xn1 + $nw}]
    set nwd $nw
    r ndiode $xn1 $yn1 [expr {$xn1 + $nwd}] $yn2
    r ndic [expr {$xn1+0.07}] [expr {$yn1+0.07}] [expr {$xn1+$nwd-0.07}] [expr {$yn2-0.07}]
    # its metal column Metal1..Metal5 and TopVia1 into the PAD strip
    set yc1 [expr {$yc - $NCOL_W/2.0}]; set yc2 [expr {$yc + $NCOL_W/2.0}]
    ::lay::mstack 1 6 $xn1 $yc1 $xn2 $yc2
    # ---------------- pad: plate, opening, TopMetal1 frame with TopVia2
    set px1 [expr {($W - ($PAD_W - $PAD_IN + $PAD_ACT + $pw + 2*$::sp::geom::EXT_Y))/2.0}]
    set px1 [::lay::snap $px1]
    set py1 [expr {$yb2 + $PAD_ACT - $PAD_IN}]
    set px2 [expr {$px1 + $PAD_W}]; set py2 [expr {$py1 + $PAD_W}]
    r m7 $px1 $py1 $px2 $py2
    r glass [expr {$px1+$PAD_IN}] [expr {$py1+$PAD_IN}] [expr {$px2-$PAD_IN}] [expr {$py2-$PAD_IN}]
    foreach {a b c d} [list $px1 $py1 $px2 [expr {$py1+$FRAME_W}]  $px1 [expr {$py2-$FRAME_W}] $px2 $py2 \
                            $px1 $py1 [expr {$px1+$FRAME_W}] $py2  [expr {$px2-$FRAME_W}] $py1 $px2 $py2] {
        ::lay::mstack 6 7 $a $b $c $d
    }
    # PAD strip (TopMetal1) over XDN and the inner tap, up into the frame
    r m6 $xn1 $yc1 $xn2 [expr {$py1 + $FRAME_W}]
    # ---------------- guard ring with the inner tap; VSS bus and drops
    set gy2 [expr {$py2 - $PAD_IN + $PAD_ACT}]
    set gy2 [expr {$gy2 + $TAP_W}]
    ring 0 0 $W $gy2 $TAP_W $yb1 $yb2
    # inner tap metal Metal1..Metal3 to the ring sides, which drop into the bus
    ::lay::mstack 1 3 $TAP_W $yb1 [expr {$W-$TAP_W}] [expr {$yb1+$BAR_M}]
    foreach x [list 0 [expr {$W-$SIDE_W}]] {
        ::lay::mstack 1 4 $x 0 [expr {$x+$SIDE_W}] [expr {$yb1+$BAR_M}]
    }
    ::lay::mstack 2 5 0 [expr {-$BUSH}] $W $TAP_W
    ::lay::mstack 5 7 0 [expr {-$BUSH}] $W 0
    r via1 0.05 0.05 [expr {$W-0.05}] [expr {$TAP_W-0.05}]
    # ---------------- XDP: stack diode, strap plan of the stack generator
    set d [dict create fingers $pnf fingers_bwd $pnf finger_w $pw finger_w_bwd $pw finger_l $pl parallel 1]
    # the stack generator's strap plan (count, width, metals), but Metal1
    # fingers as wide as the finger pitch allows and two via rows per
    # crossing (w1pad): a DC pad has no capacitance budget to keep
    set R [::lay::stack::rules_coupling $d]
    dict set R w1 $::lay::stack::W1_MAX
    dict set R w1pad $::lay::stack::W1_MAX
    set ox [expr {$px2 - $PAD_IN + $PAD_ACT + $::sp::geom::EXT_Y}]
    set ya1 [expr {$yb1 + $BAR_M + 0.5}]          ;# anode blocks' bottom
    set ya2 [expr {$ya1 + $ASTRIP}]
    set oy  [expr {$ya2 + 0.3 + 0.5}]              ;# first n+ stripe of XDP
    set H   [expr {$pnf*[::sp::geom::pitch $pl] + $::sp::geom::NTAP_W}]
    lassign [::lay::stack::diode $ox $oy $pnf $pw $pl $R VDD] ycn ycp
    set ns [dict get $R ns]; set ws [dict get $R ws]
    set pa [lmap v [::lay::stack::pos $pw $ns 0] {expr {$ox + $v}}]
    set pc [lmap v [::lay::stack::pos $pw $ns 1] {expr {$ox + $v}}]
    set vy1 [expr {max($gy2 + 0.74, $py2 + $TM_SP)}]; set vy2 [expr {$vy1 + $BUSH}]
    foreach x $pa { ::lay::stack::strap $x $ya1 [expr {$oy + $H + 0.3}] $R $ycp }
    foreach x $pc { ::lay::stack::strap $x [expr {$oy - 0.3}] [expr {$vy1 + $BUSH/2.0}] $R $ycn }
    # one anode block (Metal3..TopMetal1) under each anode strap, from the
    # tub's left edge or VGAP past the cathode strap on its left to VGAP
    # before the one on its right, joined by the PAD strip's TopMetal1; none
    # under a cathode strap (Magic's cut arrays of two via regions closer
    # than about 1.4 um interleave: V3.b)
    set blocks {}
    foreach x $pa {
        set bx1 [expr {$ox - $::sp::geom::EXT_Y - $::sp::geom::NW_ENC}]
        set bx2 [expr {$x + $ws/2.0}]
        foreach c $pc {
            if {$c < $x} { set bx1 [expr {$c + $ws/2.0 + $VGAP}] }
            if {$c > $x && $bx2 == $x + $ws/2.0} { set bx2 [expr {$c - $ws/2.0 - $VGAP}] }
        }
        ::lay::mstack 3 6 $bx1 $ya1 $bx2 $ya2
        lappend blocks [expr {$bx2 - $bx1}]
    }
    # ---------------- VDD bus; pins
    ::lay::mstack 2 7 0 $vy1 $W $vy2
    set xm [expr {($px1+$px2)/2.0}]; set ym [expr {($py1+$py2)/2.0}]
    ::lay::pin PAD m7 [expr {$xm-5}] [expr {$ym-5}] [expr {$xm+5}] [expr {$ym+5}] 1
    ::lay::pin VDD m7 [expr {$xm-5}] [expr {$vy1+1}] [expr {$xm+5}] [expr {$vy2-1}] 2
    ::lay::pin VSS m7 [expr {$xm-5}] [expr {-$BUSH+1}] [expr {$xm+5}] -1 3
    # ---------------- metal paths for the HBM current
    set top [dict get $R top]
    set paths [list \
        [list "PAD strip over XDN, TopMetal1" 6 6 [expr {$py1 + $FRAME_W - $yc1}] $I] \
        [list "pad frame, TopMetal1 (current splits both ways)" 6 6 $FRAME_W [expr {$I/2.0}]] \
        [list "inner tap to each ring side (half of XDN's half)" 1 3 $BAR_M [expr {$I/4.0}]] \
        [list "ring side drop into the VSS bus" 1 4 $SIDE_W [expr {$I/4.0}]] \
        [list "VSS bus" 2 7 $BUSH $I] \
        [list "VDD bus" 2 7 $BUSH $I] \
        [list "XDP strap" 3 $top $ws [dict get $R istrap]] \
        [list "XDP anode block TopVia1 (the narrowest block)" cut [expr {[cuts [expr {[tcl::mathfunc::min {*}$blocks] - 0.84}] 0.42 0.42]*[cuts [expr {$ASTRIP - 0.84}] 0.42 0.42]}] $::lay::stack::I_TV1 [dict get $R istrap]] \
        [list "XDN contacts (one row counted)" cut [cuts [expr {$nwd - 0.14}] 0.16 0.18] $::lay::stack::I_CNT $I] \
        [list "XDN TopVia1 row" cut [cuts [expr {$nw - 0.84}] 0.42 0.42] $::lay::stack::I_TV1 $I] \
        [list "pad TopVia2, one side of the frame (one row counted)" cut [cuts [expr {$PAD_W - 1.0}] 0.9 1.06] $::lay::stack::I_TV2 [expr {$I/2.0}]] \
        [list "ring bottom side Via1 into the VSS bus (one row counted)" cut [cuts [expr {$W - 0.1}] 0.19 0.22] $::lay::stack::I_VIA [expr {$I/2.0}]]]
    # the drawn geometry: XDN's metal column (xdn_metal, Metal1..TopMetal1),
    # the inner tap's metal (tap_bar, Metal1..Metal3), the PAD strip
    # (pad_strip, TopMetal1) and the bottom of XDP's anode blocks (anode_y1)
    return [dict create bbox_um [list 0 [expr {-$BUSH}] $W $vy2] ring [list 0 0 $W $gy2] \
        pad [list $px1 $py1 $px2 $py2] opening [list [expr {$px1+$PAD_IN}] [expr {$py1+$PAD_IN}] [expr {$px2-$PAD_IN}] [expr {$py2-$PAD_IN}]] \
        xdn [list $xn1 $yn1 [expr {$xn1+$nwd}] $yn2] xdp_tub [list [expr {$ox - $::sp::geom::EXT_Y - $::sp::geom::NW_ENC}] [expr {$oy - $::sp::geom::NW_ENC}] \
            [expr {$ox + $pw + $::sp::geom::EXT_Y + $::sp::geom::NW_ENC}] [expr {$oy + $H + $::sp::geom::NW_ENC}]] \
        xdn_col [list $yc1 $yc2] xdp [list $pnf $pw $pl] frame $FRAME_W np_sp $NP_SP \
        xdn_metal [list $xn1 $yc1 $xn2 $yc2] tap_bar [list $TAP_W $yb1 [expr {$W-$TAP_W}] [expr {$yb1+$BAR_M}]] \
        pad_strip [list $xn1 $yc1 $xn2 [expr {$py1 + $FRAME_W}]] anode_y1 $ya1 \
        rules $R metal [metal $paths]]
}

# Entry point (inside Magic): draw cell dcpad into outdir (dcpad.mag, .gds)
# and write outdir/dcpad.layout.tcl (what the reports need).
proc ::dcpad::main {root outdir devs} {
    namespace eval ::sp {}
    source [file join $root lib geometry.tcl]
    cd $outdir
    drc off
    cellname create dcpad
    load dcpad
    set info [draw $devs]
    select top cell
    save dcpad
    gds write dcpad.gds
    set fh [open [file join $outdir dcpad.layout.tcl] w]
    puts $fh [list set info $info]
    close $fh
}
