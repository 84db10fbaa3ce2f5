# DELIBERATE TEST BUG (issue 42) -- an edit script that the LVS fault tests
# (tests/lvs_*.test) apply to a COPY of the source tree, never to the tree
# itself.  It scales the W or L of named devices of one signed-off block's
# schematic by the factors given (the tests compute them just past or just
# inside each LVS tool's tolerance, ::sp::layout::tolerances); the layout is
# left as drawn, so LVS compares the drawn size with the scaled one.
#
#   tclsh lvs_size.tcl COPYROOT BLOCK {DEVICE PROP FACTOR} ...
#   BLOCK stack: DEVICE a diode of the stack's LVS form (F1_2: forward
#          string, second diode; every finger of it), PROP w or l; the edit
#          goes into the generator of the LVS form, ::sp::netlist::diode_line
#          (lib/netlist.tcl)
#   BLOCK clamp or central (clamp/clamp.spice, which the central block
#          includes), dcpad
#          (clamp/dcpad.spice), mux (mux/mux.spice), scan (scan/scan.spice):
#          DEVICE the instance name of a device line (XMB), PROP w or l; the
#          value keeps its unit suffix, printed with 12 significant digits
# Each device line must occur exactly once; otherwise the script fails and
# writes nothing.
proc fail {msg} { puts stderr "lvs_size.tcl: $msg"; exit 1 }
set specs [lassign $argv root block]
set files {clamp clamp/clamp.spice central clamp/clamp.spice dcpad clamp/dcpad.spice mux mux/mux.spice scan scan/scan.spice}
if {[llength $argv] < 3 || ($block ne "stack" && ![dict exists $files $block])} {
    puts stderr "usage: tclsh lvs_size.tcl COPYROOT BLOCK {DEVICE PROP FACTOR} ... (BLOCK: stack, [join [dict keys $files] {, }])"
    exit 2
}
foreach s $specs {
    lassign $s dev prop f
    if {$prop ni {w l} || ![string is double -strict $f] || $f <= 0} { fail "bad spec '$s' (DEVICE w|l FACTOR>0)" }
}
if {$block eq "stack"} {
    set rel lib/netlist.tcl
    set old {            lappend out [format "X%s_%d %s %s %s w=%gu l=%gu" $inst $k $a $c $dev $w [dict get $d finger_l]]}
    set scale [dict create]
    foreach s $specs { lassign $s dev prop f; dict set scale $dev $prop $f }
    set new [join [list \
        "            set __w \$w; set __l \[dict get \$d finger_l\]" \
        "            if {\[dict exists [list $scale] \$inst w\]} { set __w \[expr {\$__w * \[dict get [list $scale] \$inst w\]}\] }" \
        "            if {\[dict exists [list $scale] \$inst l\]} { set __l \[expr {\$__l * \[dict get [list $scale] \$inst l\]}\] }" \
        "            lappend out \[format \"X%s_%d %s %s %s w=%.12gu l=%.12gu\" \$inst \$k \$a \$c \$dev \$__w \$__l\]"] \n]
    set f [file join $root $rel]
    set fh [open $f r]; set t [read $fh]; close $fh
    if {[set n [llength [regexp -all -inline -indices -line "^[regsub -all {[][\\$.^()*+?{}|]} $old {\\&}]$" $t]]] != 1} {
        fail "the LVS-form line occurs $n times in $rel (expected once)"
    }
    set fh [open $f w]; puts -nonewline $fh [string map [list $old $new] $t]; close $fh
    puts "planted: $rel: [join $specs {, }]"
    exit 0
}
set rel [dict get $files $block]
set f [file join $root $rel]
set fh [open $f r]; set lines [split [read $fh] \n]; close $fh
foreach s $specs {
    lassign $s dev prop fac
    set hit [lsearch -all -regexp $lines "^[string map {$ \\$} $dev]\\s"]
    if {[llength $hit] != 1} { fail "device line $dev occurs [llength $hit] times in $rel (expected once)" }
    set i [lindex $hit 0]
    set l [lindex $lines $i]
    if {![regexp -nocase "(^|\\s)$prop=(\[0-9.eE+-\]+)(u?)(\\s|$)" $l -> pre v unit post]} { fail "$dev has no $prop= in $rel: $l" }
    set nv [format %.12g [expr {$v * $fac}]]
    set l [regsub -nocase "(^|\\s)$prop=\[0-9.eE+-\]+(u?)(\\s|$)" $l "\\1$prop=$nv\\2\\3"]
    lset lines $i $l
    puts "planted: $rel: $l"
}
set fh [open $f w]; puts -nonewline $fh [join $lines \n]; close $fh
