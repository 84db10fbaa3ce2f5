# tests/fault_cell.tcl -- helpers of the Magic edit scripts of tests/faults/
# (block_*.tcl, scan_size.tcl, ring_*.tcl; a helper of the tests, no fault
# itself), sourced inside Magic in the folder of a COPY of a drawn cell
# (plant_cell, tests/common.tcl).  Coordinates in um, snapped to the 5 nm
# grid.
namespace eval ::cf {}

# Start an edit script: argv {ROOT CELL ARGS...}; loads the cell and returns
# {root cell info args}, info the generator's info of the cell.
proc ::cf::start {argv} {
    set args [lassign $argv root cell]
    set info [readinfo $cell]
    load $cell
    return [list $root $cell $info $args]
}

# The generator's info of cell (CELL.layout.tcl in the copy's folder).
proc ::cf::readinfo {cell} {
    set f $cell.layout.tcl
    if {![file exists $f]} { error "no $f in [pwd]" }
    set info {}
    source $f
    return $info
}

proc ::cf::snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc ::cf::setbox {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# The Magic types of the edit cell's paint in a box (long names: metal1,
# via2, hvnfet, ...).
proc ::cf::types {x1 y1 x2 y2} {
    ::cf::setbox $x1 $y1 $x2 $y2
    select clear
    select area
    set t [lindex [what -list] 0]
    select clear
    return [lsort -unique $t]
}

# Fail (nothing written) when the box holds any of the types.
proc ::cf::clear {what pattern x1 y1 x2 y2} {
    set hit [lsearch -all -inline -regexp [types $x1 $y1 $x2 $y2] $pattern]
    if {[llength $hit]} { error "$what: [join $hit {, }] at x [snap $x1]..[snap $x2], y [snap $y1]..[snap $y2] um" }
}

proc ::cf::erase_box {layer x1 y1 x2 y2} {
    ::cf::setbox $x1 $y1 $x2 $y2
    erase $layer
}

proc ::cf::fill {layer x1 y1 x2 y2} {
    ::cf::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Erase the layers in the box, then check that no type matching pattern is
# left there.
proc ::cf::cut {what layers pattern x1 y1 x2 y2} {
    ::cf::setbox $x1 $y1 $x2 $y2
    foreach l $layers { erase $l }
    clear "$what: left in the cut" $pattern $x1 $y1 $x2 $y2
}

# Open a net's metal in the box: fail when a via of the net (vias, a type
# pattern) sits there, then erase layers and check that none of pattern is
# left.
proc ::cf::open_net {what vias layers pattern x1 y1 x2 y2} {
    clear $what $vias $x1 $y1 $x2 $y2
    cut $what $layers $pattern $x1 $y1 $x2 $y2
}

# {x1 y1 x2 y2 w tap contact}: the guard ring a ring_*.tcl script edits,
# from info: its outer box and width (um) and the Magic types of its tap and
# its contact.  A stack: its p+ ring (info ring, ringw; Magic's
# ptap/ptapc, layout/stack.tcl ::lay::stack::ring).  The clamp: the p+ ring
# round MB (info mb_bbox; 0.5 um of hvpsd/hvpsc, clamp/magic/clamp.tcl
# ::clamp::ring).  The mux slice: the p+ ring round the nMOS switch (info
# pring; 0.5 um of hvpsd/hvpsc, mux/magic/slice.tcl).  The DC pad's info
# has a 'ring' but no 'ringw': it is not one of these rings.
proc ::cf::ring {info} {
    if {[dict exists $info ring] && [dict exists $info ringw]} {
        return [list {*}[dict get $info ring] [dict get $info ringw] ptap ptapc]
    }
    if {[dict exists $info mb_bbox]} {
        return [list {*}[dict get $info mb_bbox] 0.5 hvpsd hvpsc]
    }
    if {[dict exists $info pring]} {
        return [list {*}[dict get $info pring] 0.5 hvpsd hvpsc]
    }
    error "the cell's info names no ring (keys ring and ringw, mb_bbox or pring)"
}

# The widest stretch of {a b} that none of xs (each widened by h either
# side) falls into: {u v}.
proc ::cf::widest {a b xs h} {
    set free [list [list $a $b]]
    foreach x $xs {
        set next {}
        foreach iv $free {
            lassign $iv u v
            if {$x - $h > $u} { lappend next [list $u [expr {min($v, $x - $h)}]] }
            if {$x + $h < $v} { lappend next [list [expr {max($u, $x + $h)}] $v] }
        }
        set free [lmap iv $next {expr {[lindex $iv 1] > [lindex $iv 0] ? $iv : [continue]}}]
    }
    set best {}
    foreach iv $free {
        if {$best eq "" || [lindex $iv 1] - [lindex $iv 0] > [lindex $best 1] - [lindex $best 0]} { set best $iv }
    }
    if {$best eq ""} { error "no free stretch in $a..$b" }
    return $best
}

# The mux slice's middle A strap of the nMOS switch and the B strap right
# of it (info nmos, yd, strap_w): {a b hw ym}, the two straps' centres, their
# half width and the middle of the fingers.
proc ::cf::mux_pair {info} {
    lassign [dict get $info nmos] - - acols bcols
    lassign [dict get $info yd] y0 y1
    set k [expr {[llength $acols]/2}]
    set a [lindex $acols $k]; set b [lindex $bcols $k]
    if {$b eq "" || $b <= $a} { error "no B strap right of the nMOS's A strap $k" }
    return [list $a $b [expr {[dict get $info strap_w]/2.0}] [expr {($y0 + $y1)/2.0}]]
}

# Two of the clamp's Metal3 tracks, lo below hi (info tracks, drops):
# {lo-box hi-box xc}, xc the middle of the widest stretch of both that is
# 0.5 um clear of every Metal2 drop (at least len um long); no other track
# may run between them.
proc ::cf::track_pair {info lo hi len} {
    set a [dict get $info tracks $lo]; set b [dict get $info tracks $hi]
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$by1 <= $ay2} { error "$hi's track (y $by1..$by2) is not above $lo's (y $ay1..$ay2)" }
    foreach n [dict keys [dict get $info tracks]] {
        if {$n in [list $lo $hi]} continue
        lassign [dict get $info tracks $n] - y1 - y2
        if {$y2 > $ay1 && $y1 < $by2} { error "the track of $n runs between $lo's and $hi's" }
    }
    lassign [widest [expr {max($ax1, $bx1)}] [expr {min($ax2, $bx2)}] \
        [lmap d [dict get $info drops] {lindex $d 1}] 0.5] u v
    if {$v - $u < $len} { error "no stretch of $len um of $lo's and $hi's tracks clear of the drops" }
    return [list $a $b [expr {($u + $v)/2.0}]]
}

# Save the copy, write its GDS again (the test runs the flow's GDS steps
# after it: ::sp::layout::rhigh_implants, and for the central block
# ::sp::kitlvs::tie_labels) and say what was planted.
proc ::cf::done {cell what} {
    select top cell
    save $cell
    gds write $cell.gds
    puts "planted: $cell, $what"
}
