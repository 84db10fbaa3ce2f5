# hbm.tcl -- the one HBM network of every HBM bench (issue 14, item 3), and
# the network judged against JS-001's two loads (issue 43, item 4).
#
# ANSI/ESDA/JEDEC JS-001 (cited in the reference list of "High-Voltage ESD Structures and ESD Protection Concepts in Smart Power Technologies" as JS-001-2017)
# defines HBM by a tester's current waveform into two loads, a short and
# 500 ohm, not by a circuit.  The project holds no copy of the standard.
# Where each figure below was read:
#   into a short, at 2 kV (the window `check` judges):
#     peak Ips 1.20 .. 1.47 A (0.600 .. 0.735 A/kV), 10-90 % rise 2 .. 10 ns,
#     decay (Ips -> 36.8 %) 130 .. 170 ns: from the brief of issue 14 and
#     from memory of the standard (that document, section 3.2: 0.67 A/kV).  A tester
#     maker's published JS-001 limits agree (below): Ips 1.33 A +/-10 % at
#     2 kV (1.197 .. 1.463 A), rise 2 .. 10 ns, pulse width 150 +/- 20 ns;
#     the project keeps issue 14's peak window, within 0.01 A of the page's
#     at either end (1.20 against 1.197 A, 1.47 against 1.463 A).
#   into 500 ohm (the window `check500` judges; issue 43):
#     peak Ipr 375 .. 550 mA at 1 kV and 1.5 .. 2.2 A at 4 kV, Ipr/Ips
#     >= 63 %, 10-90 % rise 5 .. 25 ns: the JS-001 waveform limits as a
#     tester maker publishes them for its HBM/MM simulator, 3ctest EDS-10IC
#     (the product page as a reseller carries it,
#     parts.ttech.vn/thiet-bi-mo-phong-phong-tinh-dien-3ctest-eds-10ic-p149130.aspx,
#     read in a public web-page index for issue 43; its stored text prints
#     the short's tolerance as "+10%", read as +/-10 % as issue 43 reads
#     it).  Not a copy of the standard.  Both 500 ohm peak windows are
#     0.375 .. 0.550 A/kV; the 2 kV window 0.75 .. 1.1 A is their linear
#     interpolation (issue 43's text), kept per kV here.
# The network: C = 100 pF charged to the zap voltage, R = 1500 ohm, a series
# inductance L and a stray capacitance CS from the tester's output (the DUT
# pin) to the return (socket and board; that document, section 3.3: "cable inductance
# and test board capacitance modeled in the HBM source").  The current
# judged is the current in the load (a probe on the short or on the 500 ohm
# resistor); CS is the tester's, at the pin, in parallel with the load.
#   L = 1.6 uH, `fast`: the row's network (spec/spec.tsv hbm_peak).  Inside
#     the short-circuit window with a margin of about a tenth of a
#     nanosecond, and outside the 500 ohm rise window by design: it is
#     faster than any legal tester of this topology, a bound on the pad
#     voltage, not a tester.  Into a short at 2 kV: peak 1.296 A
#     (0.648 A/kV), rise 2.14 ns (L/R = 1.07 ns; 1.5 uH gives 2.02 ns,
#     1.4 uH 1.89 ns and fails), decay 149.9 ns (RC = 150 ns).  Into 500 ohm
#     at 2 kV: peak 0.987 A (inside 0.75 .. 1.1 A), rise 1.85 ns (outside
#     5 .. 25 ns), Ipr/Ips 0.761.
#   CS = 1 pF: the smallest stray a socketed part sees (a probe tip and pin);
#     a larger stray only slows the pin's edge, so the smallest is the worst
#     case for the pad voltage.  Into a short it carries no current: the
#     short-circuit test does not see it.  Into 500 ohm it does: it takes
#     the first charge of the edge, so the load's current rises slower than
#     the network's output current.
# Three more networks, reported beside hbm_peak, never the row's condition:
#   ideal: no L, no CS (not a tester: a current step)
#   slow:  L = 8.6 uH, rise 9.71 ns into a short -- the slowest network
#          inside the short-circuit window (9 uH gives 10.09 ns and fails),
#          and inside the 500 ohm window too;
#          decay 150.1 ns, peak 1.210 A (0.605 A/kV); into 500 ohm peak
#          0.938 A, rise 7.75 ns.
#   legal: L = 5.3 uH -- the fastest network of this topology (C, R, CS as
#          the row's) inside both windows, found by `fastest`: bisection on
#          L between 1.6 uH (outside) and 8.6 uH (inside), both windows
#          judged at every step, 12 steps, then L rounded up to 0.1 uH.  The
#          last bracket is 5.2692 .. 5.2709 uH (rise into 500 ohm 4.999 ns
#          at its low end); the 500 ohm rise is the only figure that binds.
#          At 5.3 uH, 2 kV: into a short peak 1.244 A (0.622 A/kV), rise
#          6.38 ns, decay 150.0 ns; into 500 ohm peak 0.957 A, rise 5.02 ns,
#          Ipr/Ips 0.769.  5.2 uH gives 4.94 ns into 500 ohm and fails.
# Issue 43's figures, from decks outside the project, reproduced here: the
# row's network into 500 ohm "0.99 A, 1.39 ns" and the fastest legal
# network "about 5.5 uH (5.0 ns into 500 ohm; 6.6 ns and 1.24 A into a
# short)" are the current at the network's output, before the 1 pF stray
# (cal500's ipk_out, rise_out): 0.990 A and 1.39 ns for 1.6 uH; 5.01 ns
# for 5.5 uH, and 6.59 ns, 1.242 A into a short.  The current in the load,
# which a probe on the 500 ohm resistor reads and this file judges, rises
# slower by the stray's charge: 0.987 A, 1.85 ns for 1.6 uH; 5.19 ns for
# 5.5 uH; hence 5.3 uH, not 5.5 uH.  Either way the row's network is
# outside the 500 ohm rise window (1.85 ns in the load, 1.39 ns at the
# output, against the window's 5 ns).
# The figures of 1.6, 5.2, 5.3, 5.5 and 8.6 uH and of the bisection were
# made by `STACKPAD_BUILD=/tmp/wc/t TESTS=hbm_source.test STACKPAD_JOBS=2
# tclsh tests/all.tcl` (ngspice, this file's cal and cal500 decks;
# tests/hbm_source.test prints each); those of 1.4, 1.5 and 9 uH by issue
# 14's runs of cal.
# hbm_source.test measures every network into both loads as the benches
# build it, expects the row's network outside the 500 ohm rise window and
# nothing else, the legal network inside both, and fails planted networks
# just outside each limit.

namespace eval ::sp::hbm {
    variable NET
    array set NET {
        fast  {C 100e-12 R 1500 L 1.6e-6 CS 1e-12}
        ideal {C 100e-12 R 1500 L 0 CS 0}
        slow  {C 100e-12 R 1500 L 8.6e-6 CS 1e-12}
        legal {C 100e-12 R 1500 L 5.3e-6 CS 1e-12}
    }
    # window into a short (per kV for the peak)
    variable WINDOW {ipk_per_kv {0.600 0.735} rise_ns {2 10} decay_ns {130 170}}
    # window into 500 ohm (per kV for the peak; Ipr/Ips: the 500 ohm peak
    # over the short's at the same zap voltage)
    variable WINDOW500 {ipk_per_kv {0.375 0.550} rise_ns {5 25} ratio_min 0.63}
    # transient length of a zap (4 decay times)
    variable T 600e-9
    # the bisection that found the legal network: bracket, steps, grid
    variable BISECT {lo 1.6e-6 hi 8.6e-6 steps 12 grid 0.1e-6}
}

# The network: dict C R L CS (farad, ohm, henry, farad).  which: fast (the
# spec's network), ideal, slow, legal.
proc ::sp::hbm::network {{which fast}} {
    variable NET
    if {![info exists NET($which)]} {
        return -code error "::sp::hbm::network: no network '$which' (fast, ideal, slow, legal)"
    }
    return $NET($which)
}

# Netlist lines of the network between node out and node ret, the capacitor
# charged to vz (a number or a {param} expression).  Element names carry the
# suffix sfx: Chbm<sfx> Rhbm<sfx> Lhbm<sfx> CShbm<sfx> and the 0 V ammeter
# Vhbm<sfx> at the output: the zap current is i(vhbm<sfx>), positive into
# the pad.  net: a network dict (default the spec's).
proc ::sp::hbm::lines {sfx out ret vz {net {}}} {
    if {$net eq ""} { set net [network] }
    dict with net {}
    set l [list "* HBM network (::sp::hbm) C=$C R=$R L=$L CS=$CS vz=$vz" \
        "Chbm$sfx hbmc$sfx $ret $C ic=$vz" \
        "Rhbm$sfx hbmc$sfx hbmr$sfx $R"]
    if {$L > 0} {
        lappend l "Lhbm$sfx hbmr$sfx hbml$sfx $L"
    } else {
        lappend l "Vlhbm$sfx hbmr$sfx hbml$sfx 0"
    }
    lappend l "Vhbm$sfx hbml$sfx $out 0"
    if {$CS > 0} { lappend l "CShbm$sfx $out $ret $CS" }
    return [join $l \n]
}

# The networks found in a deck's text: list of dicts sfx C R L CS vz (read
# from the element lines, not from the comment).
proc ::sp::hbm::parse {text} {
    set nets [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^C(S?)hbm(\S*)\s+\S+\s+\S+\s+(\S+)(?:\s+ic=(\S+))?} $line -> s sfx val ic]} {
            if {$s eq ""} {
                dict set nets $sfx C $val; dict set nets $sfx vz $ic
            } else {
                dict set nets $sfx CS $val
            }
        } elseif {[regexp -nocase {^Rhbm(\S*)\s+\S+\s+\S+\s+(\S+)} $line -> sfx val]} {
            dict set nets $sfx R $val
        } elseif {[regexp -nocase {^Lhbm(\S*)\s+\S+\s+\S+\s+(\S+)} $line -> sfx val]} {
            dict set nets $sfx L $val
        } elseif {[regexp -nocase {^Vlhbm(\S*)\s} $line -> sfx]} {
            dict set nets $sfx L 0
        }
    }
    set out {}
    dict for {sfx n} $nets {
        if {![dict exists $n CS]} { dict set n CS 0 }
        lappend out [dict merge [dict create sfx $sfx] $n]
    }
    return $out
}

# The source on a short at kv kilovolts: dict ipk (A) ipk_per_kv (A/kV)
# rise (s, 10-90 %) decay (s, peak to 36.8 % of peak).  The deck is
# dir/hbm_cal_<tag>.sp.
proc ::sp::hbm::cal {dir {net {}} {kv 2.0} {tag fast}} {
    variable T
    set deck [join [list \
        "* HBM network on a short, [expr {$kv*1000}] V" \
        [lines "" out 0 [expr {$kv*1000.0}] $net] \
        "Vshort out 0 0" \
        ".control" \
        "tran 0.01n $T 0 0.05n uic" \
        "let ish = i(vhbm)" \
        "meas tran ipk max ish" \
        "meas tran tpk max_at ish" \
        "let i10 = 0.1*ipk" \
        "let i90 = 0.9*ipk" \
        "let i37 = 0.368*ipk" \
        "meas tran t10 when ish=i10 rise=1" \
        "meas tran t90 when ish=i90 rise=1" \
        "meas tran t37 when ish=i37 fall=1" \
        "echo RESULT ipk \$&ipk >> hbm_cal_$tag.rows" \
        "let rise = t90-t10" \
        "let decay = t37-tpk" \
        "echo RESULT rise \$&rise >> hbm_cal_$tag.rows" \
        "echo RESULT decay \$&decay >> hbm_cal_$tag.rows" \
        ".endc" ".end"] \n]
    set r [::sp::sim::run $dir hbm_cal_$tag $deck]
    dict set r ipk_per_kv [expr {[dict get $r ipk] / $kv}]
    return $r
}

# The JS-001 window; returns the list of violations (empty: a legal source).
proc ::sp::hbm::check {cal} {
    variable WINDOW
    set bad {}
    set k [dict get $cal ipk_per_kv]
    set r [expr {[dict get $cal rise]*1e9}]
    set t [expr {[dict get $cal decay]*1e9}]
    lassign [dict get $WINDOW ipk_per_kv] a b
    if {$k < $a || $k > $b} { lappend bad [format "peak %.3f A/kV outside %.3f..%.3f A/kV" $k $a $b] }
    lassign [dict get $WINDOW rise_ns] a b
    if {$r < $a || $r > $b} { lappend bad [format "10-90 %% rise %.2f ns outside %g..%g ns" $r $a $b] }
    lassign [dict get $WINDOW decay_ns] a b
    if {$t < $a || $t > $b} { lappend bad [format "decay %.1f ns outside %g..%g ns" $t $a $b] }
    return $bad
}

# The source into 500 ohm at kv kilovolts: dict ipk (A) ipk_per_kv (A/kV)
# rise (s, 10-90 % of ipk) of the current in the 500 ohm load (what a probe
# on the load reads: the stray CS at the pin is the tester's, in parallel
# with the load), and ipk_out, rise_out: the same at the network's output
# (i(vhbm), before the stray; reported, not judged).  The deck is
# dir/hbm_cal500_<tag>.sp.
proc ::sp::hbm::cal500 {dir {net {}} {kv 2.0} {tag fast}} {
    variable T
    set f hbm_cal500_$tag
    set deck [join [list \
        "* HBM network into 500 ohm, [expr {$kv*1000}] V" \
        [lines "" out 0 [expr {$kv*1000.0}] $net] \
        "Vload out load 0" \
        "Rload load 0 500" \
        ".control" \
        "tran 0.01n $T 0 0.05n uic" \
        "let il = i(vload)" \
        "let io = i(vhbm)" \
        "meas tran ipk max il" \
        "meas tran ipko max io" \
        "let i10 = 0.1*ipk" \
        "let i90 = 0.9*ipk" \
        "let i10o = 0.1*ipko" \
        "let i90o = 0.9*ipko" \
        "meas tran t10 when il=i10 rise=1" \
        "meas tran t90 when il=i90 rise=1" \
        "meas tran t10o when io=i10o rise=1" \
        "meas tran t90o when io=i90o rise=1" \
        "let rise = t90-t10" \
        "let riseo = t90o-t10o" \
        "echo RESULT ipk \$&ipk >> $f.rows" \
        "echo RESULT rise \$&rise >> $f.rows" \
        "echo RESULT ipk_out \$&ipko >> $f.rows" \
        "echo RESULT rise_out \$&riseo >> $f.rows" \
        ".endc" ".end"] \n]
    set r [::sp::sim::run $dir $f $deck]
    dict set r ipk_per_kv [expr {[dict get $r ipk] / $kv}]
    return $r
}

# The 500 ohm window; returns the list of violations (empty: inside).  short:
# the same network's cal into a short at the same voltage (optional): then
# Ipr/Ips is judged too.
proc ::sp::hbm::check500 {cal {short {}}} {
    variable WINDOW500
    set bad {}
    set k [dict get $cal ipk_per_kv]
    set r [expr {[dict get $cal rise]*1e9}]
    lassign [dict get $WINDOW500 ipk_per_kv] a b
    if {$k < $a || $k > $b} {
        lappend bad [format "into 500 ohm: peak %.4f A (%.4f A/kV) outside %.3f..%.3f A/kV" [dict get $cal ipk] $k $a $b]
    }
    lassign [dict get $WINDOW500 rise_ns] a b
    if {$r < $a || $r > $b} {
        lappend bad [format "into 500 ohm: 10-90 %% rise %.3f ns outside %g..%g ns" $r $a $b]
    }
    if {$short ne ""} {
        set q [expr {[dict get $cal ipk] / [dict get $short ipk]}]
        set m [dict get $WINDOW500 ratio_min]
        if {$q < $m} { lappend bad [format "Ipr/Ips %.3f below %g" $q $m] }
    }
    return $bad
}

# Both windows for one network at kv: dict short (cal) r500 (cal500) bad
# (the violations of both).  Decks dir/hbm_cal_<tag>, hbm_cal500_<tag>.
proc ::sp::hbm::judge {dir net {kv 2.0} {tag fast}} {
    set s [cal $dir $net $kv $tag]
    set r [cal500 $dir $net $kv $tag]
    return [dict create short $s r500 $r bad [concat [check $s] [check500 $r $s]]]
}

# The fastest network of this topology inside both windows: bisection on L
# (the network's C, R, CS kept; the legal region's fast edge lies between
# lo, judged outside, and hi, judged inside) in a fixed count of steps, then
# L rounded up to the grid.  Returns dict lo hi (the last bracket, henry)
# steps L (the grid value) runs (one per judged L: L and the violations).
proc ::sp::hbm::fastest {dir {net {}} {kv 2.0}} {
    variable BISECT
    if {$net eq ""} { set net [network] }
    foreach k {lo hi steps grid} { set $k [dict get $BISECT $k] }
    set runs {}
    foreach {x want} [list $lo 0 $hi 1] {
        set b [dict get [judge $dir [dict replace $net L $x] $kv bis_end$want] bad]
        lappend runs [list $x $b]
        if {([llength $b] == 0) != $want} {
            return -code error "::sp::hbm::fastest: L $x is [expr {$want ? {outside} : {inside}}] the windows: no bracket ([join $b {; }])"
        }
    }
    for {set i 0} {$i < $steps} {incr i} {
        set m [expr {0.5*($lo+$hi)}]
        set b [dict get [judge $dir [dict replace $net L $m] $kv bis_$i] bad]
        lappend runs [list $m $b]
        if {[llength $b]} { set lo $m } else { set hi $m }
    }
    set L [expr {double([format %.6g [expr {ceil($hi/$grid - 1e-9)*$grid}]])}]
    return [dict create lo $lo hi $hi steps $steps L $L runs $runs]
}

# The name of a network dict among NET (fast, ideal, slow, legal), or "".
proc ::sp::hbm::which {net} {
    variable NET
    foreach w [lsort [array names NET]] {
        set ok 1
        foreach k {C R L CS} {
            if {[dict get $net $k] != [dict get $NET($w) $k]} { set ok 0; break }
        }
        if {$ok} { return $w }
    }
    return ""
}

# One line describing the network and its measured waveform into a short
# (cal) and, when given, into 500 ohm (c500).
proc ::sp::hbm::describe {cal {net {}} {c500 {}}} {
    if {$net eq ""} { set net [network] }
    set what [dict get {
        fast  "the row's HBM network (a bound, not a tester: inside JS-001's short-circuit window, faster than its 500 ohm rise window)"
        legal "the fastest legal HBM network (inside JS-001's windows into a short and into 500 ohm)"
        ideal "the ideal HBM network (not a tester)"
        slow  "the slowest legal HBM network (inside JS-001's windows into a short and into 500 ohm; the short's rise binds)"
        ""    "HBM network"
    } [which $net]]
    dict with net {}
    set t [format "%s: C %g pF, R %g ohm, L %g uH, stray C %g pF; into a short at 2 kV: peak %.3f A (%.3f A/kV), rise 10-90 %% %.2f ns, decay to 36.8 %% %.1f ns" \
        $what [expr {$C*1e12}] $R [expr {$L*1e6}] [expr {$CS*1e12}] [dict get $cal ipk] [dict get $cal ipk_per_kv] \
        [expr {[dict get $cal rise]*1e9}] [expr {[dict get $cal decay]*1e9}]]
    if {$c500 ne ""} {
        append t [format "; into 500 ohm: peak %.3f A, rise 10-90 %% %.2f ns" \
            [dict get $c500 ipk] [expr {[dict get $c500 rise]*1e9}]]
    }
    return $t
}
