# lvs_ports.test -- the port-order term of the LVS verdict (lib/ports.tcl)
# and the tolerance reader (layout/lvs_tolerance.py), issue 42, without a
# layout:
#   * compare: equal orders pass; two ports swapped name both; three moved
#     name each position; other port sets are named as such;
#   * subckt: a cell defined twice or not at all is an error; continuation
#     lines and parameters are read;
#   * inst: the order of ::sp::ports, a missing or unknown port refused;
#   * the parent netlist layout/central.spice connects as declared, and its
#     stack instance with PAD and SENSE swapped (tests/faults/lvs_port_swap.tcl
#     central_inst, on a copy) is named;
#   * no bench, model or tile source writes an instance line of a signed-off
#     block by hand (every one goes through ::sp::ports::inst), and the scan
#     finds a planted one;
#   * the tolerance reader fails on a setup without tolerances and on a
#     missing file, each with its message.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) lvs_ports]
file delete -force $base
file mkdir $base

test ports-compare "port orders: equal, two swapped, three moved, other ports" -body {
    list [::sp::ports::compare s "ref" {PAD SENSE RET SUB} "sch" {pad sense ret sub}] \
        [::sp::ports::compare s "ref" {PAD SENSE RET SUB} "sch" {PAD SENSE SUB RET}] \
        [::sp::ports::compare s "ref" {PAD SENSE RET SUB} "sch" {SENSE RET PAD SUB}] \
        [::sp::ports::compare s "ref" {PAD SENSE RET SUB} "sch" {PAD SENSE RET}]
} -result [list {} {{ports of s: RET and SUB swapped: SUB at position 3 and RET at 4 in sch, RET at 3 and SUB at 4 in ref}} \
    {{ports of s: position 1 is SENSE in sch, PAD in ref} {ports of s: position 2 is RET in sch, SENSE in ref} {ports of s: position 3 is PAD in sch, RET in ref}} \
    {{ports of s: sch has PAD SENSE RET, ref PAD SENSE RET SUB (not the same ports)}}]

test ports-subckt "the .subckt line: read with continuations and parameters; none or twice is an error" -body {
    set r [list [::sp::ports::subckt ".subckt a X Y\n+ Z w=1\nR1 X Y 1\n.ends" a t]]
    lappend r [catch {::sp::ports::subckt ".subckt b X Y\n.ends" a t} m] $m
    lappend r [catch {::sp::ports::subckt ".subckt a X Y\n.ends\n.SUBCKT A X Y\n.ends" a t} m] $m
} -result {{X Y Z} 1 {ports: t defines subcircuit a 0 times (expected once)} 1 {ports: t defines subcircuit a 2 times (expected once)}}

test ports-inst "instance lines in the declared order; a missing or an unknown port is refused" -body {
    list [::sp::ports::inst Xd s4x4 stack {SUB sub RET ret SENSE sense PAD pad}] \
        [::sp::scan::inst XR 2 {VDD v VSS 0 SI si CLK c UPD u RSTB r SO so}] \
        [catch {::sp::ports::inst Xd s4x4 stack {PAD pad SENSE sense RET ret}} m] $m \
        [catch {::sp::ports::inst Xc clamp clamp {VDD v VSS 0 PAD p}} m] $m \
        [catch {::sp::ports::of nothing} m] $m
} -result {{Xd pad sense ret sub s4x4} {XR v 0 si c u r so sel0 sel1 sp_scan2} 1 {ports: instance Xd of s4x4: no net for port SUB (ports of stack: PAD SENSE RET SUB)} 1 {ports: instance Xc of clamp: clamp has no port PAD (ports: VDD VSS)} 1 {ports: unknown block 'nothing' (allowed: stack, clamp, dcpad, sp_mux, sp_scan, central, sp_scanN)}}

test ports-parent "layout/central.spice connects as declared; its stack instance with PAD and SENSE swapped (planted on a copy) is named" -body {
    set root [copy_tree [file join $base tree_inst]]
    plant $root lvs_port_swap.tcl central_inst
    set script [file join $base parents.tcl]
    set fh [open $script w]
    puts $fh "namespace eval ::sp { variable no_main 1 }\nsource [list [file join $root stackpad]]\nputs \[join \[::sp::ports::parents\] \\n\]"
    close $fh
    set out [exec [info nameofexecutable] $script 2>@1]
    list [::sp::ports::parents] $out
} -result [list {} "ports: layout/central.spice instance Xstk connects port PAD to SENSE, the parent's connection is PAD\nports: layout/central.spice instance Xstk connects port SENSE to PAD, the parent's connection is SENSE"]

# instance lines of a signed-off block written by hand in Tcl source text:
# a string that starts with X and ends with the block's cell (a name or the
# variable that holds it)
proc hand_instances {text} {
    set hits {}
    foreach l [split $text \n] {
        if {[regexp {"X[A-Za-z0-9_$]*( [^"]*)? (sp_mux|clamp|dcpad|sp_scan\$n|\$name|\$stackname|\$sname|\[dict get \$d name\])"} $l m]} {
            lappend hits $m
        }
    }
    return $hits
}

test ports-sources "no bench, model or tile source writes an instance line of a signed-off block by hand; a planted one is found" -body {
    set hits {}
    foreach f [glob -directory $::repo */bench/*.tcl model/*.tcl] {
        foreach h [hand_instances [::sp::sim::readfile $f]] { lappend hits "[file tail $f]: $h" }
    }
    list $hits [hand_instances {    lappend lines "Xdut pad sense ret sub $name" "Vret ret 0 0"}] \
        [hand_instances {"Xm a b sel vdd 0 sp_mux"}]
} -result {{} {{"Xdut pad sense ret sub $name"}} {{"Xm a b sel vdd 0 sp_mux"}}}

test ports-tolerance-bad "the tolerance reader: a setup without tolerances and a missing file each fail with their message" -body {
    set py [::sp::layout::pyexe]
    set tk [file join [::sp::sim::kit] libs.tech klayout tech lvs rule_decks]
    # the kit's netgen setup without its tolerance lines, written here
    set kt [::sp::sim::readfile [file join [::sp::sim::kit] libs.tech netgen ihp-sg13g2_setup.tcl]]
    set notol [file join $base setup_notol.tcl]
    ::sp::sim::write_atomic $notol [join [lsearch -all -inline -not [split $kt \n] {*tolerance*}] \n]
    set out1 [exec $py [file join $::repo layout lvs_tolerance.py] $notol $tk dpantenna 2>@1]
    set rc2 [catch {exec $py [file join $::repo layout lvs_tolerance.py] [file join $base none.tcl] $tk dpantenna 2>@1} out2]
    set out3 [exec $py [file join $::repo layout lvs_tolerance.py] [file join [::sp::sim::kit] libs.tech netgen ihp-sg13g2_setup.tcl] $tk nodevice 2>@1]
    list [regexp -line {^RESULT\terror\tnetgen\tdpantenna: no tolerance in } $out1] \
        [regexp -line {^RESULT\tkit\tdpantenna\tA\t0.01\t} $out1] \
        $rc2 [regexp {No such file or directory} $out2] \
        [regexp -line {^RESULT\terror\tkit\tno extraction of nodevice in } $out3]
} -result {1 1 1 1 1}

cleanupTests
