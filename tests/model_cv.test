# model_cv.test -- the behavioural model's capacitance against the
# transistor-level stack (issue 6): pad C at 2.4 GHz in the S-parameter
# bench's circuit (stack in shunt between two 50 ohm ports, RET = 3.3 V,
# SUB = 0) at 0, 1 and 3.3 V across the stack, 4x4 at tt, ss, ff and
# 16x16 at tt.  Stated error: 3 % at 0 and 1 V, 8 % at 3.3 V (the 4x4
# conducts there: 2 mA at tt, about 30 mA at ss).  Planted fault: the
# string capacitance 30 % high must fail the same check.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) model_cv]
file delete -force $env(STACKPAD_BUILD)

set tol {cpad_fF,*=0\ V* 3.0 cpad_fF,*=1\ V* 3.0 cpad_fF,*=3.3\ V* 8.0}
proc cv_rows {d corner {ov {}}} {
    set dir [file join $::env(STACKPAD_BUILD) [dict get $d name]_$corner]
    set tl [::sp::model::cpad $dir $d $corner tl {0 1 3.3}]
    set bm [::sp::model::cpad $dir $d $corner bm {0 1 3.3} $ov]
    set rows {}
    foreach v {0 1 3.3} a $tl b $bm {
        lappend rows [list $corner cpad_fF "V(PAD,RET)=$v V" [lindex $a 1] [lindex $b 1] \
            [format %.2f [expr {100.0*([lindex $b 1]/[lindex $a 1]-1)}]]]
    }
    puts "[dict get $d name] $corner: $rows"
    return $rows
}

foreach {s corners} {s4x4 {tt ss ff} s16x16 {tt}} {
    set d [::sp::input::read_stack $cases/stacks/$s.stack]
    foreach c $corners {
        test model-cv-$s-$c "$s at $c: model pad C within 3/3/8 % of the transistor level at 0/1/3.3 V" -body {
            ::sp::model::check_rows [cv_rows $d $c] $tol
        } -result {}
    }
}
test model-cv-fault "planted fault: cj 30 % high (both strings) fails the C check" -body {
    set d [::sp::input::read_stack $cases/stacks/s4x4.stack]
    set p [::sp::model::read_params [::sp::model::params_file s4x4] tt]
    set ov [dict create cj_f [expr {1.3*[dict get $p cj_f]}] cj_b [expr {1.3*[dict get $p cj_b]}]]
    expr {[llength [::sp::model::check_rows [cv_rows $d tt $ov] $tol]] > 0}
} -result 1

file delete -force $env(STACKPAD_BUILD)
cleanupTests
