# mux/bench/load.tcl -- what one mux slice hangs on the stack's sense node
# (issue 7, docs/mux-review.md "Loading of the RF pad"; a report, no spec row).
#
# The Kelvin sense node is the stack's top node, i.e. the RF pad itself
# (stack/netlist: PAD reaches SENSE through 33 mOhm of force metal).  The
# slice's A side is a p+ diffusion in an n-well at VDD and an n+ diffusion in
# the p-substrate: a capacitance and two junction diodes on the RF pad.
# Bench: slice off (SEL = 0), VDD = 3.3 V, B (shared pad) at 3.3 V.
#   C_A: small-signal capacitance at A, A biased at 3.3 V (the RF pad's DC),
#        at 2.4 GHz (C = Im(Y)/omega)
#   I_A: DC current into A for A = 3.3 + 0.3/0.5/0.7/1.0 V and A = -0.3/-0.5/-0.7 V
#        (the pad's swing above VDD and below VSS: the A-side junctions)
# Report <build>/report/mux/mux_load_<view>_<corner>.tsv

proc ::sp::bench::mux_load {d corner view form} {
    set c [::sp::corners::get $corner]
    set t [dict get $c temp]
    set dir [::sp::sim::rundir [file join [::sp::mux::dir] load_${view}_$corner]]
    set l [list [::sp::mux::head "mux slice load on the sense node" $corner $view $t] \
        "Vdd vdd 0 3.3" "Vsel sel 0 0" "Vb b 0 3.3" \
        "Va a 0 dc 3.3 ac 1" [::sp::ports::inst Xm sp_mux sp_mux {A a B b SEL sel VDD vdd VSS 0}] \
        ".control" \
        "ac lin 1 2.4e9 2.4e9" \
        "let ca=-imag(i(Va))/(2*pi*2.4e9)" "echo RESULT ca \$&ca >> load.rows"]
    foreach v {3.6 3.8 4.0 4.3 -0.3 -0.5 -0.7} {
        set k [string map {. p - m} $v]
        lappend l "alter Va dc=$v" "op" "let ia=-i(Va)" "echo RESULT ia_$k \$&ia >> load.rows"
    }
    lappend l ".endc" ".end"
    set r [::sp::sim::run $dir load [join $l \n]]
    set rep [list "# one mux slice, off, seen from A (the stack's sense node = the RF pad), corner $corner ([dict get $c mos], $t C), view $view" \
        [format "C_A_at_3V3_2G4_fF\t%.1f" [expr {[dict get $r ca]*1e15}]] \
        "V_A\tI_into_A_A"]
    foreach v {3.6 3.8 4.0 4.3 -0.3 -0.5 -0.7} {
        set k [string map {. p - m} $v]
        lappend rep [format "%s\t%.4g" $v [dict get $r ia_$k]]
    }
    ::sp::mux::report mux_load_${view}_$corner.tsv $rep
    return {}
}
