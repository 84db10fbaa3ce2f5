# model_iv.test -- the behavioural model's conduction against the
# transistor-level stack (issue 6): 100 ns TLP (the issue-3 generator,
# ::sp::tlp::sweep) at four charge voltages, both polarities, voltage and
# current; HBM peak pad voltage at +-2 kV (the HBM bench's source), 4x4 at
# tt, ss, ff.  Failure latch off (failmode=0): conduction is compared.
# Stated error: 2 % on TLP V and I, 2 % on the HBM peak.  Planted fault:
# the strings' series resistance doubled must fail the check.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) model_iv]
file delete -force $env(STACKPAD_BUILD)

set tol {tlp_V 2.0 tlp_I 2.0 hbm_peak_V 2.0}
proc iv_rows {d corner {ov {}}} {
    set dir [file join $::env(STACKPAD_BUILD) [dict get $d name]_$corner]
    set ov [dict merge {failmode 0} $ov]
    set rows {}
    set ht [::sp::model::hbm $dir $d $corner tl {2000 -2000}]
    set hb [::sp::model::hbm $dir $d $corner bm {2000 -2000} $ov]
    foreach a $ht b $hb {
        lappend rows [list $corner hbm_peak_V "[dict get $a vz] V" [dict get $a vpk] [dict get $b vpk] \
            [format %.2f [expr {100.0*([dict get $b vpk]/[dict get $a vpk]-1)}]]]
    }
    foreach pol {pos neg} {
        set a [::sp::model::tlp $dir $d $corner tl $pol {20 80 300 600} 100e-9]
        set b [::sp::model::tlp $dir $d $corner bm $pol {20 80 300 600} 100e-9 $ov]
        foreach x $a y $b {
            foreach q {v i} {
                lappend rows [list $corner tlp_[string toupper $q] "$pol [dict get $x vch] V" [dict get $x $q] [dict get $y $q] \
                    [format %.2f [expr {100.0*([dict get $y $q]/[dict get $x $q]-1)}]]]
            }
        }
    }
    puts "[dict get $d name] $corner: [join $rows \n]"
    return $rows
}

set d [::sp::input::read_stack $cases/stacks/s4x4.stack]
foreach c {tt ss ff} {
    test model-iv-$c "4x4 at $c: model TLP V, I and HBM peak within 2 % of the transistor level" -body {
        ::sp::model::check_rows [iv_rows $d $c] $tol
    } -result {}
}
test model-iv-fault "planted fault: series resistance doubled fails the I-V check" -body {
    set p [::sp::model::read_params [::sp::model::params_file s4x4] tt]
    set ov [dict create rs_f [expr {2*[dict get $p rs_f]}] rs_b [expr {2*[dict get $p rs_b]}]]
    expr {[llength [::sp::model::check_rows [iv_rows $d tt $ov] $tol]] > 0}
} -result 1

file delete -force $env(STACKPAD_BUILD)
cleanupTests
