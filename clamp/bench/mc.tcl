# clamp/bench/mc.tcl -- fixed-seed Monte Carlo of the clamp (issue 4).
#
# Kit statistical sections (lib/corners.tcl 'mc': mos_tt_stat, res_typ_stat,
# cap_typ_stat, dio_tt) at 27 C: global process spread of the hv MOS, rhigh
# sheet resistance and MIM area capacitance, i.e. of the trigger's tau and
# the inverters' thresholds.  One deck: per sample (ngspice mc_source after
# 'setseed SEED'), one transient of the +2 kV HBM on the protected DC pad
# (trigger: peak pad voltage, clamp on-time) and one of the 10 us supply ramp
# (false trigger: peak clamp current).  Both circuits see the same sample.
# Results: the worst sample of hbm_peak (block dcpad_mc) and of clamp_ftrig
# (block clamp_mc) at corner tt.  Spread (mean, sigma, min, max) and every
# sample go to build/clamp/mc_<view>_tt/mc_report.tsv and mc_samples.tsv.
# The 1 ms ramp is left out of the MC: its peak is displacement current,
# ~100x below the 10 us ramp's.
# short form: 8 samples.  long form: 40 samples.  Seed fixed: 4242.

namespace eval ::sp::clamp { variable MC_SEED 4242 }

proc ::sp::bench::clamp_mc {d corner view form} {
    if {$corner ne "tt"} {
        return -code error -errorcode {STACKPAD INPUT} \
            "clamp_mc: Monte Carlo runs around the typical corner only (use -corners tt)"
    }
    set temp 27
    set n [expr {$form eq "long" ? 40 : 8}]
    set dir [::sp::sim::rundir [::sp::clamp::dir mc $view $corner]]
    set l [list "* clamp Monte Carlo ($n samples, seed $::sp::clamp::MC_SEED), 27 C, view $view[::sp::clamp::tag]" \
        [::sp::clamp::mc_lines] \
        ".lib [::sp::root]/models/padcell.lib esd" \
        ".include [::sp::clamp::netlist $view]" \
        ".include [::sp::root]/clamp/dcpad.spice" \
        ".temp $temp" ".option method=gear abstol=1e-10 vntol=1e-5" \
        [::sp::clamp::hbm_lines dp dcpad 1] \
        [::sp::clamp::ramp_lines r 10e-6 15e-6] \
        ".control" "setseed $::sp::clamp::MC_SEED" "save all"]
    for {set k 1} {$k <= $n} {incr k} {
        lappend l "mc_source" \
            "tran 0.1n 1.2u 0 0.5n uic" \
            "meas tran vpk max v(pad_dp)" \
            "meas tran gpk max v(xcl_dp.g)" \
            "meas tran ton when v(xcl_dp.g)=$::sp::clamp::VGON fall=LAST" \
            "echo RESULT vpk_$k \$&vpk >> mc.rows" "echo RESULT ton_$k \$&ton >> mc.rows" \
            "tran 5n 25u 0 5n" \
            "let icl = -i(vdd_r)" \
            "meas tran ipk max icl" \
            "meas tran gpkr max v(xcl_r.g)" \
            "echo RESULT ipk_$k \$&ipk >> mc.rows" "echo RESULT gpkr_$k \$&gpkr >> mc.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir mc [join $l \n]\n]

    set samples [list "sample\thbm_peak_V\tton_s\tftrig_uA\tgate_peak_ramp_V"]
    set figs [dict create vpk {} ton {} ipk {}]
    for {set k 1} {$k <= $n} {incr k} {
        foreach f {vpk ton ipk gpkr} {
            if {![dict exists $r ${f}_$k]} {
                return -code error "clamp_mc: sample $k has no '$f' (see $dir/mc.log)"
            }
        }
        set ipk [expr {[dict get $r ipk_$k]*1e6}]
        dict lappend figs vpk [dict get $r vpk_$k]
        dict lappend figs ton [dict get $r ton_$k]
        dict lappend figs ipk $ipk
        lappend samples [format "%d\t%.4f\t%.4g\t%.4f\t%.4g" $k [dict get $r vpk_$k] [dict get $r ton_$k] $ipk [dict get $r gpkr_$k]]
    }
    ::sp::sim::write_atomic $dir/mc_samples.tsv [join $samples \n]\n
    set rep {}
    foreach {f unit what} {vpk V "hbm_peak, protected DC pad, +2 kV" ton s "clamp on-time under +2 kV HBM" ipk uA "clamp_ftrig, 10 us ramp"} {
        set xs [dict get $figs $f]
        set m [expr {[::tcl::mathop::+ {*}$xs]/double([llength $xs])}]
        set s 0.0
        foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
        set s [expr {[llength $xs] > 1 ? sqrt($s/([llength $xs]-1)) : 0.0}]
        lappend rep [list ${f}_mean $m $unit "$what: mean of $n"] \
            [list ${f}_sigma $s $unit "$what: sample standard deviation"] \
            [list ${f}_min [::tcl::mathfunc::min {*}$xs] $unit "$what: min"] \
            [list ${f}_max [::tcl::mathfunc::max {*}$xs] $unit "$what: max"]
    }
    ::sp::clamp::report $dir/mc_report.tsv \
        "clamp Monte Carlo, $n samples, seed $::sp::clamp::MC_SEED, [join $::sp::corners::mc /], 27 C, view $view[::sp::clamp::tag]" $rep
    return [list \
        [list dcpad_mc[::sp::clamp::tag] $view $corner $temp hbm_peak [::tcl::mathfunc::max {*}[dict get $figs vpk]]] \
        [list clamp_mc[::sp::clamp::tag] $view $corner $temp clamp_ftrig [::tcl::mathfunc::max {*}[dict get $figs ipk]]]]
}
