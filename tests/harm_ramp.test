# harm_ramp.test -- the harmonic bench's start (stack/bench/harm.tcl): its
# operating point (issue 14) and the drive's ramp (issue 37).
#  - harm-op-deck: the operating point and the transient are the devices'
#    (gmin GMIN_HARM = 1e-22 S in both, the deck's reference at the string's
#    potential: pad = RET = 0 V, SUB = -3.3 V, string nodes started at 0 V);
#    the operating point in model section dc without the p+/n-well
#    junctions' rs, the transient in section esd from it (.ic).
#  - harm-op-16x16: the 16x16's operating point as the devices set it (as
#    stack_sp's, design review f): at tt 27 C the lowest string node
#    0.05..0.2 V below the ends and every p+/n-well junction above -3 n Vt; at
#    ff -40 C every node within 1 mV of the ends (at ngspice's default gmin
#    they sat 1.7 V and 3.2 V below).
#  - harm-op-gmin-*: gmin a decade lower (1e-23 S) moves no string node of
#    the operating point by more than 1 uV and hd2_hd3 at no level of the
#    short form by more than half the bench's resolution HARM_RES (4x4 and
#    16x16, tt and ff; measured: at most 0.24 uV at ff, 0.013 dB at the 4x4's
#    23 dBm at tt, where the figure's own settling is 0.009 dB: numerical
#    scatter, of either sign between any two decades of gmin).
#  - harm-ramp-4x4: the ramped start gives the short form's figures of the
#    start from t = 0 (HARM_RAMP = HARM_HOLD = 0, kept as the reference)
#    within the bench's stated resolution HARM_RES, for the 4x4 at tt 27 C,
#    and both settle within it (settle_dB at 23 dBm).
#  - harm-long-sweep: the long form's level sweep (the levels 'make' runs)
#    of the longest stack of tile/tile.plan at its worst corner, ss 125 C
#    (the most transient points per level and the slowest: 16x16 and 12x12 at
#    ss, measured for issue 37), converges level by level within the bench's
#    step limit HARM_STEPS, which every transient of the deck states.
# About 50 s on one core (the gmin pairs 25 s, the 4x4's ramp and sine 4 s,
# the 16x16 sweep 20 s).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) harm_ramp]
file delete -force $env(STACKPAD_BUILD)

# a run of the bench's levels (short form) of stack n at corner, cached by
# tag: the list of per-level dicts
set ::runs [dict create]
proc harm {n corner tag} {
    if {![dict exists $::runs $n $corner $tag]} {
        set d [::sp::input::read_stack [file join $::cases stacks $n.stack]]
        set dir [file join $::env(STACKPAD_BUILD) ${n}_${corner}_$tag]
        dict set ::runs $n $corner $tag [::sp::stackb::harm_run $d $corner schematic $dir harm [::sp::stackb::harm_levels short]]
    }
    dict get $::runs $n $corner $tag
}

# the operating point the bench wrote (tag_op.csv): dict node -> volts above SUB
proc opcsv {path} {
    lassign [::sp::stackb::read_csv $path] hdr rows
    set v [dict create]
    foreach r $rows { dict set v {*}$r }
    return $v
}

proc readf {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

test harm-op-deck "operating point and transient at the devices' operating point: gmin, reference, model sections" -body {
    harm s4x4 tt base
    set dir [file join $env(STACKPAD_BUILD) s4x4_tt_base]
    set op [readf $dir/harm_op.sp]
    set tr [readf $dir/harm.sp]
    set out [list [expr {$::sp::stackb::GMIN_HARM == 1e-22}]]
    foreach deck [list $op $tr] {
        lappend out [regexp -line {^Vsub sub 0 -3\.3$} $deck] [regexp -line {^Vret ret 0 0$} $deck] \
            [regexp -line {^Vl vl 0 0$} $deck] [regexp -line {^Xdut pad sense ret sub s4x4$} $deck]
    }
    lappend out [regexp -line {^\.options reltol=1e-5 gmin=1e-22 abstol=1e-15 vntol=1e-9 itl1=} $op] \
        [regexp -line {stackpad\.lib dc$} $op] [regexp -line {^altermod diodevdd_mod rs=0$} $op] \
        [regexp -line {^\.nodeset( v\(xdut\.[fb]1_\d\)=0){6}$} $op] \
        [regexp -line {^\.options reltol=1e-6 gmin=1e-22 abstol=1e-15 vntol=1e-9$} $tr] \
        [regexp -line {stackpad\.lib esd$} $tr] [regexp -line {^\.ic( v\(xdut\.[fb]1_\d\)=\S+){6}$} $tr] \
        [regexp {altermod} $tr]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0}

# p+/n-well junction voltages (anode - cathode) of an N-series stack from
# an operating point (dict node -> volts): forward string PAD -> f1_1 ..
# f1_(N-1) -> RET, backward string RET -> b1_1 .. b1_(N-1) -> PAD
proc junctions {v n} {
    set out {}
    foreach s {f b} ends {{pad ret} {ret pad}} {
        lassign $ends a z
        set chain [list $a]
        for {set j 1} {$j < $n} {incr j} { lappend chain ${s}1_$j }
        lappend chain $z
        for {set i 1} {$i < [llength $chain]} {incr i} {
            lappend out [expr {[dict get $v [lindex $chain $i-1]] - [dict get $v [lindex $chain $i]]}]
        }
    }
    return $out
}

test harm-op-16x16 "the 16x16's operating point: the devices' sag at tt, the ends' potential at -40 C" -body {
    set d [::sp::input::read_stack [file join $cases stacks s16x16.stack]]
    set res {}
    foreach corner {tt ff} {
        set dir [file join $env(STACKPAD_BUILD) s16x16_op_$corner]
        ::sp::stackb::harm_op $d $corner schematic $dir harm
        set v [opcsv $dir/harm_op.csv]
        set nodes [lsearch -all -inline -regexp [dict keys $v] {^[fb]\d+_\d+$}]
        set low [tcl::mathfunc::min {*}[lmap n $nodes {dict get $v $n}]]
        set jmin [tcl::mathfunc::min {*}[junctions $v 16]]
        puts [format "16x16 %s: lowest node %.6f V (%.4g V below the ends), lowest junction %.4g V" $corner $low [expr {3.3 - $low}] $jmin]
        dict set res $corner [list [llength $nodes] [expr {3.3 - $low}] $jmin]
    }
    lassign [dict get $res tt] n tlow tj
    lassign [dict get $res ff] - flow -
    list $n [expr {$tlow > 0.05 && $tlow < 0.2}] [expr {$tj > -0.0807}] [expr {$flow < 1e-3}]
} -result {30 1 1 1}

foreach {n corner} {s4x4 tt s4x4 ff s16x16 tt s16x16 ff} {
    test harm-op-gmin-$n-$corner "$n at $corner: gmin a decade lower moves neither the operating point nor hd2_hd3" -body {
        set a [harm $n $corner base]
        set g $::sp::stackb::GMIN_HARM
        set ::sp::stackb::GMIN_HARM [format %g [expr {$g / 10.0}]]
        set rc [catch {harm $n $corner g10} b]
        set ::sp::stackb::GMIN_HARM $g
        if {$rc} { return "gmin/10 failed: $b" }
        set va [opcsv [file join $env(STACKPAD_BUILD) ${n}_${corner}_base harm_op.csv]]
        set vb [opcsv [file join $env(STACKPAD_BUILD) ${n}_${corner}_g10 harm_op.csv]]
        set dv [tcl::mathfunc::max {*}[lmap k [dict keys $va] {expr {abs([dict get $va $k] - [dict get $vb $k])}}]]
        set dh [tcl::mathfunc::max {*}[lmap x $a y $b {expr {abs([dict get $x hd2_hd3_dB] - [dict get $y hd2_hd3_dB])}}]]
        set top [::sp::stackb::harm_at $a $::sp::stackb::HARM_TOP hd2_hd3_dB]
        set top10 [::sp::stackb::harm_at $b $::sp::stackb::HARM_TOP hd2_hd3_dB]
        puts [format "%s %s: gmin %g / %g S: hd2_hd3 at 23 dBm %.4f / %.4f dB, largest change %.4f dB over the levels, %.3g V at the operating point" \
            $n $corner $g [expr {$g / 10.0}] $top $top10 $dh $dv]
        list [expr {$dv <= 1e-6}] [expr {$dh <= $::sp::stackb::HARM_RES / 2}]
    } -result {1 1}
}

test harm-ramp-4x4 "ramped start: the short form's hd2_hd3 at every level within the bench's resolution of the start from t = 0 (4x4, tt 27 C)" -body {
    set d [::sp::input::read_stack [file join $cases stacks s4x4.stack]]
    set plist [::sp::stackb::harm_levels short]
    set res ::sp::stackb::HARM_RES
    set dir [file join $env(STACKPAD_BUILD) s4x4_tt]
    set ramp [::sp::stackb::harm_run $d tt schematic $dir ramp $plist]
    set keep [list $::sp::stackb::HARM_HOLD $::sp::stackb::HARM_RAMP]
    set ::sp::stackb::HARM_HOLD 0
    set ::sp::stackb::HARM_RAMP 0
    set rc [catch {::sp::stackb::harm_run $d tt schematic $dir sine $plist} sine]
    lassign $keep ::sp::stackb::HARM_HOLD ::sp::stackb::HARM_RAMP
    if {$rc} { return "start from t = 0 failed: $sine" }
    # the decks are what they say: the ramped one holds and ramps, the reference does not
    set fh [open $dir/ramp.sp]; set rsp [read $fh]; close $fh
    set fh [open $dir/sine.sp]; set ssp [read $fh]; close $fh
    set bad {}
    foreach p $plist {
        set a [::sp::stackb::harm_at $ramp $p hd2_hd3_dB]
        set b [::sp::stackb::harm_at $sine $p hd2_hd3_dB]
        puts [format "4x4 tt %4s dBm: hd2_hd3 ramped %8.3f  from t = 0 %8.3f  (%+.3f dB)" $p $a $b [expr {$a - $b}]]
        if {abs($a - $b) > [set $res]} { lappend bad "$p dBm: [format %.3f $a] vs [format %.3f $b]" }
    }
    foreach {n r} [list ramped $ramp {from t = 0} $sine] {
        set s [::sp::stackb::harm_at $r $::sp::stackb::HARM_TOP settle_dB]
        puts "4x4 tt settle_dB at $::sp::stackb::HARM_TOP dBm, $n: $s"
        if {$s > [set $res]} { lappend bad "$n: settle_dB $s at $::sp::stackb::HARM_TOP dBm" }
    }
    list $bad [regexp {\nBs src 0 V = vamp\*\(time < \S+ \? 0 : \(time < \S+ \? 0.5\*\(1 - cos} $rsp] \
        [regexp {\nVs src 0 dc 0 sin\(0 \{vamp\} 900e6\)\n} $ssp]
} -result {{} 1 1}

test harm-long-sweep "the long form's level sweep of the plan's longest stack at ss converges within the bench's step limit" -body {
    # the longest stack of the plan: the most diodes in series
    set best {}
    foreach {pad d} [::sp::input::read_plan [file join $repo tile tile.plan]] {
        if {$best eq "" || [dict get $d series] > [dict get $best series]} { set best $d }
    }
    set name [dict get $best name]
    set plist [::sp::stackb::harm_levels long]
    set dir [file join $env(STACKPAD_BUILD) ${name}_ss]
    set t0 [clock milliseconds]
    set rc [catch {::sp::stackb::harm_run $best ss schematic $dir long $plist} r]
    puts "$name ss long-form sweep ([llength $plist] levels): [expr {([clock milliseconds]-$t0)/1000.0}] s"
    if {$rc} { return "failed: $r" }
    set fh [open $dir/long.sp]; set sp [read $fh]; close $fh
    set fh [open $dir/long.log]; set log [read $fh]; close $fh
    set rows [lmap {m n} [regexp -all -inline {No. of Data Rows : (\d+)} $log] {set n}]
    puts "$name ss: transient points per level (window) [::tcl::mathfunc::min {*}$rows]..[::tcl::mathfunc::max {*}$rows],\
 limit $::sp::stackb::HARM_STEPS"
    set got [lmap x $r {dict get $x pav_dBm}]
    list $name [expr {[lsort -real $got] eq [lsort -real $plist]}] \
        [expr {[llength [regexp -all -inline -line "^stop after $::sp::stackb::HARM_STEPS\$" $sp]] == [llength $plist] + 1}] \
        [expr {[llength $rows] == [llength $plist] && [::tcl::mathfunc::max {*}$rows] < $::sp::stackb::HARM_STEPS}]
} -result {s16x16 1 1 1}

cleanupTests
