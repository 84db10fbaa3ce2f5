# scan_mc.test -- the scan register's pattern test and its flip-flop
# chain's hold and setup sweeps over the kit's device mismatch (issue 24
# item 2), short form (one sample per corner, fixed seeds 7101 / 7201 /
# 7301; hold steps 0 and 1.0 ns, setup steps 0 and 7 ns): every check
# passes at tt, ss and ff and both sweeps pass their steps; the decks load
# the corner's mismatch sections and draw the sample (setseed, mc_source),
# the pattern deck starts from the nominal operating point (.nodeset); the
# sample differs from the nominal deck; the least margins over samples
# (::sp::scan::mc_least) in both orders of unequal samples; planted faults
# on a copy (tests/faults/scan_sense_tight.tcl, scan_hold_late.tcl,
# scan_setup_fast.tcl) each fail the gate with its own message, naming the
# sample, its seed and the failed part while the others pass.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) scan_mc]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

proc report {name} { ::sp::sim::readfile [file join $::env(STACKPAD_BUILD) report scan $name] }

test scan-mc-corners "tt, ss, ff: one mismatch sample each passes every check of the pattern test, the hold sweep to 1.0 ns and the setup sweep to 7 ns; the report gives its smallest margins" -body {
    set r {}
    foreach c {tt ss ff} {
        lassign [run_sp bench scan_mc $s4 -corners $c] rc out
        if {$rc} { puts $out }
        set t [report pattern_mc_schematic_$c.tsv]
        lappend r $rc [regexp -line "^1\\t7\[123\]01\\tyes\\t0\\t\[0-9.\]+\\t\[0-9.\]+\\t\[0-9.\]+\\t1\\.0\\t7\$" $t] \
            [regexp {smallest margins over the samples \(V\): so [0-9.]+, sel [0-9.]+, sense [0-9.]+} $t] \
            [regexp {smallest hold margin over the samples: 1\.0 ns .*steps 0 1\.0 ns; every sample passes the largest step} $t] \
            [regexp {smallest setup margin over the samples: 7 ns .*steps 0 7 ns; every sample passes the largest step} $t]
    }
    set r
} -result {0 1 1 1 1 0 1 1 1 1 0 1 1 1 1}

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

test scan-mc-chain-decks "the sample's hold and setup decks (from scan-mc-corners at ff): the corner's mismatch sections, the sample's seed, the sweep's period and edges; the setup deck's receivers clocked early, the hold deck's late" -body {
    set r {}
    foreach {kind name per} {hold h1p0 1e-07 setup s7 1e-08} {
        set deck [::sp::sim::readfile [file join $env(STACKPAD_BUILD) scan ${kind}_ff_mc7301 $name.sp]]
        set t [report ${kind}_schematic_ff_mc7301.tsv]
        set td [lmap i {0 1 2 3} {regexp -line "^vc$i c$i 0 pulse\\(0 3.3 (\\S+) " $deck -> x; set x}]
        lappend r [regexp "mos_ff_mismatch, seed 7301" [lindex [split $t \n] 0]] [regexp -line {^\.lib cornerMOShv\.lib mos_ff_mismatch$} $deck] \
            [regexp {setseed 7301\nmc_source\n(stop after \d+\n)?tran } $deck] [regexp -line "pulse\\(0 3.3 \\S+ \\S+ \\S+ \\S+ $per\\)\$" $deck] \
            [format %.3g [expr {([lindex $td 3]-[lindex $td 0])/3*1e9}]]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 -7}

test scan-mc-least "the least margin over samples (::sp::scan::mc_least), two unequal samples in both orders: each margin the smaller one's" -body {
    set a {so 0.66 sel 0.30 sense 0.047 hold 1.0 setup 7}
    set b {so 0.50 sel 0.33 sense 0.049 hold 0.5 setup 8}
    set x [::sp::scan::mc_least [list $a $b]]
    set y [::sp::scan::mc_least [list $b $a]]
    list [expr {$x eq $y}] [lmap k {so sel sense hold setup} {dict get $x $k}] [::sp::scan::mc_least {}]
} -result {1 {0.50 0.30 0.047 0.5 7} {}}

test scan-mc-fault "planted (tests/faults/scan_sense_tight.tcl on a copy): the sense tolerance narrowed to 1 mV; the Monte Carlo at ff fails and names sample 1 and seed 7301, its chain sweeps passing" -body {
    set dir [file join $env(STACKPAD_BUILD) fault]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root scan_sense_tight.tcl]
    lassign [run_copy $root [file join $dir build] bench scan_mc $s4 -corners ff] rc out
    list $rc [regexp {scan pattern test over mismatch FAILED at corner ff: sample 1 \(seed 7301\): \d+ checks failed} $out] \
        [regexp {sweep at zero skew} $out]
} -result {1 1 0}

test scan-mc-fault-hold "planted (tests/faults/scan_hold_late.tcl on a copy): the hold chain's receivers 1.5 ns later than the sweep says; the Monte Carlo at tt fails naming sample 1, seed 7101 and the hold sweep, the setup sweep and the pattern passing" -body {
    set dir [file join $env(STACKPAD_BUILD) fault_hold]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root scan_hold_late.tcl]
    lassign [run_copy $root [file join $dir build] bench scan_mc $s4 -corners tt] rc out
    set t [::sp::sim::readfile [file join $dir build report scan pattern_mc_schematic_tt.tsv]]
    list $rc [regexp {scan pattern test over mismatch FAILED at corner tt: sample 1 \(seed 7101\): the flip-flop chain fails the hold sweep at zero skew \(hold margin none} $out] \
        [regexp {setup sweep|checks failed} $out] [regexp -line {^1\t7101\tyes\t0\t.*\tnone\t7$} $t]
} -result {1 1 0 1}

test scan-mc-fault-setup "planted (tests/faults/scan_setup_fast.tcl on a copy): the setup sweep's period 2.0 ns; the Monte Carlo at ss fails naming sample 1, seed 7201 and the setup sweep, the hold sweep and the pattern passing" -body {
    set dir [file join $env(STACKPAD_BUILD) fault_setup]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root scan_setup_fast.tcl]
    lassign [run_copy $root [file join $dir build] bench scan_mc $s4 -corners ss] rc out
    set t [::sp::sim::readfile [file join $dir build report scan pattern_mc_schematic_ss.tsv]]
    list $rc [regexp {scan pattern test over mismatch FAILED at corner ss: sample 1 \(seed 7201\): the flip-flop chain fails the setup sweep at zero skew \(setup margin none} $out] \
        [regexp {hold sweep|checks failed} $out] [regexp -line {^1\t7201\tyes\t0\t.*\t1\.0\tnone$} $t]
} -result {1 1 0 1}

test scan-mc-steps-bad "a chain sweep with a garbled step or kind fails with the field and the allowed range, running nothing" -body {
    set dir [file join $env(STACKPAD_BUILD) bad]
    list [catch {::sp::scan::chain_sweep hold tt $dir {} {0 x}} e1] $e1 [catch {::sp::scan::chain_sweep hld tt $dir} e2] $e2 [file exists $dir]
} -result {1 {chain sweep: delta 'x' (allowed: a number of ns >= 0)} 1 {chain sweep: kind 'hld' (allowed: hold, setup)} 0}

cleanupTests
