# rowcells.tcl -- row-cell drawing kit of the scan register and the mux
# drivers (issue 7).  Sourced inside Magic (kit magicrc); draws with the kit's
# layer types only (no kit cell, no kit generator): sg13_hv_nmos = hvnfet on
# hvndiff, sg13_hv_pmos = hvpfet on hvpdiff in nwell.  Units: um, 5 nm grid.
#
# A row: VSS rail (Metal1 on a p-tap strip) at y = 0, nMOS strip, a gap with
# three pin rows, pMOS strip in the n-well, VDD rail (Metal1 on an n-tap strip).
#   pin row A  y = 2.13  gate contacts (n and p gate on one poly, or n gate)
#   pin row B  y = 2.68  drain/source straps (via1 pads)
#   pin row C  y = 3.23  p gates when a transmission gate splits its poly
# Every pin is a Metal1 pad with a Via1; the router (route) connects the pins
# of a net by Metal2 stubs up/down to a Metal3 track.  Every pin has an x of
# its own, at least PINPITCH from any other pin (so the Metal2 stubs never
# meet); cells are drawn with that spacing built in.
#
# A cell is a list of columns, left to right:
#   {c NNET PNET}   diffusion contact column (net "" = diffusion continues
#                   without a contact; VSS/VDD go to the rails)
#   {g NG PG LN LP} gate column: nMOS gate net NG (length LN), pMOS gate PG
#                   (LP).  NG != PG (transmission gate): the p gate's poly
#                   jogs right at pin row C to the next free pin column.
#   {x}             empty pin column (hosts a jogged p-gate pin)
# and the strip widths WN (nMOS) and WP (pMOS) of the cell.

namespace eval ::mxl {
    variable G 0.005
    # vertical plan
    variable YTAP 0.0      ;# VSS rail / p-tap centre
    variable YN0 0.65      ;# nMOS diffusion bottom
    variable WNMAX 1.2
    variable YNW0 2.5      ;# n-well bottom
    variable YP0 3.5       ;# pMOS diffusion bottom
    variable WPMAX 2.4
    variable YVDD 6.55     ;# VDD rail / n-tap centre
    variable YNW1 7.4      ;# n-well top
    variable ROWA 2.13
    variable ROWB 2.68
    variable ROWC 3.23
    # horizontal
    variable CE 0.44       ;# end contact region (gate -> contact 0.21, contact 0.16, enclosure 0.07)
    variable CM 0.58       ;# contact region between two gates
    variable CN 0.30       ;# diffusion between two gates without contact
    variable CX 0.70       ;# empty pin column
    variable CGAP 0.40     ;# diffusion gap between cells
    variable PINPITCH 0.49
    # Metal3 tracks
    variable TRACK0 -0.5
    variable TPITCH 0.5
    # log of drawn pins: list {net x y}
    variable pins {}
    variable devices {}
    # log of drawn gate columns: list {ng pg xa ln lp yn0 yn1 yp0 yp1 nl nr},
    # the nMOS channel xa..xa+ln, yn0..yn1, the pMOS's xa..xa+lp, yp0..yp1,
    # nl/nr the nMOS-side nets of the contact columns left and right ("" none)
    variable gates {}
}

proc ::mxl::s {v} { variable G; format %.3f [expr {round($v/$G)*$G}] }

proc ::mxl::r {layer x1 y1 x2 y2} {
    set x1 [s $x1]; set y1 [s $y1]; set x2 [s $x2]; set y2 [s $y2]
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    if {$x2 <= $x1 || $y2 <= $y1} { error "empty rectangle $layer $x1 $y1 $x2 $y2" }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ::mxl::lbl {name layer x1 y1 x2 y2 {port {}}} {
    box values [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    uplevel #0 [list label $name c $layer]
    if {$port ne ""} {
        select area label
        port make
        port index $port
        port class inout
        port use signal
        select clear
    }
}

# Via1 with Metal1 and Metal2 pads centred at (x, y); registers a pin.
proc ::mxl::via1 {x y} {
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc ::mxl::via2 {x y} {
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m3 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc ::mxl::pin {net x y} {
    variable pins
    via1 $x $y
    lappend pins [list $net [s $x] [s $y]]
}

# Poly contact with pad, centred at (x, y).
proc ::mxl::polypin {net x y} {
    r poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    r pc   [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
    pin $net $x $y
}

proc ::mxl::israil {n} { expr {$n in {VDD VSS}} }

# Width of a column.
proc ::mxl::colw {col prev next} {
    variable CE; variable CM; variable CN; variable CX
    switch -- [lindex $col 0] {
        g { return [expr {max([lindex $col 3], [lindex $col 4])}] }
        x { return $CX }
        c {
            set inner [expr {$prev ne "" && $next ne ""}]
            if {[lindex $col 1] eq "" && [lindex $col 2] eq ""} { return $CN }
            if {$inner} { return $CM }
            return $CE
        }
    }
}

# Draw one cell with its left diffusion edge at x0.  Returns the right edge.
#   name: for the device log; wn, wp: strip widths; cols: column list
proc ::mxl::cell {name x0 wn wp cols} {
    variable YN0; variable YP0; variable WNMAX; variable WPMAX
    variable ROWA; variable ROWB; variable ROWC; variable YTAP; variable YVDD
    variable devices; variable gates
    if {$wn > $WNMAX + 1e-9 || $wp > $WPMAX + 1e-9} { error "cell $name: strip wider than the row allows" }
    set yn1 [expr {$YN0 + $wn}]
    set yp1 [expr {$YP0 + $wp}]
    # column x positions
    set xs {}
    set x $x0
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $cols $i]
        set prev [expr {$i > 0 && [lindex $cols [expr {$i-1}] 0] eq "g" ? "g" : ""}]
        set next [expr {$i < $n-1 && [lindex $cols [expr {$i+1}] 0] eq "g" ? "g" : ""}]
        set w [colw $col $prev $next]
        lappend xs [list $x [expr {$x+$w}] $prev $next]
        set x [expr {$x+$w}]
    }
    # diffusion extent: from the first to the last non-x column
    set dx1 $x0
    set dx2 $x0
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $cols $i 0] ne "x"} { set dx2 [lindex $xs $i 1] }
    }
    r hvndiff $dx1 $YN0 $dx2 $yn1
    r hvpdiff $dx1 $YP0 $dx2 $yp1
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $cols $i]
        lassign [lindex $xs $i] xa xb prev next
        switch -- [lindex $col 0] {
            g {
                lassign $col - ng pg ln lp
                # nMOS gate and pMOS gate, left-aligned
                r hvnfet $xa $YN0 [expr {$xa+$ln}] $yn1
                r poly $xa [expr {$YN0-0.18}] [expr {$xa+$ln}] $YN0
                r hvpfet $xa $YP0 [expr {$xa+$lp}] $yp1
                r poly $xa $yp1 [expr {$xa+$lp}] [expr {$yp1+0.18}]
                set xc [expr {$xa + min($ln,$lp)/2.0}]
                if {$ng eq $pg} {
                    r poly $xa $yn1 [expr {$xa+min($ln,$lp)}] $YP0
                    if {$ln > $lp} { r poly $xa $yn1 [expr {$xa+$ln}] [expr {$ROWA+0.15}] }
                    if {$lp > $ln} { r poly $xa [expr {$ROWA-0.15}] [expr {$xa+$lp}] $YP0 }
                    polypin $ng $xc $ROWA
                } else {
                    r poly $xa $yn1 [expr {$xa+$ln}] [expr {$ROWA+0.15}]
                    polypin $ng [expr {$xa+$ln/2.0}] $ROWA
                    r poly $xa [expr {$ROWC-0.15}] [expr {$xa+$lp}] $YP0
                    # jog right to the next x column
                    set j [expr {$i+1}]
                    while {$j < $n && [lindex $cols $j 0] ne "x"} { incr j }
                    if {$j >= $n} { error "cell $name: split gate without an x column" }
                    set xp [expr {([lindex $xs $j 0] + [lindex $xs $j 1])/2.0}]
                    r poly $xa [expr {$ROWC-0.15}] [expr {$xp+0.15}] [expr {$ROWC+0.15}]
                    polypin $pg $xp $ROWC
                }
                lappend devices [list $name $ng $pg $ln $lp $wn $wp]
                set nb {}
                foreach j [list [expr {$i-1}] [expr {$i+1}]] {
                    set cj [expr {$j >= 0 && $j < $n ? [lindex $cols $j] : {}}]
                    lappend nb [expr {[lindex $cj 0] eq "c" ? [lindex $cj 1] : ""}]
                }
                lappend gates [list $ng $pg [s $xa] $ln $lp $YN0 [s $yn1] $YP0 [s $yp1] {*}$nb]
            }
            c {
                lassign $col - nn pn
                # contact x: inner columns centred, end columns at 0.21 from the gate
                if {$prev ne "" && $next ne ""} {
                    set xc [expr {($xa+$xb)/2.0}]
                } elseif {$prev ne ""} {
                    set xc [expr {$xa+0.21+0.08}]
                } else {
                    set xc [expr {$xb-0.21-0.08}]
                }
                set xl [expr {$xc-0.08}]; set xr [expr {$xc+0.08}]
                if {$nn ne ""} {
                    r hvndc $xl [expr {$YN0+0.07}] $xr [expr {$yn1-0.07}]
                    if {[israil $nn]} {
                        if {$nn ne "VSS"} { error "cell $name: n contact on $nn" }
                        r m1 $xl $YTAP $xr [expr {$yn1-0.02}]
                    } else {
                        r m1 $xl [expr {$YN0+0.02}] $xr $ROWB
                    }
                }
                if {$pn ne ""} {
                    r hvpdc $xl [expr {$YP0+0.07}] $xr [expr {$yp1-0.07}]
                    if {[israil $pn]} {
                        if {$pn ne "VDD"} { error "cell $name: p contact on $pn" }
                        r m1 $xl [expr {$YP0+0.02}] $xr $YVDD
                    } else {
                        r m1 $xl $ROWB $xr [expr {$yp1-0.02}]
                    }
                }
                # one pin per non-rail net of the column
                set pn2 [expr {[israil $pn] ? "" : $pn}]
                set nn2 [expr {[israil $nn] ? "" : $nn}]
                if {$nn2 ne "" && $pn2 ne "" && $nn2 ne $pn2} { error "cell $name: column joins $nn2 and $pn2" }
                set net [expr {$nn2 ne "" ? $nn2 : $pn2}]
                if {$net ne ""} { pin $net $xc $ROWB }
            }
            x {}
        }
    }
    return $x
}

# Rails, taps and n-well under cells from x1 to x2.
proc ::mxl::rails {x1 x2} {
    variable YTAP; variable YVDD; variable YNW0; variable YNW1
    r hvpsd $x1 [expr {$YTAP-0.2}] $x2 [expr {$YTAP+0.2}]
    r hvpsc [expr {$x1+0.15}] [expr {$YTAP-0.08}] [expr {$x2-0.15}] [expr {$YTAP+0.08}]
    r m1 $x1 [expr {$YTAP-0.35}] $x2 [expr {$YTAP+0.35}]
    r hvnsd $x1 [expr {$YVDD-0.2}] $x2 [expr {$YVDD+0.2}]
    r hvnsc [expr {$x1+0.15}] [expr {$YVDD-0.08}] [expr {$x2-0.15}] [expr {$YVDD+0.08}]
    r m1 $x1 [expr {$YVDD-0.35}] $x2 [expr {$YVDD+0.35}]
    r nwell $x1 $YNW0 $x2 $YNW1
}

# Track y of track index k.
proc ::mxl::ty {k} { variable TRACK0; variable TPITCH; expr {$TRACK0 + $k*$TPITCH} }

# Route the drawn pins: every net with two or more pins (or one pin and an
# edge) gets a Metal3 track; each pin a Metal2 stub to it.
#   fixed: dict net -> {track xleft xright}  (nets on given tracks, e.g. the
#          global lines and D/Q, xleft/xright extend them to the cell edges)
#   skip:  nets that get no track (single-pin outputs brought out otherwise)
# Returns the number of tracks used.
proc ::mxl::route {fixed skip ntrack_min} {
    variable pins; variable PINPITCH
    # pin x uniqueness
    set xsorted [lsort -real -index 1 $pins]
    for {set i 1} {$i < [llength $xsorted]} {incr i} {
        set a [lindex $xsorted [expr {$i-1}]]; set b [lindex $xsorted $i]
        if {[lindex $b 1] - [lindex $a 1] < $PINPITCH - 1e-6} {
            error "pins too close: $a / $b"
        }
    }
    set nets [dict create]
    foreach p $pins {
        lassign $p net x y
        dict lappend nets $net [list $x $y]
    }
    # intervals
    set iv {}
    dict for {net ps} $nets {
        if {$net in $skip} continue
        set xs [lmap p $ps {lindex $p 0}]
        set lo [::tcl::mathfunc::min {*}$xs]; set hi [::tcl::mathfunc::max {*}$xs]
        if {[dict exists $fixed $net]} {
            lassign [dict get $fixed $net] k xl xr
            if {$xl ne ""} { set lo [expr {min($lo,$xl)}] }
            if {$xr ne ""} { set hi [expr {max($hi,$xr)}] }
            dict set iv $net [list $k $lo $hi]
        } elseif {[llength $ps] > 1} {
            dict set iv $net [list {} $lo $hi]
        } else {
            error "net $net has a single pin and no fixed track"
        }
    }
    # occupancy of fixed tracks
    set occ [dict create]
    dict for {net v} $iv {
        lassign $v k lo hi
        if {$k ne ""} { dict lappend occ $k [list $lo $hi] }
    }
    set order [lsort -real -index 1 [lmap {n v} $iv {list $n {*}[lrange $v 1 2] [lindex $v 0]}]]
    set order [lsort -real -index 1 [lmap {n v} $iv {list $n [lindex $v 1] [lindex $v 2] [lindex $v 0]}]]
    set used [expr {$ntrack_min}]
    foreach o $order {
        lassign $o net lo hi k
        if {$k eq ""} {
            for {set k $ntrack_min} {1} {incr k} {
                set ok 1
                if {[dict exists $occ $k]} {
                    foreach s [dict get $occ $k] {
                        lassign $s a b
                        if {!($hi + 0.6 < $a || $lo - 0.6 > $b)} { set ok 0; break }
                    }
                }
                if {$ok} break
            }
            dict lappend occ $k [list $lo $hi]
            dict set iv $net [list $k $lo $hi]
        }
        set used [expr {max($used, $k+1)}]
    }
    # draw
    dict for {net v} $iv {
        lassign $v k lo hi
        set y [ty $k]
        r m3 [expr {$lo-0.18}] [expr {$y-0.13}] [expr {$hi+0.18}] [expr {$y+0.13}]
        foreach p [dict get $nets $net] {
            lassign $p x py
            set ya [expr {min($py,$y)-0.18}]; set yb [expr {max($py,$y)+0.18}]
            if {$yb - $ya < 0.6} { set ya [expr {($ya+$yb)/2.0-0.3}]; set yb [expr {$ya+0.6}] }
            r m2 [expr {$x-0.13}] $ya [expr {$x+0.13}] $yb
            via2 $x $y
        }
    }
    return [list $used $iv]
}
