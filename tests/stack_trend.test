# stack_trend.test -- the capacitance trend against series count (issues 3, 14).
# The thesis (SOI) saw C fall as 1/N.  On bulk every internal node carries its
# tub's n-well/p-sub junction, so a string is a capacitive ladder whose input
# capacitance saturates (docs/design-review.md f).  At the S-parameter bench's
# operating point (gmin 1e-22 S, reference at the string's potential:
# stack/bench/sp.tcl) the devices bias the floating mid-string nodes:
#  * tt 27 C: the tubs' own reverse current (83 fA each) is drawn through the
#    p+/n-well junctions (24 pS each near 0 V), and the 16x16's lowest nodes
#    sit 0.11 V below the string ends (at ngspice's default gmin they sat at
#    1.6 V).  C falls strictly with series count - by more than 10 % from 4x4
#    to 12x12, by less than 2 % from 12x12 to 16x16 - and each figure is the
#    hand ladder's (145.1 / 119.2 / 118.9 fF, every node at 3.3 V) within
#    0.5 %.  Every p+/n-well junction sits above -3 n Vt (-81 mV), where the
#    kit's diode model (ngspice level 1) keeps its generation term: the
#    physical one of the model's DC solutions (design review f).
#  * ff -40 C: 1.7e-19 A per tub over 4e-14 S per junction: every node within
#    a millivolt of the ends (0.14 mV), and C is the ladder's with every node
#    at 3.3 V and the -40 C junctions (133.69 / 109.36 / 109.16 fF) within
#    0.1 %.  (At the default gmin the benches reported 139.1 / 118.8 /
#    119.3 fF.)
# The harmonic bench (stack/bench/harm.tcl) solves the same operating point on
# its own, at reltol 1e-5 (section dc, without the p+/n-well rs, design
# review e): every string node of the 16x16 within 1e-4 V of stack_sp's
# (whose Newton test at reltol 1e-3 resolves these nodes, 0.1 V from the
# ends, to 1e-4 V; measured 9 uV at tt, 2 uV at ff).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_trend]
file delete -force $env(STACKPAD_BUILD)

# The ladder figures below are those of the kit's area-only tub model
# dsub_2kv_mod, the one the conduction benches use (stack_harm's operating
# point among them: section dc); the spec rows are judged with ddnwpsub
# since issue 30 (docs/design-review.md g), whose trend is test trend-c-row.
# cpad_2g4 of the three stacks at corner with tub model tub: {4x4 12x12
# 16x16}, from stack_sp's own deck (::sp::stackb::sp_run; corners tt, ff).
set ::trend {}
proc spdir {n corner tub} { return [file join $::env(STACKPAD_BUILD) sp $n.$corner.$tub] }
proc trend {corner {tub dsub_2kv}} {
    if {![dict exists $::trend $tub,tt]} {
        foreach n {s4x4 s12x12 s16x16} {
            set d [::sp::input::read_stack [file join $::cases stacks $n.stack]]
            foreach c {tt ff} {
                set dir [spdir $n $c $tub]
                file mkdir $dir
                dict lappend ::trend $tub,$c [dict get [::sp::stackb::sp_run $d $c schematic short $tub $dir] cpad_2g4]
            }
        }
    }
    return [dict get $::trend $tub,$corner]
}

# The operating point the deck wrote (op.csv): dict node -> volts above SUB.
proc op {stack corner {tub dsub_2kv}} {
    lassign [::sp::stackb::read_csv [file join [spdir $stack $corner $tub] op.csv]] hdr rows
    set v [dict create]
    foreach r $rows { dict set v {*}$r }
    return $v
}

# Voltages of the p+/n-well junctions (anode - cathode) of the strings of an
# N-series stack: forward string PAD -> f1_1 .. f1_(N-1) -> RET, backward
# string RET -> b1_1 .. b1_(N-1) -> PAD.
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

test trend-c-row "with the rows' tub model (ddnwpsub, the bench's deck) C falls from 4x4 to 12x12 and saturates (tt 27 C)" -body {
    set cs {}
    foreach n {s4x4 s12x12 s16x16} {
        lassign [run_sp bench stack_sp [file join $::cases stacks $n.stack] -corners tt] rc out
        if {$rc || ![regexp {schematic\s+tt\s+\S+\s+cpad_2g4\s+(\S+)} $out -> x]} { return "bench failed: $out" }
        lappend cs $x
        set f [file join $env(STACKPAD_BUILD) stacks $n sp_schematic_tt tub_ddnwpsub_kit sp.sp]
        set fh [open $f]; set deck [read $fh]; close $fh
        if {![regexp -line {stackpad\.lib rf_ddnw$} $deck]} { return "$n: the bench's deck does not load section rf_ddnw" }
    }
    puts "C(4x4, 12x12, 16x16) at tt, ddnwpsub tubs = $cs fF"
    lassign $cs a b c
    # each tub hangs on its node at 41.9 fF (the 4x4's, design review g)
    # against 17.1 fF with dsub_2kv: the ladder saturates sooner
    list [expr {$b < 0.97*$a}] [expr {$c <= $b}] [expr {$b - $c <= 0.02*$b}] [expr {$a > 1.3*[lindex [trend tt] 0]}]
} -result {1 1 1 1}

test trend-c "C at 2.4 GHz falls 4x4 -> 12x12 -> 16x16 and saturates, as the ladder (tt 27 C, dsub_2kv tubs)" -body {
    set cs [trend tt]
    puts "C(4x4, 12x12, 16x16) at tt = $cs fF"
    lassign $cs a b c
    set hand {145.1 119.2 118.9}
    list [expr {$b < 0.9*$a}] [expr {$c < $b}] [expr {$b - $c <= 0.02*$b}] \
        [lmap x $cs h $hand {expr {abs($x - $h) <= 0.005*$h}}]
} -result {1 1 1 {1 1 1}}

test trend-c-cold "C at -40 C (ff) is the ladder's with every node at the string ends' potential (dsub_2kv tubs)" -body {
    set cs [trend ff]
    puts "C(4x4, 12x12, 16x16) at ff = $cs fF"
    lassign $cs a b c
    # ladder: series 187.9 fF (p+/n-well at 0 V), tub 15.53 fF (3.3 V), -40 C
    set hand {133.69 109.36 109.16}
    list [expr {$b < 0.9*$a}] [expr {$c < $b}] \
        [lmap x $cs h $hand {expr {abs($x - $h) <= 0.001*$h}}]
} -result {1 1 {1 1 1}}

test trend-op "the 16x16's operating point: the devices' sag at tt, the ends' potential at -40 C (dsub_2kv tubs)" -body {
    trend tt
    set tt [op s16x16 tt]
    set ff [op s16x16 ff]
    set nodes [lsearch -all -inline -regexp [dict keys $tt] {^[fb]\d+_\d+$}]
    set low [tcl::mathfunc::min {*}[lmap n $nodes {dict get $tt $n}]]
    set jmin [tcl::mathfunc::min {*}[junctions $tt 16]]
    set dff [tcl::mathfunc::max {*}[lmap n $nodes {expr {abs([dict get $ff $n] - 3.3)}}]]
    puts [format "16x16: lowest node %.4f V at tt (%.4f V below the ends), lowest junction %.4f V; at ff every node within %.3g V of the ends" \
        $low [expr {3.3 - $low}] $jmin $dff]
    list [llength $nodes] [expr {3.3 - $low > 0.05 && 3.3 - $low < 0.2}] [expr {$jmin > -0.0807}] \
        [expr {$dff < 1e-3}]
} -result {30 1 1 1}

test trend-harm-op "the harmonic bench's operating point is the S-parameter deck's with the same junctions (16x16 at tt and ff, dsub_2kv tubs: section dc)" -body {
    trend tt
    set d [::sp::input::read_stack [file join $::cases stacks s16x16.stack]]
    set out {}
    foreach corner {tt ff} {
        set sp [op s16x16 $corner]
        set dir [file join $::env(STACKPAD_BUILD) harm_op_$corner]
        ::sp::stackb::harm_op $d $corner schematic $dir harm
        lassign [::sp::stackb::read_csv $dir/harm_op.csv] hdr rows
        set dv 0
        foreach r $rows {
            lassign $r n v
            if {$n ne "pad"} { set dv [expr {max($dv, abs($v - [dict get $sp $n]))}] }
        }
        puts [format "16x16 %s: harmonic bench's operating point within %.3g V of stack_sp's" $corner $dv]
        lappend out [llength $rows] [expr {$dv < 1e-4}]
    }
    return $out
} -result {32 1 32 1}

test trend-deck "the sp decks state the bench's operating point: gmin 1e-22 S, reference at the string's potential, section rf (dsub_2kv tubs)" -body {
    trend tt
    lmap n {s4x4 s12x12 s16x16} {
        set f [file join [spdir $n tt dsub_2kv] sp.sp]
        set fh [open $f]; set deck [read $fh]; close $fh
        list [regexp -line {^\.option gmin=1e-22 } $deck] [expr {$::sp::stackb::GMIN_SP == 1e-22}] \
            [regexp -line {^Vsub sub 0 -3\.3$} $deck] [regexp -line {^Vret ret 0 0$} $deck] \
            [regexp -line {^V1 pad 0 dc 0 } $deck] [regexp -line {stackpad\.lib rf$} $deck]
    }
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1} {1 1 1 1 1 1}}

cleanupTests
