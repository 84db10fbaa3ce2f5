# DELIBERATE TEST BUG (issue 43) -- an edit script that tests/tub_harm.test
# applies to a COPY of the source tree, never to the tree itself.  It halves
# the charge impulses' current in post/tub_step.py (the factor 2 of the
# one-sided Fourier amplitude becomes 1), so the bound's delta is half of
# what the formula gives.
#
#   tclsh tub_step_factor.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh tub_step_factor.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] post tub_step.py]
set h [open $f r]; set t [read $h]; close $h
set old {inj += 2.0 * abs(dq) * c / (nper * T)}
if {[set n [llength [regexp -all -inline -indices -- [string map {( \\( ) \\) * \\* . \\. + \\+} $old] $t]]] != 1} {
    puts stderr "tub_step_factor.tcl: '$old' occurs $n times in post/tub_step.py (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old {inj += 1.0 * abs(dq) * c / (nper * T)}] $t]; close $h
puts "planted: post/tub_step.py, the impulses' current halved"
