# scan/bench/hold.tcl -- hold and setup margins of the register's flip-flop
# against clock skew along the data direction (issues 7 and 24,
# docs/mux-review.md; reports, no spec row).
#
# Bench: four sp_dff in a chain; flip-flop i gets the clock shifted by
# i x delta.  A data pattern 1 1 0 1 0 0 at the first D (changing T/10
# after a falling edge, as in the pattern test); the output of the fourth
# is read 0.95 T after each of its rising edges.  The kit's own models;
# largest time step a tenth of an edge (below).
#   hold:  period 100 ns, 1 ns edges, the receiving flip-flop clocked LATE
#          by delta per stage (the hold-critical case; the layout brings the
#          clock in from the scan-out end, so on silicon the skew has the
#          other sign).  delta swept 0 .. 3 ns.
#   setup: period 10 ns (100 MHz, the fastest scan clock of the pattern
#          test), edges T/50 = 0.2 ns (the pattern test's), the receiving
#          flip-flop clocked EARLY by delta per stage: a stage passes while
#          clock-to-Q plus setup fits into T - delta.  delta swept 0 .. 9.5 ns.
# The margin is the largest delta for which the chain still delivers the
# pattern with every smaller delta passing.
# Reports <build>/report/scan/hold_<view>_<corner>.tsv and
# setup_<view>_<corner>.tsv (schematic view only).

namespace eval ::sp::scan {
    # kind -> period (s), edge (s), skew sign, deltas of the nominal sweep (ns)
    variable CHAIN {
        hold  {period 100e-9 edge 1e-9   sign 1  deltas {0 0.25 0.5 0.75 1.0 1.5 2.0 3.0}}
        setup {period 10e-9  edge 0.2e-9 sign -1 deltas {0 2 4 5 6 6.5 7 7.5 8 8.5 9 9.5}}
    }
}

proc ::sp::bench::scan_hold {d corner view form} {
    if {$view ne "schematic"} { return -code error "scan_hold: schematic view only" }
    lassign [::sp::scan::chain_sweep hold $corner [::sp::sim::rundir [file join [::sp::scan::dir] hold_$corner]]] margin rep
    ::sp::scan::report hold_${view}_$corner.tsv $rep
    return {}
}

proc ::sp::bench::scan_setup {d corner view form} {
    if {$view ne "schematic"} { return -code error "scan_setup: schematic view only" }
    lassign [::sp::scan::chain_sweep setup $corner [::sp::sim::rundir [file join [::sp::scan::dir] setup_$corner]]] margin rep
    ::sp::scan::report setup_${view}_$corner.tsv $rep
    return {}
}

# The sweep of kind (hold, setup) at corner in folder dir over deltas (ns,
# ascending; default the kind's nominal sweep): {margin report_lines},
# margin the largest delta with every smaller delta passing (-1: none).
# mc = {seed}: a mismatch sample (issue 24): the corner's mismatch
# sections, one mc_source after setseed in each delta's deck (the same draw
# in every deck: the same seed and circuit).
proc ::sp::scan::chain_sweep {kind corner dir {mc {}} {deltas {}}} {
    variable CHAIN
    if {![dict exists $CHAIN $kind]} {
        return -code error -errorcode {STACKPAD INPUT} "chain sweep: kind '$kind' (allowed: [join [dict keys $CHAIN] {, }])"
    }
    set k [dict get $CHAIN $kind]
    if {![llength $deltas]} { set deltas [dict get $k deltas] }
    foreach dl $deltas {
        if {![string is double -strict $dl] || $dl < 0} {
            return -code error -errorcode {STACKPAD INPUT} "chain sweep: delta '$dl' (allowed: a number of ns >= 0)"
        }
    }
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set T [dict get $k period]
    set tr [dict get $k edge]
    set tn [expr {$T*1e9}]
    set rep [list "# flip-flop $kind margin against clock skew (receiver [expr {[dict get $k sign] > 0 ? {late} : {early}}] by delta per stage), period [format %g $tn] ns, edges [format %g [expr {$tr*1e9}]] ns, corner $corner ([dict get $c mos][expr {[llength $mc] ? "_mismatch, seed [lindex $mc 0]" : ""}], $temp C)" \
        "delta_ns\tpattern_out\tpass"]
    set margin -1
    set failed 0
    foreach dl $deltas {
        set s [expr {[dict get $k sign]*$dl*1e-9}]
        # every clock starts at or after T/2
        set off [expr {3*max(0.0, -$s)}]
        set name [string index $kind 0][string map {. p} $dl]
        set d0 {}
        foreach {tc v0 v1} {1.1 0 3.3 3.1 3.3 0 4.1 0 3.3 5.1 3.3 0} {
            lappend d0 [format "%.6g %g %.6g %g" [expr {$off+$tc*$T}] $v0 [expr {$off+$tc*$T+$T/50}] $v1]
        }
        set l [list "* sp_dff chain, $kind sweep, receiver [expr {[dict get $k sign] > 0 ? {late} : {early}}] by $dl ns per stage, period [format %g $tn] ns, corner $corner" \
            {*}[expr {[llength $mc] ? [::sp::corners::mc_sections mismatch $corner] : [list [::sp::corners::spice $corner]]}] \
            ".include [file join [::sp::root] scan scan.spice]" \
            ".temp $temp" ".option reltol=3e-3" \
            "Vdd vdd 0 3.3" \
            "vd d0 0 pwl(0 0 [join $d0 { }])"]
        for {set i 0} {$i < 4} {incr i} {
            lappend l [format "vc%d c%d 0 pulse(0 3.3 %.6g %.6g %.6g %.6g %.6g)" $i $i \
                [expr {$off+$T/2+$i*$s}] $tr $tr [expr {$T/2-$tr}] $T] \
                "X$i d$i d[expr {$i+1}] c$i vdd 0 sp_dff"
        }
        # largest time step a tenth of an edge: a step across a whole edge
        # can fail Newton, ngspice retries from the failed iterate, the OSDI
        # PSP (no junction voltage limiting) runs away to NaN and the step
        # collapses ("Timestep too small", docs/mux-review.md, issue 21); in
        # a hold sweep (0..3 ns by 0.1 ns, tt ss ff: 93 decks) 3 failed with
        # 1 ns, 1 with 0.2 ns, none with 0.1 ns
        set tstop [expr {$off+$T/2+3*$s+10.5*$T}]
        lappend l ".control" {*}[expr {[llength $mc] ? [list "setseed [lindex $mc 0]" "mc_source"] : {}}] \
            [format "tran %.4g %.6g 0 %.4g" [expr {$tr/10}] $tstop [expr {$tr/10}]]
        foreach b {1 2 3 4 5 6} {
            # bit b enters the first flip-flop at its edge b and leaves the
            # fourth at that one's edge b+3
            set tm [expr {$off+$T/2+($b+3)*$T+3*$s+0.95*$T}]
            lappend l [format "meas tran o%d find v(d4) at=%.6g" $b $tm] "echo RESULT o$b \$&o$b >> $name.rows"
        }
        lappend l ".endc" ".end"
        set r [::sp::sim::run $dir $name [join $l \n]]
        set bits [join [lmap b {1 2 3 4 5 6} {expr {[dict get $r o$b] > 1.65 ? 1 : 0}}] {}]
        set ok [expr {$bits eq "110100"}]
        lappend rep "$dl\t$bits\t[expr {$ok ? {yes} : {no}}]"
        if {!$ok} { set failed 1 }
        if {$ok && !$failed} { set margin $dl }
    }
    lappend rep "# $kind margin: [expr {$margin < 0 ? {none} : "$margin ns"}] (largest delta with every smaller delta passing)"
    return [list $margin $rep]
}
