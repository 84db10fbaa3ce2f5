# ports.tcl -- the port order of every signed-off block, the third term of
# the LVS verdict (issue 42).
#
# netgen and the kit's KLayout LVS match pins by name: a .subckt line whose
# ports are swapped (PAD and SENSE of a stack) matches in both, while every
# bench and parent cell instantiates the block by position and would connect
# it wrong.  The order the benches and parents use is declared here once:
# they build their instance lines with ::sp::ports::inst, and every block's
# LVS compares, port by port, this order with
#   * the schematic .subckt line each LVS tool reads (netgen's reference
#     netlist, the kit's CDL), and
#   * the layout's pins in the order the generator numbered them (Magic's
#     'port index', the .subckt line of Magic's LVS extraction),
#   * and, in a parent cell's netlist, every instance line of the block
#     against the connection the parent declares (::sp::ports::PARENTS).
# A difference names both ports: "PAD and SENSE swapped" or, when more than
# two moved, each position with the two names.

namespace eval ::sp::ports {
    # block -> port order of the benches and parents (the scan register's
    # N select lines follow its seven fixed pins: ::sp::ports::of)
    variable ORDER {
        stack   {PAD SENSE RET SUB}
        clamp   {VDD VSS}
        dcpad   {PAD VDD VSS}
        sp_mux  {A B SEL VDD VSS}
        sp_scan {VDD VSS SI CLK UPD RSTB SO}
        central {PAD SENSE VDD VSS}
    }
    # parent netlists (path under the root), their instances of a block and
    # the connection each instance must make (port -> the parent's net):
    # layout/central.spice puts the stack's RET on the VDD bus and its
    # substrate ring SUB on VSS, the clamp between VDD and VSS.
    variable PARENTS {
        layout/central.spice {
            Xstk {stack {PAD PAD SENSE SENSE RET VDD SUB VSS}}
            Xcl  {clamp {VDD VDD VSS VSS}}
        }
    }
}

# The port order of a block kind: stack, clamp, dcpad, sp_mux, sp_scanN
# (N select lines), central.
proc ::sp::ports::of {kind} {
    variable ORDER
    if {[regexp {^sp_scan(\d+)$} $kind -> n]} {
        set p [dict get $ORDER sp_scan]
        for {set i 0} {$i < $n} {incr i} { lappend p SEL$i }
        return $p
    }
    if {![dict exists $ORDER $kind]} {
        return -code error "ports: unknown block '$kind' (allowed: [join [dict keys $ORDER] {, }], sp_scanN)"
    }
    return [dict get $ORDER $kind]
}

# An instance line of a block: "INST net1 net2 ... CELL", the nets in the
# block's port order.  conn: dict port -> net, every port once.
proc ::sp::ports::inst {inst cell kind conn} {
    set order [of $kind]
    set nets {}
    foreach p $order {
        if {![dict exists $conn $p]} {
            return -code error "ports: instance $inst of $cell: no net for port $p (ports of $kind: $order)"
        }
        lappend nets [dict get $conn $p]
    }
    foreach p [dict keys $conn] {
        if {$p ni $order} {
            return -code error "ports: instance $inst of $cell: $kind has no port $p (ports: $order)"
        }
    }
    return "$inst [join $nets { }] $cell"
}

# The ports of subcircuit cell in SPICE text (continuation lines joined,
# names compared without case); an error when the text defines it not
# exactly once.
proc ::sp::ports::subckt {text cell what} {
    regsub -all {\n\+} $text { } text
    set hits {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> c rest] && [string equal -nocase $c $cell]} {
            # parameters (name=value) are no ports
            lappend hits [lmap t $rest {expr {[string match *=* $t] ? [continue] : [string toupper $t]}}]
        }
    }
    if {[llength $hits] != 1} {
        return -code error "ports: $what defines subcircuit $cell [llength $hits] times (expected once)"
    }
    return [lindex $hits 0]
}

# Problems of order b (what_b) against the reference order a (what_a):
# {} when equal; a line naming both ports of every position that differs.
proc ::sp::ports::compare {cell what_a a what_b b} {
    set a [lmap p $a {string toupper $p}]
    set b [lmap p $b {string toupper $p}]
    if {$a eq $b} { return {} }
    if {[lsort $a] ne [lsort $b]} {
        return [list "ports of $cell: $what_b has [join $b { }], $what_a [join $a { }] (not the same ports)"]
    }
    set diff {}
    for {set i 0} {$i < [llength $a]} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} { lappend diff $i }
    }
    if {[llength $diff] == 2} {
        lassign $diff i j
        if {[lindex $a $i] eq [lindex $b $j] && [lindex $a $j] eq [lindex $b $i]} {
            return [list [format "ports of %s: %s and %s swapped: %s at position %d and %s at %d in %s, %s at %d and %s at %d in %s" \
                $cell [lindex $a $i] [lindex $a $j] [lindex $b $i] [expr {$i+1}] [lindex $b $j] [expr {$j+1}] $what_b \
                [lindex $a $i] [expr {$i+1}] [lindex $a $j] [expr {$j+1}] $what_a]]
        }
    }
    set L {}
    foreach i $diff {
        lappend L [format "ports of %s: position %d is %s in %s, %s in %s" \
            $cell [expr {$i+1}] [lindex $b $i] $what_b [lindex $a $i] $what_a]
    }
    return $L
}

# The instance lines of parent netlists against their declared connection.
# Returns problems (each names the instance, the port and both nets).
proc ::sp::ports::parents {} {
    variable PARENTS
    set L {}
    dict for {rel insts} $PARENTS {
        set path [file join [::sp::root] $rel]
        if {![file exists $path]} { lappend L "ports: parent netlist $rel is missing"; continue }
        set text [::sp::sim::readfile $path]
        regsub -all {\n\+} $text { } text
        dict for {inst spec} $insts {
            lassign $spec kind conn
            set line {}
            foreach l [split $text \n] {
                if {[lindex $l 0] eq $inst} { set line $l }
            }
            if {$line eq ""} { lappend L "ports: $rel has no instance $inst"; continue }
            set nets [lrange $line 1 end-1]
            set order [of $kind]
            if {[llength $nets] != [llength $order]} {
                lappend L "ports: $rel instance $inst has [llength $nets] nets, $kind has [llength $order] ports ($order)"
                continue
            }
            foreach p $order n $nets {
                if {![string equal -nocase $n [dict get $conn $p]]} {
                    lappend L "ports: $rel instance $inst connects port $p to $n, the parent's connection is [dict get $conn $p]"
                }
            }
        }
    }
    return $L
}

# The third term of a block's LVS verdict.  cell: the subcircuit; kind: its
# entry of ORDER; sch: list of {what text} (each LVS tool's schematic input);
# lay: {what text} Magic's LVS extraction (its .subckt line is the layout's
# pin order).  Returns {ok lines}: lines "ports\tmatch ..." or
# "ports\tFAIL" and one "ports_problem\t..." per difference.
proc ::sp::ports::check {cell kind sch lay} {
    set ref [of $kind]
    set bad {}
    foreach s $sch {
        lassign $s what text
        if {[catch {subckt $text $cell $what} p]} { lappend bad $p; continue }
        lappend bad {*}[compare $cell "the benches and parent cells (::sp::ports)" $ref "the schematic ($what)" $p]
    }
    lassign $lay what text
    if {[catch {subckt $text $cell $what} p]} {
        lappend bad $p
    } else {
        lappend bad {*}[compare $cell "the benches and parent cells (::sp::ports)" $ref "the layout's pins ($what)" $p]
    }
    lappend bad {*}[parents]
    if {[llength $bad]} {
        return [list 0 [concat [list "ports\tFAIL"] [lmap b $bad {string cat "ports_problem\t" $b}]]]
    }
    return [list 1 [list "ports\tmatch ([join $ref { }]: schematic, layout pins, benches and parent cells)"]]
}
