# clamp_mc.test -- fixed-seed Monte Carlo of the rail clamp (issues 4, 24),
# short form (8 samples per kind): at tt the kit's global statistics and its
# device mismatch, at ss the mismatch at 125 C; the worst samples pass the
# checker, the samples differ within each kind (the statistics are really
# applied), a rerun gives the same numbers; the yield gate's verdict on
# planted samples just past and just inside each limit, in either order,
# and on garbled ones; the yield's lower confidence bound.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) clamp_mc]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

# the sample lines of a corner's run: {kind seed sample hbm_peak ... clamp_ftrig}
proc samples {corner} {
    set fh [open [file join $::env(STACKPAD_BUILD) clamp mc_schematic_$corner mc_samples.tsv]]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    return [lmap r $rows {split $r \t}]
}

test clamp-mc-run "tt: 8 samples of the global statistics and 8 of the mismatch, each kind with its own seed; the worst hbm_peak and clamp_ftrig pass the checker; yield 100 % with its 95 % lower bound" -body {
    lassign [run_sp bench clamp_mc $s4 -corners tt] rc1 out1
    if {$rc1} { puts $out1 }
    lassign [run_sp check -require {hbm_peak clamp_ftrig} -corners tt] rc2 out2
    set s [samples tt]
    set y [split [string trim [::sp::sim::readfile [file join $env(STACKPAD_BUILD) clamp mc_schematic_tt mc_yield.tsv]]] \n]
    list $rc1 $rc2 [llength $s] [lsort -unique [lmap r $s {lrange $r 0 1}]] [regexp -all {_mc\s+schematic\s+tt} $out2] \
        [lindex $y 2]
} -result {0 0 16 {{mismatch 4343} {stat 4242}} 2 {16	16	100.00	82.93}}

test clamp-mc-spread "within each kind the samples spread (hbm_peak and the 10 us ramp's current)" -body {
    set r {}
    foreach kind {stat mismatch} {
        set v {}; set i {}
        foreach s [samples tt] {
            if {[lindex $s 0] ne $kind} continue
            lappend v [lindex $s 3]; lappend i [lindex $s 7]
        }
        lappend r [expr {[llength [lsort -unique $v]] > 4}] [expr {[llength [lsort -unique $i]] > 4}]
    }
    set r
} -result {1 1 1 1}

test clamp-mc-vs-bench "the Monte Carlo against an independent simulation: at tt the mean hbm_peak of the mismatch samples within 1 % of clamp_hbm's deterministic DC pad figure (the positive zap sets both)" -body {
    lassign [run_sp bench clamp_hbm $s4 -corners tt] rc out
    regexp {dcpad\s+schematic\s+tt\s+27\s+hbm_peak\s+([0-9.]+)} $out -> det
    set xs {}
    foreach s [samples tt] { if {[lindex $s 0] eq "mismatch"} { lappend xs [lindex $s 3] } }
    set m [expr {[::tcl::mathop::+ {*}$xs]/double([llength $xs])}]
    puts "clamp_hbm DC pad at tt: $det V; Monte Carlo mismatch mean of [llength $xs]: $m V"
    list $rc [expr {abs($m/$det - 1) < 0.01}]
} -result {0 1}

test clamp-mc-ss "ss: the mismatch at 125 C (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch), 8 samples of seed 4444, the rows at ss" -body {
    lassign [run_sp bench clamp_mc $s4 -corners ss] rc out
    if {$rc} { puts $out }
    set deck [::sp::sim::readfile [file join $env(STACKPAD_BUILD) clamp mc_schematic_ss mc_mismatch_hbm.sp]]
    list $rc [llength [samples ss]] [lsort -unique [lmap r [samples ss] {lrange $r 0 1}]] \
        [regexp -line {^\.lib cornerMOShv\.lib mos_ss_mismatch$} $deck] [regexp -line {^\.lib cornerRES\.lib res_wcs_mismatch$} $deck] \
        [regexp -line {^\.lib cornerCAP\.lib cap_wcs_mismatch$} $deck] [regexp -line {^\.temp 125$} $deck] \
        [regexp {dcpad_mc\s+schematic\s+ss\s+125\s+hbm_peak} $out] [regexp {clamp_mc\s+schematic\s+ss\s+125\s+clamp_ftrig} $out]
} -result {0 8 {{mismatch 4444}} 1 1 1 1 1 1}

test clamp-mc-seed "the seeds are fixed: a rerun at ss repeats its samples" -body {
    set a [samples ss]
    run_sp bench clamp_mc $s4 -corners ss
    list [llength $a] [expr {[samples ss] eq $a}]
} -result {8 1}

# planted samples: n samples of kind at the limits' safe side, with sample
# k's figure fig set to x
proc planted {n k fig x} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        set s [dict create kind mismatch seed 4343 k $i hbm_peak 6.0 clamp_ftrig 0.6]
        if {$i == $k} { dict set s $fig $x }
        lappend out $s
    }
    return $out
}
set lims {hbm_peak {<= 11.2} clamp_ftrig {<= 10}}

test clamp-mc-verdict-edges "the yield gate: a sample just past a limit fails, named by kind, seed and index, first or last in the list; exactly at the limit passes; each row on its own" -body {
    set r {}
    foreach {fig x} {hbm_peak 11.2000001 clamp_ftrig 10.0000001} {
        foreach k {1 8} {
            lassign [::sp::clamp::mc_verdict [planted 8 $k $fig $x] $lims] bad lines
            lappend r [llength $bad] [regexp "sample $k of mismatch \\(seed 4343\\): $fig" [lindex $lines 0]]
        }
        lassign [::sp::clamp::mc_verdict [planted 8 4 $fig [expr {$fig eq "hbm_peak" ? 11.2 : 10}]] $lims] bad
        lappend r [llength $bad]
    }
    set r
} -result {1 1 1 1 0 1 1 1 1 0}

test clamp-mc-verdict-input "the yield gate refuses what it cannot judge: no sample, a sample without a figure, a figure that is not a number or NaN, a sample without its seed" -body {
    set r {}
    lappend r [catch {::sp::clamp::mc_verdict {} $lims} m] [regexp {no sample} $m]
    set s [planted 3 2 hbm_peak 6.0]
    lset s 1 [dict remove [lindex $s 1] clamp_ftrig]
    lappend r [catch {::sp::clamp::mc_verdict $s $lims} m] [regexp {sample 2 .* no number for clamp_ftrig} $m]
    lappend r [catch {::sp::clamp::mc_verdict [planted 3 3 hbm_peak abc] $lims} m] [regexp {sample 3 .* no number for hbm_peak} $m]
    lappend r [catch {::sp::clamp::mc_verdict [planted 3 3 hbm_peak NaN] $lims} m] [regexp {no number for hbm_peak} $m]
    set s [planted 2 1 hbm_peak 6.0]
    lset s 0 [dict remove [lindex $s 0] seed]
    lappend r [catch {::sp::clamp::mc_verdict $s $lims} m] [regexp {without 'seed'} $m]
} -result {1 1 1 1 1 1 1 1 1 1}

test clamp-mc-yield-low "the yield's one-sided 95 % lower bound: with no failure 0.05^(1/n) (8: 68.77 %, 40: 92.78 %), lower with one failure, 0 with no pass" -body {
    list [expr {abs([::sp::clamp::yield_low 8 8] - pow(0.05, 1.0/8)) < 1e-9}] \
        [expr {abs([::sp::clamp::yield_low 40 40] - pow(0.05, 1.0/40)) < 1e-9}] \
        [expr {[::sp::clamp::yield_low 39 40] < [::sp::clamp::yield_low 40 40]}] [::sp::clamp::yield_low 0 10]
} -result {1 1 1 0.0}

test clamp-mc-sections "the kit's Monte Carlo sections: mismatch at every corner with the corner's resistor and capacitor corner, global statistics at tt only, an unknown kind refused" -body {
    list [::sp::corners::mc_sections mismatch ff] [::sp::corners::mc_sections stat tt] \
        [catch {::sp::corners::mc_sections stat ff} m] [regexp {tt only} $m] [catch {::sp::corners::mc_sections both tt} m] [regexp {allowed: stat, mismatch} $m]
} -result {{{.lib cornerMOShv.lib mos_ff_mismatch} {.lib cornerRES.lib res_bcs_mismatch} {.lib cornerCAP.lib cap_bcs_mismatch} {.lib cornerDIO.lib dio_tt}} {{.lib cornerMOShv.lib mos_tt_stat} {.lib cornerRES.lib res_typ_stat} {.lib cornerCAP.lib cap_typ_stat} {.lib cornerDIO.lib dio_tt}} 1 1 1 1}

cleanupTests
