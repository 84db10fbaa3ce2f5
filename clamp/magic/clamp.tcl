# clamp.tcl -- Magic generator of the RC-triggered rail clamp, cell `clamp`
# (issue 5).  Sourced inside Magic (kit magicrc) after layout/magic_util.tcl
# (::lay::r, ::lay::mstack).  Device by device the schematic clamp/clamp.spice:
#   MOS: drawn here with the kit's layer types (hvnfet/hvpfet on hvndiff/
#        hvpdiff, hvndc/hvpdc contacts), one p+ tap ring (hvpsd, VSS) round
#        every nMOS, one n+ tap ring (hvnsd, VDD) in the n-well round every
#        pMOS, closed and contacted all round (latch-up: every diffusion within
#        a few um of its tap).
#   rhigh, cap_cmim: the kit device generators (sg13g2::rhigh, ::cap_cmim via
#        magic::gencell; no kit cell of the IO/standard libraries).
# Floor plan (um, y up): VSS bus y -5..0 and VDD bus y 54..59 on Metal2..
# TopMetal2 over the whole width (pins VDD and VSS on TopMetal2); between them,
# left to right: XR1..XR16, the MIM cap, RN1..RN4, RG, MP1 MP2 MP3, MN2 MN3,
# the big nMOS MB (100 fingers 20/0.45, drain straps up to VDD, source straps
# down to VSS, Metal1 gate bar with a poly contact under every finger).
# Signals X N1 N2 G on Metal3 tracks under the VDD bus, Metal2 drops.

namespace eval ::clamp {
    variable YT 54.0        ;# VDD bus bottom edge (VSS bus top edge is y = 0)
    variable BUSH 5.0       ;# bus height
    variable TRACK {X 48.5 N1 49.5 N2 50.5 G 51.5}
    variable drops {}       ;# {net x} per drop
    variable fets {}
}

proc ::clamp::r {args} { ::lay::r {*}$args }

proc ::clamp::via1 {x y} {
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc ::clamp::via2 {x y} {
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m3 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Metal2 drop from (x, y) up to the track of net; registers the via2.
proc ::clamp::drop {net x y} {
    variable TRACK; variable drops
    set yt [dict get $TRACK $net]
    r m2 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$yt+0.18}]
    via2 $x $yt
    lappend drops [list $net $x]
}

# Metal2 riser from (x, y) up into the VDD bus (width w).
proc ::clamp::tovdd {x y {w 0.6}} {
    variable YT
    r m2 [expr {$x-$w/2}] $y [expr {$x+$w/2}] [expr {$YT+0.5}]
}
# Metal2 riser from (x, y) down into the VSS bus.
proc ::clamp::tovss {x y {w 0.6}} {
    r m2 [expr {$x-$w/2}] -0.5 [expr {$x+$w/2}] $y
}

# Multi-finger MOS: diffusion x0.. , y0..y0+w, nf fingers of length l.
# Contact columns alternate even/odd; Metal1+Metal2 straps on the diffusion
# with a Via1 strip.  Gate: poly fingers down to a poly bar (y0-1.0..y0-0.5)
# with a contact under every finger, Metal1 bar over it, Via1 pad at
# (x0-1.0, y0-0.75).  Returns dict x1 yd1 even odd gx gy.
proc ::clamp::fet {type x0 y0 w l nf} {
    set yd1 [expr {$y0+$w}]
    set diff [expr {$type eq "n" ? "hvndiff" : "hvpdiff"}]
    set fet  [expr {$type eq "n" ? "hvnfet" : "hvpfet"}]
    set cont [expr {$type eq "n" ? "hvndc" : "hvpdc"}]
    set x $x0
    set even {}; set odd {}; set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cw [expr {($i == 0 || $i == $nf) ? 0.34 : 0.38}]
        set xc [expr {$i == 0 ? $x+0.15 : ($i == $nf ? $x+0.19 : $x+0.19)}]
        r $diff $x $y0 [expr {$x+$cw}] $yd1
        r $cont [expr {$xc-0.08}] [expr {$y0+0.07}] [expr {$xc+0.08}] [expr {$yd1-0.07}]
        r m1 [expr {$xc-0.25}] [expr {$y0+0.02}] [expr {$xc+0.25}] [expr {$yd1-0.02}]
        r m2 [expr {$xc-0.25}] [expr {$y0+0.02}] [expr {$xc+0.25}] [expr {$yd1-0.02}]
        r via1 [expr {$xc-0.1}] [expr {$y0+0.2}] [expr {$xc+0.1}] [expr {$yd1-0.2}]
        if {$i % 2 == 0} { lappend even $xc } else { lappend odd $xc }
        set x [expr {$x+$cw}]
        if {$i == $nf} break
        r $fet $x $y0 [expr {$x+$l}] $yd1
        r poly $x [expr {$y0-0.5}] [expr {$x+$l}] $y0
        r poly $x $yd1 [expr {$x+$l}] [expr {$yd1+0.18}]
        lappend gates [expr {$x+$l/2.0}]
        set x [expr {$x+$l}]
    }
    set gx [expr {$x0-1.0}]
    set gy [expr {$y0-0.75}]
    set gend [expr {[lindex $gates end]+0.15}]
    r poly [expr {$gx-0.2}] [expr {$y0-1.0}] [expr {max($gend, [lindex $gates end]+$l/2.0)}] [expr {$y0-0.5}]
    foreach g [concat $gx $gates] {
        r pc [expr {$g-0.08}] [expr {$gy-0.08}] [expr {$g+0.08}] [expr {$gy+0.08}]
    }
    r m1 [expr {$gx-0.13}] [expr {$y0-0.95}] [expr {$gend}] [expr {$y0-0.55}]
    via1 $gx $gy
    return [dict create x1 $x yd1 $yd1 even $even odd $odd gx $gx gy $gy]
}

# Tap ring (outer edges x1 y1 x2 y2, 0.5 um wide), contacted all round,
# Metal1 over it.  type p: hvpsd (p-sub); n: hvnsd, with the n-well.
proc ::clamp::ring {type x1 y1 x2 y2} {
    set tap [expr {$type eq "p" ? "hvpsd" : "hvnsd"}]
    set tc  [expr {$type eq "p" ? "hvpsc" : "hvnsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.5}] $x1 [expr {$y2-0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.5}] $y2 [expr {$x2-0.5}] $y1 $x2 $y2] {
        r $tap $a $b $c $d
        r m1 $a $b $c $d
    }
    r $tc [expr {$x1+0.17}] [expr {$y1+0.17}] [expr {$x2-0.17}] [expr {$y1+0.33}]
    r $tc [expr {$x1+0.17}] [expr {$y2-0.33}] [expr {$x2-0.17}] [expr {$y2-0.17}]
    r $tc [expr {$x1+0.17}] [expr {$y1+0.67}] [expr {$x1+0.33}] [expr {$y2-0.67}]
    r $tc [expr {$x2-0.33}] [expr {$y1+0.67}] [expr {$x2-0.17}] [expr {$y2-0.67}]
    if {$type eq "n"} {
        r nwell [expr {$x1-0.62}] [expr {$y1-0.62}] [expr {$x2+0.62}] [expr {$y2+0.62}]
    }
}

# One small device with its ring and Metal2 bars: bar A (even columns, below,
# y0-2.05..-1.45), bar B (odd columns, above, yd1+0.55..+1.15).
# nMOS: A = source (VSS, down), B = drain; pMOS: B = source (VDD, up), A = drain.
# Returns {x_right dict}.
proc ::clamp::small {type x0 y0 w l nf dnet gnet} {
    variable fets
    set f [fet $type $x0 $y0 $w $l $nf]
    set x1 [dict get $f x1]; set yd1 [dict get $f yd1]
    set ev [dict get $f even]; set od [dict get $f odd]
    # straps onto the bars
    foreach xc $ev { r m2 [expr {$xc-0.25}] [expr {$y0-1.5}] [expr {$xc+0.25}] [expr {$y0+0.05}] }
    foreach xc $od { r m2 [expr {$xc-0.25}] [expr {$yd1-0.05}] [expr {$xc+0.25}] [expr {$yd1+0.6}] }
    set ax2 [expr {$type eq "p" ? $x1+1.15 : [lindex $ev end]+0.25}]
    r m2 [expr {[lindex $ev 0]-0.25}] [expr {$y0-2.05}] $ax2 [expr {$y0-1.45}]
    set bx1 [expr {[lindex $od 0]-0.25}]; set bx2 [expr {[lindex $od end]+0.25}]
    r m2 $bx1 [expr {$yd1+0.55}] $bx2 [expr {$yd1+1.15}]
    set rx1 [expr {$x0-2.5}]; set rx2 [expr {$x1+2.5}]
    ring [expr {$type eq "n" ? "p" : "n"}] $rx1 [expr {$y0-2.0}] $rx2 [expr {$yd1+1.1}]
    drop $gnet [dict get $f gx] [dict get $f gy]
    if {$type eq "n"} {
        # source bar on the ring's bottom side: tie, then down to VSS
        r via1 [expr {[lindex $ev 0]-0.1}] [expr {$y0-1.88}] [expr {[lindex $ev end]+0.1}] [expr {$y0-1.62}]
        tovss [expr {([lindex $ev 0]+[lindex $ev end])/2.0}] [expr {$y0-1.5}] \
            [expr {max(0.6, [lindex $ev end]-[lindex $ev 0]+0.5)}]
        drop $dnet [expr {($bx1+$bx2)/2.0}] [expr {$yd1+0.85}]
    } else {
        r via1 [expr {$bx1+0.15}] [expr {$yd1+0.72}] [expr {$bx2-0.15}] [expr {$yd1+0.98}]
        tovdd [expr {($bx1+$bx2)/2.0}] [expr {$yd1+0.85}] [expr {max(0.5, $bx2-$bx1)}]
        drop $dnet [expr {$x1+1.0}] [expr {$y0-1.75}]
    }
    lappend fets [list $type $w $l $nf]
    return [expr {$rx2 + ($type eq "n" ? 0 : 0.62)}]
}

# A kit rhigh (w 0.5) centred at (xc, yc); returns {ytop_pad ybot_pad} (pad centres).
proc ::clamp::rhigh {name xc yc l} {
    set h [expr {$l/2.0+0.43}]
    box values [::lay::snap [expr {$xc-0.25}]]um [::lay::snap [expr {$yc-$h}]]um [::lay::snap [expr {$xc-0.25}]]um [::lay::snap [expr {$yc-$h}]]um
    magic::gencell sg13g2::rhigh $name w 0.5 l $l guard 0
    # Metal1 over the kit cell's contact bars: the generator encloses them by
    # 0.043 um at the ends, the deck wants 0.05 (CntB.h1)
    foreach sgn {1 -1} {
        r m1 [expr {$xc-0.25}] [expr {$yc+$sgn*($l/2.0+0.09)}] [expr {$xc+0.25}] [expr {$yc+$sgn*($l/2.0+0.43)}]
    }
    set p [expr {$l/2.0+0.24}]
    return [list [expr {$yc+$p}] [expr {$yc-$p}]]
}
# Metal2 bridge between the pads of two resistors at (xa, y) and (xb, y).
proc ::clamp::bridge {xa xb y} {
    r m2 [expr {min($xa,$xb)-0.18}] [expr {$y-0.185}] [expr {max($xa,$xb)+0.18}] [expr {$y+0.185}]
}

proc ::clamp::main {outdir} {
    variable YT; variable BUSH; variable TRACK; variable drops
    set nfb 100
    set drops {}
    cd $outdir
    cellname create clamp
    load clamp
    # ---------------- trigger resistor XR1..XR16 (20 um), serpentine
    set xs {}
    for {set i 1} {$i <= 16} {incr i} {
        set x [expr {2.0 + 2.0*($i-1)}]
        lappend xs $x
        lassign [rhigh XR$i $x 35.0 20.0] yt yb
    }
    for {set i 0} {$i < 15} {incr i} {
        set y [expr {$i % 2 == 0 ? $yb : $yt}]
        bridge [lindex $xs $i] [lindex $xs $i+1] $y
    }
    tovdd [lindex $xs 0] $yt 0.36
    drop X [lindex $xs end] $yt
    # (no antenna diode: X carries the MIM top plate, 327 um^2 TopMetal1, and
    # MP1's gate, 3 x 0.675 = 2.03 um^2: Ant.b ratio 161 < 200.  MP1 was
    # 2 x 0.45 um (ratio 376); a kit dantenna on X was tried and dropped: its
    # corner diode (rs 486 kohm, cj = 0) stalls every transient bench.)
    # ---------------- MIM cap 18.5 x 18.5: plate (Metal5) 19.7 square
    set cx0 35.0; set cy0 1.5
    box values ${cx0}um ${cy0}um ${cx0}um ${cy0}um
    magic::gencell sg13g2::cap_cmim XC1 w 18.5 l 18.5
    set ccx [expr {$cx0+9.85}]; set ccy [expr {$cy0+9.85}]
    # bottom plate to the VSS bus (Metal5 strip)
    r m5 [expr {$ccx-6}] -0.5 [expr {$ccx+6}] [expr {$cy0+0.5}]
    # top plate (TopMetal1 on the MIM contact), up to a via tower Metal2..TopMetal1
    r m6 [expr {$ccx-9.05}] [expr {$ccy-9.05}] [expr {$ccx+9.05}] [expr {$ccy+9.05}]
    r m6 [expr {$ccx-1.1}] [expr {$ccy+9.0}] [expr {$ccx+1.1}] 25.2
    ::lay::mstack 2 6 [expr {$ccx-1.1}] 23.0 [expr {$ccx+1.1}] 25.2
    drop X $ccx 24.0
    # ---------------- detector load RN1..RN4 (42 um)
    set xs {}
    foreach i {1 2 3 4} {
        set x [expr {57.5 + 2.0*($i-1)}]
        lappend xs $x
        lassign [rhigh XRN$i $x 24.0 42.0] yt yb
    }
    bridge [lindex $xs 0] [lindex $xs 1] $yt
    bridge [lindex $xs 1] [lindex $xs 2] $yb
    bridge [lindex $xs 2] [lindex $xs 3] $yt
    # RN1 bottom = N1: jog left, riser
    set xr [expr {[lindex $xs 0]-1.0}]
    bridge $xr [lindex $xs 0] $yb
    drop N1 $xr $yb
    tovss [lindex $xs 3] $yb 0.36
    # ---------------- RG (34 um): top G, bottom VSS
    set xg 66.0
    lassign [rhigh XRG $xg 20.0 34.0] yt yb
    drop G $xg $yt
    tovss $xg $yb 0.36
    # ---------------- pMOS MP1 MP2 MP3 (top of the band), nMOS MN2 MN3 (bottom)
    set x 71.5
    foreach {w l nf d g} {3 0.675 1 N1 X  4 0.45 1 N2 N1  10 0.45 5 G N2} {
        set xe [small p $x [expr {42.0-$w}] $w $l $nf $d $g]
        set x [expr {$xe + 1.5 + 0.62 + 2.5}]
    }
    set x [expr {$x - 0.62}]
    foreach {w nf d g} {10 1 N2 N1  5 2 G N2} {
        set xe [small n $x 5.0 $w 0.45 $nf $d $g]
        set x [expr {$xe + 1.0 + 2.5}]
    }
    # ---------------- big nMOS MB: nfb fingers 20/0.45, drain VDD, source VSS
    set x0 [expr {$x + 1.0}]
    set y0 16.0
    set f [fet n $x0 $y0 20.0 0.45 $nfb]
    set x1 [dict get $f x1]; set yd1 [dict get $f yd1]
    ring p [expr {$x0-2.5}] [expr {$y0-2.0}] [expr {$x1+1.5}] [expr {$yd1+1.1}]
    # straps: Metal1 on the finger; Metal2, Metal3, Metal4 (0.5 um, Via
    # strips between them) from the finger to the bus: drains up to VDD,
    # sources down to VSS
    foreach xc [dict get $f odd] {
        r m2 [expr {$xc-0.25}] [expr {$yd1-0.05}] [expr {$xc+0.25}] [expr {$YT+0.5}]
        foreach m {m3 m4} { r $m [expr {$xc-0.25}] [expr {$y0+0.02}] [expr {$xc+0.25}] [expr {$YT+0.5}] }
        foreach v {via2 via3} { r $v [expr {$xc-0.1}] [expr {$y0+0.2}] [expr {$xc+0.1}] [expr {$YT-0.3}] }
    }
    foreach xc [dict get $f even] {
        r m2 [expr {$xc-0.25}] -0.5 [expr {$xc+0.25}] [expr {$y0+0.05}]
        foreach m {m3 m4} { r $m [expr {$xc-0.25}] -0.5 [expr {$xc+0.25}] [expr {$yd1-0.02}] }
        foreach v {via2 via3} { r $v [expr {$xc-0.1}] 0.3 [expr {$xc+0.1}] [expr {$yd1-0.2}] }
        r via1 [expr {$xc-0.1}] [expr {$y0-1.88}] [expr {$xc+0.1}] [expr {$y0-1.62}]
    }
    drop G [dict get $f gx] [dict get $f gy]
    set xend [expr {$x1 + 3.0}]
    # ---------------- Metal3 tracks
    set tracks {}
    foreach net [dict keys $TRACK] {
        set xsn [lmap d $drops {expr {[lindex $d 0] eq $net ? [lindex $d 1] : [continue]}}]
        set yt [dict get $TRACK $net]
        set tb [list [expr {[tcl::mathfunc::min {*}$xsn]-0.18}] [expr {$yt-0.2}] \
             [expr {[tcl::mathfunc::max {*}$xsn]+0.18}] [expr {$yt+0.2}]]
        r m3 {*}$tb
        dict set tracks $net $tb
        # net name (the benches probe X and G of the clamp by name)
        set xl [tcl::mathfunc::min {*}$xsn]
        ::lay::netlabel $net m3 $xl [expr {$yt-0.1}] [expr {$xl+0.1}] [expr {$yt+0.1}]
    }
    # ---------------- buses (Metal2..TopMetal2) and pins on TopMetal2
    ::lay::mstack 2 7 0 [expr {-$BUSH}] $xend 0
    ::lay::mstack 2 7 0 $YT $xend [expr {$YT+$BUSH}]
    # pin labels over the middle of MB: the port node of the extracted view
    # (extresist) sits there; in the tile the supply buses run over the whole
    # cell on TopMetal2, so the clamp's current does not enter at one end
    set xm [expr {($x0+$x1)/2.0}]
    ::lay::pin VDD m7 [expr {$xm-5}] [expr {$YT+1}] [expr {$xm+5}] [expr {$YT+$BUSH-1}] 1
    ::lay::pin VSS m7 [expr {$xm-5}] [expr {-$BUSH+1}] [expr {$xm+5}] -1 2
    select top cell
    save clamp
    writeall force clamp
    foreach c [cellname list children clamp] { writeall force $c }
    gds write clamp.gds
    # the drawn geometry (tracks: net -> its Metal3 track's box; drops:
    # {net x} per Metal2 drop)
    set wb [expr {$nfb*20.0}]
    set fh [open [file join $outdir clamp.layout.tcl] w]
    puts $fh [list set info [list bbox_um [list 0 [expr {-$BUSH}] $xend [expr {$YT+$BUSH}]] \
        mb_w $wb mb_nf $nfb mb_bbox [list [expr {$x0-2.5}] [expr {$y0-2.0}] [expr {$x1+1.5}] [expr {$yd1+1.1}]] \
        mb_diff [list $x0 $y0 $x1 $yd1] yt $YT \
        bus_h $BUSH fets $::clamp::fets tracks $tracks drops $drops]]
    close $fh
}
