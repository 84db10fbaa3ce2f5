# clamp_bench.test -- the rail clamp (issue 4): short forms of the HBM, TLP,
# false-trigger and leakage benches at tt, ss and ff through the checker;
# the clamp netlist's LVS lint with one planted bad netlist per rule; the pad
# cell's geometry against lib/geometry.tcl; clear errors on bad requests.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) clamp]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

proc report_value {file name} {
    set fh [open $file]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq $name} { return [lindex $f 1] }
    }
    return -code error "$file: no '$name'"
}

foreach b {clamp_hbm clamp_ftrig clamp_leak clamp_tlp} {
    test $b-3corners "$b short form runs at tt, ss, ff" -body {
        lassign [run_sp bench $b $s4 -corners {tt ss ff}] rc out
        if {$rc} { puts $out }
        set rc
    } -result 0
}

test clamp-check "hbm_peak (protected DC pad), clamp_ftrig and clamp_leak pass at every corner" -body {
    lassign [run_sp check -require {hbm_peak clamp_ftrig clamp_leak}] rc out
    puts $out
    list $rc [regexp -all {\mdcpad\s+schematic\s+(tt|ss|ff)\s+\S+\s+hbm_peak\M} $out] \
        [regexp -all {\mclamp\s+schematic\s+(tt|ss|ff)\s+\S+\s+clamp_(ftrig|leak)\M} $out]
} -result {0 3 6}

test clamp-hbm-report "the HBM report holds both polarities, the on-time and the stack pad" -body {
    set r [file join $env(STACKPAD_BUILD) clamp hbm_schematic_tt hbm_report.tsv]
    set ton [report_value $r ton_ratio_dp]
    list [expr {[report_value $r vpk_dn] < 0}] [expr {$ton > 2.0}] \
        [string is double -strict [report_value $r hbm_peak_stack]]
} -result {1 1 1}

test clamp-hbm-dcpad-peak "issue 50: what the DC pad's +2 kV peak is: a turn-on overshoot well before the zap current's peak (under 1 ns, at under a quarter of the peak current), the pad lower at the current's peak; the pad at the current's peak within 1 % of the independent decks of issue 50 (6.29 / 6.87 / 5.94 V at tt / ss / ff); the report names the bench's rail buses" -body {
    set r {}
    foreach c {tt ss ff} want {6.29 6.87 5.94} {
        set f [file join $env(STACKPAD_BUILD) clamp hbm_schematic_$c hbm_report.tsv]
        set tv [report_value $f tvpk_dp]; set iv [report_value $f izatvpk_dp]; set ip [report_value $f izap_dp]
        set ti [report_value $f tizpk_dp]; set va [report_value $f vatipk_dp]; set vp [report_value $f vpk_dp]
        lappend r [expr {$tv < 1e-9 && $iv < 0.25*$ip && $tv < $ti && $va < $vp}] [expr {abs($va/$want - 1) < 0.01}]
    }
    set fh [open [file join $env(STACKPAD_BUILD) clamp hbm_schematic_tt hbm_report.tsv]]; set t [read $fh]; close $fh
    lappend r [regexp {a bus of 0\.2 ohm in each rail between the pad and the clamp} $t]
} -result {1 1 1 1 1 1 1}

test clamp-tlp-iv "the TLP I-V rises monotonically to more than the HBM peak current" -body {
    set fh [open [file join $env(STACKPAD_BUILD) clamp tlp_schematic_tt tlp_iv.tsv]]
    set rows [lrange [split [string trim [read $fh]] \n] 2 end]; close $fh
    set prev -1; set mono 1
    foreach r $rows {
        set i [lindex [split $r \t] 2]
        if {$i <= $prev} { set mono 0 }
        set prev $i
    }
    list [llength $rows] $mono [expr {$prev > 1.33}]
} -result {8 1 1}

test clamp-ftrig-fast "a 100 ns power-up triggers the clamp and it times out" -body {
    set r [file join $env(STACKPAD_BUILD) clamp ftrig_schematic_tt ftrig_report.tsv]
    set ton [report_value $r r100n_ton]
    expr {$ton > 0.5e-6 && $ton < 5e-6}
} -result 1

test clamp-lint-good "clamp.spice is kit devices only, as Magic extracts them" -body {
    ::sp::clamp::lint [file join $repo clamp clamp.spice]
} -result 28

foreach f [lsort [glob -directory [file join $cases clamp] *.spice]] {
    set fh [open $f]; gets $fh first; close $fh
    regexp {^\* expect: (.*)$} $first -> expect
    test clamp-lint-[file tail $f] "planted bad netlist [file tail $f] is refused" -body {
        set rc [catch {::sp::clamp::lint $f} msg]
        list $rc [expr {[string first $expect $msg] >= 0}] [expr {[string first [file tail $f] $msg] >= 0}]
    } -result {1 1 1}
}

test clamp-dcpad-geometry "dcpad.spice's tub numbers are lib/geometry.tcl's" -body {
    set fh [open [file join $repo clamp dcpad.spice]]; set t [read $fh]; close $fh
    regexp {XDP PAD VDD VSS spd_dvdd nf=(\d+) w=(\S+) l=(\S+) wnw=(\S+) lnw=(\S+) anw=(\S+) pnw=(\S+)} $t -> nf w l wnw lnw anw pnw
    set g [::sp::geom::diode $nf $w $l]
    set ok 1
    foreach k {wnw lnw anw pnw} {
        if {abs([dict get $g $k] - [set $k]) > 1e-3} { set ok 0 }
    }
    set ok
} -result 1

test clamp-bad-view "the extracted view is refused with a clear message" -body {
    lassign [run_sp bench clamp_leak $s4 -corners tt -view extracted] rc out
    list $rc [regexp {view 'extracted' not available} $out]
} -result {1 1}

test clamp-mc-corner "the Monte Carlo refuses a corner it does not know, and the kit's global statistics anywhere but tt (issue 24: mismatch runs at every corner)" -body {
    lassign [run_sp bench clamp_mc $s4 -corners xx] rc out
    set rc2 [catch {::sp::corners::mc_sections stat ss} m2]
    list $rc [regexp {unknown corner 'xx'} $out] $rc2 [regexp {global statistics at tt only} $m2]
} -result {1 1 1 1}

cleanupTests
