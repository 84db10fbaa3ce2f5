# DELIBERATE TEST BUG (issue 45) -- a Magic Tcl edit script that the block
# layout tests run (plant_cell, tests/common.tcl) on a COPY of a drawn
# block's layout folder in the test's own build folder, never on a
# generator or on the tree.  It opens one net of the block: its metal is
# erased over 1 um across its whole width, where the generator's info
# (CELL.layout.tcl) says it is the only path:
#   clamp     G's Metal3 track between its last two drops (the rightmost
#             is MB's gate): MB's gate cut off from the trigger;
#             tests/clamp_layout.test clamp-layout-fault-open
#   dcpad     the PAD strip (TopMetal1) between XDN's metal column and XDP's
#             anode blocks: XDN's cathode cut off from the pad;
#             tests/dcpad_layout.test dcpad-layout-fault-open
#   sp_mux    the A bus (Metal2..Metal4 and their vias) between the nMOS
#             switch's last A strap and the pMOS switch's first: the nMOS's
#             A side cut off from the pin A;
#             tests/mux_layout.test mux-layout-fault-open
#   sp_scan8  the data line (Metal3 track 0) from bit 2's Q to bit 3's D,
#             at the boundary of the two bits: q2 cut in two;
#             tests/mux_layout.test scan-layout-fault-open
# Caught by 'stackpad lvs BLOCK' on the copy: netgen's and the kit's LVS
# both fail; the tests assert the lines each tool writes.  The cut must
# hold no via of the net and leave none of its metal; otherwise the script
# fails and nothing is written.
#
#   magic (in the copy's folder):  set argv {ROOT CELL}; source block_open.tcl
source [file join [lindex $argv 0] tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
switch -- $cell {
    clamp {
        lassign [dict get $info tracks G] x1 y1 x2 y2
        set xs [lsort -real [lmap d [dict get $info drops] {expr {[lindex $d 0] eq "G" ? [lindex $d 1] : [continue]}}]]
        if {[llength $xs] < 2} { error "G has [llength $xs] drop(s)" }
        set a [lindex $xs end-1]; set b [lindex $xs end]
        if {abs($b - ([lindex [dict get $info mb_diff] 0] - 1.0)) > 0.01} { error "G's last drop (x $b) is not MB's gate pad" }
        if {$b - $a < 2.0} { error "G's last two drops are [expr {$b - $a}] um apart" }
        set xc [expr {($a + $b)/2.0}]
        ::cf::open_net "G's track" {^via[23]$} m3 {^metal3$} [expr {$xc-0.5}] [expr {$y1-0.1}] [expr {$xc+0.5}] [expr {$y2+0.1}]
        set what "G's Metal3 track cut at x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um, between its drops at x [::cf::snap $a] and [::cf::snap $b] (MB's gate)"
    }
    dcpad {
        lassign [dict get $info pad_strip] x1 y1 x2 y2
        lassign [dict get $info xdn_metal] - - - cy2
        set ya [dict get $info anode_y1]
        if {$ya - $cy2 < 2.0} { error "XDN's column (y ..$cy2) and XDP's anode blocks (y $ya..) are [expr {$ya - $cy2}] um apart" }
        set yc [expr {($cy2 + $ya)/2.0}]
        ::cf::open_net "the PAD strip" {^via[56]$} m6 {^metal6$} [expr {$x1-0.1}] [expr {$yc-0.5}] [expr {$x2+0.1}] [expr {$yc+0.5}]
        set what "the PAD strip (TopMetal1, x $x1..$x2 um) cut at y [::cf::snap [expr {$yc-0.5}]]..[::cf::snap [expr {$yc+0.5}]] um, between XDN's column and XDP's anode blocks"
    }
    sp_mux {
        lassign [dict get $info abus] x1 y1 x2 y2
        set hw [expr {[dict get $info strap_w]/2.0}]
        set a [expr {[lindex [dict get $info nmos] 2 end] + $hw}]
        set b [expr {[lindex [dict get $info pmos] 2 0] - $hw}]
        if {$b - $a < 1.4} { error "the nMOS's last A strap and the pMOS's first are [expr {$b - $a}] um apart" }
        set xc [expr {($a + $b)/2.0}]
        ::cf::cut "the A bus" {m2 m3 m4 via2 via3} {^(metal[234]|via[23])$} [expr {$xc-0.5}] [expr {$y1-0.1}] [expr {$xc+0.5}] [expr {$y2+0.1}]
        ::cf::clear "the A bus" {^(metal[234]|via[1-4])$} [expr {$xc-0.5}] [expr {$y1-0.1}] [expr {$xc+0.5}] [expr {$y2+0.1}]
        set what "the A bus (Metal2..Metal4, y [::cf::snap $y1]..[::cf::snap $y2] um) cut at x [::cf::snap [expr {$xc-0.5}]]..[::cf::snap [expr {$xc+0.5}]] um, between the nMOS's A straps and the pMOS's"
    }
    sp_scan8 {
        set segs [lsearch -all -inline -index 1 [dict get $info routes] q2]
        set bits [lsort -integer [lmap s $segs {lindex $s 0}]]
        if {$bits ne {2 3} || [lsort -unique [lmap s $segs {lindex $s 2}]] ne {0}} { error "q2's routes: $segs (expected bits 2 and 3 on track 0)" }
        set xb [lindex [lsearch -inline -index 0 $segs 2] 4]
        if {abs($xb - [lindex [lsearch -inline -index 0 $segs 3] 3]) > 0.001} { error "q2's two routes do not meet: $segs" }
        set y [expr {[dict get $info track0]}]
        ::cf::open_net "the data line" {^via[23]$} m3 {^metal3$} [expr {$xb-0.25}] [expr {$y-0.2}] [expr {$xb+0.25}] [expr {$y+0.2}]
        set what "the data line q2 (Metal3 track 0, y $y um) cut at x [::cf::snap [expr {$xb-0.25}]]..[::cf::snap [expr {$xb+0.25}]] um, the boundary of bits 2 and 3"
    }
    default { error "block_open.tcl: no open for cell $cell (clamp, dcpad, sp_mux, sp_scan8)" }
}
::cf::done $cell $what
