# ring_where.tcl -- sourced by the guard-ring edit scripts tests/faults/
# ring_gap.tcl, ring_nocont.tcl and ring_wrongnet.tcl (inside Magic, in the
# folder of a copy of a drawn cell): the ring those scripts edit, from the
# generator's info in CELL.layout.tcl.  Not a fault itself.
namespace eval ::ringfault {}

# {x1 y1 x2 y2 w tap contact}: the ring's outer box and width (um) and the
# Magic types of its tap and its contact.  A stack: its p+ ring (info ring,
# ringw; Magic's ptap/ptapc, layout/stack.tcl ::lay::stack::ring).  The
# clamp: the p+ ring round MB (info mb_bbox; 0.5 um of hvpsd/hvpsc,
# clamp/magic/clamp.tcl ::clamp::ring).  The mux slice: the p+ ring round
# the nMOS switch (info pring; 0.5 um of hvpsd/hvpsc, mux/magic/slice.tcl).
proc ::ringfault::ring {cell} {
    set f $cell.layout.tcl
    if {![file exists $f]} { error "ring_where.tcl: no $f in [pwd]" }
    set info {}
    source $f
    if {[dict exists $info ring]} {
        return [list {*}[dict get $info ring] [dict get $info ringw] ptap ptapc]
    }
    if {[dict exists $info mb_bbox]} {
        return [list {*}[dict get $info mb_bbox] 0.5 hvpsd hvpsc]
    }
    if {[dict exists $info pring]} {
        return [list {*}[dict get $info pring] 0.5 hvpsd hvpsc]
    }
    error "ring_where.tcl: $f names no ring (keys ring/ringw, mb_bbox or pring)"
}
