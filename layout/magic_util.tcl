# magic_util.tcl -- small drawing helpers for the stackpad Magic generators.
# Sourced inside Magic (magic -dnull -noconsole -rcfile <kit magicrc>).
# All coordinates in um; every value is snapped to the 5 nm manufacturing grid.

namespace eval ::lay {
    variable GRID 0.005
    # painted rectangles, kept for the generator's own reports:
    # list of {layer x1 y1 x2 y2}
    variable painted {}
}

proc ::lay::snap {v} {
    variable GRID
    return [format %.3f [expr {round($v / $GRID) * $GRID}]]
}
# snap outward/inward helpers (for enclosures computed from currents)
proc ::lay::snapup {v} {
    variable GRID
    return [format %.3f [expr {ceil($v / $GRID - 1e-9) * $GRID}]]
}

# Paint layer on the rectangle (x1,y1)-(x2,y2), um.
proc ::lay::r {layer x1 y1 x2 y2} {
    variable painted
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    if {$x2 - $x1 <= 0 || $y2 - $y1 <= 0} {
        return -code error "empty rectangle $layer $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    lappend painted [list $layer $x1 $y1 $x2 $y2]
}

# A pin: label on layer at the centre of the rectangle, made a port.
proc ::lay::pin {name layer x1 y1 x2 y2 {index {}}} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    if {$index ne ""} { port index $index }
    select clear
}

# A net label (not a port) on layer, at a small box inside the rectangle.
proc ::lay::netlabel {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select clear
}

# Magic layer names of the metal stack, index 1..7 (6 = TopMetal1, 7 = TopMetal2)
# and the contact type from metal i to metal i+1.
namespace eval ::lay {
    variable MET {{} m1 m2 m3 m4 m5 m6 m7}
    variable VIA {{} via1 via2 via3 via4 via5 via6}
    # SG13G2 process spec rev 1.2 table 2.16 (nm -> um)
    variable THICK {{} 0.42 0.49 0.49 0.49 0.49 2.0 3.0}
    # spacing used between unrelated shapes of metal i (wide-metal rules
    # M1.e 0.22 / Mn.e 0.24 for widths > 0.3/0.39 um; TM1.b 1.64, TM2.b 2.0)
    variable MSPACE {{} 0.24 0.24 0.24 0.24 0.24 1.64 2.0}
    # enclosure of via i by metal i / metal i+1 used when painting via tiles
    # (V1.c1/Vn.c1 endcap 0.05; TV1.c 0.1 / TV1.d 0.42; TV2.c/TV2.d 0.5)
    variable VENC {{} 0.05 0.05 0.05 0.05 0.42 0.5}
}

# Paint metals lo..hi on a rectangle and the vias between them
# (via tiles shrunk by the enclosure rule of each via).
proc ::lay::mstack {lo hi x1 y1 x2 y2} {
    variable MET; variable VIA; variable VENC
    for {set m $lo} {$m <= $hi} {incr m} {
        r [lindex $MET $m] $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set e [lindex $VENC $m]
        if {$x2 - $x1 - 2*$e > 0.9 - 1e-9 || $m < 5} {
            if {$x2 - $x1 - 2*$e > 0.18 && $y2 - $y1 - 2*$e > 0.18} {
                r [lindex $VIA $m] [expr {$x1+$e}] [expr {$y1+$e}] [expr {$x2-$e}] [expr {$y2-$e}]
            }
        }
    }
}

# Write the GDS of the current cell.
proc ::lay::write_gds {path} {
    gds write $path
}
