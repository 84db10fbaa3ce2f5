# stack/bench/leak.tcl -- DC leakage of a stack over temperature.
#
# Bias (the tile's RF pad at rest): pad = 3.3 V from its own source, RET =
#   VDD = 3.3 V, SUB = 0 V, each from its own 0-ohm source so every current
#   is measured.  Model section 'leak' of models/stackpad.lib (kit dpantenna
#   per finger for p+/n-well, ddnwpsub for each n-well tub), .option
#   gmin=1e-18 so the solver's conductances do not mask pA.
# What flows: pad = RET, so the two strings have 0 V across them in total;
#   the only reverse-biased junctions are the n-well/p-sub junctions of the
#   tubs, each at about 3.3 V.  The pad's own tub (the last n-well of the
#   backward string) leaks straight from the pad into SUB; the tubs of
#   internal nodes are fed through the p+/n-well diodes from both ends, so
#   their leakage is shared between pad and RET.  leak = current drawn from
#   the pad source (positive out of the source into the pad).
# Temperatures -40, 27, 85, 125 C (long form adds every 15 C between).  The
#   spec rows are taken at their condition's temperature: leak_27 at 27 C and
#   leak_125 at 125 C, at every corner name (the corner selects the kit
#   MOS/RES/CAP sections; the kit has no process corner for these diodes, so
#   the three corners give the same diode numbers).
# Resolution: the force metal Rforce (33 mOhm, 30 S) between pad and SENSE
#   limits the pad current's numerical resolution to about 2e-14 A (double
#   precision on 3.3 V times 30 S); the KCL residue ipad+iret+isub is
#   printed beside every row.  reltol stays at its default: reltol=1e-6
#   makes the -40 C operating point fail (ngspice falls back to a transient
#   op that is not the DC solution).

proc ::sp::stackb::leak_at {d corner view dir temp} {
    set name [dict get $d name]
    set tag leak_[string map {- m} $temp]C
    set lines [list "* leakage of stack $name, corner $corner, $temp C, view $view"]
    lappend lines {*}[preamble $d $corner $view leak $temp]
    lappend lines {*}[::sp::stackb::nodesets $d $view]
    lappend lines [::sp::ports::inst Xdut $name stack {PAD pad SENSE sense RET ret SUB sub}] \
        "Vpad pad 0 3.3" "Vret ret 0 3.3" "Vsub sub 0 0" \
        ".option gmin=1e-18 abstol=1e-18 itl1=$::sp::stackb::ITL1" ".control" "op" \
        "let ipad = -i(vpad)" "let iret = -i(vret)" "let isub = -i(vsub)" \
        "echo RESULT ipad \$&ipad >> $tag.rows" "echo RESULT iret \$&iret >> $tag.rows" "echo RESULT isub \$&isub >> $tag.rows" \
        ".endc" ".end"
    # the runner (::sp::sim::run) refuses a transient-op fallback: not a DC solution
    set r [::sp::sim::run $dir $tag [join $lines \n]]
    dict set r temp $temp
    return $r
}

proc ::sp::bench::stack_leak {d corner view form} {
    ::sp::stackb::form $form
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set dir [::sp::stackb::rundir $d leak $view $corner]
    file mkdir $dir
    set temps {-40 27 85 125}
    if {$form eq "long"} { set temps {-40 -25 -10 5 20 27 35 50 65 80 85 95 110 125} }
    set rows {}
    set res [dict create]
    foreach t $temps {
        set r [::sp::stackb::leak_at $d $corner $view $dir $t]
        dict set res $t $r
        lappend rows [list $t [dict get $r ipad] [dict get $r iret] [dict get $r isub]]
    }
    ::sp::stackb::csv $dir/leak.csv {temp_C ipad_A iret_A isub_A} $rows
    ::sp::python post/leak_plot.py $dir/leak.csv $dir/leak.png \
        "leakage, stack $name, $view, corner $corner (kit sections; diodes have no corner), pad = RET = 3.3 V, SUB = 0"
    set rep [list "leakage of stack $name ([dict get $d file]), view $view, corner $corner (temperature swept)" \
        "pad = RET = VDD = 3.3 V, SUB = 0 V, model section leak, gmin 1e-18" \
        "currents out of each source into the stack (A); KCL residue = their sum (numerical resolution)" "" \
        [format "%-7s %12s %12s %12s %12s" temp_C I_pad I_RET I_SUB KCL_res]]
    foreach r $rows {
        lappend rep [format "%-7s %12.4e %12.4e %12.4e %12.1e" {*}$r [expr {[lindex $r 1]+[lindex $r 2]+[lindex $r 3]}]]
    }
    lappend rep "" "What flows: pad = RET, so the strings have 0 V across them in total; the reverse-biased\
 junctions are the n-well/p-sub junctions of the tubs (about 3.3 V each).  The pad's own tub (last\
 n-well of the backward string) leaks from the pad straight into SUB, RET's tub (last n-well of the\
 forward string) likewise from RET; the internal tubs are fed through the p+/n-well diodes from both\
 ends (their nodes settle a little below 3.3 V), so I_pad ~ I_RET ~ -I_SUB/2.  leak_27/leak_125 =\
 |I_pad| (a pad current in either direction is leakage).  Below about 2e-14 A the figure is the numerical\
 resolution (KCL residue), not a leakage, and its sign means nothing."
    lappend rep "" "plot: $dir/leak.png"
    ::sp::sim::write_atomic $dir/report.txt [join $rep \n]\n
    set out {}
    foreach {param t} {leak_27 27 leak_125 125} {
        set i [expr {abs([dict get $res $t ipad])}]
        lappend out [::sp::stackb::row $d $view $corner $t $param [format %.4g [expr {$i*1e9}]]]
    }
    return $out
}
