# clamp/bench/dcleak.tcl -- the protected DC pad's own leakage rows (issue 50).
#
# Rows leak_27 and leak_125 (spec/spec.tsv: per protected pad, pad 3.3 V,
# VDD 3.3 V) of block dcpad at the corner's mos/res/cap sections, at 27 and
# 125 C, on the schematic view (clamp/dcpad.spice) and the extracted one
# (<build>/dcpad/layout/dcpad.ext.spice, made by 'stackpad dcpad_layout').
# Diode views: the reverse-fitted ones the stacks' leakage rows use
# (models/padcell.lib leak: dpantenna per p+ stripe, ddnwpsub for the tub,
# dantenna for the n+ stripe; the extracted view's p+ stripes and tub through
# models/stackpad.lib leak, its metal at 100 kOhm at least there: nA through
# it drops 0.1 mV).  The diodes have no mismatch model and the rail clamp is
# not in the pad's path (pad = VDD), so no row of this bench depends on
# device matching: no Monte Carlo (issue 50 item 2).
# The current's sign: into the pad (the pad's source delivers it; positive
# when the pad sinks current to VSS or VDD).  Paths at pad = VDD = 3.3 V: the
# n+/p-sub diode (VSS -> pad) reverse biased by 3.3 V, the p+/n-well diode
# (pad -> VDD) at 0 V; the tub's n-well/p-sub current flows from VDD, not the
# pad (reported beside).  The row is |I(pad)| (a current either way is
# leakage).
# Beside the row, the shared Kelvin sense pad as it sits on the tile: the same
# pad with the tile's mux slices facing it (::sp::scan::stages of them, off:
# SEL = 0; their stack sides at the stacks' DC, 3.3 V, and at 0 V, 3.3 V
# across each off slice as in mux_off; the slices' schematic netlist on both
# views), reported, and judged against the row's limit by the report, not as
# the row (spec/open.tsv lists the sense pad when it breaks the limit).
# Report: <build>/clamp/dcleak_<view>_<corner>/leak_report.tsv.

proc ::sp::bench::dcpad_leak {d corner view form} {
    set c [::sp::corners::get $corner]
    if {$view ni {schematic extracted}} {
        return -code error -errorcode {STACKPAD INPUT} "dcpad_leak: view '$view' (allowed: schematic, extracted)"
    }
    set net [::sp::clamp::dcpad_netlist $view]
    set extra [expr {$view eq "schematic" ? {} : [list ".lib [::sp::root]/models/stackpad.lib leak"]}]
    set n [::sp::scan::stages]
    set dir [::sp::sim::rundir [::sp::clamp::dir dcleak $view $corner]]
    set l [list "* protected DC pad leakage at pad = VDD = 3.3 V, corner $corner, view $view" \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/padcell.lib leak" {*}$extra \
        ".include $net" \
        ".include [::sp::mux::netlist schematic]" \
        ".option gmin=1e-18 abstol=1e-16" \
        "* the pad alone" \
        "Vp pad 0 3.3" "Vd vdd 0 3.3" [::sp::ports::inst Xp dcpad dcpad {PAD pad VDD vdd VSS 0}] \
        "* the sense pad on the tile: the pad with $n off mux slices facing it" \
        "Vp2 pad2 0 3.3" "Vd2 vdd2 0 3.3" [::sp::ports::inst Xp2 dcpad dcpad {PAD pad2 VDD vdd2 VSS 0}] \
        "Vsel sel2 0 0" "Va a2 0 3.3" \
        "* the same with the slices' stack sides at 0 V: 3.3 V across every off slice (mux_off's reverse polarity)" \
        "Vp3 pad3 0 3.3" "Vd3 vdd3 0 3.3" [::sp::ports::inst Xp3 dcpad dcpad {PAD pad3 VDD vdd3 VSS 0}] "Va3 a3 0 0"]
    for {set i 0} {$i < $n} {incr i} {
        lappend l [::sp::ports::inst Xm$i sp_mux sp_mux {A a2 B pad2 SEL sel2 VDD vdd2 VSS 0}] \
            [::sp::ports::inst Xn$i sp_mux sp_mux {A a3 B pad3 SEL sel2 VDD vdd3 VSS 0}]
    }
    lappend l ".control"
    foreach t {27 125} {
        lappend l "option temp=$t" "op" \
            "let ip = -i(vp)" "let id = -i(vd)" "let ip2 = -i(vp2)" "let ip3 = -i(vp3)" \
            "echo RESULT ipad_$t \$&ip >> leak.rows" "echo RESULT ivdd_$t \$&id >> leak.rows" \
            "echo RESULT isense_$t \$&ip2 >> leak.rows" "echo RESULT isense0_$t \$&ip3 >> leak.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir leak [join $l \n]\n]
    set lim [dict create 27 [dict get [dict get [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]] leak_27] value] \
        125 [dict get [dict get [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]] leak_125] value]]
    set rep {}
    foreach t {27 125} {
        lappend rep [list ipad_$t [expr {[dict get $r ipad_$t]*1e9}] nA "into the pad at 3.3 V, VDD 3.3 V, $t C (the row: its magnitude)"] \
            [list ivdd_$t [expr {[dict get $r ivdd_$t]*1e9}] nA "from VDD (the tub's n-well/p-sub junction), $t C"] \
            [list isense_$t [expr {[dict get $r isense_$t]*1e9}] nA "into the sense pad on the tile: the pad and $n off mux slices (stack sides 3.3 V), $t C"] \
            [list isense_${t}_vs_limit [expr {abs([dict get $r isense_$t])*1e9 <= [dict get $lim $t] ? "within" : "over"}] - \
                "the sense pad on the tile against the row's limit [dict get $lim $t] nA"] \
            [list isense0_$t [expr {[dict get $r isense0_$t]*1e9}] nA "the same with the slices' stack sides at 0 V (3.3 V across each off slice), $t C"] \
            [list isense0_${t}_vs_limit [expr {abs([dict get $r isense0_$t])*1e9 <= [dict get $lim $t] ? "within" : "over"}] - \
                "that against the row's limit [dict get $lim $t] nA"]
    }
    ::sp::clamp::report $dir/leak_report.tsv "protected DC pad leakage, corner $corner ([dict get $c mos]), view $view" $rep
    set rows {}
    foreach t {27 125} row {leak_27 leak_125} {
        lappend rows [list dcpad $view $corner $t $row [format %.6g [expr {abs([dict get $r ipad_$t])*1e9}]]]
    }
    return $rows
}
