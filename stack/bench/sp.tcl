# stack/bench/sp.tcl -- S-parameters of a stack in shunt between two 50 ohm
# ports (thesis Figure 20), 0.5..10 GHz in 0.1 GHz steps (so 2.4 and 5 GHz are
# grid points).  Pad DC = RET = VDD = 3.3 V (the tile's RF-pad bias).
# Touchstone written by ngspice (wrs2p), read by post/sparam.py (scikit-rf):
# C = -1/(2 pi f Im Z21), Q = -Im Z21 / Re Z21, RL = -20 log|S11|,
# ML = 1/(1-|S11|^2)  (mehmood2013 section 1.7 and 3.3).
#
# Operating point (issue 14; docs/design-review.md f), set by the devices:
#  * gmin ::sp::stackb::GMIN_SP (1e-22 S), below 0.2 % of the smallest
#    device current of the stack (the tub's 1.7e-19 A at -40 C); the figures
#    are the same at 1e-23 S.
#  * the deck's reference is the string's potential: pad = RET = node 0,
#    SUB = -3.3 V (pad DC = RET = VDD = 3.3 V above SUB = VSS: the same
#    circuit, every source an AC short to node 0 as before).  ngspice solves
#    for node voltages, not their changes, and the rounding of the Newton
#    matrix (conductances from 0.8 S, a diode's series resistance, to
#    4e-14 S, a p+/n-well junction at -40 C) scales with them: at 3.3 V it
#    was millivolts (no DC solution at -40 C below gmin 1e-15; at 27 C and
#    gmin 1e-17 the extracted 16x16's nodes came out up to 0.56 V above the
#    string's ends, by Magic's element order); at the string's potential
#    the internal nodes sit within the devices' own offsets of 0 V.
#  * model section rf (models/stackpad.lib): the extracted metal's DC
#    resistance floored at 10 ohm, its S-parameters with the extracted values.
#  * every string node started at the ends' potential (.nodeset,
#    ::sp::stackb::nodesets), the stack benches' DC iteration limit
#    (::sp::stackb::ITL1).
# The same figures (6 digits) with the extracted netlist's elements shuffled
# and at reltol 1e-4 (tests/stack_trend.test).
# short form (CI): 0.5..10 GHz, 96 points.  long form: 0.5..10 GHz, 951 points.
# Views: sp.csv (f, C, Q, RL, ML), cq.png (C and Q against frequency) and
# op.csv (the operating point: pad, RET and every string node, volts above
# SUB; ::sp::stackb::op_csv).
# Tub model: the row's (TUB_ROW, below) and, in the long form, beside it the
# kit's other n-well/p-sub model, in tub_<model>/ with both figures in
# tub_variant.tsv (docs/design-review.md g).

# The tub (n-well/p-sub) model of the row and its variant (docs/design-
# review.md g): TUB_ROW names the model cpad_2g4 and rl_5g are judged with,
# the other one is run beside it and written to the run folder's
# tub_variant.tsv (cpad_2g4 and rl_5g with each model).  Model section per
# tub: dsub_2kv (sg13g2_esd.lib, area only) -> rf, ddnwpsub (diodes.lib,
# area and sidewall) -> rf_ddnw.
namespace eval ::sp::stackb {
    variable TUB_ROW ddnwpsub
    variable TUB_SECTION {dsub_2kv rf ddnwpsub rf_ddnw}
}

# The operating point's Newton tolerance (ngspice's default reltol 1e-3):
# with ddnwpsub tubs (issue 30) the extracted 16x16's mid-string nodes at
# 125 C sag far enough that at 1e-3 cpad_2g4 moved by up to 0.003 fF with
# Magic's element order (213.295 .. 213.301 fF); at 1e-4 it is 213.292 fF
# in every order, as at 1e-5 (tests/stack_sp_op.test).
namespace eval ::sp::stackb { variable RELTOL_SP 1e-4 }

# One S-parameter run of stack d with the tub model tub (a key of
# TUB_SECTION) in the run folder dir.  Returns the dict of post/sparam.py's
# RESULT lines (cpad_2g4, rl_5g, ...).
proc ::sp::stackb::sp_run {d corner view form tub dir} {
    variable TUB_SECTION
    if {![dict exists $TUB_SECTION $tub]} {
        return -code error -errorcode {STACKPAD INPUT} "tub model '$tub' (allowed: [join [dict keys $TUB_SECTION] {, }])"
    }
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set npts [expr {$form eq "long" ? 951 : 96}]
    set deck [join [list \
        "* S-parameters of stack $name, corner $corner, [dict get $c temp] C, view $view, tub model $tub" \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/stackpad.lib [dict get $TUB_SECTION $tub]" \
        ".include [::sp::stack_netlist $d $view]" \
        ".temp [dict get $c temp]" \
        "* reference: the string's potential (pad = RET = 0 V, SUB = -3.3 V)" \
        [::sp::ports::inst Xdut $name stack {PAD pad SENSE sense RET ret SUB sub}] \
        {*}[nodesets $d $view 0] \
        "Vret ret 0 0" \
        "Vsub sub 0 -3.3" \
        "V1 pad 0 dc 0 ac 1 portnum 1 z0 50" \
        "V2 pad 0 dc 0 ac 1 portnum 2 z0 50" \
        ".option reltol=$::sp::stackb::RELTOL_SP" \
        ".option gmin=$::sp::stackb::GMIN_SP itl1=$::sp::stackb::ITL1" \
        ".control" \
        "sp lin $npts 0.5e9 10e9" \
        "let Rbase=50" \
        "wrs2p $name.s2p" \
        "op" \
        "print all > op.txt" \
        "echo RESULT done 1 >> sp.rows" \
        ".endc" ".end"] \n]
    ::sp::sim::run $dir sp $deck
    op_csv $d $view $dir/op.txt $dir/op.csv
    return [::sp::python post/sparam.py $dir/$name.s2p $dir/sp.csv $dir/cq.png \
        "C and Q, stack $name, $view, corner $corner, [dict get $c temp] C, pad DC = RET = 3.3 V, tub $tub"]
}

proc ::sp::bench::stack_sp {d corner view form} {
    set name [dict get $d name]
    set dir [::sp::sim::rundir [::sp::stackdir $name]/sp_${view}_$corner]
    set c [::sp::corners::get $corner]
    set row $::sp::stackb::TUB_ROW
    set r [::sp::stackb::sp_run $d $corner $view $form $row $dir]
    # the other tub model beside the row (report only; long form: the short
    # form of CI keeps one run per corner, the sizing study runs both)
    set tv [list [join {tub role corner temp_c cpad_2g4_fF rl_5g_dB} \t]]
    lappend tv [join [list $row row $corner [dict get $c temp] [dict get $r cpad_2g4] [dict get $r rl_5g]] \t]
    foreach tub [dict keys $::sp::stackb::TUB_SECTION] {
        if {$tub eq $row || $form ne "long"} continue
        set vdir [::sp::sim::rundir $dir/tub_$tub]
        set rv [::sp::stackb::sp_run $d $corner $view $form $tub $vdir]
        lappend tv [join [list $tub variant $corner [dict get $c temp] [dict get $rv cpad_2g4] [dict get $rv rl_5g]] \t]
    }
    ::sp::sim::write_atomic $dir/tub_variant.tsv [join $tv \n]\n
    set rows {}
    lappend rows [list $name $view $corner [dict get $c temp] cpad_2g4 [dict get $r cpad_2g4]]
    lappend rows [list $name $view $corner [dict get $c temp] rl_5g [dict get $r rl_5g]]
    return $rows
}
