# stack/bench/common.tcl -- helpers shared by the stack benches (hbm, tlp,
# harm, leak, sp) and the thesis comparison.  Not a bench itself: nothing
# here is defined in ::sp::bench, so 'stackpad help' does not list it.

namespace eval ::sp::stackb {}

# Run folder of one bench run: build/stacks/<name>/<bench>_<view>_<corner>,
# emptied (::sp::sim::rundir)
proc ::sp::stackb::rundir {d bench view corner} {
    return [::sp::sim::rundir [file join [::sp::stackdir [dict get $d name]] ${bench}_${view}_$corner]]
}

# The deck lines every stack bench starts with: the kit corner sections, the
# stack diode's model section (esd or leak, models/stackpad.lib), the stack
# netlist and the temperature.
proc ::sp::stackb::preamble {d corner view section {temp {}}} {
    set c [::sp::corners::get $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    if {$section ni {esd leak}} {
        return -code error "model section '$section' (allowed: esd, leak)"
    }
    return [list \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/stackpad.lib $section" \
        ".include [::sp::stack_netlist $d $view]" \
        ".temp $temp"]
}

# DC iteration limit of the stack benches' operating points (.option itl1,
# ngspice's default 100): the extracted long strings at -40 C, whose
# mid-string nodes carry fA through many small extracted resistors, need up
# to about 900 Newton iterations (extracted 16x16 at ff: 920 for stack_sp;
# 189 for stack_leak at -40 C) to meet the same convergence tolerances.  A
# limit by count: a solution found is a DC solution at the deck's tolerances.
namespace eval ::sp::stackb { variable ITL1 2000 }

# Operating-point start of a stack instantiated as Xdut with pad = RET =
# 3.3 V: every internal string node at 3.3 V (the 4x4's nodes settle a few uV
# below, longer strings sag further: the tubs' leakage to SUB is drawn
# through forward-biased p+/n-well diodes, 16x16 at 27 C down to 1.4 V).
# Without it the long strings (fA..pA currents through 11..15 nodes in
# series) fail every DC continuation and ngspice falls back to a transient
# op, which the runner refuses.  The names are the generator's string nodes
# f<k>_<j> / b<k>_<j> (kept as labels in the extracted view); only those
# present in the netlist are set.  Returns the .nodeset line (or nothing).
proc ::sp::stackb::nodesets {d view} {
    set ns [lmap n [string_nodes $d $view] {string cat "v(xdut.$n)=3.3"}]
    if {![llength $ns]} { return {} }
    return [list ".nodeset [join $ns { }]"]
}

# The internal string nodes f<k>_<j> / b<k>_<j> of the stack's netlist.
proc ::sp::stackb::string_nodes {d view} {
    set fh [open [::sp::stack_netlist $d $view]]; set net [read $fh]; close $fh
    lsort -unique [regexp -all -inline {\m[fb]\d+_\d+\M} $net]
}

# Checks a bench's -form argument.
proc ::sp::stackb::form {form} {
    if {$form ni {short long}} {
        return -code error -errorcode {STACKPAD INPUT} "form '$form' (allowed: short, long)"
    }
    return $form
}

# The diodes of the stack netlist, as seen from the top level when the stack
# is instantiated as Xdut with pins (PAD SENSE RET SUB) on top nodes
# (pad sense ret sub).  Returns a list of {name anode cathode} with ngspice
# vector names: the p+/n-well junction D_pn and the n-well/p-sub junction
# D_sub of each stack diode instance (models/stackpad.lib, section esd).
proc ::sp::stackb::devices {d} {
    set text [::sp::netlist::stack $d]
    set pins {PAD pad SENSE sense RET ret SUB sub}
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+spd_pnw} $line -> inst a c s]} continue
        set node {}
        foreach n [list $a $c $s] {
            if {[dict exists $pins $n]} {
                lappend node [dict get $pins $n]
            } else {
                lappend node xdut.[string tolower $n]
            }
        }
        lassign $node na nc ns
        set i [string tolower $inst]
        lappend out [list x${i}.d_pn  $na $nc "@d.xdut.x$i.d_pn\[id\]"]
        lappend out [list x${i}.d_sub $ns $nc "@d.xdut.x$i.d_sub\[id\]"]
    }
    return $out
}

# Write a CSV file: header list and rows (list of lists).
proc ::sp::stackb::csv {path header rows} {
    set lines [list [join $header ,]]
    foreach r $rows { lappend lines [join $r ,] }
    ::sp::sim::write_atomic $path [join $lines \n]\n
}

# Read a CSV file written by csv: returns {header rows}.
proc ::sp::stackb::read_csv {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    set lines [split [string trim $text] \n]
    set rows {}
    foreach l [lrange $lines 1 end] { lappend rows [split $l ,] }
    return [list [split [lindex $lines 0] ,] $rows]
}

# Stack dict with the backward string's finger width raised by pct percent
# (thesis Table 7 asymmetry) and a new name.
proc ::sp::stackb::asym {d pct} {
    set w [dict get $d finger_w]
    dict set d finger_w_bwd [format %.4f [expr {$w * (1.0 + $pct/100.0)}]]
    set tag [string map {. p} [format %.3g $pct]]
    dict set d name [dict get $d name]_a$tag
    return $d
}

# The row of a results list: {block view corner temp_c param measured}.
proc ::sp::stackb::row {d view corner temp param value} {
    return [list [dict get $d name] $view $corner $temp $param $value]
}
