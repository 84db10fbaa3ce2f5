# lvs_stacks.test -- LVS of every stack of the tile plan at its edges
# (issue 42).  Every case is a planted fault: an edit script under
# tests/faults/ applied to a copy of the source tree (copy_tree, plant),
# whose driver then runs 'stackpad lvs STACK' on the layout the intact tree
# drew (the layout is not redrawn: only the schematic side differs).
#   swap    PAD and SENSE swapped in the .subckt line the generator writes
#           (tests/faults/lvs_port_swap.tcl stack): netgen and the kit's LVS
#           match (they pair pins by name), the port-order term fails and
#           names both ports, for netgen's reference and the kit's CDL;
#   past    every finger of F1_2 wider and every finger of B1_2 longer by
#           1.02 times the larger of the two tools' tolerances (read from the
#           kit's setup files, ::sp::layout::tolerances: netgen w and l, the
#           kit's diode area A): both tools fail, naming each diode and the
#           property (netgen w / l, the kit A);
#   inside  the same by 0.98 times the smaller tolerance: both tools match.
# The stacks: every stack of tile/tile.plan (the 4x4, 12x12, 16x16, 3x3).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) lvs_stacks]
file delete -force $base
file mkdir $base
set stacks {}
foreach {pad d} [::sp::input::read_plan [file join $::repo tile tile.plan]] {
    lappend stacks [dict get $d name] [file join cases stacks [file tail [dict get $d file]]]
}
set tol [::sp::layout::tolerances dpantenna]
# netgen compares w and l; the kit's deck the diode's area A (which scales
# with w and with l) and perimeter P (which moves less)
set tw [list [lindex [dict get $tol {netgen dpantenna w}] 0] [lindex [dict get $tol {kit dpantenna A}] 0]]
set tl [list [lindex [dict get $tol {netgen dpantenna l}] 0] [lindex [dict get $tol {kit dpantenna A}] 0]]
set past [list [list F1_2 w [edge_factor [tcl::mathfunc::max {*}$tw] 1.02]] [list B1_2 l [edge_factor [tcl::mathfunc::max {*}$tl] 1.02]]]
set inside [list [list F1_2 w [edge_factor [tcl::mathfunc::min {*}$tw] 0.98]] [list B1_2 l [edge_factor [tcl::mathfunc::min {*}$tl] 0.98]]]

test lvs-stacks-tolerance "the tolerances are read from the kit's setup files: netgen w, l 1 %, the kit's A, P 1 %" -body {
    list [dict get $tol {netgen dpantenna w}] [dict get $tol {netgen dpantenna l}] \
        [dict get $tol {kit dpantenna A}] [dict get $tol {kit dpantenna P}]
} -result {{0.01 {ihp-sg13g2_setup.tcl: tolerance {w 0.01}}} {0.01 {ihp-sg13g2_setup.tcl: tolerance {l 0.01}}} {0.01 {custom_devices.lvs: class EnDiode EqualDeviceParameters A 0.01}} {0.01 {custom_devices.lvs: class EnDiode EqualDeviceParameters P 0.01}}}

test lvs-stacks-intact "every stack of the plan: drawn, both LVS tools and the port order match" -body {
    set ::env(STACKPAD_BUILD) [file join $base ok]
    set r {}
    foreach {name f} $stacks {
        lassign [run_sp layout [file join $::here $f]] rc1 out1
        lassign [run_sp lvs [file join $::here $f]] rc2 out2
        if {$rc1 || $rc2} { puts "$out1\n$out2" }
        lappend r $name $rc1 $rc2 [regexp "port order $name: match \\(PAD SENSE RET SUB: schematic, layout pins, benches and parent cells\\)" $out2]
    }
    set r
} -result [concat {*}[lmap {n f} $stacks {list $n 0 0 1}]]

# one copy of the tree per case (the stack generator's edit holds for every
# stack), one copy of the intact build per case and stack
foreach c {swap past inside} { copy_tree [file join $base tree_$c] }
plant [file join $base tree_swap] lvs_port_swap.tcl stack
plant [file join $base tree_past] lvs_size.tcl stack {*}$past
plant [file join $base tree_inside] lvs_size.tcl stack {*}$inside

proc case_run {c name f} {
    set b [file join $::base b_${c}_$name]
    file delete -force $b
    file mkdir [file join $b stacks]
    file copy [file join $::base ok stacks $name] [file join $b stacks $name]
    set root [file join $::base tree_$c]
    return [run_copy $root $b lvs [file join $root tests $f]]
}

test lvs-stacks-swap "PAD and SENSE swapped in the .subckt line: both tools match by name, the port order fails and names both ports (netgen's reference and the kit's CDL)" -body {
    set r {}
    foreach {name f} $stacks {
        lassign [case_run swap $name $f] rc out
        lappend r $name $rc [regexp "LVS $name: match" $out] [regexp "kit LVS $name: match" $out] \
            [regexp "port order $name: FAIL" $out] \
            [regexp "ports of $name: PAD and SENSE swapped: SENSE at position 1 and PAD at 2 in the schematic \\(netgen's $name.lvs_ref.spice\\), PAD at 1 and SENSE at 2 in the benches and parent cells" $out] \
            [regexp "ports of $name: PAD and SENSE swapped: SENSE at position 1 and PAD at 2 in the schematic \\(the kit's $name.cdl\\)" $out] \
            [regexp {stackpad lvs: LVS failed \(port order\)} $out]
    }
    set r
} -result [concat {*}[lmap {n f} $stacks {list $n 1 1 1 1 1 1 1}]]

test lvs-stacks-past "F1_2 wider and B1_2 longer just past the tolerance: both tools fail, each naming the diode and the property" -body {
    set r {}
    foreach {name f} $stacks {
        lassign [case_run past $name $f] rc out
        lappend r $name $rc [regexp "LVS $name: FAIL" $out] [regexp "kit LVS $name: FAIL" $out] \
            [regexp {property error: layout dpantenna:\S+ vs\. schematic dpantenna:F1_2_\d+: w circuit1: \S+ circuit2: \S+ \(delta=1\.02%, cutoff=1%\)} $out] \
            [regexp {property error: layout dpantenna:\S+ vs\. schematic dpantenna:B1_2_\d+: l circuit1: \S+ circuit2: \S+ \(delta=1\.02%, cutoff=1%\)} $out] \
            [regexp "device parameters differ: $name: layout dpantenna \\S+ \\(\[^)\]*\\) \\| schematic DPANTENNA F1_2_1 \\(\[^)\]*\\): A layout \\S+ schematic \\S+ \\(\\+1\\.02\\d* %\\)" $out] \
            [regexp "device parameters differ: $name: layout dpantenna \\S+ \\(\[^)\]*\\) \\| schematic DPANTENNA B1_2_1 \\(\[^)\]*\\): A layout \\S+ schematic \\S+ \\(\\+1\\.02\\d* %\\)" $out] \
            [regexp {stackpad lvs: LVS failed \(netgen and kit\)} $out]
    }
    set r
} -result [concat {*}[lmap {n f} $stacks {list $n 1 1 1 1 1 1 1 1}]]

test lvs-stacks-inside "F1_2 wider and B1_2 longer just inside the tolerance: both tools and the port order match" -body {
    set r {}
    foreach {name f} $stacks {
        lassign [case_run inside $name $f] rc out
        if {$rc} { puts $out }
        lappend r $name $rc [regexp "LVS $name: match" $out] [regexp "kit LVS $name: match" $out] [regexp "port order $name: match" $out]
    }
    set r
} -result [concat {*}[lmap {n f} $stacks {list $n 0 1 1 1}]]

cleanupTests
