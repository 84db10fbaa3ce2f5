# cannot_run.test -- a check that cannot run fails (issue 42, item 4).
#   * DRC switched off is no sign-off: 'signoff -deck magic' says "DRC not
#     run" for the kit's KLayout deck in its output, signoff.md and
#     signoff_checks.tsv and exits 1 (and so does its '-run 0' report);
#     'dcpad_layout -drc 0' (the tests' shortcut of every *_layout command)
#     writes "DRC not run (-drc 0)" for both decks and exits 1 although every
#     check that ran passed; 'clamp_signoff -run 0' reads the layout's
#     signoff.txt and fails on "DRC not run"; none of them prints "clean".
#   * each judge fails with its own message naming the file and what is
#     missing, one planted case each (tests/cases/cannot_run/, README.md
#     there says where each file comes from): netgen wrote no comp.out (a
#     real netgen run on a layout netlist that is not there); a comp.out
#     cut before its "Final result" line; the kit LVS's .lvsdb missing; the
#     kit LVS log without its verdict line; a Magic DRC log that ends after
#     its count without the report (a planted file, and a whole flow: the
#     edit script tests/faults/magic_drc_quits_early.tcl applied to a copy
#     of the source tree); a KLayout DRC run that ends without its report
#     database.
#   * just inside, each judge passes a complete report: real netgen and
#     kit-LVS runs on tests/cases/layout/tiny.stack, Magic's and KLayout's
#     complete reports (clean and with violations).
# About 1 min (61 s measured with STACKPAD_JOBS=2, the file alone): the
# tiny stack's sign-off without the KLayout deck about 30 s, dcpad_layout
# -drc 0 about 30 s, the copied tree's layout and Magic DRC about 10 s, the
# rest seconds.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) cannot_run]
file delete -force $base
file mkdir $base
set tiny [file join $cases layout tiny.stack]
set cr [file join $cases cannot_run]

# run the driver in its own build folder
proc sp_in {sub args} {
    set ::env(STACKPAD_BUILD) [file join $::base $sub]
    return [run_sp {*}$args]
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the error message of a script (a judge that raises)
proc err {script} {
    if {![catch {uplevel 1 $script} m]} { return "no error: $m" }
    return $m
}

# ---------------------------------------------------------------- DRC off
test cannot-run-signoff-deck-magic "signoff -deck magic: 'DRC not run' for the KLayout deck in the output, signoff.md and signoff_checks.tsv; exit 1; never 'clean'" -body {
    lassign [sp_in so signoff $tiny -deck magic -benches {}] rc out
    set dir [file join $base so stacks tiny layout]
    set md [slurp [file join $dir signoff.md]]
    set ck [slurp [file join $dir signoff_checks.tsv]]
    set drc [slurp [file join $dir drc.txt]]
    # the report of a later '-run 0' from the verdicts kept
    lassign [sp_in so signoff $tiny -run 0 -benches {}] rc2 out2
    list $rc [regexp {KLayout DRC \(main \+ extra rules \+ antenna\) tiny: DRC not run \(-deck magic\)} $out] \
        [regexp {Magic DRC tiny: 0 error\(s\)} $out] \
        [regexp -line {^  drc: DRC not run: the kit's KLayout deck \(-deck magic\)$} $out] \
        [regexp {signoff of tiny failed: drc: DRC not run: the kit's KLayout deck \(-deck magic\)} $out] [regexp -nocase {clean} $out] \
        [regexp -line {^\| drc \| DRC not run: the kit's KLayout deck \(-deck magic\) \|$} $md] \
        [regexp -line {^drc\tDRC not run: the kit's KLayout deck \(-deck magic\)$} $ck] \
        [regexp -line {^klayout_drc_full\tDRC not run \(-deck magic\)$} $drc] [regexp -line {^lvs\tpass$} $ck] \
        $rc2 [regexp {drc: DRC not run: the kit's KLayout deck \(-deck magic\) \(signoff_checks.tsv\)} $out2] \
        [regexp -nocase {clean} $out2]
} -result {1 1 1 1 1 0 1 1 1 1 1 1 0}

test cannot-run-signoff-checks-missing "signoff -run 0: a check without its line in signoff_checks.tsv did not run" -body {
    set f [file join $base so stacks tiny layout signoff_checks.tsv]
    ::sp::sim::write_atomic $f "lvs\tpass\nguard\tpass\n"
    lassign [sp_in so signoff $tiny -run 0 -benches {}] rc out
    list $rc [regexp {drc: DRC not run \(no 'drc' line in \S+signoff_checks.tsv\)} $out] [regexp -nocase {clean} $out]
} -result {1 1 0}

test cannot-run-layout-drc0 "dcpad_layout -drc 0: both decks 'DRC not run (-drc 0)' in signoff.txt, exit 1 though every other check passed, never 'clean'" -body {
    lassign [sp_in dp dcpad_layout -drc 0] rc out
    set t [slurp [file join $base dp dcpad layout signoff.txt]]
    list $rc [regexp -line {^magic_drc\tDRC not run \(-drc 0\)$} $t] [regexp -line {^klayout_drc_full\tDRC not run \(-drc 0\)$} $t] \
        [regexp -line {^lvs\tmatch} $t] [regexp -line {^kit_lvs\tmatch\t} $t] [regexp -line {^guard\tpass} $t] \
        [regexp {dcpad layout not signed off: DRC not run \(-drc 0: neither the kit's KLayout deck nor Magic's\); the checks that ran passed} $out] \
        [regexp -nocase {clean} $out]
} -result {1 1 1 1 1 1 1 0}

# clamp_signoff -run 0 reads the clamp layout's signoff.txt (the layout job's)
proc clamp_signoff_on {sub case} {
    set dir [file join $::base $sub clamp layout]
    file mkdir $dir
    file copy -force [file join $::cr clamp_signoff $case] [file join $dir signoff.txt]
    return [sp_in $sub clamp_signoff -run 0 -benches {}]
}
test cannot-run-clamp-signoff "clamp_signoff -run 0: a layout whose signoff.txt says 'DRC not run' fails; a complete one passes (just inside)" -body {
    lassign [clamp_signoff_on cs_ok complete.txt] rc1 out1
    lassign [clamp_signoff_on cs_nodrc nodrc.txt] rc2 out2
    list $rc1 [regexp {clamp signoff: DRC clean, LVS match} $out1] \
        $rc2 [regexp {Magic DRC: DRC not run \(-drc 0\) \(\S+signoff.txt\)} $out2] \
        [regexp {KLayout DRC \(full deck\): DRC not run \(-drc 0\)} $out2] [regexp -nocase {clean} $out2]
} -result {0 1 1 1 1 0}

test cannot-run-clamp-signoff-nopex "clamp_signoff -run 0: a signoff.txt without its pex line (the R+C extraction's verdict, issue 21 item 6) fails naming it" -body {
    lassign [clamp_signoff_on cs_nopex nopex.txt] rc out
    list $rc [regexp {pex not run: no 'pex' line in \S+signoff.txt} $out] [regexp -nocase {DRC clean} $out]
} -result {1 1 0}

# ---------------------------------------------------------------- netgen
test cannot-run-netgen-complete "netgen just inside: a real run on the tiny stack's netlists matches; its complete comp.out passes" -body {
    set d [file join $base netgen_ok]
    file mkdir $d
    set r [::sp::layout::netgen $d [file join $cr netgen tiny.lvs.spice] [file join $cr netgen tiny.lvs_ref.spice] tiny]
    list $r [::sp::layout::judge_comp [file join $cr netgen comp_complete.out] tiny]
} -result {{1 {}} {1 {}}}

test cannot-run-netgen-nocomp "netgen wrote no comp.out (its layout netlist is not there): a failure naming the file" -body {
    set d [file join $base netgen_nocomp]
    file mkdir $d
    lassign [::sp::layout::netgen $d [file join $d nosuch.spice] [file join $cr netgen tiny.lvs_ref.spice] tiny] ok why
    list $ok [file exists [file join $d comp.out]] $why
} -result [list 0 0 [list "netgen wrote no comp.out: [file join $base netgen_nocomp comp.out] does not exist (netgen did not run or stopped before its report; see netgen.log beside it)"]]

test cannot-run-netgen-nofinal "a comp.out cut before its 'Final result' line, or right after 'Final result:': each its own failure" -body {
    set a [file join $cr netgen comp_cut.out]
    set b [file join $cr netgen comp_cut_verdict.out]
    list [::sp::layout::judge_comp $a tiny] [::sp::layout::judge_comp $b tiny]
} -result [list \
    [list 0 [list "no final result: [file join $cr netgen comp_cut.out] has no 'Final result' verdict line (cut short, or netgen stopped before its verdict)"]] \
    [list 0 [list "final result without a verdict: [file join $cr netgen comp_cut_verdict.out] ends after 'Final result:'"]]]

# ---------------------------------------------------------------- kit LVS
test cannot-run-kit-lvs-complete "kit LVS just inside: the real run of the tiny stack's sign-off (log, summary, .lvsdb) matches" -body {
    set rdir [file join $base so stacks tiny layout kit_lvs]
    set r [::sp::kitlvs::judge $rdir tiny.gds [file join $rdir run_lvs.out] 0]
    list [dict get $r ok] [dict get $r reasons] [dict get $r status] [dict get $r matched]
} -result {1 {} PASS {dpantenna 4, ptap1 1, res_topmetal1 1}}

test cannot-run-kit-lvs-nodb "kit LVS: the log says match, the summary PASS, no .lvsdb: a failure naming the database" -body {
    set rdir [file join $cr kit_lvs nodb]
    set r [::sp::kitlvs::judge $rdir tiny.gds [file join $rdir run_lvs.out] 0]
    list [dict get $r ok] [dict get $r reasons]
} -result [list 0 [list "run_lvs.py wrote no LVS database (.lvsdb): [file join $cr kit_lvs nodb tiny.lvsdb] is missing"]]

test cannot-run-kit-lvs-noverdict "kit LVS: a log that ends before its verdict line fails naming the log (the database missing beside it); no log at all is its own failure" -body {
    set rdir [file join $cr kit_lvs noverdict]
    set r [::sp::kitlvs::judge $rdir tiny.gds [file join $rdir run_lvs.out] 0]
    set r2 [::sp::kitlvs::judge $rdir absent.gds [file join $rdir run_lvs.out] 0]
    list [dict get $r ok] [dict get $r reasons] [dict get $r2 ok] [lindex [dict get $r2 reasons] 0]
} -result [list 0 [list \
    "the deck gave no verdict: the kit's LVS log [file join $cr kit_lvs noverdict tiny.log] has no verdict line ('Congratulations! Netlists match.' or 'ERROR : Netlists don't match')" \
    "run_lvs.py wrote no LVS database (.lvsdb): [file join $cr kit_lvs noverdict tiny.lvsdb] is missing"] \
    0 "the kit's LVS deck wrote no log [file join $cr kit_lvs noverdict absent.log]"]

# ---------------------------------------------------------------- Magic DRC
test cannot-run-magic-complete "Magic DRC just inside: the complete logs, clean and with errors, give their counts and rules" -body {
    list [::sp::layout::judge_drc_magic [file join $cr magic clean.log]] \
        [::sp::layout::judge_drc_magic [file join $cr magic spacing.log]] \
        [::sp::layout::judge_drc_magic [file join $base so stacks tiny layout drc_magic.log]]
} -result {{0 {}} {6 {{MAGIC-DRC: Metal1 spacing < 0.18 (M1.b): 10} {MAGIC-DRC: Metal1 > 0.3um with runlength > 1.0um spacing to unrelated m1 < 0.22 (M1.e): 3}}} {0 {}}}

test cannot-run-magic-noreport "Magic DRC: a log that ends after its count without the report, or before the count: each its own failure" -body {
    list [err {::sp::layout::judge_drc_magic [file join $cr magic cut.log]}] \
        [err {::sp::layout::judge_drc_magic [file join $cr magic nocount.log]}] \
        [err {::sp::layout::judge_drc_magic [file join $cr magic absent.log]}]
} -result [list \
    "Magic DRC log [file join $cr magic cut.log] ends without its report: a count of 6 but no end line 'RESULT magic_drc_rules K' (Magic stopped before listing the rules; 1 rule line(s) read)" \
    "magic DRC gave no count: no 'RESULT magic_drc N' line in [file join $cr magic nocount.log]" \
    "Magic DRC wrote no log [file join $cr magic absent.log]"]

# The whole flow with the planted bug: a copy of the source tree
# (copy_tree), the edit script tests/faults/magic_drc_quits_early.tcl applied
# to it (plant); the copy draws the tiny stack and runs Magic's DRC, which quits
# after its count.
test cannot-run-magic-flow "planted bug in a copy of the tree: Magic quits after its DRC count -> 'stackpad drc -deck magic' fails, the report missing" -body {
    # the copy and its planted edit: copy_tree and plant (tests/common.tcl)
    set copy [copy_tree [file join $base tree]]
    plant $copy magic_drc_quits_early.tcl
    set ::env(STACKPAD_BUILD) [file join $base flow]
    set sp [file join $copy stackpad]
    set t [file join $copy tests cases layout tiny.stack]
    set rc1 [catch {exec [info nameofexecutable] $sp layout $t 2>@1} out1]
    set rc2 [catch {exec [info nameofexecutable] $sp drc $t -deck magic 2>@1} out2]
    if {$rc1} { puts $out1 }
    list $rc1 $rc2 [regexp {stackpad drc: Magic DRC log \S+drc_magic.log ends without its report: a count of 0 but no end line} $out2] \
        [regexp {Magic DRC tiny: 0 error} $out2]
} -result {0 1 1 0}

# ---------------------------------------------------------------- KLayout DRC
# The complete reports come from real runs of the kit's deck made here (the
# tiny stack as drawn, and a copy of it with a planted Metal1 spacing:
# tests/faults/layout_spacing.tcl, plant_layout), not from committed result
# databases; the cut report is the spacing run's with its closing tags
# taken off.
proc kl_run {name} {
    sp_in kl_$name drc $::tiny -deck full
    return [file join $::base kl_$name stacks tiny layout drc_klayout]
}
sp_in kl_clean layout $tiny
set kl_clean [kl_run clean]
plant_layout [file join $base kl_clean stacks tiny layout] [file join $base kl_spacing] tiny layout_spacing.tcl F1_2 0.12
set kl_spacing [kl_run spacing]
set kl_cut [file join $base kl_cut]
file delete -force $kl_cut
file copy $kl_spacing $kl_cut
set db [file join $kl_cut tiny_tiny_full.lyrdb]
::sp::sim::write_atomic $db [string range [set t [::sp::sim::readfile $db]] 0 [string first "</items>" $t]-1]

test cannot-run-klayout-complete "KLayout DRC just inside: complete runs, clean and with violations, give their counts and rules" -body {
    list [::sp::layout::judge_drc_klayout $kl_clean tiny tiny 0] \
        [::sp::layout::judge_drc_klayout $kl_spacing tiny tiny 1]
} -result {{0 {}} {1 {M1.b 1}}}

test cannot-run-klayout-noreport "KLayout DRC: a run that ends without its report database, and a report cut short: each its own failure" -body {
    list [err {::sp::layout::judge_drc_klayout [file join $cr klayout noreport] tiny tiny 0}] \
        [err {::sp::layout::judge_drc_klayout $kl_cut tiny tiny 1}]
} -result [list \
    "KLayout DRC ended without its report: no result database [file join $cr klayout noreport tiny_tiny_full.lyrdb] (see [file join $cr klayout noreport run_drc.log])" \
    "KLayout DRC report [file join $kl_cut tiny_tiny_full.lyrdb] is cut short: it does not end with </items></report-database> (see [file join $kl_cut run_drc.log])"]

cleanupTests
