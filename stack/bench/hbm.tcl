# stack/bench/hbm.tcl -- human-body-model zap of a stack, pad to RET.
#
# Source (JS-001 style): 100 pF charged to the stress voltage (initial
# condition, .tran uic), 1500 ohm and a series inductance Ls = 2.5 uH.
#   JS-001 specifies the short-circuit waveform, not a circuit: peak
#   0.60..0.73 A/kV (1.20..1.47 A at 2 kV), 10-90 % rise 2..10 ns, decay
#   130..170 ns.  Ls is the tester's parasitic: the often quoted 7.5 uH gives
#   (measured with hbm_cal) 0.610 A/kV and 8.6 ns, at the slow, low edge of
#   the window, and a pad peak 0.3 V lower on the 4x4; 2.5 uH gives
#   0.640 A/kV, 3.2 ns, 150 ns -- the fast end of a legal tester, the worse
#   case for the pad voltage, so hbm_peak is stated for it.  hbm_cal below
#   measures the source on a short (a test).
# DUT: the stack alone, VDD and VSS unpowered: RET = 0 V reference, SUB
#   floating (1 GOhm to RET for DC).  Floating SUB is the worst case for the
#   negative zap: the backward string must carry it, as the forward string
#   carries the positive one.  The SUB = RET case (n-well/p-sub junction of
#   the pad's tub conducts) is run too and written to the report only.
# Figures: hbm_peak = max |V(pad) - V(RET)| over both polarities at 2 kV
#   (spec row).  Report (build/stacks/<name>/hbm_<view>_<corner>/report.txt):
#   peak current, peak voltage per polarity, peak current and dissipated
#   energy of every junction of the stack (esd model section).
# short form: 2 kV, both polarities.  long form: also the sweep
#   250 V .. 4 kV both polarities (hbm_sweep.csv).

namespace eval ::sp::stackb {
    variable HBM_C 100e-12
    variable HBM_R 1500
    variable HBM_L 2.5e-6
    variable HBM_T 600e-9
}

# The HBM source between node 'pad' and ground, charged to {vz}.
proc ::sp::stackb::hbm_source {} {
    variable HBM_C; variable HBM_R; variable HBM_L
    return [join [list \
        "* HBM source: C=$HBM_C charged to vz, R=$HBM_R, Ls=$HBM_L" \
        "Cz chg 0 $HBM_C ic={vz}" \
        "Rz chg lz1 $HBM_R" \
        "Lz lz1 pad $HBM_L"] \n]
}

# Calibrate the source on a short: returns dict ipk (A) ipk_per_kv (A/kV)
# rise (s, 10-90 %) decay (s, peak to 36.8 % of peak).
proc ::sp::stackb::hbm_cal {dir {kv 2.0}} {
    variable HBM_T
    set deck [join [list \
        "* HBM source calibration on a short, [expr {$kv*1000}] V" \
        ".param vz=[expr {$kv*1000.0}]" \
        [hbm_source] \
        "Vshort pad 0 0" \
        ".control" \
        "tran 0.02n $HBM_T uic" \
        "let ish = i(lz)" \
        "meas tran ipk max ish" \
        "let i10 = 0.1*ipk" \
        "let i90 = 0.9*ipk" \
        "let i37 = 0.368*ipk" \
        "meas tran t10 when ish=i10 rise=1" \
        "meas tran t90 when ish=i90 rise=1" \
        "let di = deriv(ish)" \
        "meas tran tpk when di=0 fall=1" \
        "meas tran t37 when ish=i37 fall=1" \
        "echo RESULT ipk \$&ipk" \
        "let rise = t90-t10" \
        "let decay = t37-tpk" \
        "echo RESULT rise \$&rise" \
        "echo RESULT decay \$&decay" \
        ".endc" ".end"] \n]
    set r [::sp::sim::run $dir hbm_cal $deck]
    dict set r ipk_per_kv [expr {[dict get $r ipk] / $kv}]
    return $r
}

# The JS-001 short-circuit window; returns the list of violations (empty
# when the source is a legal HBM source).
proc ::sp::stackb::hbm_cal_check {cal} {
    set bad {}
    set k [dict get $cal ipk_per_kv]
    set r [expr {[dict get $cal rise]*1e9}]
    set t [expr {[dict get $cal decay]*1e9}]
    if {$k < 0.60 || $k > 0.73} { lappend bad [format "peak %.3f A/kV outside 0.60..0.73 A/kV" $k] }
    if {$r < 2 || $r > 10}      { lappend bad [format "10-90 %% rise %.2f ns outside 2..10 ns" $r] }
    if {$t < 130 || $t > 170}   { lappend bad [format "decay %.1f ns outside 130..170 ns" $t] }
    return $bad
}

# One HBM deck: zaps at the voltages vlist (signed, V); sub is 'float' or
# 'ret'.  Returns a list of dicts: vz vpk (V, signed extreme of V(pad)) ipk
# (A, signed extreme) dev (dict name -> {ipk_A energy_J}).
proc ::sp::stackb::hbm_run {d corner view dir tag vlist sub {withdev 1}} {
    variable HBM_T
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    set lines [list "* HBM zap of stack $name, corner $corner, [dict get $c temp] C, view $view, SUB $sub"]
    lappend lines {*}[preamble $d $corner $view esd]
    lappend lines ".param vz=1000" [hbm_source] "Xdut pad sense ret sub $name" "Vret ret 0 0"
    if {$sub eq "float"} {
        lappend lines "Rsub sub ret 1e9"
    } else {
        lappend lines "Vsub sub ret 0"
    }
    set devs [expr {$withdev ? [devices $d] : {}}]
    set save {.save v(pad) i(lz)}
    foreach dv $devs {
        lassign $dv dn a k vec
        foreach n [list $a $k] { if {$n ne "0"} { append save " v($n)" } }
        append save " $vec"
    }
    lappend lines $save ".options reltol=1e-4" ".control"
    foreach v $vlist {
        lappend lines "alterparam vz=$v" "reset" "tran 0.05n $HBM_T uic" \
            "meas tran vmax max v(pad)" "meas tran vmin min v(pad)" \
            "meas tran imax max i(lz)" "meas tran imin min i(lz)" \
            "echo ZAP $v \$&vmax \$&vmin \$&imax \$&imin"
        foreach dv $devs {
            lassign $dv dn a k vec
            lappend lines "let pw = (v($a)-v($k))*$vec" \
                "let ia = abs($vec)" \
                "meas tran e integ pw from=0 to=$HBM_T" \
                "meas tran ipkd max ia" \
                "echo DEV $v $dn \$&ipkd \$&e"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo RESULT done 1" ".endc" ".end"
    ::sp::sim::run $dir $tag [join $lines \n]
    set out {}
    set devrows [log_rows $dir $tag DEV]
    foreach z [log_rows $dir $tag ZAP] {
        lassign $z v vmax vmin imax imin
        set r [dict create vz $v]
        if {$v >= 0} {
            dict set r vpk $vmax; dict set r ipk $imax
        } else {
            dict set r vpk $vmin; dict set r ipk $imin
        }
        set dd [dict create]
        foreach dr $devrows {
            lassign $dr dv dn ip e
            if {$dv == $v} { dict set dd $dn [list $ip $e] }
        }
        dict set r dev $dd
        lappend out $r
    }
    if {[llength $out] != [llength $vlist]} {
        return -code error "HBM deck $dir/$tag.sp: [llength $out] of [llength $vlist] zaps measured (see $dir/$tag.log)"
    }
    return $out
}

proc ::sp::bench::stack_hbm {d corner view form} {
    ::sp::stackb::form $form
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::stackb::rundir $d hbm $view $corner]
    file mkdir $dir
    set cal [::sp::stackb::hbm_cal $dir 2.0]
    set bad [::sp::stackb::hbm_cal_check $cal]
    if {[llength $bad]} {
        return -code error "HBM source fails its calibration on a short (JS-001 window): [join $bad {; }]"
    }
    # per-junction currents and energies need the schematic's device names
    set withdev [expr {$view eq "schematic"}]
    set zaps [::sp::stackb::hbm_run $d $corner $view $dir hbm {2000 -2000} float $withdev]
    set zret [::sp::stackb::hbm_run $d $corner $view $dir hbm_subret {2000 -2000} ret 0]
    set peak 0.0
    foreach z $zaps { set peak [expr {max($peak, abs([dict get $z vpk]))}] }

    set rep {}
    lappend rep "HBM of stack [dict get $d name] ([dict get $d file]), view $view, corner $corner, $temp C"
    lappend rep "source: 100 pF, 1500 ohm, Ls [expr {$::sp::stackb::HBM_L*1e6}] uH; on a short at 2 kV: peak [format %.3f [dict get $cal ipk]] A\
 ([format %.3f [dict get $cal ipk_per_kv]] A/kV), rise 10-90 % [format %.2f [expr {[dict get $cal rise]*1e9}]] ns,\
 decay to 36.8 % [format %.1f [expr {[dict get $cal decay]*1e9}]] ns"
    lappend rep "DUT: stack alone, pad to RET = 0 V, VDD/VSS unpowered, SUB floating (spec case)"
    lappend rep "hbm_peak = max |V(pad)| over both polarities at 2 kV = [format %.3f $peak] V (limit 11.2 V)"
    lappend rep ""
    lappend rep [format "%-8s %-10s %-10s" zap_V Vpad_pk_V Ipad_pk_A]
    foreach z $zaps {
        lappend rep [format "%-8s %-10.3f %-10.3f" [dict get $z vz] [dict get $z vpk] [dict get $z ipk]]
    }
    foreach z $zaps {
        lappend rep "" "per junction at [dict get $z vz] V (SUB floating): peak |I| (A), energy (uJ)"
        dict for {dn v} [dict get $z dev] {
            lassign $v ip e
            lappend rep [format "  %-14s %9.4f %10.4f" $dn $ip [expr {$e*1e6}]]
        }
    }
    lappend rep "" "SUB tied to RET (information only):"
    foreach z $zret {
        lappend rep [format "  %-8s Vpad_pk %.3f V  Ipad_pk %.3f A" [dict get $z vz] [dict get $z vpk] [dict get $z ipk]]
    }
    if {$form eq "long"} {
        set vl {}
        foreach v {250 500 1000 2000 3000 4000} { lappend vl $v -$v }
        set sw [::sp::stackb::hbm_run $d $corner $view $dir hbm_sweep $vl float 0]
        set rows {}
        foreach z $sw { lappend rows [list [dict get $z vz] [dict get $z vpk] [dict get $z ipk]] }
        ::sp::stackb::csv $dir/hbm_sweep.csv {zap_V vpad_pk_V ipad_pk_A} $rows
        lappend rep "" "sweep (SUB floating), $dir/hbm_sweep.csv:"
        foreach r $rows { lappend rep [format "  %-8s Vpad_pk %8.3f V  Ipad_pk %7.3f A" {*}$r] }
    }
    ::sp::sim::write_atomic $dir/report.txt [join $rep \n]\n
    return [list [::sp::stackb::row $d $view $corner $temp hbm_peak [format %.4g $peak]]]
}
