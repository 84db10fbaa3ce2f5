# stack/bench/sp.tcl -- S-parameters of a stack in shunt between two 50 ohm
# ports (thesis Figure 20), 0.5..10 GHz in 0.1 GHz steps (so 2.4 and 5 GHz are
# grid points).  Pad DC = RET = VDD = 3.3 V (the tile's RF-pad bias).
# Touchstone written by ngspice (wrs2p), read by post/sparam.py (scikit-rf):
# C = -1/(2 pi f Im Z21), Q = -Im Z21 / Re Z21, RL = -20 log|S11|,
# ML = 1/(1-|S11|^2)  (mehmood2013 section 1.7 and 3.3).
#
# Operating point started from every string node at 3.3 V (.nodeset,
# ::sp::stackb::nodesets) with the stack benches' DC iteration limit
# (::sp::stackb::ITL1): the extracted 16x16 at ff (-40 C) needs about 900
# Newton iterations.
# short form (CI): 0.5..10 GHz, 96 points.  long form: 0.5..10 GHz, 951 points.
# Views: sp.csv (f, C, Q, RL, ML) and cq.png (C and Q against frequency).

proc ::sp::bench::stack_sp {d corner view form} {
    set name [dict get $d name]
    set dir [::sp::sim::rundir [::sp::stackdir $name]/sp_${view}_$corner]
    set c [::sp::corners::get $corner]
    set npts [expr {$form eq "long" ? 951 : 96}]
    set deck [join [list \
        "* S-parameters of stack $name, corner $corner, [dict get $c temp] C, view $view" \
        [::sp::corners::spice $corner] \
        ".lib [::sp::root]/models/stackpad.lib esd" \
        ".include [::sp::stack_netlist $d $view]" \
        ".temp [dict get $c temp]" \
        "Xdut pad sense ret 0 $name" \
        {*}[::sp::stackb::nodesets $d $view] \
        "Vret ret 0 3.3" \
        "V1 pad 0 dc 3.3 ac 1 portnum 1 z0 50" \
        "V2 pad 0 dc 3.3 ac 1 portnum 2 z0 50" \
        ".option itl1=$::sp::stackb::ITL1" \
        ".control" \
        "sp lin $npts 0.5e9 10e9" \
        "let Rbase=50" \
        "wrs2p $name.s2p" \
        "echo RESULT done 1 >> sp.rows" \
        ".endc" ".end"] \n]
    ::sp::sim::run $dir sp $deck
    set r [::sp::python post/sparam.py $dir/$name.s2p $dir/sp.csv $dir/cq.png \
        "C and Q, stack $name, $view, corner $corner, [dict get $c temp] C, pad DC = RET = 3.3 V"]
    set rows {}
    lappend rows [list $name $view $corner [dict get $c temp] cpad_2g4 [dict get $r cpad_2g4]]
    lappend rows [list $name $view $corner [dict get $c temp] rl_5g [dict get $r rl_5g]]
    return $rows
}
