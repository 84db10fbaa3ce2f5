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
        expr {[dict get $r limit] eq [dict get $r brief] || [string trim [dict get $r reason]] ne ""
              || $id eq "hbm_peak"}
    } -result 1
}

proc check_case {file} {
    set out [file join $::env(STACKPAD_BUILD) check [file rootname [file tail $file]].tsv]
    lassign [run_sp check -out $out [file join $::cases results $file]] rc msg
    return $rc
}

test check-pass "a complete, passing result set passes" -body {
    check_case pass.tsv
} -result 0

test check-header "spec.tsv has the agreed header" -body {
    check_case pass.tsv
    set fh [open [file join $::env(STACKPAD_BUILD) check pass.tsv]]; gets $fh h; close $fh
    set h
} -result "block\tview\tcorner\ttemp_c\tparam\tmeasured\tlimit\tbrief\tunit\tmargin\tpass"

foreach id [dict keys $table] {
    test check-fail-$id "planted bad $id result makes the checker fail" -body {
        check_case fail_$id.tsv
    } -result 1
}

test check-missing "a required row without measurement fails" -body {
    check_case fail_missing.tsv
} -result 1

cleanupTests
