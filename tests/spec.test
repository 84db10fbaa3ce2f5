# spec.test -- the specification table and the checker: the table holds the
# brief's rows with their brief figures; a passing set passes; each planted
# bad result (one per row) and a missing measurement make the checker fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set specfile [file join $repo spec spec.tsv]
set table [::sp::spec::read_table $specfile]

# The brief's rows and figures: these literals are the brief, never edited.
set brief {
    leak_27 <=1 leak_125 <=50 standby <=100 cpad_2g4 <=200 rl_5g >=15
    hd2_hd3 >=30 hbm_peak {below the sg13_hv_nmos gate-oxide rating, margin stated}
    mux_ron <=50 mux_off <=100
}
dict for {id fig} $brief {
    test table-$id "spec row $id keeps the brief figure" -body {
        string trim [dict get $table $id brief] \"
    } -result $fig
    test reason-$id "a revised limit of $id carries its reason" -body {
        set r [dict get $table $id]
        expr {[dict get $r limit] eq [dict get $r brief] || [string trim [dict get $r reason]] ne ""}
    } -result 1
}

# The planted result sets (tests/cases/results/*.tsv) are judged here, by
# this test, never by measure: each is copied into the build folder with a
# real record of its input, the case file itself (sha256sum format, as a
# bench writes it), so the checker's stale test applies to them as to any
# result; norecord.tsv is copied without one.  (No result is accepted
# without its input hashes: there is no '# hand-written' exception.)
proc case {file} {
    set src [file join $::cases results $file]
    set dst [file join $::env(STACKPAD_BUILD) cases $file]
    file mkdir [file dirname $dst]
    file copy -force $src $dst
    if {$file ne "norecord.tsv"} {
        set fh [open $dst.inputs w]; puts $fh [exec sha256sum -- $src]; close $fh
    }
    return $dst
}
# every row that the brief does not give as it stands (a limit that differs
# from the brief's figure, or a row added without one) carries its reason
test reason-added-rows "every changed or added row carries its written reason" -body {
    set miss {}
    dict for {id r} $table {
        set added [string match {*row added*} [dict get $r brief]]
        if {([dict get $r limit] ne [dict get $r brief] || $added) && [string trim [dict get $r reason]] eq ""} {
            lappend miss $id
        }
    }
    set miss
} -result {}

proc check_case {file} {
    set out [file join $::env(STACKPAD_BUILD) check [file rootname [file tail $file]].tsv]
    lassign [run_sp check -out $out [case $file]] rc msg
    return $rc
}

test check-pass "a complete, passing result set passes" -body {
    check_case pass.tsv
} -result 0

test check-header "spec.tsv has the agreed header" -body {
    check_case pass.tsv
    set fh [open [file join $::env(STACKPAD_BUILD) check pass.tsv]]; gets $fh h; close $fh
    set h
} -result "block\tview\tcorner\ttemp_c\tparam\tmeasured\tlimit\tbrief\tunit\tmargin\tpass\topen"

foreach id [dict keys $table] {
    test check-fail-$id "planted bad $id result makes the checker fail" -body {
        check_case fail_$id.tsv
    } -result 1
}

test check-missing "a required row without measurement fails" -body {
    check_case fail_missing.tsv
} -result 1

# ---- the list of unmet figures (spec/open.tsv) and the checker with -open
proc open_case {results open} {
    set out [file join $::env(STACKPAD_BUILD) check open_[file rootname $open].tsv]
    return [run_sp check -out $out -open [file join $::cases open $open] \
        [case $results]]
}

test open-unlisted "a failing row that is not on the list fails the check, naming the row" -body {
    lassign [open_case fail_hbm_peak.tsv empty.tsv] rc out
    list $rc [regexp {row hbm_peak of case schematic ss fails \(11.5 against <=11.2 V\) and is not on \S*empty.tsv} $out]
} -result {1 1}

test open-listed "the same failing row on the list: the check passes and counts it open" -body {
    lassign [open_case fail_hbm_peak.tsv hbm_ss.tsv] rc out
    list $rc [regexp {1 open \(listed in} $out] [regexp {case\s+schematic\s+ss\s+125\s+hbm_peak\s+11.5\s+.*\s+open\s*\n} $out]
} -result {0 1 1}

test open-listed-passes "a listed row that now passes fails the check: take it off the list" -body {
    lassign [open_case pass.tsv leak_tt_passes.tsv] rc out
    list $rc [regexp {row leak_27 of case schematic tt is on \S*leak_tt_passes.tsv \(line 3\) but now passes \(0.0003 against <=1 nA\): take it off the list} $out]
} -result {1 1}

test open-listed-drift "a listed row whose figure is not today's fails: write today's figure" -body {
    lassign [open_case fail_hbm_peak.tsv hbm_ss_drift.tsv] rc out
    list $rc [regexp {row hbm_peak of case schematic ss: \S*hbm_ss_drift.tsv line 3 lists 11.6, today's figure is 11.5: write today's figure on the list} $out]
} -result {1 1}

test open-listed-best "a listed row whose best is worse than today's fails: write it as the best" -body {
    lassign [open_case fail_hbm_peak.tsv hbm_ss_best.tsv] rc out
    list $rc [regexp {row hbm_peak of case schematic ss: today's figure 11.5 is better than the best 11.6 on \S*hbm_ss_best.tsv \(line 3\): write it as the best} $out]
} -result {1 1}

test open-listed-unmeasured "a listed row that was not measured fails the check" -body {
    lassign [open_case fail_hbm_peak.tsv ghost.tsv] rc out
    list $rc [regexp {row cpad_2g4 of ghost extracted tt is on \S*ghost.tsv \(line 4\) but was not measured} $out]
} -result {1 1}

foreach {f msg} {
    bad_row.tsv    {line 2: field 'row': 'hbm_pk' is not a row of the spec table \(allowed: leak_27, }
    bad_corner.tsv {line 2: field 'corner': 'slow' \(allowed: tt, ss, ff\)}
    bad_why.tsv    {line 2: field 'why' is empty}
    bad_dup.tsv    {line 3: duplicate entry 'case schematic ss hbm_peak' \(first on line 2\)}
} {
    test open-$f "a bad open list ($f) is refused with file, line and field" -body {
        lassign [open_case pass.tsv $f] rc out
        list $rc [regexp "$f: $msg" $out]
    } -result {1 1}
}

test open-committed "spec/open.tsv reads: every line names a spec row, a corner, why and a fix" -body {
    llength [::sp::spec::open_text [file join $repo spec open.tsv]]
    expr {1}
} -result 1

# ---- completeness per block, view and corner
test check-incomplete-view "a view measured at one corner only fails, naming the view and corner" -body {
    lassign [run_sp check -require cpad_2g4 -out [file join $::env(STACKPAD_BUILD) check inc.tsv] \
        [case incomplete_view.tsv]] rc out
    list $rc [regexp {required row 'cpad_2g4' of case extracted has no measurement at corner 'ss'} $out] \
        [regexp {of case extracted has no measurement at corner 'ff'} $out] \
        [regexp {of case schematic has no measurement} $out]
} -result {1 1 1 0}

# ---- no check passes on old data
test check-norecord "a result without the record of its inputs is refused" -body {
    lassign [run_sp check -require cpad_2g4 -corners tt -out [file join $::env(STACKPAD_BUILD) check norec.tsv] \
        [case norecord.tsv]] rc out
    list $rc [regexp {stale result \S*norecord.tsv: no record of its inputs} $out]
} -result {1 1}

test check-handwritten "a record that lists no input (the old '# hand-written' mark) is refused" -body {
    set f [case pass.tsv]
    set fh [open $f.inputs w]; puts $fh "# hand-written test case: no inputs"; close $fh
    lassign [run_sp check -out [file join $::env(STACKPAD_BUILD) check hw.tsv] $f] rc out
    list $rc [regexp {stale result \S*pass.tsv: its record \S*pass.tsv.inputs lists no inputs} $out]
} -result {1 1}

test check-case-edited "a planted case edited after its record was written is stale" -body {
    set f [case pass.tsv]
    set fh [open $f.inputs w]; puts $fh [exec sha256sum -- [file join $::cases results pass.tsv]]; close $fh
    set rec [::sp::spec::stale $f]
    set fh [open $f.inputs w]; puts $fh "[string repeat 0 64]  [file join $::cases results pass.tsv]"; close $fh
    list $rec [regexp {input \S*pass.tsv changed since the bench ran} [::sp::spec::stale $f]]
} -result {{} 1}

test check-stale "a result whose netlist changed after the bench ran is refused; rerunning clears it" -body {
    set b [file join $::env(STACKPAD_BUILD) stale]
    file delete -force $b
    set ::env(STACKPAD_BUILD) $b
    set s4 [file join $::cases stacks s4x4.stack]
    lassign [run_sp bench stack_sp $s4 -corners tt] rc0 out0
    set res [file join $b results s4x4 stack_sp_schematic_tt.tsv]
    lassign [run_sp check -require {cpad_2g4 rl_5g} -corners tt] rc1 out1
    set fresh1 [::sp::spec::fresh $res]
    # the netlist the deck included changes (as when the stack is resized)
    set net [file join $b stacks s4x4 s4x4.spice]
    set fh [open $net a]; puts $fh "* edited after the bench ran"; close $fh
    lassign [run_sp check -require {cpad_2g4 rl_5g} -corners tt] rc2 out2
    set fresh2 [::sp::spec::fresh $res]
    # a failed rerun leaves no result behind: the bench clears it first
    set ::env(PDK_ROOT) [file join $b nokit_root]
    lassign [run_sp bench stack_sp $s4 -corners tt] rc3 out3
    set gone [expr {![file exists $res]}]
    unset ::env(PDK_ROOT)
    lassign [run_sp bench stack_sp $s4 -corners tt] rc4 out4
    lassign [run_sp check -require {cpad_2g4 rl_5g} -corners tt] rc5 out5
    set ::env(STACKPAD_BUILD) [file dirname $b]
    list $rc0 $rc1 $fresh1 $rc2 $fresh2 \
        [regexp {stale result \S*stack_sp_schematic_tt.tsv: input \S*s4x4.spice changed since the bench ran} $out2] \
        $rc3 $gone $rc4 $rc5
} -result {0 0 1 1 0 1 1 1 0 0}

cleanupTests
