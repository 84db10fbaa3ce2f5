# scan_mc.test -- the scan register's pattern test over the kit's device
# mismatch (issue 24 item 2), short form (one sample per corner, fixed
# seeds 7101 / 7201 / 7301): every check passes at tt, ss and ff; the deck
# loads the corner's mismatch sections, draws the sample (setseed,
# mc_source) and starts from the nominal operating point (.nodeset); the
# sample differs from the nominal deck; a planted failing check
# (tests/faults/scan_sense_tight.tcl on a copy) fails the gate, naming the
# sample and its seed.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) scan_mc]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

proc report {name} { ::sp::sim::readfile [file join $::env(STACKPAD_BUILD) report scan $name] }

test scan-mc-corners "tt, ss, ff: one mismatch sample each passes every check of the pattern test; the report gives its smallest margins" -body {
    set r {}
    foreach c {tt ss ff} {
        lassign [run_sp bench scan_mc $s4 -corners $c] rc out
        if {$rc} { puts $out }
        set t [report pattern_mc_schematic_$c.tsv]
        lappend r $rc [regexp -line "^1\\t7\[123\]01\\tyes\\t0\\t" $t] [regexp {smallest margins over the samples \(V\): so [0-9.]+, sel [0-9.]+, sense [0-9.]+} $t]
    }
    set r
} -result {0 1 1 0 1 1 0 1 1}

test scan-mc-deck "the sample's deck: the corner's mismatch sections, setseed and mc_source before the transient, a .nodeset from the nominal operating point on every node; its figures differ from the nominal deck's" -body {
    set dir [file join $env(STACKPAD_BUILD) scan pattern_schematic_ff_10MHz_mc7301]
    set deck [::sp::sim::readfile [file join $dir pattern.sp]]
    lassign [run_sp bench scan_pattern $s4 -corners ff] rc out
    set nom [report pattern_schematic_ff_10MHz.tsv]
    set mc [report pattern_schematic_ff_10MHz_mc7301.tsv]
    set vn [lmap l [split $nom \n] {expr {[regexp {^sense_u\d} $l] ? [lindex [split $l \t] 3] : [continue]}}]
    set vm [lmap l [split $mc \n] {expr {[regexp {^sense_u\d} $l] ? [lindex [split $l \t] 3] : [continue]}}]
    list [regexp -line {^\.lib cornerMOShv\.lib mos_ff_mismatch$} $deck] [regexp {setseed 7301\nmc_source\n(stop after \d+\n)?tran } $deck] \
        [expr {[regexp -all -line {^\.nodeset v\(} $deck] > 100}] $rc [llength $vn] [expr {$vn ne $vm}]
} -result {1 1 1 0 11 1}

test scan-mc-hold "the hold sweep over a mismatch sample (long form's part, here at 0 and 1.0 ns): the corner's mismatch sections and the sample's seed in each deck, the chain delivers its pattern at both skews (the nominal corners hold to 1.0 ns)" -body {
    set dir [::sp::sim::rundir [file join $env(STACKPAD_BUILD) hold_mc]]
    lassign [::sp::scan::hold_sweep ff $dir {7301} {0 1.0}] margin rep
    set deck [::sp::sim::readfile [file join $dir h1p0.sp]]
    list $margin [regexp {mos_ff_mismatch, seed 7301} [lindex $rep 0]] [regexp -line {^\.lib cornerMOShv\.lib mos_ff_mismatch$} $deck] \
        [regexp {setseed 7301\nmc_source\n(stop after \d+\n)?tran } $deck]
} -result {1.0 1 1 1}

test scan-mc-fault "planted (tests/faults/scan_sense_tight.tcl on a copy): the sense tolerance narrowed to 1 mV; the Monte Carlo at ff fails and names sample 1 and seed 7301" -body {
    set dir [file join $env(STACKPAD_BUILD) fault]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root scan_sense_tight.tcl]
    lassign [run_copy $root [file join $dir build] bench scan_mc $s4 -corners ff] rc out
    list $rc [regexp {scan pattern test over mismatch FAILED at corner ff: sample 1 \(seed 7301\): \d+ checks failed} $out]
} -result {1 1}

cleanupTests
