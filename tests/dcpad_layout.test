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
#     property error (dantenna w 180 um against 200 um), the command fails.
# About 1 min on 2 cores (the full KLayout deck ~40 s, the fault ~8 s).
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

test dcpad-layout-options "dcpad_layout takes no planted fault (issue 45): -fault is refused, naming the one option, before anything is drawn" -body {
    lassign [dp_in bad dcpad_layout -fault nshort] rc out
    list $rc [regexp {dcpad_layout: unknown option -fault \(allowed: -drc\)} $out] \
        [file exists [file join $base bad dcpad layout]]
} -result {1 1 0}

cleanupTests
