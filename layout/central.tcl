# central.tcl -- Magic generator of the "central block" `central` (issue 5,
# phase 2): the 4x4 diode stack (layout/stack.tcl, cell s4x4) and the RC rail
# clamp (clamp/magic/clamp.tcl, cell clamp) placed whole, as instances, and
# wired as the pad-cell schematic has them (layout/central.spice):
#   stack RET (TopMetal2 terminal, bottom edge) -> clamp VDD bus (TopMetal2),
#        a 10 um wide TopMetal2 strap (HBM current, 2 um^2/A: 30 um^2 section);
#   stack SUB (guard ring, Metal1) -> clamp VSS bus: Metal1+Metal2 riser left
#        of both cells, the VSS bus extended to it (Metal2..TopMetal2).
# Pins: PAD (TopMetal2) and SENSE (TopMetal1) of the stack, VDD and VSS on the
# clamp's TopMetal2 buses.  Sourced in Magic after layout/magic_util.tcl, run
# in a folder holding s4x4.mag, clamp.mag and the clamp's device cells.
# geometry: stack info (bbox, RET terminal) passed by the driver.
# Planted faults (tests only): noret = the RET strap left out -> LVS fails;
# nosub = the Metal1 jumper from the riser onto the guard ring left out (the
# ring's tie to VSS open) -> the kit's LVS fails on the ring's substrate tie
# ptap1 (netgen cannot see it: Magic extracts one substrate node).

namespace eval ::central {}

proc ::central::main {outdir sbbox ret ring {fault {}} {pins {}}} {
    if {$fault ni {{} noret nosub}} { error "unknown fault '$fault' (allowed: noret, nosub)" }
    cd $outdir
    lassign $sbbox sx1 sy1 sx2 sy2
    lassign $ret rx1 ry1 rx2 ry2
    lassign $ring gx1 gy1 gx2 gy2
    cellname create central
    load central
    # stack at the origin (its own coordinates)
    box values 0 0 0 0
    getcell s4x4 child 0 0 parent 0 0
    # clamp below it: its VDD bus (local y 54..59) 4 um under the stack's bottom edge
    set gap 4.0
    set oy [expr {$sy1 - $gap - 59.0}]
    set ox [expr {$rx1 - 30.0}]
    getcell clamp child 0 0 parent [::lay::snap $ox]um [::lay::snap $oy]um
    # RET -> VDD bus: TopMetal2 strap (planted fault noret: left out)
    if {$fault ne "noret"} { ::lay::r m7 $rx1 [expr {$oy+58.5}] $rx2 [expr {$ry1+1.0}] }
    # SUB -> VSS: bus extended left, riser, Metal1 onto the ring's left side
    set xr2 [expr {min($ox, $sx1) - 3.0}]
    set xr1 [expr {$xr2 - 3.0}]
    # (vias only left of the clamp: a via array of the parent must not
    # overlap the clamp's own; the metals overlap by 1 um to join)
    ::lay::mstack 2 7 $xr1 [expr {$oy-5.0}] [expr {$ox-0.5}] $oy
    foreach m {m2 m3 m4 m5 m6 m7} { ::lay::r $m [expr {$ox-0.5}] [expr {$oy-5.0}] [expr {$ox+1.0}] $oy }
    # (the p-substrate joins SUB and VSS as well: Magic extracts one
    # substrate node, so netgen cannot tell whether this riser is there; the
    # kit's LVS sees the ring as its substrate tie ptap1 between the ring's
    # metal and the substrate and compares the metal's net: docs/layout.md)
    ::lay::mstack 1 2 $xr1 [expr {$oy-5.0}] $xr2 [expr {$gy1+2.5}]
    if {$fault ne "nosub"} { ::lay::r m1 $xr1 $gy1 [expr {$gx1+0.3}] [expr {$gy1+2.5}] }
    # pins
    # (the stack's own pin boxes, from its generator's info)
    set pb {22.37 21.45 24.37 23.45}
    set sb {-5.3 5.12 -3.3 7.12}
    if {[dict exists $pins PAD]} { set pb [dict get $pins PAD] }
    if {[dict exists $pins SENSE]} { set sb [dict get $pins SENSE] }
    ::lay::r m7 {*}$pb
    ::lay::pin PAD m7 {*}$pb 1
    ::lay::r m6 {*}$sb
    ::lay::pin SENSE m6 {*}$sb 2
    set vy [expr {$oy+56.5}]
    ::lay::r m7 [expr {$ox+2}] [expr {$vy-1}] [expr {$ox+6}] [expr {$vy+1}]
    ::lay::pin VDD m7 [expr {$ox+2}] [expr {$vy-1}] [expr {$ox+6}] [expr {$vy+1}] 3
    set vs [expr {$oy-2.5}]
    ::lay::r m7 [expr {$ox+2}] [expr {$vs-1}] [expr {$ox+6}] [expr {$vs+1}]
    ::lay::pin VSS m7 [expr {$ox+2}] [expr {$vs-1}] [expr {$ox+6}] [expr {$vs+1}] 4
    select top cell
    save central
    gds write central.gds
    set fh [open [file join $outdir central.layout.tcl] w]
    puts $fh [list set info [list clamp_origin [list $ox $oy] bbox_um [list $xr1 [expr {$oy-5.0}] \
        [expr {max($sx2, $ox+203.2)}] $sy2]]]
    close $fh
}
