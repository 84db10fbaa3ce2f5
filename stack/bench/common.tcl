# stack/bench/common.tcl -- helpers shared by the stack benches (hbm, tlp,
# harm, leak, sp) and the thesis comparison.  Not a bench itself: nothing
# here is defined in ::sp::bench, so 'stackpad help' does not list it.

namespace eval ::sp::stackb {}

# Run folder of one bench run: build/stacks/<name>/<bench>_<view>_<corner>
proc ::sp::stackb::rundir {d bench view corner} {
    return [file join [::sp::stackdir [dict get $d name]] ${bench}_${view}_$corner]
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

# Lines "TAG f1 f2 ..." of an ngspice log, as a list of field lists.
proc ::sp::stackb::log_rows {dir name tag} {
    set fh [open [file join $dir $name.log] r]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $tag} { lappend out [lrange $line 1 end] }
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
