# dcpad_leak.test -- the protected DC pad's own leakage rows (issue 50): the
# rows at tt ss ff from the schematic view, held against an independent
# deck (the lone n+/p-sub diode of the pad, the kit's dantenna 200 x 1.26 um
# reverse biased by 3.3 V, and the p+/n-well diode's dpantenna stripes at
# 0 V: within 1 %), the current's sign (into the pad), the sense pad with the
# tile's off mux slices beside the row, and a view that does not exist.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) dcpad_leak]
file delete -force $env(STACKPAD_BUILD)
set s4 [file join $cases stacks s4x4.stack]

proc report {corner} {
    set r [dict create]
    foreach l [lrange [split [string trim [::sp::sim::readfile [file join $::env(STACKPAD_BUILD) clamp dcleak_schematic_$corner leak_report.tsv]]] \n] 2 end] {
        lassign [split $l \t] n v
        dict set r $n $v
    }
    return $r
}

# the independent deck: the pad's n+ stripe alone (dantenna, 3.3 V reverse)
# and its ten p+ stripes alone at 0 V, at temperature t
proc lone {t} {
    set dir [::sp::sim::rundir [file join $::env(STACKPAD_BUILD) lone_$t]]
    set L [list "* the DC pad's diodes alone (tests/dcpad_leak.test)" [::sp::corners::spice tt] ".temp $t" \
        "Xn 0 n dantenna w=200u l=1.26u m=1" "Vn n 0 3.3" \
        "Xp p k dpantenna w=25u l=1.26u m=10" "Vp p 0 3.3" "Vk k 0 3.3" ".option gmin=1e-18 abstol=1e-16" ".control" "op" \
        "let inn = -i(vn)" "let ipp = -i(vp)" "echo RESULT in \$&inn >> lone.rows" "echo RESULT ip \$&ipp >> lone.rows" ".endc" ".end"]
    set r [::sp::sim::run $dir lone [join $L \n]\n]
    expr {([dict get $r in] + [dict get $r ip])*1e9}
}

test dcpad-leak-rows "schematic view at tt ss ff: leak_27 and leak_125 of block dcpad, each within 1 % of the pad's diodes alone (independent deck), the pad current flowing into the pad" -body {
    lassign [run_sp bench dcpad_leak $s4 -corners {tt ss ff}] rc out
    if {$rc} { puts $out }
    set l27 [lone 27]; set l125 [lone 125]
    puts "lone diodes: $l27 nA at 27 C, $l125 nA at 125 C"
    set r {}
    foreach c {tt ss ff} {
        regexp "dcpad\\s+schematic\\s+$c\\s+27\\s+leak_27\\s+(\\S+)" $out -> a
        regexp "dcpad\\s+schematic\\s+$c\\s+125\\s+leak_125\\s+(\\S+)" $out -> b
        set rep [report $c]
        lappend r [expr {abs($a/$l27 - 1) < 0.01}] [expr {abs($b/$l125 - 1) < 0.01}] [expr {[dict get $rep ipad_27] > 0 && [dict get $rep ipad_125] > 0}]
    }
    list $rc {*}$r
} -result {0 1 1 1 1 1 1 1 1 1}

test dcpad-leak-sense "beside the row: the sense pad with the tile's off mux slices, stack sides at 3.3 V and at 0 V, each judged against the row's limit in the report" -body {
    set rep [report ff]
    list [dict exists $rep isense_27] [dict exists $rep isense0_125] \
        [expr {[dict get $rep isense0_27] > [dict get $rep isense_27]}] [dict get $rep isense_27_vs_limit] \
        [expr {[dict get $rep isense0_125_vs_limit] in {within over}}]
} -result {1 1 1 within 1}

test dcpad-leak-view "a view the pad has none of is refused with a message; the extracted view without a layout names the command that makes it" -body {
    lassign [run_sp bench dcpad_leak $s4 -corners tt -view central] rc1 o1
    lassign [run_sp bench dcpad_leak $s4 -corners tt -view extracted] rc2 o2
    list $rc1 [regexp {view 'central' \(allowed: schematic, extracted\)} $o1] $rc2 [regexp {run 'tclsh stackpad dcpad_layout' first} $o2]
} -result {1 1 1 1}

cleanupTests
