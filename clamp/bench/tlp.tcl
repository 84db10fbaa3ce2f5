# clamp/bench/tlp.tcl -- TLP of the clamp alone (issue 4, bench 2).
#
# Each point: pulse source (10 ns rise, 100 ns at full amplitude minus the
# edges: PULSE 0 -> V, rise 10 ns, flat 90 ns, fall 10 ns) with 50 ohm source
# resistance, a lossless 50 ohm transmission line (ngspice T element, 10 ns),
# then the clamp between VDD and VSS (unpowered, VSS grounded).  The matched
# source absorbs the DUT's reflection, as a TLP's attenuator does.  Quasi-
# static I-V: DUT voltage and current averaged from 70 to 90 ns after the
# pulse reaches the DUT.  v_dut_max: the largest computed point of the DUT
# voltage (the overshoot about 1 ns after the pulse arrives, before the big
# FET's gate is up).  One circuit per amplitude, each in a deck of its own
# (tlp_<k>.sp, k the amplitude's place in the list).
# No spec row: the I-V goes to build/clamp/tlp_<view>_<corner>/tlp_iv.tsv and
# a PNG (long form); the bench returns no results row.
# short form: 8 amplitudes, 0.1 ns max step.  long form: 30 amplitudes, 0.05 ns.
# Until issue 37 all amplitudes shared one deck (one transient of 30 clamps
# in one matrix, at 0.5 / 0.1 ns): the extracted clamp's long form took
# 506-549 s per corner on the 8-core machine (about 17 min in 'make'), every
# time point costing 9.5 ms per circuit against 2.7 ms for a circuit alone;
# alone its 30 decks take 224-265 s.  The shared time points were the union
# of the 30 circuits' own, which sampled each overshoot more finely than a
# circuit's own points at the same max step (v_dut_max up to 1.3 % lower at
# 0.1 ns); at half the max step v_dut_max is within 0.73 % of the shared
# deck's at every amplitude, view and corner, v_dut and i_dut equal to the
# printed digits (short form, schematic view: within 0.44 %).

namespace eval ::sp::clamp {}

# One TLP point: amplitude v (V) on the circuit numbered k, in deck
# tlp_<k> of dir; max step tmax.  Returns dict v i vmax (DUT voltage and
# current averaged 70-90 ns after the pulse reaches the DUT, peak voltage).
proc ::sp::clamp::tlp_point {dir corner view k v tmax} {
    set temp [dict get [::sp::corners::get $corner] temp]
    set td 10e-9
    set t0 [expr {$td + 70e-9}]
    set t1 [expr {$td + 90e-9}]
    set l [list "* TLP of the clamp alone, $v V, corner $corner, $temp C, view $view" \
        [::sp::clamp::kit_lines $corner] \
        ".include [::sp::clamp::netlist $view]" \
        ".temp $temp" \
        "Vt$k s$k 0 PULSE(0 $v 0 10n 10n 90n 1)" \
        "Rs$k s$k a$k 50" \
        "T$k a$k 0 b$k 0 Z0=50 TD=$td" \
        "Vs$k b$k d$k 0" \
        [::sp::ports::inst Xc$k clamp clamp [list VDD d$k VSS 0]] \
        ".control" "tran 0.1n 150n 0 $tmax" \
        "meas tran v$k avg v(d$k) from=$t0 to=$t1" \
        "meas tran i$k avg i(vs$k) from=$t0 to=$t1" \
        "meas tran vmax$k max v(d$k)" \
        "echo RESULT v \$&v$k >> tlp_$k.rows" "echo RESULT i \$&i$k >> tlp_$k.rows" \
        "echo RESULT vmax \$&vmax$k >> tlp_$k.rows" \
        ".endc" ".end"]
    return [::sp::sim::run $dir tlp_$k [join $l \n]\n]
}

proc ::sp::bench::clamp_tlp {d corner view form} {
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::sim::rundir [::sp::clamp::dir tlp $view $corner]]
    if {$form eq "long"} {
        set amps {}
        for {set v 4} {$v <= 120} {incr v 4} { lappend amps $v }
        set tmax 0.05n
    } else {
        set amps {5 10 20 40 60 80 100 120}
        set tmax 0.1n
    }
    set rows [list "# TLP I-V of the clamp alone, corner $corner, $temp C, view $view; 100 ns, 10 ns rise, average 70-90 ns" \
        "v_tlp_V\tv_dut_V\ti_dut_A\tv_dut_max_V"]
    set k 0
    foreach v $amps {
        incr k
        set r [::sp::clamp::tlp_point $dir $corner $view $k $v $tmax]
        lappend rows [format "%g\t%.4f\t%.5f\t%.4f" $v [dict get $r v] [dict get $r i] [dict get $r vmax]]
    }
    ::sp::sim::write_atomic $dir/tlp_iv.tsv [join $rows \n]\n
    if {$form eq "long"} {
        ::sp::python post/clamp_plot.py tlp $dir/tlp_iv.tsv $dir/tlp_iv.png \
            "TLP I-V of the clamp (100 ns, 70-90 ns average), corner $corner, $temp C"
    }
    return {}
}
