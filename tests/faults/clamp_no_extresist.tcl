# DELIBERATE TEST BUG (issue 21 item 6) -- an edit script that
# tests/clamp_layout.test applies to a COPY of the source tree, never to the
# tree itself.  In the copy's clamp/bench/_layout.tcl the Magic script of
# the clamp's resistance extraction writes its netlist with 'ext2spice
# extresist off': the netlist then carries the parasitic capacitances and
# none of extresist's resistors, the capacitance-only view that a failed
# resistance extraction leaves.  The clamp's layout sign-off must fail on
# its pex line (no C-only fallback) and write no extracted view.
#
#   tclsh clamp_no_extresist.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh clamp_no_extresist.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] clamp bench _layout.tcl]
set h [open $f r]; set t [read $h]; close $h
set old {"ext2spice extresist on"}
set new {"ext2spice extresist off"}
if {[set n [llength [regexp -all -inline -indices -- [string map {\" \\\"} $old] $t]]] != 1} {
    puts stderr "clamp_no_extresist.tcl: the ext2spice extresist step occurs $n times in clamp/bench/_layout.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old $new] $t]; close $h
puts "planted: clamp/bench/_layout.tcl, the clamp's R+C netlist written with 'ext2spice extresist off'"
