# brief.test -- the checklist spec/brief.tsv against the one list
# spec/open.tsv (issue 29): the committed files read; every planted drift
# fails with its own message and the well-formed neighbour passes; a line
# whose test file did not run is not judged; the figure comparison at the
# list's printed digits, just inside and just outside on each side; the
# release gate refuses today's tree and each planted case, and lets an
# out-of-reach line with three attempts and its best figure stand.  Seconds.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) brief]
file delete -force $env(STACKPAD_BUILD)
file mkdir $env(STACKPAD_BUILD)
set bc [file join $cases brief]
set table [::sp::spec::read_table [file join $repo spec spec.tsv]]

# a planted report: block case fails hbm_peak at ss (schematic, every corner
# measured); no extracted view
proc report {} {
    set rows {}
    foreach {c p m} {tt yes 10.9 ss no 11.5 ff yes 11.0} {
        lappend rows [dict create block case view schematic corner $c param hbm_peak measured $m pass $p]
    }
    return $rows
}
proc judge {open {ran {t.test}} {passed {{t.test good} 1}}} {
    ::sp::spec::brief_check $::bc/brief.tsv $::bc/$open $::table $passed $ran [report]
}

test brief-committed "spec/brief.tsv and spec/open.tsv read; every open line names a brief line" -body {
    set b [::sp::spec::read_brief [file join $repo spec brief.tsv]]
    set o [::sp::spec::read_open [file join $repo spec open.tsv] $table]
    set ids [lmap {n r} $b {dict get $r id}]
    set ghost [lmap {k r} $o {expr {[dict get $r id] in $ids ? [continue] : [dict get $r id]}}]
    list [expr {[llength $b]/2 > 50}] $ghost
} -result {1 {}}

test brief-kinds "the checklist names every kind of the brief" -body {
    set b [::sp::spec::read_brief [file join $repo spec brief.tsv]]
    lsort -unique [lmap {n r} $b {dict get $r kind}]
} -result {fault next-round output part row sign-off}

test brief-ok "every unproven line listed, no listed line proven: no problem" -body {
    judge open_ok.tsv
} -result {}

test brief-unlisted "an unproven line that is not listed fails, naming the line" -body {
    judge open_missing.tsv
} -result {{brief line c.none (brief.tsv line 5) has no passing proof (nothing proves it yet) and is not on open_missing.tsv}}

test brief-unlisted-row "a failing report row whose line is not listed fails, naming where" -body {
    judge open_norow.tsv
} -result {{brief line a.row (brief.tsv line 3) has no passing proof (case hbm_peak fails or is missing at schematic ss) and is not on open_norow.tsv}}

test brief-listed-proven "a listed line whose proof passes fails: take it off" -body {
    judge open_extra.tsv
} -result {{brief line b.part (brief.tsv line 4) is on open_extra.tsv (line 6) but its proof passes: take it off the list}}

test brief-listed-failing-test "the same line listed while its test failed: no problem" -body {
    judge open_extra.tsv {t.test} {}
} -result {}

test brief-not-run "a line whose test file did not run is not judged" -body {
    list [judge open_extra.tsv {}] [judge open_missing.tsv {} {}]
} -result {{} {{brief line c.none (brief.tsv line 5) has no passing proof (nothing proves it yet) and is not on open_missing.tsv}}}

test brief-ghost "an open line naming no brief line fails" -body {
    judge open_ghost.tsv
} -result {{open_ghost.tsv line 6: id 'ghost.id' names no line of brief.tsv}}

test brief-measured "a view measured at no corner fails its 'measured' proof" -body {
    ::sp::spec::proof_verdict {measured case extracted hbm_peak} {} {} [report] $table
} -result {fail {case extracted not measured: hbm_peak tt, hbm_peak ss, hbm_peak ff}}

test brief-measured-one-short "a view measured at two of three corners fails, naming the corner" -body {
    set r [lrange [report] 0 1]
    ::sp::spec::proof_verdict {measured case schematic hbm_peak} {} {} $r $table
} -result {fail {case schematic not measured: hbm_peak ff}}

test brief-bad-proof "a malformed proof is refused with file, line and field" -body {
    set f [file join $env(STACKPAD_BUILD) bad_brief.tsv]
    set fh [open $f w]; puts $fh "id\tkind\titem\tproof\nx\tpart\tthing\ttest only_a_file.test"; close $fh
    catch {::sp::spec::read_brief $f} m
    set m
} -match glob -result {*bad_brief.tsv: line 2: field 'proof': 'test only_a_file.test' (allowed: 'test FILE.test NAME', 'report BLOCK ROW', 'measured BLOCK VIEW ROW,ROW...' or 'none', separated by ';')}

# the figure comparison: at the digits the list prints, just inside and
# just outside on each side (unrounded values)
test figure-digits "a listed 11.7 is today's figure from 11.65 to 11.75 (inclusive), not beyond" -body {
    lmap m {11.6499 11.6501 11.7 11.7499 11.7501} {::sp::spec::same_figure 11.7 $m}
} -result {0 1 1 1 0}
test figure-digits-small "-0.9145 and 1.2e-15 at their own digits" -body {
    list [::sp::spec::same_figure -0.9145 -0.91454] [::sp::spec::same_figure -0.9145 -0.91456] \
        [::sp::spec::same_figure 1.2e-15 1.249e-15] [::sp::spec::same_figure 1.2e-15 1.251e-15]
} -result {1 0 1 0}

# the release gate
proc release {open} {
    run_sp release -open [file join $::cases release $open]
}
test release-today "today's tree is refused, naming every open line of spec/open.tsv (its out-of-reach lines, each with three attempts and its best figure, stand)" -body {
    lassign [run_sp release] rc out
    set n 0; set nr 0
    dict for {k r} [::sp::spec::read_open [file join $repo spec open.tsv] $table] {
        if {[dict get $r reach] eq "out-of-reach"} { incr nr } else { incr n }
    }
    list $rc [regexp "release refused: $n line\\(s\\) of \\S*spec/open.tsv stand in the way" $out] \
        [expr {[regexp -all {is open} $out] == $n}] [regexp {marked out of reach} $out] [expr {$nr > 0}]
} -result {1 1 1 0 1}
test release-open-line "an open line is refused" -body {
    lassign [release open_line.tsv] rc out
    list $rc [regexp {open_line.tsv line 4 \(part x.open\) is open} $out] [regexp -all {line \d+ \(} $out]
} -result {1 1 1}
test release-two-attempts "out of reach with two recorded attempts is refused" -body {
    lassign [release reach_two.tsv] rc out
    list $rc [regexp {reach_two.tsv line 4 \(part x.two\) is marked out of reach with 2 recorded attempt\(s\): three are needed} $out]
} -result {1 1}
test release-no-best "out of reach without its best figure is refused" -body {
    lassign [release reach_nobest.tsv] rc out
    list $rc [regexp {reach_nobest.tsv line 3 \(part x.nobest\) is marked out of reach without its best figure} $out]
} -result {1 1}
test release-reach-ok "an out-of-reach line with its analysis, three attempts and its best figure may stand" -body {
    lassign [release reach_ok.tsv] rc out
    list $rc [regexp {release: allowed} $out]
} -result {0 1}
test release-empty "an empty list is allowed" -body {
    lassign [release empty.tsv] rc out
    list $rc [regexp {release: allowed} $out]
} -result {0 1}
test release-bad-attempts "attempts whose count does not match their places is refused, naming the field" -body {
    lassign [release bad_attempts.tsv] rc out
    list $rc [regexp {bad_attempts.tsv: line 3: field 'attempts': '3: docs/a.md one; commit abc1234' \(allowed: 0, or N: followed by N places} $out]
} -result {1 1}
test release-bad-reach "a reach other than open or out-of-reach is refused" -body {
    lassign [release bad_reach.tsv] rc out
    list $rc [regexp {bad_reach.tsv: line 3: field 'reach': 'closed' \(allowed: open, out-of-reach\)} $out]
} -result {1 1}
test release-make "make release refuses today's tree" -body {
    set rc [catch {exec make -C $repo -s release 2>@1} out]
    list $rc [regexp {release refused} $out]
} -result {1 1}

cleanupTests
