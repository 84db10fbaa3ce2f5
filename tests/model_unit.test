# model_unit.test -- the behavioural model's mechanics and the views' checks
# (issue 6): OpenVAF compile, parameter sets, clear errors, the symbol and
# LEF checkers with planted faults.  No transistor-level simulation.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) model_unit]
file delete -force $env(STACKPAD_BUILD)
set mcases [file join $cases model]

test model-osdi "stackpad_bm.va compiles with openvaf --target_cpu generic into the build folder" -body {
    set p [::sp::model::osdi]
    list [string match [file normalize $env(STACKPAD_BUILD)]/* $p] [expr {[file size $p] > 1000}]
} -result {1 1}

# every model parameter that the fit sets is in each committed set, per corner
set required {ns rforce is_f n_f ikf_f isr_f rs_f cj_f is_b n_b ikf_b isr_b rs_b cj_b vj mj fc vjr mr
    ctub vjs ms cti vji mti iss nsub rsub bvs nbvs rbd ion efa ef0 mef pss rfail}
foreach s {s4x4 s12x12 s16x16} {
    foreach c {tt ss ff} {
        test model-params-$s-$c "committed parameter set of $s at $c is complete and numeric" -body {
            set p [::sp::model::read_params [::sp::model::params_file $s] $c]
            set miss {}
            foreach k $required { if {![dict exists $p $k]} { lappend miss $k } }
            set unknown {}
            foreach k [dict keys $p] {
                if {$k ni [::sp::model::va_params] && ![regexp {^(fit_|it2_|vt2_|pfd_|pft_|ef_|kit)} $k]} { lappend unknown $k }
            }
            list $miss $unknown [expr {[dict get $p ns] == [dict get [::sp::input::read_stack $cases/stacks/$s.stack] series]}]
        } -result {{} {} 1}
    }
}

test model-params-missing "a missing parameter set is refused, naming the command that makes it" -body {
    catch {::sp::model::read_params $mcases/none.tsv tt} m
    string match "*none.tsv*stackpad model*" $m
} -result 1
test model-params-corner "an unknown corner is refused, naming the corners in the file" -body {
    catch {::sp::model::read_params [::sp::model::params_file s4x4] xx} m
    string match "*no parameters for corner 'xx'*tt, ss, ff*" $m
} -result 1
test model-params-header "a parameter file with a bad header is refused" -body {
    catch {::sp::model::read_params $mcases/bad_header.tsv tt} m
    string match "*bad_header.tsv: line 2: header*" $m
} -result 1
test model-params-number "a non-numeric parameter is refused with its line" -body {
    catch {::sp::model::read_params $mcases/bad_number.tsv tt} m
    string match "*bad_number.tsv: line 4: parameter 'is_f' = 'abc' is not a number*" $m
} -result 1
test model-usage "stackpad model without a stack prints its usage and fails" -body {
    lassign [run_sp model] rc out
    list $rc [string match "*usage: stackpad model STACK*" $out]
} -result {1 1}
test model-badstack "stackpad model refuses a bad description before simulating" -body {
    lassign [run_sp model $cases/bad/series_zero.stack] rc out
    list $rc [string match "*series_zero.stack: field 'series'*" $out] [file exists [file join $env(STACKPAD_BUILD) model s4x4]]
} -result {1 1 0}

# issue 37 item 4: 'model' and 'views' leave the source tree as they found
# it unless told (-commit 1), and refuse a partial set for the committed
# files before anything runs.
proc tree_sums {} {
    set out {}
    foreach f [split [exec git -C $::repo ls-files -- model/params views docs/datasheet] \n] {
        lappend out [exec sha256sum [file join $::repo $f]]
    }
    return $out
}
test model-commit-short "model -commit 1 with the short form is refused, nothing written" -body {
    set before [tree_sums]
    lassign [run_sp model $cases/stacks/s4x4.stack -form short -commit 1] rc out
    list $rc [string match "*model -commit 1: the committed parameter set */model/params/s4x4.tsv is the long\
 form's at tt ss ff (given: -form short, -corners \"tt ss ff\"): nothing written*" $out] \
        [expr {[tree_sums] eq $before}] [file exists [file join $env(STACKPAD_BUILD) model s4x4]]
} -result {1 1 1 0}
test model-commit-corners "model -commit 1 at one corner is refused" -body {
    lassign [run_sp model $cases/stacks/s4x4.stack -corners tt -commit 1] rc out
    list $rc [string match "*(given: -form long, -corners \"tt\"): nothing written*" $out]
} -result {1 1}
test model-commit-out "-out and -commit 1 exclude each other; -commit takes 0 or 1" -body {
    lassign [run_sp model $cases/stacks/s4x4.stack -commit 1 -out x.tsv] rc1 out1
    lassign [run_sp model $cases/stacks/s4x4.stack -commit yes] rc2 out2
    list $rc1 [string match "*-out and -commit 1 exclude each other*" $out1] \
        $rc2 [string match "*-commit 'yes' (allowed: 0, 1)*" $out2]
} -result {1 1 1 1}
test views-commit-partial "views -commit 1 at one corner is refused, the committed views unchanged" -body {
    set before [tree_sums]
    lassign [run_sp views $cases/stacks/s4x4.stack -corners tt -commit 1] rc out
    list $rc [string match "*views -commit 1: the committed views of s4x4 need every corner tt ss ff\
 (given: -corners \"tt\"): nothing written*" $out] [expr {[tree_sums] eq $before}]
} -result {1 1 1}
test views-build "views writes symbol and datasheet into the build folder; the source tree is unchanged" -body {
    set before [tree_sums]
    lassign [run_sp views $cases/stacks/s4x4.stack -corners tt] rc out
    if {$rc} { puts $out }
    set vd [file join $env(STACKPAD_BUILD) views s4x4]
    set md [::sp::sim::readfile $vd/s4x4.md]
    list $rc [file exists $vd/s4x4.sym] [file exists $vd/s4x4.md] [expr {[tree_sums] eq $before}] \
        [regexp -line {^<- views s4x4 tt: model against transistor level  \d+ s  ok$} $out] \
        [regexp {HBM source sensitivity and zap voltage at the limit|### HBM: source sensitivity} $md] \
        [regexp {\nschematic view: \*\*MISSING\*\* \(no stack_harm run folder and no hd2_hd3 row} $md]
} -result {0 1 1 1 1 1 1}
test views-parts "views -parts takes all or datasheet; -parts datasheet with -commit 1 is refused, the committed views unchanged" -body {
    set before [tree_sums]
    lassign [run_sp views $cases/stacks/s4x4.stack -parts nope] rc1 out1
    lassign [run_sp views $cases/stacks/s4x4.stack -parts datasheet -commit 1] rc2 out2
    list $rc1 [string match "*views: -parts 'nope' (allowed: all, datasheet)*" $out1] $rc2 \
        [string match "*views -commit 1 -parts datasheet: the committed views of s4x4 are made whole (-parts all): nothing written*" $out2] \
        [expr {[tree_sums] eq $before}]
} -result {1 1 1 1 1}

# the xschem symbol: generated, netlisted by xschem, checked; planted fault:
# a symbol with one pin less must fail the check
test model-symbol "the s4x4 symbol netlists to 'x1 n n n n s4x4' with the kit xschemrc" -body {
    set d [::sp::input::read_stack $cases/stacks/s4x4.stack]
    set sym [::sp::views::symbol $d [file join $env(STACKPAD_BUILD) sym]]
    set net [::sp::views::symbol_netlist $sym [file join $env(STACKPAD_BUILD) sym net]]
    ::sp::views::check_symbol_netlist $net s4x4
} -result {}
test model-symbol-fault "planted fault: a symbol missing its SUB pin fails the symbol check" -body {
    set d [::sp::input::read_stack $cases/stacks/s4x4.stack]
    set sym [::sp::views::symbol $d [file join $env(STACKPAD_BUILD) symf]]
    set fh [open $sym]; set t [read $fh]; close $fh
    set fh [open $sym w]; puts -nonewline $fh [regsub -line {^B 5 .*name=SUB .*$} $t ""]; close $fh
    set net [::sp::views::symbol_netlist $sym [file join $env(STACKPAD_BUILD) symf net]]
    list [catch {::sp::views::check_symbol_netlist $net s4x4} m] [string match "*does not netlist*" $m]
} -result {1 1}
test model-symbol-committed "the committed symbols are what the generator writes" -body {
    set diff {}
    foreach s {s4x4 s12x12 s16x16} {
        set d [::sp::input::read_stack $cases/stacks/$s.stack]
        set sym [::sp::views::symbol $d [file join $env(STACKPAD_BUILD) symc]]
        set fh [open $sym]; set a [read $fh]; close $fh
        set fh [open [file join $repo views xschem $s.sym]]; set b [read $fh]; close $fh
        if {$a ne $b} { lappend diff $s }
    }
    set diff
} -result {}
test model-lef-check "the LEF checker accepts pins with direction and use" -body {
    set fh [open $mcases/good.lef]; set t [read $fh]; close $fh
    ::sp::views::check_lef $t s4x4
} -result {}
test model-lef-fault "planted fault: a LEF pin without USE fails the LEF check" -body {
    set fh [open $mcases/bad_nouse.lef]; set t [read $fh]; close $fh
    list [catch {::sp::views::check_lef $t s4x4} m] [string match "*pin SUB lacks*" $m]
} -result {1 1}

file delete -force $env(STACKPAD_BUILD)
cleanupTests
