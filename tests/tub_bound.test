# tub_bound.test -- the tub (n-well/p-substrate) rows by the worse of the
# kit's two models (issue 43, docs/design-review.md g):
#   * the capacitance terms read from the kit's cards (stack/bench/tub.tcl)
#     give, at the cards' tnom, the capacitance ngspice gives for the same
#     tub (both models; an independent route: the card's formula against
#     the simulator);
#   * the hot bound holds wherever the kit's model solves (40, 85, 125 C,
#     both models), and ::sp::tub::problems names a bound just below the
#     kit's figure while one just above passes (planted coefficients);
#   * stack_sp at ss judges cpad_2g4 and rl_5g with the worse of the bounds,
#     the kit's own figures beside them in tub_variant.tsv;
#   * ddnwpsub stops ngspice's transient when a tub is forward biased past
#     0.5 x php of its corner element (0.255 V), dsub_2kv runs the same ramp
#     (why the HBM row is judged by a bound);
#   * stack_hbm: the bound (tubs without breakdown) is not below the kit's
#     dsub_2kv_mod; with SUB on RET, where ddnwpsub runs the positive zap,
#     its peak is not above the bound's.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) tub_bound]
file delete -force $base
file mkdir $base
set s4 [file join $cases stacks s4x4.stack]
set d4 [::sp::input::read_stack $s4]
set g [::sp::geom::diode [dict get $d4 fingers] [dict get $d4 finger_w] [dict get $d4 finger_l]]
set A [dict get $g anw]; set P [dict get $g pnw]
proc fF {co} { expr {[::sp::tub::cap $co $::A $::P]*1e15} }

test tub-terms-27 "the cards' capacitance terms at 27 C give ngspice's tub capacitance (4x4 tub, 3.3 V reverse, both models, 1e-4)" -body {
    set r {}
    foreach tub {ddnwpsub dsub_2kv} {
        lassign [::sp::tub::coeffs27 [::sp::tub::terms $tub]] c27 -
        set kit [::sp::tub::kit_coeffs $tub tt $base]
        puts [format "%s 4x4 tub at 27 C: cards %.4f fF, ngspice %.4f fF" $tub [fF $c27] [fF $kit]]
        lappend r $tub [expr {abs([fF $c27] / [fF $kit] - 1) < 1e-4}]
    }
    set r
} -result {ddnwpsub 1 dsub_2kv 1}

test tub-bound-holds "the hot bound is above the kit model's own capacitance at 40, 85 and 125 C (both models)" -body {
    set r {}
    foreach tub {ddnwpsub dsub_2kv} {
        foreach T {40 85 125} {
            set h [::sp::tub::hot $tub ss $base 0 $T]
            puts [format "%s 4x4 tub at %s C: kit %.3f fF, bound %.3f fF" $tub $T [fF [dict get $h kit]] [fF [dict get $h bound]]]
            lappend r [list $tub $T [dict get $h problems] [expr {[fF [dict get $h bound]] > [fF [dict get $h kit]]}]]
        }
    }
    set r
} -result {{ddnwpsub 40 {} 1} {ddnwpsub 85 {} 1} {ddnwpsub 125 {} 1} {dsub_2kv 40 {} 1} {dsub_2kv 85 {} 1} {dsub_2kv 125 {} 1}}

# planted kit figures just above and just below the bound (every
# coefficient scaled): above fails, naming the tub; below passes
test tub-bound-planted "a kit figure 1e-6 above the bound is named, 1e-6 below passes; a garbled card value is refused" -body {
    lassign [::sp::tub::coeffs27 [::sp::tub::terms ddnwpsub]] - b
    set up [dict map {k v} $b {expr {$v * (1 + 1e-6)}}]
    set dn [dict map {k v} $b {expr {$v * (1 - 1e-6)}}]
    set p1 [::sp::tub::problems ddnwpsub 125 $up $b]
    set p2 [::sp::tub::problems ddnwpsub 125 $dn $b]
    set rc [catch {::sp::tub::value {cj abc*2} cj 0} m]
    list [llength $p1] [string match {ddnwpsub tub 10x10 um at 125 C: bound * fF below the kit model's own * fF} [lindex $p1 0]] \
        [llength $p2] $rc [string match {tub model: cannot evaluate cj = 'abc*2'*} $m]
} -result {3 1 0 1 1}

test tub-sp-ss "stack_sp at ss: the row is the worse bound (ddnwpsub), the kit's figures beside it" -body {
    set ::env(STACKPAD_BUILD) [file join $base sp]
    lassign [run_sp bench stack_sp $s4 -corners ss] rc out
    set f [dict create]
    foreach line [lrange [split [string trim [::sp::sim::readfile [file join $base sp stacks s4x4 sp_schematic_ss tub_variant.tsv]]] \n] 1 end] {
        lassign [split $line \t] tub basis role - - cp rl5
        dict set f $tub,$basis [list $role $cp $rl5]
    }
    regexp {cpad_2g4\s+([0-9.]+)} $out -> c
    regexp {rl_5g\s+([0-9.]+)} $out -> rl
    puts "s4x4 schematic ss: $f"
    list $rc [lindex [dict get $f ddnwpsub,bound] 0] [lindex [dict get $f ddnwpsub,kit] 0] \
        [expr {$c == [lindex [dict get $f ddnwpsub,bound] 1]}] \
        [expr {$c > [lindex [dict get $f ddnwpsub,kit] 1] + 10}] \
        [expr {$c > [lindex [dict get $f dsub_2kv,bound] 1]}] \
        [expr {$rl == [lindex [dict get $f ddnwpsub,bound] 2]}] \
        [expr {$c > 214 && $c < 219}] \
        [regexp {\.param spd_hot_a=} [::sp::sim::readfile [file join $base sp stacks s4x4 sp_schematic_ss tub_ddnwpsub_bound sp.sp]]]
} -result {0 row kit 1 1 1 1 1 1}

# one tub driven forward through 1 kohm by a ramp 0..1 V in 1 ns
proc forward {tub} {
    set dir [file join $::base fwd_$tub]
    set deck [join [list "* one $tub tub forward (tests/tub_bound.test)" [::sp::corners::spice tt] \
        ".lib [::sp::root]/models/stackpad.lib [dict get $::sp::tub::SECTION $tub]" ".temp 27" \
        "X1 0 a spd_nw wnw=19.36 lnw=25.36 anw=490.97 pnw=89.44" "R1 in a 1k" "V1 in 0 pwl(0 0 1n 1)" \
        ".control" "tran 1p 1n" "meas tran vend max v(a)" "echo RESULT vend \$&vend >> fwd.rows" ".endc" ".end"] \n]
    set rc [catch {::sp::sim::run $dir fwd $deck} msg]
    lassign [::sp::sim::results [file join $dir fwd.sp] [file join $dir fwd.rows]] res
    return [list $rc $msg [expr {[dict exists $res vend] ? [dict get $res vend] : "none"}]]
}

test tub-ddnw-forward "ddnwpsub stops the transient at 0.255 V forward (0.5 x php of its corner element); dsub_2kv runs the same ramp into forward conduction" -body {
    lassign [forward ddnwpsub] rc1 m1 v1
    lassign [forward dsub_2kv] rc2 m2 v2
    puts "ddnwpsub forward: stopped at $v1 V ($m1); dsub_2kv: $v2 V"
    list $rc1 [regexp -nocase {timestep too small} $m1] [expr {$v1 > 0.25 && $v1 < 0.26}] $rc2 [expr {$v2 > 0.5}]
} -result {1 1 1 0 1}

test tub-hbm-bound "stack_hbm: the bound's peak (tubs without breakdown) is not below the kit's dsub_2kv_mod; with SUB on RET ddnwpsub's +2 kV peak is not above the bound's" -body {
    set dir [file join $base hbm]
    set r {}
    foreach c {tt ff} {
        set zb [::sp::stackb::hbm_run $d4 $c schematic $dir bound_$c {2000 -2000} float 0]
        set zk [::sp::stackb::hbm_run $d4 $c schematic $dir kit_$c {2000 -2000} float 0 {} kit]
        set pb [expr {max(abs([dict get [lindex $zb 0] vpk]), abs([dict get [lindex $zb 1] vpk]))}]
        set pk [expr {max(abs([dict get [lindex $zk 0] vpk]), abs([dict get [lindex $zk 1] vpk]))}]
        # ddnwpsub's tubs, SUB on RET, +2 kV: every tub reverse biased
        set zr [::sp::stackb::hbm_run $d4 $c schematic $dir subret_$c {2000} ret 0]
        set deck [::sp::sim::readfile [file join $dir subret_$c.sp]]
        set deck [string map [list "stackpad.lib esd" "stackpad.lib rf_ddnw" "subret_$c.rows" "ddnw_$c.rows" [::sp::stackb::tub_nobv] ""] $deck]
        set rd [::sp::sim::run $dir ddnw_$c $deck]
        set zd [lindex [::sp::sim::rows $dir ddnw_$c ZAP {vz vmax vmin imax imin} 1] 0]
        puts [format "s4x4 schematic %s: bound %.4f V, kit dsub_2kv %.4f V; SUB on RET +2 kV: bound %.4f V, ddnwpsub %.4f V" \
            $c $pb $pk [dict get [lindex $zr 0] vpk] [lindex $zd 1]]
        lappend r $c [expr {$pb >= $pk - 1e-3}] [expr {[lindex $zd 1] <= [dict get [lindex $zr 0] vpk] + 1e-3}]
    }
    set r
} -result {tt 1 1 ff 1 1}

cleanupTests
