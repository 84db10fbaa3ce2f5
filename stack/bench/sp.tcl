# stack/bench/sp.tcl -- S-parameters of a stack in shunt between two 50 ohm
# ports (thesis Figure 20), 0.5..10 GHz in 0.1 GHz steps (so 2.4 and 5 GHz are
# grid points).  Pad DC = RET = VDD = 3.3 V (the tile's RF-pad bias).
# Touchstone written by ngspice (wrs2p), read by post/sparam.py (scikit-rf):
# C = -1/(2 pi f Im Z21), Q = -Im Z21 / Re Z21, RL = -20 log|S11|,
# ML = 1/(1-|S11|^2)  (Characterization, Modeling And Implementation Of ESD Protection Of An RF
# Circuit, sections 1.7 and 3.3).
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
#    resistance floored at 10 ohm (rf_ddnw; 100 ohm with the dsub_2kv tubs of
#    section rf), its S-parameters with the extracted values.
#  * every string node started at the ends' potential (.nodeset,
#    ::sp::stackb::nodesets), the stack benches' DC iteration limit
#    (::sp::stackb::ITL1).
# The same figures (6 digits) with the extracted netlist's elements shuffled
# and at reltol 1e-4 (tests/stack_trend.test).
# short form (CI): 0.5..10 GHz, 96 points.  long form: 0.5..10 GHz, 951 points.
# Views: sp.csv (f, C, Q, RL, ML), cq.png (C and Q against frequency) and
# op.csv (the operating point: pad, RET and every string node, volts above
# SUB; ::sp::stackb::op_csv).
# Tub model (issue 43, docs/design-review.md g): both of the kit's n-well/p-sub
# models at every corner in both forms, each in tub_<model>_kit/, and above
# 27 C each model's hot bound (stack/bench/tub.tcl) in tub_<model>_bound/;
# the row takes the worse figure (the larger cpad_2g4, the smaller rl_5g) of
# the kit models at 27 C and below, of the bounds above it; every figure in
# tub_variant.tsv (basis kit or bound; role row, variant, or kit: the kit
# model's own figure beside a bound), the row's run's views copied into the
# run folder.

# The tub (n-well/p-sub) models (docs/design-review.md g) and their model
# sections: dsub_2kv (sg13g2_esd.lib, area only) -> rf, ddnwpsub (diodes.lib,
# area and sidewall) -> rf_ddnw.  stack_sp judges cpad_2g4 and rl_5g with the
# worse of the two (issue 43); TUB_ROW names the one the sizing study and
# the thesis comparison run (the larger capacitance at every corner so far).
namespace eval ::sp::stackb {
    variable TUB_ROW ddnwpsub
    variable TUB_SECTION {dsub_2kv rf ddnwpsub rf_ddnw}
    # the same with the hot bound's capacitor on every tub (models/stackpad.lib)
    variable HOT_SECTION {dsub_2kv rf_hot ddnwpsub rf_ddnw_hot}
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
proc ::sp::stackb::sp_run {d corner view form tub dir {hot {}}} {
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
        ".lib [::sp::root]/models/stackpad.lib [dict get [expr {[llength $hot] ? $::sp::stackb::HOT_SECTION : $TUB_SECTION}] $tub]" \
        [expr {[llength $hot] ? "* the hot bound of the tubs (stack/bench/tub.tcl)\n[::sp::tub::hot_param $hot]" : "* the tubs as the kit models them"}] \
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
        {*}[expr {[llength $hot] && [dict exists $hot neutral] && [dict get $hot neutral] ? [concat {*}[lmap t [tubs $d $view] {::sp::tub::neutral_lines [lindex $t 0]}]] : {}}] \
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
    set T [dict get $c temp]
    # every tub model (issue 43, design review g): the kit model's own
    # figure, and above the cards' tnom (27 C) the hot bound beside it; the
    # row takes the worse figure of all (the larger cpad_2g4, the smaller
    # rl_5g), the others are written beside it to tub_variant.tsv
    set tv [list [join {tub basis role corner temp_c cpad_2g4_fF rl_5g_dB} \t]]
    set figs {}
    foreach tub [dict keys $::sp::stackb::TUB_SECTION] {
        set xd [expr {$tub eq "ddnwpsub" ? [::sp::geom::gap $d] : 0}]
        if {$xd > 0 && $T > 27} {
            # the kit's ddnwpsub with a gap has no solution when hot (issue
            # 44; stack/bench/tub.tcl, neutral_lines): no kit figure
            lappend figs [list $tub kit [dict create cpad_2g4 NaN rl_5g NaN]]
        } else {
            set r [::sp::stackb::sp_run $d $corner $view $form $tub [::sp::sim::rundir $dir/tub_${tub}_kit]]
            lappend figs [list $tub kit $r]
        }
        if {$T > 27} {
            set h [::sp::tub::hot $tub $corner $dir $xd]
            if {[llength [dict get $h problems]]} {
                return -code error "stack_sp $name $view $corner: the hot bound is not a bound: [join [dict get $h problems] {; }]"
            }
            set hh [dict get $h hot]
            if {[dict get $h neutral]} { dict set hh neutral 1 }
            set rb [::sp::stackb::sp_run $d $corner $view $form $tub [::sp::sim::rundir $dir/tub_${tub}_bound] $hh]
            lappend figs [list $tub bound $rb]
        }
    }
    # the figures that count: above 27 C the bounds (each at least its kit
    # model's own: ::sp::tub::hot checks the coefficients, and here the
    # stack's figure), else the kit models'
    set count [expr {$T > 27 ? "bound" : "kit"}]
    set worst {}
    foreach f $figs {
        lassign $f tub basis r
        if {$basis ne $count} continue
        if {$worst eq "" || [dict get $r cpad_2g4] > [dict get [lindex $worst 2] cpad_2g4]} { set worst $f }
    }
    set rl_min {}
    foreach f $figs {
        lassign $f tub basis r
        if {$basis ne $count} continue
        if {$rl_min eq "" || [dict get $r rl_5g] < $rl_min} { set rl_min [dict get $r rl_5g] }
    }
    if {$T > 27} {
        foreach tub [dict keys $::sp::stackb::TUB_SECTION] {
            set k [lindex [lsearch -inline -index 0 -all $figs $tub] 0 2]
            set b [lindex [lsearch -inline -index 0 -all $figs $tub] 1 2]
            if {[dict get $k cpad_2g4] eq "NaN"} continue
            if {[dict get $b cpad_2g4] < [dict get $k cpad_2g4]} {
                return -code error "stack_sp $name $view $corner: the $tub bound's cpad_2g4 [dict get $b cpad_2g4] fF is below the kit model's own [dict get $k cpad_2g4] fF"
            }
        }
    }
    foreach f $figs {
        lassign $f tub basis r
        set role [expr {$basis ne $count ? "kit" : ($f eq $worst ? "row" : "variant")}]
        lappend tv [join [list $tub $basis $role $corner $T [dict get $r cpad_2g4] [dict get $r rl_5g]] \t]
    }
    ::sp::sim::write_atomic $dir/tub_variant.tsv [join $tv \n]\n
    # the row's run's views in the run folder itself (sp.csv, cq.png, op.csv)
    lassign $worst wtub wbasis
    foreach v {sp.csv cq.png op.csv} {
        file copy -force $dir/tub_${wtub}_$wbasis/$v $dir/$v
    }
    set rows {}
    lappend rows [list $name $view $corner $T cpad_2g4 [dict get [lindex $worst 2] cpad_2g4]]
    lappend rows [list $name $view $corner $T rl_5g $rl_min]
    return $rows
}
