# mux/bench/off.tcl -- off-leakage of one mux slice with 3.3 V across the gate.
#
# Bench: slice deselected (SEL = 0 V, VDD = 3.3 V).  Two polarities:
#   fwd  A (stack side) = 3.3 V, B (shared pad) = 0 V
#   rev  A = 0 V,                B = 3.3 V
# Measured: the current in the ideal source holding B, i.e. everything that
# flows into or out of the shared pad node through this slice (channel
# sub-threshold current plus the B-side junctions).  The worse polarity is the
# row.  .option gmin=1e-18 (leakage).  Rows, at every corner's models:
#   mux_off      27 C   (pA)   spec: <= 100 pA
#   mux_off_125  125 C  (nA)   spec: <= 20 nA
# Report <build>/report/mux/mux_off_<view>_<corner>.tsv: both polarities, the
# A-side current, -40/27/85/125 C, and the sum at the shared pad for the
# tile's off slices (stages - 1 slices off while one is selected).

proc ::sp::bench::mux_off {d corner view form} {
    ::sp::corners::get $corner
    set dir [::sp::sim::rundir [file join [::sp::mux::dir] off_${view}_$corner]]
    set temps {27 125}
    if {$form eq "long"} { set temps {-40 27 85 125} }
    set lines [list "* mux off-leakage, corner $corner, view $view" \
        [::sp::corners::spice $corner] \
        ".include [::sp::mux::netlist $view]" \
        ".option gmin=1e-18 abstol=1e-16" \
        "Vdd vdd 0 3.3" "Vsel sel 0 0" \
        "Vaf af 0 3.3" "Vbf bf 0 0" [::sp::ports::inst Xf sp_mux sp_mux {A af B bf SEL sel VDD vdd VSS 0}] \
        "Var ar 0 0" "Vbr br 0 3.3" [::sp::ports::inst Xr sp_mux sp_mux {A ar B br SEL sel VDD vdd VSS 0}] \
        ".control"]
    foreach t $temps {
        set tn [string map {- m} $t]
        lappend lines "set temp=$t" "op" \
            "let ibf=abs(i(Vbf))" "let ibr=abs(i(Vbr))" \
            "let iaf=abs(i(Vaf))" "let iar=abs(i(Var))" \
            "echo RESULT ibf_$tn \$&ibf >> off.rows" "echo RESULT ibr_$tn \$&ibr >> off.rows" \
            "echo RESULT iaf_$tn \$&iaf >> off.rows" "echo RESULT iar_$tn \$&iar >> off.rows"
    }
    lappend lines ".endc" ".end"
    set r [::sp::sim::run $dir off [join $lines \n]]
    set n [::sp::scan::stages]
    set rep [list "# mux off-leakage, one slice, SEL = 0, VDD = 3.3 V, corner $corner ([dict get [::sp::corners::get $corner] mos]), view $view" \
        "# fwd: A = 3.3 V, B = 0; rev: A = 0, B = 3.3 V.  I_B = current at the shared pad node." \
        "# pad_sum: [expr {$n-1}] off slices at the shared pad (one of $n selected), worse polarity" \
        "temp_c\tIB_fwd_pA\tIB_rev_pA\tIA_fwd_pA\tIA_rev_pA\tIB_worst_pA\tpad_sum_nA"]
    set rows {}
    foreach t $temps {
        set tn [string map {- m} $t]
        set w [expr {max([dict get $r ibf_$tn], [dict get $r ibr_$tn])}]
        lappend rep [format "%s\t%.4g\t%.4g\t%.4g\t%.4g\t%.4g\t%.4g" $t \
            [expr {[dict get $r ibf_$tn]*1e12}] [expr {[dict get $r ibr_$tn]*1e12}] \
            [expr {[dict get $r iaf_$tn]*1e12}] [expr {[dict get $r iar_$tn]*1e12}] \
            [expr {$w*1e12}] [expr {$w*($n-1)*1e9}]]
        if {$t == 27} { lappend rows [list mux $view $corner 27 mux_off [format %.6g [expr {$w*1e12}]]] }
        if {$t == 125} { lappend rows [list mux $view $corner 125 mux_off_125 [format %.6g [expr {$w*1e9}]]] }
    }
    ::sp::mux::report mux_off_${view}_$corner.tsv $rep
    return $rows
}
