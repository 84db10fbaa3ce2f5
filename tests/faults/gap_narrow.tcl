# DELIBERATE TEST BUG (issue 44) -- an edit script that tests/gap.test
# applies to a COPY of the source tree, never to the tree itself.  It lowers
# the smallest PWell:block gap a stack description may ask for from 0.62 um
# (the layout rules' PWB.a) to 0.30 um in lib/input.tcl, so that a gap just
# narrower than PWB.a reaches the layout generator and the kit's DRC deck.
#
#   tclsh gap_narrow.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh gap_narrow.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] lib input.tcl]
set h [open $f r]; set t [read $h]; close $h
set old "pwb_gap     {gap    0.62 2.0"
if {[set n [llength [regexp -all -inline -indices -- [string map {\{ \\\{ . \\.} $old] $t]]] != 1} {
    puts stderr "gap_narrow.tcl: the pwb_gap field occurs $n times in lib/input.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old "pwb_gap     {gap    0.30 2.0"] $t]; close $h
puts "planted: lib/input.tcl, pwb_gap down to 0.30 um"
