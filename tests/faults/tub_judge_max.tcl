# DELIBERATE TEST BUG (issue 43) -- an edit script that tests/tub_harm.test
# applies to a COPY of the source tree, never to the tree itself.  It turns
# the harmonic row's judgement (::sp::stackb::tub_judge, stack/bench/
# harm.tcl) from the smaller margin of the two tub models to the larger.
#
#   tclsh tub_judge_max.tcl COPYROOT
# The edit must match exactly once; otherwise the script fails and writes
# nothing.
if {[llength $argv] != 1} { puts stderr "usage: tclsh tub_judge_max.tcl COPYROOT"; exit 2 }
set f [file join [lindex $argv 0] stack bench harm.tcl]
set h [open $f r]; set t [read $h]; close $h
set old {if {$ddnw < $dsub} { return [list $ddnw ddnwpsub] }}
if {[set n [llength [regexp -all -inline -indices -- [string map {\{ \\\{ \} \\\} \[ \\\[ \] \\\] $ \\$} $old] $t]]] != 1} {
    puts stderr "tub_judge_max.tcl: the judgement occurs $n times in stack/bench/harm.tcl (expected once)"; exit 1
}
set h [open $f w]; puts -nonewline $h [string map [list $old {if {$ddnw > $dsub} { return [list $ddnw ddnwpsub] }}] $t]; close $h
puts "planted: stack/bench/harm.tcl, tub_judge takes the larger margin"
