# mux/bench/ron.tcl -- on-resistance of one mux slice against signal voltage.
#
# Bench: slice selected (SEL = VDD = 3.3 V); A swept 0..3.3 V by an ideal
# source, B held 1 mV above A by a second ideal source; Ron = 1 mV / I.
# Worst point over the sweep -> mux_ron (spec: <= 50 ohm).  One operating
# point per voltage (see below).  Temperature: the
# corner's (tt 27 C, ss 125 C, ff -40 C).
#   short form: 0.05 V steps (67 points); long form: 0.01 V steps.
# Also written: <build>/mux/ron_<view>_<corner>.csv (V, Ron) and the plot
# <build>/report/mux/mux_ron_<view>.png of every corner simulated so far.
# Monte Carlo at every corner (issue 24; ::sp::corners::mc_kinds): at tt the
# kit's global statistics (mos_tt_stat, seed 7) and its device mismatch, at
# ss and ff the mismatch (mos_<c>_mismatch, seeds 17 / 27 / 37 at tt / ss /
# ff), 10 runs short / 100 long per kind, at the corner's temperature, worst
# point of each run -> <build>/report/mux/mux_ron_mc_<view>_<corner>.tsv, one
# line per kind (no spec row: a report beside the row).

proc ::sp::bench::mux_ron {d corner view form} {
    set c [::sp::corners::get $corner]
    set t [dict get $c temp]
    set dir [::sp::sim::rundir [file join [::sp::mux::dir] ron_${view}_$corner]]
    set step [expr {$form eq "long" ? 0.01 : 0.05}]
    set csv [file join [::sp::mux::dir] ron_${view}_$corner.csv]
    # One operating point per signal voltage (alter + op), not a dc sweep:
    # in the extracted view at ff (-40 C) the sweep's continuation from the
    # previous point fails at 1.2 V and ngspice falls back to a transient op,
    # while the operating point at every voltage converges on its own (26
    # Newton iterations).  Each point is then a DC solution of its own.
    set np [expr {int(round(3.3/$step))}]
    set l [list [::sp::mux::head "mux on-resistance" $corner $view $t] \
        "Vdd vdd 0 3.3" \
        "Vsel sel 0 3.3" \
        "Va a 0 0" \
        "Vb b a 1m" \
        [::sp::ports::inst Xm sp_mux sp_mux {A a B b SEL sel VDD vdd VSS 0}] \
        ".control"]
    for {set k 0} {$k <= $np} {incr k} {
        set v [format %.4g [expr {$k*$step}]]
        lappend l "alter Va dc=$v" "op" "let ron=1e-3/abs(i(Vb))" "echo RON $v \$&ron >> ron.rows"
    }
    lappend l "echo RESULT points [expr {$np+1}] >> ron.rows" ".endc" ".end"
    set r [::sp::sim::run $dir ron [join $l \n]]
    set pts [::sp::sim::rows $dir ron RON {v ron} [expr {$np+1}]]
    # the CSV as ngspice's wrdata wrote it before (header, V and Ron columns)
    ::sp::sim::write_atomic $csv [join [concat [list " v-sweep ron"] \
        [lmap p $pts {format " %.8e %.8e" {*}$p}]] \n]\n
    set worst [::tcl::mathfunc::max {*}[lmap p $pts {lindex $p 1}]]
    set rows [list [list mux $view $corner $t mux_ron $worst]]
    # plot of every corner simulated so far (corner + temperature in the legend)
    set csvs {}
    foreach cn [::sp::corners::names] {
        set f [file join [::sp::mux::dir] ron_${view}_$cn.csv]
        if {[file exists $f]} { lappend csvs $cn:[dict get [::sp::corners::get $cn] temp]:$f }
    }
    file mkdir [file join [::sp::build] report mux]
    ::sp::python post/mux_ron.py [file join [::sp::build] report mux mux_ron_$view.png] $view {*}$csvs
    ::sp::mux::ron_mc $view $form $step $corner
    return $rows
}

namespace eval ::sp::mux { variable RON_MC_SEED {stat_tt 7 mismatch_tt 17 mismatch_ss 27 mismatch_ff 37} }

proc ::sp::mux::ron_mc {view form step corner} {
    variable RON_MC_SEED
    set n [expr {$form eq "long" ? 100 : 10}]
    set t [dict get [::sp::corners::get $corner] temp]
    set lines [list "# mux_ron Monte Carlo at $corner ($t C), view $view, $n runs per kind, worst point over 0..3.3 V per run" \
        "kind\tseed\truns\tmean_ohm\tsigma_ohm\tmax_ohm\tmean_plus_3sigma_ohm\tlimit_ohm"]
    foreach kind [::sp::corners::mc_kinds $corner] {
        set seed [dict get $RON_MC_SEED ${kind}_$corner]
        lassign [ron_mc_run $view $n $step $corner $kind $seed] m s mx
        lappend lines [format "%s\t%d\t%d\t%.2f\t%.2f\t%.2f\t%.2f\t50" $kind $seed $n $m $s $mx [expr {$m+3*$s}]]
    }
    report mux_ron_mc_${view}_$corner.tsv $lines
}

# One Monte Carlo deck of the on-resistance: {mean sigma max} of the runs'
# worst points (ohm).
proc ::sp::mux::ron_mc_run {view n step corner kind seed} {
    set t [dict get [::sp::corners::get $corner] temp]
    set dir [::sp::sim::rundir [file join [dir] ron_mc_${view}_${corner}_$kind]]
    set deck [join [list \
        "* mux on-resistance Monte Carlo, $kind, seed $seed, $n runs, corner $corner, $t C, view $view" \
        {*}[::sp::corners::mc_sections $kind $corner] \
        ".include [netlist $view]" \
        ".option gmin=1e-18" \
        ".temp $t" \
        "Vdd vdd 0 3.3" "Vsel sel 0 3.3" "Va a 0 0" "Vb b a 1m" \
        [::sp::ports::inst Xm sp_mux sp_mux {A a B b SEL sel VDD vdd VSS 0}] \
        ".control" \
        "setseed $seed" \
        "mc_source" \
        "let run=0" \
        "while run < $n" \
        "  dc Va 0 3.3 $step" \
        "  let ron=1e-3/abs(i(Vb))" \
        "  let worst=vecmax(ron)" \
        "  set k = \"\$&run\"" \
        "  echo RESULT ron_\$k \$&worst >> ron_mc.rows" \
        "  let run=run+1" \
        "  mc_source" \
        "end" \
        ".endc" ".end"] \n]
    set r [::sp::sim::run $dir ron_mc $deck]
    set v [lmap k [lsort -dictionary [dict keys $r]] {dict get $r $k}]
    if {[llength $v] != $n} { return -code error "mux_ron Monte Carlo ($kind at $corner): [llength $v] of $n runs reported (see $dir)" }
    set m [expr {[::tcl::mathop::+ {*}$v] / double($n)}]
    set s [expr {sqrt([::tcl::mathop::+ {*}[lmap x $v {expr {($x-$m)**2}}]] / max(1,$n-1))}]
    set mx [::tcl::mathfunc::max {*}$v]
    return [list $m $s $mx]
}
