# clamp/bench/tlp.tcl -- TLP of the clamp alone (issue 4, bench 2).
#
# Each point: pulse source (10 ns rise, 100 ns at full amplitude minus the
# edges: PULSE 0 -> V, rise 10 ns, flat 90 ns, fall 10 ns) with 50 ohm source
# resistance, a lossless 50 ohm transmission line (ngspice T element, 10 ns),
# then the clamp between VDD and VSS (unpowered, VSS grounded).  The matched
# source absorbs the DUT's reflection, as a TLP's attenuator does.  Quasi-
# static I-V: DUT voltage and current averaged from 70 to 90 ns after the
# pulse reaches the DUT.  One circuit per amplitude, all in one transient.
# No spec row: the I-V goes to build/clamp/tlp_<view>_<corner>/tlp_iv.tsv and
# a PNG (long form); the bench returns no results row.
# short form: 8 amplitudes, 0.5 ns max step.  long form: 30 amplitudes, 0.1 ns.

namespace eval ::sp::clamp {}

proc ::sp::bench::clamp_tlp {d corner view form} {
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::sim::rundir [::sp::clamp::dir tlp $view $corner]]
    if {$form eq "long"} {
        set amps {}
        for {set v 4} {$v <= 120} {incr v 4} { lappend amps $v }
        set tmax 0.1n
    } else {
        set amps {5 10 20 40 60 80 100 120}
        set tmax 0.5n
    }
    set td 10e-9
    set l [list "* TLP of the clamp alone, corner $corner, $temp C, view $view[::sp::clamp::tag]" \
        [::sp::clamp::kit_lines $corner] \
        ".include [::sp::clamp::netlist $view]" \
        ".temp $temp"]
    set i 0
    foreach v $amps {
        incr i
        lappend l "Vt$i s$i 0 PULSE(0 $v 0 10n 10n 90n 1)" \
            "Rs$i s$i a$i 50" \
            "T$i a$i 0 b$i 0 Z0=50 TD=$td" \
            "Vs$i b$i d$i 0" \
            "Xc$i d$i 0 clamp"
    }
    set t0 [expr {$td + 70e-9}]
    set t1 [expr {$td + 90e-9}]
    lappend l ".control" "tran 0.1n 150n 0 $tmax"
    for {set k 1} {$k <= $i} {incr k} {
        lappend l "meas tran v$k avg v(d$k) from=$t0 to=$t1" \
            "meas tran i$k avg i(vs$k) from=$t0 to=$t1" \
            "meas tran vmax$k max v(d$k)" \
            "echo RESULT v$k \$&v$k >> tlp.rows" "echo RESULT i$k \$&i$k >> tlp.rows" "echo RESULT vmax$k \$&vmax$k >> tlp.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir tlp [join $l \n]\n]
    set rows [list "# TLP I-V of the clamp alone, corner $corner, $temp C, view $view[::sp::clamp::tag]; 100 ns, 10 ns rise, average 70-90 ns" \
        "v_tlp_V\tv_dut_V\ti_dut_A\tv_dut_max_V"]
    set k 0
    foreach v $amps {
        incr k
        lappend rows [format "%g\t%.4f\t%.5f\t%.4f" $v [dict get $r v$k] [dict get $r i$k] [dict get $r vmax$k]]
    }
    ::sp::sim::write_atomic $dir/tlp_iv.tsv [join $rows \n]\n
    if {$form eq "long"} {
        ::sp::python post/clamp_plot.py tlp $dir/tlp_iv.tsv $dir/tlp_iv.png \
            "TLP I-V of the clamp (100 ns, 70-90 ns average), corner $corner, $temp C[::sp::clamp::tag]"
    }
    return {}
}
