# lvs_cases.tcl -- the LVS edge cases of a list of drawn blocks (issue 42),
# sourced by tests/lvs_blocks.test and tests/lvs_central.test after they set
#   prefix  the test names' prefix and the build sub-folder
#   blocks  block -> {layout-command cell {port1 port2} W-device L-device
#           third-device {kit class of each}} (devices: instance names
#           without their X; third-device empty where both tools have one
#           tolerance)
# and base (their build folder).  The cases, each a planted fault (an edit
# script under tests/faults/ applied to a copy of the tree, whose driver
# runs 'stackpad lvs BLOCK' on the layout the intact tree drew):
#   swap    the two ports swapped in the block's .subckt line: both tools
#           match (they pair pins by name), the port order fails naming both;
#   past    the W device's W and the L device's L scaled to 1.02 times the
#           larger of the two tools' tolerances (read from the kit's setup
#           files, ::sp::layout::tolerances): both tools fail, naming each
#           device and the property;
#   inside  the same two by 0.98 times the smaller tolerance: both match;
#   edges   (MOS blocks, where the tools' tolerances differ: netgen 1 %, the
#           kit's KLayout deck sets none for MOS and KLayout's built-in
#           compare applies) the two devices at 0.98 times netgen's
#           tolerance and the third device's W and L at 1.02 times the
#           kit's: netgen matches, the kit fails naming the third device's W
#           and L.

set tol [::sp::layout::tolerances {dpantenna dantenna sg13_hv_nmos sg13_hv_pmos}]
# a device's tolerances per property: {netgen kit}; the kit compares a
# diode's area A (which scales with w and with l)
proc tols {dev p} {
    if {$dev in {dpantenna dantenna}} {
        return [list [lindex [dict get $::tol [list netgen $dev $p]] 0] [lindex [dict get $::tol [list kit $dev A]] 0]]
    }
    return [list [lindex [dict get $::tol [list netgen $dev $p]] 0] [lindex [dict get $::tol [list kit $dev [string toupper $p]]] 0]]
}
proc fac {dev p which k} {
    set t [tols $dev $p]
    return [edge_factor [expr {$which eq "max" ? max([lindex $t 0], [lindex $t 1]) : min([lindex $t 0], [lindex $t 1])}] $k]
}

test $prefix-tolerance "the tolerances read from the kit's setup files: MOS netgen 1 %, the kit's KLayout built-in compare probed at 1.0001e-6; diodes 1 % in both" -body {
    list [lindex [dict get $tol {netgen sg13_hv_nmos w}] 0] [lindex [dict get $tol {netgen sg13_hv_pmos l}] 0] \
        [format %.4e [lindex [dict get $tol {kit sg13_hv_nmos W}] 0]] [format %.4e [lindex [dict get $tol {kit sg13_hv_pmos L}] 0]] \
        [regexp {KLayout's built-in compare, probed} [lindex [dict get $tol {kit sg13_hv_nmos W}] 1]] \
        [lindex [dict get $tol {netgen dantenna l}] 0] [lindex [dict get $tol {kit dantenna A}] 0]
} -result {0.01 0.01 1.0001e-06 1.0001e-06 1 0.01 0.01}

test $prefix-intact "each block drawn (DRC not run: no sign-off, exit 1, every other check passed), then 'stackpad lvs BLOCK' on it: both tools and the port order match" -body {
    set ::env(STACKPAD_BUILD) [file join $base ok]
    set r {}
    dict for {b spec} $blocks {
        lassign $spec cmd cell
        lassign [run_sp $cmd -drc 0] rc1 out1
        lassign [run_sp lvs $b] rc2 out2
        # -drc 0 is no sign-off (exit 1, "DRC not run") even when every
        # other check passed, which the message says
        set quiet [regexp {layout not signed off: DRC not run \([^)]*\); the checks that ran passed} $out1]
        if {!$quiet || $rc2} { puts "$out1\n$out2" }
        lappend r $b $rc1 $quiet $rc2 [regexp -line {^ports\tmatch \(} $out2] [regexp "LVS $b: match \\(netgen, kit, port order\\)" $out2]
    }
    set r
} -result [concat {*}[lmap b [dict keys $blocks] {list $b 1 1 0 1 1}]]

# one copy of the tree and of the intact build per block and case
proc case_run {b c args} {
    set root [file join $::base tree_${b}_$c]
    copy_tree $root
    if {$c eq "swap"} {
        plant $root lvs_port_swap.tcl $b
    } else {
        plant $root lvs_size.tcl $b {*}$args
    }
    set bd [file join $::base b_${b}_$c]
    file delete -force $bd
    file copy [file join $::base ok] $bd
    return [run_copy $root $bd lvs $b]
}

test $prefix-swap "two ports swapped in the .subckt line: both tools match, the port order fails naming both ports" -body {
    set r {}
    dict for {b spec} $blocks {
        lassign $spec cmd cell ports
        lassign $ports p1 p2
        lassign [case_run $b swap] rc out
        lappend r $b $rc [regexp -line {^lvs\tmatch} $out] [regexp -line {^kit_lvs\tmatch} $out] [regexp -line {^ports\tFAIL$} $out] \
            [regexp "ports of $cell: $p1 and $p2 swapped: $p2 at position \\d+ and $p1 at \\d+ in the schematic \\(netgen's" $out] \
            [regexp "ports of $cell: $p1 and $p2 swapped: $p2 at position \\d+ and $p1 at \\d+ in the schematic \\(the kit's" $out] \
            [regexp {stackpad lvs: LVS failed \(port order\)} $out]
    }
    set r
} -result [concat {*}[lmap b [dict keys $blocks] {list $b 1 1 1 1 1 1 1}]]

# netgen's line of a property error of device dev (instance name without
# its X), property p; the kit's line of device dev with its property P: a
# pair KLayout matched whose parameters differ, or, where the changed sizes
# left the devices unpaired, the nearest unpaired layout device of its class
# (layout/kit_lvs_report.py)
proc netgen_names {out dev p} {
    regexp "property error: layout \\S+ vs\\. schematic \\S+:(\[^:\\s\]*\[./\])?${dev}(_\\d+)?: $p circuit1: \\S+ circuit2: \\S+ \\(delta=\[0-9.\]+%, cutoff=1%\\)" $out
}
proc kit_names {out dev P} {
    regexp -nocase "device (parameters differ|mismatch, nearest unpaired layout device): \[^\\n\]*\\| schematic \\S+ (\[^\\s\]*\\.)?${dev}(_\\d+)? \\(\[^)\]*\\): \[^\\n\]*$P layout \\S+ schematic \\S+ \\(\\+" $out
}

test $prefix-past "one device's W and another's L just past the larger tolerance: both tools fail, each naming the device and the property" -body {
    set r {}
    dict for {b spec} $blocks {
        lassign $spec cmd cell ports dw dl - cls
        lassign $cls cw cl
        lassign [case_run $b past [list X$dw w [fac $cw w max 1.02]] [list X$dl l [fac $cl l max 1.02]]] rc out
        set kw [expr {$cw in {dpantenna dantenna} ? "A" : "W"}]
        set kl [expr {$cl in {dpantenna dantenna} ? "A" : "L"}]
        lappend r $b $rc [regexp -line {^lvs\tFAIL} $out] [regexp -line {^kit_lvs\tFAIL} $out] \
            [netgen_names $out $dw w] [netgen_names $out $dl l] [kit_names $out $dw $kw] [kit_names $out $dl $kl] \
            [regexp {stackpad lvs: LVS failed \(netgen and kit\)} $out]
    }
    set r
} -result [concat {*}[lmap b [dict keys $blocks] {list $b 1 1 1 1 1 1 1 1}]]

test $prefix-inside "the same two devices just inside the smaller tolerance: both tools and the port order match" -body {
    set r {}
    dict for {b spec} $blocks {
        lassign $spec cmd cell ports dw dl - cls
        lassign $cls cw cl
        lassign [case_run $b inside [list X$dw w [fac $cw w min 0.98]] [list X$dl l [fac $cl l min 0.98]]] rc out
        if {$rc} { puts $out }
        lappend r $b $rc [regexp -line {^lvs\tmatch} $out] [regexp -line {^kit_lvs\tmatch} $out] [regexp -line {^ports\tmatch} $out]
    }
    set r
} -result [concat {*}[lmap b [dict keys $blocks] {list $b 0 1 1 1}]]

test $prefix-edges "MOS blocks: two devices just inside netgen's 1 % (netgen matches), a third just past the kit's tolerance in W and L (the kit fails, naming it and both properties)" -body {
    set r {}
    dict for {b spec} $blocks {
        lassign $spec cmd cell ports dw dl d3 cls
        if {$d3 eq ""} continue
        lassign $cls cw cl c3
        set ng [list [list X$dw w [edge_factor [lindex [tols $cw w] 0] 0.98]] [list X$dl l [edge_factor [lindex [tols $cl l] 0] 0.98]]]
        set kt [list [list X$d3 w [edge_factor [lindex [tols $c3 w] 1] 1.02]] [list X$d3 l [edge_factor [lindex [tols $c3 l] 1] 1.02]]]
        lassign [case_run $b edges {*}$ng {*}$kt] rc out
        lappend r $b $rc [regexp -line {^lvs\tmatch} $out] [regexp -line {^kit_lvs\tFAIL} $out] \
            [kit_names $out $d3 W] [kit_names $out $d3 L] [regexp {stackpad lvs: LVS failed \(kit\)} $out]
    }
    set r
} -result [concat {*}[lmap {b s} $blocks {expr {[lindex $s 5] eq {} ? [continue] : [list $b 1 1 1 1 1 1]}}]]

