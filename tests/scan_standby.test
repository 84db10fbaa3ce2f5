# scan_standby.test -- standby leakage of the register + 8 mux slices at
# VDD 3.3 V (report for the tile's standby row) and the bench's own check
# (no slice selected) proven by a planted fault.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set env(STACKPAD_BUILD) [file join $env(STACKPAD_BUILD) scan_standby]
file delete -force $env(STACKPAD_BUILD)

test scan-standby-tt "standby report at tt: 27 C nominal total well below 100 nA" -body {
    lassign [run_sp bench scan_standby [file join $cases stacks s4x4.stack] -corners {tt ss ff}] rc out
    set ok {}
    foreach c {tt ss ff} {
        set fh [open $env(STACKPAD_BUILD)/report/scan/standby_schematic_$c.tsv]; set t [read $fh]; close $fh
        regexp -line {^27\tnominal\t3.3\t\S+\t\S+\t\S+\t\S+\t(\S+)\t} $t -> tot
        lappend ok [expr {$tot > 0 && $tot < 10}]
    }
    list $rc {*}$ok
} -result {0 1 1 1}

test scan-standby-fault "planted (tests/faults/scan_standby_selected.tcl on a copy): a latch started selected is caught by the bench's own check" -body {
    set dir [file join $env(STACKPAD_BUILD) selected]
    set root [copy_tree [file join $dir tree]]
    puts [plant $root scan_standby_selected.tcl]
    lassign [run_copy $root [file join $dir build] bench scan_standby [file join $cases stacks s4x4.stack] -corners tt] rc m
    list $rc [string match {*a SEL is at*} $m]
} -result {1 1}

cleanupTests
