# stack_benches.test -- the five stack benches of the 4x4 in their short
# form at the three corners, through the checker (issue 3): every spec row
# of the stack block is measured at tt, ss and ff and passes.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_benches]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

foreach b {stack_sp stack_hbm stack_tlp stack_harm stack_leak} {
    test $b-3corners "$b short form of the 4x4 runs at tt ss ff" -body {
        set t0 [clock milliseconds]
        lassign [run_sp bench $b $s4 -corners {tt ss ff} -form short] rc out
        puts "$b: [expr {([clock milliseconds]-$t0)/1000.0}] s"
        if {$rc} { puts $out }
        set n 0
        foreach c {tt ss ff} {
            incr n [file exists [file join $env(STACKPAD_BUILD) results s4x4 ${b}_schematic_$c.tsv]]
        }
        list $rc $n
    } -result {0 3}
}

test stack-views "the benches wrote their plots and CSVs" -body {
    set st [file join $env(STACKPAD_BUILD) stacks s4x4]
    set miss {}
    foreach c {tt ss ff} {
        foreach f [list sp_schematic_$c/cq.png tlp_schematic_$c/tlp_iv.png tlp_schematic_$c/tlp_100ns.csv \
                       harm_schematic_$c/harm.png harm_schematic_$c/harm.csv harm_schematic_$c/asym.csv harm_schematic_$c/asym_fail.csv \
                       leak_schematic_$c/leak.png leak_schematic_$c/leak.csv hbm_schematic_$c/report.txt] {
            if {![file exists [file join $st $f]]} { lappend miss $f }
        }
    }
    set miss
} -result {}

test stack-tlp-report "the TLP report gives the voltage at 0.5, 1 and 2 A" -body {
    set fh [open [file join $env(STACKPAD_BUILD) stacks s4x4 tlp_schematic_tt report.txt]]
    set t [read $fh]; close $fh
    list [regexp {0.5 A: [0-9.]+ V} $t] [regexp {\n  1 A: [0-9.]+ V} $t] [regexp {\n  2 A: [0-9.]+ V} $t]
} -result {1 1 1}

# issue 14 item 4: the tub junctions' currents in the TLP bench.  With SUB
# floating, what one tub sends into the substrate another takes out (KCL
# through the 1 Gohm SUB resistor); at the top charge voltage (2.5 A) the
# 4x4's pad-end tub xb1_4 (its n-well on the pad) avalanches (reverse, so
# negative) and the RET-end tub xf1_4 returns it forward.
test stack-tlp-tubs "TLP tub currents: the pad-end tub reverse, the RET-end tub forward, KCL holds" -body {
    lassign [::sp::stackb::read_csv [file join $env(STACKPAD_BUILD) stacks s4x4 tlp_schematic_tt tlp_100ns_tubs.csv]] hdr rows
    set top [lindex $rows end]
    foreach h $hdr v $top { set x($h) $v }
    set sum 0.0
    foreach h $hdr { if {[string match *_iavg_A $h]} { set sum [expr {$sum + $x($h)}] } }
    list [llength $rows] [expr {$x(xb1_4_iavg_A) < -0.1*$x(i_A)}] [expr {$x(xf1_4_iavg_A) > 0.1*$x(i_A)}] \
        [expr {abs($x(xb1_4_iavg_A) + $x(xf1_4_iavg_A)) < 1e-3*$x(i_A)}] [expr {abs($sum) < 1e-6}]
} -result {6 1 1 1 1}

test stack-check "the stack rows pass the fixed spec table at every corner, or fail as spec/open.tsv lists them (issue 43: cpad_2g4 at ss by the hot bound)" -body {
    lassign [run_sp check -require {cpad_2g4 rl_5g hd2_hd3 hbm_peak leak_27 leak_125} -open [file join $repo spec open.tsv]] rc out
    puts $out
    set rc
} -result 0

cleanupTests

# The asymmetry at which hd2_hd3 fails (issue 15), from the sweep: linear
# between the last passing and the first failing point; a point exactly at
# the limit passes (the row is >= 30 dB), one just below fails.
test stack-asym-fail "asym_fail: interpolated, at the limit, just below it, none failing, symmetric failing" -body {
    namespace eval ::sp::stackb {}; namespace eval ::sp::bench {}
    source [file join $repo stack bench harm.tcl]
    lmap pts {{{0 40.0} {1 35.0} {2 25.0}} {{0 40.0} {1 30.0} {2 25.0}} {{0 40.0} {1 29.999} {2 25.0}}
              {{0 40.0} {8 30.0}} {{0 29.999} {1 35.0}}} {
        lassign [::sp::stackb::asym_fail $pts 30.0] a k
        list [format %.6g $a] $k
    }
} -result {{1.5 at} {1 at} {0.9999 at} {8 above} {0 below}}

test stack-asym-csv "the 4x4's harmonic bench states where the row fails over its asymmetry sweep (0..8 %)" -body {
    set out {}
    foreach c {tt ss ff} {
        set f [file join $env(STACKPAD_BUILD) stacks s4x4 harm_schematic_$c asym_fail.csv]
        set fh [open $f]; set rows [split [string trim [read $fh]] \n]; close $fh
        lassign [split [lindex $rows 1] ,] a kind
        set fh [open [file join $env(STACKPAD_BUILD) stacks s4x4 harm_schematic_$c asym.csv]]
        set n [llength [split [string trim [read $fh]] \n]]; close $fh
        lappend out [list $c [lindex $rows 0] [expr {$kind in {at above below}}] [expr {$n - 1}]]
    }
    set out
} -result {{tt asym_fail_pct,kind 1 8} {ss asym_fail_pct,kind 1 8} {ff asym_fail_pct,kind 1 8}}

test stack-asym-row "issue 24: every point of the asymmetry sweep is judged as the row is, the smaller of dsub_2kv_mod's figure and ddnwpsub's bound, and the budget is taken on that; the silicon's estimates beside it: the local p+ tolerance's three sigma from the kit's hv edge mismatch (computed here from dw_mm = dl_mm = 3 nm), and the extracted strings' asymmetry or none" -body {
    set out {}
    foreach c {tt ss ff} {
        set dir [file join $env(STACKPAD_BUILD) stacks s4x4 harm_schematic_$c]
        lassign [::sp::stackb::read_csv [file join $dir asym.csv]] hdr rows
        set ok 1
        foreach r $rows {
            set ds [lindex $r [lsearch $hdr hd2_hd3_dsub_dB]]; set dd [lindex $r [lsearch $hdr hd2_hd3_ddnw_dB]]
            if {[lindex $r [lsearch $hdr hd2_hd3_dB]] != min($ds, $dd)} { set ok 0 }
        }
        lassign [::sp::stackb::read_csv [file join $dir asym_fail.csv]] - af
        set a [lindex $af 0 0]; set kind [lindex $af 0 1]
        # the budget against the row's column: first failing point's neighbours
        set row [lmap r $rows {list [lindex $r 0] [lindex $r 6]}]
        lappend out $ok [expr {[::sp::stackb::asym_fail $row 30.0] eq [list $a $kind]}]
    }
    set sil [::sp::stackb::read_csv [file join $env(STACKPAD_BUILD) stacks s4x4 harm_schematic_tt asym_silicon.csv]]
    set loc [lindex [lsearch -inline -index 0 [lindex $sil 1] local_3sigma] 1]
    set want [expr {300.0*hypot(3e-9/1.26e-6, 3e-9/23.12e-6)*sqrt(2.0/32)}]
    set ex [lindex [lsearch -inline -index 0 [lindex $sil 1] extracted_c] 1]
    lappend out [expr {abs($loc/$want - 1) < 1e-3}] [expr {$ex eq "none" || [string is double -strict $ex]}]
} -result {1 1 1 1 1 1 1 1}
