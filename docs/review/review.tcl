# docs/review/review.tcl -- the first ngspice figures of docs/design-review.md.
# Run:  tclsh stackpad review      (about 20 s; writes build/review/numbers.tsv)
# Each deck is hand-written here; the stack netlists come from the generator.

proc ::sp::review::decks {} {
    set s4 [::sp::input::read_stack [file join [::sp::root] tests cases stacks s4x4.stack]]
    set net [::sp::stack_netlist $s4 schematic]
    set esd ".lib [::sp::root]/models/stackpad.lib esd"
    set leak ".lib [::sp::root]/models/stackpad.lib leak"
    set d {}

    # b: what 3.3 V DC on the pad does to a string returned to VSS or to VDD
    foreach {tag lib} [list esd $esd leak $leak] {
        foreach {rtag ret} {vss 0 vdd 3.3} {
            lappend d topo_${tag}_$rtag [join [list "* 4x4, pad 3.3 V, RET=$ret, model $tag" \
                ".lib cornerDIO.lib dio_tt" $lib ".include $net" ".option gmin=1e-18" \
                "Xd pad sense ret 0 s4x4" "Vp pad 0 3.3" "Vr ret 0 $ret" \
                ".control" "foreach t 27 125" "set temp=\$t" "op" \
                "let ip = -i(vp)" "echo RESULT ipad_\$t \$&ip >> topo_${tag}_$rtag.rows" "end" ".endc" ".end"] \n]
        }
    }
    # b: a negative swing with RET = VSS: pad at -1 V (n-well of the backward string on the pad)
    lappend d negswing_vss [join [list "* 4x4, RET=VSS, pad -1 V" ".lib cornerDIO.lib dio_tt" \
        $esd ".include $net" "Xd pad sense 0 0 s4x4" "Vp pad 0 -1" \
        ".control" "op" "let ip = -i(vp)" "echo RESULT ipad_m1V \$&ip >> negswing_vss.rows" ".endc" ".end"] \n]
    # e: harmonics of the 4x4 at 900 MHz, 50 ohm source and load, RET = VDD or VSS
    foreach {rtag ret} {vdd 3.3 vss 0} {
        foreach p {20 23} {
            set vs [expr {sqrt(8*50*pow(10,($p-30)/10.0))}]
            lappend d harm_${rtag}_$p [join [list "* 4x4 harmonics, RET=$ret, P_av=$p dBm" \
                ".lib cornerDIO.lib dio_tt" $esd ".include $net" \
                "Xd pad sense ret 0 s4x4" "Vr ret 0 $ret" \
                "Vs s 0 dc $ret sin($ret $vs 900e6)" "Rs s pad 50" "Rl pad rl 50" "Vl rl 0 $ret" \
                ".control" "tran 5p 30n 0 5p" \
                "fourier 900e6 v(pad) > harm_${rtag}_$p.four" \
                "meas tran vmin min v(pad) from=20n to=30n" \
                "echo RESULT vmin \$&vmin >> harm_${rtag}_$p.rows" ".endc" ".end"] \n]
        }
    }
    # hbm: 2 kV, the one HBM network (lib/hbm.tcl), stack alone pad -> RET (grounded)
    foreach {pol v} {pos 2000 neg -2000} {
        lappend d hbm_$pol [join [list "* 4x4 2 kV HBM $pol, stack alone" ".lib cornerDIO.lib dio_tt" \
            $esd ".include $net" "Xd pad sense 0 0 s4x4" \
            [::sp::hbm::lines "" pad 0 $v] \
            ".control" "tran 0.1n 300n uic" "meas tran vmax max v(pad)" "meas tran vmin min v(pad)" \
            "echo RESULT vmax \$&vmax >> hbm_$pol.rows" "echo RESULT vmin \$&vmin >> hbm_$pol.rows" ".endc" ".end"] \n]
    }
    # mux / clamp first sizing: HV MOS off current per um; transmission gate Ron
    lappend d mos_leak [join [list "* HV MOS off current, 10 um, Vds 3.3 V" ".lib cornerMOShv.lib mos_tt" \
        ".option gmin=1e-18" "XN d 0 0 0 sg13_hv_nmos w=10u l=0.45u ng=1" \
        "XP dp vdd vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1" "Vd d 0 3.3" "Vdd vdd 0 3.3" "Vdp dp 0 0" \
        ".control" "foreach t 27 125" "set temp=\$t" "op" \
        "let in = -i(vd)/10" "let ip = i(vdp)/10" "echo RESULT ioffn_per_um_\$t \$&in >> mos_leak.rows" \
        "echo RESULT ioffp_per_um_\$t \$&ip >> mos_leak.rows" "end" ".endc" ".end"] \n]
    lappend d tg_ron [join [list "* TG nmos 100/0.45 pmos 200/0.45, Ron over 0..3.3 V" ".lib cornerMOShv.lib mos_tt" \
        "XN a vdd b 0 sg13_hv_nmos w=100u l=0.45u ng=10" "XP a 0 b vdd sg13_hv_pmos w=200u l=0.45u ng=20" \
        "Vdd vdd 0 3.3" "Va a 0 0" "Ib 0 b 1m" ".control" "dc va 0 3.3 0.05" \
        "let ron=(v(b)-v(a))/1m" "meas dc rmax max ron" "echo RESULT ron_max \$&rmax >> tg_ron.rows" ".endc" ".end"] \n]
    return $d
}

proc ::sp::review::run {} {
    set dir [file join [::sp::build] review]
    set rows {}
    foreach {name deck} [decks] {
        set r [::sp::sim::run $dir $name $deck]
        # fourier output (the harmonic decks write it to NAME.four, a file of
        # its own): harmonic magnitudes
        set four [file join $dir $name.four]
        set log [expr {[file exists $four] ? [::sp::sim::readfile $four] : ""}]
        foreach k {1 2 3} {
            if {[regexp -line "^ $k\\s+\\S+\\s+(\\S+)\\s+\\S+\\s+(\\S+)" $log -> mag norm]} {
                dict set r h${k}_dbc [format %.1f [expr {20*log10($norm)}]]
            }
        }
        dict for {k v} $r {
            if {$k eq "h1_dbc"} continue
            lappend rows [list $name $k $v]
            puts [format "%-16s %-18s %s" $name $k $v]
        }
    }
    ::sp::sim::write_atomic [file join $dir numbers.tsv] \
        [join [lmap r $rows {join $r \t}] \n]\n
}
