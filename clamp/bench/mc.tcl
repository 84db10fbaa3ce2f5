# clamp/bench/mc.tcl -- fixed-seed Monte Carlo of the clamp (issues 4, 24).
#
# Kinds (::sp::corners::mc_sections): stat, the kit's global process
# statistics (mos_tt_stat, res_typ_stat, cap_typ_stat: the kit has them at
# tt only), and mismatch, the kit's device mismatch at the corner
# (mos_<c>_mismatch, res_<r>_mismatch, cap_<c>_mismatch: per-device Gaussian
# threshold, mobility, W and L of the hv MOS, sheet resistance and width of
# the resistors, area of the MIM capacitors).  The kit has no section with
# both, so tt runs the two apart; ss and ff run mismatch.  Each kind has its
# own fixed seed (MC_SEEDS).  Temperature: the corner's (tt 27, ss 125, ff
# -40 C).
# Per sample (ngspice mc_source after 'setseed SEED'; mc_run): the +2 kV
# and the -2 kV HBM on the protected DC pad (peak |V(pad)| of each, the
# clamp's on-time of the positive zap: its gate's last fall through VGON),
# the 10 us and the 1 ms supply ramps (false trigger: peak clamp current of
# each, displacement included).
# Rows: the worst sample of hbm_peak (block dcpad_mc) and of clamp_ftrig
# (block clamp_mc) at the corner, over its kinds.  Yield (issue 24): every
# sample is judged against the rows' limits of spec/spec.tsv
# (::sp::clamp::mc_verdict); the bound is every sample passing, and
# mc_yield.tsv names each sample that does not (kind, seed, index) and gives
# the yield with its one-sided 95 % lower confidence bound (yield_low).
# Spread (mean, sigma, min, max) per kind and figure: mc_report.tsv; every
# sample: mc_samples.tsv (build/clamp/mc_<view>_<corner>/).
# short form: 8 samples per kind.  long form: 40.

namespace eval ::sp::clamp {
    variable MC_SEED 4242
    # kind_corner -> seed
    variable MC_SEEDS {stat_tt 4242 mismatch_tt 4343 mismatch_ss 4444 mismatch_ff 4545}
    variable MC_N {short 8 long 40}
}

# The Monte Carlo kinds run at a corner (::sp::corners::mc_kinds).
proc ::sp::clamp::mc_kinds {corner} { ::sp::corners::mc_kinds $corner }

# The yield verdict of a Monte Carlo: samples is a list of dicts (kind seed
# k and the figures), limits a dict figure -> {op value} (op <= or >=).
# Returns {bad text}: bad the list of {kind seed k figure value} that do not
# meet their limit, text one line per such sample; a sample without a figure
# or with one that is not a number is an error naming it.  Judged unrounded.
proc ::sp::clamp::mc_verdict {samples limits} {
    set bad {}
    set lines {}
    if {![llength $samples]} { return -code error "Monte Carlo verdict: no sample" }
    foreach s $samples {
        foreach k {kind seed k} {
            if {![dict exists $s $k]} { return -code error "Monte Carlo verdict: a sample without '$k': $s" }
        }
        dict for {fig lim} $limits {
            lassign $lim op v
            if {![dict exists $s $fig] || ![string is double -strict [dict get $s $fig]] || [dict get $s $fig] != [dict get $s $fig]} {
                return -code error "Monte Carlo verdict: sample [dict get $s k] ([dict get $s kind], seed [dict get $s seed]) has no number for $fig"
            }
            set x [dict get $s $fig]
            set ok [expr {$op eq "<=" ? $x <= $v : $x >= $v}]
            if {!$ok} {
                lappend bad [list [dict get $s kind] [dict get $s seed] [dict get $s k] $fig $x]
                lappend lines [format "sample %d of %s (seed %s): %s %.6g against %s %s" \
                    [dict get $s k] [dict get $s kind] [dict get $s seed] $fig $x $op $v]
            }
        }
    }
    return [list $bad $lines]
}

# The Monte Carlo of kind at corner: two decks, mc_<kind>_hbm (the +2 kV
# and -2 kV zaps on the DC pad, one transient from all nodes at 0 V: the
# zap's 100 pF starts charged, uic) and mc_<kind>_ramp (the 10 us and 1 ms
# supply ramps, transients from their operating point), each with the
# kind's seed and n samples (mc_source).  Every clamp instance draws its
# own mismatch, so a zap's clamp and a ramp's clamp are two dice of one
# process sample (stat) or two independent draws (mismatch).  Apart,
# because every transient of a deck runs every circuit in it: a ramp's
# millisecond steps across a zap circuit stopped ngspice, and an operating
# point of a zap circuit, whose VDD floats, was singular at -40 C.
# Returns the list of sample dicts (kind seed k hbm_peak vpk vnk ton
# ftrig10u ftrig1m clamp_ftrig).
proc ::sp::clamp::mc_run {kind corner view n dir} {
    variable MC_SEEDS
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set seed [dict get $MC_SEEDS ${kind}_$corner]
    set head [list {*}[::sp::corners::mc_sections $kind $corner] \
        ".lib [::sp::root]/models/padcell.lib esd" \
        ".include [::sp::clamp::netlist $view]" \
        ".include [::sp::clamp::dcpad_netlist schematic]" \
        ".temp $temp" ".option method=gear abstol=1e-10 vntol=1e-5"]
    set res [dict create]
    foreach part {hbm ramp} {
        set tag mc_${kind}_$part
        set l [list "* clamp Monte Carlo, $kind, $part ($n samples, seed $seed), corner $corner, $temp C, view $view" {*}$head]
        if {$part eq "hbm"} {
            lappend l [::sp::clamp::hbm_lines dp dcpad 1] [::sp::clamp::hbm_lines dn dcpad -1]
        } else {
            lappend l [::sp::clamp::ramp_lines r 10e-6 15e-6] [::sp::clamp::ramp_lines s 1e-3 0.5e-3]
        }
        lappend l ".control" "setseed $seed" "save all"
        for {set k 1} {$k <= $n} {incr k} {
            lappend l "mc_source"
            if {$part eq "hbm"} {
                lappend l "tran 0.1n 1.2u 0 0.5n uic" \
                    "meas tran vpk max v(pad_dp)" \
                    "meas tran vnk min v(pad_dn)" \
                    "meas tran ton when v(xcl_dp.g)=$::sp::clamp::VGON fall=LAST" \
                    "echo RESULT vpk_$k \$&vpk >> $tag.rows" "echo RESULT vnk_$k \$&vnk >> $tag.rows" \
                    "echo RESULT ton_$k \$&ton >> $tag.rows"
            } else {
                lappend l "tran 5n 25u 0 5n" \
                    "let icl = -i(vdd_r)" \
                    "meas tran ipk max icl" \
                    "echo RESULT ipk_$k \$&ipk >> $tag.rows" \
                    "tran 1u 1.5m 0 1u" \
                    "let ics = -i(vdd_s)" \
                    "meas tran ispk max ics" \
                    "echo RESULT ispk_$k \$&ispk >> $tag.rows"
            }
        }
        lappend l ".endc" ".end"
        set res [dict merge $res [::sp::sim::run $dir $tag [join $l \n]\n]]
    }
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        foreach f {vpk vnk ton ipk ispk} {
            if {![dict exists $res ${f}_$k]} {
                return -code error "clamp_mc: sample $k of $kind at $corner has no '$f' (see $dir/mc_${kind}_*.log)"
            }
        }
        lappend out [dict create kind $kind seed $seed k $k \
            hbm_peak [expr {max(abs([dict get $res vpk_$k]), abs([dict get $res vnk_$k]))}] \
            vpk [dict get $res vpk_$k] vnk [dict get $res vnk_$k] ton [dict get $res ton_$k] \
            ftrig10u [expr {[dict get $res ipk_$k]*1e6}] ftrig1m [expr {[dict get $res ispk_$k]*1e6}] \
            clamp_ftrig [expr {max([dict get $res ipk_$k], [dict get $res ispk_$k])*1e6}]]
    }
    return $out
}

# The one-sided lower confidence bound (Clopper-Pearson) on a yield: with
# npass of n samples passing, the p whose chance of npass or more passes in
# n is 1 - conf (bisection by count, 60 steps).  0 passes give 0.
proc ::sp::clamp::yield_low {npass n {conf 0.95}} {
    if {$npass <= 0} { return 0.0 }
    # log n! table
    set lf [list 0.0]
    for {set i 1} {$i <= $n} {incr i} { lappend lf [expr {[lindex $lf end] + log($i)}] }
    set lo 0.0; set hi 1.0
    for {set it 0} {$it < 60} {incr it} {
        set p [expr {($lo + $hi)/2.0}]
        set tail 0.0
        for {set x $npass} {$x <= $n} {incr x} {
            set lt [expr {[lindex $lf $n] - [lindex $lf $x] - [lindex $lf [expr {$n - $x}]]}]
            if {$p > 0} { set lt [expr {$lt + $x*log($p)}] } elseif {$x > 0} { continue }
            if {$p < 1} { set lt [expr {$lt + ($n - $x)*log(1.0 - $p)}] } elseif {$x < $n} { continue }
            set tail [expr {$tail + exp($lt)}]
        }
        if {$tail < 1.0 - $conf} { set lo $p } else { set hi $p }
    }
    return [expr {($lo + $hi)/2.0}]
}

# mean, sample standard deviation, min, max of a list of numbers
proc ::sp::clamp::spread {xs} {
    set n [llength $xs]
    set m [expr {[::tcl::mathop::+ {*}$xs]/double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    set s [expr {$n > 1 ? sqrt($s/($n-1)) : 0.0}]
    return [list $m $s [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]]
}

proc ::sp::bench::clamp_mc {d corner view form} {
    variable ::sp::clamp::MC_N
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set n [dict get $MC_N [::sp::stackb::form $form]]
    set dir [::sp::sim::rundir [::sp::clamp::dir mc $view $corner]]
    set table [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]]
    set limits [dict create]
    foreach row {hbm_peak clamp_ftrig} {
        set t [dict get $table $row]
        dict set limits $row [list [dict get $t op] [dict get $t value]]
    }
    set samples {}
    set rep {}
    foreach kind [::sp::clamp::mc_kinds $corner] {
        set ss [::sp::clamp::mc_run $kind $corner $view $n $dir]
        lappend samples {*}$ss
        foreach {f unit what} {hbm_peak V "hbm_peak, protected DC pad, +-2 kV" ton s "clamp on-time under +2 kV HBM"
                               ftrig10u uA "clamp current, 10 us ramp" ftrig1m uA "clamp current, 1 ms ramp"} {
            lassign [::sp::clamp::spread [lmap s $ss {dict get $s $f}]] m sd lo hi
            set seed [dict get [lindex $ss 0] seed]
            lappend rep [list ${kind}_${f}_mean $m $unit "$what, $kind (seed $seed): mean of $n"] \
                [list ${kind}_${f}_sigma $sd $unit "$what, $kind: sample standard deviation"] \
                [list ${kind}_${f}_min $lo $unit "$what, $kind: min"] \
                [list ${kind}_${f}_max $hi $unit "$what, $kind: max"]
        }
    }
    set lines [list [join {kind seed sample hbm_peak_V vpk_V vnk_V ton_s ftrig_10us_uA ftrig_1ms_uA clamp_ftrig_uA} \t]]
    foreach s $samples {
        lappend lines [join [list [dict get $s kind] [dict get $s seed] [dict get $s k] \
            [format %.5g [dict get $s hbm_peak]] [format %.5g [dict get $s vpk]] [format %.5g [dict get $s vnk]] \
            [format %.4g [dict get $s ton]] [format %.5g [dict get $s ftrig10u]] [format %.5g [dict get $s ftrig1m]] \
            [format %.5g [dict get $s clamp_ftrig]]] \t]
    }
    ::sp::sim::write_atomic $dir/mc_samples.tsv [join $lines \n]\n
    lassign [::sp::clamp::mc_verdict $samples $limits] bad blines
    set npass [expr {[llength $samples] - [llength [lsort -unique [lmap b $bad {lrange $b 0 2}]]]}]
    ::sp::sim::write_atomic $dir/mc_yield.tsv [join [list \
        "# clamp Monte Carlo yield at $corner ($temp C), view $view: every sample judged against hbm_peak [join [dict get $limits hbm_peak]] V and clamp_ftrig [join [dict get $limits clamp_ftrig]] uA (spec/spec.tsv); bound: every sample" \
        "samples\tpass\tyield_pct\tyield_low95_pct" \
        [format "%d\t%d\t%.2f\t%.2f" [llength $samples] $npass [expr {100.0*$npass/[llength $samples]}] \
            [expr {100.0*[::sp::clamp::yield_low $npass [llength $samples]]}]] \
        {*}[lmap b $blines {string cat "# fails: " $b}]] \n]\n
    lappend rep [list yield_pct [expr {100.0*$npass/[llength $samples]}] % "samples meeting both rows, of [llength $samples] (bound: 100 %)"] \
        [list yield_low95_pct [expr {100.0*[::sp::clamp::yield_low $npass [llength $samples]]}] % "one-sided 95 % lower confidence bound of the yield (Clopper-Pearson)"]
    ::sp::clamp::report $dir/mc_report.tsv \
        "clamp Monte Carlo at $corner, $temp C, kinds [join [::sp::clamp::mc_kinds $corner] { and }], $n samples each, view $view" $rep
    set worst [dict create hbm_peak {} clamp_ftrig {}]
    foreach s $samples {
        foreach f {hbm_peak clamp_ftrig} {
            if {[dict get $worst $f] eq "" || [dict get $s $f] > [dict get $worst $f]} { dict set worst $f [dict get $s $f] }
        }
    }
    return [list \
        [list dcpad_mc $view $corner $temp hbm_peak [format %.6g [dict get $worst hbm_peak]]] \
        [list clamp_mc $view $corner $temp clamp_ftrig [format %.6g [dict get $worst clamp_ftrig]]]]
}
