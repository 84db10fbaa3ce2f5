# clamp/bench/ftrig.tcl -- false triggering of the rail clamp (issue 4, bench 3).
#
# The clamp alone on an ideal supply (bench source), four decks:
#   r1m    VDD 0 -> 3.3 V in 1 ms, held 2 ms      (spec: peak clamp current)
#   r10u   VDD 0 -> 3.3 V in 10 us, held 20 us    (spec: peak clamp current)
#   r100n  VDD 0 -> 3.3 V in 100 ns, held 10 us   (reported: a fast power-up
#          triggers the clamp by design; it must time out)
#   glitch VDD at 3.3 V (operating point), +0.3 V step in 10 ns at 1 us,
#          dip to 2.3 V at 5 us, back to 3.3 V in 10 ns at 6 us (reported)
# Clamp current = the current the clamp draws from VDD (channel + displacement
# of its capacitances); the big FET's channel current is reported beside it.
# Result: clamp_ftrig (uA) = worst peak of r1m and r10u.  The settled current
# (mean over the last 10 % of the hold) and the rest go to the report
# build/clamp/ftrig_<view>_<corner>/ftrig_report.tsv.
# short form: max step 1 us (1 ms ramp), 5 ns (10 us), 2.5 ns (100 ns
# power-up, glitch: their 10..100 ns edges are PWL breakpoints, where
# ngspice cuts the step to the edge by itself, and the truncation-error
# control keeps the step small across them).
# long form: 5x finer, plus PNGs of the 10 us ramp and the 100 ns power-up.
# The 2.5 ns step of the r100n and glitch decks (0.5 ns until issue 18):
# on the extracted clamp at tt it cut them from 54 and 65 s to 13 and 16 s
# (about 2.5 ms per time point of the 2000-node extracted network, 20 000
# and 24 000 points at 0.5 ns), with the figures within 0.2 % (peaks,
# charges, on-time; the gate peaks within 1 %) except the ones at the
# numerical floor (the 165 pA settled current 1.1 %, the clamp current
# during the dip 0.65 vs 8.8 nA); the spec row's decks r1m and r10u are
# unchanged.

namespace eval ::sp::clamp {}

# view extracted: the big FET is 100 extracted fingers, so the channel
# current ich is reported as the supply current icl (the same to within the
# leakage of the rest of the clamp).  View central (issue 31): the central
# block's clamp face (::sp::clamp::netlist): the ramp charges everything the
# block puts on VDD (the 4x4 through RET with its PAD open, the n-well ring;
# model section esd of models/stackpad.lib), as a supply would; ich as on
# the extracted view.
proc ::sp::clamp::ftrig_deck {corner view name tran src meas extra} {
    set c [::sp::corners::get $corner]
    set l [list "* clamp false trigger: $name, corner $corner, [dict get $c temp] C, view $view" \
        [kit_lines $corner] \
        [include $view esd] \
        ".temp [dict get $c temp]" \
        $src \
        [::sp::ports::inst Xcl clamp clamp {VDD vdd VSS 0}] \
        ".control" \
        {*}[expr {$view ne "schematic" ? {} : [list "save all @n.xcl.xmb.nsg13_hv_nmos\[ids\]"]}] \
        $tran \
        "let icl = -i(vdd)" \
        [expr {$view ne "schematic" ? "let ich = icl" : "let ich = @n.xcl.xmb.nsg13_hv_nmos\[ids\]"}] \
        $meas $extra ".endc" ".end"]
    return [join $l \n]\n
}

proc ::sp::bench::clamp_ftrig {d corner view form} {
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::sim::rundir [::sp::clamp::dir ftrig $view $corner]]
    set long [expr {$form eq "long"}]
    set f [expr {$long ? 0.2 : 1.0}]
    set res [dict create]
    # slow and fast ramps
    foreach {name tr thold tmax} [list r1m 1e-3 2e-3 [expr {1e-6*$f}] \
                                       r10u 10e-6 20e-6 [expr {5e-9*$f}] \
                                       r100n 100e-9 10e-6 [expr {2.5e-9*$f}]] {
        set tend [expr {$tr + $thold}]
        set t0 [expr {$tend - 0.1*$thold}]
        set meas [join [list \
            "meas tran ipk max icl" \
            "meas tran ichpk max ich" \
            "meas tran gpk max v(xcl.g)" \
            "meas tran iset avg icl from=$t0 to=$tend" \
            "meas tran q integ icl from=0 to=$tend" \
            "echo RESULT ipk \$&ipk >> $name.rows" "echo RESULT ichpk \$&ichpk >> $name.rows" \
            "echo RESULT gpk \$&gpk >> $name.rows" "echo RESULT iset \$&iset >> $name.rows" \
            "echo RESULT q \$&q >> $name.rows"] \n]
        if {$name eq "r100n"} {
            # on-time of a fast power-up: gate above VGON, last fall
            append meas \n[join [list \
                "if gpk > $::sp::clamp::VGON" \
                "  meas tran ton when v(xcl.g)=$::sp::clamp::VGON fall=LAST" \
                "  echo RESULT ton \$&ton >> $name.rows" \
                "else" "  echo RESULT ton 0 >> $name.rows" "end"] \n]
        }
        set extra ""
        if {$long && $name ne "r1m"} { set extra "wrdata $dir/$name.txt v(vdd) v(xcl.x) v(xcl.g) icl ich" }
        set deck [::sp::clamp::ftrig_deck $corner $view $name \
            "tran [expr {$tmax}] $tend 0 $tmax" \
            "Vdd vdd 0 pwl(0 0 $tr 3.3 $tend 3.3)" $meas $extra]
        dict set res $name [::sp::sim::run $dir $name $deck]
    }
    # step and glitch from the powered operating point
    set tmax [expr {2.5e-9*$f}]
    set src "Vdd vdd 0 pwl(0 3.3 1u 3.3 1.01u 3.6 5u 3.6 5.01u 2.3 6u 2.3 6.01u 3.3 12u 3.3)"
    set meas {}
    foreach {w a b} {step 1u 5u dip 5u 6u ret 6u 12u} {
        lappend meas "meas tran ipk_$w max icl from=$a to=$b" "meas tran gpk_$w max v(xcl.g) from=$a to=$b" \
            "meas tran q_$w integ icl from=$a to=$b" \
            "echo RESULT ipk_$w \$&ipk_$w >> glitch.rows" "echo RESULT gpk_$w \$&gpk_$w >> glitch.rows" \
            "echo RESULT q_$w \$&q_$w >> glitch.rows"
    }
    set extra [expr {$long ? "wrdata $dir/glitch.txt v(vdd) v(xcl.x) v(xcl.g) icl ich" : ""}]
    dict set res glitch [::sp::sim::run $dir glitch [::sp::clamp::ftrig_deck $corner $view glitch \
        "tran $tmax 12u 0 $tmax" $src [join $meas \n] $extra]]

    set rep {}
    foreach {name what} {r1m "1 ms ramp" r10u "10 us ramp" r100n "100 ns power-up"} {
        set r [dict get $res $name]
        lappend rep [list ${name}_ipk [expr {[dict get $r ipk]*1e6}] uA "$what: peak clamp current (from VDD)"]
        lappend rep [list ${name}_ichpk [expr {[dict get $r ichpk]*1e6}] uA "$what: peak channel current of the big FET"]
        lappend rep [list ${name}_gpk [dict get $r gpk] V "$what: peak gate voltage of the big FET"]
        lappend rep [list ${name}_iset [expr {[dict get $r iset]*1e9}] nA "$what: settled clamp current (last 10 % of the hold)"]
        lappend rep [list ${name}_q [expr {[dict get $r q]*1e9}] nC "$what: charge drawn by the clamp"]
    }
    lappend rep [list r100n_ton [dict get $res r100n ton] s "100 ns power-up: gate above $::sp::clamp::VGON V until (0 = never)"]
    set g [dict get $res glitch]
    foreach {w what} {step "+0.3 V step in 10 ns at 1 us" dip "dip 3.3 -> 2.3 V at 5 us" ret "return 2.3 -> 3.3 V in 10 ns at 6 us"} {
        lappend rep [list glitch_${w}_ipk [expr {[dict get $g ipk_$w]*1e6}] uA "$what: peak clamp current"]
        lappend rep [list glitch_${w}_gpk [dict get $g gpk_$w] V "$what: peak gate voltage"]
        lappend rep [list glitch_${w}_q [expr {[dict get $g q_$w]*1e9}] nC "$what: charge drawn in the window"]
    }
    set ftrig [expr {max([dict get $res r1m ipk], [dict get $res r10u ipk])*1e6}]
    lappend rep [list clamp_ftrig $ftrig uA "worst of the 1 ms and 10 us ramps (spec row clamp_ftrig)"]
    ::sp::clamp::report $dir/ftrig_report.tsv "clamp false trigger, corner $corner, $temp C, view $view" $rep
    if {$long} {
        foreach name {r10u r100n glitch} {
            ::sp::python post/clamp_plot.py ramp $dir/$name.txt $dir/$name.png \
                "clamp on VDD: $name, corner $corner, $temp C"
        }
    }
    return [list [list clamp $view $corner $temp clamp_ftrig $ftrig]]
}
