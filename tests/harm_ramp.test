# harm_ramp.test -- the harmonic bench's start (issue 37, stack/bench/harm.tcl).
# The drive is held at the operating point for HARM_HOLD periods and ramps in
# over HARM_RAMP periods; before, the full sine started at t = 0 and the
# 16x16's long form died at 21 dBm (tt) in its first femtoseconds.
#  - harm-ramp-4x4: the ramped start gives the short form's figures of the
#    start from t = 0 (HARM_RAMP = HARM_HOLD = 0, kept as the reference)
#    within the bench's stated resolution HARM_RES, for the 4x4 at tt 27 C,
#    and both settle within it (settle_dB at 23 dBm).
#  - harm-long-sweep: the long form's level sweep (the levels 'make' runs)
#    of the longest stack of tile/tile.plan at its worst corner, ss 125 C
#    (the most transient points per level and the slowest: 16x16 and 12x12 at
#    ss, measured for issue 37), converges level by level within the bench's
#    step limit HARM_STEPS, which every transient of the deck states.
# About 25 s on one core (4x4 twice 4 s, the 16x16 sweep 20 s).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) harm_ramp]
file delete -force $env(STACKPAD_BUILD)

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
    list $bad [regexp {\nBs src 0 V = 3.3 \+ vamp\*\(time < \S+ \? 0 : \(time < \S+ \? 0.5\*\(1 - cos} $rsp] \
        [regexp {\nVs src 0 dc 3.3 sin\(3.3 \{vamp\} 900e6\)\n} $ssp]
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
