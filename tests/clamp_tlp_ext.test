# clamp_tlp_ext.test -- the extracted clamp's TLP in the long form at ff
# (issue 37, items 2 and 3).  'make' failed there: "Timestep too small; time
# = 5.10155e-08, timestep = 1.25e-22: trouble with node xc8.vss.t155".  The
# cause: extresist's shares of the substrate net's (VSS's) capacitance to the
# substrate, 110 of them negative, i.e. poles in the right half plane
# (::sp::cllay::fix_substrate, clamp/bench/_layout.tcl).
#   * fix_substrate drops exactly the capacitors between a node of the
#     substrate net and node 0; the view refuses any negative capacitor
#     (no tools);
#   * the clamp is drawn and extracted (no DRC: clamp_layout.test has it):
#     its extracted view holds no negative capacitor and none from a VSS
#     node to node 0;
#   * clamp_tlp, long form (30 amplitudes 4..120 V of the one 100 ns pulse,
#     0.05 ns max step), at ff (-40 C) on the extracted view, under the
#     runner's step limit (::sp::sim::STEPS points per deck): every point
#     converges, the 32 V point that failed in 'make' among them, and the
#     I-V rises monotonically.
# About 4.5 min on one core (the bench 250 s on the 8-core machine).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) clamp_tlp_ext]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

test clamp-tlp-ext-fix-substrate "fix_substrate drops the substrate net's capacitors to node 0, nothing else" -body {
    set t [join {
        "C1 VSS.t155 0 -0"
        "C2 VSS.n3 0 -0.00102f"
        "C3 0 VSS 1f"
        "C4 VSS.t1 VDD 1f"
        "C5 VSSX.t1 0 1f"
        "C6 G 0 2f"
        "R1 VSS.t1 VSS 1"
    } \n]
    lassign [::sp::cllay::fix_substrate $t VSS] out n sum
    list $n [format %.5g [expr {$sum*1e15}]] [lmap l [split $out \n] { lindex $l 0 }]
} -result {3 0.99898 {C4 C5 C6 R1}}

test clamp-tlp-ext-negative-c "a negative capacitor in the extracted view is an error naming it" -body {
    list [catch {::sp::cllay::no_negative_c "C1 a b 1f\nC7 VSS.t154 0 -0.12445f" x.spice} msg] $msg
} -result {1 {extracted clamp (x.spice): 1 negative capacitor(s), first: C7 VSS.t154 0 -0.12445f (a negative capacitance is a right-half-plane pole: the transient step collapses)}}

test clamp-tlp-ext-view "extracted clamp: no negative capacitor, none from a VSS node to node 0" -body {
    # -drc 0 is no sign-off (exit 1, DRC not run); every check that ran passed
    lassign [run_sp clamp_layout -drc 0] rc out
    set ran [regexp {clamp layout not signed off: DRC not run \(-drc 0[^)]*\); the checks that ran passed} $out]
    if {!$ran} { puts $out }
    set fh [open [file join $env(STACKPAD_BUILD) clamp layout clamp.ext.spice]]; set t [read $fh]; close $fh
    set neg 0; set vss0 0
    foreach line [split $t \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} continue
        if {[::sp::cllay::value $v] < 0} { incr neg }
        if {($a eq "0" && [regexp {^VSS(\.\S+)?$} $b]) || ($b eq "0" && [regexp {^VSS(\.\S+)?$} $a])} { incr vss0 }
    }
    list $rc $ran $neg $vss0 [regexp -line {^\* dropped: \d+ capacitors of the substrate net to the substrate} $t]
} -result {1 1 0 0 1}

test clamp-tlp-ext-ff-long "extracted clamp: TLP long form at ff converges at every amplitude, 32 V included, I-V monotonic" -body {
    lassign [run_sp bench clamp_tlp $s4 -corners ff -view extracted -form long] rc out
    if {$rc} { puts $out }
    set dir [file join $env(STACKPAD_BUILD) clamp tlp_extracted_ff]
    set fh [open [file join $dir tlp_iv.tsv]]; set rows [lrange [split [string trim [read $fh]] \n] 2 end]; close $fh
    set prev -1; set mono 1; set i32 {}
    foreach r $rows {
        lassign [split $r \t] v vd i
        if {$i <= $prev} { set mono 0 }
        if {$v == 32} { set i32 $i }
        set prev $i
    }
    # every deck's points within the runner's step limit
    set within 1
    foreach log [glob -directory $dir tlp_*.log] {
        set fh [open $log]; set t [read $fh]; close $fh
        if {![regexp {No\. of Data Rows : (\d+)} $t -> n] || $n > $::sp::sim::STEPS} { set within 0 }
    }
    list $rc [llength $rows] $mono [expr {$i32 > 0.5 && $i32 < 0.7}] \
        [llength [glob -directory $dir tlp_*.log]] $within
} -result {0 30 1 1 30 1}

cleanupTests
