# DELIBERATE TEST BUG: not part of the flow.  tests/cannot_run.test applies
# it to a copy of the source tree (git ls-files into a temporary folder),
# never to the repository.  It edits the copy's lib/layout.tcl so that the
# Magic script of ::sp::layout::drc_magic quits right after printing its
# error count: Magic ends with exit code 0, its log holds the count but
# neither the rule lines nor the report's end line.  The copy's
# 'stackpad drc STACK -deck magic' must then fail with the message of
# ::sp::layout::judge_drc_magic ("... ends without its report ...").
#
#   tclsh tests/faults/magic_drc_quits_early.tcl COPY_ROOT
set f [file join [lindex $argv 0] lib layout.tcl]
set fh [open $f r]; set t [read $fh]; close $fh
# the count line of the script, as lib/layout.tcl writes it (plain text)
set anchor "\"puts \\\"RESULT magic_drc \\\$n\\\"\" \\\n"
set at [string first $anchor $t]
if {$at < 0 || [string first $anchor $t [expr {$at + 1}]] >= 0} {
    puts stderr "magic_drc_quits_early.tcl: the count line of drc_magic's script is not in $f exactly once: nothing planted"
    exit 1
}
set end [expr {$at + [string length $anchor]}]
set t "[string range $t 0 [expr {$end - 1}]]        \"quit -noprompt\" \\\n[string range $t $end end]"
set fh [open $f w]; puts -nonewline $fh $t; close $fh
puts "planted: $f (Magic's DRC script quits after its count)"
