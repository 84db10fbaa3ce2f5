# DELIBERATE TEST BUG (issue 24) -- an edit script that tests/scan_mc.test
# applies to a COPY of the source tree, never to the tree itself.  It
# shortens the setup sweep's clock period (scan/bench/hold.tcl) from 10 ns
# to 2.0 ns, below the chain's clock-to-Q plus setup at ss (about 2.5 ns:
# the nominal setup margin at 100 MHz is 7.5 ns; docs/mux-review.md), so
# that a mismatch sample at ss fails the setup sweep at zero skew while its
# hold sweep and pattern test still pass: the Monte Carlo's gate must then
# fail and name the sample and the setup sweep.
#
#   tclsh scan_setup_fast.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh scan_setup_fast.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] scan bench hold.tcl]
set h [open $f r]; set t [read $h]; close $h
set old "setup \{period 10e-9 "
set new "setup \{period 2.0e-9"
if {[set n [llength [regexp -all -inline -indices -- [string map {\{ \\\{ . \\.} $old] $t]]] != 1} {
    puts stderr "scan_setup_fast.tcl: the setup period occurs $n times in scan/bench/hold.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old $new] $t]; close $h
puts "planted: scan/bench/hold.tcl, setup sweep's clock period 2.0 ns"
