# register.tcl -- Magic generator of the scan register sp_scan<N> (issue 7).
# Sourced inside Magic after rowcells.tcl.  One flat cell: N identical bits
# in a row (flip-flop + update latch, scan/scan.spice), then the scan-out
# buffer.  Transistor sizes are those of scan/scan.spice (LVS compares them).
#
# Metal3 tracks: 0 = the data line (SI -> D of bit 0, Q of bit i = D of bit
# i+1, last Q -> buffer), 1 = CLK, 2 = UPD, 3 = RSTB, then each bit's local
# nets.  CLK, UPD, RSTB and SO have their pins at the buffer (right) end, so
# the clock reaches the last bit first (skew against the data direction:
# hold-safe).  SEL<i> leaves each bit on Metal2 at the top edge.

namespace eval ::mxl::reg {
    variable LN 0.45
    variable LP 0.4
}

# Cells of the kit, as (name wn wp cols) with net names substituted.
proc ::mxl::reg::inv {a y {wn 0.6} {wp 1.2} {ln 0.45} {lp 0.4}} {
    list $wn $wp [list [list c VSS VDD] [list g $a $a $ln $lp] [list c $y $y]]
}
proc ::mxl::reg::tg {a b en enb} {
    list 0.6 1.2 [list [list c $a $a] [list g $en $enb 0.45 0.4] [list c $b $b] [list x]]
}
proc ::mxl::reg::nand2 {a b y} {
    list 0.6 1.2 [list [list c $y $y] [list g $a $a 0.45 0.4] [list c "" VDD] \
        [list g $b $b 0.45 0.4] [list c VSS $y]]
}

# The cell list of one bit; p = prefix of local nets, d/q = data nets.
proc ::mxl::reg::bitcells {p d q sel} {
    set L {}
    # flip-flop (sp_dff)
    lappend L [inv CLK ${p}cb 1.2 2.4]
    lappend L [inv ${p}cb ${p}cd 1.2 2.4]
    lappend L [tg $d ${p}m ${p}cb ${p}cd]
    lappend L [inv ${p}m ${p}mb 1.2 2.4]
    lappend L [inv ${p}mb ${p}mf 0.3 0.3 1.0 1.0]
    lappend L [tg ${p}mf ${p}m ${p}cd ${p}cb]
    lappend L [tg ${p}mb ${p}s ${p}cd ${p}cb]
    lappend L [inv ${p}s ${p}qi 1.2 2.4]
    lappend L [inv ${p}qi ${p}sf 0.3 0.3 1.0 1.0]
    lappend L [tg ${p}sf ${p}s ${p}cb ${p}cd]
    lappend L [inv ${p}qi ${p}qb 0.6 1.2 5.0 5.0]
    lappend L [inv ${p}qb $q]
    # update latch (sp_lat)
    lappend L [inv UPD ${p}ub]
    lappend L [inv ${p}ub ${p}ud]
    lappend L [tg $q ${p}x ${p}ud ${p}ub]
    lappend L [nand2 ${p}x RSTB ${p}xn]
    lappend L [inv ${p}xn ${p}xf 0.3 0.3 1.0 1.0]
    lappend L [tg ${p}xf ${p}x ${p}ub ${p}ud]
    lappend L [inv ${p}xn $sel]
    return $L
}

proc ::mxl::reg::sobufcells {a y} {
    set L {}
    lappend L [list 1.2 2.4 [list [list c VSS VDD] [list g $a $a 0.45 0.4] [list c sob sob] \
        [list g $a $a 0.45 0.4] [list c VSS VDD]]]
    lappend L [list 1.2 2.4 [list [list c VSS VDD] [list g sob sob 0.45 0.4] [list c $y $y] \
        [list g sob sob 0.45 0.4] [list c VSS VDD]]]
    return $L
}

# Draw cells from x0; returns right edge (with the half gap margin).
proc ::mxl::reg::place {x0 cells} {
    set x [expr {$x0 + $::mxl::CGAP/2.0}]
    set i 0
    foreach c $cells {
        lassign $c wn wp cols
        set x [::mxl::cell c$i $x $wn $wp $cols]
        set x [expr {$x + $::mxl::CGAP}]
        incr i
    }
    return [expr {$x - $::mxl::CGAP/2.0}]
}

proc ::mxl::reg::main {n outdir} {
    set name sp_scan$n
    cellname create $name
    load $name
    set x 0.0
    set tops {}
    set sels {}
    set W 0
    set ntr 0
    set routes {}
    set ::mxl::gates {}
    for {set i 0} {$i < $n} {incr i} {
        set ::mxl::pins {}
        set d [expr {$i == 0 ? "SI" : "q[expr {$i-1}]"}]
        set q "q$i"
        set x1 [place $x [bitcells b${i}_ $d $q SEL$i]]
        set fixed [dict create $d [list 0 $x {}] $q [list 0 {} $x1] \
            CLK [list 1 $x $x1] UPD [list 2 $x $x1] RSTB [list 3 $x $x1]]
        lassign [::mxl::route $fixed [list SEL$i] 4] used iv
        dict for {net v} $iv { lappend routes [list $i $net {*}$v] }
        set ntr [expr {max($ntr,$used)}]
        # SEL pin: Metal2 up to the top edge (drawn below, once the height is known)
        foreach p $::mxl::pins { if {[lindex $p 0] eq "SEL$i"} { lappend sels [list $i {*}[lrange $p 1 2]] } }
        ::mxl::rails $x $x1
        if {$i == 0} { set W [expr {$x1-$x}] }
        set x $x1
    }
    # scan-out buffer
    set ::mxl::pins {}
    set last "q[expr {$n-1}]"
    set x1 [place $x [sobufcells $last SO]]
    set x1 [expr {$x1 + 1.0}]
    set fixed [dict create $last [list 0 $x {}]]
    lassign [::mxl::route $fixed {SO} 4] used iv
    set ntr [expr {max($ntr,$used)}]
    foreach p $::mxl::pins { if {[lindex $p 0] eq "SO"} { set sop [lrange $p 1 2] } }
    ::mxl::rails $x $x1
    # global lines through the buffer to the right edge
    foreach k {1 2 3} {
        set y [::mxl::ty $k]
        ::mxl::r m3 [expr {$x-0.18}] [expr {$y-0.13}] $x1 [expr {$y+0.13}]
    }
    set xend $x1
    # n-well beyond the row ends (NW.c1/NW.e1: 0.62 um over HV p+ and n-tap)
    ::mxl::r nwell -0.7 $::mxl::YNW0 0 $::mxl::YNW1
    ::mxl::r nwell $xend $::mxl::YNW0 [expr {$xend+0.7}] $::mxl::YNW1
    set ytop [expr {max([::mxl::ty $ntr] + 0.3, $::mxl::YNW1 + 0.3)}]
    # SEL and SO: Metal2 to the top edge, ports there
    set idx 8
    foreach s $sels {
        lassign $s i px py
        ::mxl::r m2 [expr {$px-0.13}] $py [expr {$px+0.13}] $ytop
        ::mxl::lbl SEL$i m2 [expr {$px-0.13}] [expr {$ytop-0.3}] [expr {$px+0.13}] $ytop [expr {8+$i}]
    }
    lassign $sop px py
    ::mxl::r m2 [expr {$px-0.13}] $py [expr {$px+0.13}] $ytop
    ::mxl::lbl SO m2 [expr {$px-0.13}] [expr {$ytop-0.3}] [expr {$px+0.13}] $ytop 7
    # ports: VDD VSS SI CLK UPD RSTB SO SEL0..
    ::mxl::lbl VDD m1 0 [expr {$::mxl::YVDD-0.35}] 0.5 [expr {$::mxl::YVDD+0.35}] 1
    ::mxl::lbl VSS m1 0 [expr {$::mxl::YTAP-0.35}] 0.5 [expr {$::mxl::YTAP+0.35}] 2
    set y0 [::mxl::ty 0]
    ::mxl::lbl SI m3 0 [expr {$y0-0.13}] 0.3 [expr {$y0+0.13}] 3
    foreach {net k idx} {CLK 1 4 UPD 2 5 RSTB 3 6} {
        set y [::mxl::ty $k]
        ::mxl::lbl $net m3 [expr {$xend-0.3}] [expr {$y-0.13}] $xend [expr {$y+0.13}] $idx
    }
    select top cell
    set bb [box values]
    # Magic runs in outdir (a path given to 'save' would rename the cell)
    cd $outdir
    save $name
    gds write $name.gds
    set fh [open [file join $outdir $name.layout.tcl] w]
    # (routes: {bit net track x1 x2} per Metal3 route of a bit, the track at
    # y = ::mxl::ty track, 0.26 um wide, from x1-0.18 to x2+0.18; gates: the
    # row cells' gate log ::mxl::gates)
    puts $fh [list set info [list bbox_um [list 0 [::mxl::ty 0] $xend $ytop] bit_w $W tracks $ntr \
        track0 $::mxl::TRACK0 tpitch $::mxl::TPITCH routes $routes gates $::mxl::gates]]
    close $fh
}
