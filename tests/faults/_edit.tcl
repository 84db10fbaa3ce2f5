# tests/faults/_edit.tcl -- the one edit a planted-fault script makes (sourced
# by the scripts; no fault itself): in file REL under the copy's root (the
# script's one argument), the text OLD, which must occur exactly once,
# becomes NEW; otherwise the script exits 1 and writes nothing.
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
