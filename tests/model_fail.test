# model_fail.test -- the Wunsch-Bell failure limit switching (issue 6): on
# the 4x4 at tt, a TLP pulse whose largest stress ratio E(t)/E_f(tw(t)) is
# 0.97 passes and one at 1.03 fails, at 100 ns and at 1 us; the failed
# stack stays failed (latch on an internal node) to the end of the run.
# Planted fault: with the latch disabled (failmode=0) the pulse above the
# limit does not fail, and the same check reports it.  Also: no failure at
# 2 kV HBM with the fitted E_f, failure at 2 kV with E_f cut 20-fold.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) model_fail]
file delete -force $env(STACKPAD_BUILD)
set d [::sp::input::read_stack $cases/stacks/s4x4.stack]

# the check: below passes, above fails and stays failed
proc switches {r} {
    expr {[dict get $r flo] < 0.5 && [dict get $r fhi] > 0.5 && [dict get $r ehi] > 0.5
          && [dict get $r rlo] < 1.0 && [dict get $r rhi] > 1.0}
}
foreach w {100e-9 1e-6} tag {100ns 1us} {
    test model-fail-$tag "TLP $tag: 3 % below the failure energy passes, 3 % above fails and stays failed" -body {
        set r [::sp::model::fail_check [file join $env(STACKPAD_BUILD) $tag] $d tt $w 0.03]
        puts "$tag: $r"
        switches $r
    } -result 1
}
test model-fail-fault "planted fault: latch disabled (failmode=0), the check reports no switching" -body {
    set r [::sp::model::fail_check [file join $env(STACKPAD_BUILD) fault] $d tt 100e-9 0.03 {failmode 0}]
    switches $r
} -result 0
test model-fail-hbm "2 kV HBM: no failure with the fitted limit, failure with E_f / 20 (all three terms)" -body {
    set dir [file join $env(STACKPAD_BUILD) hbm]
    set p [::sp::model::read_params [::sp::model::params_file s4x4] tt]
    set a [lindex [::sp::model::hbm $dir $d tt bm {2000}] 0]
    set cut [dict create]
    foreach k {efa ef0 pss} { dict set cut $k [expr {[dict get $p $k]/20.0}] }
    set b [lindex [::sp::model::hbm $dir $d tt bm {2000} $cut] 0]
    list [expr {[dict get $a failed] > 0.5}] [expr {[dict get $b failed] > 0.5}]
} -result {0 1}

file delete -force $env(STACKPAD_BUILD)
cleanupTests
