# stack_sp_op.test -- the S-parameter bench's operating point is the devices'
# and does not depend on how it is solved (issue 14, items 1 and 2).
# The extracted 16x16 (its mid-string nodes carry milliohm metal and fA
# currents) at tt, ss and ff: the same cpad_2g4 and rl_5g (as the bench
# prints them, 6 digits)
#  * with the extracted netlist's elements in three shuffled orders (Magic
#    writes them in a different order from run to run; at gmin 1e-17 S and
#    the old reference the operating point depended on it: 138.3 .. 141.8 fF
#    at tt, and a clean-clone run found none),
#  * at gmin 1e-23 S, a decade below the bench's,
# and within 1e-5 of them at reltol 1e-5, ten times tighter than the bench's
# 1e-4 (::sp::stackb::RELTOL_SP; at ngspice's default 1e-3 the 125 C figure
# moved with the element order once the tubs were ddnwpsub, issue 30).
# The harmonic bench's operating point on the same netlist (three orders,
# gmin 1e-23 S) and its transient at 23 dBm at tt (below).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) stack_sp_op]
file delete -force $env(STACKPAD_BUILD)

set s16 [file join $cases stacks s16x16.stack]
set d16 [::sp::input::read_stack $s16]
set ext [file join $env(STACKPAD_BUILD) stacks s16x16 s16x16.ext.spice]

# the bench in this process at corner; returns {cpad_2g4 rl_5g}
proc sp16 {corner} {
    set rows [::sp::bench::stack_sp $::d16 $corner extracted short]
    list [lindex [lsearch -inline -index 4 $rows cpad_2g4] 5] [lindex [lsearch -inline -index 4 $rows rl_5g] 5]
}

# the extracted netlist with the element lines of its subcircuit shuffled
# (seeded), written in place; returns the original text
proc shuffle {path seed} {
    set fh [open $path]; set text [read $fh]; close $fh
    expr {srand($seed)}
    set head {}; set body {}; set tail {}; set st 0
    foreach l [split $text \n] {
        if {$st == 0} { lappend head $l; if {[string match .subckt* $l]} { set st 1 }; continue }
        if {$st == 1 && [string match .ends* $l]} { set st 2 }
        if {$st == 1} { lappend body [list [expr {rand()}] $l] } else { lappend tail $l }
    }
    set body [lmap x [lsort -real -index 0 $body] {lindex $x 1}]
    set fh [open $path w]; puts -nonewline $fh [join [concat $head $body $tail] \n]; close $fh
    return $text
}

proc restore {path text} { set fh [open $path w]; puts -nonewline $fh $text; close $fh }

# every run's deck with an extra .option line (the test's knob) before the
# bench's own
set ::extra ""
rename ::sp::sim::run ::sp::sim::run_bench
proc ::sp::sim::run {dir name deck args} {
    if {$::extra ne ""} {
        set deck [string map [list "\n.option gmin=" "\n.option $::extra\n.option gmin="] $deck]
    }
    ::sp::sim::run_bench $dir $name $deck {*}$args
}

test sp-op-extracted "the extracted 16x16 is laid out and extracted" -body {
    lassign [run_sp layout $s16] rc1 out1
    lassign [run_sp pex $s16] rc2 out2
    if {$rc1 || $rc2} { puts "$out1\n$out2" }
    list $rc1 $rc2 [file exists $ext]
} -result {0 0 1}

foreach corner {tt ss ff} {
    test sp-op-order-$corner "extracted 16x16 at $corner: the same figures in three element orders and at gmin 1e-23 S" -body {
        set base [sp16 $corner]
        set out {}
        foreach seed {1 2 3} {
            set orig [shuffle $ext $seed]
            set r [catch {sp16 $corner} f]
            restore $ext $orig
            if {$r} { return "order $seed: $f" }
            lappend out [expr {$f eq $base}]
        }
        set g $::sp::stackb::GMIN_SP
        set ::sp::stackb::GMIN_SP [format %g [expr {$g / 10.0}]]
        set r [catch {sp16 $corner} f]
        set ::sp::stackb::GMIN_SP $g
        if {$r} { return "gmin: $f" }
        lappend out [expr {$f eq $base}]
        puts "extracted 16x16 $corner: cpad_2g4 rl_5g = $base; at gmin [format %g [expr {$g / 10.0}]]: $f"
        set out
    } -result {1 1 1 1}

    test sp-op-reltol-$corner "extracted 16x16 at $corner: within 1e-5 at reltol 1e-5" -body {
        set base [sp16 $corner]
        set ::extra "reltol=1e-5"
        set r [catch {sp16 $corner} f]
        set ::extra ""
        if {$r} { return "reltol 1e-5: $f" }
        puts "extracted 16x16 $corner: cpad_2g4 rl_5g = $base; at reltol 1e-5: $f"
        lmap a $base b $f { expr {abs($a - $b) <= 1e-5 * abs($a)} }
    } -result {1 1}
}

test sp-op-deck-reltol "the reltol knob reached the deck, after the bench's own reltol 1e-4 (the later line rules)" -body {
    set ::extra "reltol=1e-5"
    catch {sp16 tt}
    set ::extra ""
    set fh [open [file join $env(STACKPAD_BUILD) stacks s16x16 sp_extracted_tt tub_ddnwpsub_kit sp.sp]]; set t [read $fh]; close $fh
    regexp {\n\.option reltol=1e-4\n\.option reltol=1e-5\n\.option gmin=} $t
} -result 1

# The harmonic bench's operating point (stack/bench/harm.tcl: reltol 1e-5,
# abstol 1e-15, model section dc without the p+/n-well rs) on the same
# extracted 16x16: it converges in every element order and at gmin 1e-23 S,
# and the string nodes agree within 10 uV (measured: at most 5 uV at tt and
# 3 uV at ff across five orders; the old bench's operating point fell back to
# a transient op at tt and ff).
proc harmop16 {corner tag} {
    ::sp::stackb::harm_op $::d16 $corner extracted [file join $::env(STACKPAD_BUILD) harm_op_$corner $tag] harm
}
foreach corner {tt ss ff} {
    test harm-op-order-$corner "extracted 16x16 at $corner: the harmonic bench's operating point in three element orders and at gmin 1e-23 S" -body {
        set base [harmop16 $corner base]
        set dv {}
        foreach seed {1 2 3} {
            set orig [shuffle $ext $seed]
            set r [catch {harmop16 $corner s$seed} v]
            restore $ext $orig
            if {$r} { return "order $seed: $v" }
            lappend dv [tcl::mathfunc::max {*}[lmap {n x} $v {expr {abs($x - [dict get $base $n])}}]]
        }
        set g $::sp::stackb::GMIN_HARM
        set ::sp::stackb::GMIN_HARM [format %g [expr {$g / 10.0}]]
        set r [catch {harmop16 $corner g10} v]
        set ::sp::stackb::GMIN_HARM $g
        if {$r} { return "gmin: $v" }
        lappend dv [tcl::mathfunc::max {*}[lmap {n x} $v {expr {abs($x - [dict get $base $n])}}]]
        puts "extracted 16x16 $corner, harmonic bench's operating point: largest node change in three orders and at gmin/10: $dv V"
        list [dict size $base] [lmap x $dv {expr {$x <= 1e-5}}]
    } -result {30 {1 1 1 1}}
}

# The harmonic bench's transient on the extracted 16x16 at tt (one level, the
# row's 23 dBm): it starts from that operating point in section esd (the
# metal as extracted) and converges (the old bench's operating point fell
# back to a transient op here, which the runner refuses).
test harm-extracted-tt "extracted 16x16 at tt: the harmonic bench's transient at 23 dBm converges from its operating point" -body {
    set dir [file join $env(STACKPAD_BUILD) harm_ext_tt]
    set r [::sp::stackb::harm_run $d16 tt extracted $dir harm [list $::sp::stackb::HARM_TOP]]
    set h [dict get [lindex $r 0] hd2_hd3_dB]
    set s [dict get [lindex $r 0] settle_dB]
    puts "extracted 16x16 tt: hd2_hd3 at $::sp::stackb::HARM_TOP dBm $h dB (settle $s dB)"
    set fh [open $dir/harm.sp]; set t [read $fh]; close $fh
    list [string is double -strict $h] [expr {$s <= $::sp::stackb::HARM_RES}] [regexp -line {stackpad\.lib esd$} $t] \
        [regexp -line {^\.ic } $t]
} -result {1 1 1 1}

cleanupTests
