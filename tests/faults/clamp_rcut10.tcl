# DELIBERATE TEST BUG (issues 4, 45) -- an edit script that
# tests/clamp_fault.test applies to a COPY of the source tree, never to the
# tree itself.  It cuts every one of the sixteen trigger-resistor segments
# XR1..XR16 of the copy's clamp/clamp.spice to 1/10 of its length (the
# trigger's time constant 0.535 us becomes about 55 ns): the clamp times out
# while the zap still drives the floating VDD rail, and the DC pad's
# hbm_peak row must fail (at ff and tt; ss keeps a small margin,
# docs/clamp-review.md section 7).
#
#   tclsh clamp_rcut10.tcl COPYROOT
# Exactly sixteen segments must be found; otherwise the script fails and
# writes nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh clamp_rcut10.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] clamp clamp.spice]
set h [open $f r]; set t [read $h]; close $h
set out {}
set n 0
foreach line [split $t \n] {
    if {[regexp {^(XR\d+\s.*\srhigh\s.*\sl=)([0-9.]+)u(.*)$} $line -> a l b]} {
        set line "$a[format %g [expr {$l*0.1}]]u$b"
        incr n
    }
    lappend out $line
}
if {$n != 16} { puts stderr "clamp_rcut10.tcl: $n trigger-resistor segments XR* in clamp/clamp.spice (expected 16)"; exit 1 }
set h [open $f w]; puts -nonewline $h [join $out \n]; close $h
puts "planted: clamp/clamp.spice, the 16 trigger-resistor segments at 1/10 of their length"
