# sizing.test -- the four-series sizing study's figures (issue 30,
# stack/bench/sizing.tcl) on a planted sizing (tests/cases/sizing/
# planted_8x20.stack) on the schematic view: the zap voltages between
# known bounds, the bisection's step count and bracket (the peak just below
# the reported zap is under the limit, just above it is not), the lumped
# wiring's share (C up by exactly two strings' C, the zap down with R), and
# the refusals; the command end to end.  About 30 s on 2 cores.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) sizing]
file delete -force $env(STACKPAD_BUILD)
set planted [file join $cases sizing planted_8x20.stack]
set NB 6
set step [expr {$::sp::stackb::HBM_VMAX / double(1 << $NB)}]

# the planted point without wiring and with 0.5 ohm / 10 fF per string
set p0 [::sp::sizing::point $planted schematic 0 0 $NB]
set p1 [::sp::sizing::point $planted schematic 0.5 10 $NB]

test sizing-bounds "planted 8x20: its 2 kV peak at ff above 11.2 V, so 1.6 kV < zap(11.2 V) < 2 kV; 1.0 kV < zap(9.3 V) < zap(11.2 V); C at ss by stack_sp's rule (issue 43): each tub model at its hot bound, ddnwpsub's the larger and the row's (160..200 fF), dsub_2kv's beside it (120..160 fF)" -body {
    set z [dict get $p0 zap_11v2_V]; set z9 [dict get $p0 zap_9v3_V]
    set hotdecks [lmap f [glob -directory [file join $env(STACKPAD_BUILD) stacks] */sizing_schematic/sp_ddnwpsub/sp.sp] {
        if {![regexp {\n\.param spd_hot_a=} [::sp::sim::readfile $f]]} continue
        set f
    }]
    list [dict get $p0 hbm_corner] [dict get $p0 hbm_temp_c] [dict get $p0 cpad_corner] [dict get $p0 cpad_temp_c] \
        [expr {[dict get $p0 hbm_peak_2kv_V] > 11.2}] [expr {$z > 1600 && $z < 2000}] \
        [expr {$z9 > 1000 && $z9 < $z}] \
        [expr {[dict get $p0 tub_row] eq "ddnwpsub" && [dict get $p0 cpad_2g4_fF] > 160 && [dict get $p0 cpad_2g4_fF] < 200}] \
        [expr {[dict get $p0 tub_other] eq "dsub_2kv" && [dict get $p0 cpad_2g4_other_fF] > 120 && [dict get $p0 cpad_2g4_other_fF] < 160}] \
        [expr {[dict get $p0 cpad_2g4_fF] >= [dict get $p0 cpad_2g4_other_fF]}] \
        [expr {[llength $hotdecks] > 0}]
} -result {ff -40 ss 125 1 1 1 1 1 1 1}

test sizing-bisection "the bisection: NB steps, the zap the middle of a bracket of 4 kV / 2^NB (to its 0.1 V print), the peak under the limit at its low end and not at its high end" -body {
    set z [dict get $p0 zap_11v2_V]
    set k [expr {($z / $step) - 0.5}]
    set d [::sp::input::read_stack $planted]
    set dir [::sp::sim::rundir [file join $env(STACKPAD_BUILD) bracket]]
    set lo [expr {$z - $step/2}]; set hi [expr {$z + $step/2}]
    set pk [lmap r [::sp::stackb::hbm_run $d ff schematic $dir br [list $lo $hi] float 0] {expr {abs([dict get $r vpk])}}]
    list [dict get $p0 bisect_steps] [expr {abs($k - round($k)) < 0.01}] \
        [expr {[lindex $pk 0] < 11.2}] [expr {[lindex $pk 1] >= 11.2}]
} -result [list $NB 1 1 1]

test sizing-wiring "lumped wiring per string: C rises by 2 x 10 fF (two strings) within 0.05 fF, both tub models; the zap falls; the netlist marks it bench-only" -body {
    set dc [expr {[dict get $p1 cpad_2g4_fF] - [dict get $p0 cpad_2g4_fF]}]
    set dco [expr {[dict get $p1 cpad_2g4_other_fF] - [dict get $p0 cpad_2g4_other_fF]}]
    set d [::sp::input::read_stack $planted]
    dict set d bench_wire {0.5 10}
    set net [::sp::netlist::stack $d]
    list [expr {abs($dc - 20) < 0.05}] [expr {abs($dco - 20) < 0.05}] \
        [expr {[dict get $p1 zap_11v2_V] < [dict get $p0 zap_11v2_V]}] \
        [regexp -all {(?n)^Rw_w[fb]1 SENSE w[fb]1 0.5$} $net] [regexp -all {(?n)^Cw_w[fb]1 SENSE RET 10f$} $net] \
        [regexp {BENCH-ONLY} $net] [regexp {BENCH-ONLY} [::sp::netlist::stack [::sp::input::read_stack $planted]]]
} -result {1 1 1 2 2 1 0}

test sizing-refusals "no LVS form of the lumped wiring; no lumped wiring on the extracted view; no wiring field in a stack description; bad sizing tokens" -body {
    set d [::sp::input::read_stack $planted]
    dict set d bench_wire {0.5 10}
    set r {}
    lappend r [catch {::sp::netlist::stack $d lvs}]
    lappend r [catch {::sp::sizing::point $planted extracted 0.5 0 $NB} m] [string match {*layout's own wiring*} $m]
    set f [file join $env(STACKPAD_BUILD) wired.stack]
    set fh [open $f w]; puts $fh "[::sp::sim::readfile $planted]\nbench_wire 0.5"; close $fh
    lappend r [catch {::sp::input::read_stack $f} m] [string match {*unknown field*} $m]
    foreach tok {8 8x 8xw 0.5x8x20 2x8x20x1} { lappend r [catch {::sp::sizing::parse $tok}] }
    lappend r [dict get [::sp::sizing::parse 2x4x23.12] tag] [dict get [::sp::sizing::parse 8x23.12] tag]
    lassign [run_sp sizing -rwire "0 0.5" -cwire 0] rc m
    lappend r $rc [string match {*pair up*} $m]
} -result {1 1 1 1 1 1 1 1 1 1 2x4x23p12 8x23p12 1 1}

test sizing-command "the command: one sizing, two wiring points as pool jobs -> sizing.tsv (header and two lines), sizing.png, sizing_budget.tsv" -body {
    set out [file join $env(STACKPAD_BUILD) report sz.tsv]
    lassign [run_sp sizing -sizes 8x20 -rwire "0 0.5" -cwire "0 10" -nbis 3 -out $out] rc msg
    set fh [open $out]; set lines [split [string trim [read $fh]] \n]; close $fh
    set fh [open [file rootname $out]_budget.tsv]; set b [split [string trim [read $fh]] \n]; close $fh
    list $rc [llength $lines] [lindex [split [lindex $lines 0] \t] 0] [lmap l [lrange $lines 1 end] {lindex [split $l \t] 0}] \
        [lmap l [lrange $lines 1 end] {lindex [split $l \t] end}] [file exists [file rootname $out].png] \
        [lmap l [lrange $b 1 end] {lindex [split $l \t] 1}]
} -result {0 3 sizing {8x20 8x20} {3 3} 1 {ddnwpsub dsub_2kv}}

cleanupTests
