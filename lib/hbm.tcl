# hbm.tcl -- the one HBM network of every HBM bench (issue 14, item 3).
#
# ANSI/ESDA/JEDEC JS-001 (cited by docs/reference cao2019 [85], JS-001-2017)
# defines HBM by the current waveform of the tester into a short, not by a
# circuit.  Figures used (JS-001, Table "waveform specification", at 2 kV;
# taken from the brief of issue 14 and from memory of the standard, not from
# a copy of it, which the project does not hold):
#   peak current Ips into a short  1.20 .. 1.47 A   (0.60 .. 0.735 A/kV;
#                                  1.33 A nominal, cao2019 line 951: 0.67 A/kV)
#   rise time tr (10-90 %)        2 .. 10 ns
#   decay time td (Ips -> 36.8 %) 130 .. 170 ns
# The network: C = 100 pF charged to the zap voltage, R = 1500 ohm, a series
# inductance L and a stray capacitance CS from the tester's output (the DUT
# pin) to the return (socket and board; cao2019 line 1135: "cable inductance
# and test board capacitance modeled in the HBM source").
#   L = 1.6 uH: the fastest source JS-001 allows, with a margin of about a
#     tenth of a nanosecond: measured into a short at 2 kV (ngspice, this
#     file's cal): rise 2.14 ns (the window's low end is 2 ns; L/R = 1.07 ns;
#     1.5 uH gives 2.02 ns, 1.4 uH 1.89 ns and fails), decay 149.9 ns
#     (RC = 150 ns), peak 1.296 A (0.648 A/kV).
#   CS = 1 pF: the smallest stray a socketed part sees (a probe tip and pin);
#     a larger stray only slows the pin's edge, so the smallest is the worst
#     case for the pad voltage.  Into a short it carries no current: the
#     short-circuit test does not see it.
# Two more networks, for the sensitivity only (reported beside hbm_peak):
#   ideal: no L, no CS (not a tester: a current step)
#   slow:  L = 8.6 uH, rise 9.71 ns into a short -- the slowest source inside
#          the window (9 uH gives 10.09 ns and fails); decay 150.1 ns,
#          peak 1.210 A (0.605 A/kV).
# hbm_source.test measures rise and decay of every network into a short as
# the benches build it and fails outside the window.

namespace eval ::sp::hbm {
    variable NET
    array set NET {
        fast  {C 100e-12 R 1500 L 1.6e-6 CS 1e-12}
        ideal {C 100e-12 R 1500 L 0 CS 0}
        slow  {C 100e-12 R 1500 L 8.6e-6 CS 1e-12}
    }
    # JS-001 window into a short (per kV for the peak)
    variable WINDOW {ipk_per_kv {0.600 0.735} rise_ns {2 10} decay_ns {130 170}}
    # transient length of a zap (4 decay times)
    variable T 600e-9
}

# The network: dict C R L CS (farad, ohm, henry, farad).  which: fast (the
# spec's network), ideal, slow.
proc ::sp::hbm::network {{which fast}} {
    variable NET
    if {![info exists NET($which)]} {
        return -code error "::sp::hbm::network: no network '$which' (fast, ideal, slow)"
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

# One line describing the network and its measured short-circuit waveform.
proc ::sp::hbm::describe {cal {net {}}} {
    if {$net eq ""} { set net [network] }
    dict with net {}
    return [format "HBM network (JS-001 fastest): C %g pF, R %g ohm, L %g uH, stray C %g pF; into a short at 2 kV: peak %.3f A (%.3f A/kV), rise 10-90 %% %.2f ns, decay to 36.8 %% %.1f ns" \
        [expr {$C*1e12}] $R [expr {$L*1e6}] [expr {$CS*1e12}] [dict get $cal ipk] [dict get $cal ipk_per_kv] \
        [expr {[dict get $cal rise]*1e9}] [expr {[dict get $cal decay]*1e9}]]
}
