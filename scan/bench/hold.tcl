# scan/bench/hold.tcl -- hold margin of the register's flip-flop against clock
# skew along the data direction (issue 7, docs/mux-review.md; a report, no
# spec row).
#
# Bench: four sp_dff in a chain; flip-flop i gets the clock delayed by
# i x delta (the receiving flip-flop clocked late: the hold-critical case;
# the layout brings the clock in from the scan-out end, so the real skew has
# the other sign).  Ideal pulse clock, 100 ns period, 1 ns edges; a data
# pattern 1 1 0 1 0 0 at the first D.  delta swept 0 .. 3 ns; the margin is
# the largest delta for which the chain still delivers the pattern.  The
# kit's own models; time step at most 0.1 ns (below).
# Report <build>/report/scan/hold_<view>_<corner>.tsv (schematic view only).

proc ::sp::bench::scan_hold {d corner view form} {
    if {$view ne "schematic"} { return -code error "scan_hold: schematic view only" }
    lassign [::sp::scan::hold_sweep $corner [::sp::sim::rundir [file join [::sp::scan::dir] hold_$corner]]] margin rep
    ::sp::scan::report hold_${view}_$corner.tsv $rep
    return {}
}

# The hold sweep at corner in folder dir over deltas (ns, ascending):
# {margin report_lines}, margin the largest delta with every smaller delta
# passing (-1: none).  mc =
# {seed}: a mismatch sample (issue 24): the corner's mismatch sections, one
# mc_source after setseed in each delta's deck (the same draw in every
# deck: the same seed and circuit).
proc ::sp::scan::hold_sweep {corner dir {mc {}} {deltas {0 0.25 0.5 0.75 1.0 1.5 2.0 3.0}}} {
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set rep [list "# flip-flop hold margin against clock skew (receiver late by delta per stage), corner $corner ([dict get $c mos][expr {[llength $mc] ? "_mismatch, seed [lindex $mc 0]" : ""}], $temp C)" \
        "delta_ns\tpattern_out\tpass"]
    set margin -1
    set failed 0
    foreach dl $deltas {
        set name h[string map {. p} $dl]
        set l [list "* sp_dff chain, skew $dl ns per stage, corner $corner" \
            {*}[expr {[llength $mc] ? [::sp::corners::mc_sections mismatch $corner] : [list [::sp::corners::spice $corner]]}] \
            ".include [file join [::sp::root] scan scan.spice]" \
            ".temp $temp" ".option reltol=3e-3" \
            "Vdd vdd 0 3.3" \
            "vd d0 0 pwl(0 0 110n 0 112n 3.3 310n 3.3 312n 0 410n 0 412n 3.3 510n 3.3 512n 0)"]
        for {set i 0} {$i < 4} {incr i} {
            lappend l "vc$i c$i 0 pulse(0 3.3 [expr {50+$i*$dl}]n 1n 1n 49n 100n)" \
                "X$i d$i d[expr {$i+1}] c$i vdd 0 sp_dff"
        }
        # largest time step 0.1 ns, a tenth of the 1 ns edges: a step across a
        # whole edge can fail Newton, ngspice retries from the failed iterate,
        # the OSDI PSP (no junction voltage limiting) runs away to NaN and the
        # step collapses ("Timestep too small", docs/mux-review.md, issue 21);
        # in a skew sweep (0..3 ns by 0.1 ns, tt ss ff: 93 decks) 3 failed with
        # 1 ns, 1 with 0.2 ns, none with 0.1 ns
        lappend l ".control" {*}[expr {[llength $mc] ? [list "setseed [lindex $mc 0]" "mc_source"] : {}}] "tran 0.1n 1.2u 0 0.1n"
        foreach k {1 2 3 4 5 6} {
            set tm [expr {(50+100*($k+3)+80)*1e-9}]
            lappend l "meas tran o$k find v(d4) at=$tm" "echo RESULT o$k \$&o$k >> $name.rows"
        }
        lappend l ".endc" ".end"
        set r [::sp::sim::run $dir $name [join $l \n]]
        set bits [join [lmap k {1 2 3 4 5 6} {expr {[dict get $r o$k] > 1.65 ? 1 : 0}}] {}]
        set ok [expr {$bits eq "110100"}]
        lappend rep "$dl\t$bits\t[expr {$ok ? {yes} : {no}}]"
        if {!$ok} { set failed 1 }
        if {$ok && !$failed} { set margin $dl }
    }
    lappend rep "# hold margin: [expr {$margin < 0 ? {none} : "$margin ns"}] (largest delta with every smaller delta passing)"
    return [list $margin $rep]
}
