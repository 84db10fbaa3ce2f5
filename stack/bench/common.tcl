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
# stack diode's model section (esd, rf, dc, leak, esd_ddnw or dc_ddnw,
# models/stackpad.lib), the stack netlist and the temperature.
proc ::sp::stackb::preamble {d corner view section {temp {}}} {
    set c [::sp::corners::get $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    if {$section ni {esd rf dc leak esd_ddnw dc_ddnw}} {
        return -code error "model section '$section' (allowed: esd, rf, dc, leak, esd_ddnw, dc_ddnw)"
    }
    return [list \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/stackpad.lib $section" \
        ".include [::sp::stack_netlist $d $view]" \
        ".temp $temp"]
}

# DC iteration limit of the stack benches' operating points (.option itl1,
# ngspice's default 100): the extracted long strings at -40 C, whose
# mid-string nodes carry fA through many small extracted resistors, needed up
# to about 900 Newton iterations (extracted 16x16 at ff: 920 for stack_sp at
# the old 3.3 V reference; 189 for stack_leak at -40 C) to meet the same
# convergence tolerances.  stack_sp's operating point at the string's
# potential takes 10 / 12 / 33 (extracted 16x16 at ff / tt / ss).  A limit by
# count: a solution found is a DC solution at the deck's tolerances.
namespace eval ::sp::stackb { variable ITL1 2000 }

# gmin of the S-parameter bench's operating point (stack_sp, .option gmin;
# ngspice's default is 1e-12 S), issue 14.  ngspice puts gmin across every
# junction.  A string's internal nodes float: each is tied to its neighbours
# only by p+/n-well junctions near 0 V and loses its tub's n-well/p-sub
# reverse current to SUB, so its DC level is the balance of those currents
# (kit esd models, 8-finger diode, tub at 3.3 V reverse: tub current
# 1.7e-19 / 8.3e-14 / 7.5e-9 A and p+/n-well zero-bias conductance 4.0e-14 /
# 2.4e-11 / 6.6e-9 S at -40 / 27 / 125 C).  The default gmin drew 3.3 pA per
# tub, 40 times the tub's own current at 27 C and 2e7 times at -40 C, and
# set the mid-string nodes (16x16 down to about 1.6 V).  At 1e-22 S the gmin
# current (3.3e-22 A per junction at 3.3 V) is below 0.2 % of the smallest
# device current in the stack (the tub at -40 C): the devices set the
# operating point at every corner, and cpad_2g4 and rl_5g are the same at
# 1e-23 S (docs/design-review.md f).  stack_leak states its own (1e-18 S);
# stack_harm its ::sp::stackb::GMIN_HARM (1e-22 S, the same reason: design
# review e).
namespace eval ::sp::stackb { variable GMIN_SP 1e-22 }

# Operating-point start of a stack instantiated as Xdut whose pad and RET
# are at the potential v (3.3 V above SUB, or 0 V when the deck's reference
# is the string's potential, as in stack_sp): every internal string node at
# v, where the string ends are (the devices then pull them a little lower:
# the tubs' leakage to SUB is drawn through forward-biased p+/n-well diodes;
# at gmin 1e-22 the 16x16's lowest nodes sit 0.14 mV / 0.11 V below the
# ends at -40 / 27 C; at 125 C, with nA per tub, each string's far nodes
# fall to SUB).  Without it the long strings (fA..pA
# currents through 11..15 nodes in series) fail every DC continuation and
# ngspice falls back to a transient op, which the runner refuses.  The names
# are the generator's string nodes f<k>_<j> / b<k>_<j> (kept as labels in
# the extracted view); only those present in the netlist are set.  Returns
# the .nodeset line (or nothing).
proc ::sp::stackb::nodesets {d view {v 3.3}} {
    set ns [lmap n [string_nodes $d $view] {string cat "v(xdut.$n)=$v"}]
    if {![llength $ns]} { return {} }
    return [list ".nodeset [join $ns { }]"]
}

# The internal string nodes f<k>_<j> / b<k>_<j> of the stack's netlist.
proc ::sp::stackb::string_nodes {d view} {
    set fh [open [::sp::stack_netlist $d $view]]; set net [read $fh]; close $fh
    lsort -unique [regexp -all -inline {\m[fb]\d+_\d+\M} $net]
}

# The operating point of a stack instantiated as Xdut, from ngspice's
# "print all > FILE" (op_txt): pad, ret and the string nodes f<k>_<j> /
# b<k>_<j>, as volts above SUB, to the CSV out (node,v_V).  Returns the
# list of {node volts}.
proc ::sp::stackb::op_csv {d view op_txt out} {
    set fh [open $op_txt]; set text [read $fh]; close $fh
    set v [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> n x]} { dict set v $n $x }
    }
    foreach n {pad ret sub} {
        if {![dict exists $v $n]} { return -code error "$op_txt: no operating point of node $n" }
    }
    set sub [dict get $v sub]
    set rows {}
    foreach n [list pad ret {*}[lsort -dictionary [string_nodes $d $view]]] {
        set k [expr {$n in {pad ret} ? $n : "xdut.$n"}]
        if {![dict exists $v $k]} { return -code error "$op_txt: no operating point of node $k" }
        lappend rows [list $n [format %.9g [expr {[dict get $v $k] - $sub}]]]
    }
    csv $out {node v_V} $rows
    return $rows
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
