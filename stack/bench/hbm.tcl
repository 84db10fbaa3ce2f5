# stack/bench/hbm.tcl -- human-body-model zap of a stack, pad to RET.
#
# Source: the one HBM network, ::sp::hbm (lib/hbm.tcl): 100 pF, 1500 ohm,
#   1.6 uH, 1 pF stray -- the row's network: inside JS-001's short-circuit
#   window (rise 2.1 ns into a short) and outside its 500 ohm rise window by
#   design (1.85 ns, the window 5-25 ns), so faster than any legal tester: a
#   bound, not a tester.  The bench measures it on a short first and refuses
#   it outside the short-circuit window; its figures into 500 ohm are
#   reported.  Sensitivity (report only): the 2 kV peak with the ideal
#   network (no L, no stray), with the slowest legal source (8.6 uH) and with
#   the fastest legal network (lib/hbm.tcl `legal`, 5.3 uH: inside both
#   windows, calibrated into both loads first and refused outside either).
# DUT: the stack alone, VDD and VSS unpowered: RET = 0 V reference, SUB
#   floating (1 GOhm to RET for DC).  Floating SUB is the worst case for the
#   negative zap: the backward string must carry it, as the forward string
#   carries the positive one.  The SUB = RET case (n-well/p-sub junction of
#   the pad's tub conducts) is run too and written to the report only.
# Figures: hbm_peak = max |V(pad) - V(RET)| over both polarities at 2 kV
#   (spec row), the larger of the zaps with the bound's tubs (no breakdown:
#   ::sp::stackb::tub_nobv, issue 43) and with the kit's dsub_2kv_mod.  Report (build/stacks/<name>/hbm_<view>_<corner>/report.txt):
#   peak current, peak voltage per polarity, peak current and dissipated
#   energy of every junction of the stack (esd model section).
# short form: 2 kV, both polarities (on an extracted view without the
#   source sensitivity and the zap voltage at the limit).  long form: also
#   the sweep 250 V .. 4 kV both polarities (hbm_sweep.csv) and the zap
#   voltage at which the peak reaches V_OXIDE (9.3 V, the oxide's estimated
#   DC breakdown, design review d; decks hbm_ox_*).

# The HBM network between node 'pad' and ground, charged to {vz}; the zap
# current is i(vhbmz).  net: a network dict (default the spec's, ::sp::hbm).
proc ::sp::stackb::hbm_source {{net {}}} {
    return [::sp::hbm::lines z pad 0 {{vz}} $net]
}

# One HBM deck: zaps at the voltages vlist (signed, V); sub is 'float' or
# 'ret'.  Returns a list of dicts: vz vpk (V, signed extreme of V(pad)) ipk
# (A, signed extreme) dev (dict name -> {ipk_A energy_J}).
proc ::sp::stackb::hbm_run {d corner view dir tag vlist sub {withdev 1} {net {}} {tub bound}} {
    set T $::sp::hbm::T
    set name [dict get $d name]
    set c [::sp::corners::get $corner]
    if {$tub ni {kit bound}} { return -code error "hbm_run: tub '$tub' (allowed: kit, bound)" }
    set lines [list "* HBM zap of stack $name, corner $corner, [dict get $c temp] C, view $view, SUB $sub, tubs: [expr {$tub eq {kit} ? {the kit's dsub_2kv_mod} : {dsub_2kv_mod without breakdown (the bound)}}]"]
    lappend lines {*}[preamble $d $corner $view esd]
    lappend lines ".param vz=1000" [hbm_source $net] [::sp::ports::inst Xdut $name stack {PAD pad SENSE sense RET ret SUB sub}] "Vret ret 0 0"
    if {$sub eq "float"} {
        lappend lines "Rsub sub ret 1e9"
    } else {
        lappend lines "Vsub sub ret 0"
    }
    set devs [expr {$withdev ? [devices $d] : {}}]
    set save {.save v(pad) i(vhbmz)}
    foreach dv $devs {
        lassign $dv dn a k vec
        foreach n [list $a $k] { if {$n ne "0"} { append save " v($n)" } }
        append save " $vec"
    }
    lappend lines $save ".options reltol=1e-4" ".control"
    foreach v $vlist {
        lappend lines "alterparam vz=$v" "reset"
        if {$tub eq "bound"} { lappend lines [tub_nobv] }
        lappend lines "tran 0.05n $T uic" \
            "meas tran vmax max v(pad)" "meas tran vmin min v(pad)" \
            "meas tran imax max i(vhbmz)" "meas tran imin min i(vhbmz)" \
            "echo ZAP $v \$&vmax \$&vmin \$&imax \$&imin >> $tag.rows"
        foreach dv $devs {
            lassign $dv dn a k vec
            lappend lines "let pw = (v($a)-v($k))*$vec" \
                "let ia = abs($vec)" \
                "meas tran e integ pw from=0 to=$T" \
                "meas tran ipkd max ia" \
                "echo DEV $v $dn \$&ipkd \$&e >> $tag.rows"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo RESULT done 1 >> $tag.rows" ".endc" ".end"
    ::sp::sim::run $dir $tag [join $lines \n]
    set out {}
    set devrows [::sp::sim::rows $dir $tag DEV {vz dn:word ipk_A energy_J} [expr {[llength $vlist]*[llength $devs]}]]
    foreach z [::sp::sim::rows $dir $tag ZAP {vz vmax vmin imax imin} [llength $vlist]] {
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
    return $out
}

# The tubs of the HBM row (issue 43, design review g).  The kit has two
# models of the n-well/p-sub junction: dsub_2kv_mod (sg13g2_esd.lib) breaks
# down at bv = 10 V (ibv 1e-19 A), ddnwpsub (diodes.lib, documented and
# fitted) at its n-well/p-well edge at 13.54 V (bottom 94.7 V).  A tub that
# breaks down diverts zap current past the string (with SUB floating, into
# SUB and on through the other tubs' forward junctions), so the higher peak
# comes with the later breakdown.  The kit's ddnwpsub as it is does not run
# the zap: its corner element (doutcapcorner_mod, sidewall capacitance only)
# stops ngspice's transient ("timestep too small") the moment a tub is
# forward biased past fcs x php = 0.5 x 0.51 V (tests/tub_bound.test shows
# it on one tub), which a floating SUB does within 54 ps of the zap; no
# integration method, step, gmin or series resistance moves it.  The cause
# is a charge step of ngspice's own, which the harmonic bench removes
# (stack/bench/tub.tcl, ::sp::tub::corner_fix; design review g); the zap
# was not tried with it in issue 43.  The row is
# therefore judged by a bound: the zap with every tub as dsub_2kv_mod
# without breakdown (bv raised to BV_OFF by altermod in the deck; the kit's
# file is not touched), whose peak is not below that of any tub that breaks
# down later than the pad reaches; the kit's dsub_2kv_mod figure is written
# beside it, and a bound below it is an error.
namespace eval ::sp::stackb { variable BV_OFF 1000 }
proc ::sp::stackb::tub_nobv {} {
    variable BV_OFF
    return "altermod dsub_2kv_mod bv=$BV_OFF"
}

# The zap voltage (V, signed as pol) at which the peak |V(pad)| reaches lim:
# bisection by count (NBIS steps, or nbis when given) between 0 and
# HBM_VMAX; the decks are <tag>_hi, <tag>_0 .. (tag: default hbm_lim; two
# limits in one run folder need two tags).  Returns {vz n_steps}, vz the
# middle of the last bracket (within HBM_VMAX / 2^(n_steps+1) of the
# crossing), or {>HBM_VMAX 0} when the peak stays below lim up to it.
namespace eval ::sp::stackb {
    variable NBIS 6; variable HBM_VMAX 4000
    # V, the estimated DC breakdown of the 7.4 nm gate oxide (design review
    # d): the long form also states the zap at which the peak reaches it
    variable V_OXIDE 9.3
}
proc ::sp::stackb::hbm_at_limit {d corner view dir pol lim {tag hbm_lim} {nbis {}}} {
    variable NBIS; variable HBM_VMAX
    if {$nbis eq ""} { set nbis $NBIS }
    set z [lindex [hbm_run $d $corner $view $dir ${tag}_hi [list [expr {$pol*$HBM_VMAX}]] float 0] 0]
    if {abs([dict get $z vpk]) < $lim} { return [list ">$HBM_VMAX" 0] }
    set lo 0.0; set hi $HBM_VMAX
    for {set i 0} {$i < $nbis} {incr i} {
        set m [expr {0.5*($lo+$hi)}]
        set z [lindex [hbm_run $d $corner $view $dir ${tag}_$i [list [expr {$pol*$m}]] float 0] 0]
        if {abs([dict get $z vpk]) < $lim} { set lo $m } else { set hi $m }
    }
    return [list [expr {$pol*0.5*($lo+$hi)}] $nbis]
}

# The report line of hbm_at_limit's result {vz n} for the limit lim (V;
# what: words after it), found with zaps of polarity pol.
proc ::sp::stackb::zap_line {lim what vz n pol} {
    variable HBM_VMAX
    if {!$n} { return "  zap voltage at which the peak reaches $lim V$what: above $HBM_VMAX V" }
    return "  zap voltage at which the peak reaches $lim V$what ([expr {$pol > 0 ? {positive} : {negative}}] zap,\
 bisection in $n steps from 0..$HBM_VMAX V): [format %.0f $vz] V"
}

# Tub geometry of the stack's devices: dict inst -> {anw_um2 pnw_um}.
proc ::sp::stackb::tub_geometry {d} {
    set g [dict create]
    foreach line [split [::sp::netlist::stack $d] \n] {
        if {![regexp {^X(\S+)\s.*spd_pnw} $line -> inst]} continue
        set a [expr {[regexp {anw=([0-9.eE+-]+)} $line -> av] ? $av : "?"}]
        set p [expr {[regexp {pnw=([0-9.eE+-]+)} $line -> pv] ? $pv : "?"}]
        dict set g x[string tolower $inst] [list $a $p]
    }
    return $g
}

proc ::sp::bench::stack_hbm {d corner view form} {
    ::sp::stackb::form $form
    set c [::sp::corners::get $corner]
    set temp [dict get $c temp]
    set dir [::sp::stackb::rundir $d hbm $view $corner]
    file mkdir $dir
    set cal [::sp::hbm::cal $dir]
    set bad [::sp::hbm::check $cal]
    if {[llength $bad]} {
        return -code error "HBM source fails its calibration on a short (JS-001 window): [join $bad {; }]"
    }
    # the row's network into 500 ohm: reported, not judged (its rise is
    # outside the window by design, lib/hbm.tcl)
    set c500 [::sp::hbm::cal500 $dir]
    set lim [dict get [dict get [::sp::spec::read_table [file join [::sp::root] spec spec.tsv]] hbm_peak] value]
    # per-junction currents and energies need the schematic's device names
    set withdev [expr {$view eq "schematic"}]
    # the row's zaps with the bound's tubs, the kit's dsub_2kv_mod beside them
    set zaps [::sp::stackb::hbm_run $d $corner $view $dir hbm {2000 -2000} float $withdev]
    set zkit [::sp::stackb::hbm_run $d $corner $view $dir hbm_kit {2000 -2000} float 0 {} kit]
    set zret [::sp::stackb::hbm_run $d $corner $view $dir hbm_subret {2000 -2000} ret 0 {} kit]
    set peak 0.0; set wpol 1
    foreach z $zaps {
        if {abs([dict get $z vpk]) > $peak} {
            set peak [expr {abs([dict get $z vpk])}]
            set wpol [expr {[dict get $z vz] >= 0 ? 1 : -1}]
        }
    }
    set pkit 0.0
    foreach z $zkit { set pkit [expr {max($pkit, abs([dict get $z vpk]))}] }
    # the bound is not below the kit model's figure (1 mV: the transient's
    # own scatter between two decks)
    if {$peak < $pkit - 1e-3} {
        return -code error "stack_hbm [dict get $d name] $view $corner: the bound's peak [format %.4f $peak] V is below the kit dsub_2kv_mod's [format %.4f $pkit] V"
    }
    set peak [expr {max($peak, $pkit)}]
    # sensitivity to the source: the ideal network, the slowest legal one and
    # the fastest legal one (issue 43), and the zap voltage at the limit; on
    # an extracted view in the long form only (12 of its 16 decks, 13 of its
    # 17 zaps; CI's short form of three extracted
    # stacks does not fit 60 minutes on 2 cores, README, Time; the
    # datasheets come from long runs)
    set full [expr {$form eq "long" || $view eq "schematic"}]
    if {$full} {
        set jl [::sp::hbm::judge $dir [::sp::hbm::network legal] 2.0 legal]
        if {[llength [dict get $jl bad]]} {
            return -code error "the fastest legal HBM network (lib/hbm.tcl, legal) fails its calibration (JS-001 windows into a short and into 500 ohm): [join [dict get $jl bad] {; }]"
        }
    }
    set sens {}
    foreach w [expr {$full ? {ideal slow legal} : {}}] {
        set zs [::sp::stackb::hbm_run $d $corner $view $dir hbm_$w {2000 -2000} float 0 [::sp::hbm::network $w]]
        set p 0.0
        foreach z $zs { set p [expr {max($p, abs([dict get $z vpk]))}] }
        lappend sens $w $p
    }
    if {$full} {
        lassign [::sp::stackb::hbm_at_limit $d $corner $view $dir $wpol $lim] vlim nbis
    }
    if {$form eq "long"} {
        lassign [::sp::stackb::hbm_at_limit $d $corner $view $dir $wpol $::sp::stackb::V_OXIDE hbm_ox] vox nox
    }

    set rep {}
    lappend rep "HBM of stack [dict get $d name] ([dict get $d file]), view $view, corner $corner, $temp C"
    lappend rep [::sp::hbm::describe $cal {} $c500]
    lappend rep "DUT: stack alone, pad to RET = 0 V, VDD/VSS unpowered, SUB floating (spec case); zaps, sensitivity, zap voltages and junction currents with the row's tubs (without breakdown) unless said"
    lappend rep "hbm_peak = max |V(pad)| over both polarities at 2 kV = [format %.3f $peak] V (limit $lim V), the larger of:"
    lappend rep "  tubs without breakdown (the bound, the row's; ddnwpsub breaks down at 13.54 V and does not run the zap) [format %.3f [expr {max(abs([dict get [lindex $zaps 0] vpk]), abs([dict get [lindex $zaps 1] vpk]))}]] V"
    lappend rep "  tubs as the kit's dsub_2kv_mod (bv 10 V) [format %.3f $pkit] V"
    if {!$full} {
        lappend rep "  sensitivity to the source (ideal, slowest and fastest legal networks) and zap voltage at the limit: long form only on the $view view"
    } else {
        lappend rep "  sensitivity: ideal network (no L, no stray C) [format %.3f [dict get $sens ideal]] V;\
 slowest legal source (L [format %g [expr {[dict get [::sp::hbm::network slow] L]*1e6}]] uH) [format %.3f [dict get $sens slow]] V"
        set jr [dict get $jl r500]; set js [dict get $jl short]
        lappend rep "  fastest legal network (L [format %g [expr {[dict get [::sp::hbm::network legal] L]*1e6}]] uH; inside JS-001's windows\
 into a short, rise [format %.2f [expr {[dict get $js rise]*1e9}]] ns, and into 500 ohm, rise [format %.2f [expr {[dict get $jr rise]*1e9}]] ns,\
 peak [format %.3f [dict get $jr ipk]] A) [format %.3f [dict get $sens legal]] V, max |V(pad)| at 2 kV (not a spec row;\
 the row's network is faster than any legal tester: a bound)"
        lappend rep [::sp::stackb::zap_line $lim "" $vlim $nbis $wpol]
    }
    if {$form eq "long"} {
        lappend rep [::sp::stackb::zap_line $::sp::stackb::V_OXIDE ", the oxide's estimated DC breakdown" $vox $nox $wpol]
    }
    lappend rep ""
    lappend rep [format "%-8s %-10s %-10s" zap_V Vpad_pk_V Ipad_pk_A]
    foreach z $zaps {
        lappend rep [format "%-8s %-10.3f %-10.3f" [dict get $z vz] [dict get $z vpk] [dict get $z ipk]]
    }
    set geo [::sp::stackb::tub_geometry $d]
    foreach z $zaps {
        lappend rep "" "per junction at [dict get $z vz] V (SUB floating): peak |I| (A), energy (uJ)"
        dict for {dn v} [dict get $z dev] {
            lassign $v ip e
            lappend rep [format "  %-14s %9.4f %10.4f" $dn $ip [expr {$e*1e6}]]
        }
        # issue 14 item 4: the tub (n-well/p-sub) junctions
        set tub {}
        dict for {dn v} [dict get $z dev] {
            if {![string match *.d_sub $dn]} continue
            lassign $v ip e
            set inst [lindex [split $dn .] 0]
            lassign [expr {[dict exists $geo $inst] ? [dict get $geo $inst] : {? ?}}] a p
            set jp [expr {[string is double -strict $p] ? [format %.2f [expr {$ip*1e3/$p}]] : "?"}]
            set ja [expr {[string is double -strict $a] ? [format %.3f [expr {$ip*1e3/$a}]] : "?"}]
            lappend tub [format "  %-14s %9.4f A  %8s mA/um (perimeter %s um)  %8s mA/um2 (area %s um2)  %9.4f uJ" \
                $dn $ip $jp $p $ja $a [expr {$e*1e6}]]
        }
        if {[llength $tub]} {
            lappend rep "tub (n-well/p-sub) junction currents at [dict get $z vz] V: peak |I|, per tub perimeter and area, energy" {*}$tub
        }
    }
    lappend rep "" "SUB tied to RET (information only; tubs as the kit's dsub_2kv_mod):"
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
