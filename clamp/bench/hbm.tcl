# clamp/bench/hbm.tcl -- 2 kV HBM through the real clamp path (issue 4, bench 1).
#
# Four zaps:
#   dcpad +2 kV : pad -> p+/n-well diode -> VDD bus -> clamp -> VSS bus -> ground
#   dcpad -2 kV : ground (VSS) -> n+/p-sub diode -> pad
#   stack +/-2 kV: the RF pad: pad -> the stack d (RET on the VDD bus) -> clamp;
#                 the stack's tubs without breakdown, as its HBM row has them
#                 (issue 43: the breakdown that gives the higher peak)
# VDD and VSS unpowered: VSS is the grounded return, VDD floats.  HBM network
# the one network ::sp::hbm (lib/hbm.tcl), from 0 V everywhere (uic).  Bus metal 0.2 ohm
# each way (wire estimate, lib.tcl).
#
# Results: hbm_peak (V) of the protected DC pad = worst of both polarities
# (block dcpad).  The stack pad's figures and the clamp's on-time against the
# HBM decay go to the report build/clamp/hbm_<view>_<corner>/hbm_report.tsv
# (they have no spec row of their own; the stack pad case is reported, not
# checked).
# One deck per zap (hbm_dp, hbm_dn, hbm_sp, hbm_sn).
# short form: 1.2 us, 0.5 ns max step.  long form: 3 us, 0.1 ns max step, plus
# a PNG of the positive dcpad zap.  Both forms write that zap's waveform
# (hbm_dp.txt: pad, VDD at the clamp, clamp current, zap current; the long
# form adds the clamp's gate and RC node).  A deck whose step collapses is rerun with
# a smaller max step (the report names the step used).

# view extracted: the clamp's extracted view (clamp/bench/_layout.tcl), the
# DC pad's (<build>/dcpad/layout/dcpad.ext.spice of 'stackpad dcpad_layout',
# issue 50; on view central too) and the RF pad's stack in its extracted
# view (::sp::layout::pex; issue 31 item 3: the 4x4 zapped to VSS with RET
# on VDD through the extracted clamp, the current of every tub beside the
# clamp's).  The buses between them stay
# the bench's RBUS each way (the central block's drawn path outside the
# stack's string measures 0.27 ohm in all, docs/layout.md).
# view central: the central block's extracted view (::sp::cllay::
# central_pex) on both paths: the DC pad's zaps through its clamp face (the
# 4x4 there with its PAD open), the RF pad's zaps into the block's stack
# face itself, its own wiring between the 4x4 and the clamp (in place of
# the bench's RBUS each way), RET (the block's VDD pin) floating, SUB (the
# substrate and rings, on the clamp's VSS bus at its right end) the ground
# as the stack's SUB is on the extracted view; no clamp current of its own
# (icl_sp, icl_sn are not reported), the gate inside it.
proc ::sp::bench::clamp_hbm {d corner view form} {
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::sim::rundir [::sp::clamp::dir hbm $view $corner]]
    set sname [dict get $d name]
    # max steps tried in turn: a clamp that times out during the zap lets the
    # rail run into the drain-junction avalanche, where a step size occasionally collapses
    # ("timestep too small"); a smaller max step then gets through.
    lassign [expr {$form eq "long" ? {3e-6 {0.1n 0.05n 0.02n}} : {1.2e-6 {0.5n 0.2n 0.1n 0.05n}}}] tstop tmaxes
    set head [list "* 2 kV HBM, clamp path, corner $corner, $temp C, view $view" \
        [::sp::clamp::kit_lines $corner] \
        ".lib [::sp::root]/models/padcell.lib esd" \
        ".lib [::sp::root]/models/stackpad.lib esd" \
        {*}[lsort -unique [list ".include [::sp::clamp::netlist $view esd]" ".include [::sp::stack_netlist $d $view]"]] \
        ".include [::sp::clamp::dcpad_netlist $view]" \
        ".temp $temp" \
        "* gear and looser abstol/vntol (amperes flow here): the trapezoidal rule rings" \
        "* where a rail runs into the drain-junction avalanche" \
        ".option method=gear abstol=1e-10 vntol=1e-5"]
    # one deck per zap: a circuit that fails to converge cannot spoil the others
    set zaps {dp dcpad 1 dn dcpad -1 sp stack 1 sn stack -1}
    set r [dict create]
    set steps {}
    foreach {t kind pol} $zaps {
        # the stack pad of view central is the block itself: its clamp's
        # gate inside it, no clamp current of its own (::sp::clamp::hbm_lines)
        set inblock [expr {$kind eq "stack" && $view eq "central"}]
        set gate [expr {$inblock ? "xstk_$t.cl_g" : ""}]
        # the stack's tubs: without breakdown (the bound of its HBM row,
        # issue 43) and, only where that zap does not run at any max step
        # (a clamp that lets the pad run past 18 V, where the p+/n-well
        # junctions' own breakdown stops the step), the kit's
        # dsub_2kv_mod; the report says which (tubs_bound_<zap>, 1 or 0)
        foreach basis [expr {$kind eq "stack" ? {bound kit} : {-}}] {
        foreach tmax $tmaxes {
            set lines $head
            lappend lines [::sp::clamp::hbm_lines $t $kind $pol $sname $view] ".control"
            # issue 14 item 4: the current of every tub (n-well/p-sub)
            # junction of the stack (RET on VDD, SUB = VSS)
            set tubs [expr {$kind eq "stack" ? [::sp::clamp::tub_vecs $d $t $view] : {}}]
            if {[llength $tubs]} { lappend lines "save all [join [dict values $tubs]]" }
            # the stack's tubs as the stack's HBM row has them (issue 43):
            # without breakdown, the bound that gives the higher peak
            # (::sp::stackb::tub_nobv, stack/bench/hbm.tcl)
            if {$basis eq "bound"} { lappend lines [::sp::stackb::tub_nobv] }
            lappend lines "tran 0.1n $tstop 0 $tmax uic" [::sp::clamp::hbm_meas $t $pol $tstop $gate [expr {!$inblock}]]
            if {$kind eq "stack"} {
                # where the current flows: the zap's into the pad, beside the
                # clamp's (the strings' out of RET: icl) and the tubs'
                lappend lines "let izap = abs(i(vhbm_$t))" "meas tran m_izap max izap" \
                    "echo RESULT izap_$t \$&m_izap >> hbm_$t.rows"
            } else {
                # issue 50 item 3: what the DC pad's peak is. The pad's peak
                # and the zap current then, the zap current's peak and the pad
                # then (each time: the first crossing of 99.99 % of the peak)
                lappend lines "let izap = abs(i(vhbm_$t))" "meas tran m_izap max izap" \
                    "let izh = m_izap*0.9999" "meas tran m_tizpk when izap=\$&izh cross=1" \
                    "meas tran m_vatipk find v(pad_$t) at=\$&m_tizpk" \
                    "let vph = m_vpk_$t*0.9999" "meas tran m_tvpk when v(pad_$t)=\$&vph cross=1" \
                    "meas tran m_izatvpk find izap at=\$&m_tvpk" \
                    "echo RESULT izap_$t \$&m_izap >> hbm_$t.rows" "echo RESULT tizpk_$t \$&m_tizpk >> hbm_$t.rows" \
                    "echo RESULT vatipk_$t \$&m_vatipk >> hbm_$t.rows" "echo RESULT tvpk_$t \$&m_tvpk >> hbm_$t.rows" \
                    "echo RESULT izatvpk_$t \$&m_izatvpk >> hbm_$t.rows"
            }
            dict for {dn vec} $tubs {
                lappend lines "let itub = abs($vec)" "meas tran m_itub max itub" \
                    "echo RESULT itub_${t}_$dn \$&m_itub >> hbm_$t.rows"
            }
            if {$pol > 0} { lappend lines [::sp::clamp::ton_meas $t $gate] }
            # the DC pad's +2 kV waveform (both forms; the DC pad's
            # datasheet plots it with both peaks): pad, VDD at the clamp,
            # clamp current, zap current; the long form adds the clamp's
            # gate and RC node
            if {$t eq "dp"} {
                lappend lines "wrdata $dir/hbm_dp.txt v(pad_dp) v(vdd_dp) i(vic_dp) i(vhbm_dp)[expr {$form eq "long" ? " v(xcl_dp.g) v(xcl_dp.x)" : ""}]"
            }
            lappend lines ".endc" ".end"
            if {![catch {::sp::sim::run $dir hbm_$t [join $lines \n]\n} rt]} break
            set rt [list ERROR $rt]
            # the runner fails a collapsed step ("Timestep too small"): only
            # that failure is retried with a smaller max step
            if {![string match "*Timestep too small*" [lindex $rt 1]]} break
        }
        if {[lindex $rt 0] ne "ERROR" || ![string match "*Timestep too small*" [lindex $rt 1]]} break
        }
        if {$kind eq "stack"} { dict set rt tubs_bound_$t [expr {$basis eq "bound" ? 1 : 0}] }
        if {[lindex $rt 0] eq "ERROR"} {
            return -code error "clamp_hbm: zap $t ($kind) failed (max step $tmax of $tmaxes): [lindex $rt 1]"
        }
        set r [dict merge $r $rt]
        lappend steps $t $tmax
    }

    set tau_hbm [expr {1500*100e-12}]
    set pos [dict get $r vpk_dp]
    set neg [expr {-[dict get $r vpk_dn]}]
    set peak [expr {max($pos, $neg)}]
    set rep {}
    foreach {t kind pol} $zaps {
        set what "$kind [expr {$pol > 0 ? {+2} : {-2}}] kV"
        lappend rep [list vpk_$t [dict get $r vpk_$t] V "$what: peak pad voltage"]
        lappend rep [list vdd_$t [dict get $r vdd_$t] V "$what: peak of the floating VDD rail at the clamp"]
        lappend rep [list vddend_$t [dict get $r vddend_$t] V "$what: VDD rail at the end of the transient"]
        if {[dict exists $r icl_$t]} {
            lappend rep [list icl_$t [dict get $r icl_$t] A "$what: peak clamp current"]
        }
        if {$pol > 0} {
            set ton [dict get $r ton_$t]
            lappend rep [list ton_$t $ton s "$what: clamp on-time = last fall of the gate through $::sp::clamp::VGON V (zap at t = 0)"]
            lappend rep [list ton_ratio_$t [expr {$ton/$tau_hbm}] - "$what: on-time / HBM decay (150 ns)"]
        }
    }
    foreach t {dp dn} {
        set what "dcpad [expr {$t eq {dp} ? {+2} : {-2}}] kV"
        lappend rep [list tvpk_$t [dict get $r tvpk_$t] s "$what: time of the pad's peak (zap at t = 0; its first 99.99 %)"] \
            [list izatvpk_$t [dict get $r izatvpk_$t] A "$what: zap current at the pad's peak"] \
            [list izap_$t [dict get $r izap_$t] A "$what: peak zap current"] \
            [list tizpk_$t [dict get $r tizpk_$t] s "$what: time of the zap current's peak"] \
            [list vatipk_$t [dict get $r vatipk_$t] V "$what: pad voltage at the zap current's peak"]
    }
    foreach t {sp sn} {
        set what "stack [expr {$t eq {sp} ? {+2} : {-2}}] kV (RET on VDD, SUB = VSS)"
        lappend rep [list izap_$t [dict get $r izap_$t] A "$what: peak zap current into the pad"]
        lappend rep [list tubs_bound_$t [dict get $r tubs_bound_$t] - "$what: 1 = the stack's tubs without breakdown (its HBM row's bound, issue 43), 0 = that zap did not run at any max step and the figures are with the kit's dsub_2kv_mod"]
        foreach k [lsort [dict keys $r itub_${t}_*]] {
            lappend rep [list $k [dict get $r $k] A "$what: peak |I| of tub junction [string range $k 8 end]"]
        }
    }
    lappend rep [list hbm_peak_dcpad $peak V "protected DC pad, worst polarity (spec row hbm_peak, limit 11.2 V)"]
    lappend rep [list hbm_peak_stack [expr {max([dict get $r vpk_sp], -[dict get $r vpk_sn])}] V \
        "RF pad with stack $sname, RET on VDD, through the clamp (reported, not a spec row)"]
    lappend rep [list max_step [join $steps ,] s "transient max step used per zap"]
    ::sp::clamp::report $dir/hbm_report.tsv \
        "2 kV HBM, corner $corner, $temp C, view $view, stack $sname, form $form; the zap path has a bus of $::sp::clamp::RBUS ohm in each rail between the pad and the clamp (a wire estimate, clamp/bench/lib.tcl RBUS; not on view central)" $rep
    if {$form eq "long"} {
        ::sp::python post/clamp_plot.py hbm $dir/hbm_dp.txt $dir/hbm_dp.png \
            "2 kV HBM on the protected DC pad, corner $corner, $temp C"
    }
    return [list [list dcpad $view $corner $temp hbm_peak $peak]]
}
