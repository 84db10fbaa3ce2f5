# central_pex.test -- the central block's extracted view (issue 31 item 2;
# ::sp::cllay::central_pex, docs/layout.md "Central block: extracted view"):
#   * central_layout (without DRC: clamp_layout.test signs the block off),
#     then central_pex build <build>/central/central.ext.spice;
#   * it is what it claims: the stack face s4x4 PAD SENSE RET SUB and the
#     clamp face clamp VDD VSS, one body: the 4x4's 64 fingers, 8 tubs, the
#     force metal and its string nodes, the clamp's devices as its own
#     extracted view has them, the n-well ring's junction; no other
#     element kind, no ideal source;
#   * the stack benches run on it (view central): against the 4x4's own
#     extracted view at tt, cpad_2g4 rises by the PAD landing's capacitance
#     (TopMetal2 57.1 x 20.3 um over the stack's top: by the kit's Magic
#     table, 3.233 aF/um2 and 31.175 aF/um, less the PAD plate it covers and
#     the TOP strip it shields, about +6.6 fF; 5.5..8.5 fF) and rl_5g falls;
#     leak_125 (the pad's own tub) stays within 1 %, while the RET source
#     now carries the clamp's standby current;
#   * the clamp benches run on it: clamp_leak on the clamp face equals what
#     the stack face draws from pad and RET at the same bias (VDD = RET =
#     pad = 3.3 V, VSS = SUB = 0) within 1 % at 27 and 125 C: the faces are
#     one circuit;
#   * view central is refused for another stack and for the clamp benches
#     that do not load the stack diode's models (clamp_tlp, clamp_mc).
# About 55 s on 2 cores (taskset, 2026-12-17: central_layout -drc 0 37 s, central_pex and the
# 4x4's own extraction 8 s, the benches 15 s).
source [file join [file dirname [file normalize [info script]]] common.tcl]
set base [file join $env(STACKPAD_BUILD) central_pex]
file delete -force $base
set ::env(STACKPAD_BUILD) $base
set s4 [file join $cases stacks s4x4.stack]
set view [file join $base central central.ext.spice]

# the element lines of subcircuit sub of the view
proc face {sub {file {}}} {
    if {$file eq ""} { set file $::view }
    set in 0
    set out {}
    foreach line [split [::sp::sim::readfile $file] \n] {
        if {[regexp "^\\.subckt $sub " $line]} { set in 1; continue }
        if {$in && [regexp {^\.ends} $line]} { break }
        if {$in} { lappend out $line }
    }
    return $out
}
# a row of a bench's results file
proc row {bench v corner param} {
    foreach line [split [::sp::sim::readfile [file join $::base results s4x4 ${bench}_${v}_$corner.tsv]] \n] {
        set f [split $line \t]
        if {[lindex $f 4] eq $param} { return [lindex $f 5] }
    }
    return -1
}
# currents of a stack_leak run at temp: {ipad iret}
proc leak_at {v temp} {
    foreach line [split [::sp::sim::readfile [file join $::base stacks s4x4 leak_${v}_tt leak.csv]] \n] {
        lassign [split $line ,] t ipad iret
        if {$t eq $temp} { return [list $ipad $iret] }
    }
}

# central_layout -drc 0 (the DRC decks skipped: the extracted view is the
# point here) is no sign-off and exits 1; every check that ran passed
test central-pex-build "central block: layout (every check but DRC passed), then its extracted view and the 4x4's own" -body {
    lassign [run_sp central_layout -drc 0] rc1 out1
    lassign [run_sp central_pex] rc2 out2
    lassign [run_sp pex $s4] rc3 out3
    set ran [regexp {central block layout not signed off: DRC not run \(-drc 0[^)]*\); the checks that ran passed} $out1]
    foreach rc [list [expr {!$ran}] $rc2 $rc3] out [list $out1 $out2 $out3] { if {$rc} { puts $out } }
    list $rc1 $ran $rc2 $rc3 [file exists $view] [regexp -line {^extracted_view\t} $out2]
} -result {1 1 0 0 1 1}

test central-pex-pins "central view: the stack face on the stack's pins, the clamp face on the clamp's" -body {
    set t [::sp::sim::readfile $view]
    list [regexp -all -line {^\.subckt s4x4 PAD SENSE RET SUB$} $t] [regexp -all -line {^\.subckt clamp VDD VSS$} $t] \
        [llength [face s4x4]] [expr {[llength [face s4x4]] == [llength [face clamp]]}]
} -match glob -result {1 1 [1-9]* 1}

test central-pex-devices "central view: the 4x4's fingers, tubs, force metal and string nodes, the clamp's devices, the ring's junction" -body {
    set s [join [face s4x4] \n]
    set c [join [face clamp] \n]
    # the clamp's own extracted view (its flow, on the block's copy of its cells)
    set own [join [face clamp [file join $base central pex clamp clamp.ext.spice]] \n]
    set kinds {}
    foreach k {sg13_hv_nmos sg13_hv_pmos {rhigh_\S+} {cap_cmim_\S+}} {
        set re "^X\\S* .* ${k}( |\$)"
        set n [regexp -all -line $re $own]
        lappend kinds [expr {[regexp -all -line $re $s] == $n && $n > 0}]
    }
    set strings [lsort -unique [regexp -all -inline {\m[fb]1_[123]\M} $s]]
    list [regexp -all -line {^X\S* \S+ \S+ spd_pn } $s] [regexp -all -line {^XT[0-9]+ \S+ SUB spd_nw } $s] \
        [regexp -all -line {^XTNWR \S+ SUB spd_nw } $s] [regexp -all -line {^Rforce PAD } $s] $kinds $strings \
        [regexp -all -line {^X\S* .* sg13_hv_nmos } $c] [regexp -all -line {^[^XRC]} $s]
} -match glob -result {64 8 1 1 {1 1 1 1} {b1_1 b1_2 b1_3 f1_1 f1_2 f1_3} [1-9]* 0}

test central-pex-sp "stack_sp at tt: cpad_2g4 up by the PAD landing (5.5..8.5 fF), rl_5g down" -body {
    lassign [run_sp bench stack_sp $s4 -corners tt -view central] rc1 out1
    lassign [run_sp bench stack_sp $s4 -corners tt -view extracted] rc2 out2
    foreach rc [list $rc1 $rc2] out [list $out1 $out2] { if {$rc} { puts $out } }
    set dc [expr {[row stack_sp central tt cpad_2g4] - [row stack_sp extracted tt cpad_2g4]}]
    set dr [expr {[row stack_sp central tt rl_5g] - [row stack_sp extracted tt rl_5g]}]
    list $rc1 $rc2 [expr {$dc >= 5.5 && $dc <= 8.5 ? "ok" : "dC $dc fF"}] [expr {$dr < 0 ? "ok" : "dRL $dr dB"}]
} -result {0 0 ok ok}

test central-pex-leak "stack_leak at tt: leak_125 as the stack alone's (1 %); RET carries the clamp's standby" -body {
    lassign [run_sp bench stack_leak $s4 -corners tt -view central] rc1 out1
    lassign [run_sp bench stack_leak $s4 -corners tt -view extracted] rc2 out2
    foreach rc [list $rc1 $rc2] out [list $out1 $out2] { if {$rc} { puts $out } }
    set a [row stack_leak central tt leak_125]; set b [row stack_leak extracted tt leak_125]
    lassign [leak_at central 27] - rc; lassign [leak_at extracted 27] - rs
    list $rc1 $rc2 [expr {abs($a - $b) <= 0.01*$b ? "ok" : "leak_125 $a / $b nA"}] \
        [expr {$rc - $rs > 0.05e-9 ? "ok" : "I_RET $rc / $rs A"}]
} -result {0 0 ok ok}

test central-pex-faces "clamp_leak on the clamp face = the stack face's pad + RET current at the same bias (1 %)" -body {
    lassign [run_sp bench clamp_leak $s4 -corners tt -view central] rc out
    if {$rc} { puts $out }
    set rep [::sp::sim::readfile [file join $base clamp leak_central_tt leak_report.tsv]]
    set ok {}
    foreach t {27 125} {
        regexp -line "^clamp_leak_$t\t(\\S+)\t" $rep -> cl
        lassign [leak_at central $t] ip ir
        set st [expr {($ip + $ir)*1e9}]
        lappend ok [expr {abs($cl - $st) <= 0.01*$st ? "ok" : "$t C: $cl / $st nA"}]
    }
    list $rc {*}$ok
} -result {0 ok ok}

test central-pex-refused "view central: another stack, and clamp benches without the stack's models, are refused" -body {
    lassign [run_sp bench stack_sp [file join $cases stacks s12x12.stack] -corners tt -view central] rc1 out1
    lassign [run_sp bench clamp_tlp $s4 -corners tt -view central] rc2 out2
    list $rc1 [regexp {view 'central' is the central block's, of the 4x4 \(s4x4\) only} $out1] \
        $rc2 [regexp {view 'central' is run by clamp_leak, clamp_ftrig and clamp_hbm only} $out2]
} -result {1 1 1 1}

cleanupTests
