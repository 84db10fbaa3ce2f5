# lint.test -- no ideal element in any signed-off netlist (issue 21 item
# 5): ::sp::netlist::lint (lib/netlist.tcl) on the stacks' simulation view
# (the force metal as sp_rtm1, the kit's res_topmetal1 drawn), the clamp,
# the DC pad, the mux slice, the scan register and the central block; its
# refusals on garbled input, each with its own message; and, planted on a
# copy of the tree (tests/faults/lint_*.tcl), one ideal element in each
# block's netlist, which that block's benches (the central block: its
# layout flow) refuse before they simulate, naming the element.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) lint]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]
set MOS {sg13_hv_nmos sg13_hv_pmos}

# the result files of the decks that ran under folder dir (none when the
# folder is not there)
proc decks_run {dir} {
    if {![file isdirectory $dir]} { return {} }
    set t [string trim [exec find $dir -name *.rows -o -name *.raw]]
    return [expr {$t eq "" ? {} : [split $t \n]}]
}

proc put {name text} {
    set p [file join $::env(STACKPAD_BUILD) cases $name]
    file mkdir [file dirname $p]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}

test lint-signed-off "every signed-off netlist passes: each stack of the plan (its diodes and the force metal), the clamp, the DC pad, the mux slice, the scan register, the central block (its two cells)" -body {
    set r {}
    foreach {pad d} [::sp::input::read_plan [file join $repo tile tile.plan]] {
        set p [::sp::stack_netlist $d schematic]
        lappend r [expr {[::sp::netlist::lint [list $p] {spd_pnw sp_rtm1} [list [dict get $d name] {PAD SENSE RET SUB}]]
            == 2*[dict get $d series]*[dict get $d parallel] + 1}]
    }
    lappend r [::sp::clamp::lint [file join $repo clamp clamp.spice]] \
        [::sp::netlist::lint [list [file join $repo clamp dcpad.spice]] {spd_dvdd spd_dvss} {dcpad {PAD VDD VSS}}] \
        [::sp::netlist::lint [list [file join $repo mux mux.spice]] $MOS [list sp_mux [::sp::ports::of sp_mux]]] \
        [::sp::netlist::lint [::sp::scan::netlist_files schematic 8] $MOS [list sp_scan8 [::sp::scan::pins 8]]] \
        [::sp::netlist::lint [list [file join $repo layout central.spice]] {} {central {PAD SENSE VDD VSS}} {s4x4 4 clamp 2}]
} -result {1 1 1 1 28 2 6 18 0}

test lint-force-metal "the stack's force metal in the simulation view is sp_rtm1 with the drawn w and l the kit's LVS reads as res_topmetal1, at the sheet resistance RSQ_TM1 (models/stackpad.lib), about RFORCE; the LVS form keeps the plain resistor Magic extracts" -body {
    set d [::sp::input::read_stack $s4]
    set sim [::sp::netlist::stack $d]
    set lvs [::sp::netlist::stack $d lvs]
    set lib [::sp::sim::readfile [file join $repo models stackpad.lib]]
    regexp -line {^XRforce PAD SENSE sp_rtm1 w=(\S+) l=(\S+)$} $sim -> w l
    regexp -line {^R1 PLUS MINUS \{([0-9.]+)\*l/w\}$} $lib -> rsq
    # ::sp::layout::kit_netlist gives the kit's LVS Rforce as res_topmetal1
    # FORCE_W x force_l (tests/kit_lvs.test checks the converted line)
    list [expr {$w == $::sp::netlist::FORCE_W && $l == [::sp::netlist::force_l]}] [expr {$rsq == $::sp::netlist::RSQ_TM1}] \
        [expr {abs($rsq*$l/$w - $::sp::netlist::RFORCE) < 0.001*$::sp::netlist::RFORCE}] \
        [regexp -line {^Rforce PAD SENSE 0\.033$} $lvs] [regexp -all -line {^\.lib stackpad\.lib metal$} $lib]
} -result {1 1 1 1 5}

# the refusals, each with its own message: one ideal element of each kind
# the lint meets (R, C, V, D, M), a device of another block, a parameter the
# device has not, an expression, a subckt instance with the wrong pin count
# or with parameters, a continuation line, text outside a subckt, the top
# subckt missing or with its pins in another order, a file that is not there
set clean [::sp::sim::readfile [file join $repo mux mux.spice]]
foreach {name edit expect} {
    ideal_r  {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nRx A B 1}  {element 'Rx' is not a kit subcircuit instance}
    ideal_c  {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nCx A B 1f} {element 'Cx' is not a kit subcircuit instance}
    ideal_v  {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nVx A 0 1}  {element 'Vx' is not a kit subcircuit instance}
    ideal_d  {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nDx A B dm} {element 'Dx' is not a kit subcircuit instance}
    ideal_m  {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nMx A B 0 0 nm} {element 'Mx' is not a kit subcircuit instance}
    other    {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26\nXd A B 0 spd_pnw nf=1 w=1 l=1} {device 'spd_pnw' is not one Magic extracts for this block (allowed: sg13_hv_nmos, sg13_hv_pmos)}
    param    {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26 m=2}      {parameter 'm' of sg13_hv_pmos (allowed: w, l, ng)}
    expr     {XPS A ENB B VDD sg13_hv_pmos w={260u} l=0.4u ng=26}        {value '{260u}' of w is not a plain number}
    pins     {XPS A ENB B sg13_hv_pmos w=260u l=0.4u ng=26}              {sg13_hv_pmos has 3 pins (expected 4)}
    cont     {XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u\n+ ng=26}        {continuation lines are not allowed}
} {
    test lint-refuses-$name "a mux slice with a planted '$name' is refused: $expect" -body {
        set p [put mux_$name.spice [string map [list "XPS A ENB B VDD sg13_hv_pmos w=260u l=0.4u ng=26" [subst -nocommands -novariables $edit]] $clean]]
        set rc [catch {::sp::netlist::lint [list $p] $MOS [list sp_mux [::sp::ports::of sp_mux]]} msg]
        list $rc [expr {[string first $expect $msg] >= 0}] [regexp "^[string map {. \\.} $p]: line \\d+: " $msg]
    } -result {1 1 1}
}

test lint-refuses-structure "refused, each with its own message: a subckt instance with the wrong pin count and with parameters, text outside a subckt, no top subckt, its pins in another order, a missing file, a subckt defined twice" -body {
    set c [put central_pins.spice ".subckt central PAD SENSE VDD VSS\nXstk PAD SENSE VDD s4x4\n.ends central\n"]
    set cp [put central_par.spice ".subckt central PAD SENSE VDD VSS\nXcl VDD VSS clamp m=2\n.ends central\n"]
    set o [put outside.spice "XPS A ENB B VDD sg13_hv_pmos w=1u l=0.4u ng=1\n$clean"]
    set swapped [put swapped.spice [string map {{.subckt sp_mux A B SEL VDD VSS} {.subckt sp_mux B A SEL VDD VSS}} $clean]]
    set twice [put twice.spice "$clean\n$clean"]
    set r {}
    foreach {files allowed top ext expect} [list \
        [list $c] {} {central {PAD SENSE VDD VSS}} {s4x4 4 clamp 2} {s4x4 has 3 pins (expected 4)} \
        [list $cp] {} {central {PAD SENSE VDD VSS}} {s4x4 4 clamp 2} {parameters 'm=2' on subckt clamp} \
        [list $o] $MOS [list sp_mux [::sp::ports::of sp_mux]] {} {outside a subckt} \
        [list $o] $MOS {sp_slice {A B SEL VDD VSS}} {} {no '.subckt sp_slice'} \
        [list $swapped] $MOS [list sp_mux [::sp::ports::of sp_mux]] {} {subckt pins 'B A SEL VDD VSS' of sp_mux (expected: A B SEL VDD VSS)} \
        [list [file join $env(STACKPAD_BUILD) cases nothere.spice]] $MOS [list sp_mux [::sp::ports::of sp_mux]] {} {nothere.spice: cannot read file} \
        [list $twice] $MOS [list sp_mux [::sp::ports::of sp_mux]] {} {subckt 'sp_mux' defined twice}] {
        set rc [catch {::sp::netlist::lint $files $allowed $top $ext} msg]
        lappend r [expr {$rc == 1 && [string first $expect $msg] >= 0}]
    }
    set r
} -result {1 1 1 1 1 1 1}

# the flows refuse a planted ideal element before they simulate (or draw):
# each block's own edit script on a copy of the tree
foreach {fault block cmd elem file} [list \
    lint_stack_ideal   stack   [list bench stack_leak $s4 -corners tt]   Rforce s4x4.spice \
    lint_clamp_ideal   clamp   [list bench clamp_leak $s4 -corners tt]   Rbleed clamp.spice \
    lint_dcpad_ideal   dcpad   [list bench dcpad_leak $s4 -corners tt]   Rpd    dcpad.spice \
    lint_mux_ideal     mux     [list bench mux_ron $s4 -corners tt]      Cpar   mux.spice \
    lint_scan_ideal    scan    [list bench scan_standby $s4 -corners tt] Rkeep  scan.spice \
    lint_central_ideal central [list central_layout -drc 0]              Rtie   central.spice] {
    test lint-flow-$block "planted (tests/faults/$fault.tcl on a copy): '[lrange $cmd 0 1]' refuses the $block netlist with its ideal $elem, naming it, and runs no simulation" -body {
        set dir [file join $env(STACKPAD_BUILD) flow_$block]
        set root [copy_tree [file join $dir tree]]
        puts [plant $root $fault.tcl]
        lassign [run_copy $root [file join $dir build] {*}$cmd] rc out
        list $rc [regexp "$file: line \\d+: element '$elem' is not a kit subcircuit instance \\(ideal elements are not allowed in a signed-off block\\)" $out] \
            [llength [decks_run [file join $dir build]]]
    } -result {1 1 0}
}

cleanupTests
