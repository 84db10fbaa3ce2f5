# dcpad_layout.test -- layout sign-off of the protected DC pad cell (issue 13):
#   * clamp/magic/dcpad.tcl drawn; the kit's full KLayout deck (main + extra
#     rules + antenna) and Magic's deck report 0 errors; netgen LVS against
#     the LVS form written from clamp/dcpad.spice matches with pins and
#     device sizes (10 dpantenna 25 x 1.26 um, one dantenna 200 x 1.26 um);
#     the p+ guard ring on VSS is closed, contacted, encloses every n-well
#     and diffusion and is tied to VSS; the extracted view simulates (DC at
#     the 2 kV HBM peak current, both polarities);
#   * planted fault nshort (tests/faults/dcpad_nshort.tcl on a copy of the
#     tree, issue 45): the n+ stripe drawn 10 % short -> LVS names the
#     property error (dantenna w 180 um against 200 um), the command fails;
#   * the required faults (issue 45 item 2), Magic edit scripts on a copy of
#     the drawn cell (plant_block, tests/common.tcl): XDN's metal (PAD)
#     shorted to the inner tap's (VSS) (block_short.tcl) -> the copy's 'lvs
#     dcpad' fails in netgen and the kit's LVS naming PAD and VSS; the PAD
#     strip cut between XDN and XDP (block_open.tcl) -> both name PAD;
#     XDN's Metal2 0.12 um from the inner tap's (block_spacing.tcl) -> both
#     DRC decks name M2.b and nothing else.
# About 1.5 min (83 s beside two other test files on 4 cores, taskset -c
# 2-5: the full KLayout deck ~40 s, nshort ~8 s, the three faults of issue
# 45 item 2 44 s, the spacing case 30 s of it).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set base [file join $env(STACKPAD_BUILD) dcpad_layout]
file delete -force $base

proc dp_in {sub args} {
    set ::env(STACKPAD_BUILD) [file join $::base $sub]
    return [run_sp {*}$args]
}
proc dp_file {sub f} {
    set fh [open [file join $::base $sub dcpad layout $f]]; set t [read $fh]; close $fh
    return $t
}

test dcpad-layout-clean "DC pad: full KLayout DRC 0, Magic DRC 0, netgen and kit LVS match, guard ring on VSS" -body {
    lassign [dp_in ok dcpad_layout] rc out
    if {$rc} { puts $out }
    set t [dp_file ok signoff.txt]
    list $rc [regexp -line {^klayout_drc_full\t0$} $t] [regexp -line {^magic_drc\t0$} $t] \
        [regexp -line {^lvs\tmatch \(pins and device sizes\)} $t] [regexp -line {^lvs_problem} $t] \
        [regexp -line {^guard\tpass} $t] [regexp -line {^guard_item\tRESULT p_VSS_net 1 VSS$} $t] \
        [regexp -line {^xdn\tone n\+ stripe 200\.00 x 1\.26 um} $t] \
        [regexp -line {^kit_lvs\tmatch\t} $t] [regexp -line {^kit_lvs_matched\tdantenna 1, dpantenna 1$} $t]
} -result {0 1 1 1 0 1 1 1 1 1}

test dcpad-layout-lvs-ref "LVS form written from clamp/dcpad.spice; netgen compares sizes and pins" -body {
    set ref [dp_file ok dcpad.lvs_ref.spice]
    set comp [dp_file ok comp.out]
    list [regexp -all -line {^XDP_\d+ PAD VDD dpantenna w=25u l=1\.26u$} $ref] \
        [regexp -all -line {^XDN_1 VSS PAD dantenna w=200u l=1\.26u$} $ref] \
        [regexp {\.subckt dcpad PAD VDD VSS} $ref] \
        [regexp {Cell pin lists are equivalent} $comp] [regexp {Final result: Circuits match uniquely} $comp]
} -result {10 1 1 1 1}

test dcpad-layout-extracted "extracted view: subckt dcpad PAD VDD VSS on the bench models, simulates" -body {
    set e [dp_file ok dcpad.ext.spice]
    set t [dp_file ok signoff.txt]
    set dc [regexp -line -inline {^extracted_dc\t.*schematic (\S+) / (\S+) V, extracted (\S+) / (\S+) V$} $t]
    lassign $dc - sp sn ep en
    list [regexp -line {^\.subckt dcpad PAD VDD VSS$} $e] [regexp -all -line {^X\S+ \S+ \S+ spd_pn nf=1 w=25 l=1\.26$} $e] \
        [regexp -all -line {^XDN \S+ \S+ spd_dvss nf=1 w=200 l=1\.26$} $e] [regexp -all -line {^XT1 \S+ \S+ spd_nw } $e] \
        [expr {$sp > 2.0 && $ep >= $sp && $ep < $sp + 0.6}] [expr {$sn < -2.0 && $en <= $sn && $en > $sn - 0.3}]
} -result {1 10 1 1 1 1}

test dcpad-layout-fault-nshort "planted (tests/faults/dcpad_nshort.tcl on a copy): n+ stripe 10 % short -> both LVS runs name DN_1 (netgen w, kit area/perimeter), command fails" -body {
    set root [copy_tree [file join $base nshort tree]]
    puts [plant $root dcpad_nshort.tcl]
    lassign [run_copy $root [file join $base nshort] dcpad_layout -drc 0] rc out
    set t [dp_file nshort signoff.txt]
    list $rc [regexp -line {^lvs\tFAIL} $t] [regexp -line {^lvs_problem\tproperty errors$} $t] \
        [regexp -line {^lvs_problem\tproperty w: layout dantenna:\S+ 0\.00018, schematic dantenna:DN_1 0\.0002 \(delta=10\.5%, cutoff=1%\)$} $t] \
        [regexp -line {^xdn\tone n\+ stripe 180\.00 x 1\.26 um} $t] [regexp {dcpad layout sign-off failed} $out] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] \
        [regexp -line {^kit_lvs_problem\tdevice parameters differ: dcpad: layout dantenna \S+ \(A=226.8 P=362.52 m=1\) \| schematic DANTENNA DN_1 \(A=252 P=402.52 m=1\): A layout 226.8 schematic 252 \(\+11.1111 %\); P layout 362.52 schematic 402.52 \(\+11.0339 %\)$} $t]
} -result {1 1 1 1 1 1 1 1}

# issue 45 item 2, the required faults on the DC pad's drawn layout: each an
# edit script under tests/faults/ applied to a copy of the intact layout the
# 'ok' run drew (plant_block, tests/common.tcl: the edited cell's GDS
# written again), judged by the copy's 'stackpad lvs dcpad' or by both DRC
# decks on it
test dcpad-layout-fault-short "planted (tests/faults/block_short.tcl on a copy of the drawn DC pad): XDN's metal (PAD) shorted to the inner tap's (VSS) -> netgen names PAD and VSS, the kit's LVS PAD, VSS and DN_1" -body {
    set p [plant_block [file join $base ok] [file join $base short] dcpad dcpad block_short.tcl]
    lassign [dp_in short lvs dcpad] rc t
    list [regexp {^planted: dcpad, a Metal2 bar x \S+ um from XDN's column \(PAD, y \S+\) to the inner tap's metal \(VSS, y \S+\)$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout - \| schematic PAD$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout VSS \| schematic VSS$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: dcpad: layout PAD,VSS \| schematic PAD$} $t] \
        [regexp -line {^kit_lvs_problem\tdevice mismatch: dcpad: layout - \| schematic DANTENNA DN_1 } $t] \
        [regexp {LVS failed \(netgen and kit and port order\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test dcpad-layout-fault-open "planted (tests/faults/block_open.tcl on a copy of the drawn DC pad): the PAD strip cut between XDN and XDP -> netgen and the kit's LVS both name PAD" -body {
    set p [plant_block [file join $base ok] [file join $base open] dcpad dcpad block_open.tcl]
    lassign [dp_in open lvs dcpad] rc t
    list [regexp {^planted: dcpad, the PAD strip \(TopMetal1, x \S+ um\) cut at y \S+ um, between XDN's column and XDP's anode blocks$} $p] $rc \
        [regexp -line {^lvs\tFAIL\t} $t] [regexp -line {^lvs_problem\tnet mismatch: layout PAD \| schematic PAD$} $t] \
        [regexp -line {^lvs_problem\tnet mismatch: layout \S+ \| schematic -$} $t] \
        [regexp -line {^kit_lvs\tFAIL\t} $t] [regexp -line {^kit_lvs_problem\tnet mismatch: dcpad: layout \S+ \| schematic PAD$} $t] \
        [regexp -line {^kit_lvs_problem\tnet mismatch: dcpad: layout PAD \| schematic -$} $t] \
        [regexp {LVS failed \(netgen and kit\)} $t]
} -result {1 1 1 1 1 1 1 1 1}

test dcpad-layout-fault-spacing "planted (tests/faults/block_spacing.tcl on a copy of the drawn DC pad): XDN's Metal2 0.12 um from the inner tap's -> the kit's full deck and Magic's name M2.b, and no other rule" -body {
    set p [plant_block [file join $base ok] [file join $base spacing] dcpad dcpad block_spacing.tcl 0.12]
    lassign [block_drc [file join $base spacing] dcpad dcpad] nm why nk rules
    list [regexp {^planted: dcpad, XDN's Metal2 widened to y \S+ um over x \S+ um, 0.12 um from the inner tap's} $p] \
        [expr {$nm > 0}] [llength $why] [string match {MAGIC-DRC: Metal2 spacing < 0.21 (M2.b): *} [lindex $why 0]] \
        [expr {$nk > 0}] [dict keys $rules]
} -result {1 1 1 1 1 M2.b}

test dcpad-layout-options "dcpad_layout takes no planted fault (issue 45): -fault is refused, naming the one option, before anything is drawn" -body {
    lassign [dp_in bad dcpad_layout -fault nshort] rc out
    list $rc [regexp {dcpad_layout: unknown option -fault \(allowed: -drc\)} $out] \
        [file exists [file join $base bad dcpad layout]]
} -result {1 1 0}

cleanupTests
