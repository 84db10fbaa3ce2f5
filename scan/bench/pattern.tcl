# scan/bench/pattern.tcl -- transistor-level pattern test of the scan register
# with its N mux slices (issue 7).
#
# Circuit: sp_scan<N> + N sp_mux slices (A = s<i>, B = sense), VDD 3.3 V.
#   Stack-side sources: V_i = 0.2 + 2.9 i/(N-1) V behind 1 kOhm each (bench
#   elements standing for the stack's sense node; distinct voltages, so the
#   sense pad tells which slice is on).  Sense pad: 20 kOhm || 1 pF to VSS.
#   SO: 1 pF (pad).  Ideal PWL sources on SI, CLK, UPD, RSTB (rise/fall T/50),
#   each edge a linear ramp written as SEG = 10 segments.  The corners are
#   breakpoints, so no time step spans more than a tenth of an edge (issue
#   21, docs/mux-review.md "Timestep too small at the clock edges"): a step
#   across a whole edge (0.8 ns of a 2 ns clock edge) sends Newton's
#   iterates of the unlimited OSDI PSP model volts off; once such a point is
#   rejected, ngspice-45 starts the shorter retry from that iterate, which
#   can run away to NaN, and every later retry fails ("Timestep too small").
#   The kit's own models, unmodified.
# Sequence (clock period T, 50 % duty, SI changes T/10 after the falling edge;
# UPD and RSTB pulses of width max(T, 50 ns), then 300 ns before the checks):
#   RSTB low for 2T (latches cleared: no slice selected)
#   flush:        N clocks shifting 0 (the flip-flops power up unknown)
#   walking one:  one clock shifting 1, then N-1 clocks shifting 0, an UPD
#                 after every clock: the one walks through stage 0 .. N-1 and
#                 each slice is selected alone, in turn
#   all ones:     N clocks shifting 1, UPD (every slice on), then an RSTB
#                 pulse (none selected, flip-flops keep their ones)
#   all zeros:    N clocks shifting 0 (SO reads the ones back), UPD (none)
#   read-back:    N clocks shifting 0 (SO reads the zeros back)
# Checks (all must pass): before every rising edge (0.05T before it) SO shows
# stage N-1 of a register model of the sequence (|SO - expected| < 0.2 VDD;
# the walking one and the all-ones/all-zeros patterns leave through SO bit by
# bit); after every UPD/RSTB every SEL<i> (within 0.1 VDD of the expected
# rail) and the sense pad: none selected -> < 50 mV; selected set E -> the
# divider value with Ron = 40 ohm, within 50 mV (neighbouring V_i are 414 mV
# apart for N = 8).
# Report: <build>/report/scan/pattern_<view>_<corner>_<f>MHz.tsv.
# Returns no result rows (no spec row); fails with the list of failed checks.
#   short form: 10 MHz.  long form: 10 MHz and 100 MHz (the fastest scan
#   clock simulated).

namespace eval ::sp::scan {
    variable SEG 10
    variable RS 1e3
    variable RL 2e4
    variable RON 40.0
}

proc ::sp::bench::scan_pattern {d corner view form} {
    set fs [expr {$form eq "long" ? {10e6 100e6} : {10e6}}]
    set bad {}
    foreach f $fs {
        lassign [::sp::scan::pattern $corner $view $f] ok nfail rep
        if {!$ok} { lappend bad "[expr {$f/1e6}] MHz: $nfail checks failed (see $rep)" }
    }
    if {[llength $bad]} {
        return -code error "scan pattern test FAILED at corner $corner, view $view: [join $bad {; }]"
    }
    return {}
}

proc ::sp::scan::expect_sense {n sel} {
    variable RS; variable RL; variable RON
    if {![llength $sel]} { return 0.0 }
    set g [expr {1.0/$RL}]; set num 0.0
    foreach i $sel {
        set v [expr {0.2 + 2.9*$i/double(max(1,$n-1))}]
        set num [expr {$num + $v/($RS+$RON)}]
        set g [expr {$g + 1.0/($RS+$RON)}]
    }
    return [expr {$num/$g}]
}

# Returns {ok nfailed reportpath}
proc ::sp::scan::pattern {corner view fclk {mc {}}} {
    variable RS; variable RL
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set n [stages]
    set T [expr {1.0/$fclk}]
    set tr [expr {$T/50.0}]
    set tu [expr {max($T, 50e-9)}]
    set tw 3e-7
    # operations: {clk BIT} {upd} {rst}
    set ops {}
    for {set i 0} {$i < $n} {incr i} { lappend ops {clk 0} }
    lappend ops {clk 1} {upd}
    for {set i 1} {$i < $n} {incr i} { lappend ops {clk 0} {upd} }
    for {set i 0} {$i < $n} {incr i} { lappend ops {clk 1} }
    lappend ops {upd} {rst}
    for {set i 0} {$i < $n} {incr i} { lappend ops {clk 0} }
    lappend ops {upd}
    for {set i 0} {$i < $n} {incr i} { lappend ops {clk 0} }
    # waveforms as {t v} lists (start values)
    set clk {0 0}; set si {0 0}; set upd {0 0}; set rstb {0 0}
    # an edge: a linear ramp of length tr, written as SEG segments: each
    # corner is a breakpoint, so ngspice lands on every tenth of an edge
    # (no step across a whole edge: see the head of this file)
    proc ::sp::scan::edge {var t v tr} {
        upvar $var w
        variable SEG
        set last [lindex $w end]
        if {$last == $v} return
        lappend w $t $last
        for {set k 1} {$k <= $SEG} {incr k} {
            lappend w [expr {$t + $tr*$k/double($SEG)}] [expr {$last + ($v - $last)*$k/double($SEG)}]
        }
    }
    edge rstb [expr {2*$T}] 3.3 $tr
    set meas {}
    set checks {}
    lappend meas [list sense_rst v(sense) [expr {1.5*$T}]]
    lappend checks [list sense_rst sense 0.0 "reset: no slice selected"]
    # register model: stage contents (x = unknown), latched selects
    set reg [lrepeat $n x]
    set t [expr {3*$T}]
    set nc 0; set nu 0
    foreach op $ops {
        switch -- [lindex $op 0] {
            clk {
                set b [lindex $op 1]
                edge si [expr {$t+$T/10}] [expr {$b ? 3.3 : 0}] $tr
                edge clk [expr {$t+$T/2}] 3.3 $tr
                edge clk [expr {$t+$T}] 0 $tr
                set exp [lindex $reg end]
                if {$exp ne "x"} {
                    lappend meas [list so_c$nc v(so) [expr {$t+0.45*$T}]]
                    lappend checks [list so_c$nc so $exp "before clock $nc: SO = stage [expr {$n-1}] = $exp"]
                }
                set reg [linsert [lrange $reg 0 end-1] 0 $b]
                incr nc
                set t [expr {$t+$T}]
            }
            upd - rst {
                incr nu
                if {[lindex $op 0] eq "upd"} {
                    edge upd [expr {$t+$T/4}] 3.3 $tr
                    edge upd [expr {$t+$T/4+$tu}] 0 $tr
                    set latched $reg
                    set what "UPD, register [join $reg {}] (stage 0 first)"
                } else {
                    edge rstb [expr {$t+$T/4}] 0 $tr
                    edge rstb [expr {$t+$T/4+$tu}] 3.3 $tr
                    set latched [lrepeat $n 0]
                    set what "RSTB pulse (flip-flops hold [join $reg {}])"
                }
                set ts [expr {$t+$T/4+$tu+$tw}]
                set on {}
                for {set i 0} {$i < $n} {incr i} { if {[lindex $latched $i] eq "1"} { lappend on $i } }
                lappend meas [list sense_u$nu v(sense) $ts]
                lappend checks [list sense_u$nu sense [expect_sense $n $on] "$what -> slices {$on} on"]
                for {set i 0} {$i < $n} {incr i} {
                    lappend meas [list sel_u${nu}_$i v(sel$i) $ts]
                    lappend checks [list sel_u${nu}_$i sel [lindex $latched $i] "after $what: SEL$i"]
                }
                set t [expr {$ts+$T}]
            }
        }
    }
    set tstop [expr {$t+$T}]
    set pwl {}
    foreach {name var} {vclk clk vsi si vupd upd vrstb rstb} {
        set w [set $var]
        set pts [lmap {x y} $w {format "%.10g %.6g" $x $y}]
        set l "$name $var 0 pwl("
        for {set k 0} {$k < [llength $pts]} {incr k 8} {
            append l [join [lrange $pts $k [expr {$k+7}]] { }] \n+
        }
        lappend pwl "[string range $l 0 end-2])"
    }
    set src {}
    for {set i 0} {$i < $n} {incr i} {
        lappend src "VS$i vs$i 0 [format %.4f [expr {0.2 + 2.9*$i/double(max(1,$n-1))}]]" \
            "RS$i vs$i s$i $RS"
    }
    set fmhz [format %g [expr {$fclk/1e6}]]
    # a mismatch sample (issue 24): mc = {seed}: the kit's mismatch sections
    # of the corner, one mc_source after setseed.  Its operating point starts
    # from the nominal corner's (.nodeset on every node, from an op of the
    # same circuit with the corner's sections, folder op/): from ngspice's
    # own start the DC operating point of the register's latches with
    # mismatch did not converge for most draws (gmin and source stepping
    # failed, seeds 7301-7303 at ff).  Its largest time step is T/50 (the
    # nominal deck's T/10): at T/10 the sample of seed 7303 at ff stopped at
    # 452 ns ("Timestep too small" in a flip-flop, the OSDI PSP runaway of
    # the head of this file); at T/50 and T/100 it runs every check.
    set mtag [expr {[llength $mc] ? "_mc[lindex $mc 0]" : ""}]
    set dir [::sp::sim::rundir [file join [dir] pattern_${view}_${corner}_${fmhz}MHz$mtag]]
    set circuit [list [top $view $n] ".temp $temp" ".option reltol=3e-3" "Vdd vdd 0 3.3" {*}$pwl {*}$src \
        "RL sense 0 $RL" "CL sense 0 1p" "CSO so 0 1p"]
    set nodeset {}
    if {[llength $mc]} {
        set odir [::sp::sim::rundir [file join $dir op]]
        ::sp::sim::run $odir op [join [list "* operating point for the mismatch samples' start, corner $corner" \
            [::sp::corners::spice $corner] {*}$circuit ".control" "op" "print all > op.txt" "echo RESULT done 1 >> op.rows" ".endc" ".end"] \n]
        foreach line [split [::sp::sim::readfile [file join $odir op.txt]] \n] {
            if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> nd v] && ![string match *#branch $nd] && [string is double -strict $v]} {
                lappend nodeset "v($nd)=$v"
            }
        }
        if {![llength $nodeset]} { return -code error "scan pattern: no node voltage in [file join $odir op.txt]" }
    }
    set ctl {}
    foreach m $meas {
        lassign $m name node tm
        lappend ctl "meas tran $name find $node at=[format %.6g $tm]" "echo RESULT $name \$&$name >> pattern.rows"
    }
    set deck [join [list \
        "* scan register + $n mux slices: pattern test, corner $corner, $temp C, view $view, scan clock $fmhz MHz[expr {[llength $mc] ? ", mismatch sample of seed [lindex $mc 0]" : ""}]" \
        {*}[expr {[llength $mc] ? [::sp::corners::mc_sections mismatch $corner] : [list [::sp::corners::spice $corner]]}] \
        {*}$circuit \
        {*}[lmap ns $nodeset {string cat ".nodeset " $ns}] \
        ".control" \
        {*}[expr {[llength $mc] ? [list "setseed [lindex $mc 0]" "mc_source"] : {}}] \
        "tran [format %.4g [expr {$T/20}]] [format %.6g $tstop] 0 [format %.4g [expr {[llength $mc] ? $T/50 : $T/10}]]" \
        {*}$ctl \
        ".endc" ".end"] \n]
    set r [::sp::sim::run $dir pattern $deck]
    # evaluate
    set rep [list "# scan pattern test: $n stages + $n mux slices, corner $corner ([dict get $c mos], $temp C), view $view, scan clock $fmhz MHz, VDD 3.3 V" \
        "check\tkind\texpected\tmeasured_V\tpass\twhat"]
    set nfail 0
    # the smallest margin of each kind of check (V: its tolerance less the
    # distance from the expected value)
    set tol {so 0.66 sel 0.33 sense 0.05}
    set margin [dict create so Inf sel Inf sense Inf]
    foreach ch $checks {
        lassign $ch name kind exp what
        if {![dict exists $r $name]} {
            set v NaN; set ok 0
            dict set margin $kind -Inf
        } else {
            set v [dict get $r $name]
            set x [expr {$kind eq "sense" ? $exp : 3.3*$exp}]
            set m [expr {[dict get $tol $kind] - abs($v - $x)}]
            set ok [expr {$m > 0}]
            if {$m < [dict get $margin $kind]} { dict set margin $kind $m }
        }
        if {!$ok} { incr nfail }
        lappend rep [format "%s\t%s\t%.4g\t%s\t%s\t%s" $name $kind $exp $v [expr {$ok ? "yes" : "NO"}] $what]
    }
    lappend rep "# smallest margins (V): [join [lmap k {so sel sense} {format "%s %.4g" $k [dict get $margin $k]}] {, }]"
    lappend rep "# [llength $checks] checks, $nfail failed -> [expr {$nfail ? {FAIL} : {PASS}}]"
    set rp [report pattern_${view}_${corner}_${fmhz}MHz$mtag.tsv $rep]
    return [list [expr {$nfail == 0}] $nfail $rp $margin]
}

# The pattern test over the kit's device mismatch (issue 24 item 2): at the
# corner, SCAN_MC samples (short form 1, long form 10), each with the
# corner's mismatch sections and seed SCAN_SEED(corner) + k (mc_source
# after setseed), schematic view: the pattern test at 10 MHz, and the
# flip-flop chain's hold and setup sweeps (::sp::scan::chain_sweep, hold at
# 100 ns period, setup at 100 MHz) with the same seed over MC_DELTAS of the
# form.  Every sample must pass every check of the pattern and its chain
# must deliver the pattern at zero skew in both sweeps; the report
# (report/scan/pattern_mc_<view>_<corner>.tsv) gives each sample's verdict,
# its smallest margin per kind of check, its hold and setup margins, and
# the least of each over the samples (::sp::scan::mc_least).  No spec row.
namespace eval ::sp::scan {
    variable SCAN_MC {short 1 long 10}
    # the sweeps' steps over mismatch (ns), around the nominal corners'
    # margins (hold 1.0 / 1.5 / 1.0 ns, setup 8 / 7.5 / 8.5 ns at tt / ss /
    # ff): the short form checks zero skew and one step below the nominal
    # margins
    variable MC_DELTAS {
        short {hold {0 1.0} setup {0 7}}
        long  {hold {0 0.5 0.75 1.0 1.5} setup {0 5 6 7 7.5 8 8.5}}
    }
    variable SCAN_SEED {tt 7100 ss 7200 ff 7300}
}

# The least of each margin over the samples: records is a list of dicts
# with keys so sel sense (V) hold setup (ns, -1 = none); returns a dict
# with the smallest of each ({} for no record).
proc ::sp::scan::mc_least {records} {
    set least {}
    foreach r $records {
        foreach k {so sel sense hold setup} {
            set v [dict get $r $k]
            if {![dict exists $least $k] || $v < [dict get $least $k]} { dict set least $k $v }
        }
    }
    return $least
}

proc ::sp::bench::scan_mc {d corner view form} {
    variable ::sp::scan::SCAN_MC; variable ::sp::scan::SCAN_SEED; variable ::sp::scan::MC_DELTAS
    if {$view ne "schematic"} { return -code error "scan_mc: schematic view only (the kit's mismatch on extracted devices is the same draw)" }
    set f [::sp::stackb::form $form]
    set n [dict get $SCAN_MC $f]
    set steps [dict get $MC_DELTAS $f]
    set c [::sp::corners::get $corner]
    set rep [list "# scan pattern test, flip-flop hold and setup sweeps over the kit's mismatch: corner $corner ([dict get $c mos]_mismatch, [dict get $c temp] C), view $view, pattern at 10 MHz, hold at 100 ns period (steps [dict get $steps hold] ns), setup at 100 MHz (steps [dict get $steps setup] ns), $n sample(s)" \
        "sample\tseed\tpass\tfailed_checks\tmargin_so_V\tmargin_sel_V\tmargin_sense_V\thold_margin_ns\tsetup_margin_ns"]
    set bad {}
    set records {}
    for {set k 1} {$k <= $n} {incr k} {
        set seed [expr {[dict get $SCAN_SEED $corner] + $k}]
        lassign [::sp::scan::pattern $corner $view 10e6 [list $seed]] ok nfail rp margin
        set r $margin
        foreach kind {hold setup} {
            lassign [::sp::scan::chain_sweep $kind $corner [::sp::sim::rundir [file join [::sp::scan::dir] ${kind}_${corner}_mc$seed]] [list $seed] [dict get $steps $kind]] m krep
            ::sp::scan::report ${kind}_${view}_${corner}_mc$seed.tsv $krep
            dict set r $kind $m
            if {$m < 0} { lappend bad "sample $k (seed $seed): the flip-flop chain fails the $kind sweep at zero skew ($kind margin none, see [file join [::sp::build] report scan ${kind}_${view}_${corner}_mc$seed.tsv])" }
        }
        lappend records $r
        lappend rep [format "%d\t%d\t%s\t%d\t%.4g\t%.4g\t%.4g\t%s\t%s" $k $seed [expr {$ok ? "yes" : "NO"}] $nfail \
            [dict get $r so] [dict get $r sel] [dict get $r sense] \
            {*}[lmap kind {hold setup} {expr {[dict get $r $kind] < 0 ? "none" : [dict get $r $kind]}}]]
        if {!$ok} { lappend bad "sample $k (seed $seed): $nfail checks failed (see $rp)" }
    }
    set least [::sp::scan::mc_least $records]
    lappend rep "# smallest margins over the samples (V): [join [lmap kk {so sel sense} {format "%s %.4g" $kk [dict get $least $kk]}] {, }]"
    foreach kind {hold setup} {
        set m [dict get $least $kind]
        lappend rep "# smallest $kind margin over the samples: [expr {$m < 0 ? {none} : "$m ns"}] (clock skew per stage, receiver [expr {$kind eq {hold} ? {late} : {early}}]; steps [dict get $steps $kind] ns[expr {$m == [lindex [dict get $steps $kind] end] ? {; every sample passes the largest step} : {}}])"
    }
    ::sp::scan::report pattern_mc_${view}_$corner.tsv $rep
    if {[llength $bad]} {
        return -code error "scan pattern test over mismatch FAILED at corner $corner: [join $bad {; }]"
    }
    return {}
}
