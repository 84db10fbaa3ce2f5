# clamp/bench/leak.tcl -- standby leakage of the rail clamp (issue 4, bench 4).
#
# Operating point, VDD = 3.3 V, gmin 1e-18, at -40, 27, 85, 125 C with the
# corner's mos/res/cap sections (the temperature is swept, not the corner's
# default).  Also the protected DC pad's dual diode in its reverse-fitted
# view (models/padcell.lib leak), pad at 0 V and at 3.3 V, VDD 3.3 V: these
# feed the tile standby budget and the per-pad leakage, reported only.
# Result: clamp_leak (nA) at 27 C.  Report: build/clamp/leak_<view>_<corner>/leak_report.tsv.
# Short and long forms are the same (four operating points).
# View central (issue 31): the central block's clamp face (::sp::clamp::
# netlist): clamp_leak is then all the block draws from VDD at 3.3 V with
# its RF pad open: the clamp, the 4x4's tubs (RET's directly, the others
# through the strings; model section leak of models/stackpad.lib) and the
# n-well ring's junction.

namespace eval ::sp::clamp {}

proc ::sp::bench::clamp_leak {d corner view form} {
    ::sp::corners::get $corner
    set dir [::sp::sim::rundir [::sp::clamp::dir leak $view $corner]]
    set temps {-40 27 85 125}
    set l [list "* clamp and dcpad leakage at 3.3 V, corner $corner, view $view" \
        [::sp::clamp::kit_lines $corner] \
        ".lib [::sp::root]/models/padcell.lib leak" \
        [::sp::clamp::include $view leak] \
        ".include [::sp::clamp::dcpad_netlist schematic]" \
        ".option gmin=1e-18" \
        "Vdd vdd 0 3.3" \
        [::sp::ports::inst Xcl clamp clamp {VDD vdd VSS 0}] \
        "* dual-diode pad at 3.3 V and at 0 V, each on its own VDD source" \
        "Vph padh 0 3.3" "Vdh vddh 0 3.3" [::sp::ports::inst Xph dcpad dcpad {PAD padh VDD vddh VSS 0}] \
        "Vpl padl 0 0"   "Vdl vddl 0 3.3" [::sp::ports::inst Xpl dcpad dcpad {PAD padl VDD vddl VSS 0}] \
        ".control"]
    foreach t $temps {
        set n [string map {- m} $t]
        lappend l "option temp=$t" "op" \
            "echo RESULT clamp_$n \$&i(vdd) >> leak.rows" \
            "echo RESULT padh_$n \$&i(vph) >> leak.rows" "echo RESULT padl_$n \$&i(vpl) >> leak.rows" \
            "echo RESULT vddh_$n \$&i(vdh) >> leak.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir leak [join $l \n]\n]
    set rep {}
    foreach t $temps {
        set n [string map {- m} $t]
        # ngspice source currents flow into the + terminal: a load draws -I
        lappend rep [list clamp_leak_$n [expr {-[dict get $r clamp_$n]*1e9}] nA "clamp at VDD 3.3 V, $t C"]
    }
    foreach t $temps {
        set n [string map {- m} $t]
        lappend rep [list dcpad_pad33_$n [expr {-[dict get $r padh_$n]*1e9}] nA "dual-diode pad at 3.3 V, VDD 3.3 V, $t C: pad current"]
        lappend rep [list dcpad_pad0_$n [expr {[dict get $r padl_$n]*1e9}] nA "dual-diode pad at 0 V, VDD 3.3 V, $t C: current out of the pad"]
        lappend rep [list dcpad_vdd_$n [expr {-[dict get $r vddh_$n]*1e9}] nA "dual-diode pad at 3.3 V: VDD current (n-well tub to p-sub), $t C"]
    }
    ::sp::clamp::report $dir/leak_report.tsv "leakage at 3.3 V, corner $corner (mos/res/cap), view $view" $rep
    set leak27 [expr {-[dict get $r clamp_27]*1e9}]
    return [list [list clamp $view $corner 27 clamp_leak $leak27]]
}
