# DELIBERATE TEST BUG (issue 45) -- a Magic Tcl edit script that
# tests/mux_layout.test scan-layout-fault-size runs (plant_cell,
# tests/common.tcl) on a COPY of the scan register's drawn layout folder in
# the test's own build folder, never on a generator or on the tree.  It
# mis-sizes one device: the nMOS of bit 3's clock inverter (gate CLK, drain
# b3_cb: the flip-flop's local clock buffer, sp_inv2, w 1.2 um) drawn at
# FRACTION of its width: the top of its channel (hvnfet) becomes poly
# without diffusion, so the channel is FRACTION x w wide; the diffusion of
# its source and drain and the gate's poly keep their drawn shape (the
# device keeps its nets).  Found from the generator's gate log (info gates,
# scan/magic/rowcells.tcl).  Caught by 'stackpad lvs scan' on the copy:
# netgen and the kit's LVS both fail on the device's width; the test
# asserts the lines each tool writes.
#
#   magic (in the copy's folder):  set argv {ROOT sp_scan8 FRACTION}; source scan_size.tcl
# The device must be found once, and no hvnfet left in the cut; otherwise
# the script fails and nothing is written.
lassign $argv root cell frac
if {!([string is double -strict $frac] && $frac > 0.3 && $frac < 1)} { error "fraction '$frac': a number between 0.3 and 1" }
source [file join $root tests fault_cell.tcl]
lassign [::cf::start $argv] root cell info
set g [lmap e [dict get $info gates] {expr {[lindex $e 0] eq "CLK" && [lindex $e 10] eq "b3_cb" ? $e : [continue]}}]
if {[llength $g] != 1} { error "[llength $g] gate(s) with nMOS gate CLK and drain b3_cb in the gate log (expected 1)" }
lassign [lindex $g 0] ng pg xa ln lp yn0 yn1
set yt [::cf::snap [expr {$yn0 + $frac*($yn1 - $yn0)}]]
set x2 [expr {$xa + $ln}]
::cf::setbox $xa $yt $x2 $yn1
erase hvnfet
paint poly
::cf::clear "the cut channel" {^(hvnfet|hvndiff)$} $xa $yt $x2 $yn1
set w0 [format %.2f [expr {$yn1 - $yn0}]]; set w1 [format %.2f [expr {$yt - $yn0}]]
::cf::done $cell "bit 3's clock inverter nMOS (CLK -> b3_cb) at x $xa..[::cf::snap $x2] um: channel y $yn0..$yt um, w $w1 um (drawn $w0 um)"
