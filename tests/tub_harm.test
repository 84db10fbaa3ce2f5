# tub_harm.test -- hd2_hd3 judged with the worse of the kit's two tub models
# (issue 43; docs/design-review.md g, 'One rule for every row').
#
# ddnwpsub did not run a transient that forward-biases a tub: ngspice's
# level-1 junction continues a sidewall's charge past fcs x php with the
# bottom junction's F1, a charge step that stops the transient at the corner
# element (stack/bench/tub.tcl).  What is held here:
#  * the corner element's fix (altermod vj, m: parameters its cj = 0 leaves
#    unused) changes no capacitance and no current of the tub, at three
#    temperatures, and lets the forward ramp run;
#  * the area element's step as ::sp::tub::steps measures it equals
#    cjsw P (F1(vj, mj) - F1(php, mjsw)) computed here from the kit's card;
#  * the bound over that step (post/tub_step.py): on a lone junction of an
#    own card (the step against the same card without it) and on the 4x4 at
#    ff (charge pulses of the step's size injected at the crossings) the
#    harmonics move by less than the bound's delta, and by more than a
#    third of it on the junction (a factor of two in the step fails);
#  * the count of crossings and delta on planted data, both tub orders;
#  * the row takes the smaller margin, both orders; bad input is named.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [file join $env(STACKPAD_BUILD) tub_harm]
file delete -force $base
file mkdir $base
set s4 [file join $::cases stacks s4x4.stack]
set d4 [::sp::input::read_stack $s4]
set py [file join $::repo build venv bin python]

proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# one deck: two 4x4 tubs per bias (X<i>f with the corner's fix, X<i>k the
# kit's as it is), each on its own source; DC current and capacitance (AC,
# 2.4 GHz) of each.  Biases in volts forward (p-sub above n-well).
proc fixpair {corner} {
    set dir [file join $::base fix_$corner]
    set L [list "* ddnwpsub with and without the corner's fix (tests/tub_harm.test)" [::sp::corners::spice $corner] \
        ".temp [dict get [::sp::corners::get $corner] temp]"]
    set biases {-3.3 -1 0 0.2}
    set i 0
    foreach b $biases {
        incr i
        foreach k {f k} {
            lappend L "X$i$k 0 a$i$k ddnwpsub w=19.36u l=25.36u" "V$i$k a$i$k 0 dc $b ac 1"
        }
    }
    lappend L ".options reltol=1e-9 abstol=1e-18" ".control"
    for {set j 1} {$j <= $i} {incr j} { lappend L {*}[::sp::tub::fix_lines x${j}f] }
    lappend L "op"
    for {set j 1} {$j <= $i} {incr j} {
        foreach k {f k} { lappend L "let i$j$k = -i(v$j$k)" "echo RESULT i$j$k \$&i$j$k >> fix.rows" }
    }
    lappend L "ac lin 1 2.4e9 2.4e9"
    for {set j 1} {$j <= $i} {incr j} {
        foreach k {f k} { lappend L "let c$j$k = -imag(i(v$j$k))/(2*pi*2.4e9)" "echo RESULT c$j$k \$&c$j$k >> fix.rows" }
    }
    lappend L ".endc" ".end"
    set r [::sp::sim::run [::sp::sim::rundir $dir] fix [join $L \n]\n]
    set worst 0.0
    for {set j 1} {$j <= $i} {incr j} {
        foreach q {i c} {
            set a [dict get $r $q${j}f]; set b [dict get $r $q${j}k]
            set rel [expr {abs($a - $b) / max(abs($b), 1e-300)}]
            if {$rel > $worst} { set worst $rel }
        }
    }
    return $worst
}

test tub-fix-unchanged "the corner's fix changes no DC current and no capacitance of a 4x4 tub at -3.3, -1, 0 and 0.2 V forward, at -40, 27 and 125 C (relative difference below 1e-9)" -body {
    set out {}
    foreach c {ff tt ss} {
        set w [fixpair $c]
        puts "corner $c: largest relative difference $w"
        lappend out [expr {$w < 1e-9}]
    }
    set out
} -result {1 1 1}

# one 4x4 tub driven forward through 1 kohm by a ramp 0..1 V in 1 ns, the
# kit's ddnwpsub as it is or with the corner's fix
proc forward {fix} {
    set dir [file join $::base fwd_$fix]
    set L [list "* one ddnwpsub tub forward (tests/tub_harm.test)" [::sp::corners::spice tt] ".temp 27" \
        "X1 0 a ddnwpsub w=19.36u l=25.36u" "R1 in a 1k" "V1 in 0 pwl(0 0 1n 1)" ".control"]
    if {$fix} { lappend L {*}[::sp::tub::fix_lines x1] }
    lappend L "tran 1p 1n" "meas tran vend max v(a)" "echo RESULT vend \$&vend >> fwd.rows" ".endc" ".end"
    set rc [catch {::sp::sim::run [::sp::sim::rundir $dir] fwd [join $L \n]\n} msg]
    lassign [::sp::sim::results [file join $dir fwd.sp] [file join $dir fwd.rows]] res
    return [list $rc [regexp -nocase {timestep too small} $msg] [expr {[dict exists $res vend] ? [dict get $res vend] : "none"}]]
}

test tub-fix-forward "the kit's ddnwpsub stops the forward ramp at 0.255 V; with the corner's fix the same ramp runs into forward conduction (past 0.5 V)" -body {
    lassign [forward 0] rc0 ts0 v0
    lassign [forward 1] rc1 ts1 v1
    puts "kit as it is: stopped at $v0 V; with the fix: $v1 V"
    list $rc0 $ts0 [expr {$v0 > 0.25 && $v0 < 0.26}] $rc1 [expr {$v1 > 0.5}]
} -result {1 1 1 0 1}

# ngspice's F1 of a junction: phi (1 - (1 - fc)^(1 - m)) / (1 - m)
proc F1 {phi m {fc 0.5}} { expr {$phi * (1.0 - pow(1.0 - $fc, 1.0 - $m)) / (1.0 - $m)} }

test tub-step-formula "the area element's charge step at 27 C as ::sp::tub::steps measures it: threshold 0.5 x php and step cjsw P (F1(vj, mj) - F1(php, mjsw)) from the kit's card, two tub sizes (step within 0.2 %, threshold within 0.5 mV)" -body {
    set st [::sp::tub::steps tt [file join $base steps] {{19.36 25.36} {10 10}}]
    lassign [lindex [::sp::tub::terms ddnwpsub] 0] - cj vj mj
    lassign [lindex [::sp::tub::terms ddnwpsub] 1] - cjsw php mjsw
    set out {}
    foreach s {{19.36 25.36} {10 10}} {
        lassign $s w l
        set P [expr {2.0*($w + $l)}]
        set dq [expr {$cjsw * $P * ([F1 $vj $mj] - [F1 $php $mjsw])}]
        set vth [expr {0.5 * $php}]
        lassign [dict get $st $s] mvth mdq
        puts [format "tub %s: step %.5g C measured, %.5g C formula; threshold %.5f V measured, %.5f V formula" $s $mdq $dq $mvth $vth]
        lappend out [expr {abs($mdq/$dq - 1) < 2e-3}] [expr {abs($mvth - $vth) < 5e-4}]
    }
    set out
} -result {1 1 1 1}

# post/tub_step.py on files; returns {exitcode output}
proc tubstep {args} {
    set rc [catch {exec $::py [file join $::repo post tub_step.py] {*}$args 2>@1} out]
    return [list $rc $out]
}

# The lone junction: an own card (not the kit's), sidewall only (cj 0),
# the size of the 4x4 tub's area element's sidewall; A with vj, m of
# doutcaparea's bottom (ngspice's step, down by 6.69 fC at 0.3186 V), B with
# vj, m equal to php, mjsw (no step).  Driven at 900 MHz from 50 ohm into
# 50 ohm with 150 fF beside it, 1 V EMF, forward to 0.5 V.
proc junction {tag vj m} {
    set dir [file join $::base jn_$tag]
    set T [expr {1.0/900e6}]
    set L [list "* own-card sidewall junction (tests/tub_harm.test)" \
        ".model dj d level=1 is=1e-25 jsw=1e-25 cjsw=471.3e-18 mjsw=0.2842892 php=0.637 vj=$vj m=$m" \
        [format "Bs src 0 V = 1.0*(time < %.12e ? 0 : (time < %.12e ? 0.5*(1 - cos(pi*(time - %.12e)/%.12e)) : 1))*sin(2*pi*900e6*time)" $T [expr {11*$T}] $T [expr {10*$T}]] \
        "Rs src pad 50" "Rl pad 0 50" "D1 0 pad dj area=1e-10 pj=89.44" "C1 pad 0 150f" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9" ".control" \
        [format "tran %.12e %.12e %.12e %.12e" [expr {$T/256}] [expr {71*$T}] [expr {51*$T}] [expr {$T/256}]] \
        "linearize v(pad)" "wrdata [file join $dir jn.dat] v(pad)" "echo RESULT done 1 >> jn.rows" ".endc" ".end"]
    ::sp::sim::run [::sp::sim::rundir $dir] jn [join $L \n]\n 20000
    return [file join $dir jn.dat]
}

# complex amplitude of harmonic k of a T/256 data file over 20 periods
proc harmonic {dat k} {
    exec $::py -c "
import numpy as np
v = np.loadtxt('$dat')\[:256*20, 1\]
x = np.fft.rfft(v) / len(v) * 2
print(x\[$k*20\].real, x\[$k*20\].imag)"
}

test tub-step-junction "the bound on a lone junction: the step's effect on the 2nd and 3rd harmonics (A against B) is below delta and above a third of it at the 2nd (halving or doubling the step fails)" -body {
    set a [junction A 0.3357 0.3874]
    set b [junction B 0.637 0.2842892]
    set vth [expr {0.5*0.637}]
    set dq [expr {471.3e-18 * 89.44 * ([F1 0.3357 0.3874] - [F1 0.637 0.2842892])}]
    # forward bias = SUBV - v(pad) with SUBV 0: the pad's own file as the tub data
    lassign [tubstep [file join $base jn.csv] 900e6 256 20 25 2 0 $a $a j:$vth:$dq] rc out
    lassign [::sp::stackb::read_csv [file join $base jn.csv]] hdr rows
    set delta [lindex [lindex $rows 0] [lsearch $hdr delta_V]]
    set r {}
    foreach k {2 3} {
        lassign [harmonic $a $k] ar ai
        lassign [harmonic $b $k] br bi
        set dv [expr {hypot($ar - $br, $ai - $bi)}]
        puts [format "harmonic %d: |V(A) - V(B)| = %.4g V, delta %.4g V (ratio %.3f)" $k $dv $delta [expr {$dv/$delta}]]
        lappend r [expr {$dv < $delta}]
        if {$k == 2} { lappend r [expr {$dv > $delta/3.0}] }
    }
    list $rc {*}$r
} -result {0 1 1 1}

test tub-step-stack "the bound on the 4x4 at ff (-40 C): charge pulses of the area element's step injected at the pad-end tub's crossings, either sign, move the pad's 2nd and 3rd harmonics by less than delta / K" -body {
    set dir [file join $base stack]
    file mkdir $dir
    set dd [::sp::stackb::harm_ddnw $d4 ff schematic $dir]
    lassign [::sp::stackb::read_csv [file join $dir harm_ddnw_step.tubs.csv]] hdr trows
    set cross {}
    foreach t $trows { if {[lindex $t 3] > 0} { lappend cross $t } }
    lassign [lindex $cross 0] tub vth dq n
    set f0 900e6; set T [expr {1.0/$f0}]
    # the crossing phases in the window's first period (forward bias of the
    # pad-end tub, cathode sense, SUB at -3.3 V)
    set ph [exec $py -c "
import numpy as np
d = np.loadtxt('[file join $dir harm_ddnw_23dBm_tubs.dat]')\[:256*20\]
t = d\[:, 0\]; s = -3.3 - d\[:, -1\] - $vth
for i in range(1, 256):
    if np.sign(s\[i\]) != np.sign(s\[i-1\]):
        f = s\[i-1\] / (s\[i-1\] - s\[i\])
        print((t\[i-1\] + f*(t\[i\] - t\[i-1\])) % $T, 1 if s\[i\] > 0 else -1)"]
    set deck [readf [file join $dir harm_ddnw.sp]]
    set base0 [file join $dir harm_ddnw_23dBm.dat]
    set w 2e-12
    set out [list [llength $cross] [expr {[llength [split [string trim $ph] \n]] == 2}]]
    foreach sg {1 -1} tag {p m} {
        set pts {0 0}
        foreach line [split [string trim $ph] \n] {
            lassign $line p s
            for {set n 14} {$n < 72} {incr n} {
                set tc [expr {$p + $n*$T}]
                lappend pts [expr {$tc - $w}] 0 $tc [expr {$sg*$s*$dq/$w}] [expr {$tc + $w}] 0
            }
        }
        set pairs {}
        foreach {x y} $pts { lappend pairs [list $x $y] }
        set pw [join [lmap q [lsort -real -index 0 $pairs] {format "%.9e %.6e" {*}$q}] " "]
        set dk [string map [list "Vsub sub 0 -3.3" "Vsub sub 0 -3.3\nIinj sub sense pwl($pw)"] $deck]
        regsub {wrdata (\S+)_23dBm\.dat} $dk "wrdata \\1_inj$tag.dat" dk
        regsub {\nwrdata \S+_tubs\.dat[^\n]*} $dk "" dk
        regsub -all {harm_ddnw\.rows} $dk inj$tag.rows dk
        set sub [file join $dir inj$tag]
        file mkdir $sub
        ::sp::sim::run $dir inj$tag $dk $::sp::stackb::HARM_STEPS
        set idat [file join $dir harm_ddnw_inj$tag.dat]
        foreach k {2 3} {
            lassign [harmonic $base0 $k] ar ai
            lassign [harmonic $idat $k] br bi
            set dv [expr {hypot($ar - $br, $ai - $bi)}]
            set lim [expr {[dict get $dd delta] / $::sp::stackb::HARM_STEP_K}]
            puts [format "sign %+d, harmonic %d: moved %.4g V, delta / K = %.4g V (ratio %.3f)" $sg $k $dv $lim [expr {$dv/$lim}]]
            lappend out [expr {$dv < $lim && $dv > 0}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

# planted tub data: NPER periods of M points, tub 1 a sine of amplitude amp1
# around its threshold (crossing twice a period) or never, in the order given
proc planted {dir name tubs} {
    set M 16; set N 4; set T [expr {1.0/900e6}]
    set pad {}; set tl {}
    for {set i 0} {$i <= $M*$N} {incr i} {
        set t [expr {$i*$T/$M}]
        set ph [expr {2*acos(-1)*$i/$M}]
        lappend pad [format "%.12e %.12e" $t [expr {sin($ph) + 0.01*sin(2*$ph) + 0.05*sin(3*$ph)}]]
        set row {}
        foreach tb $tubs {
            lassign $tb amp
            # forward bias = SUBV (0) - v: v = -(0.3 + amp sin)
            lappend row [format "%.12e %.12e" $t [expr {-(0.3 + $amp*sin($ph + 0.3))}]]
        }
        lappend tl [join $row " "]
    }
    writef [file join $dir $name.pad.dat] [join $pad \n]\n
    writef [file join $dir $name.tubs.dat] [join $tl \n]\n
    return [list [file join $dir $name.pad.dat] [file join $dir $name.tubs.dat]]
}

test tub-step-count "post/tub_step.py on planted data: a tub around its threshold crosses twice a period, one that stays below never; delta = K ZH 2 |dq| c / (N T) in either tub order" -body {
    set dir [file join $base planted]
    file mkdir $dir
    set T [expr {1.0/900e6}]
    set out {}
    foreach order {{0.2 0.0} {0.0 0.2}} tag {ab ba} {
        lassign [planted $dir $tag [lmap a $order {list $a}]] pad tubs
        set specs {}
        set i 0
        foreach a $order { incr i; lappend specs t$i:0.3:[expr {$a > 0 ? -5e-15 : -7e-15}] }
        lassign [tubstep [file join $dir $tag.csv] 900e6 16 4 25 2 0 $pad $tubs {*}$specs] rc msg
        lassign [::sp::stackb::read_csv [file join $dir $tag.csv]] hdr rows
        set delta [lindex [lindex $rows 0] [lsearch $hdr delta_V]]
        set c [lindex [lindex $rows 0] [lsearch $hdr crossings]]
        set want [expr {2*25*2*5e-15*8/(4*$T)}]
        lappend out $rc $c [expr {abs($delta/$want - 1) < 1e-5}]
    }
    set out
} -result {0 8 1 0 8 1}

test tub-fault-step "planted (tests/faults/tub_step_factor.tcl on a copy): the impulses' current halved; the copy's post/tub_step.py gives half the formula's delta and the check of tub-step-count names it" -body {
    set dir [file join $base fault_step]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root tub_step_factor.tcl]
    lassign [planted $dir ab {{0.2} {0.0}}] pad tubs
    set T [expr {1.0/900e6}]
    set rc [catch {exec $py [file join $root post tub_step.py] [file join $dir ab.csv] 900e6 16 4 25 2 0 $pad $tubs t1:0.3:-5e-15 t2:0.3:-7e-15 2>@1} msg]
    lassign [::sp::stackb::read_csv [file join $dir ab.csv]] hdr rows
    set delta [lindex [lindex $rows 0] [lsearch $hdr delta_V]]
    set want [expr {2*25*2*5e-15*8/(4*$T)}]
    list $rc [expr {abs($delta/$want - 1) < 1e-5}] [expr {abs($delta/$want - 0.5) < 1e-5}]
} -result {0 0 1}

test tub-fault-judge "planted (tests/faults/tub_judge_max.tcl on a copy): the row takes the larger margin; the copy's judgement of 30.92 (dsub_2kv) against 28.03 (ddnwpsub) differs from the intact one in either order" -body {
    set dir [file join $base fault_judge]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root tub_judge_max.tcl]
    set script [file join $dir judge.tcl]
    writef $script [join [list "namespace eval ::sp { variable no_main 1 }" "source [list [file join $root stackpad]]" \
        "puts \[list \[::sp::stackb::tub_judge 30.92 28.03\] \[::sp::stackb::tub_judge 28.03 30.92\]\]"] \n]
    set planted [exec [info nameofexecutable] $script]
    set intact [list [::sp::stackb::tub_judge 30.92 28.03] [::sp::stackb::tub_judge 28.03 30.92]]
    puts "intact: $intact; planted: $planted"
    list [expr {$planted ne $intact}] [lindex $planted 0] [lindex $planted 1]
} -result {1 {30.92 dsub_2kv} {30.92 ddnwpsub}}

test tub-step-input "post/tub_step.py refuses bad input with a message: a missing tub file, a tub file whose columns do not match the tubs named, a tub argument that is not NAME:VTH:DQ, K below 1" -body {
    set dir [file join $base planted]
    lassign [planted $dir bad {{0.2}}] pad tubs
    set r {}
    foreach {args pat} [list \
        [list [file join $dir x.csv] 900e6 16 4 25 2 0 $pad [file join $dir none.dat] t:0.3:-5e-15] {none\.dat} \
        [list [file join $dir x.csv] 900e6 16 4 25 2 0 $pad $tubs t:0.3:-5e-15 u:0.3:-5e-15] {2 columns, expected 4} \
        [list [file join $dir x.csv] 900e6 16 4 25 2 0 $pad $tubs t:0.3] {expected NAME:VTH:DQ} \
        [list [file join $dir x.csv] 900e6 16 4 25 0.5 0 $pad $tubs t:0.3:-5e-15] {K >= 1}] {
        lassign [tubstep {*}$args] rc msg
        lappend r $rc [regexp -- $pat $msg]
    }
    set r
} -result {1 1 1 1 1 1 1 1}

test tub-judge-order "the row takes the smaller margin and names its model, in both orders; a tie goes to dsub_2kv; a non-number is an error" -body {
    list [::sp::stackb::tub_judge 30.92 28.03] [::sp::stackb::tub_judge 28.03 30.92] \
        [::sp::stackb::tub_judge 30 30] [catch {::sp::stackb::tub_judge 30 nan} m] [regexp {not a number} $m] \
        [catch {::sp::stackb::tub_judge {} 30} m] [regexp {not a number} $m]
} -result {{28.03 ddnwpsub} {28.03 dsub_2kv} {30 dsub_2kv} 1 1 1 1}

test tub-list "the tubs of a netlist: the schematic 4x4's eight (pad-end tub on sense), a line that does not parse is named, a netlist without tubs is an error" -body {
    set t [::sp::stackb::tubs $d4 schematic]
    set dir [file join $base tubs]
    file mkdir $dir
    set net [readf [::sp::stack_netlist $d4 schematic]]
    set bad [file join $dir bad.spice]
    writef $bad [regsub {(XB1_4 \S+ \S+ \S+ spd_pnw)[^\n]*} $net {\1 nf=8}]
    set none [file join $dir none.spice]
    writef $none [regsub -all {\n[^\n]*spd_pnw[^\n]*} $net ""]
    set r1 [catch {::sp::stackb::tubs_file $bad} m1]
    set r2 [catch {::sp::stackb::tubs_file $none} m2]
    puts "$m1\n$m2"
    list [llength $t] [lindex [lsearch -inline -index 0 $t xdut.xb1_4.x_sub] 1] \
        $r1 [regexp {bad\.spice: tub line not understood.*XB1_4} $m1] $r2 [regexp {none\.spice: no n-well tub} $m2]
} -result {8 sense 1 1 1 1}

cleanupTests
