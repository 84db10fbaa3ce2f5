# tests/fault_edit.tcl -- the one edit a planted-fault script of tests/faults/
# makes (sourced by those scripts; a helper of the tests, no fault itself):
# in file REL under the copy's root (the script's one argument), the text
# OLD, which must occur exactly once, becomes NEW; otherwise the script
# exits 1 and writes nothing.
proc edit_once {script rel old new what} {
    global argv
    if {[llength $argv] != 1} { puts stderr "usage: tclsh $script COPYROOT"; exit 2 }
    set f [file join [lindex $argv 0] {*}[file split $rel]]
    set h [open $f r]; set t [read $h]; close $h
    set i [string first $old $t]
    if {$i < 0 || [string first $old $t [expr {$i + 1}]] >= 0} {
        puts stderr "$script: the text to edit does not occur exactly once in $rel"; exit 1
    }
    set h [open $f w]; puts -nonewline $h [string replace $t $i [expr {$i + [string length $old] - 1}] $new]; close $h
    puts "planted: $rel, $what"
}

# The clamp's sixteen trigger-resistor segments XR1..XR16 in the copy's
# clamp/clamp.spice, each l times k (tests/faults/clamp_rcut10.tcl,
# clamp_rcut100.tcl);
# the script exits 1 and writes nothing unless exactly sixteen are found.
proc clamp_rcut {script k what} {
    global argv
    if {[llength $argv] != 1} { puts stderr "usage: tclsh $script COPYROOT"; exit 2 }
    set f [file join [lindex $argv 0] clamp clamp.spice]
    set h [open $f r]; set t [read $h]; close $h
    set out {}
    set n 0
    foreach line [split $t \n] {
        if {[regexp {^(XR\d+\s.*\srhigh\s.*\sl=)([0-9.]+)u(.*)$} $line -> a l b]} {
            set line "$a[format %g [expr {$l*$k}]]u$b"
            incr n
        }
        lappend out $line
    }
    if {$n != 16} { puts stderr "$script: $n trigger-resistor segments XR* in clamp/clamp.spice (expected 16)"; exit 1 }
    set h [open $f w]; puts -nonewline $h [join $out \n]; close $h
    puts "planted: clamp/clamp.spice, $what"
}
